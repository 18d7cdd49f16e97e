"""Reader for cell sources: the 1.8 V netlist and the symbolic placement."""

import re
import tomllib
from pathlib import Path

from .function import Function, FunctionError
from .model import SUPPLIES, Cell, Column, Device, Strap
from .retarget import thick_width

SOURCE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KINDS = ("logic", "tap", "fill")
BREAK = "|"
STRAP_LAYERS = ("li1", "met1")


class ReadError(Exception):
    def __init__(self, path, line, message):
        self.path, self.line = path, line
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


# netlist

def _number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u|n)?", text.lower())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2) == "n":
        value /= 1000
    return value


def read_netlist(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReadError(path, 0, "no such netlist") from None

    # join continuation lines, keeping the first line number
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReadError(path, number, "continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    ports, devices, inside, closed = None, {}, False, False
    port_lines = {}
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or ports is not None:
                raise ReadError(path, number, "only one .subckt is allowed")
            if len(words) < 2 or words[1] != name:
                raise ReadError(path, number, f"expected .subckt {name}")
            ports = words[2:]
            port_lines = {port: number for port in ports}
            inside = True
        elif head == ".ends":
            if not inside:
                raise ReadError(path, number, ".ends without .subckt")
            inside, closed = False, True
        elif head[0] in "mx" and inside:
            device = _read_device(path, number, words)
            if device.name in devices:
                raise ReadError(path, number, f"device {device.name} is named twice")
            devices[device.name] = device
        else:
            raise ReadError(path, number, f"cannot read '{line}'")
    if ports is None:
        raise ReadError(path, 0, f"no .subckt {name}")
    if not closed:
        raise ReadError(path, lines[-1][0], f".subckt {name} has no .ends")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise ReadError(path, port_lines.get(ports[0], 0) if ports else 0,
                        f"ports must end with VDD VSS, {', '.join(missing)} missing")
    if ports[-2:] != ["VDD", "VSS"]:
        raise ReadError(path, port_lines[ports[0]], "ports must be in the order inputs outputs VDD VSS")
    return ports, devices, port_lines


def _read_device(path, number, words):
    if len(words) < 6:
        raise ReadError(path, number, "a device needs drain, gate, source, body, model and W and L")
    name, drain, gate, source, body, model = words[:6]
    if model not in SOURCE_MODELS:
        raise ReadError(path, number, f"unknown model {model}; sources use {' or '.join(SOURCE_MODELS)}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ReadError(path, number, f"cannot read parameter '{word}'")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = _number(value)
        except ValueError:
            raise ReadError(path, number, f"cannot read the value of {key}") from None
    if "w" not in params or "l" not in params:
        raise ReadError(path, number, f"device {name} needs W and L")
    return Device(name, model, drain, gate, source, body, params["w"], params["l"], number)


# placement

def _line_of(text, *needles):
    for number, line in enumerate(text.splitlines(), 1):
        if all(needle in line for needle in needles):
            return number
    return 0


def _entry(devices, value, row, index):
    if value == "":
        return None
    if value == BREAK:
        return ("break",)
    if value in devices:
        return ("device", value)
    if isinstance(value, str) and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
        return ("net", value)
    raise ReadError(None, 0, f"column {index} row {row}: cannot read '{value}'")


def read_placement(path, cell, devices, template, rules):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReadError(path, 0, "no such placement") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        raise ReadError(path, int(line.group(1)) if line else 0, f"garbled placement ({error})") from None

    kind = data.get("kind", "logic")
    if kind not in KINDS:
        raise ReadError(path, _line_of(text, "kind"), f"kind '{kind}' is not one of {', '.join(KINDS)}")
    cell.kind = kind
    if kind != "logic":
        if devices:
            first = next(iter(devices.values()))
            raise ReadError(cell.spice_path, first.line, f"a {kind} cell holds no device")
        sites = data.get("sites")
        if not isinstance(sites, int) or sites < 1:
            raise ReadError(path, _line_of(text, "sites"), "a tap or fill cell needs a whole number of sites")
        cell.sites = sites
        return cell

    # columns
    columns = data.get("columns")
    if not isinstance(columns, list) or not columns:
        raise ReadError(path, _line_of(text, "columns"), "no columns")
    placed = {}
    for index, column in enumerate(columns):
        line = _line_of(text, "{", *(f'"{value}"' for value in column.values() if value)) if isinstance(column, dict) else 0
        if not isinstance(column, dict) or set(column) - {"n", "p"}:
            raise ReadError(path, line, f"column {index} must give only n and p")
        entries = {}
        for row in ("n", "p"):
            try:
                entries[row] = _entry(devices, column.get(row, ""), row, index)
            except ReadError as error:
                raise ReadError(path, line, str(error).split(": ", 1)[1]) from None
            entry = entries[row]
            if entry and entry[0] == "device":
                device = devices[entry[1]]
                if device.polarity != row:
                    raise ReadError(path, line, f"{device.name} is a {device.polarity}fet in the {row} row")
                if device.name in placed:
                    raise ReadError(path, line, f"{device.name} is placed twice")
                placed[device.name] = (row, index)
        kinds = {row: entries[row][0] if entries[row] else None for row in ("n", "p")}
        if "device" in kinds.values() and set(kinds.values()) - {"device", None}:
            raise ReadError(path, line, f"column {index} holds a gate in one row, so the other row "
                                        "holds a gate or nothing")
        if kinds["n"] == kinds["p"] == "device":
            gates = {devices[entries[row][1]].gate for row in ("n", "p")}
            if len(gates) > 1:
                raise ReadError(path, line, f"column {index} shares one gate between nets "
                                            f"{' and '.join(sorted(gates))}")
        cell.columns.append(Column(index, entries["n"], entries["p"]))

    for device in devices.values():
        if device.name not in placed:
            raise ReadError(path, _line_of(text, "columns"),
                            f"device {device.name} (netlist line {device.line}) is not in the placement")

    _check_widths(cell, devices, template, rules)
    _check_rows(path, text, cell, devices)

    # straps
    tracks = template.li_tracks(rules)
    metal_tracks = template.met1_inner_tracks()
    for strap in data.get("straps", []):
        line = (_line_of(text, f'"{strap.get("net", "")}"', f'track = {strap.get("track")},',
                         f'first = {strap.get("first")},', f'last = {strap.get("last")}')
                or _line_of(text, f'"{strap.get("net", "")}"', "track"))
        try:
            item = Strap(strap["net"], strap.get("layer", "li1"), int(strap["track"]),
                         int(strap["first"]), int(strap["last"]), line)
        except (KeyError, TypeError, ValueError) as error:
            raise ReadError(path, line, f"a strap needs net, track, first and last ({error})") from None
        if item.layer not in STRAP_LAYERS:
            raise ReadError(path, line, f"strap layer {item.layer} is not one of {', '.join(STRAP_LAYERS)}")
        if item.layer == "li1" and item.track not in tracks:
            raise ReadError(path, line, f"li1 track {item.track} is not in the template at margin "
                                        f"{rules.margin} um (tracks {tracks[0]} to {tracks[-1]})")
        if item.layer == "met1" and item.track not in metal_tracks:
            raise ReadError(path, line, f"met1 track {item.track} is not between the rails "
                                        f"(tracks {metal_tracks[0]} to {metal_tracks[-1]})")
        if item.layer == "met1" and item.first == item.last:
            raise ReadError(path, line, f"met1 strap {item.net} starts and ends in column {item.first}; "
                                        "it joins two columns")
        if not 0 <= item.first <= item.last < len(cell.columns):
            raise ReadError(path, line, f"strap columns {item.first} to {item.last} are outside the cell")
        cell.straps.append(item)
    _check_end_rows(path, cell, devices, template, rules)

    # pins
    pins = data.get("pins", {})
    for port in cell.ports:
        if port in ("VDD", "VSS"):
            continue
        if port not in pins:
            raise ReadError(path, _line_of(text, "pins"), f"port {port} has no pin column")
        column = pins[port]
        if not isinstance(column, int) or not 0 <= column < len(cell.columns):
            raise ReadError(path, _line_of(text, f"{port} ="), f"pin {port} column {column} is outside the cell")
        cell.pins[port] = column
    for port in pins:
        if port not in cell.ports:
            raise ReadError(path, _line_of(text, f"{port} ="), f"pin {port} is not a port")

    _read_function(path, text, data, cell)
    _check_joined(path, text, cell, devices, template, rules)
    _check_heads(path, cell, template, rules)
    return cell


def _read_function(path, text, data, cell):
    """Each output's Liberty function, over the other signal ports."""
    functions = data.get("function")
    line = _line_of(text, "function") or _line_of(text, "pins")
    if not isinstance(functions, dict) or not functions:
        raise ReadError(path, line, "a logic cell gives the function of each output, as function = { Y = \"!A\" }")
    for output, text_of in functions.items():
        if output not in cell.ports or output in SUPPLIES:
            raise ReadError(path, line, f"function of {output}, which is not a signal port")
        try:
            function = Function(str(text_of))
        except FunctionError as error:
            raise ReadError(path, line, f"function of {output}: {error}") from None
        unknown = [name for name in function.inputs if name not in cell.ports or name in functions]
        if unknown:
            raise ReadError(path, line, f"function of {output} reads {', '.join(unknown)}, which is no input port")
        cell.function[output] = function
    unused = [port for port in cell.inputs if not any(port in function.inputs for function in cell.function.values())]
    if unused:
        raise ReadError(path, line, f"input {', '.join(unused)} is in no function")


def _check_widths(cell, devices, template, rules):
    """Every device's diffusion, drawn from the channel edge of its row's zone, stays inside the zone."""
    for device in devices.values():
        low, high = template.n_zone if device.polarity == "n" else template.p_zone
        room = round(high - low, 6)
        width = thick_width(device.width, rules)
        if width <= room + 1e-9:
            continue

        # count the fingers that fit, each retargeted on its own
        count = 2
        while thick_width(device.width / count, rules) > room + 1e-9:
            count += 1
        row = device.polarity.upper()
        raise ReadError(cell.spice_path, device.line,
                        f"device {device.name} is {width:.3f} um wide after retargeting, more than the "
                        f"{room:.3f} um of the {row} diffusion zone ({low:.3f} to {high:.3f} um in template "
                        f"{template.name}); {count} fingers would fit, each a device of its own in the "
                        f"netlist and the placement")


def _check_end_rows(path, cell, devices, template, rules):
    """A met1 end whose net lands only in the far row reaches that landing on li1 across the near row,
    where no contacted landing of another net may lie."""
    inner = internal_nets(cell, devices)
    for strap in cell.straps:
        if strap.layer != "met1":
            continue
        near = near_row(strap, template, rules)
        far = "p" if near == "n" else "n"
        for index in (strap.first, strap.last):
            column = cell.columns[index]
            held = column.entry(near)
            if column.entry(far) != ("net", strap.net) or not held or held[0] != "net":
                continue
            if held[1] == strap.net or held[1] in inner:
                continue
            raise ReadError(path, strap.line,
                            f"met1 strap {strap.net} on track {strap.track} ends in column {index} over the "
                            f"{near.upper()} landing of {held[1]}, and {strap.net} lands there only in the "
                            f"{far.upper()} row: the li1 from that landing to the strap's mcons would cross the "
                            f"li1 and cuts of {held[1]}, against li.3, m1.2 and ct.2 (li1, met1 and mcon spacing); "
                            f"end the strap where the {near.upper()} row holds {strap.net} or no other net's "
                            f"landing, or move it to a track on the {far.upper()} side of the channel")


def _check_rows(path, text, cell, devices):
    """Every device sits between two landings that carry its drain and source."""
    for row in ("n", "p"):
        entries = [(column.index, column.entry(row)) for column in cell.columns]
        for position, (index, entry) in enumerate(entries):
            if not entry or entry[0] != "device":
                continue
            device = devices[entry[1]]
            sides = []
            for step in (-1, 1):
                other = position + step
                neighbour = entries[other][1] if 0 <= other < len(entries) else None
                if not neighbour or neighbour[0] != "net":
                    raise ReadError(path, _line_of(text, f'"{device.name}"'),
                                    f"{device.name} needs a landing on both sides in the {row} row")
                sides.append(neighbour[1])
            if set(sides) != device.diffusion_nets and not (
                    sides[0] == sides[1] and device.drain == device.source == sides[0]):
                raise ReadError(path, _line_of(text, f'"{device.name}"'),
                                f"{device.name} joins {device.drain} and {device.source}, "
                                f"but its landings carry {sides[0]} and {sides[1]}")
        # a landing needs a device beside it
        for position, (index, entry) in enumerate(entries):
            if entry and entry[0] == "net":
                beside = [entries[other][1] for other in (position - 1, position + 1) if 0 <= other < len(entries)]
                if not any(item and item[0] == "device" for item in beside):
                    raise ReadError(path, _line_of(text, f'"{entry[1]}"'),
                                    f"landing {entry[1]} in column {index}, {row} row, has no device beside it")


def places(cell, devices):
    """Where each net is reached: contacted landings and gate columns, as (column, row) pairs."""
    found = {}
    for column in cell.columns:
        for row in ("n", "p"):
            entry = column.entry(row)
            if not entry:
                continue
            if entry[0] == "net":
                found.setdefault(entry[1], set()).add((column.index, row))
            elif entry[0] == "device":
                found.setdefault(devices[entry[1]].gate, set()).add((column.index, "gate"))
    return found


def internal_nets(cell, devices):
    """Nets that join two devices in one diffusion and nothing else: no contact is drawn."""
    reached = places(cell, devices)
    strapped = {strap.net for strap in cell.straps}
    inner = set()
    for net, spots in reached.items():
        if net in cell.ports or net in strapped or len(spots) != 1:
            continue
        (index, row), = spots
        if row == "gate":
            continue
        inner.add(net)
    return inner


def gate_net(cell, devices, index):
    column = cell.columns[index]
    entry = column.n if column.n and column.n[0] == "device" else column.p
    return devices[entry[1]].gate


def near_row(strap, template, rules):
    """The row on the met1 strap's side of the channel."""
    return "n" if template.met1_track(strap.track) < template.channel_centre(rules) else "p"


def strap_end(cell, strap, index, template, rules):
    """The place that a met1 strap's end reaches in a column: the gate, or the landing of its net
    in the row on the track's side of the channel where both rows hold one."""
    column = cell.columns[index]
    if column.is_gate:
        return (index, "gate")
    rows = [row for row in ("n", "p") if column.entry(row) == ("net", strap.net)]
    if len(rows) == 2:
        rows = [near_row(strap, template, rules)]
    return (index, rows[0]) if rows else None


def end_key(cell, index):
    """Order in x of the part that holds a met1 strap's end: a gate column's pad lies left of its stripe."""
    return 2 * index - 1 if cell.columns[index].is_gate else 2 * index


def _check_heads(path, cell, template, rules):
    """Past the margin at which a met1 head clears a line on the next track, no head of one net
    may lie along the line of another net on the track beside it."""
    limit = template.head_beside_line_limit(rules)
    if rules.margin <= limit + 1e-9:
        return
    metal = [strap for strap in cell.straps if strap.layer == "met1"]
    for strap in metal:
        for index in (strap.first, strap.last):
            key = end_key(cell, index)
            for other in metal:
                if other.net == strap.net or abs(other.track - strap.track) != 1:
                    continue
                if end_key(cell, other.first) <= key <= end_key(cell, other.last):
                    raise ReadError(path, strap.line,
                                    f"met1 strap {strap.net} on track {strap.track} ends in column {index}, beside "
                                    f"met1 strap {other.net} on track {other.track} (columns {other.first} to "
                                    f"{other.last}): a head beside another net's line keeps m1.2 only up to margin "
                                    f"{limit:.3f} um, and the table asks {rules.margin:.3f} um; leave the track "
                                    f"beside each head free of other nets")


def _check_joined(path, text, cell, devices, template, rules):
    reached = places(cell, devices)
    for port in cell.ports:
        if port not in reached:
            raise ReadError(path, 0, f"port {port} reaches no device")
    inner = internal_nets(cell, devices)
    names = {"n": "N row", "p": "P row", "gate": "gate"}
    for net, spots in sorted(reached.items()):
        if net in SUPPLIES or net in inner:
            continue

        # join places: a li1 strap reaches every place of its net in its columns, a met1 strap its two ends
        group = {spot: spot for spot in spots}

        def root(spot):
            while group[spot] != spot:
                spot = group[spot]
            return spot

        for strap in cell.straps:
            if strap.net != net:
                continue
            if strap.layer == "li1":
                joined = [spot for spot in spots if strap.first <= spot[0] <= strap.last]
            else:
                joined = [strap_end(cell, strap, index, template, rules) for index in (strap.first, strap.last)]
                for index, spot in zip((strap.first, strap.last), joined):
                    if spot is None or (spot[1] == "gate" and gate_net(cell, devices, index) != net):
                        raise ReadError(path, strap.line, f"met1 strap {net} ends in column {index}, "
                                                          f"where {net} has no landing or gate")
            for spot in joined[1:]:
                group[root(spot)] = root(joined[0])

        # ends of two met1 straps in one column on the same or neighbouring tracks share a head,
        # which reaches the places of both
        ends = [(index, strap.track, strap_end(cell, strap, index, template, rules))
                for strap in cell.straps if strap.net == net and strap.layer == "met1"
                for index in (strap.first, strap.last)]
        for position, (index, track, spot) in enumerate(ends):
            for other_index, other_track, other_spot in ends[position + 1:]:
                if index == other_index and abs(track - other_track) <= 1:
                    group[root(other_spot)] = root(spot)

        # report every group of places that nothing joins
        groups = {}
        for spot in spots:
            groups.setdefault(root(spot), []).append(spot)
        if len(groups) > 1:
            listed = "; ".join(", ".join(f"column {index} {names[row]}" for index, row in members)
                               for members in sorted(sorted(members) for members in groups.values()))
            raise ReadError(path, _line_of(text, "straps") or _line_of(text, "columns"),
                            f"net {net} is not joined: no strap or diffusion joins its places ({listed})")


def read_cell(folder, template, rules):
    folder = Path(folder)
    name = folder.name
    spice = folder / f"{name}.spice"
    place = folder / f"{name}.place.toml"
    ports, devices, port_lines = read_netlist(spice, name)
    cell = Cell(name, ports, spice_path=str(spice), place_path=str(place), port_lines=port_lines)
    read_placement(place, cell, devices, template, rules)
    cell.devices = devices
    return cell
