"""Write a drawn cell's own extracted netlist from Magic's merged flat extraction and its GDS."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
WELL_MODEL = "isolbox"
JUNCTION_KEYS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
# metals bottom up with the vias between them
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT_DATATYPES = (25, 2)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    def line(self):
        words = [self.name, *self.nodes, self.model]
        return " ".join(words + [f"{key}={value}" for key, value in self.parameters.items()])


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def microns(value):
    return f"{value * 1e6:.6g}u"


def engineering(value):
    for suffix, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value / 1e-15:.6g}f"


def cards(path):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def instance(line):
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
    return Instance(tokens[0], positional[:-1], positional[-1], parameters)


def subcircuit(lines, cell):
    """Ports, parameters and body lines of one .subckt."""
    for start, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == cell:
            break
    else:
        raise NetlistError(f"no .subckt {cell}")
    ports = [token for token in tokens[2:] if "=" not in token]
    parameters = [token for token in tokens[2:] if "=" in token]
    body = []
    for line in lines[start + 1:]:
        if line.split()[0].lower() == ".ends":
            return ports, parameters, body
        body.append(line)
    raise NetlistError(f".subckt {cell} has no .ends")


def finger_form(device):
    """A merged device in the schematic's form: w of all fingers and ng, with no m."""
    drain, _, source, _ = device.nodes
    fingers = int(round(number(device.parameters.pop("m", "1"))))
    junctions = {key: device.parameters.pop(key, "0") for key in JUNCTION_KEYS}
    device.parameters["w"] = microns(number(device.parameters["w"]) * fingers)
    device.parameters["ng"] = str(fingers)
    # Magic gives a device whose source and drain are one node no diffusion of its own, and
    # ext2spice charges the node's whole diffusion to the first such device instead. Such a
    # device is written without areas, so the kit computes its junctions from w and ng.
    if drain == source:
        return
    for key, value in junctions.items():
        if number(value) <= 0:
            raise NetlistError(f"{device.name} has source {source} and drain {drain} but no {key}")
        device.parameters[key] = engineering(number(value) * fingers)


def read_magic(path, ports):
    lines = cards(path)
    tops = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if len(tops) != 1:
        raise NetlistError(f"{path} holds {len(tops)} subcircuits, not one")
    found, _, body = subcircuit(lines, tops[0])
    if sorted(found) != sorted(ports):
        raise NetlistError(f"the layout's ports {' '.join(found)} are not the schematic's {' '.join(ports)}")

    devices = []
    capacitors = []
    nets = set()
    wired = set()
    for line in body:
        head = line[0].lower()
        if head == "x":
            device = instance(line)
            nets.update(device.nodes)
            if device.model in MOS_MODELS:
                # a dummy with every terminal on one net carries nothing, and it left the
                # operating point of the core benches unsolved, so it is not written
                if len(set(device.nodes)) == 1:
                    continue
                finger_form(device)
            devices.append(device)
        elif head == "c":
            first, second, value = line.split()[1:4]
            wired.update((first, second))
            if number(value) > 0:
                capacitors.append((*sorted((first, second)), value))
        else:
            raise NetlistError(f"unexpected line in {path}: {line}")

    # a net of capacitors alone has no DC path, and at the core's gmin the operating point fails
    floating = wired - nets - set(ports)
    if floating:
        raise NetlistError(f"metal on no device's net: {' '.join(sorted(floating))}")

    # Magic writes the couplings in no fixed order
    capacitors = [f"C{k} {first} {second} {value}" for k, (first, second, value) in enumerate(sorted(capacitors))]
    return devices, capacitors, nets


def connection(device):
    if device.model in MOS_MODELS:
        drain, gate, source, body = device.nodes
        return device.model, gate, body, frozenset((drain, source))
    return device.model, tuple(device.nodes)


def follow_schematic(devices, schematic):
    """Devices named, ordered and oriented as in the schematic; the unmatched ones follow."""
    left = list(devices)
    ordered = []
    for wanted in schematic:
        candidates = [device for device in left if connection(device) == connection(wanted)]
        if not candidates:
            continue
        width = number(wanted.parameters.get("w", "0"))
        device = min(candidates, key=lambda candidate: abs(number(candidate.parameters.get("w", "0")) - width))
        left.remove(device)
        device.name = wanted.name
        if device.model in MOS_MODELS and device.nodes[0] != wanted.nodes[0]:
            device.nodes[0], device.nodes[2] = device.nodes[2], device.nodes[0]
            device.parameters = {SWAPPED.get(key, key): value for key, value in device.parameters.items()}
        ordered.append(device)
    return ordered + left


def layout_nets(gds):
    """The n-wells and substrate taps of a GDS layout, with the nets that its labels name."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NetlistError(f"{gds} has {len(tops)} top cells, not one")
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))

    def polygons(spec, name):
        return netlist.make_layer(layout.layer(*spec), name)

    nwell = polygons(NWELL, "nwell")
    activ = polygons(ACTIV, "activ")
    psd = polygons(PSD, "psd")
    gatpoly = polygons(GATPOLY, "gatpoly")
    cont = polygons(CONT, "cont")
    ntap = (activ & nwell) - psd - gatpoly
    pdiff = (activ & psd & nwell) - gatpoly
    ptap = (activ & psd) - nwell
    netlist.register(ntap, "ntap")
    netlist.register(pdiff, "pdiff")
    netlist.register(ptap, "ptap")
    metals = [polygons(spec, f"metal{k}") for k, spec in enumerate(METALS)]
    vias = [polygons(spec, f"via{k}") for k, spec in enumerate(VIAS)]

    for layer in (nwell, ntap, pdiff, ptap, gatpoly, cont, *metals, *vias):
        netlist.connect(layer)
    netlist.connect(nwell, ntap)
    for layer in (ntap, pdiff, ptap, gatpoly, metals[0]):
        netlist.connect(cont, layer)
    for k, via in enumerate(vias):
        netlist.connect(metals[k], via)
        netlist.connect(via, metals[k + 1])
    for (layer_number, _), metal in zip(METALS, metals):
        for datatype in TEXT_DATATYPES:
            index = layout.find_layer(layer_number, datatype)
            if index is not None:
                netlist.connect(metal, netlist.make_text_layer(index, f"text{layer_number}_{datatype}"))
    netlist.extract_netlist()

    wells = []
    substrate = set()
    dbu = layout.dbu
    for net in netlist.netlist().top_circuit().each_net():
        if not netlist.shapes_of_net(net, ptap, True).is_empty():
            substrate.add(net.name)
        region = netlist.shapes_of_net(net, nwell, True)
        for polygon in region.merged().each():
            if not net.name:
                raise NetlistError(f"the n-well at {polygon.bbox()} is on a net with no label")
            wells.append((net.name, polygon.area() * dbu**2, polygon.perimeter() * dbu))
    if len(substrate) != 1 or not all(substrate):
        raise NetlistError(f"the substrate taps are on nets {sorted(map(str, substrate))}, not on one labelled net")
    if not wells:
        raise NetlistError(f"{gds} holds no n-well")
    return wells, substrate.pop()


def rectangle(area, perimeter):
    """Sides w >= l of the rectangle with the given area and perimeter (um2, um)."""
    quarter = perimeter / 4.0
    discriminant = quarter**2 - area
    if discriminant < 0:
        raise NetlistError(f"no rectangle has area {area} and perimeter {perimeter}")
    width = quarter + math.sqrt(discriminant)
    return width, area / width


def well_lines(wells, substrate, multiplier, order):
    """One isolbox for each well, nets in the given order, largest well first."""
    def rank(well):
        net, area, _ = well
        return (order.index(net) if net in order else len(order), net, -area)

    lines = []
    counts = {}
    for net, area, perimeter in sorted(wells, key=rank):
        counts[net] = counts.get(net, 0) + 1
        width, length = rectangle(area, perimeter)
        lines.append(f"Xwell_{net}_{counts[net]} {net} {net} {substrate} {WELL_MODEL} "
                     f"w={microns(width * 1e-6)} l={microns(length * 1e-6)} mf={multiplier}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--magic", type=Path, required=True, help="Magic's flat merged netlist")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--wells", default="{wells}", help="isolbox multiplier")
    parser.add_argument("--command", default="make layout", help="named in the header")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        for path in (args.magic, args.gds, args.schematic):
            if not path.is_file():
                raise NetlistError(f"no file at {path}")
        ports, parameters, body = subcircuit(cards(args.schematic), args.cell)
        schematic = [instance(line) for line in body if line[0].lower() == "x"]
        devices, capacitors, nets = read_magic(args.magic, ports)
        missing = {net for device in schematic for net in device.nodes} - nets - set(ports)
        if missing:
            raise NetlistError(f"the layout names no net {' '.join(sorted(missing))}")
        wells, substrate = layout_nets(args.gds)
        unknown = {net for net, _, _ in wells} - nets
        if unknown:
            raise NetlistError(f"n-wells on nets that Magic did not extract: {' '.join(sorted(unknown))}")
    except (NetlistError, RuntimeError, OSError) as error:
        print(f"{args.out}: {error}", file=sys.stderr)
        return 1

    # The core benches' operating point depends on the order of the netlist's lines, so the
    # devices keep the schematic's order, which is known to solve.
    well_order = [device.nodes[1] for device in schematic if device.model == WELL_MODEL]
    devices = follow_schematic(devices, [device for device in schematic if device.model != WELL_MODEL])
    text = [
        f"* generated by {args.command} (layout/extract.tcl, layout/netlist.py) from {args.gds}, do not edit",
        f".subckt {args.cell} {' '.join(ports + parameters)}",
        *(device.line() for device in devices),
        "* n-well to substrate diodes, one for every drawn well",
        *well_lines(wells, substrate, args.wells, well_order),
        "* wiring capacitance",
        *capacitors,
        f".ends {args.cell}",
    ]
    args.out.write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
