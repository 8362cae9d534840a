svma1_noise
* ------------------------------------------------------------------------------
* svma1_noise.sp
* SVMA1 input-referred noise in its integrator, on state
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice

* ---------------------------------------------------------------- noiseless bench resistors
* The kit's high-ohmic resistor with its noise switched off, so that only the
* amplifier and its bias make noise.
.subckt rquiet 1 2 w=0.5u l=1u
.param weff={w - 0.04u} lend={l + 0.86u}
.model rmod_quiet r3_cmc rsh=rsh_rhigh ecrit=1000 dfinf=1e-4 dp=1000 xw=-0.04
+ rc={80e-6 / w} ca=90e-18 cp=25e-18 tc1=-2300e-6 tc2=2.1e-6 tc1rc=-2300e-6 tc2rc=2.1e-6
+ sw_noise=0
nr1    1      2      2      0      rmod_quiet  l={l} w={weff} a1={0.5 * lend * w} a2={0.5 * lend * w}
+ p1={lend + w} p2={lend + w} c1=1 c2=1
.ends rquiet

* ---------------------------------------------------------------- supplies
vsup   vdd    0      {vdd}
vcm0   vcm0   0      0.5
rcm    vcm0   vcm    100      noisy=0
ibiasa vdd    ibiasa 1u
rbiasa vdd    ibiasa 100meg   noisy=0
vhi    hi0    0      {vdd}
rhi    hi0    hi     1k       noisy=0
rlo    lo     0      1k       noisy=0

* ---------------------------------------------------------------- amplifier in its P2 configuration
* The small-signal copy of the loop bench with both loops closed. The noise is
* referred to a source in series with one gate.
xba    vdd    0      ibiasa vbna   vcasna vcaspa bias
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma1

vxp    vgpa   inpa   dc 0   ac 1
vxn    vgna   inna   dc 0

xcip   vgna   outpa  cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcin   vgpa   outna  cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcsp   vgpa   vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xcsn   vgna   vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xclp   outpa  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcln   outna  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcwp   vgpa   0      cparasitic    c=20f
xcwn   vgna   0      cparasitic    c=20f

* RC of 20 us across Ci and Cs, equal, so the feedback factor stays flat down to DC
xrip   vgna   qip    rquiet  w=0.5u    l=676u
xrin   vgpa   qin    rquiet  w=0.5u    l=676u
xrsp   vgpa   vcm    rquiet  w=0.5u    l=3380u
xrsn   vgna   vcm    rquiet  w=0.5u    l=3380u

.func shift(x) {0.03*tanh(x/0.03)}
eqip   qip    0      vol='(v(outpa) - v(outna)) / 2 + v(vcm) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
eqin   qin    0      vol='(v(outna) - v(outpa)) / 2 + v(vcm) + shift((v(outpa) + v(outna)) / 2 - v(vcm))'
ecm    qcm    0      vol='v(xa.xcm.ref) - v(vcm) + (v(outpa) + v(outna)) / 2'
xrcm   qcm    xa.xcm.cm  rquiet  w=0.5u    l=6760u

* ---------------------------------------------------------------- initial guess
.nodeset v(outpa)=0.5 v(outna)=0.5 v(vgpa)=0.5 v(vgna)=0.5
.nodeset v(xa.xcm.cm)=0.65 v(xa.tail)=0.3 v(xa.tp)=0.95 v(xa.tn)=0.15
* The mirror gates too: with the wider mirrors the first operating point of SVMA2
* at slow_cold otherwise settles with both outputs near a rail.
.nodeset v(xa.gpp)=0.5 v(xa.gpn)=0.5 v(xa.gnp)=0.45 v(xa.gnn)=0.45

* ---------------------------------------------------------------- analyses
* KLU breaks .noise, so the sparse solver is chosen. The spectra of every noise
* source are written out and integrated by the post script, because the
* integrated summary of ngspice mixes up the sources of an OSDI device. The sweep
* runs to 1 THz, because the induced gate noise keeps the output density up for
* decades above the loop's bandwidth, and the thermal integral must run until it
* has fallen off.
.options sparse
.control
op
noise v(outpa, outna) vxp dec 20 1 1t 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectra.txt all
quit
.endc

.end
