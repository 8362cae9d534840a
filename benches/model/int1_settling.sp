int1_settling
* ------------------------------------------------------------------------------
* int1_settling.sp
* First integrator settling table for the real-number model
* ------------------------------------------------------------------------------

.include ../../cells/bias.spice
.include ../../cells/cmfb.spice
.include ../../cells/svma1.spice
.include ../../cells/int1_sc.spice

.include ../int1_steps.inc

* ---------------------------------------------------------------- supplies and references
vsup   vdd    0      {vdd}
vcm0   vcm0   0      0.5
vrefp0 vrefp0 0      0.8
vrefn0 vrefn0 0      0.2
rcm    vcm0   vcm    100
rrefp  vrefp0 vrefp  100
rrefn  vrefn0 vrefn  100
ibias  vdd    ibias  1u
rbias  vdd    ibias  100meg

* ---------------------------------------------------------------- first integrator
xb     vdd    0      ibias  vbn    vcasn  vcasp  bias
xa     vdd    0      vgp    vgn    outp   outn   vcm    p2d    p2db   vbn    vcasn  vcasp  svma1
xs     vdd    0      inp    inn    vrefp  vrefn  vcm    vgp    vgn    outp   outn   d      db
+      p1     p1b    p1d    p1db   p2     p2b    p2d    p2db   rst    rstb   int1_sc
xlp    outp   0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1         $ Cs2 and Cff1
xln    outn   0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwp    outp   0      cparasitic    c=20f
xwn    outn   0      cparasitic    c=20f

* ---------------------------------------------------------------- frames
* One copy with every measured P2 made longer by the factor tp2_ratio. Nothing
* differs from a normal P2 until that P2 would end, so the output at the normal end
* and the output at the end of the long P2 come from the same run.
.param tp2n=1.903125u  tp2_ratio=3  tp2r={tp2_ratio*tp2n}
.param tfn={tp2n + 2.528125u}  tfr={tp2r + 2.528125u}
.param tendn={tp2n + 2.452125u}  tendr={tp2r + 2.452125u}
.param ts={6*tfr + tfn}  tpair={tfn + tfr}

xf     p1 p1b p1d p1db p2 p2b p2d p2db rst rstb inp inn d db  frames tp2={tp2r} tp2s={tp2n}

* ---------------------------------------------------------------- analysis
* Differential output 1 ns before the normal and the long P2 fall
.save v(outp) v(outn)
.tran 2n {10*tfr + 4*tfn + 50n}

.meas tran end_p12 find par('v(outp) - v(outn)') at={0*tfr + tendn}
.meas tran end_m12 find par('v(outp) - v(outn)') at={1*tfr + tendn}
.meas tran end_p09 find par('v(outp) - v(outn)') at={2*tfr + tendn}
.meas tran end_m09 find par('v(outp) - v(outn)') at={3*tfr + tendn}
.meas tran end_p03 find par('v(outp) - v(outn)') at={4*tfr + tendn}
.meas tran end_m03 find par('v(outp) - v(outn)') at={5*tfr + tendn}
.meas tran end_m12_from_p02 find par('v(outp) - v(outn)') at={ts + 0*tpair + tendn}
.meas tran end_p12_from_m02 find par('v(outp) - v(outn)') at={ts + 1*tpair + tendn}
.meas tran end_p03_from_p02 find par('v(outp) - v(outn)') at={ts + 2*tpair + tendn}
.meas tran end_m03_from_m02 find par('v(outp) - v(outn)') at={ts + 3*tpair + tendn}

.meas tran ref_p12 find par('v(outp) - v(outn)') at={0*tfr + tendr}
.meas tran ref_m12 find par('v(outp) - v(outn)') at={1*tfr + tendr}
.meas tran ref_p09 find par('v(outp) - v(outn)') at={2*tfr + tendr}
.meas tran ref_m09 find par('v(outp) - v(outn)') at={3*tfr + tendr}
.meas tran ref_p03 find par('v(outp) - v(outn)') at={4*tfr + tendr}
.meas tran ref_m03 find par('v(outp) - v(outn)') at={5*tfr + tendr}
.meas tran ref_m12_from_p02 find par('v(outp) - v(outn)') at={ts + 0*tpair + tendr}
.meas tran ref_p12_from_m02 find par('v(outp) - v(outn)') at={ts + 1*tpair + tendr}
.meas tran ref_p03_from_p02 find par('v(outp) - v(outn)') at={ts + 2*tpair + tendr}
.meas tran ref_m03_from_m02 find par('v(outp) - v(outn)') at={ts + 3*tpair + tendr}

* Errors taken in the simulator, which prints each with its own six digits
.meas tran err_p12          param='end_p12 - ref_p12'
.meas tran err_m12          param='end_m12 - ref_m12'
.meas tran err_p09          param='end_p09 - ref_p09'
.meas tran err_m09          param='end_m09 - ref_m09'
.meas tran err_p03          param='end_p03 - ref_p03'
.meas tran err_m03          param='end_m03 - ref_m03'
.meas tran err_m12_from_p02 param='end_m12_from_p02 - ref_m12_from_p02'
.meas tran err_p12_from_m02 param='end_p12_from_m02 - ref_p12_from_m02'
.meas tran err_p03_from_p02 param='end_p03_from_p02 - ref_p03_from_p02'
.meas tran err_m03_from_m02 param='end_m03_from_m02 - ref_m03_from_m02'

* Starting y1 of the held steps, 1 ns before the P2 that set it falls
.meas tran start_m12_from_p02 find par('v(outp) - v(outn)') at={ts - tfn + 0*tpair + tendn}
.meas tran start_p12_from_m02 find par('v(outp) - v(outn)') at={ts - tfn + 1*tpair + tendn}
.meas tran start_p03_from_p02 find par('v(outp) - v(outn)') at={ts - tfn + 2*tpair + tendn}
.meas tran start_m03_from_m02 find par('v(outp) - v(outn)') at={ts - tfn + 3*tpair + tendn}

* Batch mode runs the analysis itself, since a control-block run would drop the
* measures' own vectors under .save.
.control
set num_threads=1
.endc

.end
