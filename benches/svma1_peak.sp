svma1_peak: SVMA1 class-AB DC transfer, outputs held at VCM
* ------------------------------------------------------------------------------
* svma1_peak.sp
* SVMA1 class-AB output current against its tails
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice

* ---------------------------------------------------------------- amplifier
xa     vdd    0      inp    inn    outp   outn   vcm    on     onb    vbn    vcasn  vcasp  svma1

* ---------------------------------------------------------------- tail replicas
* Copies of xmt1 and xmt2 on the amplifier's own gate nodes, with their drains
* held at the tails' voltages, read each tail current without a meter inside
* the cell.
ertn   dn0    0      vol='v(xa.tn)'
vrtn   dn0    dn     0
xrtn   dn     xa.tail 0     0      sg13_lv_nmos  w=12u    l=1u     ng=6
ertp   dp0    0      vol='v(xa.tp)'
vrtp   dp     dp0    0
xrtp   dp     xa.tpg vdd    vdd    sg13_lv_pmos  w=30u    l=1u     ng=6

.csparam kz=1 kb=1

.include svma_peak.inc

.end
