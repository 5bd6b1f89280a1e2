* ----------------------------------------------------------------------------
* ota2.spice  second integrator's folded-cascode OTA, SC CMFB
* ----------------------------------------------------------------------------
* ota1 scaled by 0.4 in width, so the bias block's copy of ota1 serves it too.
* make size at tt asks for GBW 45.7 MHz and SR 35 V/us into 0.545 pF, Id 17 uA
* and Is 16 uA; this runs Id 20 uA, Is 18 uA, 74 uA from the supply.
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM VBCM VBN VBP VCASN VCASP P1 P1B P2 P2B

* tail
xtail  tail  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=133.2 l=2 nf=4
+ ad=19.3 as=29 pd=134.4 ps=201.5                          $ 20 uA; make size 101/2 for all 35 uA
xtailc tail  cmc   VDD   VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74                        $ 20 uA under CMFB

* input pair
* Each half drives the fold under the opposite output: OUTP - OUTN = +A (INP - INN).
xinp   foldn INP   tail  tail sky130_fd_pr__pfet_01v8_lvt w=42 l=1
+ ad=12.2 as=12.2 pd=84.58 ps=84.58                        $ 20 uA; make size 8/0.5
xinn   foldp INN   tail  tail sky130_fd_pr__pfet_01v8_lvt w=42 l=1
+ ad=12.2 as=12.2 pd=84.58 ps=84.58

* folding sinks
* Each sink is a short device stacked on a long one, both on VBN: the pair
* has the flicker and current of one 8 um channel, but the fold sees only the
* short device's drain (1 pF against 3.4 pF for 713/8 at 0.19 V).
xsinkp foldp VBN   midp  VSS  sky130_fd_pr__nfet_01v8 w=365.2 l=1 nf=8
+ ad=53 as=66.2 pd=367.5 ps=459.4                          $ 38 uA; make size 32/1, long here to share VBN
xsinkbp midp  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=365.2 l=7 nf=8
+ ad=53 as=66.2 pd=367.5 ps=459.4
xsinkn foldn VBN   midn  VSS  sky130_fd_pr__nfet_01v8 w=365.2 l=1 nf=8
+ ad=53 as=66.2 pd=367.5 ps=459.4
xsinkbn midn  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=365.2 l=7 nf=8
+ ad=53 as=66.2 pd=367.5 ps=459.4

* output branches
xcasnp drvp  VCASN foldp VSS  sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2
+ ad=1.33 as=2.67 pd=9.78 ps=19.56                         $ 18 uA; make size 8/0.5
xcasnn drvn  VCASN foldn VSS  sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2
+ ad=1.33 as=2.67 pd=9.78 ps=19.56
xcaspp drvp  VCASP srcp  VDD  sky130_fd_pr__pfet_01v8 w=33.2 l=0.5
+ ad=9.63 as=9.63 pd=66.98 ps=66.98                        $ 18 uA; make size 29/0.5
xcaspn drvn  VCASP srcn  VDD  sky130_fd_pr__pfet_01v8 w=33.2 l=0.5
+ ad=9.63 as=9.63 pd=66.98 ps=66.98
xtopp  srcp  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=120 l=2 nf=4
+ ad=17.4 as=26.1 pd=121.2 ps=181.7                        $ 18 uA; make size 57/1
xtopn  srcn  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=120 l=2 nf=4
+ ad=17.4 as=26.1 pd=121.2 ps=181.7

* loop-break points
rprobep drvp OUTP sky130_fd_pr__res_generic_m1 w=2 l=4
rproben drvn OUTN sky130_fd_pr__res_generic_m1 w=2 l=4

* common-mode feedback
* Cc senses the output common mode on the controlled tail gate. Cr is charged
* to VCM - VBCM in P2 and shares that charge with Cc in P1, while the OTA only
* holds.
xccp   cmc   OUTP  sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ Cc 0.1 pF
xccn   cmc   OUTN  sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcrp   crtp  crbp  sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ Cr 0.1 pF
xcrn   crtn  crbn  sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcmcd  VDD   cmc   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ 0.1 pF: slows the CM loop in the lightly loaded hold phase
xsrtp1 crtp  cmc   P1 P1B VDD VSS tgate wn=0.42 wp=0.84  $ least charge on cmc; 0.4 to 0.9 V
xsrbp1 crbp  OUTP  P1 P1B VDD VSS tgate wn=0.42 wp=0.84  $ passes VCM +/- 0.55 V
xsrtp2 crtp  VBCM  P2 P2B VDD VSS tgate wn=0.42 wp=0.84
xsrbp2 crbp  VCM   P2 P2B VDD VSS tgate wn=0.42 wp=0.84
xsrtn1 crtn  cmc   P1 P1B VDD VSS tgate wn=0.42 wp=0.84
xsrbn1 crbn  OUTN  P1 P1B VDD VSS tgate wn=0.42 wp=0.84
xsrtn2 crtn  VBCM  P2 P2B VDD VSS tgate wn=0.42 wp=0.84
xsrbn2 crbn  VCM   P2 P2B VDD VSS tgate wn=0.42 wp=0.84

.ends ota2
