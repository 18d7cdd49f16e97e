* TAP, FILL_1 and FILL_4 rail current at full supply
vtap_vdd TAP_VDD 0 {vdd}
vtap_vss TAP_VSS 0 0
xtap TAP_VDD TAP_VSS TAP
vfill_vdd FILL_VDD 0 {vdd}
vfill_vss FILL_VSS 0 0
xfill FILL_VDD FILL_VSS FILL_1
vfill4_vdd FILL4_VDD 0 {vdd}
vfill4_vss FILL4_VSS 0 0
xfill4 FILL4_VDD FILL4_VSS FILL_4

.control
op
let tap_current = abs(i(vtap_vdd)) * 1e9
let fill_current = abs(i(vfill_vdd)) * 1e9
let fill4_current = abs(i(vfill4_vdd)) * 1e9
echo "tap_current_na = $&tap_current"
echo "fill_current_na = $&fill_current"
echo "fill4_current_na = $&fill4_current"
.endc
.end
