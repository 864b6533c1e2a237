import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import centroid_check, draw_cap_array  # noqa: E402

PITCH = 5500
SIDE = 2100


# SMALL ARRAYS
# A ring of dummies around one core row, each unit labelled with its own nets,
# and two equal met4 routes to the col and dac pins.

def unit(cell, layers, x, y, top, bottom):
    half = SIDE // 2
    cell.shapes(layers["capm"]).insert(db.Box(x - half, y - half, x + half, y + half))
    cell.shapes(layers["met3"]).insert(db.Box(x - half - 140, y - half - 140, x + half + 140, y + half + 140))
    cell.shapes(layers["met4"]).insert(db.Box(x - half, y - half, x + half, y + half))
    for dx in (-700, -300, 100, 500):
        for dy in (-700, -300, 100, 500):
            cell.shapes(layers["via3"]).insert(db.Box(x + dx, y + dy, x + dx + 200, y + dy + 200))
    cell.shapes(layers["met3_label"]).insert(db.Text(bottom, db.Trans(x - half - 70, y)))
    cell.shapes(layers["met4_label"]).insert(db.Text(top, db.Trans(x, y)))


def route(cell, layers, plate, x, y, pin_x):
    cell.shapes(layers["met4"]).insert(db.Path([db.Point(x, y), db.Point(x, y - 4000), db.Point(pin_x, y - 4000)], 1000))
    cell.shapes(layers["met4_pin"]).insert(db.Text(plate, db.Trans(pin_x + (300 if pin_x < x else -300), y - 4000)))


def write_array(path, core, route_lengths=(0, 0), ring_gap=False):
    """core: bottom nets of the core row, '-' for a dummy."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("array")
    layers = {"capm": layout.layer(89, 44), "met3": layout.layer(70, 20), "met4": layout.layer(71, 20),
              "via3": layout.layer(70, 44), "met3_label": layout.layer(70, 5), "met4_label": layout.layer(71, 5),
              "met4_pin": layout.layer(71, 16)}
    columns = len(core) + 2
    for row in range(3):
        for column in range(columns):
            x, y = column * PITCH, -row * PITCH
            if ring_gap and (row, column) == (0, 1):
                continue
            net = core[column - 1] if row == 1 and 0 < column < columns - 1 else "-"
            if net == "-":
                unit(cell, layers, x, y, "vss", "vss")
            else:
                unit(cell, layers, x, y, "col", net)
    bottom = -2 * PITCH - SIDE
    route(cell, layers, "col", -PITCH, bottom, (columns - 1) * PITCH // 2 - 2000 + route_lengths[0])
    route(cell, layers, "dac", columns * PITCH, bottom, (columns - 1) * PITCH // 2 + 2000 + route_lengths[1])
    layout.write(str(path))
    return path


def run(path, capsys):
    code = centroid_check.main([str(path)])
    return code, capsys.readouterr().out


# CENTROID CHECK

def test_abba_row_passes(tmp_path, capsys):
    code, out = run(write_array(tmp_path / "abba.gds", ["-", "a", "b", "b", "a", "-"]), capsys)
    assert code == 0, out
    assert "centroid check passed" in out


def test_abab_row_fails(tmp_path, capsys):
    code, out = run(write_array(tmp_path / "abab.gds", ["-", "a", "b", "a", "b", "-"]), capsys)
    assert code == 1
    assert "no point-symmetric partner" in out
    assert "off the array centre" in out


def test_row_shifted_by_one_pitch_fails(tmp_path, capsys):
    code, out = run(write_array(tmp_path / "shifted.gds", ["-", "-", "a", "b", "b", "a"]), capsys)
    assert code == 1
    assert "group col/a" in out and "off the array centre" in out


def test_gap_in_dummy_ring_fails(tmp_path, capsys):
    code, out = run(write_array(tmp_path / "open.gds", ["-", "a", "b", "b", "a", "-"], ring_gap=True), capsys)
    assert code == 1
    assert "dummy ring has a gap" in out


def test_single_outside_the_centre_fails(tmp_path, capsys):
    code, out = run(write_array(tmp_path / "single.gds", ["s", "a", "a", "a", "a", "t"]), capsys)
    assert code == 1
    assert "further out" in out


def test_unequal_routes_fail(tmp_path, capsys):
    code, out = run(write_array(tmp_path / "routes.gds", ["-", "a", "b", "b", "a", "-"], (0, 500)), capsys)
    assert code == 1
    assert "routes differ in length" in out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path / "absent.gds", capsys)
    assert code != 0
    assert "no such file" in out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    code, out = run(path, capsys)
    assert code != 0
    assert "cannot read" in out


# DRAWN ARRAY

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "solcim_cap_array.gds"
    draw_cap_array.draw(path)
    return path


def test_drawn_array_passes(drawn):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "centroid_check.py"), str(drawn)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "484 units on a 22 x 22 grid" in result.stdout
    assert "12 singles" in result.stdout


def test_drawn_array_labels_every_port(drawn):
    from layout import placement
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    labels = set()
    for spec in ((69, 16), (71, 16)):
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == set(placement.ports())


# DRAWN COMPARATOR
# The cell is one half and its twin turned by 180 degrees about the centre, so
# every drawn layer is its own image under that turn; only the labels differ.

@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    from layout import draw_comparator
    path = tmp_path_factory.mktemp("comparator") / "solcim_comparator.gds"
    draw_comparator.draw(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_comparator_is_its_own_turned_twin(comparator):
    top = comparator.top_cell()
    turn = db.Trans(2, False, 0, 0)
    checked = 0
    for index in comparator.layer_indexes():
        info = comparator.get_info(index)
        if info.datatype in (16, 5):    # pins and labels carry the sides' names
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        assert (region ^ region.transformed(turn)).is_empty(), f"layer {info} is not symmetric"
        checked += 1
    assert checked >= 10


def test_comparator_labels_every_port(comparator):
    top = comparator.top_cell()
    labels = set()
    for spec in ((68, 16), (69, 16)):
        for shape in top.shapes(comparator.layer(*spec)).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == {"inp", "inn", "clk", "outp", "outn", "vdd", "vss"}


def test_comparator_refuses_near_verticals():
    from layout import draw_comparator
    with pytest.raises(RuntimeError, match="too near"):
        draw_comparator.check_verticals([(500, [("gate", "a", 100), ("gate", "a", 900)]),
                                         (1000, [("gate", "b", 200), ("gate", "b", 800)])])


def test_comparator_refuses_overlapping_tracks():
    from layout import draw_comparator
    with pytest.raises(RuntimeError, match="overlap"):
        draw_comparator.check_slots({("channel", "ln"): (0, 1000), ("channel", "clkb"): (1200, 3000)})
