"""LEF abstracts from cell layouts"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from estuary import layers, template
from estuary.errors import EstuaryError

SITE_FILE = "estuary_site.lef"

BOUNDARY = "prBoundary.boundary"
METALS = ("Metal1", "Metal2", "Metal3")
CUTS = ("Via1", "Via2")
CONNECTIONS = (("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"))

# Source and drain diffusion is Activ outside the gates, joined to Metal1 through contacts
DIFFUSION = ("Activ", "GatPoly", "Cont")

# Pin layers in LEF order. The Via2 cuts are written into the pins so that the VDDH
# piece, its cuts and its Metal3 landing read as one pin.
PIN_LAYERS = ("Metal1", "Metal2", "Via2", "Metal3")

DIRECTIONS = {
    "A": "INPUT",
    "ISO": "INPUT",
    "Y": "OUTPUT",
    "VDD": "INOUT",
    "VDDH": "INOUT",
    "VSS": "INOUT",
}
USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}

# The VDDH piece stops short of the cell sides, so only the rails abut.
ABUTTING = {"VDD", "VSS"}

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class LefError(EstuaryError):
    """A layout or schematic the writer refuses, with the file named in the message."""


def say(line):
    print(f"lef: {line}", flush=True)


def decimal(value, places=3):
    shown = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if shown in ("-0", "") else shown


def header(command):
    return [
        f"# made by: python3 -m estuary.lef {command}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


# Site

def site_lef(site):
    name = site["name"]
    lines = header("--site") + [
        f"SITE {name}",
        f"  CLASS {site['class']} ;",
        f"  SYMMETRY {site['symmetry']} ;",
        f"  SIZE {decimal(site['width'])} BY {decimal(site['height'])} ;",
        f"END {name}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


# Schematic

def spice_value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise LefError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_schematic(path, cell):
    try:
        source = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LefError(f"{path}: schematic is missing") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise LefError(f"{path}: cannot be read ({failure})") from None

    # join continuation lines
    statements = []
    for number, raw in enumerate(source.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))

    # find the subcircuit
    ports = None
    body = []
    for number, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            break
        body.append((number, words))
    if ports is None:
        raise LefError(f"{path}: has no .subckt {cell} line")
    if not ports:
        raise LefError(f"{path}: .subckt {cell} lists no ports")

    # collect gate areas per net
    gates = {}
    for number, words in body:
        if words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 5 or "mos" not in nodes[4].lower():
            continue
        where = f"{path}:{number}"
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            raise LefError(f"{where}: {words[0]} has no w or l")
        width = spice_value(parameters["w"], where) * 1e6
        length = spice_value(parameters["l"], where) * 1e6
        count = spice_value(parameters.get("m", "1"), where)
        # w is the total width over all fingers, so ng does not scale the area
        gate = nodes[1].upper()
        gates[gate] = gates.get(gate, 0.0) + width * length * count
    return ports, gates


# Layout

def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: GDS is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise LefError(f"{path}: cannot be read as GDS ({str(failure).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path}: has no cell {cell}")

    # flatten the copy in memory so every net lives in one circuit
    top.flatten(True)
    return layout, top


def layer_index(layout, name):
    return layout.find_layer(*layers.layer(name))


def layer_region(layout, top, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def boundary_box(layout, top, path, site):
    region = layer_region(layout, top, BOUNDARY).merged()
    if region.is_empty():
        number, datatype = layers.layer(BOUNDARY)
        raise LefError(f"{path}: cell {top.name} has no prBoundary shape on {number}/{datatype}")
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{path}: prBoundary of {top.name} is not a single box")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: prBoundary of {top.name} starts at "
                       f"({decimal(box.left * layout.dbu)}, {decimal(box.bottom * layout.dbu)}), not at the origin")

    # check the size against the site
    width = box.width() * layout.dbu
    height = box.height() * layout.dbu
    sites = width / site["width"]
    if abs(height - site["height"]) > 1e-6 or abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise LefError(f"{path}: {top.name} is {decimal(width)} by {decimal(height)} um, "
                       f"not a whole number of {site['name']} sites")
    return box


def trace_nets(layout, top, below_metal=False):
    """Nets on the metals and cuts; with below_metal, also through contacts to poly and to
    source and drain diffusion (Activ outside the gates)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    traced = {}
    names = METALS + CUTS + (DIFFUSION if below_metal else ())
    for name in names:
        index = layer_index(layout, f"{name}.drawing")
        traced[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    connections = CONNECTIONS
    if below_metal:
        traced["diffusion"] = traced["Activ"] - traced["GatPoly"]
        l2n.register(traced["diffusion"], "diffusion")
        names = METALS + CUTS + ("GatPoly", "Cont", "diffusion")
        connections += (("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"))
    for name in names:
        l2n.connect(traced[name])
    for lower, upper in connections:
        l2n.connect(traced[lower], traced[upper])
    l2n.extract_netlist()
    return l2n, traced


def diffusion_area(layout, top, path, port):
    """Source and drain area that a port's label reaches through metal, contacts and poly, in um2."""
    l2n, traced = trace_nets(layout, top, below_metal=True)
    dbu = layout.dbu
    keys = set()
    area = 0
    for metal in METALS:
        index = layer_index(layout, f"{metal}.text")
        if index is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            if text.string != port:
                continue
            net = l2n.probe_net(traced[metal], db.Point(text.x, text.y))
            if net is None:
                raise LefError(f"{path}: label {port} sits on no {metal} shape")
            if net.cluster_id not in keys:
                keys.add(net.cluster_id)
                area += l2n.shapes_of_net(net, traced["diffusion"], True).merged().area()
    return area * dbu * dbu


# Rail keep-out

def check_keep_out(layout, top, cell_template, path):
    """Refuse any shape of the keep-out layers within the band around a rail's centre line."""
    dbu = layout.dbu
    half = round(cell_template.value("rail_keep_out.half_width") / dbu)
    rails = [("VSS", y) for y in cell_template.value("rails.vss_y")] + [("VDD", cell_template.value("rails.vdd_y"))]
    extent = top.bbox()
    failures = []
    for name in cell_template.value("rail_keep_out.layers"):
        region = layer_region(layout, top, f"{name}.drawing").merged()
        for label, y in rails:
            centre = round(y / dbu)
            band = db.Region(db.Box(extent.left - 1, centre - half, extent.right + 1, centre + half))
            for polygon in (region & band).each():
                box = polygon.bbox()
                failures.append(f"{path}: {name} from ({decimal(box.left * dbu)}, {decimal(box.bottom * dbu)}) to "
                                f"({decimal(box.right * dbu)}, {decimal(box.top * dbu)}) um lies within "
                                f"{decimal(half * dbu)} um of the {label} rail at y = {decimal(y)} um")
    if failures:
        raise LefError("\n".join(failures))


def read_labels(layout, top, path, l2n, traced, ports):
    nets = {}
    owners = {}
    for metal in METALS:
        index = layer_index(layout, f"{metal}.text")
        if index is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            name = text.string
            place = f"({decimal(text.x * layout.dbu)}, {decimal(text.y * layout.dbu)})"
            if name not in ports:
                raise LefError(f"{path}: label {name} at {place} on {metal} names no port of {top.name}")
            net = l2n.probe_net(traced[metal], db.Point(text.x, text.y))
            if net is None:
                raise LefError(f"{path}: label {name} at {place} sits on no {metal} shape")

            # refuse two ports on one net
            key = net.cluster_id
            if owners.setdefault(key, name) != name:
                raise LefError(f"{path}: labels {owners[key]} and {name} sit on one net")
            nets.setdefault(name, {})[key] = net

    missing = [port for port in ports if port not in nets]
    if missing:
        raise LefError(f"{path}: port {', '.join(missing)} of {top.name} has no label on metal")
    return nets


def rectangles(region, dbu, path, what):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"{path}: {what} holds a shape that is not Manhattan near "
                               f"({decimal(box.left * dbu)}, {decimal(box.bottom * dbu)})")
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def geometry_lines(shapes, dbu, indent):
    lines = []
    for layer in PIN_LAYERS:
        boxes = shapes.get(layer, [])
        if not boxes:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        for box in boxes:
            lines.append(f"{indent}  RECT " + " ".join(decimal(value * dbu) for value in box) + " ;")
    return lines


# Routing grid

class RoutingGrid:
    """The block's routing grid in database units, counted from the cell origin."""

    def __init__(self, cell_template, dbu):
        def units(value):
            return round(value / dbu)

        self.dbu = dbu
        self.x_pitch = units(cell_template.value("routing_grid.x_pitch"))
        self.y_pitch = units(cell_template.value("routing_grid.y_pitch"))
        self.side = units(cell_template.value("routing_grid.landing"))
        self.rail_layer = cell_template.value("rails.layer")
        self.rails = tuple(units(y) for y in (*cell_template.value("rails.vss_y"), cell_template.value("rails.vdd_y")))

    def landings(self, box, metal):
        """Yield every landing square centred on a crossing whose square fits the box."""
        low = self.side // 2
        high = self.side - low
        columns = range(-(-(box.left + low) // self.x_pitch), (box.right - high) // self.x_pitch + 1)
        rows = range(-(-(box.bottom + low) // self.y_pitch), (box.top - high) // self.y_pitch + 1)
        for row in rows:
            y = row * self.y_pitch

            # skip the rail tracks: a wire or Via1 landing on a rail centre line, or on the
            # track next to a rail, breaks the Metal1 spacing to that rail
            if metal == self.rail_layer and any(abs(y - rail) <= self.y_pitch for rail in self.rails):
                continue
            for column in columns:
                x = column * self.x_pitch
                yield db.Box(x - low, y - low, x + high, y + high)

    def holds_landing(self, polygon, metal):
        shape = db.Region(polygon)
        return any((db.Region(square) - shape).is_empty() for square in self.landings(polygon.bbox(), metal))

    def describe(self, metal):
        grid = (f"{decimal(self.side * self.dbu)} um landing on the "
                f"{decimal(self.x_pitch * self.dbu)} by {decimal(self.y_pitch * self.dbu)} um routing grid")
        if metal == self.rail_layer:
            grid += f" ({metal} crossings within {decimal(self.y_pitch * self.dbu)} um of a rail do not count)"
        return grid


def check_landings(pins, grid, path):
    failures = []
    for port, regions in pins.items():
        if port in USES:
            continue
        for metal in METALS:
            for polygon in regions[metal].merged().each():
                if grid.holds_landing(polygon, metal):
                    continue
                box = polygon.bbox()
                corners = (f"({decimal(box.left * grid.dbu)}, {decimal(box.bottom * grid.dbu)}) to "
                           f"({decimal(box.right * grid.dbu)}, {decimal(box.top * grid.dbu)}) um")
                failures.append(f"{path}: pin {port} on {metal} at {corners} holds no {grid.describe(metal)}")
    if failures:
        raise LefError("\n".join(failures))


# Macro

def cell_lef(cell, gds, schematic, cell_template):
    site = cell_template["site"]
    ports, gates = read_schematic(schematic, cell)
    say(f"{schematic}: ports {' '.join(ports)}")
    unknown = [port for port in ports if port not in DIRECTIONS]
    if unknown:
        raise LefError(f"{schematic}: no direction is known for port {', '.join(unknown)}")

    layout, top = read_layout(gds, cell)
    dbu = layout.dbu
    box = boundary_box(layout, top, gds, site)
    say(f"{gds}: {cell} is {decimal(box.width() * dbu)} by {decimal(box.height() * dbu)} um")
    check_keep_out(layout, top, cell_template, gds)
    say(f"rail keep-out: no {' '.join(cell_template.value('rail_keep_out.layers'))} within "
        f"{decimal(cell_template.value('rail_keep_out.half_width'))} um of a rail")

    l2n, traced = trace_nets(layout, top)
    nets = read_labels(layout, top, gds, l2n, traced, ports)

    # gather pin shapes per layer
    pins = {}
    covered = {metal: db.Region() for metal in METALS}
    for port in ports:
        regions = {}
        for layer in PIN_LAYERS:
            regions[layer] = db.Region()
            for key in sorted(nets[port]):
                regions[layer] += l2n.shapes_of_net(nets[port][key], traced[layer], True)
        for metal in METALS:
            covered[metal] += regions[metal]
        pins[port] = regions

    # check signal pins against the routing grid
    grid = RoutingGrid(cell_template, dbu)
    check_landings(pins, grid, gds)
    say("signal pins: every shape holds a landing on the routing grid")

    # cut pins into rectangles
    pin_boxes = {}
    for port, regions in pins.items():
        pin_boxes[port] = {layer: rectangles(regions[layer], dbu, gds, f"pin {port} on {layer}") for layer in PIN_LAYERS}
        count = sum(len(boxes) for boxes in pin_boxes[port].values())
        say(f"pin {port}: {len(nets[port])} net piece(s), {count} rectangle(s)")

    # collect the rest as obstruction
    obstruction = {}
    for metal in METALS:
        rest = layer_region(layout, top, f"{metal}.drawing") - covered[metal]
        obstruction[metal] = rectangles(rest, dbu, gds, f"obstruction on {metal}")
    say(f"obstruction: {sum(len(boxes) for boxes in obstruction.values())} rectangle(s)")

    # write the macro
    lines = header(cell) + [
        f"MACRO {cell}",
        f"  CLASS {site['class']} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {decimal(box.width() * dbu)} BY {decimal(box.height() * dbu)} ;",
        f"  SYMMETRY {site['symmetry']} ;",
        f"  SITE {site['name']} ;",
    ]
    for port in ports:
        direction = DIRECTIONS[port]
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
        ]
        if port in ABUTTING:
            lines.append("    SHAPE ABUTMENT ;")
        area = gates.get(port.upper(), 0.0)
        if direction == "INPUT" and area > 0:
            lines += [
                "    ANTENNAMODEL OXIDE1 ;",
                f"      ANTENNAGATEAREA {decimal(area, 6)} LAYER Metal1 ;",
            ]
        if direction == "OUTPUT":
            drains = diffusion_area(layout, top, gds, port)
            if drains <= 0:
                raise LefError(f"{gds}: output {port} of {cell} reaches no source or drain diffusion")
            lines.append(f"    ANTENNADIFFAREA {decimal(drains, 4)} LAYER Metal1 ;")
        lines += ["    PORT"] + geometry_lines(pin_boxes[port], dbu, "      ") + ["    END", f"  END {port}"]

    obstruction_lines = geometry_lines(obstruction, dbu, "    ")
    if obstruction_lines:
        lines += ["  OBS"] + obstruction_lines + ["  END"]
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m estuary.lef",
                                     description="Write a cell's LEF macro from its GDS, or the site LEF.")
    parser.add_argument("cell", nargs="?", help="cell name, the top cell of the GDS")
    parser.add_argument("--site", action="store_true", help="write the site LEF instead of a macro")
    parser.add_argument("--gds", help="layout (default build/gds/CELL.gds)")
    parser.add_argument("--schematic", help="schematic with the .subckt line (default cells/CELL.spice)")
    parser.add_argument("--template", default=template.DEFAULT_PATH,
                        help="row template JSON (default template/double_row.json)")
    parser.add_argument("--to", help="output folder (default build/lef, or lef for --site)")
    arguments = parser.parse_args(argv)
    if arguments.site == bool(arguments.cell):
        parser.error("give either CELL or --site")

    try:
        cell_template = template.read(arguments.template)
        if arguments.site:
            target = Path(arguments.to or "lef") / SITE_FILE
            write(target, site_lef(cell_template["site"]))
            return 0

        cell = arguments.cell
        gds = Path(arguments.gds or f"build/gds/{cell}.gds")
        schematic = Path(arguments.schematic or f"cells/{cell}.spice")
        text = cell_lef(cell, gds, schematic, cell_template)
        write(Path(arguments.to or "build/lef") / f"{cell}.lef", text)
        return 0
    except EstuaryError as failure:
        for line in str(failure).splitlines():
            print(f"lef: error: {line}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
