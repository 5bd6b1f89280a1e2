* ota1_noise  first OTA's input-referred noise in int1, from .noise
* An estimate: .noise sees ota1 unclocked, in the integrating phase, and
* folds no wideband noise into the band as sampling does.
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

* open loop: the sum nodes are held at VTP by the bench, vnoise on ota1's
* non-inverting input, so the loop through Ci is open and ota1's own noise
* reaches the output whole
vnoise xint1.sumn       vtp    dc 0 ac 1
vhold  xint1.sump       vtp    0

* CMFB average, bench only and silent: both Cr to the output common mode
* less VCM - VBCM (see ota1_loop)
rr1    xint1.xota_cmc   r1     {1/(fclk*0.2p)} noisy=0
br1    r1     0      v = v(vbcm) - v(vcm) + (v(outp) + v(outn))/2

.control
* KLU breaks .noise in ngspice: keep Sparse
option sparse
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
* integrated over the band and from 1 Hz, every device's share by name
set numdgt=10
noise v(outp,outn) vnoise dec 20 20 20k 1
print all > noise_band.txt
noise v(outp,outn) vnoise dec 20 1 20k 1
print all > noise_wide.txt
.endc

.end
