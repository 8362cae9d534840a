svma1_offset
* ------------------------------------------------------------------------------
* svma1_offset.sp
* SVMA1 input offset in its integrator, one mismatch sample
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice

* ---------------------------------------------------------------- supplies
vsup   vdd    0      {vdd}
vcm0   vcm0   0      0.5
rcm    vcm0   vcm    100
ibias  vdd    ibias  1u
rbias  vdd    ibias  100meg

* ---------------------------------------------------------------- phases
* Reset for 1 us, off until 2 us, then on for one half-cycle
vrst   rst0   0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
rrst   rst0   rst    1k
vrstb  rstb0  0      pwl(0 0 1u 0 1.002u {vdd})
rrstb  rstb0  rstb   1k
von    on0    0      pwl(0 0 2u 0 2.002u {vdd})
ron    on0    on     1k
vonb   onb0   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
ronb   onb0   onb    1k

* ---------------------------------------------------------------- device under test
xb     vdd    0      ibias  vbn    vcasn  vcasp  bias
xa     vdd    0      vgp    vgn    outp   outn   vcm    on     onb    vbn    vcasn  vcasp  svma1

xcip   vgn    outp   cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcin   vgp    outn   cap_cmim      w=81.65u  l=81.65u mm_ok=1
xcsp   vgp    vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xcsn   vgn    vcm    cap_cmim      w=36.5u   l=36.5u  mm_ok=1
xclp   outp   0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcln   outn   0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xcwp   vgp    0      cparasitic    c=20f
xcwn   vgn    0      cparasitic    c=20f

xmrnp  vgp    rst    vcm    0      sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpp  vgp    rstb   vcm    vdd    sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmrnn  vgn    rst    vcm    0      sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpn  vgn    rstb   vcm    vdd    sg13_lv_pmos  w=1u     l=0.13u  ng=1

* ---------------------------------------------------------------- analysis
* The amplifier holds its inputs apart by its own offset once settled. The
* output moves by only about 1.2 times the offset, so vod / A is left out.
.control
tran 2n 3.95u
let vid = v(vgp) - v(vgn)
let vod = v(outp) - v(outn)
meas tran vid_end find vid at=3.95u
meas tran vod_end find vod at=3.95u
let offset_mv = 1000 * vid_end
let vod_mv = 1000 * vod_end
echo "vod_mv = $&vod_mv"
echo "offset_mv = $&offset_mv"
quit
.endc

.end
