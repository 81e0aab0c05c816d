* ot_hv_dfrbp_tg_1 function on ot_hv_dfrbp_tg_1.spice at ss
.lib '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib' mos_ss
.temp 125
.param vdd=3
.include '/work/main/netlist/ot_hv_dfrbp_tg_1.spice'
.include '/work/main/benches/ot_hv_dfrbp_tg_1_function.sp'
.end
