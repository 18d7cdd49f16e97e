"""Yield report."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout.cuts import LayoutError, conductors, group_cuts, load, region, touched
from ..layout.layers import (BOUNDARY, DIFF, HVI, HVNTM, LI1, LI1_LABEL, LICON, MCON, MET1, MET1_LABEL, MET2,
                             MET2_LABEL, NPC, NSDM, NWELL, POLY, PSDM, TAP)
from ..layout.rules import RuleError, load_rules

LABELS = {LI1_LABEL: "li1", LI1: "li1", MET1_LABEL: "met1", MET1: "met1", MET2_LABEL: "met2", MET2: "met2"}
FIGURES = ("margin_entries", "nets_doubled", "nets_with_cuts")

# Rules whose table layers stand for a narrower part of them, as Magic's sky130A rules read: field poly
# and the source and drain pieces of diffusion, diffusion and poly contacts, gates, and the implant types.
SCOPES = {
    "poly.4": [("field_poly", "source_drain")],
    "poly.5": [("field_poly", "mvtap")],
    "licon.11": [("diffusion_contacts", "gates")],
    "licon.14": [("poly_contacts", "mvdiff")],
    "licon.9": [("poly_contacts", "pdiff")],
    "difftap.15b": [("ndiff", "ptap"), ("pdiff", "ntap")],
    "difftap.18": [("ndiff", "nwell")],
    "difftap.20": [("ptap", "nwell")],
}

# rules that Magic lets touch (touching_ok, corner_ok): a zero distance there is a butted tap or a gate's corner
TOUCHING_OK = {"poly.4", "difftap.3", "difftap.15a", "difftap.15b"}


class YieldError(Exception):
    pass


@dataclass
class Entry:
    rule: str
    value: float
    kit: float
    band: float
    place: tuple

    @property
    def violation(self):
        return self.value < self.kit - 1e-9

    def line(self):
        mark = "  under the kit minimum, a rule violation" if self.violation else ""
        return (f"{self.rule:<12} {self.value:6.3f} um  kit {self.kit:.3f}  kit plus margin {self.band:.3f}  "
                f"at ({self.place[0]:.3f}, {self.place[1]:.3f}){mark}")


@dataclass
class Net:
    name: str
    groups: list        # (transition, number of cuts, place)

    @property
    def doubled(self):
        return all(cuts >= 2 for _, cuts, _ in self.groups)


# layers that the rules name, as the GDS holds them

def rule_layers(layout, top):
    """Every layer that a width or spacing rule of the table names, and the parts that SCOPES uses."""
    get = {name: region(layout, top, layer) for name, layer in
           (("nwell", NWELL), ("diff", DIFF), ("tap", TAP), ("poly", POLY), ("licon", LICON), ("li1", LI1),
            ("mcon", MCON), ("met1", MET1), ("hvi", HVI), ("nsdm", NSDM), ("psdm", PSDM), ("npc", NPC),
            ("hvntm", HVNTM))}

    # refuse thin diffusion, which no rule of the table covers
    for name in ("diff", "tap"):
        thin = get[name] - get["hvi"]
        if not thin.is_empty():
            box = thin.bbox()
            raise YieldError(f"{name} outside hvi at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um; "
                             f"the rule table holds thick-oxide rules only")

    mvdiff = get["diff"] & get["hvi"]
    mvtap = get["tap"] & get["hvi"]
    get.update({
        "mvdiff": mvdiff,
        "mvtap": mvtap,
        "ndiff": mvdiff & get["nsdm"],
        "pdiff": mvdiff & get["psdm"],
        "ntap": mvtap & get["nsdm"],
        "ptap": mvtap & get["psdm"],
        "gates": get["poly"] & mvdiff,
        "field_poly": get["poly"] - mvdiff,
        "source_drain": mvdiff - get["poly"],
        "diffusion_contacts": get["licon"] & (mvdiff + mvtap),
        "poly_contacts": get["licon"].interacting(get["poly"]).not_interacting(mvdiff + mvtap),
    })
    return get


def in_row(layout, top):
    """The cell amid eight mirrored copies of itself, as flipped neighbours and rows abut it, and its boundary."""
    boundary = region(layout, top, BOUNDARY)
    if boundary.is_empty():
        raise YieldError(f"{top.name} has no cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = boundary.bbox()
    context = layout.create_cell(f"{top.name}__ROW")
    codes = {(False, False): db.Trans.R0, (True, False): db.Trans.M90, (False, True): db.Trans.M0,
             (True, True): db.Trans.R180}
    for column, x in ((-1, box.left), (0, 0), (1, box.right)):
        for row, y in ((-1, box.bottom), (0, 0), (1, box.top)):
            code = codes[(column != 0, row != 0)]
            context.insert(db.CellInstArray(top.cell_index(), db.Trans(code, 2 * x, 2 * y)))
    return context, box


def margin_entries(layout, top, rules, margin):
    """Widths and spacings of the table's rules that lie under the kit minimum plus the margin, in the cell
    and across its sides to mirrored neighbours."""
    context, box = in_row(layout, top)
    inner = box.enlarged(-1, -1)
    layers = rule_layers(layout, context)
    dbu = layout.dbu
    metrics = db.Region.Euclidian
    entries = []
    for rule in rules.rules.values():
        if rule.kind not in ("width", "spacing"):
            continue
        band = rule.min_um + margin
        distance = round(band / dbu)
        pairs = SCOPES.get(rule.name, [tuple(rule.layers)])
        for names in pairs:
            missing = [name for name in names if name not in layers]
            if missing:
                raise YieldError(f"rule {rule.name}: no layer {', '.join(missing)} in the report's layer set")
            first = layers[names[0]]
            if rule.kind == "width":
                found = first.width_check(distance, False, metrics)
            elif len(names) == 1:
                found = first.space_check(distance, False, metrics)
            else:
                zero = db.Region.NeverIncludeZeroDistance if rule.name in TOUCHING_OK else db.Region.IncludeZeroDistanceWhenTouching
                found = first.separation_check(layers[names[1]], distance, metrics=metrics, zero_distance_mode=zero)
            for pair in found.each():
                if not pair.bbox().touches(inner):
                    continue
                center = pair.bbox().center()
                entries.append(Entry(rule.name, round(pair.distance() * dbu, 4), rule.min_um, round(band, 4),
                                     (center.x * dbu, center.y * dbu)))
    return sorted(entries, key=lambda entry: (entry.rule, entry.place, entry.value))


# nets and cuts

def connect(groups):
    """Connected pieces, joined by the cut groups: a representative for every piece."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for group in groups:
        nodes = [*group.lower, *group.upper]
        for node in nodes[1:]:
            parent[find(node)] = find(nodes[0])
    return find


def label_names(layout, top, shapes, find):
    """Port labels of the GDS, on the pieces that they lie on."""
    names = {}
    for layer, conductor in LABELS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            under = touched(shapes[conductor], probe)
            place = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
            if not under:
                raise YieldError(f"label {shape.text_string} at {place} um lies on no {conductor}")
            net = find((conductor, under[0]))
            known = names.setdefault(net, shape.text_string)
            if known != shape.text_string:
                raise YieldError(f"labels {known} and {shape.text_string} lie on one net ({place} um)")
    return names


def model_name(gate, layers):
    kind = "pfet" if not (gate & layers["psdm"]).is_empty() else "nfet"
    oxide = "g5v0d10v5" if (gate - layers["hvi"]).is_empty() else "01v8"
    return f"sky130_fd_pr__{kind}_{oxide}"


def transistors(layout, top, shapes, find):
    """Each gate as (model, gate net, source and drain nets, W, L) in um."""
    layers = {name: region(layout, top, layer) for name, layer in (("hvi", HVI), ("psdm", PSDM))}
    poly, diff = region(layout, top, POLY), region(layout, top, DIFF)
    dbu = layout.dbu
    found = []
    for gate in (poly & diff).merged().each():
        gate_region = db.Region(gate)
        box = gate.bbox()
        place = f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"
        grown = gate_region.sized(1)
        sides = [index for index in touched(shapes["diff"], grown.bbox())
                 if not (db.Region(shapes["diff"][index]) & grown).is_empty()]
        gates = touched(shapes["poly"], box)
        if len(sides) != 2 or len(gates) != 1:
            raise YieldError(f"gate at {place} um has {len(sides)} source and drain pieces and "
                             f"{len(gates)} poly pieces; a transistor needs 2 and 1")
        shared = gate_region.edges() & (db.Region(shapes["diff"][sides[0]]) + db.Region(shapes["diff"][sides[1]])).edges()
        width = shared.length() / 2 * dbu
        if width <= 0:
            raise YieldError(f"gate at {place} um shares no edge with its diffusion")
        length = gate.area() * dbu * dbu / width
        found.append((model_name(gate_region, layers), find(("poly", gates[0])),
                      [find(("diff", side)) for side in sides], width, length))
    return found


def mos_class(netlist, model):
    """One device class a model in a netlist, so that parallel devices of the model combine. A netlist
    read from SPICE keeps its names in upper case, so the class is looked up whatever its case."""
    model = model.lower()
    known = next((each for each in netlist.each_device_class() if each.name.lower() == model), None)
    if known is not None:
        return known
    device_class = db.DeviceClassMOS3Transistor()
    device_class.name = model
    # sizes agree within 1 %, as signoff's lvs asks
    device_class.equal_parameters = (db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_W, 0.0, 0.01)
                                     + db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_L, 0.0, 0.01))
    netlist.add(device_class)
    return device_class


class ReferenceReader(db.NetlistSpiceReaderDelegate):
    """Transistor calls of a netlist as three-terminal devices; capacitors are left out."""

    def wants_subcircuit(self, name):
        return "FET" in name.upper()

    def element(self, circuit, kind, name, model, value, nets, parameters):
        if kind == "C":
            return True
        if kind != "X" or "FET" not in model.upper() or len(nets) < 3:
            return False
        sizes = {key.upper(): number for key, number in parameters.items()}
        device = circuit.create_device(mos_class(circuit.netlist(), model), name)
        for terminal, net in zip(("D", "G", "S"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", sizes.get("W", 0.0))
        device.set_parameter("L", sizes.get("L", 0.0))
        return True


def read_reference(path, cell):
    if not path.is_file():
        raise YieldError(f"no netlist at {path}")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(ReferenceReader()))
    except RuntimeError as error:
        raise YieldError(f"can't read {path}: {error}") from None
    circuit = netlist.circuit_by_name(cell.upper()) or netlist.circuit_by_name(cell)
    if circuit is None:
        raise YieldError(f"{path} holds no .subckt {cell}")
    for other in [other for other in netlist.each_circuit() if other.name != circuit.name]:
        netlist.remove(other)
    return netlist


def name_nets(cell, nets, named, devices, reference):
    """Names from the labels, and for the other nets the reference netlist's names, matched by connection."""
    layout_netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = next(reference.each_circuit()).name
    layout_netlist.add(circuit)
    made = {}
    for number, net in enumerate(nets, 1):
        made[net] = circuit.create_net(named.get(net, ""))
        made[net].cluster_id = number
    for net, name in named.items():
        pin = circuit.create_pin(name)
        circuit.connect_pin(pin, made[net])
    for number, (model, gate, sides, width, length) in enumerate(devices):
        device = circuit.create_device(mos_class(layout_netlist, model), f"M{number}")
        device.connect_terminal("G", made[gate])
        device.connect_terminal("S", made[sides[0]])
        device.connect_terminal("D", made[sides[1]])
        device.set_parameter("W", width)
        device.set_parameter("L", length)

    # merge parallel devices in both, as Magic and netgen do
    for netlist in (layout_netlist, reference):
        netlist.combine_devices()
    cross = db.NetlistCrossReference()
    comparer = db.NetlistComparer()
    if not comparer.compare(layout_netlist, reference, cross):
        raise YieldError("the layout's transistors do not match the reference netlist, so its nets can't be named")
    names = {}
    for pair in cross.each_circuit_pair():
        for net_pair in cross.each_net_pair(pair):
            ours, theirs = net_pair.first(), net_pair.second()
            if ours is not None and theirs is not None:
                names[ours.cluster_id] = theirs.name
    return {net: named.get(net) or names.get(made_net.cluster_id, "") for net, made_net in made.items()}


def cut_nets(layout, top, cell, reference_path):
    """Every net with cuts, named, with its cut groups."""
    shapes = conductors(layout, top)
    groups = group_cuts(layout, top, shapes)
    find = connect(groups)
    named = label_names(layout, top, shapes, find)
    devices = transistors(layout, top, shapes, find)
    nets = {find((kind, index)) for kind, polygons in shapes.items() for index in range(len(polygons))}
    reference = read_reference(reference_path, cell)
    known = {net.name.upper() for circuit in reference.each_circuit() for net in circuit.each_net()}
    strangers = sorted(name for name in named.values() if name.upper() not in known)
    if strangers:
        raise YieldError(f"labels {', '.join(strangers)} name no net of {cell} in {reference_path}")
    if devices:
        names = name_nets(cell, sorted(nets), named, devices, reference)
    else:
        names = dict(named)

    found = {}
    for group in groups:
        net = find(group.upper[0])
        found.setdefault(net, []).append((group.transition, len(group.cuts), group.place()))
    result = []
    for net, entries in found.items():
        name = names.get(net)
        if not name:
            raise YieldError(f"the net of the cuts at {entries[0][2]} um has no name in the labels or the netlist")
        result.append(Net(name, sorted(entries)))
    return sorted(result, key=lambda net: net.name.lower())


# the report

def report(cell, gds, netlist, rules, margin):
    layout, top = load(gds, cell)
    entries = margin_entries(layout, top, rules, margin)
    nets = cut_nets(layout, top, cell, netlist)
    return entries, nets


def report_lines(cell, gds, margin, policy, entries, nets):
    doubled = [net for net in nets if net.doubled]
    share = f"{100 * len(doubled) / len(nets):.1f} %" if nets else "no net with cuts"
    lines = [f"# {cell}: yield report, written by thickcell yield from {gds}",
             f"margin {margin:.3f} um, contact policy {policy}",
             "",
             f"margin entries: {len(entries)}"]
    lines += [f"  {entry.line()}" for entry in entries]
    lines += ["", f"nets with cuts: {len(nets)}, doubled: {len(doubled)} ({share})"]
    for net in nets:
        groups = ", ".join(f"{transition} {cuts}" for transition, cuts, _ in net.groups)
        lines.append(f"  {net.name:<8} {'doubled' if net.doubled else 'single '}  {groups}")
    found = misses(nets)
    lines += ["", f"misses: {len(found)}"]
    lines += [f"  {miss}" for miss in found]
    return lines


def misses(nets):
    """Each cut group of one cut, as net, transition and place."""
    return [f"{net.name:<8} {transition:<14} 1 cut at {place} um"
            for net in nets for transition, cuts, place in net.groups if cuts < 2]


def library_lines(results):
    """One row a cell and the library's share of doubled nets."""
    lines = ["# thickcell library: yield summary, written by thickcell yield --library",
             "",
             "| cell | margin (um) | policy | margin entries | nets with cuts | nets doubled | share |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        share = f"{100 * result['nets_doubled'] / result['nets_with_cuts']:.1f} %" if result["nets_with_cuts"] else "-"
        lines.append(f"| {result['cell']} | {result['margin_um']:.3f} | {result['policy']} | "
                     f"{result['margin_entries']} | {result['nets_with_cuts']} | {result['nets_doubled']} | {share} |")
    nets = sum(result["nets_with_cuts"] for result in results)
    doubled = sum(result["nets_doubled"] for result in results)
    share = f"{100 * doubled / nets:.1f} %" if nets else "-"
    lines += ["", f"library: {doubled} of {nets} nets with cuts doubled ({share})"]
    misses = [(result["cell"], miss) for result in results for miss in result["misses"]]
    lines += ["", f"misses: {len(misses)}"]
    lines += [f"  {cell:<8} {miss}" for cell, miss in misses]
    return lines


def build_settings(build, cell):
    """Margin and contact policy that the build drew the cell with."""
    path = build / "cells" / f"{cell}.json"
    try:
        summary = json.loads(path.read_text())
        return float(summary["margin_um"]), summary["contact_policy"]
    except FileNotFoundError:
        raise YieldError(f"no build summary at {path}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise YieldError(f"can't read margin_um and contact_policy from {path}: {error}") from None


def run_cell(cell, arguments):
    """Measure one cell, write its report and result where --out asks, and print the figures."""
    build = Path(arguments.build)
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise YieldError("give --netlist, or run as a signoff bench, which sets SIGNOFF_NETLIST")
    gds = Path(arguments.gds) if arguments.gds else build / "gds" / f"{cell}.gds"
    margin, policy = build_settings(build, cell)
    if arguments.margin is not None:
        margin = arguments.margin
    rules = load_rules(arguments.rules)

    # measure, then write the report and the figures
    entries, nets = report(cell, gds, Path(netlist.replace("{cell}", cell)), rules, margin)
    lines = report_lines(cell, gds, margin, policy, entries, nets)
    result = {"cell": cell, "margin_um": margin, "policy": policy, "margin_entries": len(entries),
              "violations": sum(1 for entry in entries if entry.violation), "nets_with_cuts": len(nets),
              "nets_doubled": sum(1 for net in nets if net.doubled), "misses": misses(nets)}
    if arguments.out:
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{cell}.txt").write_text("\n".join(lines) + "\n")
        (out / f"{cell}.json").write_text(json.dumps(result, indent=1) + "\n")
    print("\n".join(lines))
    print()
    for name in FIGURES:
        print(f"{name} = {result[name]}")
    return result


def run_library(arguments):
    folder = Path(arguments.out)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise YieldError(f"no cell results in {folder}")
    results = []
    for path in paths:
        try:
            result = json.loads(path.read_text())
            for key in ("cell", "margin_um", "policy", *FIGURES, "misses"):
                result[key]
        except (ValueError, KeyError) as error:
            raise YieldError(f"can't read {path}: {error}") from None
        results.append(result)
    lines = library_lines(results)
    (folder / "library.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell yield",
                                     description="Margin entries and doubled nets of built cells, or the library's summary.")
    parser.add_argument("cells", nargs="*", help="cell names; leave out with --library")
    parser.add_argument("--library", action="store_true", help="summarise the cell results in --out")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--gds", help="layout of a single cell (default BUILD/gds/CELL.gds)")
    parser.add_argument("--netlist", help="netlist that names the nets, where {cell} stands for the cell's name "
                                          "(default $SIGNOFF_NETLIST)")
    parser.add_argument("--rules", default="rules/sky130_thick.toml")
    parser.add_argument("--margin", type=float, help="margin in um (default: the build's)")
    parser.add_argument("--out", help="folder for CELL.txt and CELL.json (default: print only)")
    arguments = parser.parse_args(argv)
    if arguments.library == bool(arguments.cells):
        parser.error("give cells, or --library")
    if arguments.library and not arguments.out:
        parser.error("--library needs --out")
    if arguments.gds and len(arguments.cells) != 1:
        parser.error("--gds needs a single cell")

    if arguments.library:
        try:
            return run_library(arguments)
        except YieldError as error:
            print(f"yieldreport library: {error}", file=sys.stderr)
            return 1
    status = 0
    for cell in arguments.cells:
        try:
            run_cell(cell, arguments)
        except (YieldError, LayoutError, RuleError) as error:
            print(f"yieldreport {cell}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
