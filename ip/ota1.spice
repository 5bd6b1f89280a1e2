* ----------------------------------------------------------------------------
* ota1.spice  first integrator's folded-cascode OTA, SC CMFB
* ----------------------------------------------------------------------------
* Sizes start from make size at tt (GBW 41.2 MHz, SR 31.6 V/us, CL 1.425 pF,
* Id 41 uA, Is 37 uA) and run 1.22x its current for corner margin: Id 50 uA,
* Is 45 uA, beta 1.11, 185 uA from the supply. Tail and top sources share VBP
* at 0.15 uA/um, the sinks take VBN at 0.104 uA/um, and every finger width
* equals its copy's in the bias block, so both fall in one model bin.
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM VBCM VBN VBP VCASN VCASP P1 P1B P2 P2B

* tail
xtail  tail  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=333 l=2 nf=8
+ ad=48.3 as=60.4 pd=335.3 ps=419.1                        $ 50 uA; make size 239/2 for all 82 uA
xtailc tail  cmc   VDD   VDD  sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10
+ ad=5.8 as=6.96 pd=42.9 ps=51.48                          $ 50 uA under CMFB, 0.13 pF gate

* input pair
* Each half drives the fold under the opposite output: OUTP - OUTN = +A (INP - INN).
xinp   foldn INP   tail  tail sky130_fd_pr__pfet_01v8_lvt w=105 l=1 nf=2
+ ad=15.2 as=30.4 pd=105.6 ps=211.2                        $ 50 uA, gm/Id 12; 3x make size's 35 um2 for flicker
xinn   foldp INN   tail  tail sky130_fd_pr__pfet_01v8_lvt w=105 l=1 nf=2
+ ad=15.2 as=30.4 pd=105.6 ps=211.2

* folding sinks
* Each sink is a short device stacked on a long one, both on VBN: the pair
* has the flicker and current of one 8 um channel, but the fold sees only the
* short device's drain (1 pF against 3.4 pF for 713/8 at 0.19 V).
xsinkp foldp VBN   midp  VSS  sky130_fd_pr__nfet_01v8 w=913 l=1 nf=16
+ ad=132 as=149 pd=917.6 ps=1032                           $ 95 uA, 7300 um2 for flicker; make size 587/8
xsinkbp midp  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=913 l=7 nf=16
+ ad=132 as=149 pd=917.6 ps=1032
xsinkn foldn VBN   midn  VSS  sky130_fd_pr__nfet_01v8 w=913 l=1 nf=16
+ ad=132 as=149 pd=917.6 ps=1032
xsinkbn midn  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=913 l=7 nf=16
+ ad=132 as=149 pd=917.6 ps=1032

* output branches
xcasnp drvp  VCASN foldp VSS  sky130_fd_pr__nfet_01v8 w=23 l=0.5 nf=5
+ ad=4 as=4 pd=29.34 ps=29.34                              $ 45 uA; make size 19/0.5
xcasnn drvn  VCASN foldn VSS  sky130_fd_pr__nfet_01v8 w=23 l=0.5 nf=5
+ ad=4 as=4 pd=29.34 ps=29.34
xcaspp drvp  VCASP srcp  VDD  sky130_fd_pr__pfet_01v8 w=83 l=0.5 nf=2
+ ad=12 as=24.1 pd=83.58 ps=167.2                          $ 45 uA; make size 69/0.5
xcaspn drvn  VCASP srcn  VDD  sky130_fd_pr__pfet_01v8 w=83 l=0.5 nf=2
+ ad=12 as=24.1 pd=83.58 ps=167.2
xtopp  srcp  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=300 l=2 nf=8
+ ad=43.5 as=54.4 pd=302.3 ps=377.9                        $ 45 uA; make size 260/2
xtopn  srcn  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=300 l=2 nf=8
+ ad=43.5 as=54.4 pd=302.3 ps=377.9

* loop-break points
rprobep drvp OUTP sky130_fd_pr__res_generic_m1 w=2 l=4
rproben drvn OUTN sky130_fd_pr__res_generic_m1 w=2 l=4

* common-mode feedback
* Cc senses the output common mode on the controlled tail gate. Cr is charged
* to VCM - VBCM in P2 and shares that charge with Cc in P1, while the OTA only
* holds.
xccp   cmc   OUTP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ Cc 0.2 pF, as in make size's CL
xccn   cmc   OUTN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrp   crtp  crbp  sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ Cr 0.1 pF
xcrn   crtn  crbn  sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xsrtp1 crtp  cmc   P1 P1B VDD VSS tgate wn=0.42 wp=0.84  $ least charge on cmc; 0.4 to 0.9 V
xsrbp1 crbp  OUTP  P1 P1B VDD VSS tgate wn=0.42 wp=0.84  $ passes VCM +/- 0.55 V
xsrtp2 crtp  VBCM  P2 P2B VDD VSS tgate wn=0.42 wp=0.84
xsrbp2 crbp  VCM   P2 P2B VDD VSS tgate wn=0.42 wp=0.84
xsrtn1 crtn  cmc   P1 P1B VDD VSS tgate wn=0.42 wp=0.84
xsrbn1 crbn  OUTN  P1 P1B VDD VSS tgate wn=0.42 wp=0.84
xsrtn2 crtn  VBCM  P2 P2B VDD VSS tgate wn=0.42 wp=0.84
xsrbn2 crbn  VCM   P2 P2B VDD VSS tgate wn=0.42 wp=0.84

.ends ota1
