# ==========================================================================
# lef.py    LEF abstract read back from a cell's GDS
# ==========================================================================

import klayout.db as db

from . import tech

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(Exception):
    pass


def _um(value):
    text = f"{value / 1000.0:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def _rects(polygon):
    region = db.Region(polygon)
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise AbstractError(f"Metal1 piece {piece} is not a rectangle")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _area(value, dbu):
    return f"{value * dbu * dbu:.6f}".rstrip("0").rstrip(".")


def _antennas(layout, cell, labels, directions):
    # Nets over diffusion, GatPoly, Cont and Metal1
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ, poly, cont, metal = (l2n.make_polygon_layer(layout.layer(*tech.LAYERS[key]), key)
                                for key in ("Activ", "GatPoly", "Cont", "Metal1"))
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    # Contacts are cut to where Cont overlaps both its layers, because KLayout joins shapes that only touch.
    diffusion_contacts = cont & diffusion & metal
    poly_contacts = cont & poly & metal
    l2n.register(diffusion_contacts, "diffusion_contacts")
    l2n.register(poly_contacts, "poly_contacts")
    for layer in (diffusion, poly, metal, diffusion_contacts, poly_contacts):
        l2n.connect(layer)
    for lower, contacts in ((diffusion, diffusion_contacts), (poly, poly_contacts)):
        l2n.connect(lower, contacts)
        l2n.connect(contacts, metal)
    l2n.extract_netlist()

    # Gate area of inputs, diffusion area of outputs
    areas = {}
    for net, direction in directions.items():
        if direction not in ("INPUT", "OUTPUT"):
            continue
        probed = {}
        for point in labels.get(net, []):
            found = l2n.probe_net(metal, point)
            if found is not None:
                probed[found.cluster_id] = found
        if direction == "INPUT":
            area = sum((l2n.shapes_of_net(found, poly, True) & activ).area() for found in probed.values())
            if area == 0:
                raise AbstractError(f"{cell.name}: input {net} reaches no gate (GatPoly over Activ)")
        else:
            area = sum(l2n.shapes_of_net(found, diffusion, True).area() for found in probed.values())
            if area == 0:
                raise AbstractError(f"{cell.name}: output {net} reaches no diffusion (Activ outside GatPoly)")
        areas[net] = _area(area, layout.dbu)
    return areas


def abstract(gds_path, name, ports, directions):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise AbstractError(f"{gds_path}: cannot read the layout ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise AbstractError(f"{gds_path}: no cell {name}")
    metal = layout.find_layer(*tech.LAYERS["Metal1"])
    text = layout.find_layer(*tech.LAYERS["Metal1.text"])
    boundary = layout.find_layer(*tech.LAYERS["prBoundary.boundary"])
    if metal is None or text is None or boundary is None:
        raise AbstractError(f"{gds_path}: Metal1, its labels or prBoundary missing")

    size = db.Region(cell.begin_shapes_rec(boundary)).bbox()
    labels = {}
    for shape in cell.shapes(text).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(db.Point(shape.text_pos.x, shape.text_pos.y))

    pins = {net: [] for net in ports}
    obstructions = []
    for polygon in db.Region(cell.begin_shapes_rec(metal)).merged().each():
        owners = [net for net, points in labels.items() if any(polygon.inside(p) for p in points)]
        if len(owners) > 1:
            raise AbstractError(f"{name}: one Metal1 shape holds labels {sorted(owners)}")
        if owners and owners[0] not in pins:
            raise AbstractError(f"{name}: label {owners[0]} is not a port")
        if owners:
            pins[owners[0]] += _rects(polygon)
        else:
            obstructions += _rects(polygon)
    for net, boxes in pins.items():
        if not boxes:
            raise AbstractError(f"{name}: port {net} has no labelled Metal1")
    areas = _antennas(layout, cell, labels, {net: directions[net] for net in ports})

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(size.width())} BY {_um(size.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for net in ports:
        lines += [f"  PIN {net}", f"    DIRECTION {directions[net]} ;"]
        lines.append(f"    USE {POWER.get(net, 'SIGNAL')} ;")
        if net in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        elif directions[net] == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {areas[net]} LAYER Metal1 ;"]
        elif directions[net] == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {areas[net]} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in sorted(pins[net], key=lambda b: (b.bottom, b.left, b.top, b.right)):
            lines.append(f"        RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
        lines += ["    END", f"  END {net}"]
    if obstructions:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for box in obstructions:
            lines.append(f"      RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def write(path, lines, generator):
    header = [
        f"# Generated by {generator} from the cell's GDS; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(header + lines + ["", "END LIBRARY", ""]))
