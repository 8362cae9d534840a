comparator_trip
* ------------------------------------------------------------------------------
* comparator_trip.sp
* Comparator trip point after a high and after a low decision
* ------------------------------------------------------------------------------

.include ../../cells/comparator.spice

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
* The first strobe decides vd1, which sets the previous decision, and the second
* strobe decides the trial vd2.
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
* Q is read 1 us into the second strobe. Each bound is tried first, and a trip
* point outside +-60 mV prints no trip line. Every result is one line
* "trip VD1 VOLTS WIDTH", with the width of the last interval.
.save v(q) v(vdd)
.control
set num_threads=1
foreach first 0.06 -0.06
  set lo = -0.06
  set hi = 0.06

  alterparam vd1 = $first
  alterparam vd2 = $lo
  reset
  tran 5n 6.5u
  let q_lo = v(q)[length(v(q)) - 1]
  let vmid = v(vdd)[length(v(vdd)) - 1] / 2
  set vmid = "$&vmid"
  destroy all
  alterparam vd2 = $hi
  reset
  tran 5n 6.5u
  let q_hi = v(q)[length(v(q)) - 1]
  destroy all
  if q_lo > $vmid
    echo "bound $first: trip point below -60 mV"
  else
    if q_hi < $vmid
      echo "bound $first: trip point above +60 mV"
    else
      repeat 14
        let mid = ($lo + $hi) / 2
        set mid = "$&mid"
        alterparam vd2 = $mid
        reset
        tran 5n 6.5u
        let q_end = v(q)[length(v(q)) - 1]
        if q_end > $vmid
          set hi = $mid
        else
          set lo = $mid
        end
        destroy all
      end
      let trip = ($lo + $hi) / 2
      let width = $hi - $lo
      echo "trip $first $&trip $&width"
    end
  end
end
quit
.endc

.end
