"""Device models of one kit corner, trimmed to the subcircuits that the cells use."""

import re
from pathlib import Path


class ModelError(Exception):
    pass


def statements(path):
    """The lines of a SPICE file, each with its continuation lines, as (first word, text)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such model file")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and found:
            found[-1][1].append(line)
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append((line.split()[0].lower(), [line]))
    return [(word, "\n".join(lines)) for word, lines in found]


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


def trim(library, corner, subcircuits):
    """One file that holds every parameter and option of the corner's section, the named subcircuits, and
    the subcircuits and top-level models that they call."""
    found = {"top": [], "subcircuits": {}, "models": {}}
    gather(library, section(library, corner), found)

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
    text = "\n".join(found["subcircuits"][name] for name in kept)
    models = [model for name, model in found["models"].items() if re.search(rf"\b{re.escape(name)}\b", text, re.I)]

    # write the parameters first, as the section does
    header = [f"* {library}, section {corner}, trimmed to {', '.join(subcircuits)}",
              "* written by thickcell.devicemodels at run time; not committed"]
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


def write_trimmed(library, corner, netlists, path):
    """The corner's models trimmed to what the netlists call, written to path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trim(library, corner, called(netlists)))
    return path.resolve()
