from bench.sweep import DECAP_SPLITS, FIGURES, SETS, table


def test_decap_splits_keep_the_budget():
    for split in DECAP_SPLITS:
        direct, damped, _ = split.split(",")
        assert float(direct.rstrip("p")) + float(damped.rstrip("p")) == 50
    assert "50p,0p,14" in DECAP_SPLITS
    assert len(DECAP_SPLITS) == 10


def test_sets():
    assert SETS["decap"]["corners"] == ["ff"] and SETS["decap"]["dummies"] == [1.0]
    assert SETS["dummy"]["corners"] == ["tt", "ss", "ff"]
    assert SETS["dummy"]["dummies"] == [1.0, 0.75, 0.5, 0.25, 0.0]


def test_table_holds_every_point_and_the_failed_one():
    figures = {name: "1.5" for name in FIGURES} | {"prbs7_errors": "0"}
    rows = [{"corner": "tt", "dummy": "1", "cdirect": "30p", "cdamped": "20p", "rdamp": "14", "status": "ok", **figures},
            {"corner": "tt", "dummy": "0.5", "cdirect": "30p", "cdamped": "20p", "rdamp": "14",
             "status": "failed: lane: ngspice failed (timestep too small) | see log"}]
    corners = {"tt": {"status": "trained", "params": "fits", "codes": {"rise": 11, "fall": 15, "td": 24, "pcal": 25, "ncal": 25,
                                                     "model_eye_ma": 4.5}}}
    text = table("Lane sweep: dummy", 1, corners, rows)
    lines = [line for line in text.splitlines() if line.startswith("| tt")]
    assert len(lines) == 3
    assert lines[0] == "| tt | fits | 11 | 15 | 24 | 25 | 25 | 4.5 | trained |"
    assert "| 1.5 |" in lines[1] and "| 0 |" in lines[1]
    assert lines[2].endswith("failed: lane: ngspice failed (timestep too small) / see log |")
    assert lines[2].count("|") == lines[1].count("|")
