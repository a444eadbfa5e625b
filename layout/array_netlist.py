"""The array's extracted netlist: the channel's own extraction eight times, the generator and the
array's wiring as Magic extracts them, and vdda and vssa split into one node per channel.

    array_netlist.py wires GDS     writes ruftia_array_wires.gds (and .wells) beside GDS
    array_netlist.py netlist GDS   writes ruftia_array.spice beside GDS

Capacitance-only extraction leaves the straps ideal, so each rail becomes a chain of resistors
along its topmetal2 straps, computed from the drawn widths and the sheet and cut resistance of
the kit's technology LEF.
"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)
PIN_LAYERS = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "m6", 134: "m7"}
STEP = 0.25
SCHEMATIC = Path("spice/ruftia_array.spice")
RAILS = ("vdda", "vssa")


def technology():
    """Sheet resistance of the top metals and resistance of one cut of each top via."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    values = {}
    for name, body in re.findall(r"^LAYER (\S+)\n(.*?)^END \1", path.read_text(), re.S | re.M):
        found = re.search(r"^\s*RESISTANCE (?:RPERSQ )?([0-9.]+) ;", body, re.M)
        if found:
            values[name] = float(found.group(1))
    needed = ("TopMetal1", "TopMetal2", "TopVia1", "TopVia2")
    missing = [name for name in needed if name not in values]
    if missing:
        sys.exit(f"{path}: no resistance for {', '.join(missing)}")
    return values


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """Port labels of one cell: name to list of (layer name, x, y) in um."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in PIN_LAYERS or info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, []).append((PIN_LAYERS[info.layer], text.x * layout.dbu, text.y * layout.dbu))
    return found


def placements(layout, top, name):
    """Lower left corners of the instances of cell name, in um, left to right."""
    index = layout.cell_by_name(name)
    corners = [inst.dcplx_trans.disp for inst in top.each_inst() if inst.cell_index == index]
    return sorted((point.x, point.y) for point in corners)


class Straps:
    """Vertical cross-sections of the flattened topmetal2."""

    def __init__(self, layout, top, sheet):
        self.um = round(1 / layout.dbu)
        self.metal = region(layout, top, TOPMETAL2)
        self.sheet = sheet

    def slices(self, x, metal=None):
        box = db.Box(round(x * self.um), -10**9, round((x + STEP) * self.um), 10**9)
        cut = (self.metal if metal is None else metal) & db.Region(box)
        return [(piece.bbox().bottom / self.um, piece.bbox().top / self.um) for piece in cut.each()]

    def width(self, x, y):
        """Width of the strap that holds height y at x, or 0."""
        for bottom, top in self.slices(x):
            if bottom <= y <= top:
                return top - bottom
        return 0.0

    def resistance(self, start, stop, width):
        """Resistance from x start to stop, width a function of x; None where the strap breaks."""
        squares = 0.0
        steps = max(1, round((stop - start) / STEP))
        for k in range(steps):
            w = width(start + k * STEP)
            if w <= 0:
                return None
            squares += STEP / w
        return squares * self.sheet


def risers(layout, channel, rail, values):
    """Topmetal1 risers of the channel between the strap under its rail label and another strap:
    (x, upper strap height, resistance)."""
    label = labels(layout, channel)[rail][0]
    um = round(1 / layout.dbu)
    point = db.Box(round(label[1] * um), round(label[2] * um), round(label[1] * um) + 1, round(label[2] * um) + 1)
    straps = region(layout, channel, TOPMETAL2)
    main = straps.interacting(db.Region(point))
    others = straps - main
    vias = db.Region(channel.begin_shapes_rec(layout.find_layer(*TOPVIA2)))
    found = []
    for riser in region(layout, channel, TOPMETAL1).each():
        piece = db.Region(riser)
        below = vias & piece & main
        if below.is_empty():
            continue
        for strap in others.each():
            above = vias & piece & db.Region(strap)
            if above.is_empty():
                continue
            low = below.bbox().center().y / um
            high = above.bbox().center().y / um
            width = riser.bbox().width() / um
            value = values["TopMetal1"] * abs(high - low) / width
            value += values["TopVia2"] / below.count() + values["TopVia2"] / above.count()
            found.append((riser.bbox().center().x / um, strap.bbox().center().y / um, value))
    return main.bbox().center().y / um, found


def write_wires(gds):
    """The generator flattened with the array's own wiring, its rails cut from the straps at the
    topvia2 arrays of the gap so that they stay nodes of their own."""
    layout = load(gds)
    top = layout.cell("ruftia_array")
    bias = layout.cell("ruftia_bias")
    rail = labels(layout, bias)["vssa"][0]
    for index in layout.layer_indexes():
        for shape in bias.shapes(index).each():
            if shape.is_text() and shape.text.string in RAILS:
                text = shape.text
                text.string += "_bias"
                shape.text = text

    wires = layout.create_cell("ruftia_array_wires")
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == TOPVIA2[0]:
            continue
        wires.shapes(index).insert(top.shapes(index))
    for inst in top.each_inst():
        if inst.cell_index == bias.cell_index():
            wires.insert(inst.cell_inst)
    wires.flatten(False)

    out = Path(gds).with_name("ruftia_array_wires.gds")
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(wires.cell_index())
    layout.write(str(out), options)
    # the generator's vssa rail names the substrate, since its ties are the only ones here
    out.with_suffix(".wells").write_text(f"substrate {rail[0]} {rail[1]:.3f} {rail[2]:.3f}\n")


def subcircuit(path, name):
    """Port list and body lines of one .subckt, with continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next(k for k, line in enumerate(lines) if re.match(rf"\.subckt {name}(_flat)? ", line))
    stop = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:stop]


def wrap(words, width=100):
    out, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            out.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    out.append(line)
    return out


def write_netlist(gds):
    gds = Path(gds)
    values = technology()
    layout = load(gds)
    top = layout.cell("ruftia_array")
    channel = layout.cell("ruftia_channel")
    um = round(1 / layout.dbu)
    straps = Straps(layout, top, values["TopMetal2"])
    corners = placements(layout, top, "ruftia_channel")
    pitch = corners[1][0] - corners[0][0]
    first = corners[0][0]
    edge = layout.cell("ruftia_bias").dbbox().right
    right = corners[-1][0] + channel.dbbox().width()
    pins = labels(layout, top)
    ports, _ = subcircuit(SCHEMATIC, "ruftia_array")

    lines = []
    notes = []
    for rail in RAILS:
        feeds = sorted(x for layer, x, y in pins[rail] if layer == "m7")
        if len(feeds) != 2:
            sys.exit(f"{gds}: {rail} needs one topmetal2 pin at each end of the row, found {len(feeds)}")
        left_pin = next(p for p in pins[rail] if p[1] == feeds[0])
        main_y, joins = risers(layout, channel, rail, values)

        # the straps over the generator, summed over every tooth of this rail's comb
        spot = db.Box(round(left_pin[1] * um), round(left_pin[2] * um), round(left_pin[1] * um) + 1, round(left_pin[2] * um) + 1)
        own = straps.metal.interacting(db.Region(spot))
        comb = lambda x: sum(top - bottom for bottom, top in straps.slices(x, own))
        bias_x = (first + edge) / 2

        # topvia arrays that join the generator's rail to the straps in the gap
        gap = db.Region(db.Box(round(edge * um), -10**9, round(first * um), 10**9))
        above = region(layout, top, TOPVIA2) & gap & own
        pad = region(layout, top, TOPMETAL1).interacting(above)
        below = region(layout, top, TOPVIA1) & pad
        if above.is_empty() or below.is_empty():
            sys.exit(f"{gds}: no topvia joins the generator's {rail} to its strap in the gap")
        stack = values["TopVia1"] / below.count() + values["TopVia2"] / above.count()

        nodes = [(0.0, rail), (bias_x, f"{rail}_bias_strap"), (first, f"{rail}_gap")]
        nodes += [(x + pitch / 2, f"{rail}_{k}") for k, (x, y) in enumerate(corners)]
        nodes.append((right, rail))
        chain = []
        for (start, a), (stop, b) in zip(nodes, nodes[1:]):
            along = comb if stop <= first else (lambda x, y=main_y: straps.width(x, y))
            value = straps.resistance(start, stop, along)
            if value is None:
                sys.exit(f"{gds}: the {rail} strap breaks between x {start} and {stop}")
            chain.append((a, b, value))
        chain.append((f"{rail}_bias_strap", f"{rail}_bias", stack))

        # the channel's upper straps, each joined to its own channel's node by a riser
        for riser_x, upper_y, riser in joins:
            previous = None
            if straps.width(first - STEP, upper_y) > 0:
                previous = (first, f"{rail}_gap")
            for k, (x, y) in enumerate(corners):
                node = (x + riser_x, f"{rail}_upper{k}")
                if previous:
                    along = lambda x, y=upper_y: straps.width(x, y)
                    value = straps.resistance(previous[0], node[0], along)
                    if value is None:
                        sys.exit(f"{gds}: the upper {rail} strap breaks before channel {k}")
                    chain.append((previous[1], node[1], value))
                chain.append((node[1], f"{rail}_{k}", riser))
                previous = node
        for k, (a, b, value) in enumerate(chain):
            lines.append(f"R{rail}{k} {a} {b} {value:.6g}")
        notes.append((rail, chain))

    # the generator and the array's own wiring; the extraction keeps only capacitors whose nets
    # reach a device or a port on the first line of its .subckt, so those to the ports on the
    # continuation lines come back from Magic's own netlist
    kept_ports, kept = subcircuit(gds.with_name("ruftia_array_wires.spice"), "ruftia_array_wires")
    magic_ports, magic = subcircuit(gds.with_name("ruftia_array_wires_magic.spice"), "ruftia_array_wires")
    body = [line for line in kept if line and not line.startswith("*")]
    names = {line.split()[0] for line in body}
    for line in magic:
        words = line.split()
        if (line.startswith("C") and words[0] not in names and words[1] in magic_ports and words[2] in magic_ports
                and not re.match(r"0f?$", words[3])):
            body.append(line)

    # the channels, by the port order of their own extraction
    channel_ports, _ = subcircuit(gds.with_name("ruftia_channel.spice"), "ruftia_channel")
    shared = {"vb_p", "vb_pc", "vb_n", "vddd", "tbus"}
    for k in range(len(corners)):
        nets = []
        for port in channel_ports:
            if port in ("fb", "fo"):
                nets.append(f"fo{k}")
            elif port in shared:
                nets.append(port)
            elif port in RAILS:
                nets.append(f"{port}_{k}")
            else:
                nets.append(f"{port}{k}")
        body += wrap([f"Xchannel{k}"] + nets + ["ruftia_channel"])

    text = [f"* generated by layout/array_netlist.py from {gds.name}, {gds.with_name('ruftia_array_wires.spice').name} and "
            f"{gds.with_name('ruftia_channel.spice').name}; do not edit", ""]
    text += wrap([".subckt", "ruftia_array"] + ports)
    text += body + lines + [".ends", ""]
    _, channel_body = subcircuit(gds.with_name("ruftia_channel.spice"), "ruftia_channel")
    text += wrap([".subckt", "ruftia_channel"] + channel_ports) + channel_body + [".ends", ""]
    gds.with_name("ruftia_array.spice").write_text("\n".join(text))
    for rail, chain in notes:
        print(rail, " ".join(f"{a}-{b}={value * 1000:.1f}m" for a, b, value in chain))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("wires", "netlist"):
        sys.exit(__doc__)
    (write_wires if sys.argv[1] == "wires" else write_netlist)(sys.argv[2])
