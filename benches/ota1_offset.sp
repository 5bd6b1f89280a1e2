* ota1_offset  first OTA in int1: input-referred offset in the integrating phase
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

* input at the common mode through the source's 100 Ohm
vinp   inps   0      {vdd/2}
rinp   inps   inp    100
vinn   inns   0      {vdd/2}
rinn   inns   inn    100

* integrating phase frozen with D = 1 (RP closed)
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

xbias  vdd 0 ibias vbn vbp vcasn vcasp vtp vbcm bias
xint1  vdd 0 inp inn refp refn vcm vtp outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb vbcm vbn vbp vcasn vcasp int1

* DC paths, bench only
* Each sum node gets the switched average of Cs to VTP, as in ota1_loop, and
* a resistor of the same value from its own output beside Ci, which closes a
* DC loop around ota1: the outputs then sit at twice the offset and the sum
* nodes carry the offset itself. The CMFB node gets the Cr average from a
* source that senses the outputs.
rs1p   xint1.sump       vtp    {1/(fclk*1.5p)}
rs1n   xint1.sumn       vtp    {1/(fclk*1.5p)}
rf1p   xint1.sump       outp   {1/(fclk*1.5p)}
rf1n   xint1.sumn       outn   {1/(fclk*1.5p)}
rr1    xint1.xota_cmc   r1     {1/(fclk*0.2p)}
br1    r1     0      v = v(vbcm) - v(vcm) + (v(outp) + v(outn))/2

.control
set numdgt=15
* Newton, then gmin and source stepping; no transient operating point
optran 1 1 1 0 10u 0
op
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
if abs(cm_error) gt 0.02
  echo "Error: ota1's output common mode sits $&cm_error V from VCM"
  quit 1
end
* the offset that Cs carries into x1: the sum nodes' difference, sump less sumn
let offset_mv = 1000 * (v(xint1.sump) - v(xint1.sumn))
let offset_abs_mv = abs(offset_mv)
let out_mv = 1000 * (v(outp) - v(outn))
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "out_mv = $&out_mv"
.endc
.end
