clkgen
* ------------------------------------------------------------------------------
* clkgen.sp
* Clock generator phases, strobe mask and supply current
* ------------------------------------------------------------------------------

.include ../cells/clkgen.spice

* ---------------------------------------------------------------- supply
* No series resistor on the supply. With one, gear integration stops at a logic
* edge with 'timestep too small' on the supply node.
vsup  vdd  0  pwl(0 0 1u {vdd})

* ---------------------------------------------------------------- clock and enable
* EN rises while CLK is low and falls again during the sixth P1.
vclk  clk_src  0  pulse(0 {vdd} 0 5n 5n 1.94625u 3.90625u)
rclk  clk_src  clk  1k
ven   en_src   0  pwl(0 0 6u 0 6.005u {vdd} 28.3u {vdd} 28.305u 0)
ren   en_src   en  1k

* ---------------------------------------------------------------- time-point grid
* Short steps only around the CLK edges from the second rising edge on, long ones
* between, as in the whole-modulator deck (design notes, Section 2.15).
.param tgrid0=3.90625u tfall=1.95125u tper=3.90625u
.include step_grid.inc

* ---------------------------------------------------------------- device under test
xdut  vdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db strb rst rstb clkgen

* ---------------------------------------------------------------- loads
xl1   p1   0 cparasitic c=150f
xl2   p1b  0 cparasitic c=150f
xl3   p2   0 cparasitic c=150f
xl4   p2b  0 cparasitic c=150f
xl5   p1d  0 cparasitic c=250f
xl6   p1db 0 cparasitic c=250f
xl7   p2d  0 cparasitic c=250f
xl8   p2db 0 cparasitic c=250f
xl9   strb 0 cparasitic c=30f
xl10  rst  0 cparasitic c=60f
xl11  rstb 0 cparasitic c=60f

* ---------------------------------------------------------------- measures
* Edges are counted from EN, so P1 rise 1 is the first P1. The timing figures come
* from the third cycle, the current from cycles three to five.
.control
save v(vdd) v(en) v(p1) v(p1b) v(p1d) v(p2) v(p2d) v(strb) v(rst) i(vsup)
* The whole-modulator deck's reltol, over the configuration's options, with
* trtol=3 and a 10 ns limit. With a 100 ns limit the bench stopped with 'timestep
* too small' in 4 of 72 runs over the corners, supplies and temperatures: three in
* the supply's 1 us ramp and one 1.5 ns into EN's rise, which lies outside the
* grid. With 10 ns all 72 completed, at 6,054 to 6,353 time points a run; with
* 10 ns and trtol=1, two stopped, 2.3 ns into EN's rise and 1.5 ns into its fall
* (design notes, Section 2.16).
option reltol=1e-3 trtol=3
tran 5n 29.5u 0 10n
rusage traniter tranpoints accept rejected trantime
let vmid = v(vdd)[length(v(vdd)) - 1]/2
set vmid = "$&vmid"

meas tran t_en when v(en)=$vmid rise=1
meas tran t_p1r1 when v(p1)=$vmid rise=1
meas tran t_p1f1 when v(p1)=$vmid fall=1
meas tran t_p1r2 when v(p1)=$vmid rise=2
meas tran t_p1r3 when v(p1)=$vmid rise=3
meas tran t_p1f3 when v(p1)=$vmid fall=3
meas tran t_p1r4 when v(p1)=$vmid rise=4
meas tran t_p1r6 when v(p1)=$vmid rise=6
set t2 = "$&t_p1f3"
meas tran t_p1df3 when v(p1d)=$vmid fall=1 td=$t2
meas tran t_p2r3 when v(p2)=$vmid rise=1 td=$t2
meas tran t_p2dr3 when v(p2d)=$vmid rise=1 td=$t2
meas tran t_sr2 when v(strb)=$vmid rise=1 td=$t2
set t3 = "$&t_p2r3"
meas tran t_p2f3 when v(p2)=$vmid fall=1 td=$t3
meas tran t_p2df3 when v(p2d)=$vmid fall=1 td=$t3
meas tran t_sf2 when v(strb)=$vmid fall=1 td=$t3

let gap_p1_p2_ns = 1e9*(t_p2r3 - t_p1f3)
let gap_p2_p1_ns = 1e9*(t_p1r4 - t_p2f3)
let delay_p1d_ns = 1e9*(t_p1df3 - t_p1f3)
let delay_p2d_ns = 1e9*(t_p2df3 - t_p2f3)
let gap_p1d_p2_ns = 1e9*(t_p2r3 - t_p1df3)
let gap_p2d_p1_ns = 1e9*(t_p1r4 - t_p2df3)
let p2_high_us = 1e6*(t_p2f3 - t_p2r3)
let p2d_high_us = 1e6*(t_p2df3 - t_p2dr3)
let first_p1_us = 1e6*(t_p1f1 - t_p1r1)
let strb_delay_ns = 1e9*(t_sr2 - t_p1f3)
let strb_lead_ns = 1e9*(t_p1r4 - t_sf2)

* Count every STRB edge through a tenth of the supply between EN and the second P1,
* so a runt counts as a strobe too.
let low = 0.2*vmid
let above = v(strb) gt low
let n = length(above)
let edges = above[1,n-1] - above[0,n-2]
let inside = (time[1,n-1] gt t_en)*(time[1,n-1] lt t_p1r2)
let strobes_first_cycle = mean((edges gt 0.5)*inside)*(n - 1)

set from = "$&t_p1r3"
set to = "$&t_p1r6"
meas tran i_avg avg i(vsup) from=$from to=$to
let idd_ua = -1e6*i_avg

* EN low must clear every phase and the strobe and assert RST within 1 us.
meas tran p1_off find v(p1) at=29.3u
meas tran p2_off find v(p2) at=29.3u
meas tran p1d_off find v(p1d) at=29.3u
meas tran p2d_off find v(p2d) at=29.3u
meas tran strb_off find v(strb) at=29.3u
meas tran rst_on find v(rst) at=29.3u
let off_max_v = p1_off
if p2_off > off_max_v
  let off_max_v = p2_off
end
if p1d_off > off_max_v
  let off_max_v = p1d_off
end
if p2d_off > off_max_v
  let off_max_v = p2d_off
end
if strb_off > off_max_v
  let off_max_v = strb_off
end

echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "delay_p1d_ns = $&delay_p1d_ns"
echo "delay_p2d_ns = $&delay_p2d_ns"
echo "gap_p1d_p2_ns = $&gap_p1d_p2_ns"
echo "gap_p2d_p1_ns = $&gap_p2d_p1_ns"
echo "p2_high_us = $&p2_high_us"
echo "p2d_high_us = $&p2d_high_us"
echo "first_p1_us = $&first_p1_us"
echo "strb_delay_ns = $&strb_delay_ns"
echo "strb_lead_ns = $&strb_lead_ns"
echo "strobes_first_cycle = $&strobes_first_cycle"
echo "idd_ua = $&idd_ua"
echo "off_max_v = $&off_max_v"
echo "rst_on_v = $&rst_on"
quit
.endc

.end
