* C_u deck with a device that no model defines
Vdd vdd 0 3.3
Vin in 0 PWL(0 0 1n 0 1.33333n 3.3 5n 3.3 5.33333n 0)
Xn1 mid in 0 0 sg13_hv_nmos_missing w=0.3u l=0.45u ng=1 m=1
.tran 2p 9n
.meas tran qrise INTEG i(Vin) FROM=0.5n TO=4.5n
.meas tran qfall INTEG i(Vin) FROM=4.5n TO=9n
.end
