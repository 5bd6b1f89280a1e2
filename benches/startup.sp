* startup  whole modulator from a supply and bias ramp: common-mode settling
.param vin=0
.include modulator.inc

* The clock starts as the ramp ends, so the bias's own settling is counted in
* the cycles. 261 cycles from 1 us; every capacitor starts empty.
.param tclock={tramp}
.control
save v(clk) v(d) v(vdd) v(vcm) v(xsdm.vtp) v(xsdm.x1p) v(xsdm.x1n) v(xsdm.x2p) v(xsdm.x2n)
+ v(xsdm.xint1.sump) v(xsdm.xint1.sumn) v(xsdm.xint2.sump) v(xsdm.xint2.sumn)
tran 1n 52.1u
let vtp = v(xsdm.vtp)
let out1 = (v(xsdm.x1p) + v(xsdm.x1n)) / 2
let out2 = (v(xsdm.x2p) + v(xsdm.x2n)) / 2
let in1 = (v(xsdm.xint1.sump) + v(xsdm.xint1.sumn)) / 2
let in2 = (v(xsdm.xint2.sump) + v(xsdm.xint2.sumn)) / 2
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(vdd) v(vcm) vtp v(d) out1 out2 in1 in2
.endc
