"""Stand-in for signoff extract in the comparison's tests: it copies, garbles or leaves out each netlist.

    python3 extract.py MODE SOURCE CONFIG CELL... [-D NAME=VALUE]... --to FOLDER --out FOLDER -j CORES

MODE copy writes SOURCE/CELL.spice to FOLDER/CELL.spice, garble writes text that holds no .subckt, and
none writes nothing and fails as signoff extract does where a cell's layout can't be read.
"""

import shutil
import sys
from pathlib import Path

# read the arguments as signoff extract takes them
mode, source, _config, *rest = sys.argv[1:]
cells, to, skip = [], None, False
for number, word in enumerate(rest):
    if skip:
        skip = False
        continue
    if word in ("-D", "--out", "-j"):
        skip = True
    elif word == "--to":
        to = Path(rest[number + 1])
        skip = True
    else:
        cells.append(word)

# write each cell's netlist, or fail for each
status = 0
for cell in cells:
    netlist = to / f"{cell}.spice"
    if mode == "copy":
        shutil.copy(Path(source) / f"{cell}.spice", netlist)
    elif mode == "garble":
        netlist.write_text("* no netlist here\nM1 a b\n")
    else:
        print(f"FAIL  {cell}: no layout to extract")
        status = 1
        continue
    print(f"wrote {netlist}")
sys.exit(status)
