* ------------------------------------------------------------------------------
* clkgen.spice
* Non-overlapping two-phase clock with delayed phases and strobe
* ------------------------------------------------------------------------------

* Each phase is held off until the other phase and its copy delayed twice are
* both low. The first delay sets how long P1D and P2D outlast their phases, the
* second the wait from there to the next phase. Each delay is two long-channel
* inverters, so every node moves as fast as the one before it and no edge leaves
* a slow ramp (design notes, Section 2.15).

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

* first delay, P1D = OR(P1, P1 delayed)
xm60  d1_a   P1     VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u           $ about 5 ns a stage, 11 to 17 ns a delay
xm61  d1_a   P1     VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm62  d1_b   d1_a   VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm63  d1_b   d1_a   VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm64  d1_c   P1     d1_e   VDD  sg13_lv_pmos  w=0.6u  l=0.13u           $ d1_c = NOR(P1, d1_b)
xm65  d1_e   d1_b   VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm66  d1_c   P1     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm67  d1_c   d1_b   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm68  P1D    d1_c   VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u           $ 250 fF in about 1 ns
xm69  P1D    d1_c   VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u
xm70  P1DB   P1D    VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u
xm71  P1DB   P1D    VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u

* second delay, p1_idle = NOR(P1D, P1D delayed)
xm72  d1_f   P1D    VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm73  d1_f   P1D    VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm74  d1_g   d1_f   VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm75  d1_g   d1_f   VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm76  d1_h   P1D    VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm77  p1_idle d1_g   d1_h   VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm78  p1_idle P1D    VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm79  p1_idle d1_g   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- phase 2
* p2_n = NAND(ck_n, ens, p1_idle)
xm82  p2_n   ck_n   VDD    VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm83  p2_n   ens    VDD    VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm84  p2_n   p1_idle VDD   VDD  sg13_lv_pmos  w=0.4u  l=0.13u
xm85  p2_n   ck_n   n85    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm86  n85    ens    n86    VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm87  n86    p1_idle VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm88  P2     p2_n   VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u
xm89  P2     p2_n   VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xm90  P2B    P2     VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u
xm91  P2B    P2     VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* first delay, P2D = OR(P2, P2 delayed)
xm92  d2_a   P2     VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm93  d2_a   P2     VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm94  d2_b   d2_a   VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm95  d2_b   d2_a   VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm96  d2_c   P2     d2_e   VDD  sg13_lv_pmos  w=0.6u  l=0.13u           $ d2_c = NOR(P2, d2_b)
xm97  d2_e   d2_b   VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm98  d2_c   P2     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm99  d2_c   d2_b   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm100 P2D    d2_c   VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u
xm101 P2D    d2_c   VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u
xm102 P2DB   P2D    VDD    VDD  sg13_lv_pmos  w=1.6u  l=0.13u
xm103 P2DB   P2D    VSS    VSS  sg13_lv_nmos  w=0.8u  l=0.13u

* second delay, p2_idle = NOR(P2D, P2D delayed)
xm104 d2_f   P2D    VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm105 d2_f   P2D    VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm106 d2_g   d2_f   VDD    VDD  sg13_lv_pmos  w=0.3u  l=4.5u
xm107 d2_g   d2_f   VSS    VSS  sg13_lv_nmos  w=0.15u l=4.5u
xm108 d2_h   P2D    VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm109 p2_idle d2_g   d2_h   VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm110 p2_idle P2D    VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u
xm111 p2_idle d2_g   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------- strobe
* STRB = AND(ck_n, mask, p1_late), so it rises a few ns after P1 has fallen and the
* sum node is left floating, and it falls with CLK.
xm114 p1_mid  P1B     VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.5u         $ about 1 ns a stage
xm115 p1_mid  P1B     VSS    VSS  sg13_lv_nmos  w=0.15u l=0.5u
xm116 p1_late p1_mid  VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.5u
xm117 p1_late p1_mid  VSS    VSS  sg13_lv_nmos  w=0.15u l=0.5u
xm118 strb_n  ck_n    VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm119 strb_n  mask    VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm120 strb_n  p1_late VDD    VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xm121 strb_n  ck_n    n121   VSS  sg13_lv_nmos  w=0.45u l=0.13u         $ three in series
xm122 n121    mask    n122   VSS  sg13_lv_nmos  w=0.45u l=0.13u
xm123 n122    p1_late VSS    VSS  sg13_lv_nmos  w=0.45u l=0.13u
xm124 STRB    strb_n  VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u         $ 30 fF
xm125 STRB    strb_n  VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- integrator reset
xm126 RST     ens     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u         $ 60 fF
xm127 RST     ens     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xm128 RSTB    RST     VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xm129 RSTB    RST     VSS    VSS  sg13_lv_nmos  w=0.3u  l=0.13u

.ends clkgen
