# ==========================================================================
# draw.py    GDS of one cell with klayout.db
# ==========================================================================

import klayout.db as db

from . import tech
from .geometry import Box

R = tech.RULES
LABEL_SIZE = 200


def _box(box):
    return db.Box(box.x0, box.y0, box.x1, box.y1)


def draw(frame, wiring, ports):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(frame.name)
    layer = {name: layout.layer(*pair) for name, pair in tech.LAYERS.items()}
    width = frame.width

    def add(name, box):
        top.shapes(layer[name]).insert(box if isinstance(box, db.Box) else _box(box))

    # Rails, ties, implant and well
    rail_top = tech.ROW_HEIGHT
    for y in (0, rail_top):
        add("Metal1", db.Box(0, y - tech.RAIL_HALF, width, y + tech.RAIL_HALF))
        add("Activ", db.Box(0, y - tech.TIE_HALF, width, y + tech.TIE_HALF))
        half = R["Cnt.a"] // 2
        for left in range(R["Cnt.a"], width - R["Cnt.a"], tech.SITE_WIDTH):
            add("Cont", db.Box(left, y - half, left + R["Cnt.a"], y + half))
    add("pSD", db.Box(-tech.PSD_OVERHANG, -tech.PSD_TIE_HALF, width + tech.PSD_OVERHANG, tech.PSD_TIE_HALF))
    add("pSD", db.Box(-tech.PSD_DEVICE_OVERHANG, tech.PSD_BOTTOM, width + tech.PSD_DEVICE_OVERHANG, tech.PSD_TOP))
    add("NWell", db.Box(-tech.NWELL_OVERHANG, tech.NWELL_BOTTOM, width + tech.NWELL_OVERHANG, tech.NWELL_TOP))
    add("prBoundary.boundary", db.Box(0, 0, width, rail_top))

    # Devices
    activ = db.Region()
    for _, _, box in frame.activ:
        activ.insert(_box(box))
    for polygon in activ.merged().each():
        top.shapes(layer["Activ"]).insert(polygon)

    # Every gate stripe comes from the router, whose line for a gate runs
    # over its devices and on to its contact pad.
    poly = db.Region()
    for _, box in wiring.poly:
        poly.insert(_box(box))
    for polygon in poly.merged().each():
        top.shapes(layer["GatPoly"]).insert(polygon)

    # Contacts and Metal1
    for _, box in wiring.contacts:
        add("Cont", box)
    metal = db.Region()
    for _, box in wiring.metal:
        metal.insert(_box(box))
    for polygon in metal.merged().each():
        top.shapes(layer["Metal1"]).insert(polygon)

    # Pins and labels
    pins = dict(wiring.pins)
    pins["VSS"] = [Box(0, -tech.RAIL_HALF, width, tech.RAIL_HALF)]
    pins["VDD"] = [Box(0, rail_top - tech.RAIL_HALF, width, rail_top + tech.RAIL_HALF)]
    for net in ports:
        for box in pins[net]:
            add("Metal1.pin", box)
        first = pins[net][0]
        centre = db.Trans(db.Vector((first.x0 + first.x1) // 2, (first.y0 + first.y1) // 2))
        text = db.Text(net, centre)
        text.size = LABEL_SIZE
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        top.shapes(layer["Metal1.text"]).insert(text)
    return layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
