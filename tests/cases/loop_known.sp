loop_known
* ------------------------------------------------------------------------------
* loop_known.sp
* Linear loop of known return ratio, probed as the SVMA loop benches probe theirs
* ------------------------------------------------------------------------------

* Each half: a two-stage transconductor from the gate (inpa, inna) to the output,
* Ci from the output back to the network node (vgpa, vgna), Cs from it to ground,
* and a gate capacitance of 3 pF, large against Ci and Cs as in SVMA1. The return
* ratio at the gate is
*   T = gm1 Z1 gm2 / Yout * Ci / (Ci + Cs + Cg),
*   Z1 = R1 / (1 + s R1 C1),  Yout = 1/R + s CL + s Ci (Cs + Cg) / (Ci + Cs + Cg).
* The common-mode record is a two-pole loop with a buffer between its poles,
*   -v(cmout) / v(cmin) = gmc Rc / (1 + s Rc Cc) / (1 + s Rd Cd).
.param cg=3p cs=2p ci=10p cl=2p rout=1g gm1=100u r1=10k c1=8p gm2=50u
.param gmc=100u rc=100k cc=1.59p rd=10k cd=0.796p

* ---------------------------------------------------------------- probes
vxp    vgpa   inpa   dc 0   ac 0.5
vxn    vgna   inna   dc 0   ac 0.5  180
ixp    0      jxp    dc 0   ac 0    0
ixn    0      jxn    dc 0   ac 0    180
vjp    jxp    inpa   dc 0
vjn    jxn    inna   dc 0

* ---------------------------------------------------------------- halves
cgp    inpa   0      {cg}
g1p    0      mp     inpa   0      {gm1}
r1p    mp     0      {r1}
c1p    mp     0      {c1}
g2p    outpa  0      mp     0      {gm2}
rop    outpa  0      {rout}
clp    outpa  0      {cl}
cip    outpa  vgpa   {ci}
csp    vgpa   0      {cs}

cgn    inna   0      {cg}
g1n    0      mn     inna   0      {gm1}
r1n    mn     0      {r1}
c1n    mn     0      {c1}
g2n    outna  0      mn     0      {gm2}
ron    outna  0      {rout}
cln    outna  0      {cl}
cin    outna  vgna   {ci}
csn    vgna   0      {cs}

* ---------------------------------------------------------------- common-mode loop
vxc    cmin   0      dc 0   ac 0
gcm    cmx    0      cmin   0      {gmc}
rcx    cmx    0      {rc}
ccx    cmx    0      {cc}
ecd    cmy    0      cmx    0      1
rcd    cmy    cmout  {rd}
ccd    cmout  0      {cd}

* ---------------------------------------------------------------- analyses
* The same sequence and records as benches/svma_loop.inc.
.control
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

alter ixp ac = 0
alter ixn ac = 0
alter vxc ac = 1
ac dec 40 1k 1g
let vcmout = v(cmout)
let vcmin = v(cmin)
let v_cmout_re = real(vcmout)
let v_cmout_im = imag(vcmout)
let v_cmin_re = real(vcmin)
let v_cmin_im = imag(vcmin)
wrdata loop_cm.txt v_cmout_re v_cmout_im v_cmin_re v_cmin_im
quit
.endc

.end
