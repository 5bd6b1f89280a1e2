* mod_dc  whole modulator, 0.2 V differential DC input: bit mean and power
.param vin=0.2
.include modulator.inc

* clock from 2 us; 32 warm-up cycles end at 8.25 us, 256 measured ones at 58.25 us
.control
save v(clk) v(d) v(vdd) i(vsupply) i(vrefpsource) i(vrefnsource) i(vcmsource) v(xsdm.x1p) v(xsdm.x1n)
tran 1n 58.25u
meas tran supply_a avg i(vsupply) from=8.25u to=58.25u
let power = -supply_a * 1e3 * v(vdd)[length(v(vdd)) - 1]
echo "power_mw = $&power"

* average currents into the modulator from REFP, REFN and VCM (uA)
meas tran refp_a avg i(vrefpsource) from=8.25u to=58.25u
meas tran refn_a avg i(vrefnsource) from=8.25u to=58.25u
meas tran vcm_a avg i(vcmsource) from=8.25u to=58.25u
let refp_ua = -refp_a * 1e6
let refn_ua = -refn_a * 1e6
let vcm_ua = -vcm_a * 1e6
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"
echo "vcm_ua = $&vcm_ua"
let x1 = v(xsdm.x1p) - v(xsdm.x1n)
meas tran x1_max_v max x1 from=8.25u to=58.25u
meas tran x1_min_v min x1 from=8.25u to=58.25u
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(d) v(vdd)
.endc
