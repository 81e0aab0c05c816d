* ot_hv_dfrbp_tg_1 function: capture, hold through the falling clock, asynchronous reset
* The runner writes the model section, .temp and the parameter vdd, then includes the
* cell's netlist and this file.

* SUPPLIES AND LOADS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cq Q 0 24f
Cqn Q_N 0 24f

* STIMULUS
* Edges are 100 ps, except the clock fall at 28 ns, which takes 20 ns while D already
* differs from Q. A core that took CLK straight from the pin lets D through to Q in it.
Vclk CLK 0 PWL(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0
+ 23n 0 23.1n {vdd} 28n {vdd} 48n 0 49n 0 49.1n {vdd} 54n {vdd} 54.1n 0
+ 59n 0 59.1n {vdd} 64n {vdd} 64.1n 0 69n 0 69.1n {vdd})
Vd D 0 PWL(0 {vdd} 17.8n {vdd} 17.9n 0 27.5n 0 27.6n {vdd})
Vreset RESET_B 0 PWL(0 0 5n 0 5.1n {vdd} 56n {vdd} 56.1n 0 58n 0 58.1n {vdd}
+ 61n {vdd} 61.1n 0 62.8n 0 62.9n {vdd})

X1 Q Q_N CLK D RESET_B VDD VSS ot_hv_dfrbp_tg_1

.tran 5p 74n

* STATES
.meas tran q_reset_clk_low FIND v(Q) AT=2.5n
.meas tran qn_reset_clk_low FIND v(Q_N) AT=2.5n
.meas tran q_reset_through_rise FIND v(Q) AT=4.5n
.meas tran qn_reset_through_rise FIND v(Q_N) AT=4.5n
.meas tran q_release_clk_high FIND v(Q) AT=7.5n
.meas tran qn_release_clk_high FIND v(Q_N) AT=7.5n
.meas tran q_capture_one FIND v(Q) AT=17n
.meas tran qn_capture_one FIND v(Q_N) AT=17n
.meas tran q_hold_falling_edge FIND v(Q) AT=22.5n
.meas tran qn_hold_falling_edge FIND v(Q_N) AT=22.5n
.meas tran q_capture_zero FIND v(Q) AT=27n
.meas tran qn_capture_zero FIND v(Q_N) AT=27n
.meas tran q_hold_slow_fall FIND v(Q) AT=48.8n
.meas tran qn_hold_slow_fall FIND v(Q_N) AT=48.8n
.meas tran q_capture_after_slow_fall FIND v(Q) AT=53n
.meas tran qn_capture_after_slow_fall FIND v(Q_N) AT=53n
.meas tran q_reset_clk_low_from_one FIND v(Q) AT=57.5n
.meas tran qn_reset_clk_low_from_one FIND v(Q_N) AT=57.5n
.meas tran q_capture_after_release FIND v(Q) AT=60.5n
.meas tran qn_capture_after_release FIND v(Q_N) AT=60.5n
.meas tran q_reset_clk_high FIND v(Q) AT=62.5n
.meas tran qn_reset_clk_high FIND v(Q_N) AT=62.5n
.meas tran q_release_clk_high_from_one FIND v(Q) AT=63.8n
.meas tran qn_release_clk_high_from_one FIND v(Q_N) AT=63.8n
.meas tran q_capture_last FIND v(Q) AT=73n
.meas tran qn_capture_last FIND v(Q_N) AT=73n

* DELAYS AT 50 %
.meas tran clk_q_rise TRIG v(CLK) VAL={vdd/2} TD=12n RISE=1 TARG v(Q) VAL={vdd/2} TD=12n RISE=1
.meas tran clk_q_fall TRIG v(CLK) VAL={vdd/2} TD=22n RISE=1 TARG v(Q) VAL={vdd/2} TD=22n FALL=1
.meas tran clk_qn_fall TRIG v(CLK) VAL={vdd/2} TD=12n RISE=1 TARG v(Q_N) VAL={vdd/2} TD=12n FALL=1
.meas tran clk_qn_rise TRIG v(CLK) VAL={vdd/2} TD=22n RISE=1 TARG v(Q_N) VAL={vdd/2} TD=22n RISE=1
.meas tran reset_q_fall TRIG v(RESET_B) VAL={vdd/2} TD=55n FALL=1 TARG v(Q) VAL={vdd/2} TD=55n FALL=1
