* int1_flat.spice  a flat int1 as an extraction writes it, cut to ota1's roles
* Written for the tests of measure.roles, measure.op and measure.noise: every
* role is split over two renumbered devices, with one shorted dummy and one
* switch that belong to no role.
.subckt int1 VDD VSS INP INN REFP REFN VCM VTP OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RP RPB RN RNB VBCM VBN VBP VCASN VCASP
X0 xota_tail VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=41.6 l=2
X1 VDD VBP xota_tail VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=41.6 l=2
X2 xota_tail xota_cmc VDD VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=4 l=0.5
X3 xota_foldn sumn xota_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=52.5 l=1
X4 xota_tail sump xota_foldp VDD sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=52.5 l=1
X5 xota_foldp VBN xota_midp VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=57.06 l=1
X6 xota_midn VBN xota_foldn VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=57.06 l=1
X7 xota_midp VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=57.06 l=7
X8 VSS VBN xota_midn VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=57.06 l=7
X9 xota_drvp VCASN xota_foldp VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=4.6 l=0.5
X10 xota_foldn VCASN xota_drvn VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=4.6 l=0.5
X11 xota_drvp VCASP xota_srcp VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=41.5 l=0.5
X12 xota_srcn VCASP xota_drvn VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=41.5 l=0.5
X13 xota_srcp VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=37.5 l=2
X14 VDD VBP xota_srcn VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=37.5 l=2
X15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=57.06 l=1
X16 topp P2 sump VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=10 l=0.15
C0 sump VSS 12.5f
.ends
