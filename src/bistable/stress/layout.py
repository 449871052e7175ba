"""sa and sb of every transistor of a cell, read from its layout with KLayout.

Runs under the interpreter that carries the klayout module ($PYTHON_EXE) and
imports nothing else of the project. It prints JSON on stdout.
"""

import argparse
import json
import re
import sys

import klayout.db as db

# sky130 drawing layers
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5)}
REQUIRED = ("diff", "poly")

# far enough to leave any cell's diffusion, in um
REACH = 100.0

DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class LayoutError(Exception):
    pass


def load_cell(gds, cell):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(f"{gds} cannot be read: {str(error).splitlines()[0]}")
    if not layout.has_cell(cell):
        raise LayoutError(f"cell {cell} is not in {gds}")
    top = layout.cell(cell)
    for name in REQUIRED:
        layer, datatype = LAYERS[name]
        index = layout.find_layer(layer, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            raise LayoutError(f"cell {cell} in {gds} has no {name} ({layer}/{datatype}) shapes")
    return layout, top


def side_distances(diffusion, gate, dbu):
    """Width slices of one gate and, for each, the diffusion reach on either side.

    The channel runs along x when diffusion continues left or right of the gate,
    else along y. Each slice holds (width, sa, sb) in um; the slices are cut at
    every vertex of the diffusion within the gate's width, so each is a rectangle.
    The probes are points just outside the gate on the sa and the sb side, in the
    layout's own coordinates.
    """
    box = gate.bbox()
    if not (db.Region(box) - db.Region(gate)).is_empty():
        raise LayoutError(f"gate at {box.center().x * dbu:.3f}, {box.center().y * dbu:.3f} is not a rectangle")
    reach = int(round(REACH / dbu))
    probe = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top)) & diffusion
    along_x = not probe.is_empty()
    back = db.Trans()
    if not along_x:
        turn = db.Trans(db.Trans.R270)
        box = turn * box
        diffusion = diffusion.transformed(turn)
        back = turn.inverted()
    cuts = {box.bottom, box.top}
    for polygon in diffusion.each():
        for point in polygon.each_point_hull():
            if box.bottom < point.y < box.top:
                cuts.add(point.y)
    cuts = sorted(cuts)
    slices = []
    probes = []
    for low, high in zip(cuts, cuts[1:]):
        left = _reach(diffusion, db.Box(box.left - reach, low, box.left, high), box.left, low, high, at_right=True)
        right = _reach(diffusion, db.Box(box.right, low, box.right + reach, high), box.right, low, high, at_right=False)
        slices.append(((high - low) * dbu, left * dbu, right * dbu))
        middle = (low + high) // 2
        probes.append((back * db.Point(box.left - 1, middle), back * db.Point(box.right + 1, middle)))
    return slices, probes, box.width() * dbu


def _reach(diffusion, window, edge, low, high, at_right):
    """Length of the diffusion run that touches the gate edge within one slice."""
    for piece in (diffusion & db.Region(window)).merged().each():
        bbox = piece.bbox()
        if bbox.bottom > low or bbox.top < high:
            continue
        if at_right and bbox.right == edge:
            return bbox.width()
        if not at_right and bbox.left == edge:
            return bbox.width()
    return 0


def effective(slices, length):
    """BSIM4's width-weighted distances: 1/(s + L/2) averaged over the width.

    A slice where the diffusion stops at the gate edge counts with s = 0.
    """
    width = sum(piece[0] for piece in slices)
    values = []
    for side in (1, 2):
        inverse = sum(piece[0] / (piece[side] + length / 2) for piece in slices) / width
        values.append(1.0 / inverse - length / 2)
    return width, values[0], values[1]


def extract(layout, top):
    """Devices of the layout with their nets and gate shapes."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        layers[name] = l2n.make_layer(index, name)
    labels = {}
    for name, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        labels[name] = l2n.make_text_layer(index, name + "_label")

    # devices
    pdiff = layers["diff"] & layers["nwell"]
    ndiff = layers["diff"] - layers["nwell"]
    derived = {"pgate": pdiff & layers["poly"], "ngate": ndiff & layers["poly"],
               "psd": pdiff - layers["poly"], "nsd": ndiff - layers["poly"]}
    for name, shapes in derived.items():
        l2n.register(shapes, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": layers["poly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": layers["poly"]})

    # wiring
    conductors = [layers["poly"], derived["psd"], derived["nsd"], layers["licon"], layers["li1"], layers["mcon"],
                  layers["met1"]]
    for shapes in conductors:
        l2n.connect(shapes)
    for first, second in [(derived["psd"], layers["licon"]), (derived["nsd"], layers["licon"]),
                          (layers["poly"], layers["licon"]), (layers["licon"], layers["li1"]),
                          (layers["li1"], layers["mcon"]), (layers["mcon"], layers["met1"]),
                          (layers["li1"], labels["li1"]), (layers["met1"], labels["met1"])]:
        l2n.connect(first, second)
    l2n.extract_netlist()

    diffusion = (layers["diff"] + layers["tap"]).merged()
    gates = {"PMOS": derived["pgate"].merged(), "NMOS": derived["ngate"].merged()}
    source_drain = {"PMOS": derived["psd"], "NMOS": derived["nsd"]}
    return l2n, diffusion, gates, source_drain


def _probe(l2n, layer, points):
    """The net of the source or drain diffusion at the first of the points that lies on it."""
    for point in points:
        net = l2n.probe_net(layer, point)
        if net is not None:
            return net
    raise LayoutError(f"no source or drain diffusion beside the gate near {points[0].x}, {points[0].y}")


def gate_of(device, gates, dbu):
    """The gate polygon under a device's origin, which KLayout puts at the gate's centre."""
    origin = device.trans.disp
    point = db.Point(round(origin.x / dbu), round(origin.y / dbu))
    found = [polygon for polygon in gates[device.device_class().name].each() if polygon.inside(point)]
    if len(found) != 1:
        raise LayoutError(f"device {device.expanded_name()} has {len(found)} gate shapes at its origin")
    return found[0]


def layout_devices(layout, top):
    l2n, diffusion, gates, source_drain = extract(layout, top)
    dbu = layout.dbu
    found = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            gate = gate_of(device, gates, dbu)
            slices, probes, length = side_distances(diffusion, gate, dbu)
            sides = [_probe(l2n, source_drain[device.device_class().name], [pair[side] for pair in probes])
                     for side in (0, 1)]
            width, sa, sb = effective(slices, length)
            if min(sa, sb) <= 0:
                raise LayoutError(f"gate at {device.trans.disp.x:.3f}, {device.trans.disp.y:.3f} has no diffusion "
                                  "on one side")
            found.append({"device": device, "type": device.device_class().name.lower(),
                          "x": round(device.trans.disp.x, 4), "y": round(device.trans.disp.y, 4),
                          "w": round(width, 4), "l": round(length, 4),
                          "sa": round(sa, 4), "sb": round(sb, 4), "side_nets": sides,
                          "slices": [[round(value, 4) for value in piece] for piece in slices]})
    return l2n, found


def schematic(text, cell):
    """The extracted SPICE netlist as a KLayout netlist of three-terminal devices."""
    netlist = db.Netlist()
    classes = {}
    for name in ("NMOS", "PMOS"):
        classes[name] = db.DeviceClassMOS3Transistor()
        classes[name].name = name
        netlist.add(classes[name])
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not header:
        raise LayoutError(f"the netlist has no .subckt {cell}")
    for port in header.group(1).split():
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    names = {}
    for line in text.splitlines():
        if not line[:1].upper() == "X":
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            raise LayoutError(f"unparsed device line: {line.strip()}")
        name, drain, gate, source, _, model, rest = match.groups()
        parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
        kind = "PMOS" if "pfet" in model.lower() else "NMOS"
        device = circuit.create_device(classes[kind], name)
        device.set_parameter("W", float(parameters["w"]))
        device.set_parameter("L", float(parameters["l"]))
        device.connect_terminal("S", net(source))
        device.connect_terminal("G", net(gate))
        device.connect_terminal("D", net(drain))
        names[device.id()] = name
    return netlist, names


def match(l2n, found, text, cell):
    """Pairs each device line of the netlist with a device of the layout."""
    reference, names = schematic(text, cell)
    extracted = l2n.netlist()
    for circuit in extracted.each_circuit():
        circuit.name = cell
    compare = db.NetlistComparer()
    cross = db.NetlistCrossReference()
    if not compare.compare(extracted, reference, cross):
        raise LayoutError(f"the layout of {cell} does not match its netlist")
    by_id = {}
    for pair in cross.each_circuit_pair():
        for devices in cross.each_device_pair(pair):
            if devices.first() is None or devices.second() is None:
                raise LayoutError(f"a device of {cell} has no partner between layout and netlist")
            by_id[devices.first().id()] = names[devices.second().id()]
    for entry in found:
        entry["name"] = by_id[entry["device"].id()]
        nets = [cross.other_net_for(net) for net in entry["side_nets"]]
        if None in nets:
            raise LayoutError(f"a source or drain net of {entry['name']} has no partner in the netlist")
        entry["side_nets"] = [net.name for net in nets]
    return found


def read(gds, cell, netlist=None):
    layout, top = load_cell(gds, cell)
    l2n, found = layout_devices(layout, top)
    if netlist is not None:
        with open(netlist) as handle:
            found = match(l2n, found, handle.read(), cell)
    for entry in found:
        del entry["device"]
        if netlist is None:
            entry["side_nets"] = [net.expanded_name() for net in entry["side_nets"]]
    return {"cell": cell, "gds": gds, "devices": sorted(found, key=lambda entry: (entry.get("name", ""),
                                                                                   entry["x"], entry["y"]))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="extracted netlist whose device names the output carries")
    args = parser.parse_args(argv)
    try:
        result = read(args.gds, args.cell, args.netlist)
    except (LayoutError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    json.dump(result, sys.stdout, indent=1)
    print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
