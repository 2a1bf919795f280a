"""Wide metal space check of the drawn core (M1.e, M1.f, Mn.e, Mn.f)"""
import io
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wide_space as ws  # noqa: E402
from test_current_density import draw_core, write_gds  # noqa: E402

RAIL_STACKS_CLOSE = os.path.join(ROOT, "tests", "faults", "rail_stacks_close.patch")


def bars(tmp_path, metal, left_width, right_width, gap, run, name="bars.gds"):
    """Two bars side by side: left_width and right_width wide, gap apart, facing over run um."""
    shapes = [(metal, 0.0, 0.0, left_width, run),
              (metal, left_width + gap, 0.0, left_width + gap + right_width, run)]
    return write_gds(tmp_path / name, shapes, [])


def run(gds):
    out = io.StringIO()
    misses = ws.check(gds, out=out)
    print(out.getvalue())
    return misses


def test_kit_values():
    values = ws.rule_values()
    assert values["M2.e"] == (0.24, 0.39, 1.0)
    assert values["M5.e"] == (0.24, 0.39, 1.0)
    assert values["M1.e"] == (0.22, 0.3, 1.0)
    assert values["M3.f"] == (0.6, 10.0, 10.0)


def test_known_gap_on_metal2(tmp_path):
    misses = run(bars(tmp_path, "Metal2", 1.0, 1.0, 0.22, 3.0))
    assert list(misses) == ["M2.e"]
    (x, y, gap), = misses["M2.e"]
    assert gap == pytest.approx(0.22, abs=0.001)
    assert (x, y) == pytest.approx((1.11, 1.5), abs=0.001)


def test_rule_edge(tmp_path):
    assert run(bars(tmp_path, "Metal3", 1.0, 1.0, 0.24, 3.0)) == {}
    assert list(run(bars(tmp_path, "Metal3", 1.0, 1.0, 0.239, 3.0))) == ["M3.e"]
    # a line of 0.45 um is wider than 0.39 um
    assert list(run(bars(tmp_path, "Metal3", 0.45, 0.3, 0.22, 3.0))) == ["M3.e"]
    # narrow lines may stand at the plain minimum space (Mn.b)
    assert run(bars(tmp_path, "Metal4", 0.38, 0.38, 0.21, 3.0)) == {}
    # a run of 1.0 um is not more than 1.0 um
    assert run(bars(tmp_path, "Metal4", 1.0, 1.0, 0.21, 1.0)) == {}
    assert list(run(bars(tmp_path, "Metal4", 1.0, 1.0, 0.21, 1.1))) == ["M4.e"]


def test_one_wide_line_in_either_order(tmp_path):
    for left, right in ((1.0, 0.3), (0.3, 1.0)):
        misses = run(bars(tmp_path, "Metal5", left, right, 0.22, 3.0))
        assert list(misses) == ["M5.e"]
        assert len(misses["M5.e"]) == 1


def test_metal1_and_very_wide_lines(tmp_path):
    assert list(run(bars(tmp_path, "Metal1", 0.31, 0.31, 0.21, 2.0))) == ["M1.e"]
    assert run(bars(tmp_path, "Metal1", 0.29, 0.29, 0.21, 2.0)) == {}
    # 0.5 um meets Mn.e but not Mn.f beside a line wider than 10 um over more than 10 um
    misses = run(bars(tmp_path, "Metal2", 10.5, 1.0, 0.5, 11.0))
    assert list(misses) == ["M2.f"]
    assert misses["M2.f"][0][2] == pytest.approx(0.5, abs=0.001)
    assert run(bars(tmp_path, "Metal2", 10.5, 1.0, 0.5, 9.0)) == {}


def test_drawn_core_passes(tmp_path):
    gds = draw_core(tmp_path)
    assert run(gds) == {}
    assert ws.main(["wide_space.py", gds]) == 0


def test_rail_stacks_close_fails(tmp_path):
    gds = draw_core(tmp_path, RAIL_STACKS_CLOSE)
    misses = run(gds)
    assert sorted(misses) == ["M2.e", "M3.e"]
    assert len(misses["M2.e"]) == 6
    assert len(misses["M3.e"]) == 2
    assert all(gap == pytest.approx(0.21, abs=0.001) for found in misses.values() for _, _, gap in found)
    assert ws.main(["wide_space.py", gds]) == 1


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert ws.main(["wide_space.py", str(tmp_path / "none.gds")]) == 1
    assert "no GDS" in capsys.readouterr().out
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert ws.main(["wide_space.py", str(garbled)]) == 1
    assert "cannot read" in capsys.readouterr().out
    assert ws.main(["wide_space.py"]) == 2
    gds = bars(tmp_path, "Metal2", 1.0, 1.0, 0.22, 3.0)
    with pytest.raises(ws.CheckError, match="rule values"):
        ws.check(gds, rules_json=str(tmp_path / "none.json"), out=io.StringIO())
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    with pytest.raises(ws.CheckError, match="rule values"):
        ws.check(gds, rules_json=str(partial), out=io.StringIO())
