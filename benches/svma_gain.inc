* ------------------------------------------------------------------------------
* svma_gain.inc
* Open-loop DC gain bench body shared by both SVMAs
* ------------------------------------------------------------------------------

* The deck sets wci and wcs (Ci and Cs), lri and lrs (their 20 us resistors),
* vset_max (the largest level across the left plates of Cs) and places the two
* amplifier copies xa and xb.

* ---------------------------------------------------------------- supplies
vsup   vdd    0      {vdd}
vcm0   vcm0   0      0.5
rcm    vcm0   vcm    100
* One IBIAS a copy, since a shared one would give each bias block half of it.
ibiasa vdd    ibiasa 1u
rbiasa vdd    ibiasa 100meg
ibiasb vdd    ibiasb 1u
rbiasb vdd    ibiasb 100meg
vhi    hi0    0      {vdd}
rhi    hi0    hi     1k
rlo    lo     0      1k

* ---------------------------------------------------------------- copy A: small signal
* Integrator load with kit resistors (RC of 20 us) across Ci and Cs. The left
* plates of Cs carry a differential level that sets the output, lri/lrs volts per
* volt.
xba    vdd    0      ibiasa vbna   vcasna vcaspa bias

vxp    vgpa   inpa   dc 0   ac 0.5
vxn    vgna   inna   dc 0   ac 0.5  180

vset   setp   setn   0
rsetp  setp   vcmg   1k
rsetn  setn   vcmg   1k

xcip   vgna   outpa  cap_cmim      w={wci}   l={wci}  mm_ok=1
xcin   vgpa   outna  cap_cmim      w={wci}   l={wci}  mm_ok=1
xcsp   vgpa   setp   cap_cmim      w={wcs}   l={wcs}  mm_ok=1
xcsn   vgna   setn   cap_cmim      w={wcs}   l={wcs}  mm_ok=1
xclp   outpa  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcln   outna  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcwp   vgpa   0      cparasitic    c=20f
xcwn   vgna   0      cparasitic    c=20f

* The resistors across Ci follow the differential output and at most 30 mV of
* its common mode, because a DC path that carries the whole output common mode to
* the virtual grounds also admits a state with every output at VSS. They sense the
* outputs without loading them.
* The clamp is smooth, since a min/max clamp stalls the operating point at slow_cold.
.func shift(x) {0.03*tanh(x/0.03)}
eqip   qip    0      vol='(v(outpa) - v(outna)) / 2 + v(vcmg) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
eqin   qin    0      vol='(v(outna) - v(outpa)) / 2 + v(vcmg) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
xrip   vgna   qip    qip    rhigh  w=0.5u    l={lri}
xrin   vgpa   qin    qin    rhigh  w=0.5u    l={lri}
xrsp   vgpa   setp   setp   rhigh  w=0.5u    l={lrs}
xrsn   vgna   setn   setn   rhigh  w=0.5u    l={lrs}

* The virtual grounds' common mode has no DC path in the integrator. It is set by
* charge, mainly that of the PMOS pair's gate capacitance to its source and bulk,
* whose node rises from about 0.25 to 0.84 V as the amplifier wakes. The resistors
* therefore end on vcmg, which the control block moves by the difference between
* the switched copy's virtual grounds and the first operating point.
vchg   vcmg   vcm    dc 0

* The CMFB node gets the DC that its capacitors hold, Vcmfb0 + Vocm - VCM.
ecm    qcm    0      vol='v(xa.xcm.ref) - v(vcm) + (v(outpa) + v(outna)) / 2'
xrcm   qcm    xa.xcm.cm  qcm    rhigh  w=0.5u    l=6760u

* ---------------------------------------------------------------- copy B: switched reference
* The same load without resistors, reset, off for one half-cycle and on for one.
xbb    vdd    0      ibiasb vbnb   vcasnb vcaspb bias
von    on0    0      pwl(0 0 2u 0 2.002u {vdd})
ron    on0    onb1   1k
vonb   onb0   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
ronb   onb0   onbb   1k

xcipb  vgnb   outpb  cap_cmim      w={wci}   l={wci}  mm_ok=1
xcinb  vgpb   outnb  cap_cmim      w={wci}   l={wci}  mm_ok=1
xcspb  vgpb   vcm    cap_cmim      w={wcs}   l={wcs}  mm_ok=1
xcsnb  vgnb   vcm    cap_cmim      w={wcs}   l={wcs}  mm_ok=1
xclpb  outpb  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xclnb  outnb  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcwpb  vgpb   0      cparasitic    c=20f
xcwnb  vgnb   0      cparasitic    c=20f

* Reset of the virtual grounds during the first microsecond, as in the integrator
vrst   rst0   0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
rrst   rst0   rst    1k
vrstb  rstb0  0      pwl(0 0 1u 0 1.002u {vdd})
rrstb  rstb0  rstb   1k
xmrnp  vgpb   rst    vcm    0      sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpp  vgpb   rstb   vcm    vdd    sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmrnn  vgnb   rst    vcm    0      sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpn  vgnb   rstb   vcm    vdd    sg13_lv_pmos  w=1u     l=0.13u  ng=1

* ---------------------------------------------------------------- initial guess
.nodeset v(outpa)=0.5 v(outna)=0.5 v(vgpa)=0.5 v(vgna)=0.5
.nodeset v(xa.xcm.cm)=0.65 v(xa.tail)=0.3 v(xa.tp)=0.95 v(xa.tn)=0.15
* The mirror gates too: with the wider mirrors the first operating point of SVMA2
* at slow_cold otherwise settles with both outputs near a rail.
.nodeset v(xa.gpp)=0.5 v(xa.gpn)=0.5 v(xa.gnp)=0.45 v(xa.gnn)=0.45

* ---------------------------------------------------------------- analyses
* The left plates are stepped over 13 levels from -vset_max to +vset_max and the
* gain is read at 10 Hz, where the capacitors are open. Each level prints one
* line "curve VOD GAIN".
.csparam vset_max={vset_max}
.control
set num_threads=1
op
let vg_first = (v(vgpa) + v(vgna)) / 2
set firstplot = $curplot
tran 2n 3.95u
meas tran tail_tr find v(xb.tail) at=3.95u
meas tran vgp_tr  find v(vgpb) at=3.95u
meas tran vgn_tr  find v(vgnb) at=3.95u
let charge_mv = 1000 * ((vgp_tr + vgn_tr) / 2 - {$firstplot}.vg_first)
set tranplot = $curplot
alter vchg dc = $&charge_mv * 1e-3

setplot const
let gain_min = 1e12
let vod_min = 1
let vod_max = -1
let level_index = 0
while level_index < 13
  let level = vset_max * (level_index - 6) / 6
  alter vset dc = $&level
  op
  let vod = v(outpa) - v(outna)
  set opplot = $curplot
  ac lin 1 10 10
  let gain = mag((v(outpa) - v(outna)) / (v(inpa) - v(inna)))
  set acplot = $curplot
  setplot const
  let gain_min = min(gain_min, {$acplot}.gain)
  let vod_min = min(vod_min, {$opplot}.vod)
  let vod_max = max(vod_max, {$opplot}.vod)
  let vod_point = {$opplot}.vod
  let gain_point = {$acplot}.gain
  echo "curve $&vod_point $&gain_point"
  let level_index = level_index + 1
end
let gain_min_db = db(gain_min)

alter vset dc = 0
op
let tail_op = v(xa.tail)
let vgp_op = v(vgpa)
let vgn_op = v(vgna)
let tail_tr = {$tranplot}.tail_tr
let vgp_tr = {$tranplot}.vgp_tr
let vgn_tr = {$tranplot}.vgn_tr
let charge_mv = {$tranplot}.charge_mv
let op_diff_mv = 1000 * max(max(abs(tail_tr - tail_op), abs(vgp_tr - vgp_op)), abs(vgn_tr - vgn_op))
let gain_min_db = const.gain_min_db
let vod_min = const.vod_min
let vod_max = const.vod_max
echo "gain_min_db = $&gain_min_db"
echo "vod_min = $&vod_min"
echo "vod_max = $&vod_max"
echo "op_diff_mv = $&op_diff_mv"
echo "charge_mv = $&charge_mv"
quit
.endc
