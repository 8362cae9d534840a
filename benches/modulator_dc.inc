* ------------------------------------------------------------------------------
* modulator_dc.inc
* Sources, device under test and measures of the whole-modulator run
* ------------------------------------------------------------------------------

.param vcm=0.5 vrefp=0.8 vrefn=0.2 tclk=3.90625u
.param tramp=5u tclk0=6u
.param ten={tclk0 + 3.25*tclk}
.param toff={ten + 30.25*tclk} ton2={ten + 34.25*tclk}
.param tmeas0={tclk0 + 4*tclk + 16*tclk} tmeas1={tclk0 + 4*tclk + 80*tclk}
.param tstop={tclk0 + (4 + 81 + 34*en_toggle)*tclk}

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
* A source with a corner every 2 ns for 120 ns after each CLK edge, loaded only by
* its own resistor. Its corners are breakpoints, so the clock events are crossed in
* steps of 2 ns or less while steps of up to 10 ns are allowed elsewhere (design
* notes, Section 2.13).
vgrid grid   0     pwl(0 0 {tclk0} 0 {tclk0+2n} 0 {tclk0+4n} 0 {tclk0+6n} 0 {tclk0+8n} 0 {tclk0+10n} 0 {tclk0+12n} 0
+                        {tclk0+14n} 0 {tclk0+16n} 0 {tclk0+18n} 0 {tclk0+20n} 0 {tclk0+22n} 0 {tclk0+24n} 0 {tclk0+26n} 0 {tclk0+28n} 0
+                        {tclk0+30n} 0 {tclk0+32n} 0 {tclk0+34n} 0 {tclk0+36n} 0 {tclk0+38n} 0 {tclk0+40n} 0 {tclk0+42n} 0 {tclk0+44n} 0
+                        {tclk0+46n} 0 {tclk0+48n} 0 {tclk0+50n} 0 {tclk0+52n} 0 {tclk0+54n} 0 {tclk0+56n} 0 {tclk0+58n} 0 {tclk0+60n} 0
+                        {tclk0+62n} 0 {tclk0+64n} 0 {tclk0+66n} 0 {tclk0+68n} 0 {tclk0+70n} 0 {tclk0+72n} 0 {tclk0+74n} 0 {tclk0+76n} 0
+                        {tclk0+78n} 0 {tclk0+80n} 0 {tclk0+82n} 0 {tclk0+84n} 0 {tclk0+86n} 0 {tclk0+88n} 0 {tclk0+90n} 0 {tclk0+92n} 0
+                        {tclk0+94n} 0 {tclk0+96n} 0 {tclk0+98n} 0 {tclk0+100n} 0 {tclk0+102n} 0 {tclk0+104n} 0 {tclk0+106n} 0 {tclk0+108n} 0
+                        {tclk0+110n} 0 {tclk0+112n} 0 {tclk0+114n} 0 {tclk0+116n} 0 {tclk0+118n} 0 {tclk0+120n} 0 {tclk0+tclk/2} 0 r={tclk0})
rgrid grid   0     1k

* ---------------------------------------------------------------- device under test
xmod  vddm 0 inp inn vrefp vrefn vcm ibias clk en dout  modulator
cout  dout   0     50f

* ---------------------------------------------------------------- measures
.save v(clk) v(dout) v(en) i(vmeas)
.tran 5n {tstop} 0 10n
.meas tran idd avg i(vmeas) from={tmeas0 + 34*en_toggle*tclk} to={tmeas1 + 34*en_toggle*tclk}
.meas tran idd_ua param='idd*1e6'

.control
* Times to 15 digits, since the steps at logic edges are finer than the default resolves.
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata dout.txt v(clk) v(dout) v(en)
quit
.endc

