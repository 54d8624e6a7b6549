# ==========================================================================
# test_pins.py    Pin shapes and labels of the drawn cells
# ==========================================================================

import klayout.db as db
import pytest

from tumol import cells, tech

# --------------------------------------------------------------------------
# Pin shapes of one cell
# --------------------------------------------------------------------------


def pin_faults(gds, name, ports):
    """Faults of the Metal1.pin shapes and Metal1 labels of one cell."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        return [f"no cell {name}"]
    layer = {key: layout.find_layer(*tech.LAYERS[key]) for key in ("Metal1", "Metal1.pin", "Metal1.text")}
    missing = [key for key, index in layer.items() if index is None]
    if missing:
        return [f"no {key} layer" for key in missing]

    metal = db.Region(cell.begin_shapes_rec(layer["Metal1"])).merged()
    labels = {}
    for shape in cell.shapes(layer["Metal1.text"]).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(db.Point(shape.text_pos.x, shape.text_pos.y))

    faults = []
    owner = {}
    for net in ports:
        if len(labels.get(net, [])) != 1:
            faults.append(f"{net} has {len(labels.get(net, []))} labels")
            continue
        holding = [polygon for polygon in metal.each() if polygon.inside(labels[net][0])]
        if not holding:
            faults.append(f"label {net} is on no Metal1")
            continue
        owner[net] = db.Region(holding[0])

    pins = {net: [] for net in ports}
    for shape in cell.shapes(layer["Metal1.pin"]).each():
        box = db.Region(shape.polygon)
        if box.area() <= 0:
            faults.append(f"pin shape {shape.bbox()} has no area")
            continue
        nets = [net for net, region in owner.items() if (box - region).is_empty()]
        if len(nets) != 1:
            faults.append(f"pin shape {shape.bbox()} lies on the Metal1 of {len(nets)} labelled nets")
            continue
        pins[nets[0]].append(box)

    for net in owner:
        if not pins[net]:
            faults.append(f"{net} has no pin shape")
        elif not any(box.bbox().contains(labels[net][0]) for box in pins[net]):
            faults.append(f"label {net} lies on none of its pin shapes")
    return faults


@pytest.mark.parametrize("name", cells.ORDER_ONE)
def test_pins_of_every_cell(library, name):
    gds = library / "build" / "gds" / f"{name}.gds"
    assert pin_faults(gds, name, cells.cell(name).ports) == []


# --------------------------------------------------------------------------
# Small cases the pin test must refuse
# --------------------------------------------------------------------------

PORTS = ("A", "VDD", "VSS")


def _case(path, pins, labels, metal=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    layer = {key: layout.layer(*tech.LAYERS[key]) for key in ("Metal1", "Metal1.pin", "Metal1.text")}
    for box in metal or [db.Box(0, -220, 960, 220), db.Box(0, 3560, 960, 4000), db.Box(200, 1000, 460, 1400)]:
        cell.shapes(layer["Metal1"]).insert(box)
    for box in pins:
        cell.shapes(layer["Metal1.pin"]).insert(box)
    for net, (x, y) in labels.items():
        cell.shapes(layer["Metal1.text"]).insert(db.Text(net, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
    return path


GOOD_PINS = [db.Box(0, -220, 960, 220), db.Box(0, 3560, 960, 4000), db.Box(200, 1000, 460, 1400)]
GOOD_LABELS = {"VSS": (480, 0), "VDD": (480, 3780), "A": (330, 1200)}


def test_good_case(tmp_path):
    assert pin_faults(_case(tmp_path / "case.gds", GOOD_PINS, GOOD_LABELS), "case", PORTS) == []


def test_flat_pin(tmp_path):
    pins = GOOD_PINS[:1] + [db.Box(0, 3560, 960, 3560)] + GOOD_PINS[2:]
    faults = pin_faults(_case(tmp_path / "case.gds", pins, GOOD_LABELS), "case", PORTS)
    assert any("has no area" in fault for fault in faults)
    assert "VDD has no pin shape" in faults


def test_pin_one_step_off_its_metal(tmp_path):
    pins = GOOD_PINS[:2] + [db.Box(200, 1000, 465, 1400)]
    faults = pin_faults(_case(tmp_path / "case.gds", pins, GOOD_LABELS), "case", PORTS)
    assert "pin shape (200,1000;465,1400) lies on the Metal1 of 0 labelled nets" in faults


def test_label_beside_its_pin(tmp_path):
    pins = GOOD_PINS[:2] + [db.Box(200, 1000, 460, 1200)]
    labels = dict(GOOD_LABELS, A=(330, 1300))
    faults = pin_faults(_case(tmp_path / "case.gds", pins, labels), "case", PORTS)
    assert faults == ["label A lies on none of its pin shapes"]


def test_label_off_metal(tmp_path):
    labels = dict(GOOD_LABELS, A=(600, 1200))
    faults = pin_faults(_case(tmp_path / "case.gds", GOOD_PINS, labels), "case", PORTS)
    assert "label A is on no Metal1" in faults


def test_missing_label(tmp_path):
    labels = dict(GOOD_LABELS)
    labels.pop("A")
    assert "A has 0 labels" in pin_faults(_case(tmp_path / "case.gds", GOOD_PINS, labels), "case", PORTS)


def test_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        pin_faults(tmp_path / "absent.gds", "case", PORTS)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(RuntimeError):
        pin_faults(path, "case", PORTS)
