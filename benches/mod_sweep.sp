* mod_sweep  whole modulator at one DC input (measure.sweep runs -0.4, 0 and +0.4 V)
.param vin=0
.include modulator.inc

* clock from 2 us; 32 warm-up cycles end at 8.25 us, 256 measured ones at 58.25 us
.control
save v(clk) v(d) v(vdd)
tran 1n 58.25u
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(clk) v(d) v(vdd)
.endc
