ot_hv_tap static current between the rails

xtap vdd vss ot_hv_tap
vvdd vdd 0 {vdd}
vvss vss 0 0

.control
op
let rail_current_na = abs(i(vvdd)) * 1e9
print rail_current_na
.endc
.end
