* int2_sample  second integrator's input sampling network, held in P1
.include ../ip/tgate.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice

.param level=0

* supply, common mode, VTP and references, each behind its source resistance
vdd    vdd    0      {vdd}
vcmsrc vcms   0      {vdd/2}
rcm    vcms   vcm    50
ccm    vcm    0      10n
vtpsrc vtps   0      0.5
rtp    vtps   vtp    50
ctp    vtp    0      10n
vrefp  refps  0      {vdd/2+vref/2}
rrefp  refps  refp   20
vrefn  refns  0      {vdd/2-vref/2}
rrefn  refns  refn   20

* sampling phase as levels; RP and RN open
vp1    p1     0      {vdd}
vp1b   p1b    0      0
vp1d   p1d    0      {vdd}
vp1db  p1db   0      0
vp2    p2     0      0
vp2b   p2b    0      {vdd}
vp2d   p2d    0      0
vp2db  p2db   0      {vdd}
vrp    rp     0      0
vrpb   rpb    0      {vdd}
vrn    rn     0      0
vrnb   rnb    0      {vdd}

* ota2 unbiased: in P1 the sampling path meets it only through the open
* top-plate switch of P2
vbn    vbn    0      0
vbp    vbp    0      {vdd}
vcasn  vcasn  0      0
vcasp  vcasp  0      {vdd}
vbcm   vbcm   0      {vdd/2}

* each input at VCM + level, with a 1 V test signal on both
vinp   inp    0      dc {vdd/2+level} ac 1
vinn   inn    0      dc {vdd/2+level} ac 1

xint2  vdd 0 inp inn refp refn vcm vtp outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb vbcm vbn vbp vcasn vcasp int2

.control
set numdgt=8

* series R and C seen at each input at 10 MHz: the sampling gate, Cs to VTP
* and the bottom plate's load, over the input range VCM +/- 0.55 V. Each ac
* run makes a new plot, so the running worst values are kept as variables.
set tau_max = 0
set r_max = 0
foreach level -0.55 -0.45 -0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35 0.45 0.55
  alterparam level = $level
  reset
  ac lin 1 10meg 10meg
  let zp = -1 / i(vinp)
  let zn = -1 / i(vinn)
  let cp = -1 / (2 * pi * 10e6 * imag(zp))
  let cn = -1 / (2 * pi * 10e6 * imag(zn))
  let rp = real(zp)
  let rn = real(zn)
  let taup = rp * real(cp)
  let taun = rn * real(cn)
  if taup gt $tau_max
    set tau_max = "$&taup"
  end
  if taun gt $tau_max
    set tau_max = "$&taun"
  end
  if rp gt $r_max
    set r_max = "$&rp"
  end
  if rn gt $r_max
    set r_max = "$&rn"
  end
  if $level eq -0.05
    let cin_p_pf = real(cp) * 1e12
    let cin_n_pf = real(cn) * 1e12
    set cin_p = "$&cin_p_pf"
    set cin_n = "$&cin_n_pf"
  end
end

* p/n match of the input capacitance at VCM - 0.05 V, as a share of the mean
let cin_match_pct = 200 * abs($cin_p - $cin_n) / ($cin_p + $cin_n)
let tau_max_ns = $tau_max * 1e9
echo "cin_p_pf = $cin_p"
echo "cin_n_pf = $cin_n"
echo "cin_match_pct = $&cin_match_pct"
echo "series_r_max_ohm = $r_max"
echo "tau_max_ns = $&tau_max_ns"
.endc

.end
