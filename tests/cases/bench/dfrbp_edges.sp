* two clock edges of ot_hv_dfrbp_tg_1 written out for an independent delay measurement

* SUPPLIES AND LOADS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cq Q 0 24f
Cqn Q_N 0 24f

* STIMULUS
* Q rises at the clock edge at 5 ns, falls at the one at 15 ns, rises again at 25 ns
* and falls with RESET_B at 35 ns while CLK is low.
Vclk CLK 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
Vd D 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
Vreset RESET_B 0 PWL(0 0 1n 0 1.1n {vdd} 35n {vdd} 35.1n 0)

X1 Q Q_N CLK D RESET_B VDD VSS ot_hv_dfrbp_tg_1

.tran 1p 38n
.control
run
wrdata edges.txt v(CLK) v(Q) v(Q_N) v(RESET_B)
.endc
