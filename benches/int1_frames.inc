* ------------------------------------------------------------------------------
* int1_frames.inc
* Supplies, step frames and step measures of the int1 settling benches
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and references
* Each copy has its own source resistors and IBIAS. Shared ones let the switching of
* one copy kick the references of the other just before it is read.
vsup   vdd    0      {vdd}
vcm0   vcm0   0      0.5
vrefp0 vrefp0 0      0.8
vrefn0 vrefn0 0      0.2

rcmn   vcm0   vcmn   100
rrefpn vrefp0 vrefpn 100
rrefnn vrefn0 vrefnn 100
ibiasn vdd    ibiasn 1u
rbiasn vdd    ibiasn 100meg

rcmr   vcm0   vcmr   100
rrefpr vrefp0 vrefpr 100
rrefnr vrefn0 vrefnr 100
ibiasr vdd    ibiasr 1u
rbiasr vdd    ibiasr 100meg

* ---------------------------------------------------------------- phases, inputs and bit
* The second copy runs the same frames with each measured P2 ten times longer, and
* the frames that set y1 unchanged, so both copies start every step from the same
* state.
.param tp2n=1.903125u  tp2r={10*tp2n}
.param tfn={tp2n + 2.528125u}  tfr={tp2r + 2.528125u}
.param tendn={tp2n + 2.452125u}  tendr={tp2r + 2.452125u}

* Frame starts of the measured steps from +-0.2 V
.param tsn={7*tfn}  tpn={2*tfn}
.param tsr={6*tfr + tfn}  tpr={tfn + tfr}

.include int1_steps.inc

xfn    p1n p1bn p1dn p1dbn p2n p2bn p2dn p2dbn rstn rstbn inpn innn dn dbn  frames tp2={tp2n} tp2s={tp2n}
xfr    p1r p1br p1dr p1dbr p2r p2br p2dr p2dbr rstr rstbr inpr innr dr dbr  frames tp2={tp2r} tp2s={tp2n}

* ---------------------------------------------------------------- analysis
* Steps of at most 10 ns. The default cap of 2 ns took 335 s of CPU at typical and
* moved no step's error by more than 0.0005 % of the 0.24 V step (design notes, Section 2.12).
.tran 2n {10*tfr + 4*tfn + 50n} 0 10n

* Differential output 1 ns before P2 falls in each measured frame

.meas tran end_p12 find par('v(outpn) - v(outnn)') at={0*tfn + tendn}
.meas tran end_m12 find par('v(outpn) - v(outnn)') at={1*tfn + tendn}
.meas tran end_p09 find par('v(outpn) - v(outnn)') at={2*tfn + tendn}
.meas tran end_m09 find par('v(outpn) - v(outnn)') at={3*tfn + tendn}
.meas tran end_p03 find par('v(outpn) - v(outnn)') at={4*tfn + tendn}
.meas tran end_m03 find par('v(outpn) - v(outnn)') at={5*tfn + tendn}
.meas tran end_m12_from_p02 find par('v(outpn) - v(outnn)') at={tsn + 0*tpn + tendn}
.meas tran end_p12_from_m02 find par('v(outpn) - v(outnn)') at={tsn + 1*tpn + tendn}
.meas tran end_p03_from_p02 find par('v(outpn) - v(outnn)') at={tsn + 2*tpn + tendn}
.meas tran end_m03_from_m02 find par('v(outpn) - v(outnn)') at={tsn + 3*tpn + tendn}

.meas tran ref_p12 find par('v(outpr) - v(outnr)') at={0*tfr + tendr}
.meas tran ref_m12 find par('v(outpr) - v(outnr)') at={1*tfr + tendr}
.meas tran ref_p09 find par('v(outpr) - v(outnr)') at={2*tfr + tendr}
.meas tran ref_m09 find par('v(outpr) - v(outnr)') at={3*tfr + tendr}
.meas tran ref_p03 find par('v(outpr) - v(outnr)') at={4*tfr + tendr}
.meas tran ref_m03 find par('v(outpr) - v(outnr)') at={5*tfr + tendr}
.meas tran ref_m12_from_p02 find par('v(outpr) - v(outnr)') at={tsr + 0*tpr + tendr}
.meas tran ref_p12_from_m02 find par('v(outpr) - v(outnr)') at={tsr + 1*tpr + tendr}
.meas tran ref_p03_from_p02 find par('v(outpr) - v(outnr)') at={tsr + 2*tpr + tendr}
.meas tran ref_m03_from_m02 find par('v(outpr) - v(outnr)') at={tsr + 3*tpr + tendr}
