* ----------------------------------------------------------------------------
* comp.spice  StrongARM comparator with NAND SR latch
* ----------------------------------------------------------------------------
.subckt comp VDD VSS INP INN STROBE D DB

* tail
xm0  tail STROBE VSS  VSS sky130_fd_pr__nfet_01v8     w=4  l=0.15
+ ad=1.16 as=1.16 pd=8.58  ps=8.58                    $ 1.3 ns resolve at ss_cold, ss_hot

* input pair
xm1  n1   INP    tail VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58                   $ 14 um2: 2 mV offset sigma (Avt 5.5 mV um)
xm2  n2   INN    tail VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58

* regenerative latch
xm3  o1   o2     n1   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3
+ ad=0.58 as=0.58 pd=4.58  ps=4.58                    $ L=0.3: offset sigma 2.5 -> 2.0 mV
xm4  o2   o1     n2   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3
+ ad=0.58 as=0.58 pd=4.58  ps=4.58
xm5  o1   o2     VDD  VDD sky130_fd_pr__pfet_01v8     w=3  l=0.3
+ ad=0.87 as=0.87 pd=6.58  ps=6.58                    $ wider for the longer L, same regeneration
xm6  o2   o1     VDD  VDD sky130_fd_pr__pfet_01v8     w=3  l=0.3
+ ad=0.87 as=0.87 pd=6.58  ps=6.58

* reset while STROBE is low
xm7  o1   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58  ps=2.58                    $ STROBE load 10 fF in all (tt, charge over swing)
xm8  o2   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58  ps=2.58
xm9  n1   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58  ps=2.58                    $ clears the previous decision
xm10 n2   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58  ps=2.58

* output buffers
* The latch gates load o1 and o2 by an amount that depends on the stored
* bit, which gave 0.5 mV of hysteresis at tt. The buffers keep that load
* equal and fixed.
xb1a VDD VSS o1   o1b  inv wn=0.42 wp=1                $ light load on o1
xb1b VDD VSS o1b  s1   inv wn=0.84 wp=2
xb2a VDD VSS o2   o2b  inv wn=0.42 wp=1
xb2b VDD VSS o2b  s2   inv wn=0.84 wp=2

* SR latch
xsr1 VDD VSS DB   s1   D  nand2 wn=1 wp=2             $ drives dacdrv and the output buffer
xsr2 VDD VSS D    s2   DB nand2 wn=1 wp=2

.ends comp
