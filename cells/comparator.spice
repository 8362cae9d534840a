* ------------------------------------------------------------------------------
* comparator.spice
* StrongARM latch with NOR SR latch and output buffer
* ------------------------------------------------------------------------------

* The input pair is PMOS because the inputs sit at 0.4 to 0.6 V. At 1.08 V, slow
* and cold, an NMOS pair at 0.4 V is deep in weak inversion, while a PMOS pair
* keeps at least 0.48 V of source-gate voltage. It also matches better.

.subckt comparator VDD VSS INP INN STRB EN Q QB DOUT

* ---------------------------------------------------------------- strobe gating
* Reset is high unless STRB and EN are both high, so EN low also holds the latch in reset.
xmg1  reset  STRB   VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u          $ drives the tail and four reset gates
xmg2  reset  EN     VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xmg3  reset  STRB   ng1    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xmg4  ng1    EN     VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* ---------------------------------------------------------------- tail and input pair
xm0   tail   reset  VDD    VDD  sg13_lv_pmos  w=2u    l=0.13u          $ switch, small drop against 0.48 V of input VSG
xm1   xa     INP    tail   VDD  sg13_lv_pmos  w=4u    l=0.4u   ng=2    $ 1.6 um2 for about 2.5 mV offset sigma, 15 fF a side
xm2   xb     INN    tail   VDD  sg13_lv_pmos  w=4u    l=0.4u   ng=2

* ---------------------------------------------------------------- cross-coupled latch
* INP above INN steers more current into xb, so sa_set rises first.
xm3   sa_clr sa_set xa     VDD  sg13_lv_pmos  w=1u    l=0.2u           $ longer than minimum to cut its offset share
xm4   sa_set sa_clr xb     VDD  sg13_lv_pmos  w=1u    l=0.2u
xm5   sa_clr sa_set VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.2u
xm6   sa_set sa_clr VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.2u

* ---------------------------------------------------------------- reset to ground
xm7   xa     reset  VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u          $ clears the previous decision within the reset
xm8   xb     reset  VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm9   sa_clr reset  VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm10  sa_set reset  VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- output inverters
* Equal inverters load both latch outputs alike. Unequal gate loads here gave 10 mV of
* systematic offset, since each node carries only a few femtofarads.
xm11  set_n  sa_set VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm12  set_n  sa_set VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm13  clr_n  sa_clr VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm14  clr_n  sa_clr VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- SR latch
* Q = NAND(set_n, QB, EN), so EN low forces Q = 1, and QB = NAND(clr_n, Q) then reads 0
xm15  Q      set_n  VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u          $ also drives the Q load
xm16  Q      QB     VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xm17  Q      EN     VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xm18  Q      set_n  q1     VSS  sg13_lv_nmos  w=0.6u  l=0.13u          $ three in series
xm19  q1     QB     q2     VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm20  q2     EN     VSS    VSS  sg13_lv_nmos  w=0.6u  l=0.13u

xm21  QB     clr_n  VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xm22  QB     Q      VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xm23  QB     clr_n  qb1    VSS  sg13_lv_nmos  w=0.4u  l=0.13u
xm24  qb1    Q      VSS    VSS  sg13_lv_nmos  w=0.4u  l=0.13u

* ---------------------------------------------------------------- output buffer
xm25  dn     Q      VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u          $ light load on Q
xm26  dn     Q      VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm27  DOUT   dn     VDD    VDD  sg13_lv_pmos  w=2u    l=0.13u          $ 50 fF pin load in about 1 ns
xm28  DOUT   dn     VSS    VSS  sg13_lv_nmos  w=1u    l=0.13u

* ---------------------------------------------------------------- wire loads
* Estimated for a compact drawn latch. Both sides of the latch carry equal loads,
* since unequal ones show up as systematic offset.
xw1   tail    VSS  cparasitic  c=2f
xw2   xa      VSS  cparasitic  c=2f
xw3   xb      VSS  cparasitic  c=2f
xw4   sa_set  VSS  cparasitic  c=2f
xw5   sa_clr  VSS  cparasitic  c=2f
xw6   set_n   VSS  cparasitic  c=2f
xw7   clr_n   VSS  cparasitic  c=2f
xw8   reset   VSS  cparasitic  c=2f
xw9   ng1     VSS  cparasitic  c=2f
xw10  q1      VSS  cparasitic  c=2f
xw11  q2      VSS  cparasitic  c=2f
xw12  qb1     VSS  cparasitic  c=2f
xw13  dn      VSS  cparasitic  c=2f

.ends comparator
