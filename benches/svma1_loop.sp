svma1_loop
* ------------------------------------------------------------------------------
* svma1_loop.sp
* SVMA1 loop gain in its integrator, on state
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice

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
* The integrator's capacitors have no DC path, so kit resistors with RC of 20 us
* are placed across Ci and Cs. The CMFB node gets the DC that its capacitors
* hold, Vcmfb0 + Vocm - VCM, through a 20 MOhm resistor.
xba    vdd    0      ibiasa vbna   vcasna vcaspa bias
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma1

vxp    vgpa   inpa   dc 0   ac 0.5
vxn    vgna   inna   dc 0   ac 0.5  180

xcip   vgna   outpa  cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcin   vgpa   outna  cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcsp   vgpa   vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xcsn   vgna   vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xclp   outpa  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcln   outna  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcwp   vgpa   0      cparasitic    c=20f
xcwn   vgna   0      cparasitic    c=20f

xrip   vgna   qip    qip    rhigh  w=0.5u    l=676u
xrin   vgpa   qin    qin    rhigh  w=0.5u    l=676u
xrsp   vgpa   vcm    vcm    rhigh  w=0.5u    l=3380u
xrsn   vgna   vcm    vcm    rhigh  w=0.5u    l=3380u

ecm    qcm    0      vol='v(xa.xcm.ref) - v(vcm) + (v(outpa) + v(outna)) / 2'

* The resistors across Ci follow the differential output and at most 30 mV of
* its common mode, because a DC path that carries the whole output common mode to
* the virtual grounds also admits a state with every output at VSS.
* The clamp is smooth, since a min/max clamp stalls the operating point at slow_cold.
.func shift(x) {0.03*tanh(x/0.03)}
eqip   qip    0      vol='(v(outpa) - v(outna)) / 2 + v(vcm) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
eqin   qin    0      vol='(v(outna) - v(outpa)) / 2 + v(vcm) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
xrcm   qcm    xa.xcm.cm  qcm    rhigh  w=0.5u    l=6760u

* The common-mode loop is opened at the CMFB node, which only capacitors drive.
vxc    xc0    0      dc 0   ac 0
cxc    xc0    xa.xcm.cm  1

* ---------------------------------------------------------------- copy B: switched reference
* The same load without resistors, reset, off for one half-cycle and on for one.
xbb    vdd    0      ibiasb vbnb   vcasnb vcaspb bias
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma1
von    on0    0      pwl(0 0 2u 0 2.002u {vdd})
ron    on0    onb1   1k
vonb   onb0   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
ronb   onb0   onbb   1k

xcipb  vgnb   outpb  cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcinb  vgpb   outnb  cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcspb  vgpb   vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xcsnb  vgnb   vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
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

* ---------------------------------------------------------------- analyses
.control
op

ac dec 40 1k 1g
let tdm = -(v(vgpa) - v(vgna)) / (v(inpa) - v(inna))
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac ugf_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=ugf_dm
let pm_dm_deg = 180 + ph_dm
let ugf_mhz = ugf_dm / 1e6

alter vxp ac = 0
alter vxn ac = 0
alter vxc ac = 1
ac dec 40 1k 1g
let tcm = -(v(outpa) + v(outna)) / 2 / v(xa.xcm.cm)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=ugf_cm
let pm_cm_deg = 180 + ph_cm
let pm_dm_deg = ac1.pm_dm_deg
let pm_deg = min(pm_dm_deg, pm_cm_deg)

tran 2n 3.95u
meas tran tail_tr find v(xb.tail) at=3.95u
meas tran vgp_tr  find v(vgpb) at=3.95u
meas tran vgn_tr  find v(vgnb) at=3.95u
let tail_op = op1.v(xa.tail)
let vgp_op = op1.v(vgpa)
let vgn_op = op1.v(vgna)
let op_diff_mv = 1000 * max(max(abs(tail_tr - tail_op), abs(vgp_tr - vgp_op)), abs(vgn_tr - vgn_op))

let ugf_mhz = ac1.ugf_mhz
let pm_dm_deg = ac1.pm_dm_deg
let pm_cm_deg = ac2.pm_cm_deg
let pm_deg = ac2.pm_deg
print ugf_mhz pm_dm_deg pm_cm_deg pm_deg op_diff_mv
print tail_op tail_tr vgp_op vgp_tr vgn_op vgn_tr
quit
.endc

.end
