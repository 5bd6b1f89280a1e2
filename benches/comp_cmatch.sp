* comp_cmatch  latch outputs' capacitance in reset, o1 against o2
.include ../ip/inv.spice
.include ../ip/nand2.spice
.include ../ip/comp.spice

* supply and inputs at mid-rail; STROBE low holds o1 and o2 at VDD through
* the reset devices, with the latch and input pair off
vdd   vdd   0     {vdd}
vstb  strobe 0    0
vinp  inp   0     {vdd/2}
vinn  inn   0     {vdd/2}

* one comparator per output, a 1 A test current into that output alone
xc1   vdd 0 inp inn strobe d1 db1 comp
xc2   vdd 0 inp inn strobe d2 db2 comp
it1   0     xc1.o1  dc 0 ac 1
it2   0     xc2.o2  dc 0 ac 1
.nodeset v(d1)={vdd} v(db1)=0 v(d2)={vdd} v(db2)=0

.control
set numdgt=8
* at 10 MHz the admittance of each output is the reset device's conductance
* plus j w C, with C the whole load: devices, wiring and the other output
ac lin 1 10meg 10meg
let y1 = 1 / v(xc1.o1)
let y2 = 1 / v(xc2.o2)
let c1 = imag(y1) / (2 * pi * 10e6)
let c2 = imag(y2) / (2 * pi * 10e6)
let g1 = real(y1)
if g1 le 0 or c1 le 0 or c2 le 0
  echo "error: the outputs are not held in reset"
  quit 1
end
let c_o1_ff = real(c1) * 1e15
let c_o2_ff = real(c2) * 1e15
let cmatch_pct = 100 * abs(c_o1_ff - c_o2_ff) / ((c_o1_ff + c_o2_ff) / 2)
echo "c_o1_ff = $&c_o1_ff"
echo "c_o2_ff = $&c_o2_ff"
echo "cmatch_pct = $&cmatch_pct"
.endc

.end
