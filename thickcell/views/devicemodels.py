"""Device models of one kit corner, trimmed to the subcircuits that the cells use."""

import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
LIMITS = ("lmin", "lmax", "wmin", "wmax")


class ModelError(Exception):
    pass


def split(text):
    """The lines of SPICE text, each with its continuation lines, as (first word, text)."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1][1].append(line)
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append((line.split()[0].lower(), [line]))
    return [(word, "\n".join(lines)) for word, lines in found]


def statements(path):
    """The statements of a SPICE file, as split gives them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such model file")
    return split(path.read_text(errors="replace"))


def number(text):
    """A SPICE number with its scale suffix, or None."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0) if found else None


def section(path, name):
    """The statements between .lib NAME and .endl NAME of a library file."""
    inside, kept = False, []
    for word, text in statements(path):
        words = text.split()
        if word == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = True
        elif word == ".endl" and inside:
            return kept
        elif inside:
            kept.append((word, text))
    raise ModelError(f"{path}: no section {name}" if not inside else f"{path}: section {name} has no .endl")


def gather(path, body, found):
    """Walk a list of statements: keep parameters and options, follow includes and library sections, and
    collect subcircuits and models by name."""
    folder = Path(path).parent
    depth, block, name = 0, [], None
    for word, text in body:
        if depth:
            block.append(text)
            depth += word == ".subckt"
            depth -= word == ".ends"
            if not depth:
                found["subcircuits"].setdefault(name, "\n".join(block))
            continue
        words = text.split()
        if word == ".subckt":
            depth, block, name = 1, [text], words[1].lower()
        elif word in (".param", ".option", ".options"):
            found["top"].append(text)
        elif word == ".model":
            found["models"].setdefault(words[1].lower(), text)
        elif word == ".include":
            included = folder / words[1].strip("'\"")
            gather(included, statements(included), found)
        elif word == ".lib" and len(words) == 3:
            included = folder / words[1].strip("'\"")
            gather(included, section(included, words[2]), found)
    if depth:
        raise ModelError(f"{path}: .subckt {name} has no .ends")


def binned(library, name, text, sizes, scale):
    """A subcircuit with only the model bins that hold one of the sizes (l, w) it is called with. A bin
    on the edge of a size is kept with its neighbour, so that ngspice picks from the same bins as with
    the whole set; a size that no bin holds fails."""
    kept, held = [], set()
    for _, statement in split(text):
        limits = {key: number(value) for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)",
                                                                   statement, re.I)}
        if not statement.lower().startswith(".model") or set(limits) != set(LIMITS) or None in limits.values():
            kept.append(statement)
            continue
        inside = {size for size in sizes
                  if limits["lmin"] * (1 - 1e-9) <= size[0] * scale <= limits["lmax"] * (1 + 1e-9)
                  and limits["wmin"] * (1 - 1e-9) <= size[1] * scale <= limits["wmax"] * (1 + 1e-9)}
        if inside:
            kept.append(statement)
            held |= inside
    missing = sorted(set(sizes) - held)
    if missing:
        raise ModelError(f"{library}: no model bin of {name} holds l={missing[0][0]:g} w={missing[0][1]:g}")
    return "\n".join(kept)


def trim(library, corner, subcircuits, sizes=None):
    """One file that holds every parameter and option of the corner's section, the named subcircuits, and
    the subcircuits and top-level models that they call. Where sizes gives the (l, w) that a named
    subcircuit is called with, in the netlists' units, only the model bins that hold them are kept."""
    found = {"top": [], "subcircuits": {}, "models": {}}
    gather(library, section(library, corner), found)
    scales = [number(value) for text in found["top"] for value in re.findall(r"\bscale\s*=\s*(\S+)", text, re.I)]
    scale = scales[-1] if scales and scales[-1] else 1.0

    # the named subcircuits and everything they call
    kept, waiting = [], [name.lower() for name in subcircuits]
    while waiting:
        name = waiting.pop(0)
        if name in kept:
            continue
        if name not in found["subcircuits"]:
            raise ModelError(f"{library}: section {corner} has no subcircuit {name}")
        kept.append(name)
        for line in found["subcircuits"][name].replace("\n+", " ").splitlines()[1:]:
            words = line.split()
            if words and words[0][0] in "xX":
                called = [word for word in words[1:] if "=" not in word]
                waiting.append(called[-1].lower())
    sizes = {name.lower(): value for name, value in (sizes or {}).items() if value}
    text = "\n".join(binned(library, name, found["subcircuits"][name], sizes[name], scale) if name in sizes
                     else found["subcircuits"][name] for name in kept)
    models = [model for name, model in found["models"].items() if re.search(rf"\b{re.escape(name)}\b", text, re.I)]

    # write the parameters first, as the section does
    header = [f"* {library}, section {corner}, trimmed to {', '.join(subcircuits)}"
              f"{' and to the model bins of their sizes' if sizes else ''}",
              "* written by thickcell at run time; not committed"]
    return "\n".join([*header, *found["top"], *models, text, ""])


def called(netlists):
    """The subcircuits that the instance lines of the netlists call and do not define."""
    calls, defined = set(), set()
    for netlist in netlists:
        for word, text in statements(netlist):
            words = text.replace("\n+", " ").split()
            if word == ".subckt":
                defined.add(words[1].lower())
            elif word.startswith("x"):
                names = [item for item in words[1:] if "=" not in item]
                if not names:
                    raise ModelError(f"{netlist}: an instance calls no subcircuit: {words[0]}")
                calls.add(names[-1].lower())
    return sorted(calls - defined)


def sizes(netlists):
    """The (l, w) that the netlists call each subcircuit with, a finger's width too where nf is given; a
    subcircuit called once with no l or w maps to an empty set, so that none of its bins is dropped."""
    found = {}
    for netlist in netlists:
        for word, text in statements(netlist):
            words = text.replace("\n+", " ").split()
            if not word.startswith("x"):
                continue
            names = [item for item in words[1:] if "=" not in item]
            values = {key.lower(): number(value) for key, value in (item.split("=", 1) for item in words[1:]
                                                                     if "=" in item)}
            name = names[-1].lower() if names else None
            if name is None or found.get(name, ()) is None:
                continue
            if values.get("l") is None or values.get("w") is None:
                found[name] = None
                continue
            found.setdefault(name, set()).add((values["l"], values["w"]))
            if (values.get("nf") or 1) > 1:
                found[name].add((values["l"], values["w"] / values["nf"]))
    return {name: value or set() for name, value in found.items()}


def write_trimmed(library, corner, netlists, path):
    """The corner's models trimmed to what the netlists call and to the bins of the sizes they call it
    with, written to path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trim(library, corner, called(netlists), sizes(netlists)))
    return path.resolve()
