* ----------------------------------------------------------------------------
* int2.spice  second integrator, bottom-plate sampled, delaying
* ----------------------------------------------------------------------------
* The first integrator's switch set around Cs2/Ci2 = 0.5/1 pF and ota2. Its
* input is x1, VCM +/- 0.55 V. The loop switches keep int1's Ron limit.
.subckt int2 VDD VSS INP INN REFP REFN VCM VTP OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RP RPB RN RNB VBCM VBN VBP VCASN VCASP

* amplifier
xota    VDD VSS sumn sump OUTP OUTN VCM VBCM VBN VBP VCASN VCASP P1 P1B P2 P2B ota2

* sampling capacitor, positive side: 1 unit of 0.5 pF
xcs1p   topp  botp  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ Cs 0.5 pF
* integrating capacitor, positive side: 2 units
xci1p   sump  OUTP  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ Ci 1 pF
xci2p   sump  OUTP  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* switches, positive side
xsinp   botp  INP  P1D P1DB VDD VSS tgate wn=12 wp=24 l=0.35  $ VCM +/- 0.55 V, 0.86 kOhm max
xstvp   topp  P1   VTP  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                    $ VTP and sum nodes, 0.3 to 0.6 V, 0.28 kOhm max
xstsp   topp  P2   sump VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrpp   botp  RPB  REFP VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 nf=2
+ ad=4.93 as=9.86 pd=34.58 ps=69.16                    $ REFP, VCM + 0.4 V, 0.28 kOhm
xsrnp   botp  RN   REFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ REFN, VCM - 0.4 V, 0.28 kOhm

* sampling capacitor, negative side: 1 unit of 0.5 pF
xcs1n   topn  botn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* integrating capacitor, negative side: 2 units
xci1n   sumn  OUTN  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2n   sumn  OUTN  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* switches, negative side
xsinn   botn  INN  P1D P1DB VDD VSS tgate wn=12 wp=24 l=0.35
xstvn   topn  P1   VTP  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xstsn   topn  P2   sumn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrpn   botn  RNB  REFP VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 nf=2
+ ad=4.93 as=9.86 pd=34.58 ps=69.16
xsrnn   botn  RP   REFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends int2
