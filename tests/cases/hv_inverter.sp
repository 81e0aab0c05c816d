hv inverter at 3.3 V

* SUPPLY AND STIMULUS
vdd vdd 0 3.3
vin in 0 pulse(0 3.3 1n 100p 100p 2n 4n)

* INVERTER
xn out in 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp out in vdd vdd sg13_hv_pmos w=0.3u l=0.40u ng=1 m=1
cload out 0 5f

.tran 5p 4n
.meas tran vhigh find v(out) at=0.9n
.meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
.end
