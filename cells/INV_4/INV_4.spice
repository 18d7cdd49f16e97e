* INV_4 inverter, four fingers a side, 1.8 V source
* Each finger is INV_1's device, so the cell drives four times INV_1's load at about INV_1's delay.
.subckt INV_4 A Y VDD VSS
MN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN3 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN4 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP3 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP4 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends INV_4
