import re
import tomllib
from argparse import Namespace
from pathlib import Path

import pytest

from bench import fits, lane, mismatch, model, wire_load, zcal

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff/gilda.toml", ROOT / "bench/studies/blocks.toml", ROOT / "bench/studies/crossed.toml"]
CELL_FILES = sorted((ROOT / "cells").glob("*.sp")) + [ROOT / "lane/lm84.sp", ROOT / "lane/drv.sp"]
DOUBLED = 0.30e-15


# deck checks

def wired_subckts(texts):
    """Subcircuits that take the wire load, from their .subckt lines."""
    names = set()
    for text in texts:
        for name, words in fits.subckt_headers(text).items():
            if any(word.lower().startswith("cw=") for word in words):
                names.add(name)
    return names


def top_instances(text):
    """Instance lines outside every .subckt, continuation lines joined, split into words."""
    found, inside = [], False
    for line in fits.joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword.startswith(".ends"):
            inside = False
        elif not inside and keyword.startswith("x"):
            found.append(words)
    return found


def defines_cw(text):
    return [line for line in fits.joined_lines(text) if re.match(r"(?i)\s*\.param\b.*\bcw\s*=", line)]


def check_deck(text, extra=()):
    """Every instance of a cell that takes cw passes the deck's cw, and the deck defines no cw itself.
    Returns the number of such instances."""
    wired = wired_subckts([path.read_text() for path in CELL_FILES] + [text, *extra])
    count = 0
    for words in top_instances(text):
        if mismatch.instance_subckt(words) in wired:
            assert "cw={cw}" in [word.lower() for word in words[1:]], " ".join(words)
            count += 1
    assert not defines_cw(text)
    return count


def doubled_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1 cscale=1\n"
                      f'.include "{wire_load.setting_file("doubled")}"\n')
    return header


# the settings

def test_default_is_standard_at_015_ff():
    assert wire_load.default_setting() == "standard"
    assert wire_load.value(wire_load.setting_file()) == pytest.approx(0.15e-15, rel=1e-12)
    assert wire_load.value(wire_load.setting_file("doubled")) == pytest.approx(DOUBLED, rel=1e-12)
    assert wire_load.figure(0.15e-15) == "wire_load_ff = 0.15"


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.name)
def test_every_configuration_includes_the_setting(config):
    settings = tomllib.loads(config.read_text())
    assert settings["vars"]["wire"] == "standard"
    assert settings["spice"]["include"] == ["bench/wire/$wire.sp"]


@pytest.mark.parametrize("text, value", [(".param cw=0.15f\n", 0.15e-15), ("* title\n.param cw=0.3f\n", 0.3e-15),
                                         (".PARAM cw = 1.5e-16\n", 1.5e-16), (".param cw=2f", 2e-15)])
def test_value_known_answers(tmp_path, text, value):
    path = tmp_path / "setting.sp"
    path.write_text(text)
    assert wire_load.value(path) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "* only a title\n", ".param cw=\n", ".param cw=abc\n", ".param cw=0.15p\n",
                                  ".param cw=0.15f\n.param cw=0.3f\n", ".param cw=0.15f cscale=1\n",
                                  ".param cw=150f\n", ".param cw=0\n", ".param cw=-0.15f\n", ".param cw={0.15f}\n",
                                  ".param cw=0.15f\nc1 a 0 1f\n"])
def test_value_garbled(tmp_path, text):
    path = tmp_path / "setting.sp"
    path.write_text(text)
    with pytest.raises(wire_load.WireError):
        wire_load.value(path)


@pytest.mark.parametrize("setting", ["bogus", "", "../wire/standard", "standard.sp"])
def test_unknown_setting(setting):
    with pytest.raises(wire_load.WireError):
        wire_load.setting_file(setting)


def test_default_needs_the_configuration(tmp_path):
    config = tmp_path / "gilda.toml"
    config.write_text('[library]\ncells = ["unit"]\n')
    with pytest.raises(wire_load.WireError, match="names no wire setting"):
        wire_load.default_setting(config)
    config.write_text("[vars]\nwire = 2\n")
    with pytest.raises(wire_load.WireError, match="not a name"):
        wire_load.default_setting(config)


def test_header_gives_the_included_setting(tmp_path):
    assert wire_load.from_header(doubled_header(tmp_path)) == pytest.approx(DOUBLED, rel=1e-12)


@pytest.mark.parametrize("lines", [[], ["standard", "doubled"], ["standard", ".param cw=0.2f"]])
def test_header_without_one_setting_fails(tmp_path, lines):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "".join(f'.include "{wire_load.setting_file(line)}"\n' if "=" not in line
                                         else line + "\n" for line in lines))
    with pytest.raises(wire_load.WireError):
        wire_load.from_header(header)
    with pytest.raises(SystemExit, match="^lane: "):
        wire_load.required(header, "lane")


def test_own_header_includes_the_setting(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0}
    assert wire_load.from_header(lane.own_header(corner, tmp_path)) == pytest.approx(0.15e-15, rel=1e-12)
    assert wire_load.from_header(lane.own_header(corner, tmp_path, "doubled")) == pytest.approx(DOUBLED, rel=1e-12)
    with pytest.raises(SystemExit, match="no wire setting"):
        lane.own_header(corner, tmp_path, "bogus")


def test_cells_pass_the_wire_load_down():
    texts = [path.read_text() for path in CELL_FILES + [ROOT / "lane/lane.sp"]]
    library = mismatch.library(texts)
    wired = wired_subckts(texts)
    for name, cell in library.items():
        for words in cell["body"]:
            if words[0][0] in "xX" and mismatch.instance_subckt(words) in wired:
                assert "cw={cw}" in [word.lower() for word in words[1:]], f"{name}: {' '.join(words)}"


# the decks that signoff runs

def deck_benches():
    for config in CONFIGS:
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench:
                yield config, bench["deck"]


@pytest.mark.parametrize("config, deck", list(deck_benches()), ids=lambda item: Path(item).name)
def test_signoff_decks_take_the_setting(config, deck):
    settings = tomllib.loads(config.read_text())
    includes = [name.replace("$wire", "doubled") for name in settings["spice"]["include"]]
    assert [wire_load.value(ROOT / name) for name in includes] == [pytest.approx(DOUBLED, rel=1e-12)]
    text = (ROOT / deck).read_text()
    assert check_deck(text) > 0
    if Path(deck).stem in ("dline", "emph"):
        assert ".csparam wire_load_ff={cw*1e15}" in text
        assert "echo wire_load_ff = $&wire_load_ff" in text


# the decks that the command benches write

def test_lane_deck(tmp_path):
    header = doubled_header(tmp_path)
    args = Namespace(step="1.5p", dummy=None, decap=None)
    corner = {"name": "tt", "vdd": 0.7, "temp": 25}
    codes = {"rise": 11, "fall": 15, "td": 24, "pcal": 25, "ncal": 25}
    stream = [0, 1] * 240
    text, _ = lane.deck(args, corner, header, [tmp_path / "cells.spice"], codes, stream, "lane.wave", 381,
                        (0.35, 0.35), 14e-3)
    assert f".include {header}" in text.splitlines()
    assert wire_load.from_header(header) == pytest.approx(DOUBLED, rel=1e-12)
    levels = [(ROOT / path).read_text() for path in lane.LEVELS]
    assert check_deck(text, levels) == 1
    assert "echo wire_load_ff = $&wire_load_ff" in text


class Captured(Exception):
    pass


@pytest.fixture
def fit_context(tmp_path, monkeypatch):
    header = doubled_header(tmp_path)
    levels = tmp_path / "lane_levels.spice"
    levels.write_text("\n".join((ROOT / path).read_text() for path in fits.LEVELS))
    netlist = sorted((ROOT / "cells").glob("*.sp"))
    lane_text = fits.LANE.read_text()
    context = {"folder": tmp_path, "header": header, "netlist": netlist, "levels": levels,
               "corner": {"name": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0},
               "wire": wire_load.from_header(header), "step": "2p",
               "instances": fits.lane_instances(lane_text), "ports": fits.subckt_ports(netlist + [levels]),
               "defaults": fits.lane_defaults(lane_text)}
    decks = {}

    def simulate(folder, name, text):
        decks[name] = text
        raise Captured(name)

    monkeypatch.setattr(fits, "simulate", simulate)
    return context, decks


def test_fits_decks(fit_context):
    context, decks = fit_context
    changes, _, _, stop = fits.timing_schedule([fits.EDGE_CODE], [])
    runs = [lambda: fits.fit_comparator(context), lambda: fits.fit_unit(context),
            lambda: fits.fit_levels(context, 25, 25), lambda: fits.fit_serialiser(context),
            lambda: fits.fit_timing(context, 25, 25),
            lambda: fits.gate_run(context, "edges", 25, 25, changes, [fits.EDGE_CODE], [], stop, "1.5p"),
            lambda: fits.fit_charge(context, 25, 25, 10)]
    for run in runs:
        with pytest.raises(Captured):
            run()
    assert sorted(decks) == ["charge", "cmp", "edges", "levels", "serialiser", "timing", "unit"]
    levels = context["levels"].read_text()
    for name, text in decks.items():
        assert f".include {context['header']}" in text.splitlines(), name
        assert check_deck(text, [levels]) > 0, name
    assert context["wire"] == pytest.approx(DOUBLED, rel=1e-12)


def test_fits_setup_leaves_the_lane_cw_out(fit_context):
    context, _ = fit_context
    assert context["defaults"]["cw"] == "0.15f"
    lines = fits.setup_lines(context).splitlines()
    assert lines[-1] == ".param dummy=0.9 cdirect=40p cdamped=10p rdamp=14"
    assert not defines_cw("\n".join(lines))
    context["defaults"] = {"cw": "0.15f"}
    assert not defines_cw(fits.setup_lines(context))


class Session:
    decks = {}

    def __init__(self, folder, name, text):
        Session.decks[name] = text

    def command(self, line):
        return []

    def close(self):
        pass


def test_zcal_decks(tmp_path, monkeypatch):
    header = doubled_header(tmp_path)
    texts = [path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))]
    texts += [(ROOT / path).read_text() for path in zcal.LEVELS]
    context = {"corner": {"name": "tt", "vdd": 0.7}, "header": header, "folder": tmp_path,
               "cells": mismatch.library(texts)}
    monkeypatch.setattr(zcal, "Session", Session)
    Session.decks = {}
    copies, names, _ = mismatch.flattened(context["cells"], {"xvref": "vref", "xreplica": "replica", "xcmp": "cmp"}, 0)
    zcal.Circuits(context, tmp_path, copies, names, 0.7)
    zcal.Sides(context, tmp_path, 0, predriver=True)
    assert sorted(Session.decks) == ["decide", "impedance", "lane_state", "replica", "traffic_0", "traffic_1"]
    for name, text in Session.decks.items():
        assert f".include {header}" in text.splitlines(), name
        assert check_deck(text) > 0, name
    assert wire_load.from_header(header) == pytest.approx(DOUBLED, rel=1e-12)


# the printed figure

def test_model_reads_the_fitted_wire_load(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# generated\nvdd 0.7\nwire_load 3e-16\ncscale 1\n")
    assert model.fitted_wire_ff(params) == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("text", ["vdd 0.7\n", "wire_load abc\n", "wire_load 3e-16\nwire_load 1.5e-16\n",
                                  "wire_load nan\n", "wire_load -1.5e-16\n"])
def test_model_refuses_a_missing_or_garbled_wire_load(tmp_path, text):
    params = tmp_path / "params.txt"
    params.write_text(text)
    with pytest.raises(model.BenchFailed):
        model.fitted_wire_ff(params)


def test_lane_reads_the_echoed_wire_load(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Circuit: * Gilda lane at tt\nwire_load_ff = 0.3\nDoing analysis at TEMP = 25\n")
    assert lane.echoed_wire(log, DOUBLED) == pytest.approx(0.3)
    with pytest.raises(SystemExit, match="header sets 0.15 fF"):
        lane.echoed_wire(log, 0.15e-15)
    for text in ("no echo\n", "wire_load_ff = abc\n", "wire_load_ff = 0.3\nwire_load_ff = 0.3\n"):
        log.write_text(text)
        with pytest.raises(SystemExit):
            lane.echoed_wire(log, DOUBLED)


def test_lane_refuses_fits_at_another_wire_load(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vdd 0.7\nwire_load 1.5e-16\n")
    lane.check_fitted_wire(params, 0.15e-15)
    with pytest.raises(SystemExit, match="fitted at a wire load of 0.15 fF"):
        lane.check_fitted_wire(params, DOUBLED)
    params.write_text("vdd 0.7\n")
    with pytest.raises(SystemExit, match="holds no wire_load"):
        lane.check_fitted_wire(params, 0.15e-15)
