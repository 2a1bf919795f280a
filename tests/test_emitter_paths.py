"""Emitter wiring check of the core's bias groups"""
import io
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import emitter_paths as ep  # noqa: E402
from current_density import CheckError  # noqa: E402
from test_current_density import draw_core, write_gds  # noqa: E402

NARROW_ET1 = os.path.join(ROOT, "tests", "cases", "emitter_paths_narrow_et1_strips.patch")


def known_gds(tmp_path):
    """A 20 x 0.5 um Metal3 wire labelled VQM on four Via3 cuts to a Metal4 pad."""
    shapes = [("Metal3", 0.0, 0.0, 20.0, 0.5), ("Metal4", 18.0, 0.0, 20.0, 0.5)]
    shapes += [("Via3", 18.1 + 0.45 * i, 0.15, 18.29 + 0.45 * i, 0.34) for i in range(4)]
    return write_gds(tmp_path / "known.gds", shapes, [("Metal3", "VQM", 5.0, 0.25)])


def known_group(units=1, wire_units=1):
    wire = ep.Wire("VQM", "wire", "Metal3", (10.0, -1.0, 10.0, 1.0), (0.0, 0.25), (20.0, 0.25), wire_units)
    cuts = ep.Cuts("VQM", "cuts", "Via3", (18.0, 0.0, 20.0, 0.5), wire_units)
    return ep.Group("known", units, [wire, cuts])


def test_drawn_core_passes(tmp_path):
    gds = draw_core(tmp_path)
    out = io.StringIO()
    misses = ep.check(gds, out=out)
    print(out.getvalue())
    assert misses == []
    wiring, errors, codes = ep.figures(ep.GROUPS, 1, 1)
    for name, value in wiring.items():
        print("%s %.2f ohm a unit" % (name, value))
    assert all(abs(error) <= ep.ERROR_LIMIT for error in errors.values())
    assert abs(codes) <= ep.CODE_LIMIT
    assert ep.main(["emitter_paths.py", gds]) == 0


def test_narrow_et1_strips_fail(tmp_path):
    gds = draw_core(tmp_path, NARROW_ET1)
    out = io.StringIO()
    misses = ep.check(gds, out=out)
    print(out.getvalue())
    assert len(misses) == 1 and misses[0].startswith("stage 1")
    _, errors, _ = ep.figures(ep.GROUPS, 1, 1)
    assert -4.0 < errors["stage 1"] < -2.0
    assert ep.main(["emitter_paths.py", gds]) == 1


def test_known_wire_and_cuts(tmp_path):
    drawing = ep.Drawing(known_gds(tmp_path), anchors={})
    group = known_group()
    group.read(drawing)
    wire, cuts = group.pieces
    assert wire.widths == {"Metal3": pytest.approx(0.5, abs=0.002)}
    assert cuts.count == 4

    # 40 squares at 88 mohm and four cuts at 9 ohm; at the maximum 103 mohm and 20 ohm
    assert wire.ohms(1, 1) == pytest.approx(3.52, rel=0.01)
    assert cuts.ohms(1, 1) == pytest.approx(2.25, rel=0.01)
    assert group.wiring(1, 1) == pytest.approx(5.77, rel=0.01)
    assert group.wiring(2, 2) == pytest.approx(4.12 + 5.0, rel=0.01)
    assert group.wiring(0, 0) == pytest.approx(2.92 + 1.25, rel=0.01)

    # a common path of R for two of four units counts 2 R a unit
    shared = known_group(units=4, wire_units=2)
    shared.read(drawing)
    assert shared.wiring(1, 1) == pytest.approx(2 * 5.77, rel=0.01)
    shared.pieces[0].copies = 1
    assert shared.wiring(1, 1) == pytest.approx(3.52 + 2 * 2.25, rel=0.01)


def test_halves_keep_the_group_total():
    # two units, one half-winding each: 0.3 ohm a unit at target, 0.395 at the maximum sheet
    group = ep.Group("pair", 2, ep.halves(2, [ep.Fixed("winding", "TopMetal2", 0.3, 1)]))
    assert len(group.pieces) == 2
    assert group.wiring(1, 1) == pytest.approx(0.3, rel=0.01)
    assert group.wiring(2, 2) == pytest.approx(0.3 * 14.5 / 11, rel=0.01)
    shared = ep.Group("pair", 2, ep.halves(2, [ep.Fixed("route", "TopMetal1", 0.5, 2, 1)]))
    assert shared.wiring(1, 1) == pytest.approx(1.0, rel=0.01)


def test_stage_error_and_code_shift():
    # one ohm a unit more than the replica runs a stage low
    assert ep.stage_error(35.0, 34.0) == pytest.approx(-0.238, rel=0.01)
    assert ep.stage_error(33.0, 34.0) == pytest.approx(0.238, rel=0.01)

    # Qm's whole path matching the replica still leaves its wiring beyond the bus in VSET
    assert ep.code_shift(24.0, 10.0, 34.0) == pytest.approx(0.5 * 10.0 / 0.68, rel=0.01)
    assert ep.code_shift(34.0, 0.0, 34.0) == pytest.approx(0.0, abs=1e-9)
    # with nothing beyond the bus, Qm's current alone moves: 340 ohm times 1/420 of the difference
    assert ep.code_shift(15.0, 0.0, 33.9) == pytest.approx(0.5 * 340 * 18.9 / 420 / 0.68, rel=0.01)
    assert ep.code_shift(50.0, 0.0, 33.9) == pytest.approx(-0.5 * 340 * 16.1 / 420 / 0.68, rel=0.01)


def test_worst_in_both_orders():
    assert ep.worst({"stage 1": 0.3, "stage 2": -0.6}) == ("stage 2", -0.6)
    assert ep.worst({"stage 2": -0.6, "stage 1": 0.3}) == ("stage 2", -0.6)
    assert ep.worst({"stage 1": -0.2, "stage 2": 0.7}) == ("stage 2", 0.7)
    assert ep.worst({"stage 2": 0.7, "stage 1": -0.2}) == ("stage 2", 0.7)
    with pytest.raises(CheckError):
        ep.worst({})


def test_piece_off_the_net_fails(tmp_path):
    drawing = ep.Drawing(known_gds(tmp_path), anchors={})
    moved = ep.Wire("VQM", "moved", "Metal3", (30.0, -1.0, 30.0, 1.0), (0.0, 0.25), (20.0, 0.25), 1)
    with pytest.raises(CheckError, match="no Metal3 of the net"):
        moved.read(drawing)
    layer = ep.Wire("VQM", "wrong layer", "Metal2", (10.0, -1.0, 10.0, 1.0), (0.0, 0.25), (20.0, 0.25), 1)
    with pytest.raises(CheckError, match="no Metal2 of the net"):
        layer.read(drawing)
    empty = ep.Cuts("VQM", "no cuts", "Via3", (0.0, 0.0, 5.0, 0.5), 1)
    with pytest.raises(CheckError, match="no Via3 cut"):
        empty.read(drawing)
    other = ep.Wire("ET1", "no port", "Metal3", (10.0, -1.0, 10.0, 1.0), (0.0, 0.25), (20.0, 0.25), 1)
    with pytest.raises(CheckError, match="no port labelled ET1"):
        other.read(drawing)


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    assert ep.main(["emitter_paths.py", str(tmp_path / "none.gds")]) == 1
    assert "no GDS" in capsys.readouterr().out
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert ep.main(["emitter_paths.py", str(garbled)]) == 1
    assert "cannot read" in capsys.readouterr().out
    assert ep.main(["emitter_paths.py"]) == 2
