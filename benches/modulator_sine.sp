modulator_sine: whole modulator, sine input, integrator outputs for the loop fit
* ------------------------------------------------------------------------------
* modulator_sine.sp
* Whole modulator from a supply ramp, sine input, loop states
* ------------------------------------------------------------------------------

.include ../cells/modulator.spice
.include ../cells/int1.spice

* cycles counts the CLK cycles recorded after the first, as in modulator_dc.sp. The
* tone lies on bin tone_bin of a 4096-cycle record (812.5 Hz with bin 13), so no
* input sample repeats within the run.
.param cycles=900 level_dbfs=-3 tone_bin=13

* ---------------------------------------------------------------- timing
* Supply ramp, clock start and EN release as in modulator_dc.inc
.param vcm=0.5 vrefp=0.8 vrefn=0.2 tclk=3.90625u
.param tramp=5u tclk0=6u
.param ten={tclk0 + 3.25*tclk}
.param tsine={tclk0 + 4*tclk}
.param amplitude={0.3*pow(10, level_dbfs/20)}
.param fin={tone_bin/(4096*tclk)}
.param tstop={tclk0+(5+cycles)*tclk}

* ---------------------------------------------------------------- supply
vsup  vsup   0     pwl(0 0 {tramp} {vdd})
vmeas vsup   vddm  0

* ---------------------------------------------------------------- references and bias
vcmx  vcmx   0     pwl(0 0 {tramp} {vcm})
vrpx  vrpx   0     pwl(0 0 {tramp} {vrefp})
vrnx  vrnx   0     pwl(0 0 {tramp} {vrefn})
rcm   vcmx   vcm   100
rrp   vrpx   vrefp 100
rrn   vrnx   vrefn 100
ibias vddm   ibias pwl(0 0 {tramp} 1u)
ribs  vddm   ibias 20meg

* ---------------------------------------------------------------- input
* The tone starts from zero at the first P1 after EN, on top of the ramped common mode.
vinpc inpc   0     pwl(0 0 {tramp} {vcm})
vinnc innc   0     pwl(0 0 {tramp} {vcm})
vinp  inpx   inpc  sin(0 {amplitude} {fin} {tsine})
vinn  innx   innc  sin(0 {-amplitude} {fin} {tsine})
rinp  inpx   inp   1k
rinn  innx   inn   1k

* ---------------------------------------------------------------- clock and enable
vclk  clkx   0     pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
rclk  clkx   clk   200
ven   enx    0     pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren   enx    en    200

* ---------------------------------------------------------------- time-point grid
.param tgrid0={tclk0} tfall={tclk/2} tper={tclk}
.include step_grid.inc

* ---------------------------------------------------------------- device under test
xmod  vddm 0 inp inn vrefp vrefn vcm ibias clk en dout  modulator
cout  dout   0     50f

* ---------------------------------------------------------------- record
.save v(en) v(dout) v(inp) v(inn) v(xmod.p1) v(xmod.p2) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
.tran 5n {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* Step control of modulator_dc.inc, unchanged (design notes, Section 2.15)
option reltol=1e-3 trtol=1
run
rusage traniter tranpoints accept rejected trantime
wrdata loop.txt v(en) v(dout) v(inp) v(inn) v(xmod.p1) v(xmod.p2) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
quit
.endc

.end
