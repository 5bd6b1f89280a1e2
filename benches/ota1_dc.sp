* ota1_dc  first OTA's open-loop DC transfer in int1, to the swing's edges
.include ../ip/tgate.spice
.include ../ip/bias.spice
.include ../ip/ota1.spice
.include ../ip/int1.spice

.param fclk=5.12meg

* supply, bias current, common mode and references
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
vcmsrc vcms   0      {vdd/2}
rcm    vcms   vcm    50
vrefp  refps  0      {vdd/2+vref/2}
rrefp  refps  refp   20
vrefn  refns  0      {vdd/2-vref/2}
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

* switched-capacitor averages, bench only: Cs to VTP, both Cr to the output
* common mode less VCM - VBCM (see ota1_loop). No DC current flows in them, so vsweepn and
* vsweepp set ota1's inverting and non-inverting inputs directly.
rs1p   xint1.sump       sweepn {1/(fclk*1.5p)}
vsweepn sweepn vtp   0
rs1n   xint1.sumn       sweepp {1/(fclk*1.5p)}
vsweepp sweepp vtp   0
rr1    xint1.xota_cmc   r1     {1/(fclk*0.2p)}
br1    r1     0      v = v(vbcm) - v(vcm) + (v(outp) + v(outn))/2

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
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

* out from balance on either side, one input raised at a time
* Every point of these sweeps ends in gmin stepping, so they are short: fine
* steps to 2 mV, where the gain is high, then coarse ones to 10 mV, where it
* is at most 35 dB at every corner. At ss_hot the output reaches the swing's
* edge (1.1 V) only at 2.25 mV, the first coarse point.
dc vsweepn 0 2m 25u
let vin = v(xint1.sumn) - v(xint1.sump)
let vout = v(outp) - v(outn)
wrdata transfer_neg.txt vin vout
dc vsweepn 2.25m 10m 250u
let vin = v(xint1.sumn) - v(xint1.sump)
let vout = v(outp) - v(outn)
wrdata transfer_neg_far.txt vin vout
dc vsweepp 0 2m 25u
let vin = v(xint1.sumn) - v(xint1.sump)
let vout = v(outp) - v(outn)
wrdata transfer_pos.txt vin vout
dc vsweepp 2.25m 10m 250u
let vin = v(xint1.sumn) - v(xint1.sump)
let vout = v(outp) - v(outn)
wrdata transfer_pos_far.txt vin vout
.endc

.end
