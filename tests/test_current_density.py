"""Current density check of the core's DC paths"""
import io
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import current_density as cd  # noqa: E402

NARROW_TAP2 = os.path.join(ROOT, "tests", "cases", "current_density_narrow_tap2.patch")


def draw_core(folder, patch=None):
    """Copy the layout scripts, apply a patch, and draw the core into folder."""
    scripts = os.path.join(folder, "layout")
    shutil.copytree(os.path.join(ROOT, "layout"), scripts,
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print("applying %s" % os.path.basename(patch))
        subprocess.run(["patch", "-p1", "-d", str(folder), "-i", patch], check=True)
    gds = os.path.join(folder, "core.gds")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    print("drawing the core into %s" % gds)
    subprocess.run([python, os.path.join(scripts, "core.py"), gds], check=True)
    return gds


def write_gds(path, shapes, labels):
    """A one-cell GDS: shapes as (layer, x1, y1, x2, y2) and labels as (layer, net, x, y) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, x1, y1, x2, y2 in shapes:
        layer = layout.layer(cd.LAYERS[name], 0)
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    for name, net, x, y in labels:
        layer = layout.layer(cd.LAYERS[name], cd.LABEL)
        top.shapes(layer).insert(db.DText(net, db.DTrans(x, y)))
    layout.write(str(path))
    return str(path)


def known_wire(tmp_path):
    """A 1.5 um Metal3 wire labelled C2P with ten Via3 cuts to a Metal4 pad, and a 0.25 um Metal2 wire."""
    shapes = [("Metal3", 0.0, 0.0, 20.0, 1.5), ("Metal4", 0.0, 0.0, 5.0, 1.5),
              ("Metal2", 0.0, 5.0, 20.0, 5.25), ("Metal5", 0.0, 10.0, 20.0, 12.0)]
    shapes += [("Via3", 0.1 + 0.45 * i, 0.2, 0.29 + 0.45 * i, 0.39) for i in range(10)]
    labels = [("Metal3", "C2P", 15.0, 0.75), ("Metal2", "C2N", 15.0, 5.1)]
    return write_gds(tmp_path / "wire.gds", shapes, labels)


def test_drawn_core_holds_the_margin(tmp_path):
    gds = draw_core(tmp_path)
    out = io.StringIO()
    short = cd.check(gds, out=out)
    print(out.getvalue())
    assert short == []
    assert cd.main(["current_density.py", gds]) == 0


def test_narrow_tap2_strap_fails(tmp_path):
    gds = draw_core(tmp_path, NARROW_TAP2)
    out = io.StringIO()
    short = cd.check(gds, out=out)
    print(out.getvalue())
    names = {(item.net, item.name) for item, _, _ in short}
    assert ("TAP2", "strap below row -2") in names
    assert ("TAP2", "drop") in names
    assert all(net == "TAP2" for net, _ in names)
    below = [capacity for item, capacity, _ in short if item.name == "strap below row -2"][0]
    assert below == pytest.approx(8.0, rel=0.01)
    assert cd.main(["current_density.py", gds]) == 1


def test_known_wire_and_cuts(tmp_path):
    gds = known_wire(tmp_path)
    drawing = cd.Drawing(gds, anchors={})
    across = cd.Place("C2P", "wire", "wire", "Metal3", (10.0, -1.0, 10.0, 3.0), 1.0)
    assert cd.wire_capacity(drawing, across) == pytest.approx(3.0, rel=0.02)
    box = cd.Place("C2P", "cuts", "cuts", "Via3", (0.0, 0.0, 5.0, 1.5), 1.0)
    capacity, count = cd.cut_capacity(drawing, box)
    assert count == 10
    assert capacity == pytest.approx(4.0, rel=0.02)
    narrow = cd.Place("C2N", "narrow", "wire", "Metal2", (10.0, 4.0, 10.0, 6.0), 0.1)
    assert cd.wire_capacity(drawing, narrow) == pytest.approx(0.25 * 0.6, rel=0.02)


def test_margin_edge(tmp_path):
    gds = known_wire(tmp_path)
    line = (10.0, -1.0, 10.0, 3.0)

    # 3.0 mA of capacity holds 2.38 mA at target (20.0 % over 2.50 mA) but not 2.39 mA
    just = cd.Place("C2P", "just", "wire", "Metal3", line, 2.38)
    under = cd.Place("C2P", "under", "wire", "Metal3", line, 2.39)
    for places in ([just, under], [under, just]):
        short = cd.check(gds, places=places, anchors={}, out=io.StringIO())
        assert [item.name for item, _, _ in short] == ["under"]


def test_line_off_the_net_fails(tmp_path):
    gds = known_wire(tmp_path)
    moved = cd.Place("C2P", "moved", "wire", "Metal3", (30.0, -1.0, 30.0, 3.0), 1.0)
    with pytest.raises(cd.CheckError, match="no metal of the net"):
        cd.check(gds, places=[moved], anchors={}, out=io.StringIO())
    other = cd.Place("C2N", "other net", "wire", "Metal3", (10.0, -1.0, 10.0, 3.0), 1.0)
    with pytest.raises(cd.CheckError, match="no metal of the net"):
        cd.check(gds, places=[other], anchors={}, out=io.StringIO())
    empty = cd.Place("C2P", "no cuts", "cuts", "Via3", (10.0, 0.0, 15.0, 1.5), 1.0)
    with pytest.raises(cd.CheckError, match="no Via3 cut"):
        cd.check(gds, places=[empty], anchors={}, out=io.StringIO())
    unlabelled = cd.Place("TAP2", "no label", "wire", "Metal3", (10.0, -1.0, 10.0, 3.0), 1.0)
    with pytest.raises(cd.CheckError, match="no port labelled TAP2"):
        cd.check(gds, places=[unlabelled], anchors={}, out=io.StringIO())


def test_anchors(tmp_path):
    gds = known_wire(tmp_path)
    place = cd.Place("TAP2", "anchored", "wire", "Metal4", (2.5, -1.0, 2.5, 3.0), 1.0)
    with pytest.raises(cd.CheckError, match="port net C2P"):
        cd.check(gds, places=[place], anchors={"TAP2": ("Metal4", 2.5, 0.75)}, out=io.StringIO())
    with pytest.raises(cd.CheckError, match="no metal of TAP2 at its anchor"):
        cd.check(gds, places=[place], anchors={"TAP2": ("Metal4", 12.5, 0.75)}, out=io.StringIO())

    # an unlabelled Metal5 wire found by its anchor, and a second anchor on the same wire
    strap = cd.Place("TAP2", "strap", "wire", "Metal5", (10.0, 9.0, 10.0, 13.0), 1.0)
    short = cd.check(gds, places=[strap], anchors={"TAP2": ("Metal5", 1.0, 11.0)}, out=io.StringIO())
    assert short == []
    twice = cd.Place("EREP", "strap", "wire", "Metal5", (10.0, 9.0, 10.0, 13.0), 1.0)
    anchors = {"TAP2": ("Metal5", 1.0, 11.0), "EREP": ("Metal5", 19.0, 11.0)}
    with pytest.raises(cd.CheckError, match="lie on one net"):
        cd.check(gds, places=[strap, twice], anchors=anchors, out=io.StringIO())


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    assert cd.main(["current_density.py", str(tmp_path / "none.gds")]) == 1
    assert "no GDS" in capsys.readouterr().out
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert cd.main(["current_density.py", str(garbled)]) == 1
    assert "cannot read" in capsys.readouterr().out
    assert cd.main(["current_density.py"]) == 2
