* model_steps  first integrator's steps for the model: fitted and compared
* The supply ramps with CLK high (P1), then nwarm cycles carry no charge (the
* input equals the reference that the bit picks). Twenty-six cycles follow,
* each level set a quarter period before the P2 that transfers it:
*   cycle  u (V)   bit  x1 after (V)
*   0      -0.20   0    +0.30
*   1      -0.40   1    -0.30   centre step down, fitted
*   2      +0.40   0    +0.30   centre step up, fitted
*   3      +0.28   0    +0.84
*   4      -0.32   0    +1.08
*   5      +0.08   1    +0.72   0.36 V down from the edge, fitted, kicked
*   6      -0.08   0    +1.08   0.36 V up to the edge, fitted
*   7      -0.40   1    +0.48   0.6 V down from the edge, compared
*   8      -0.40   1    -0.12
*   9      -0.40   1    -0.72
*   10     +0.08   1    -1.08
*   11     -0.08   0    -0.72   0.36 V up from the edge, fitted, kicked
*   12     +0.08   1    -1.08   0.36 V down to the edge, fitted
*   13     +0.40   0    -0.48   0.6 V up from the edge, compared
*   14     +0.40   0    +0.12
*   15     +0.40   0    +0.72
*   16     -0.08   0    +1.08
*   17     -0.16   1    +0.60   0.48 V down from the edge, kicked
*   18     +0.16   0    +1.08
*   19     -0.64   1    +0.36   0.72 V down from the edge, kicked
*   20     -0.40   1    -0.24
*   21     -0.40   1    -0.84
*   22     +0.344  1    -1.08
*   23     +0.16   0    -0.60   0.48 V up from the edge, kicked
*   24     -0.16   1    -1.08
*   25     +0.64   0    -0.36   0.72 V up from the edge, kicked
* The clock keeps running, so every phase ends as it does in the modulator.
.include ../ip/inv.spice
.include ../ip/nand2.spice
.include ../ip/tgate.spice
.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/dacdrv.spice
.include ../ip/comp.spice
.include ../ip/ota1.spice
.include ../ip/ota2.spice
.include ../ip/int1.spice
.include ../ip/int2.spice

.param tper=195.3125n tramp=1u tclock=3u nwarm=24
.param tsave={tclock+(nwarm-1)*tper} tstop={tclock+(nwarm+26)*tper+1n}

* supply and bias current ramp up together
vsupply vdd   0      pwl(0 0 {tramp} {vdd})
ibias  vdd    ibias  pwl(0 0 {tramp} 10u)

* common mode and references: source resistance and decoupling
vcmsrc vcms   0      pwl(0 0 {tramp} {vdd/2})
rcm    vcms   vcm    50
ccm    vcm    0      10n
vrefp  refps  0      pwl(0 0 {tramp} {vdd/2+vref/2})
rrefp  refps  refp   20
crefp  refp   0      10n
vrefn  refns  0      pwl(0 0 {tramp} {vdd/2-vref/2})
rrefn  refns  refn   20
crefn  refn   0      10n

* differential input through 100 Ohm a side
vinp   inps   0      pwl(0 0 {tramp} {vdd/2-0.40}
+ {tclock+(nwarm+0)*tper-tper/4} {vdd/2-0.40} {tclock+(nwarm+0)*tper-tper/4+1n} {vdd/2-0.10}
+ {tclock+(nwarm+1)*tper-tper/4} {vdd/2-0.10} {tclock+(nwarm+1)*tper-tper/4+1n} {vdd/2-0.20}
+ {tclock+(nwarm+2)*tper-tper/4} {vdd/2-0.20} {tclock+(nwarm+2)*tper-tper/4+1n} {vdd/2+0.20}
+ {tclock+(nwarm+3)*tper-tper/4} {vdd/2+0.20} {tclock+(nwarm+3)*tper-tper/4+1n} {vdd/2+0.14}
+ {tclock+(nwarm+4)*tper-tper/4} {vdd/2+0.14} {tclock+(nwarm+4)*tper-tper/4+1n} {vdd/2-0.16}
+ {tclock+(nwarm+5)*tper-tper/4} {vdd/2-0.16} {tclock+(nwarm+5)*tper-tper/4+1n} {vdd/2+0.04}
+ {tclock+(nwarm+6)*tper-tper/4} {vdd/2+0.04} {tclock+(nwarm+6)*tper-tper/4+1n} {vdd/2-0.04}
+ {tclock+(nwarm+7)*tper-tper/4} {vdd/2-0.04} {tclock+(nwarm+7)*tper-tper/4+1n} {vdd/2-0.20}
+ {tclock+(nwarm+10)*tper-tper/4} {vdd/2-0.20} {tclock+(nwarm+10)*tper-tper/4+1n} {vdd/2+0.04}
+ {tclock+(nwarm+11)*tper-tper/4} {vdd/2+0.04} {tclock+(nwarm+11)*tper-tper/4+1n} {vdd/2-0.04}
+ {tclock+(nwarm+12)*tper-tper/4} {vdd/2-0.04} {tclock+(nwarm+12)*tper-tper/4+1n} {vdd/2+0.04}
+ {tclock+(nwarm+13)*tper-tper/4} {vdd/2+0.04} {tclock+(nwarm+13)*tper-tper/4+1n} {vdd/2+0.20}
+ {tclock+(nwarm+16)*tper-tper/4} {vdd/2+0.20} {tclock+(nwarm+16)*tper-tper/4+1n} {vdd/2-0.04}
+ {tclock+(nwarm+17)*tper-tper/4} {vdd/2-0.04} {tclock+(nwarm+17)*tper-tper/4+1n} {vdd/2-0.08}
+ {tclock+(nwarm+18)*tper-tper/4} {vdd/2-0.08} {tclock+(nwarm+18)*tper-tper/4+1n} {vdd/2+0.08}
+ {tclock+(nwarm+19)*tper-tper/4} {vdd/2+0.08} {tclock+(nwarm+19)*tper-tper/4+1n} {vdd/2-0.32}
+ {tclock+(nwarm+20)*tper-tper/4} {vdd/2-0.32} {tclock+(nwarm+20)*tper-tper/4+1n} {vdd/2-0.20}
+ {tclock+(nwarm+22)*tper-tper/4} {vdd/2-0.20} {tclock+(nwarm+22)*tper-tper/4+1n} {vdd/2+0.172}
+ {tclock+(nwarm+23)*tper-tper/4} {vdd/2+0.172} {tclock+(nwarm+23)*tper-tper/4+1n} {vdd/2+0.08}
+ {tclock+(nwarm+24)*tper-tper/4} {vdd/2+0.08} {tclock+(nwarm+24)*tper-tper/4+1n} {vdd/2-0.08}
+ {tclock+(nwarm+25)*tper-tper/4} {vdd/2-0.08} {tclock+(nwarm+25)*tper-tper/4+1n} {vdd/2+0.32})
rinp   inps   inp    100
vinn   inns   0      pwl(0 0 {tramp} {vdd/2+0.40}
+ {tclock+(nwarm+0)*tper-tper/4} {vdd/2+0.40} {tclock+(nwarm+0)*tper-tper/4+1n} {vdd/2+0.10}
+ {tclock+(nwarm+1)*tper-tper/4} {vdd/2+0.10} {tclock+(nwarm+1)*tper-tper/4+1n} {vdd/2+0.20}
+ {tclock+(nwarm+2)*tper-tper/4} {vdd/2+0.20} {tclock+(nwarm+2)*tper-tper/4+1n} {vdd/2-0.20}
+ {tclock+(nwarm+3)*tper-tper/4} {vdd/2-0.20} {tclock+(nwarm+3)*tper-tper/4+1n} {vdd/2-0.14}
+ {tclock+(nwarm+4)*tper-tper/4} {vdd/2-0.14} {tclock+(nwarm+4)*tper-tper/4+1n} {vdd/2+0.16}
+ {tclock+(nwarm+5)*tper-tper/4} {vdd/2+0.16} {tclock+(nwarm+5)*tper-tper/4+1n} {vdd/2-0.04}
+ {tclock+(nwarm+6)*tper-tper/4} {vdd/2-0.04} {tclock+(nwarm+6)*tper-tper/4+1n} {vdd/2+0.04}
+ {tclock+(nwarm+7)*tper-tper/4} {vdd/2+0.04} {tclock+(nwarm+7)*tper-tper/4+1n} {vdd/2+0.20}
+ {tclock+(nwarm+10)*tper-tper/4} {vdd/2+0.20} {tclock+(nwarm+10)*tper-tper/4+1n} {vdd/2-0.04}
+ {tclock+(nwarm+11)*tper-tper/4} {vdd/2-0.04} {tclock+(nwarm+11)*tper-tper/4+1n} {vdd/2+0.04}
+ {tclock+(nwarm+12)*tper-tper/4} {vdd/2+0.04} {tclock+(nwarm+12)*tper-tper/4+1n} {vdd/2-0.04}
+ {tclock+(nwarm+13)*tper-tper/4} {vdd/2-0.04} {tclock+(nwarm+13)*tper-tper/4+1n} {vdd/2-0.20}
+ {tclock+(nwarm+16)*tper-tper/4} {vdd/2-0.20} {tclock+(nwarm+16)*tper-tper/4+1n} {vdd/2+0.04}
+ {tclock+(nwarm+17)*tper-tper/4} {vdd/2+0.04} {tclock+(nwarm+17)*tper-tper/4+1n} {vdd/2+0.08}
+ {tclock+(nwarm+18)*tper-tper/4} {vdd/2+0.08} {tclock+(nwarm+18)*tper-tper/4+1n} {vdd/2-0.08}
+ {tclock+(nwarm+19)*tper-tper/4} {vdd/2-0.08} {tclock+(nwarm+19)*tper-tper/4+1n} {vdd/2+0.32}
+ {tclock+(nwarm+20)*tper-tper/4} {vdd/2+0.32} {tclock+(nwarm+20)*tper-tper/4+1n} {vdd/2+0.20}
+ {tclock+(nwarm+22)*tper-tper/4} {vdd/2+0.20} {tclock+(nwarm+22)*tper-tper/4+1n} {vdd/2-0.172}
+ {tclock+(nwarm+23)*tper-tper/4} {vdd/2-0.172} {tclock+(nwarm+23)*tper-tper/4+1n} {vdd/2-0.08}
+ {tclock+(nwarm+24)*tper-tper/4} {vdd/2-0.08} {tclock+(nwarm+24)*tper-tper/4+1n} {vdd/2+0.08}
+ {tclock+(nwarm+25)*tper-tper/4} {vdd/2+0.08} {tclock+(nwarm+25)*tper-tper/4+1n} {vdd/2-0.32})
rinn   inns   inn    100

* clock: 0.2 ns edges through 50 Ohm, high through the ramp
vclka  clka   0      pulse({vdd} 0 {tclock} 0.2n 0.2n {tper/2-0.2n} {tper})
vclkb  clks   clka   pwl(0 {-vdd} {tramp} 0)
rclk   clks   clk    50

* first integrator's DAC bit, from the bench, changed during P1
vdbit  dsrc   0      pwl(0 0 {tramp} 0
+ {tclock+(nwarm+1)*tper-tper/4} 0     {tclock+(nwarm+1)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+2)*tper-tper/4} {vdd} {tclock+(nwarm+2)*tper-tper/4+0.2n} 0
+ {tclock+(nwarm+5)*tper-tper/4} 0     {tclock+(nwarm+5)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+6)*tper-tper/4} {vdd} {tclock+(nwarm+6)*tper-tper/4+0.2n} 0
+ {tclock+(nwarm+7)*tper-tper/4} 0     {tclock+(nwarm+7)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+11)*tper-tper/4} {vdd} {tclock+(nwarm+11)*tper-tper/4+0.2n} 0
+ {tclock+(nwarm+12)*tper-tper/4} 0     {tclock+(nwarm+12)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+13)*tper-tper/4} {vdd} {tclock+(nwarm+13)*tper-tper/4+0.2n} 0
+ {tclock+(nwarm+17)*tper-tper/4} 0     {tclock+(nwarm+17)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+18)*tper-tper/4} {vdd} {tclock+(nwarm+18)*tper-tper/4+0.2n} 0
+ {tclock+(nwarm+19)*tper-tper/4} 0     {tclock+(nwarm+19)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+23)*tper-tper/4} {vdd} {tclock+(nwarm+23)*tper-tper/4+0.2n} 0
+ {tclock+(nwarm+24)*tper-tper/4} 0     {tclock+(nwarm+24)*tper-tper/4+0.2n} {vdd}
+ {tclock+(nwarm+25)*tper-tper/4} {vdd} {tclock+(nwarm+25)*tper-tper/4+0.2n} 0)
rdbit  dsrc   d1     100
xdinv  vdd 0 d1 d1b inv

* blocks
xbias  vdd 0 ibias vbn vbp vcasn vcasp vtp vbcm bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe clkgen
xdac1  vdd 0 d1 d1b p2d p2db rp1 rp1b rn1 rn1b dacdrv
xint1  vdd 0 inp inn refp refn vcm vtp outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp1 rp1b rn1 rn1b vbcm vbn vbp vcasn vcasp int1

* next stage: int2 samples x1 in P1, with its own comparator and DAC
xint2  vdd 0 outp outn refp refn vcm vtp x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db
+ rp2 rp2b rn2 rn2b vbcm vbn vbp vcasn vcasp int2
xcomp  vdd 0 x2p x2n strobe d2 d2b comp
xdac2  vdd 0 d2 d2b p2d p2db rp2 rp2b rn2 rn2b dacdrv

* wire loads, as in sdm
cwx1p  outp   0      30f
cwx1n  outn   0      30f
cwx2p  x2p    0      20f
cwx2n  x2n    0      20f
cwvtp  vtp    0      40f

.options reltol=1e-4 method=gear
.tran 0.1n {tstop} {tsave} 0.1n uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
let x1 = v(outp) - v(outn)
let x2 = v(x2p) - v(x2n)
wrdata steps.txt v(vdd) v(p1) v(p2) v(p2d) x1 x2
.endc

.end
