<!-- ---------------------------------------------------------------------------
     README.md
     lilac-delta modulator IP, overview and results
     ------------------------------------------------------------------------- -->

# lilac-delta

lilac-delta is a second-order, single-bit switched-capacitor delta-sigma
modulator for a wearable ECG and bio-impedance front end on IHP SG13G2. It runs
from one 1.2 V supply at 256 kHz with an oversampling ratio of 128, so its
signal band is 1 kHz. Both integrators use a switched variable-mirror amplifier
(SVMA), a class-AB single-stage op-amp that is switched off while its
integrator samples, so no series switch sits at an amplifier output. A passive
capacitor network at the comparator forms the feedforward sum, and a StrongARM
comparator with an SR latch gives the bitstream. A sinc3 decimator by 32 in
SystemVerilog gives 16-bit words at 8 kHz. The first integrator is drawn with
klayout.db, and a real-number SystemVerilog model, characterised from the
blocks at each corner, gives the spectrum. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The loop is shown below. The feedforward path from the input gives a signal
transfer of one, so the integrators carry mainly quantization error.

```
  INP/INN --+--------------------------- Cff0 ----------------------+
            |                                                       |
            v                                                       v
        int1_sc --> svma1 ==y1==> int2_sc --> svma2 ==y2==> Cff2 --> sum --> comparator --> DOUT
         Cs1 Ci1      |            Cs2 Ci2                           ^        StrongARM + SR
            ^         +------------- Cff1 (crossed) -----------------+           |
  VREFP/N --+ DAC <----------------------------------------------------- bit ----+

  CLK, EN --> clkgen --> P1, P1D, P2, P2D, complements, strobe, reset
  IBIAS ----> bias ----> tail and cascode gates of svma1 and svma2
```

SVMA1 is on in P2 and SVMA2 in P1. An SVMA's outputs are held at VCM while it
is off, so Cff1 is cross-coupled to give y1 its positive weight in the sum.

## 2. Ports

The top subcircuit `modulator` has the ports below. The benches drive every
input through a source resistance with finite edges.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), 0 V | single supply |
| INP, INN | analog in | 0.5 V +- 0.3 V | differential input, full scale +-0.6 V |
| VREFP, VREFN | analog in | 0.8 V, 0.2 V | DAC references |
| VCM | analog in | 0.5 V | common mode of the integrators and the sum |
| IBIAS | analog in | 1 uA into the pin | bias reference |
| CLK | digital in | 256 kHz, 50 % duty | master clock |
| EN | digital in | high to run | low resets the integrators, turns the SVMAs off and presets the bit to 1 |
| DOUT | digital out | CMOS | bitstream, 1 is positive, valid from the rising CLK edge after the decision |

## 3. Cells

Each block is one hand-written SPICE subcircuit on `sg13_lv_nmos`,
`sg13_lv_pmos` and `cap_cmim`, listed in the table below.

| Cell | File | Function |
|---|---|---|
| `svma1`, `svma2` | `cells/svma1.spice`, `cells/svma2.spice` | Type-II switched VMA, dynamic-ratio mirrors, cascodes, complementary inputs |
| `cmfb` | `cells/cmfb.spice` | switched-capacitor common-mode feedback of each SVMA |
| `bias` | `cells/bias.spice` | tail and cascode gate voltages from IBIAS |
| `int1_sc`, `int2_sc` | `cells/int1_sc.spice`, `cells/int2_sc.spice` | integrator capacitors, switches and DAC gating |
| `ffsum` | `cells/ffsum.spice` | passive feedforward sum, Cff1 cross-coupled |
| `comparator` | `cells/comparator.spice` | StrongARM latch, SR latch preset while disabled |
| `clkgen` | `cells/clkgen.spice` | non-overlapping phases, delayed phases, strobe with the first masked |
| `int1`, `modulator` | `cells/int1.spice`, `cells/modulator.spice` | parents that wire the leaves |

The capacitors and the size of SVMA1's input devices come from the error
budget (`model/budget.py`, run with `make budget`).

## 4. Results

The datasheet (doc/datasheet.rst, Section 4) holds the figure of every row at
each corner and over the mismatch samples, written by `doc/results.py` from
one sign-off run and naming that run. In the clean-clone run of `.ci/run` on
commit 18bda4b both configurations ended SIGNOFF PASS, with the four
planted faults caught; the pending list holds the CI run's own CPU time
(below) and two aims of the class-AB repair, the peak current and the
supply current (design notes, Section 1.9). Its main figures are listed below. The first integrator (`svma1` and
`int1_sc`) is drawn by `layout/int1.py` and checked by DRC, LVS and
extraction as one cell, `int1`, in `signoff/int1.toml`; the whole-modulator
benches simulate its extraction with the fingers of each device merged, and
every other block from its schematic with estimated wire loads.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Model SNDR, -6 dBFS | at least 76 dB | 81.42 dB | fast_hot | model, characterised on the extracted first integrator |
| Model SFDR, -6 dBFS | at least 80 dB | 89.28 dB | fast_hot | the same |
| Model SNDR, stretch | at least 82 dB | 81.42 dB (met at typical and slow_cold only: 82.19, 82.16, 81.54 and 81.42 dB at typical, slow_cold, slow_hot and fast_hot) | fast_hot | the same |
| Model against transistors, DC mean | at most 0.01 FS | 0 FS (both means equal at -0.5, 0 and +0.5 FS) | typical | extracted svma1 and int1_sc |
| SVMA1 open-loop DC gain over +-0.3 V | at least 46 dB | 62.20 dB | slow_hot | extracted svma1 |
| First integrator settling (leaves) | at most 0.05 % | 0.0136 % | slow_hot | extracted svma1 and int1_sc |
| First integrator settling, slow_hot at 1.32 V (own row) | at most 0.05 % | 0.0059 % | slow_hot, 1.32 V | the same |
| First integrator settling (drawn int1) | at most 0.05 % | 0.0135 % | fast_hot | extracted int1 |
| SVMA1 and SVMA2 loop phase margin | at least 45 deg | 47.96 deg | fast_hot (SVMA1) | extracted svma1 and int1_sc |
| SVMA1 loop phase margin, fast_hot at -20 C (own row) | at least 45 deg | 45.83 deg | fast_hot, -20 C | the same |
| SVMA1 and SVMA2 class-AB peak over the tail (own rows) | at least 1.3 | 1.428 and 1.468 | slow_hot, slow_cold | extracted svma1, schematic svma2 |
| Bitstream mean error, +0.5 FS, four corners and 16 samples | at most 0.02 FS | 0.0019 FS | mismatch samples | extracted svma1 and int1_sc |
| Bitstream mean error, -0.5, 0, +0.5 FS | at most 0.02 FS | 0 FS | typical | the same |
| Supply current, 0 FS | at most 25 uA | 16.06 uA | typical | the same |
| SVMA1 noise at the input, thermal and flicker | at most -96 dBFS | -98.77 and -97.42 dBFS | slow_hot | extracted svma1 |
| Decimator droop at 1 kHz | at most 0.7 dB | 0.6726 dB | RTL | RTL |
| Decimator setup and hold slack, 5 % derate | at least 0 ns | 1,850 and 0.125 ns | slow, fast | routed |

The other parts are listed below with where they live.

| Part | Files | Bench |
|---|---|---|
| Block characterisation at each corner | `model/characterise.py`, `benches/model/` | `model` |
| Real-number model and spectrum | `model/modulator.sv`, `model/run_model.py`, `model/spectrum.py` | `model` |
| Model against transistors at typical | `benches/agreement.py` | `agreement` |
| Loop gain of each SVMA in its integrator: the return ratio from a voltage and a current injection at the input gates, with the integrator's own cell as the network and the next stage on the outputs as the modulator wires it | `benches/svma_loop.inc`, `benches/svma1_loop.sp`, `benches/svma2_loop.sp`, `benches/loop.py` | `svma1_loop`, `svma2_loop` |
| Class-AB DC transfer of each SVMA, outputs held at VCM | `benches/svma_peak.inc`, `benches/svma1_peak.sp`, `benches/svma2_peak.sp`, `benches/peak.py` | `svma1_peak`, `svma2_peak` |
| Balance of the drawn first integrator's extraction | `layout/symmetry.py` | `make symmetry`, outside CI |
| Loop fit of the integrator updates against the model | `benches/modulator_sine.sp`, `benches/loopfit.py`, `loopfit/loopfit.toml` | `modulator_sine`, outside CI |
| Sinc3 decimator, bench, reset test | `rtl/sinc3_decimator.sv`, `benches/decimator_tb.sv`, `benches/decimator_reset_tb.sv` | `decimator`, `decimator_reset` |
| Decimator through the stock OpenROAD flow | `flow/decimator/`, `benches/decimator.py` | `decimator_flow` |

The model's SNDR against tone level at slow_hot is in doc/sndr_sweep.rst
(`make sweep`), 82.0 dB at -6 dBFS in that run. The crossings are in doc/crossings.rst
(`make crossings` on the tree of 18bda4b), with no case open. The first
integrator's settling at slow_hot and 1.32 V, which missed at 0.072 % before
SVMA1's PMOS source was held while off, reads 0.0059 % and is now a row.

Both SVMAs are class-AB amplifiers. With the outputs held at VCM, their peak
output current in the CI run of 18bda4b is 1.43 to 1.49 (SVMA1) and 1.47 to
1.48 (SVMA2) times the tail that feeds the mirror, within 5 % of eq. 3.48 of
the thesis cited in the datasheet for kz = kb = 1, against 0.57 to 0.71
before the repair. The curve is in datasheet Section 4
(doc/svma1_class_ab.png). The aim of three times the tail and a supply
current of about 10 uA are missed and stand in `signoff/pending` (design
notes, Section 1.9). The drawn first integrator's two halves are mirror
images, and `make symmetry` prints the balance of its extraction (datasheet
Section 9, doc/symmetry.rst).

The single-thread CPU time of one whole-modulator run is given below, for
each step control that the deck has had.

| Run | Step control | CPU time (one thread) |
|---|---|---|
| `modulator_dc`, +0.5 FS, typical (`make cputime`, tree of commit e835ce6) | 2 ns step limit | 1,392 s |
| `modulator_dc`, +0.5 FS, typical and slow_cold (scratch copy of the deck, tree of df9993c) | 2 ns grid for 120 ns after each CLK edge, 10 ns limit, `reltol=1e-4 trtol=1` | 820 and 864 s |
| `modulator_dc`, +0.5 FS, typical, slow_cold, slow_hot and fast_hot (`make cputime`, clean clone of commit 0213e61) | grid confined to the clock events, 100 ns limit, `reltol=1e-3 trtol=3` | 346, 378, 366 and 388 s |
| `modulator_dc`, +0.5 FS, typical, slow_cold, slow_hot and fast_hot (`make cputime`, clean clone of commit 73e310b, beside about 20 other runs) | grid confined to the clock events, 100 ns limit, `reltol=1e-3 trtol=1` | 395, 427, 449 and 438 s |
| `modulator_dc`, +0.5 FS, typical, slow_cold, slow_hot and fast_hot (`make cputime`, tree of commit 54bae7d after the class-AB repair, machine otherwise idle) | the same | 463, 514, 441 and 428 s |
| `modulator_dc`, +0.5 FS, typical, slow_cold, slow_hot and fast_hot (`make cputime`, tree of commit 6bde90d after the loop-margin repair, machine otherwise idle) | the same | 388, 406, 386 and 345 s |

The CPU time of the whole clean-clone run of `.ci/run` is given below.

| Commit | Verdict | CPU time | Wall time, 8 cores |
|---|---|---|---|
| 6142dfc | SIGNOFF PASS, both configurations | 27,838 s (27,765 s user, 73 s system) | 4,433 s |
| df9993c | SIGNOFF PASS, both configurations | 25,601 s (25,531 s user, 70 s system) | 4,185 s |
| 4344379 | not recorded here | 24,355 s | about 86 minutes |
| 0213e61 | SIGNOFF PASS, both configurations | 14,669 s (14,603 s user, 66 s system) | 4,612 s |
| 73e310b | SIGNOFF PASS, both configurations | 17,178 s (17,110 s user, 68 s system) | 5,818 s |
| f310196 (records only since 73e310b) | SIGNOFF PASS, both configurations | 15,947 s (15,885 s user, 63 s system) | 2,724 s |
| ee48faa (class-AB repair, symmetric first integrator) | SIGNOFF PASS, both configurations | 16,425 s (16,367 s user, 59 s system) | 3,257 s |
| 83be621 (records only since ee48faa) | SIGNOFF PASS, both configurations | 16,622 s (16,560 s user, 62 s system) | 2,921 s |
| 5f87082 (loop benches with two injections, 1.88 pF across SVMA1's outputs, and records) | SIGNOFF FAIL, modulator: one whole-modulator run stopped, one planted fault not judged | 17,960 s (17,883 s user, 77 s system) | 2,937 s |
| df77de9 (1.64 pF) | SIGNOFF FAIL, modulator: one whole-modulator run stopped | 17,972 s (17,895 s user, 77 s system) | 2,695 s |
| 18bda4b (1.41 pF) | SIGNOFF PASS, both configurations | 14,861 s (14,802 s user, 59 s system) | 2,526 s |

The figures were measured with `/usr/bin/time` while other runs shared the
cores: in the run of 0213e61, 9 to 14 other ngspice runs; in the run of
73e310b, 8 to 14 other ngspice runs, for its last 24 minutes at the lowest
priority of their scheduling groups; the run of f310196 had the machine to
itself, that of ee48faa shared it with the two one-thread sine runs of
`make loopfit`, and those of 83be621, 5f87082, df77de9 and 18bda4b had it to themselves. An earlier clean-clone run of
73e310b beside about 11 other runs at the same priority failed the first
integrator's configuration when `int1_settle` passed its 30-minute time-out,
and was stopped. The runs up to 4344379 were made on the machine of that
time, the later ones on the present one, where the typical run of 0213e61
above took 346 s of user time for 172,091 Newton iterations against 231 s
for the same iterations on the earlier machine (design notes, Section 2.15),
about 1.5 times as long.

The step control of 73e310b (`trtol=1`) replaced that of 0213e61
(`trtol=3`) after one mismatch sample parted from the tight reference at a
decision far from zero (design notes, Section 2.15); it took the typical run
from 172,091 to 211,767 Newton iterations and the CI run from 14,669 to
17,178 s. In the run of 0213e61 the 23 runs of `modulator_dc` took 3,932,340 Newton
iterations in all, about 7,900 s at the rate of the typical run above and
more under that run's load; the three whole-modulator runs of `agreement`,
the block benches, the model's characterisation at four corners, the
planted faults, the decimator's flow and the first integrator's own
configuration took the rest. The aim of 180 s for one run is missed, and so are
the aims of 8,000 s of CPU and 30 minutes for the whole CI run and its
limit of 12,000 s, which stands in `signoff/pending` with the figure of
18bda4b. The
cause of the run time, a Newton runaway in the kit's PSP model at clock
events, is in the design notes, Section 2.7, and the step control that
confines the grid to those events, with its nine recorded attempts, in
Section 2.15.

## 5. Use

The project needs the sign-off command `signoff`, installed on the build
machine, and ngspice with the IHP SG13G2 PDK under `PDK_ROOT`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the whole
modulator on transistors at typical and +0.5 FS, says before the run what it
simulates and about how long it takes, and ends with the bitstream mean, its
error and the supply current, one line each. The second runs the Python tests
and `signoff run` on each configuration in `signoff/`, and prints the pending
list.

```
make run
make test
```

`make test` draws the first integrator (`make layout`) before the sign-off
runs, which need its GDS and extraction under build/. `make crossings` runs
the short benches at the crossings of the operating ranges, `make sweep`
the model's SNDR against tone level, `make cputime` one whole-modulator run
at each corner on one thread, `make loopfit CORNER=slow_hot` a 900-cycle sine
run at one corner with the least-squares fit of both integrators' updates
against the model (datasheet, Section 11), and `make stoptest` the whole modulator for 300
cycles at each corner and five inputs with the decision check of every run
(`STOP_JOBS` runs at a time, 8 unless set), and `make symmetry` the balance
of the drawn first integrator from its extraction (datasheet, Section 9),
all outside CI.

`.ci/run` installs make where it is missing and runs `make test`, whose set-up
installs the other system packages. The Python
packages are in `requirements.txt`. The budget cross-checks its noise transfer
function and SQNR with pydsm, since the deltasigma package does not run on
NumPy 2.
