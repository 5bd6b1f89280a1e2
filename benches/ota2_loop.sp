* ota2_loop  second OTA in int2: differential and common-mode loops
.include ../ip/tgate.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice
.include ../ip/inv.spice
.include ../ip/nand2.spice
.include ../ip/comp.spice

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

* x1 at the common mode, from int1's output resistance
vx1p   x1ps   0      {vdd/2}
rx1p   x1ps   x1p    100
vx1n   x1ns   0      {vdd/2}
rx1n   x1ns   x1n    100

* phases as levels: hold=0 freezes P2 with D = 1 (RP closed) and the
* comparator reset, hold=1 freezes P1 with the comparator latched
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
vstb   strobe 0      {hold*vdd}

* blocks; the comparator is int2's load
xbias  vdd 0 ibias vbn vbp vcasn vcasp vtp vbcm bias
xint2  vdd 0 x1p x1n refp refn vcm vtp outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb vbcm vbn vbp vcasn vcasp int2
xcomp  vdd 0 outp outn strobe d db comp

* wire loads, as in sdm
cwx1p  x1p    0      30f
cwx1n  x1n    0      30f
cwx2p  outp   0      20f
cwx2n  outn   0      20f
cwvtp  vtp    0      40f

* a decision for the latch in hold: with equal inputs the operating point
* would be its balance point, whose gain reaches back to the inputs through
* the pair's Cgd; latched, both halves of the pair sit in triode as they do
* for most of P1
rlatch xcomp.o1   0      {hold > 0.5 ? 1k : 1e12}

* switched-capacitor averages, bench only
* Frozen in one phase, the sum nodes and the CMFB nodes have no DC path. Each
* gets 1/(fs C) to the level that its switched capacitor brings: Cs to VTP,
* both Cr to the output common mode less the VCM - VBCM they hold. The Cr
* average comes from a source that only senses the outputs, since Cr draws
* no lasting differential charge: at the end of each phase the held outputs
* are set by Ci. No DC current flows in these paths. vsweepp is the input
* for the DC gain.
rs2p   xint2.sump       vtp    {1/(fclk*0.5p)}
rs2n   xint2.sumn       sweepp {1/(fclk*0.5p)}
vsweepp sweepp vtp   0
rr2    xint2.xota_cmc   r2     {1/(fclk*0.2p)}
br2    r2     0      v = v(vbcm) - v(vcm) + (v(outp) + v(outn))/2

* loop breaks at ota2's probe resistors, 1 A AC each when on
* A current across a probe is a series voltage of R volts in it.
ivpos  xint2.xota_drvp  outp   dc 0 ac 0
ivneg  xint2.xota_drvn  outn   dc 0 ac 0
iipos  0      xint2.xota_drvp  dc 0 ac 0
iineg  0      xint2.xota_drvn  dc 0 ac 0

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
  echo "Error: ota2's OUTP sits $&offset_p V from VCM"
  quit 1
end
if abs(offset_n) gt 0.01
  echo "Error: ota2's OUTN sits $&offset_n V from VCM"
  quit 1
end
let vtp_v = v(vtp)
echo "vtp_v = $&vtp_v"

* integrating phase: open-loop DC gain, the slope of the DC transfer at this
* operating point, from ota2's non-inverting input to its differential output
tf v(outp,outn) vsweepp
let gain = transfer_function
if gain le 0
  echo "Error: ota2's DC gain $&gain is not positive, an input or output is swapped"
  quit 1
end
let dc_gain_db = db(gain)
echo "dc_gain_db = $&dc_gain_db"

* integrating phase: double injection
foreach run vpos vneg ipos ineg
  alter i$run ac = 1
  ac dec 40 10 10g
  let r_probe = real(v(copy))
  let xp_re = real(v(xint2.xota_drvp))
  let xp_im = imag(v(xint2.xota_drvp))
  let xn_re = real(v(xint2.xota_drvn))
  let xn_im = imag(v(xint2.xota_drvn))
  let dropp_re = real(v(xint2.xota_drvp) - v(outp))
  let dropp_im = imag(v(xint2.xota_drvp) - v(outp))
  let dropn_re = real(v(xint2.xota_drvn) - v(outn))
  let dropn_im = imag(v(xint2.xota_drvn) - v(outn))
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
  echo "Error: ota2's OUTP sits $&offset_p V from VCM in hold"
  quit 1
end
if abs(offset_n) gt 0.01
  echo "Error: ota2's OUTN sits $&offset_n V from VCM in hold"
  quit 1
end
let split = v(xcomp.o2) - v(xcomp.o1)
if split lt 0.5*v(vdd)
  echo "Error: the comparator's latch has not resolved in hold ($&split V)"
  quit 1
end
foreach run vpos vneg ipos ineg
  alter i$run ac = 1
  ac dec 40 10 10g
  let r_probe = real(v(copy))
  let xp_re = real(v(xint2.xota_drvp))
  let xp_im = imag(v(xint2.xota_drvp))
  let xn_re = real(v(xint2.xota_drvn))
  let xn_im = imag(v(xint2.xota_drvn))
  let dropp_re = real(v(xint2.xota_drvp) - v(outp))
  let dropp_im = imag(v(xint2.xota_drvp) - v(outp))
  let dropn_re = real(v(xint2.xota_drvn) - v(outn))
  let dropn_im = imag(v(xint2.xota_drvn) - v(outn))
  wrdata hold_{$run}.txt r_probe xp_re xp_im xn_re xn_im dropp_re dropp_im dropn_re dropn_im
  alter i$run ac = 0
end
.endc

.end
