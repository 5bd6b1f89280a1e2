* ota1_loop  first OTA in int1: DC gain, differential and common-mode loops
.include ../ip/tgate.spice
.include ../ip/bias.spice
.include ../ip/ota1.spice
.include ../ip/ota2.spice
.include ../ip/int1.spice
.include ../ip/int2.spice

.param fclk=5.12meg hold=0

* supply, bias current, common mode and references
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
vcmsrc vcms   0      {vdd/2}
rcm    vcms   vcm    50
ccm    vcm    0      10n
vrefp  refps  0      {vdd/2+vref/2}
rrefp  refps  refp   20
crefp  refp   0      10n
vrefn  refns  0      {vdd/2-vref/2}
rrefn  refns  refn   20
crefn  refn   0      10n

* input at the common mode through the source's 100 Ohm
vinp   inps   0      {vdd/2}
rinp   inps   inp    100
vinn   inns   0      {vdd/2}
rinn   inns   inn    100

* phases as levels: hold=0 freezes P2 with D = 1 (RP closed), hold=1 freezes P1
vp1    p1     0      {hold*vdd}
vp1b   p1b    0      {(1-hold)*vdd}
vp1d   p1d    0      {hold*vdd}
vp1db  p1db   0      {(1-hold)*vdd}
vp2    p2     0      {(1-hold)*vdd}
vp2b   p2b    0      {hold*vdd}
vp2d   p2d    0      {(1-hold)*vdd}
vp2db  p2db   0      {hold*vdd}
vrp    rp     0      {(1-hold)*vdd}
vrpb   rpb    0      {hold*vdd}
vrn    rn     0      0
vrnb   rnb    0      {vdd}

* blocks; int2 is the next stage and samples x1 in P1
xbias  vdd 0 ibias vbn vbp vcasn vcasp vtp vbcm bias
xint1  vdd 0 inp inn refp refn vcm vtp outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb vbcm vbn vbp vcasn vcasp int1
xint2  vdd 0 outp outn refp refn vcm vtp x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb vbcm vbn vbp vcasn vcasp int2

* wire loads, as in sdm
cwx1p  outp   0      30f
cwx1n  outn   0      30f
cwx2p  x2p    0      20f
cwx2n  x2n    0      20f
cwvtp  vtp    0      40f

* switched-capacitor averages, bench only
* Frozen in one phase, the sum nodes and the CMFB nodes have no DC path. Each
* gets 1/(fs C) to the level that its switched capacitor brings: Cs to VTP,
* both Cr to the output common mode less the VCM - VBCM they hold. The Cr
* average comes from a source that only senses the outputs, since Cr draws
* no lasting differential charge: at the end of each phase the held outputs
* are set by Ci. No DC current flows in these paths. vsweepp is the input
* for the DC gain.
rs1p   xint1.sump       vtp    {1/(fclk*1.5p)}
rs1n   xint1.sumn       sweepp {1/(fclk*1.5p)}
vsweepp sweepp vtp   0
rr1    xint1.xota_cmc   r1     {1/(fclk*0.2p)}
br1    r1     0      v = v(vbcm) - v(vcm) + (v(outp) + v(outn))/2
rs2p   xint2.sump       vtp    {1/(fclk*0.5p)}
rs2n   xint2.sumn       vtp    {1/(fclk*0.5p)}
rr2    xint2.xota_cmc   r2     {1/(fclk*0.2p)}
br2    r2     0      v = v(vbcm) - v(vcm) + (v(x2p) + v(x2n))/2

* loop breaks at ota1's probe resistors, 1 A AC each when on
* A current across a probe is a series voltage of R volts in it.
ivpos  xint1.xota_drvp  outp   dc 0 ac 0
ivneg  xint1.xota_drvn  outn   dc 0 ac 0
iipos  0      xint1.xota_drvp  dc 0 ac 0
iineg  0      xint1.xota_drvn  dc 0 ac 0

* a copy of the probe: its drop at 1 A is the probe's resistance at this corner
rcopy  copy   0      sky130_fd_pr__res_generic_m1 w=2 l=4
icopy  0      copy   dc 0 ac 1

.control
set numdgt=15
set wr_singlescale
set wr_vecnames

* Newton, then gmin and source stepping; no transient operating point, so an
* operating point that those can't reach fails the run.
optran 1 1 1 0 10u 0

* integrating phase: operating point, outputs at VCM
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
let vtp_v = v(vtp)
echo "vtp_v = $&vtp_v"

* integrating phase: open-loop DC gain, the slope of the DC transfer at this
* operating point, from ota1's non-inverting input to its differential output
tf v(outp,outn) vsweepp
let gain = transfer_function
if gain le 0
  echo "Error: ota1's DC gain $&gain is not positive, an input or output is swapped"
  quit 1
end
let dc_gain_db = db(gain)
echo "dc_gain_db = $&dc_gain_db"

* integrating phase: double injection
foreach run vpos vneg ipos ineg
  alter i$run ac = 1
  ac dec 40 10 10g
  let r_probe = real(v(copy))
  let xp_re = real(v(xint1.xota_drvp))
  let xp_im = imag(v(xint1.xota_drvp))
  let xn_re = real(v(xint1.xota_drvn))
  let xn_im = imag(v(xint1.xota_drvn))
  let dropp_re = real(v(xint1.xota_drvp) - v(outp))
  let dropp_im = imag(v(xint1.xota_drvp) - v(outp))
  let dropn_re = real(v(xint1.xota_drvn) - v(outn))
  let dropn_im = imag(v(xint1.xota_drvn) - v(outn))
  wrdata integrate_{$run}.txt r_probe xp_re xp_im xn_re xn_im dropp_re dropp_im dropn_re dropn_im
  alter i$run ac = 0
end

* hold phase
alterparam hold=1
reset
optran 1 1 1 0 10u 0
op
let offset_p = v(outp) - v(vcm)
let offset_n = v(outn) - v(vcm)
if abs(offset_p) gt 0.01
  echo "Error: ota1's OUTP sits $&offset_p V from VCM in hold"
  quit 1
end
if abs(offset_n) gt 0.01
  echo "Error: ota1's OUTN sits $&offset_n V from VCM in hold"
  quit 1
end
foreach run vpos vneg ipos ineg
  alter i$run ac = 1
  ac dec 40 10 10g
  let r_probe = real(v(copy))
  let xp_re = real(v(xint1.xota_drvp))
  let xp_im = imag(v(xint1.xota_drvp))
  let xn_re = real(v(xint1.xota_drvn))
  let xn_im = imag(v(xint1.xota_drvn))
  let dropp_re = real(v(xint1.xota_drvp) - v(outp))
  let dropp_im = imag(v(xint1.xota_drvp) - v(outp))
  let dropn_re = real(v(xint1.xota_drvn) - v(outn))
  let dropn_im = imag(v(xint1.xota_drvn) - v(outn))
  wrdata hold_{$run}.txt r_probe xp_re xp_im xn_re xn_im dropp_re dropp_im dropn_re dropn_im
  alter i$run ac = 0
end
.endc

.end
