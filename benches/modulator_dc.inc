* ------------------------------------------------------------------------------
* modulator_dc.inc
* Sources, device under test and measures of the whole-modulator run
* ------------------------------------------------------------------------------

.param vcm=0.5 vrefp=0.8 vrefn=0.2 tclk=3.90625u
.param tramp=5u tclk0=6u
.param ten={tclk0 + 3.25*tclk}
.param toff={ten + 30.25*tclk} ton2={ten + 34.25*tclk}
.param tmeas0={tclk0 + 4*tclk + 16*tclk} tmeas1={tclk0 + 4*tclk + 80*tclk}
* tstop is written without spaces, so that the sign-off command, which reads a
* parameter line up to its first space, sees that the deck uses cycles.
.param tstop={tclk0+(5+cycles+34*en_toggle)*tclk}

* ---------------------------------------------------------------- supply
* No series resistor on the supply. With one, gear integration stops at a logic
* edge with 'timestep too small' on the supply node.
vsup  vsup   0     pwl(0 0 {tramp} {vdd})
vmeas vsup   vddm  0

* ---------------------------------------------------------------- references and bias
vcmx  vcmx   0     pwl(0 0 {tramp} {vcm})
vrpx  vrpx   0     pwl(0 0 {tramp} {vrefp})
vrnx  vrnx   0     pwl(0 0 {tramp} {vrefn})
rcm   vcmx   vcm   100
rrp   vrpx   vrefp 100
rrn   vrnx   vrefn 100
* IBIAS is drawn from the measured supply, so it counts in the supply current.
ibias vddm   ibias pwl(0 0 {tramp} 1u)
ribs  vddm   ibias 20meg

* ---------------------------------------------------------------- input
vinp  inpx   0     pwl(0 0 {tramp} {vcm + 0.3*vin_fs})
vinn  innx   0     pwl(0 0 {tramp} {vcm - 0.3*vin_fs})
rinp  inpx   inp   1k
rinn  innx   inn   1k

* ---------------------------------------------------------------- clock and enable
* The clock starts once the supply has settled; EN rises between clock edges.
* With en_toggle = 1, EN falls after 30 cycles and rises again 4 cycles later.
vclk  clkx   0     pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
rclk  clkx   clk   200
ven   enx    0     pwl(0 0 {ten} 0 {ten+2n} {vdd} {toff} {vdd} {toff+2n*en_toggle+2n} {vdd*(1-en_toggle)}
+                      {ton2} {vdd*(1-en_toggle)} {ton2+2n} {vdd})
ren   enx    en    200

* ---------------------------------------------------------------- time-point grid
* Short steps only around the CLK edges, long ones between (design notes, Section 2.15).
.param tgrid0={tclk0} tfall={tclk/2} tper={tclk}
.include step_grid.inc

* ---------------------------------------------------------------- device under test
xmod  vddm 0 inp inn vrefp vrefn vcm ibias clk en dout  modulator
cout  dout   0     50f

* ---------------------------------------------------------------- measures
.save v(clk) v(dout) v(en) i(vmeas) v(xmod.strb) v(xmod.p1) v(xmod.sump) v(xmod.sumn)
.tran 5n {tstop} 0 100n
.meas tran idd avg i(vmeas) from={tmeas0 + 34*en_toggle*tclk} to={tmeas1 + 34*en_toggle*tclk}
.meas tran idd_ua param='idd*1e6'

.control
* Times to 15 digits, since the steps at logic edges are finer than the default resolves.
set wr_singlescale
set wr_vecnames
set numdgt=15
* Step control of this deck, over the configuration's options (design notes,
* Section 2.15): the grid places the time points at the events; trtol=1, since
* with trtol=3 one mismatch sample parted from the tight run at a decision 5.7 mV
* from zero.
option reltol=1e-3 trtol=1
run
rusage traniter tranpoints accept rejected trantime
wrdata dout.txt v(clk) v(dout) v(en) v(xmod.strb) v(xmod.p1) v(xmod.sump) v(xmod.sumn)
quit
.endc

