* comp_trip  comparator thresholds on a slow triangle: offset and hysteresis
.include ../ip/inv.spice
.include ../ip/nand2.spice
.include ../ip/comp.spice
.include ../ip/dacdrv.spice

* 200 strobes up from -10 mV to +10 mV and 200 down: 0.1 mV a cycle
.param tper=195.3125n span=10m cycles=200

vdd   vdd   0     {vdd}

* strobe and P2D as in the comparator bench
vstb  stbsrc 0    pulse({vdd} 0 12n 0.2n 0.2n 93n {tper})
xstb  vdd 0 stbsrc strobe inv wn=2 wp=6
vp2d  p2dsrc 0    pulse({vdd} 0 108n 0.2n 0.2n 97n {tper})
xp2d  vdd 0 p2dsrc p2d  inv wn=1 wp=3
xp2db vdd 0 p2d    p2db inv wn=1 wp=3

* differential triangle about VDD/2 through 2 kOhm and 0.2 pF per side
vinp  inpsrc 0    pwl(0 {vdd/2-span/2} {cycles*tper} {vdd/2+span/2} {2*cycles*tper} {vdd/2-span/2})
vinn  innsrc 0    pwl(0 {vdd/2+span/2} {cycles*tper} {vdd/2-span/2} {2*cycles*tper} {vdd/2+span/2})
rinp  inpsrc inp  2k
rinn  innsrc inn  2k
cinp  inp   0     0.2p
cinn  inn   0     0.2p

xcomp vdd 0 inp inn strobe d db comp
.ic v(d)=0 v(db)={vdd}

* the DAC driver and the output buffer load D and DB as in sdm
xdac  vdd 0 d db p2d p2db rp rpb rn rnb dacdrv
crp   rp    0     0.2p
crpb  rpb   0     0.2p
crn   rn    0     0.2p
crnb  rnb   0     0.2p
xbuf  vdd 0 d dbuf inv wn=0.65 wp=1.3

.control
save v(vdd) v(strobe) v(d) v(inp) v(inn)
tran 1n 78.2u uic
set wr_singlescale
set wr_vecnames
* on a 1 ns grid: the raw record can repeat a time point at a breakpoint
linearize v(vdd) v(strobe) v(d) v(inp) v(inn)
wrdata trip.txt v(vdd) v(strobe) v(d) v(inp) v(inn)
.endc

.end
