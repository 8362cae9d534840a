* ------------------------------------------------------------------------------
* clkgen.spice
* Non-overlapping two-phase clock with delayed phases and strobe
* ------------------------------------------------------------------------------

* Each phase is held off until the other phase and its copy delayed by two delay
* elements are both low. One delay element sets how long P1D and P2D outlast their
* phases, the second the wait from there to the next phase.

.subckt clkgen VDD VSS CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB STRB RST RSTB

* ---------------------------------------------------------------- clock and enable inputs
xm1   ck_n   CLK    VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u          $ sees the slow pin edge, kept small
xm2   ck_n   CLK    VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm3   ck     ck_n   VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm4   ck     ck_n   VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm5   en_n   EN     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm6   en_n   EN     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- enable synchroniser
* Two latches form a flip-flop on the rising CLK edge, so ens changes only while CLK
* is high and P2 is held off, and the first phase after EN is a full P1. EN low clears
* both latches at once. Each latch is a transmission gate, a reset gate and a clocked
* feedback inverter that is off while the gate is open.

* latch open while CLK is low, a2 = EN, en_d_n = NAND(a2, EN)
xm10  EN     ck_n   a2     VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm11  EN     ck     a2     VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm12  en_d_n a2     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm13  en_d_n EN     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm14  en_d_n a2     n14    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm15  n14    EN     VSS    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm16  f16    en_d_n VDD    VDD  sg13_lv_pmos  w=0.15u l=0.5u           $ weak keeper, off while the gate is open
xm17  a2     ck_n   f16    VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm18  a2     ck     f18    VSS  sg13_lv_nmos  w=0.15u l=0.5u 
xm19  f18    en_d_n VSS    VSS  sg13_lv_nmos  w=0.15u l=0.5u 

* latch open while CLK is high, a3 = en_d_n, ens = NOR(a3, en_n)
xm20  en_d_n ck     a3     VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm21  en_d_n ck_n   a3     VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm22  n22    a3     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm23  ens    en_n   n22    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm24  ens    a3     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm25  ens    en_n   VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm26  f26    ens    VDD    VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm27  a3     ck     f26    VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm28  a3     ck_n   f28    VSS  sg13_lv_nmos  w=0.15u l=0.5u 
xm29  f28    ens    VSS    VSS  sg13_lv_nmos  w=0.15u l=0.5u 

* ---------------------------------------------------------------- strobe mask
* A second flip-flop delays ens by one cycle, so the strobe after the first P1 is
* skipped and the first P2 applies the preset bit of the comparator.

* latch open while CLK is low, a4 = ens, ens_d_n = NAND(a4, EN)
xm30  ens    ck_n   a4     VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm31  ens    ck     a4     VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm32  ens_d_n a4    VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm33  ens_d_n EN    VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm34  ens_d_n a4    n34    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm35  n34    EN     VSS    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm36  f36    ens_d_n VDD   VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm37  a4     ck_n   f36    VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm38  a4     ck     f38    VSS  sg13_lv_nmos  w=0.15u l=0.5u 
xm39  f38    ens_d_n VSS   VSS  sg13_lv_nmos  w=0.15u l=0.5u 

* latch open while CLK is high, a5 = ens_d_n, mask = NOR(a5, en_n)
xm40  ens_d_n ck    a5     VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm41  ens_d_n ck_n  a5     VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm42  n42    a5     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm43  mask   en_n   n42    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm44  mask   a5     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm45  mask   en_n   VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm46  f46    mask   VDD    VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm47  a5     ck     f46    VDD  sg13_lv_pmos  w=0.15u l=0.5u 
xm48  a5     ck_n   f48    VSS  sg13_lv_nmos  w=0.15u l=0.5u 
xm49  f48    mask   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.5u 

* ---------------------------------------------------------------- phase 1
* p1_n = NAND(ck, ens, p2_idle)
xm50  p1_n   ck     VDD    VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm51  p1_n   ens    VDD    VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm52  p1_n   p2_idle VDD   VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm53  p1_n   ck     n53    VSS  sg13_lv_nmos  w=0.6u  l=0.13u          $ three in series
xm54  n53    ens    n54    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm55  n54    p2_idle VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm56  P1     p1_n   VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u          $ 150 fF in about 1 ns
xm57  P1     p1_n   VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xm58  P1B    P1     VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u
xm59  P1B    P1     VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* first delay, slow on the falling edge of P1 only
xm60  s1     P1     VDD    VDD  sg13_lv_pmos  w=0.15u l=8u             $ 0.5 to 0.8 uA over the corners sets the delay
xm61  s1     P1     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xc62  s1     VSS    cap_cmim  w=3.7u  l=3.7u                           $ 21 fF, about 25 ns at typical
xm63  p1_a   s1     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u          $ small, since s1 crosses slowly
xm64  p1_a   s1     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm65  P1DB   p1_a   VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u          $ 250 fF in about 1 ns
xm66  P1DB   p1_a   VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u
xm67  P1D    P1DB   VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u
xm68  P1D    P1DB   VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u

* second delay
xm70  s2     p1_a   VDD    VDD  sg13_lv_pmos  w=0.15u l=8u
xm71  s2     p1_a   VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xc72  s2     VSS    cap_cmim  w=3.7u  l=3.7u
xm73  p1_b   s2     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm74  p1_b   s2     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* p1_idle = NOR(P1, p1_b)
xm75  n75    P1     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm76  p1_idle p1_b  n75    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm77  p1_idle P1    VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm78  p1_idle p1_b  VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- phase 2
* p2_n = NAND(ck_n, ens, p1_idle)
xm80  p2_n   ck_n   VDD    VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm81  p2_n   ens    VDD    VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm82  p2_n   p1_idle VDD   VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm83  p2_n   ck_n   n83    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm84  n83    ens    n84    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm85  n84    p1_idle VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm86  P2     p2_n   VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u
xm87  P2     p2_n   VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xm88  P2B    P2     VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u
xm89  P2B    P2     VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* first delay
xm90  s3     P2     VDD    VDD  sg13_lv_pmos  w=0.15u l=8u
xm91  s3     P2     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xc92  s3     VSS    cap_cmim  w=3.7u  l=3.7u
xm93  p2_a   s3     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm94  p2_a   s3     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm95  P2DB   p2_a   VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u
xm96  P2DB   p2_a   VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u
xm97  P2D    P2DB   VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u
xm98  P2D    P2DB   VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u

* second delay
xm100 s4     p2_a   VDD    VDD  sg13_lv_pmos  w=0.15u l=8u
xm101 s4     p2_a   VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xc102 s4     VSS    cap_cmim  w=3.7u  l=3.7u
xm103 p2_b   s4     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm104 p2_b   s4     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* p2_idle = NOR(P2, p2_b)
xm105 n105   P2     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm106 p2_idle p2_b  n105   VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm107 p2_idle P2    VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm108 p2_idle p2_b  VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- strobe
* STRB = AND(ck_n, mask, p1_late), so it rises a few ns after P1 has fallen and the
* sum node is left floating, and it falls with CLK.
xm110 p1_mid  P1B     VDD    VDD  sg13_lv_pmos  w=0.15u l=2u           $ long channel for a few ns
xm111 p1_mid  P1B     VSS    VSS  sg13_lv_nmos  w=0.15u l=2u
xm112 p1_late p1_mid  VDD    VDD  sg13_lv_pmos  w=0.15u l=2u
xm113 p1_late p1_mid  VSS    VSS  sg13_lv_nmos  w=0.15u l=2u
xm114 strb_n  ck_n    VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm115 strb_n  mask    VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm116 strb_n  p1_late VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm117 strb_n  ck_n    n117   VSS  sg13_lv_nmos  w=0.45u l=0.13u         $ three in series
xm118 n117    mask    n118   VSS  sg13_lv_nmos  w=0.45u l=0.13u
xm119 n118    p1_late VSS    VSS  sg13_lv_nmos  w=0.45u l=0.13u
xm120 STRB    strb_n  VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u         $ 30 fF
xm121 STRB    strb_n  VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- integrator reset
xm122 RST     ens     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u         $ 60 fF
xm123 RST     ens     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm124 RSTB    RST     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm125 RSTB    RST     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u

.ends clkgen
