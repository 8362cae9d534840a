* ------------------------------------------------------------------------------
* svma_loop.inc
* Loop-gain bench body shared by both SVMAs
* ------------------------------------------------------------------------------

* The deck places the two amplifier copies xa and xb, copy A's integrator network
* (the integrator's own switches and capacitors, held in the phase in which the
* amplifier is on, between vgpa, vgna, outpa and outna) and each copy's next
* stage as the modulator wires it. It sets wci and wcs (Ci and Cs of copy B's
* network) and lri and lrs (the 20 us resistors of copy A). The post script
* loop.py reads the return ratio from the two injections.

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
* are placed across Ci and Cs of copy A. The CMFB node gets the DC that its capacitors
* hold, Vcmfb0 + Vocm - VCM, through a 20 MOhm resistor.
xba    vdd    0      ibiasa vbna   vcasna vcaspa bias

* Two injections at each gate: the source in series (network side +) and a
* current into the gate node, its own zero-volt source reading it.
vxp    vgpa   inpa   dc 0   ac 0.5
vxn    vgna   inna   dc 0   ac 0.5  180
ixp    0      jxp    dc 0   ac 0    0
ixn    0      jxn    dc 0   ac 0    180
vjp    jxp    inpa   dc 0
vjn    jxn    inna   dc 0

xrip   vgna   qip    qip    rhigh  w=0.5u    l={lri}
xrin   vgpa   qin    qin    rhigh  w=0.5u    l={lri}
xrsp   vgpa   vcmg   vcmg   rhigh  w=0.5u    l={lrs}
xrsn   vgna   vcmg   vcmg   rhigh  w=0.5u    l={lrs}

* The virtual grounds' common mode has no DC path in the integrator. It is set by
* charge, mainly that of the PMOS pair's gate capacitance to its source and bulk,
* whose node rises from about 0.25 to 0.84 V as the amplifier wakes. The resistors
* therefore end on vcmg, which the control block moves by the difference between
* the switched copy's virtual grounds and the first operating point.
vchg   vcmg   vcm    dc 0

ecm    qcm    0      vol='v(xa.xcm.ref) - v(vcm) + (v(outpa) + v(outna)) / 2'

* The resistors across Ci follow the differential output and at most 30 mV of
* its common mode, because a DC path that carries the whole output common mode to
* the virtual grounds also admits a state with every output at VSS.
* The clamp is smooth, since a min/max clamp stalls the operating point at slow_cold.
.func shift(x) {0.03*tanh(x/0.03)}
eqip   qip    0      vol='(v(outpa) - v(outna)) / 2 + v(vcmg) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
eqin   qin    0      vol='(v(outna) - v(outpa)) / 2 + v(vcmg) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
xrcm   qcm    xa.xcm.cm  qcm    rhigh  w=0.5u    l=6760u

* The common-mode loop is opened at the CMFB node, which only capacitors drive.
vxc    xc0    0      dc 0   ac 0
cxc    xc0    xa.xcm.cm  1

* ---------------------------------------------------------------- copy B: switched reference
* The same network without resistors, reset, off for one half-cycle and on for one.
xbb    vdd    0      ibiasb vbnb   vcasnb vcaspb bias
von    on0    0      pwl(0 0 2u 0 2.002u {vdd})
ron    on0    onb1   1k
vonb   onb0   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
ronb   onb0   onbb   1k

xcipb  vgnb   outpb  cap_cmim      w={wci}    l={wci}   mm_ok=1
xcinb  vgpb   outnb  cap_cmim      w={wci}    l={wci}   mm_ok=1
xcspb  vgpb   vcm    cap_cmim      w={wcs}    l={wcs}   mm_ok=1
xcsnb  vgnb   vcm    cap_cmim      w={wcs}    l={wcs}   mm_ok=1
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
.control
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
op
set opplot = $curplot

* Voltage injection, then current injection, into one record
ac dec 40 1k 1g
let vnet = v(vgpa) - v(vgna)
let vgate = v(inpa) - v(inna)
set vplot = $curplot

alter vxp ac = 0
alter vxn ac = 0
alter ixp ac = 0.5
alter ixn ac = 0.5
ac dec 40 1k 1g
let inet = -(i(vxp) - i(vxn))
let iinj = i(vjp) - i(vjn)
let v_net_re = real({$vplot}.vnet)
let v_net_im = imag({$vplot}.vnet)
let v_gate_re = real({$vplot}.vgate)
let v_gate_im = imag({$vplot}.vgate)
let i_net_re = real(inet)
let i_net_im = imag(inet)
let i_inj_re = real(iinj)
let i_inj_im = imag(iinj)
set wr_singlescale
set wr_vecnames
wrdata loop_dm.txt v_net_re v_net_im v_gate_re v_gate_im i_net_re i_net_im i_inj_re i_inj_im

* Common-mode loop, opened at the CMFB node
alter ixp ac = 0
alter ixn ac = 0
alter vxc ac = 1
ac dec 40 1k 1g
let vcmout = (v(outpa) + v(outna)) / 2
let vcmin = v(xa.xcm.cm)
let v_cmout_re = real(vcmout)
let v_cmout_im = imag(vcmout)
let v_cmin_re = real(vcmin)
let v_cmin_im = imag(vcmin)
wrdata loop_cm.txt v_cmout_re v_cmout_im v_cmin_re v_cmin_im

let tail_tr = {$tranplot}.tail_tr
let vgp_tr = {$tranplot}.vgp_tr
let vgn_tr = {$tranplot}.vgn_tr
let charge_mv = {$tranplot}.charge_mv
let tail_op = {$opplot}.v(xa.tail)
let vgp_op = {$opplot}.v(vgpa)
let vgn_op = {$opplot}.v(vgna)
let op_diff_mv = 1000 * max(max(abs(tail_tr - tail_op), abs(vgp_tr - vgp_op)), abs(vgn_tr - vgn_op))
print op_diff_mv charge_mv
print tail_op tail_tr vgp_op vgp_tr vgn_op vgn_tr
quit
.endc
