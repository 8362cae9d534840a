comparator_offset
* ------------------------------------------------------------------------------
* comparator_offset.sp
* Comparator trip point by bisection, and decision time
* ------------------------------------------------------------------------------

.include ../cells/comparator.spice

.param vcm=0.5
.param vd1=0 vd2=0

* ---------------------------------------------------------------- supply
vsup  vdd  0  pwl(0 0 0.5u {vdd})

* ---------------------------------------------------------------- control
* EN is held low for 1 us so that the SR latch is preset before the first strobe.
ven   en_src   0  pwl(0 0 1u 0 1.002u {vdd})
ren   en_src   en  1k
vstb  stb_src  0  pulse(0 {vdd} 1.5u 2n 2n 1.9u 3.90625u)
rstb  stb_src  strb  1k
xcstb strb 0 cparasitic c=10f

* ---------------------------------------------------------------- inputs
* The differential input steps from vd1 to vd2 between the first and second strobe.
vinp  inp_src  0  pwl(0 {vcm+vd1/2} 3.5u {vcm+vd1/2} 3.6u {vcm+vd2/2})
vinn  inn_src  0  pwl(0 {vcm-vd1/2} 3.5u {vcm-vd1/2} 3.6u {vcm-vd2/2})
rinp  inp_src  inp  10k
rinn  inn_src  inn  10k
xcinp inp 0 cap_cmim w=32.66u l=32.66u mm_ok=0
xcinn inn 0 cap_cmim w=32.66u l=32.66u mm_ok=0

* ---------------------------------------------------------------- device under test
xdut  vdd 0 inp inn strb en q qb dout comparator
xcq   q    0 cparasitic c=20f
xcqb  qb   0 cparasitic c=20f
xcdo  dout 0 cparasitic c=50f

* ---------------------------------------------------------------- bisection
* Each trial is one strobe from a fresh supply ramp. Q above mid-supply 1 us into
* the strobe means the input won, so the trip point lies below the trial.
.control
set lo = -0.06
set hi = 0.06

alterparam vd1 = $lo
alterparam vd2 = $lo
reset
tran 5n 2.5u
let q_end = v(q)[length(v(q)) - 1]
let vmid = v(vdd)[length(v(vdd)) - 1]/2
set vmid = "$&vmid"
if q_end > $vmid
  echo "trip point below -60 mV, no offset reported"
  quit
end
alterparam vd1 = $hi
alterparam vd2 = $hi
reset
tran 5n 2.5u
let q_end = v(q)[length(v(q)) - 1]
if q_end < $vmid
  echo "trip point above +60 mV, no offset reported"
  quit
end

repeat 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vd1 = $mid
  alterparam vd2 = $mid
  reset
  tran 5n 2.5u
  let q_end = v(q)[length(v(q)) - 1]
  if q_end > $vmid
    set hi = $mid
  else
    set lo = $mid
  end
end
let trip = ($lo + $hi)/2
let offset_mv = 1000*trip
echo "offset_mv = $&offset_mv"

* ---------------------------------------------------------------- decision time and current
* 1 mV below the trip point Q falls at the first strobe, 1 mV above it rises at the second,
* so the two cycles that the current is averaged over hold one edge of each kind.
let below = trip - 1m
let above = trip + 1m
set below = "$&below"
set above = "$&above"
alterparam vd1 = $below
alterparam vd2 = $above
reset
tran 1n 9.3u
meas tran t_strobe1 when v(strb)=$vmid rise=1
meas tran t_fall when v(q)=$vmid fall=1
meas tran t_strobe2 when v(strb)=$vmid rise=2
meas tran t_rise when v(q)=$vmid rise=1 td=4u
let fall_ns = 1e9*(t_fall - t_strobe1)
let rise_ns = 1e9*(t_rise - t_strobe2)
let decision_ns = fall_ns
if rise_ns > fall_ns
  let decision_ns = rise_ns
end
echo "decision_ns = $&decision_ns"
meas tran i_avg avg i(vsup) from=1.4u to=9.2125u
let idd_ua = -1e6*i_avg
echo "idd_ua = $&idd_ua"
quit
.endc

.end
