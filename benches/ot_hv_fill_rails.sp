ot_hv_fill_1 static current between the rails

xfill vdd vss ot_hv_fill_1
vvdd vdd 0 {vdd}
vvss vss 0 0

.control
op
let rail_current_na = abs(i(vvdd)) * 1e9
print rail_current_na
.endc
.end
