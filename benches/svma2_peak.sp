svma2_peak: SVMA2 class-AB DC transfer, outputs held at VCM
* ------------------------------------------------------------------------------
* svma2_peak.sp
* SVMA2 class-AB output current against its tails
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma2.spice

* ---------------------------------------------------------------- amplifier
xa     vdd    0      inp    inn    outp   outn   vcm    on     onb    vbn    vcasn  vcasp  svma2

* ---------------------------------------------------------------- tail replicas
* Copies of xmt1 and xmt2 on the amplifier's own gate nodes, with their drains
* held at the tails' voltages.
ertn   dn0    0      vol='v(xa.tn)'
vrtn   dn0    dn     0
xrtn   dn     xa.tail 0     0      sg13_lv_nmos  w=4u     l=1u     ng=2
ertp   dp0    0      vol='v(xa.tp)'
vrtp   dp     dp0    0
xrtp   dp     xa.tpg vdd    vdd    sg13_lv_pmos  w=10u    l=1u     ng=2

.csparam kz=1 kb=1

.include svma_peak.inc

.end
