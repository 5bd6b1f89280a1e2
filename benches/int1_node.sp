* int1_node  first integrator's summing-node capacitances in P2, for the model
* At ota1_dc's operating point (P2 as levels, D = 1), the outputs are driven
* through 1 F, so that ota1's gain drops out, and then the references. The sum
* nodes' share of each drive gives Ci and Cs against the node's whole
* capacitance: with the node's conductance G,
*   H_out = Ci / (C - j G/w),  H_ref = Cs / (C - j G/w),  C = Ci + Cs + Cp
* so Cp/Ci = Re(1/H_out) - 1 - Re(H_ref/H_out), whatever G is.
.include ../ip/tgate.spice
.include ../ip/bias.spice
.include ../ip/ota1.spice
.include ../ip/int1.spice

.param fclk=5.12meg

* supply, bias current, common mode and references (AC in the second run)
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
vcmsrc vcms   0      {vdd/2}
rcm    vcms   vcm    50
vrefp  refps  0      dc {vdd/2+vref/2} ac 0
rrefp  refps  refp   20
vrefn  refns  0      dc {vdd/2-vref/2} ac 0
rrefn  refns  refn   20
vinp   inps   0      {vdd/2}
rinp   inps   inp    100
vinn   inns   0      {vdd/2}
rinn   inns   inn    100

* integrating phase as levels, D = 1
vp1    p1     0      0
vp1b   p1b    0      {vdd}
vp1d   p1d    0      0
vp1db  p1db   0      {vdd}
vp2    p2     0      {vdd}
vp2b   p2b    0      0
vp2d   p2d    0      {vdd}
vp2db  p2db   0      0
vrp    rp     0      {vdd}
vrpb   rpb    0      0
vrn    rn     0      0
vrnb   rnb    0      {vdd}

* blocks
xbias  vdd 0 ibias vbn vbp vcasn vcasp vtp vbcm bias
xint1  vdd 0 inp inn refp refn vcm vtp outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb vbcm vbn vbp vcasn vcasp int1

* switched-capacitor averages, bench only, as in ota1_dc
rs1p   xint1.sump       vtp    {1/(fclk*1.5p)}
rs1n   xint1.sumn       vtp    {1/(fclk*1.5p)}
rr1    xint1.xota_cmc   r1     {1/(fclk*0.2p)}
br1    r1     0      v = v(vbcm) - v(vcm) + (v(outp) + v(outn))/2

* output drive, bench only: open at DC, the output itself in AC
cdrvp  outp   drvp   1
vdrvp  drvp   0      dc 0 ac 0
cdrvn  outn   drvn   1
vdrvn  drvn   0      dc 0 ac 0

.control
set numdgt=15
optran 1 1 1 0 10u 0
op
let offset_p = v(outp) - v(vcm)
let offset_n = v(outn) - v(vcm)
if abs(offset_p) gt 0.01
  echo "Error: ota1's OUTP sits $&offset_p V from VCM"
  quit 1
end
if abs(offset_n) gt 0.01
  echo "Error: ota1's OUTN sits $&offset_n V from VCM"
  quit 1
end

* outputs driven
alter vdrvp ac = 0.5
alter vdrvn ac = -0.5
ac lin 1 1meg 1meg
let h_out = (v(xint1.sump) - v(xint1.sumn)) / (v(outp) - v(outn))

* references driven
alter vdrvp ac = 0
alter vdrvn ac = 0
alter vrefp ac = 0.5
alter vrefn ac = -0.5
ac lin 1 1meg 1meg
let h_ref = (v(xint1.sump) - v(xint1.sumn)) / (v(refp) - v(refn))

let ratio = h_ref / ac1.h_out
let ci_share = real(ac1.h_out)
let cs_over_ci = real(ratio)
let cp_over_ci = real(1 / ac1.h_out) - 1 - real(ratio)
if ci_share le 0 or cs_over_ci le 0
  echo "Error: the sum nodes follow the outputs by $&ci_share and the references by $&cs_over_ci"
  quit 1
end
echo "ci_share = $&ci_share"
echo "cs_over_ci = $&cs_over_ci"
echo "cp_over_ci = $&cp_over_ci"
.endc

.end
