"""Stand-in for signoff extract."""

import sys
import time
from pathlib import Path

mode, config, cell, *rest = sys.argv[1:]
netlist = Path(rest[rest.index("--to") + 1]) / f"{cell}.spice"

# garbled: neither verdict line; unwritten: a match with no netlist; fewer: a match one transistor short;
# hang: no end within a test's time-out
if mode == "garbled":
    print(f"extracting {cell}")
elif mode == "unwritten":
    print(f"wrote {netlist}")
elif mode == "fewer":
    netlist.write_text(f".subckt {cell} A Y VDD VSS\n"
                       "X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=0.5\n"
                       f".ends {cell}\n")
    print(f"wrote {netlist}")
elif mode == "hang":
    time.sleep(60)
else:
    sys.exit(f"unknown mode {mode}")
