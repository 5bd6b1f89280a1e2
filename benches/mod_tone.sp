* mod_tone  whole modulator with a tone: 8192 bits after the warm-up (make tone)
.include modulator.inc

* clock from 2 us; 32 warm-up cycles end at 8.25 us, 8192 measured ones at 1608.25 us
.control
save v(clk) v(d) v(vdd)
tran 1n 1608.25u
set wr_singlescale
set wr_vecnames
wrdata mod_tone.txt v(clk) v(d) v(vdd)
.endc
