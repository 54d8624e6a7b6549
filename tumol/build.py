# ==========================================================================
# build.py    Layout and LEF of the library's cells
# ==========================================================================

import argparse
import pathlib
import sys

from . import cells as library
from . import draw, geometry, lef, netlist, place, route, tech
from .solver import SolverError

GENERATOR = "tumol.build"


PLACEMENT_TRIES = 4


def layout(name, schematic_path, rlimits=None):
    description = library.cell(name)
    schematic = netlist.read(schematic_path, name)
    limits = rlimits or {}
    pins = description.inputs + ("CLK", "Y")

    # Next placements are tried only while a pin lacks its Metal2 landing.
    tried = []
    routed = []
    for _ in range(PLACEMENT_TRIES):
        try:
            placement = place.place(schematic, limits.get("place", place.solving.PLACE_RLIMIT), tried)
        except SolverError:
            if tried:
                break
            raise
        tried.append(placement)
        frame = geometry.build(name, placement, {"Y"})
        geometry.check_width(frame.width)
        try:
            wiring = route.route(frame, set(description.ports), limits.get("route", route.solving.ROUTE_RLIMIT))
        except (SolverError, route.RouteError):
            if not routed:
                raise
            continue
        unreached = [net for net in pins if net not in wiring.tracks]
        routed.append(((frame.width, len(unreached)), placement, frame, wiring, unreached))
        if not unreached:
            break

    _, placement, frame, wiring, unreached = least(routed)
    notes = [f"{what}: {note}" for what, proven, note in
             (("placement", placement.proven, placement.note), ("routing", wiring.proven, wiring.note))
             if not proven]
    if unreached:
        notes.append(f"no Metal2 track landing on {' '.join(unreached)} in {len(tried)} placements")
    return draw.draw(frame, wiring, description.ports), frame, notes


def least(routed):
    """The narrowest layout, then the one with fewest pins unreached; the first on a tie."""
    return min(routed, key=lambda candidate: candidate[0])


def directions(description):
    result = {net: "INPUT" for net in description.inputs + ("CLK",)}
    result.update({"Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    return result


def build(name, root, rlimits=None):
    root = pathlib.Path(root)
    description = library.cell(name)
    cell_layout, frame, notes = layout(name, root / "cells" / f"{name}.spice", rlimits)
    gds = root / "build" / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    draw.write(cell_layout, gds)
    lines = lef.abstract(gds, name, description.ports, directions(description))
    abstract = root / "build" / "lef" / f"{name}.lef"
    abstract.parent.mkdir(parents=True, exist_ok=True)
    lef.write(abstract, lines, GENERATOR)
    return frame, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tumol.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--root", default=".")
    parser.add_argument("--kit", default=tech.KIT)
    arguments = parser.parse_args(argv)
    if arguments.kit != tech.KIT:
        print(f"tumol.build: kit '{arguments.kit}' is not supported, only {tech.KIT}", file=sys.stderr)
        return 2
    names = arguments.cells or library.ORDER_ONE
    for name in names:
        try:
            frame, notes = build(name, arguments.root)
        except (KeyError, netlist.SchematicError, geometry.GeometryError, route.RouteError,
                SolverError, lef.AbstractError) as error:
            print(f"tumol.build: {name}: {error}", file=sys.stderr)
            return 1
        status = "; ".join(notes) if notes else "placement and routing proven optimum"
        print(f"{name}: {frame.width / 1000:.2f} um wide, {status}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
