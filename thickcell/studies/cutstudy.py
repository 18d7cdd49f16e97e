"""Single-cut study."""

import argparse
import contextlib
import fcntl
import hashlib
import json
import os
import queue
import shlex
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..layout.cuts import CUT_NAMES, LayoutError, group_cuts, load

EXTRACT = "signoff extract"
CONFIG = "signoff/thickcell.toml"
MISMATCH = "the layout does not match the schematic"


class StudyError(Exception):
    pass


@dataclass
class Verdict:
    kind: str           # match, mismatch or unread
    detail: str = ""


def write_variant(gds, cell, cut, path):
    """The built GDS with one cut shape erased."""
    layout, top = load(gds, cell)
    shapes = top.shapes(layout.find_layer(*cut.layer))
    shape = list(shapes.each())[cut.index]
    if shape.bbox() != cut.box:
        raise StudyError(f"{gds} read back with another shape at {CUT_NAMES[cut.layer]} {cut.index}")
    shapes.erase(shape)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def spice_lines(path):
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def transistors(path, cell):
    """nfet and pfet lines in CELL's subcircuit, or None when there is no whole subcircuit."""
    count = None
    for line in spice_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            count = 0
        elif count is not None and head == ".ends":
            return count
        elif count is not None and head[0] in "xm":
            names = [word for word in words[1:] if "=" not in word]
            if names and ("nfet" in names[-1].lower() or "pfet" in names[-1].lower()):
                count += 1
    return None


def reference_count(cell):
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        raise StudyError("SIGNOFF_NETLIST is not set; the study runs as a signoff bench")
    path = Path(name)
    if not path.is_file():
        raise StudyError(f"no netlist at {path} (SIGNOFF_NETLIST)")
    count = transistors(path, cell)
    if count is None:
        raise StudyError(f"{path} holds no .subckt {cell}")
    return count


def judge(variant, cell, folder, reference, extract=EXTRACT, config=CONFIG, timeout=120, defines=()):
    """Extract one variant in a worker's own folder and read the verdict."""
    if not variant.is_file():
        return Verdict("unread", f"no variant at {variant}")
    netlist = (folder / "netlists" / f"{cell}.spice").resolve()
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.unlink(missing_ok=True)
    command = [*shlex.split(extract), str(config), cell, *(word for define in defines for word in ("-D", define)),
               "-D", f"layout={variant.resolve()}",
               "--to", str(netlist.parent), "--out", str((folder / "logs").resolve()), "-j", "1"]
    try:
        run = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    except OSError as error:
        return Verdict("unread", f"can't run {command[0]}: {error}")
    try:
        stdout, stderr = run.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # Kill the whole session, so that no Magic or netgen run of signoff's is left behind.
        os.killpg(run.pid, signal.SIGKILL)
        run.communicate()
        return Verdict("unread", f"no verdict within {timeout:g} s")

    lines = (stdout + "\n" + stderr).splitlines()
    wrote = [line for line in lines if line.startswith("wrote ") and line.endswith(f"{cell}.spice")]
    failed = [line for line in lines if line.startswith(f"FAIL  {cell}: {MISMATCH}")]
    if run.returncode == 1 and failed and not wrote:
        return Verdict("mismatch", failed[0])
    if run.returncode == 0 and wrote and not failed:
        written = Path(wrote[0].removeprefix("wrote ").strip()).resolve()
        if written != netlist or not netlist.is_file():
            return Verdict("unread", f"{wrote[0]!r} but no netlist at {netlist}")
        count = transistors(netlist, cell)
        if count is None:
            return Verdict("unread", f"{netlist} holds no .subckt {cell}")
        if count != reference:
            return Verdict("mismatch", f"matched, but holds {count} transistors against {reference}")
        return Verdict("match")
    last = next((line for line in reversed(lines) if line.strip()), "no output")
    return Verdict("unread", f"exit {run.returncode}: {last.strip()}")


def extract_all(args, gds, work, reference, doubled):
    """Write a variant for each cut and extract them all, each worker in its own folder."""
    if work.exists():
        shutil.rmtree(work)
    variants = []
    for number, (cut, group) in enumerate(doubled, 1):
        path = work / f"cut{number:03d}" / f"{args.cell}.gds"
        try:
            write_variant(gds, args.cell, cut, path)
        except (StudyError, LayoutError, OSError, RuntimeError) as error:
            print(f"  cut{number:03d}: no variant ({error})")
        variants.append((path, cut, group))

    folders = queue.SimpleQueue()
    for number in range(args.workers):
        folders.put(work / f"worker{number + 1}")

    def run(path):
        folder = folders.get()
        try:
            return judge(path, args.cell, folder, reference, args.extract, args.config, args.timeout, args.define)
        finally:
            folders.put(folder)

    verdicts = []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {pool.submit(run, path): (path, cut, group) for path, cut, group in variants}
        for done, future in enumerate(as_completed(futures), 1):
            path, cut, group = futures[future]
            verdict = future.result()
            verdicts.append((verdict, cut, group))
            print(f"  [{done}/{len(variants)}] {path.parent.name} {CUT_NAMES[cut.layer]} at {cut.place()} "
                  f"({group.transition}): {verdict.kind}", flush=True)
    return verdicts


def summary(verdicts):
    lines = []
    mismatches = [entry for entry in verdicts if entry[0].kind == "mismatch"]
    unread = [entry for entry in verdicts if entry[0].kind == "unread"]
    for title, entries in (("mismatches", mismatches), ("unread verdicts", unread)):
        if entries:
            lines.append(f"{title}:")
        for verdict, cut, group in entries:
            lines.append(f"  {CUT_NAMES[cut.layer]} at {cut.place()} um, group of {len(group.cuts)} "
                         f"({group.transition}) at {group.place()} um")
            lines.append(f"    {verdict.detail}")
    lines.append(f"removals = {len(verdicts) - len(unread)}")
    lines.append(f"untried = {len(unread)}")
    lines.append(f"mismatches = {len(mismatches)}")
    return lines, 1 if unread else 0


def digest(*parts):
    return hashlib.sha256(b"\0".join(parts)).hexdigest()


@contextlib.contextmanager
def shared_record():
    """Verdicts left by another corner of the same signoff run, under a lock."""
    # signoff runs a command bench at every corner, side by side. The lock and the record are kept in the
    # bench's folder, which signoff empties every run, so a second corner waits and reads the first one's verdicts.
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        yield None
        return
    record = Path(folder).resolve().parent / "cutstudy.json"
    with open(record.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield record


def study(args):
    start = time.monotonic()
    cell = args.cell
    gds = args.gds or Path("build/gds") / f"{cell}.gds"
    work = args.work or Path("build/cutstudy") / cell
    if args.workers < 1:
        raise StudyError("--workers must be 1 or more")

    # read the reference netlist and the layout
    reference = reference_count(cell)
    layout, top = load(gds, cell)
    groups = sorted(group_cuts(layout, top), key=lambda group: (group.transition, group.place()))
    print(f"{cell}: {sum(len(group.cuts) for group in groups)} cuts in {len(groups)} groups, "
          f"{reference} transistors in {os.environ['SIGNOFF_NETLIST']}", flush=True)
    for group in groups:
        print(f"  {group.transition:<12} {len(group.cuts)} cuts at {group.place()} um")
    doubled = [(cut, group) for group in groups if len(group.cuts) > 1 for cut in group.cuts]
    singles = sum(1 for group in groups if len(group.cuts) == 1)
    print(f"{len(doubled)} cuts in doubled groups to remove; {singles} singles kept", flush=True)

    key = digest(gds.read_bytes(), Path(os.environ["SIGNOFF_NETLIST"]).read_bytes(),
                 args.extract.encode(), str(args.config).encode(), " ".join(args.define).encode())
    with shared_record() as record:
        # reuse the verdicts of another corner
        if record and record.is_file():
            earlier = json.loads(record.read_text())
            if earlier["key"] == key:
                print(f"same GDS and netlist as the run at {earlier['corner']}; its verdicts follow")
                print("\n".join(earlier["lines"]), flush=True)
                return earlier["status"]

        verdicts = extract_all(args, gds, work, reference, doubled)
        lines, status = summary(verdicts)
        print(f"{len(doubled)} variants, {args.workers} workers, {time.monotonic() - start:.1f} s")
        print("\n".join(lines), flush=True)
        if record and status == 0:
            corner = os.environ.get("SIGNOFF_CORNER", "another corner")
            record.write_text(json.dumps({"key": key, "corner": corner, "lines": lines, "status": status}))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="thickcell cutstudy",
        description="Remove each cut of every group of two or more in turn, and extract the cell again.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="built layout (default build/gds/CELL.gds)")
    parser.add_argument("--work", type=Path, help="folder for variants and runs, emptied first "
                        "(default build/cutstudy/CELL)")
    parser.add_argument("--workers", type=int, default=2, help="extractions at once (default 2)")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    parser.add_argument("--extract", default=EXTRACT, help=f"command that extracts one variant (default {EXTRACT})")
    parser.add_argument("--timeout", type=float, default=120, help="seconds for one extraction (default 120)")
    parser.add_argument("--define", "-D", action="append", default=[], metavar="NAME=VALUE",
                        help="a [vars] entry for each extraction, as a margin variant's run sets it")
    args = parser.parse_args(argv)
    try:
        return study(args)
    except (StudyError, LayoutError) as error:
        print(f"cutstudy {args.cell}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
