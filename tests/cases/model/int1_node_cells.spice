* int1_node_cells.spice  linear stand-ins for int1_node's known-answer test
* Ci 3 pF, Cs 1.5 pF behind 1 kOhm switches, 0.5 pF from each sum node to
* ground and 0.1 pF between them (0.2 pF a side in differential): Cp/Ci = 0.7/3.
* ota1 is a transconductor of gain 100 into 10 kOhm to VCM; 1 MOhm leaks each sum node.

.subckt bias VDD VSS IBIAS VBN VBP VCASN VCASP VTP VBCM
ribias IBIAS VSS 10k
rtp1   VDD   VTP 100k
rtp2   VTP   VSS 100k
rbcm   VTP   VBCM 1
.ends

.subckt int1 VDD VSS INP INN REFP REFN VCM VTP OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RP RPB RN RNB VBCM VBN VBP VCASN VCASP
cip    sump  OUTP 3p
cin    sumn  OUTN 3p
csp    topp  botp 1.5p
csn    topn  botn 1.5p
rtsp   topp  sump 1k
rtsn   topn  sumn 1k
rbrp   botp  REFP 1k
rbrn   botn  REFN 1k
cpp    sump  VSS  0.5p
cpn    sumn  VSS  0.5p
cpd    sump  sumn 0.1p
rlp    sump  VSS  1meg
rln    sumn  VSS  1meg
gotap  VCM   OUTP sumn sump 10m
rotap  OUTP  VCM  10k
gotan  VCM   OUTN sump sumn 10m
rotan  OUTN  VCM  10k
rcmc   xota_cmc VSS 1meg
.ends
