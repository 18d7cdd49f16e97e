* TAP and FILL_1 rail current at full supply
vtap_vdd TAP_VDD 0 {vdd}
vtap_vss TAP_VSS 0 0
xtap TAP_VDD TAP_VSS TAP
vfill_vdd FILL_VDD 0 {vdd}
vfill_vss FILL_VSS 0 0
xfill FILL_VDD FILL_VSS FILL_1

.control
op
let tap_current = abs(i(vtap_vdd)) * 1e9
let fill_current = abs(i(vfill_vdd)) * 1e9
echo "tap_current_na = $&tap_current"
echo "fill_current_na = $&fill_current"
.endc
.end
