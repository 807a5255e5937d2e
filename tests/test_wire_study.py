import json
import stat

from bench import wire_study


def test_fifteen_runs_longest_first():
    runs = [(bench, corner) for bench in wire_study.BENCHES for corner in wire_study.CORNERS]
    assert len(runs) == 15
    assert runs[0] == ("lane", "tt") and runs[-1] == ("emph", "ff")
    assert wire_study.command("zcal", "ss") == ["signoff", "sim", "signoff/gilda.toml", "zcal", "--corner", "ss",
                                                "-D", "wire=doubled", "--out", "build/signoff/doubled/zcal_ss"]


def test_runs_leave_their_records(tmp_path):
    # a stand-in for signoff that prints its arguments and fails on zcal
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho \"$3 $5: $*\"\n[ \"$3\" = zcal ] && exit 1\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    results = tmp_path / "doubled"
    wire_study.run_all([("dline", "tt"), ("zcal", "ff"), ("emph", "ss")], str(results), str(fake), 2)
    records = {path.parent.name: json.loads(path.read_text()) for path in results.glob("*/run.json")}
    assert sorted(records) == ["dline_tt", "emph_ss", "zcal_ff"]
    assert records["zcal_ff"]["exit"] == 1 and records["dline_tt"]["exit"] == 0
    assert records["emph_ss"]["command"].endswith(f"emph --corner ss -D wire=doubled --out {results}/emph_ss")
    assert records["zcal_ff"]["environment"] == {"ZCAL_WORKERS": "2", "FITS_WORKERS": "2"}
    assert (results / "zcal_ff.log").read_text().startswith("zcal ff: sim ")
