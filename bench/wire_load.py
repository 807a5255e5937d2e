"""The wire load on every local net (cw), set by one file of bench/wire/ for each setting."""

import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "bench/wire"
CONFIG = ROOT / "signoff/gilda.toml"

SETTING = re.compile(r"\w+")
PARAM = re.compile(r"(?i)\.param\s+cw\s*=\s*(\S+)")
VALUE = re.compile(r"(?i)(\d+\.?\d*|\.\d+)(?:e([-+]?\d+))?(f?)")
INCLUDE = re.compile(r'(?im)^\s*\.include\s+"?([^"\s]+)"?\s*$')
DEFINES_CW = re.compile(r"(?im)^\s*\.param\b.*\bcw\s*=")

# A wire estimate outside this range is a typing error, not a study
LOWEST = 0.01e-15
HIGHEST = 10e-15


class WireError(Exception):
    pass


def default_setting(config=CONFIG):
    """The setting that the sign-off configuration names in [vars] wire."""
    try:
        setting = tomllib.loads(Path(config).read_text())["vars"]["wire"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as problem:
        raise WireError(f"{config} names no wire setting in [vars] ({problem!r})") from None
    if not isinstance(setting, str):
        raise WireError(f"{config} gives [vars] wire = {setting!r}, not a name")
    return setting


def setting_file(setting=None, folder=FOLDER):
    """The file of a setting, the configuration's default when none is given."""
    if setting is None:
        setting = default_setting()
    if not SETTING.fullmatch(setting):
        raise WireError(f"wire setting {setting!r} is not a plain name")
    path = Path(folder) / f"{setting}.sp"
    if not path.is_file():
        raise WireError(f"no wire setting {setting}: {path} does not exist")
    return path


def value(path):
    """cw in farads from a setting file, which holds comments and exactly one .param cw line."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    found = [PARAM.fullmatch(line) for line in lines]
    if len(lines) != 1 or not found[0]:
        raise WireError(f"{path} must hold one line '.param cw=VALUE' besides comments")
    number = VALUE.fullmatch(found[0][1])
    if not number:
        raise WireError(f"{path} gives cw = {found[0][1]}, not a number in farads or fF")
    farads = float(number[1]) * 10.0 ** int(number[2] or 0) * (1e-15 if number[3] else 1.0)
    if not (math.isfinite(farads) and LOWEST <= farads <= HIGHEST):
        raise WireError(f"{path} gives cw = {found[0][1]}, outside {LOWEST * 1e15:g} to {HIGHEST * 1e15:g} fF")
    return farads


def from_header(header):
    """cw in farads from the setting file that a simulation header includes.

    signoff writes the configuration's [spice] include into the header, and the benches' own
    headers outside signoff include the default setting. The header must include exactly one
    setting file and define cw nowhere else.
    """
    text = Path(header).read_text()
    if DEFINES_CW.search(text):
        raise WireError(f"{header} defines cw itself; the wire load comes from bench/wire/ alone")
    folder = FOLDER.resolve()
    files = [Path(name) for name in INCLUDE.findall(text)]
    settings = [path for path in files if path.resolve().parent == folder]
    if len(settings) != 1:
        raise WireError(f"{header} includes {len(settings)} wire settings of {FOLDER}, expected one")
    return value(settings[0])


def required(header, bench):
    """from_header for a bench script, which stops with the reason."""
    try:
        return from_header(header)
    except (WireError, OSError) as failure:
        raise SystemExit(f"{bench}: {failure}") from None


def figure(farads):
    return f"wire_load_ff = {farads * 1e15:.4g}"
