* ------------------------------------------------------------------------------
* comparator_strobe.sp
* Comparator strobed on small random inputs
* ------------------------------------------------------------------------------

.include ../cells/comparator.spice

.param vcm=0.5
.param period=3.90625u
.param span=200u

* ---------------------------------------------------------------- supply
vsup  vdd  0  pwl(0 0 0.5u {vdd})

* ---------------------------------------------------------------- control
* The strobe is high from 0.5016 to 1.0005 of each period, as in the modulator.
ven   en_src   0  pwl(0 0 1u 0 1.001u {vdd})
ren   en_src   en  100
vstb  stb_src  0  pulse(0 {vdd} {0.5016*period} 1n 1n {0.4989*period-1n} {period})
rstb  stb_src  strb  100
xcstb strb 0 cparasitic c=10f

* ---------------------------------------------------------------- inputs
* A new draw, uniform within +-span, arrives 0.1 period into every reset and
* settles through 20 kohm and 300 fF long before the strobe. trrandom takes its
* seed from the seed option, so a run repeats exactly.
vdif  dif  0  dc 0 trrandom(1 {period} {0.1*period} {span} 0)
vcm   cm   0  {vcm}
einp  inp_src  cm  dif 0  0.5
einn  inn_src  cm  dif 0 -0.5
rinp  inp_src  inp  20k
rinn  inn_src  inn  20k
xcinp inp 0 cparasitic c=300f
xcinn inn 0 cparasitic c=300f

* ---------------------------------------------------------------- device under test
xdut  vdd 0 inp inn strb en q qb dout comparator
xcq   q    0 cparasitic c=20f
xcqb  qb   0 cparasitic c=20f
xcdo  dout 0 cparasitic c=50f

* ---------------------------------------------------------------- run and decisions
* The run is left to stop on its own. Q is read 0.9375 of the way through each
* period, where the strobe of that period is high and its input still applies.
* A decision counts as wrong when the input was over 10 uV away from zero, and
* as undecided when Q is between 0.3 and 0.8 V.
.control
set cycles = 2000
let period = 3.90625u
let tstop = ($cycles + 0.99)*period
set tstop = "$&tstop"
save v(q) v(dif)
tran 244.140625n $tstop
rusage all

let last = time[length(time) - 1]
let cycles_done = floor(last/period - 0.5016)
if cycles_done < 0
  let cycles_done = 0
end
echo "cycles_done = $&cycles_done"
echo "stop_time = $&last"

linearize v(q) v(dif)
let index = vector(length(time))
let slot = index - 16*floor(index/16)
let sample = (slot eq 15) and (time gt period)
let high = v(q) gt 0.5
let positive = v(dif) gt 0
let clear = abs(v(dif)) gt 10u
let wrong = sample and clear and (high ne positive)
let held = sample and (v(q) gt 0.3) and (v(q) lt 0.8)
let decisions = mean(sample)*length(sample)
let wrong_decisions = mean(wrong)*length(wrong)
let undecided = mean(held)*length(held)
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong_decisions"
echo "undecided = $&undecided"
quit
.endc

.end
