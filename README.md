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
comparator with an SR latch gives the bitstream. A sinc3 decimator by 32 is
planned in SystemVerilog.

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

The table below gives the worst figure of each row over the corners it runs
at (typical; slow and cold at 1.08 V; slow and hot at 1.08 V; fast and hot at
1.32 V). Every figure is from transistor schematics with estimated wire
loads, from the sign-off run of this revision (`make test`, whose report is
build/signoff/modulator/report.json, run by `.ci/run` on a clean clone).
None is from an extracted layout yet. That run ended SIGNOFF OPEN, so every
failure stands in `signoff/pending` and nothing is signed off yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| SVMA1 open-loop DC gain over +-0.3 V output | at least 46 dB | 52.1 dB | fast_hot | met |
| First integrator settling, full-scale step, after waking | at most 0.05 % | 0.020 % | slow_hot | met |
| SVMA1 loop phase margin (differential and common mode) | at least 45 deg | 70.9 deg | fast_hot | met |
| SVMA2 loop phase margin (differential and common mode) | at least 45 deg | 74.4 deg | fast_hot | met |
| Bitstream mean error at +0.5 FS, every corner | at most 0.02 FS | 0.000 FS | all four | met |
| Bitstream mean error at +0.5 FS, 16 mismatch samples | at most 0.02 FS | 0.0038 FS | typical | met |
| Bitstream mean error at -0.5, 0 and +0.5 FS | at most 0.02 FS | 0.000 FS | typical | met |
| Supply current at 1.2 V and 27 C | at most 25 uA | 15.4 uA | typical | met |
| Undecided DOUT samples at zero input, from the ramp and with EN toggled | 0 | 0 | typical | met |
| SVMA1 input offset, 3 sigma of 16 samples | reported | 2.0 mV | typical | reported |
| Comparator input offset, 3 sigma of 16 samples | reported | 10.4 mV | typical | reported |
| Feedforward weights y1/u and y2/u (5 and 10) | 4.5 to 5.5, 9 to 11 | 4.93, 9.90 | slow_cold, fast_hot | met |
| Clock non-overlap, P1 to P2 and P2 to P1 | at least 10 ns | 38.4 ns | fast_hot | met |
| SVMA1 bench operating point against its transient | at most 5 mV | 9.0 mV | slow_hot | missed, pending |

In that run the SVMA1 loop had a unity-gain frequency of 2.61 MHz at slow_hot,
the design target being at least 1 MHz with 65 deg of phase margin there.

Rows of the specification that are not built yet (the model, the agreement
between model and transistors, the decimator and its flow) stand in
`signoff/pending` with the reasons, as do the parts not built (the drawn first
integrator, the planted faults and the datasheet).

The single-thread CPU time of one whole-modulator run is given below.

| Run | Corner | CPU time (one thread) |
|---|---|---|
| `modulator_dc`, +0.5 FS, 80 cycles | typical | 964 s |
| `modulator_dc`, +0.5 FS, 80 cycles | slow_cold | 970 s |
| whole CI run (`.ci/run`), all benches on 8 cores | all | 25 212 s (63 min wall) |

Both `modulator_dc` figures were measured with `/usr/bin/time` around
`signoff sim` (the `make cputime` commands run side by side), and the CI
figure around `.ci/run` on a clean clone. A whole-modulator run takes about
16 minutes of CPU, over five times the aim of 3 minutes. An earlier run at
typical, before the 2 ns step limit and the tight truncation tolerance were
set (design notes, Section 2.2), took 526 s, which also misses the aim.

## 5. Use

The project needs the sign-off command `signoff`, installed on the build
machine, and ngspice with the IHP SG13G2 PDK under `PDK_ROOT`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the whole
modulator on transistors at typical and +0.5 FS and prints its bitstream mean.
The second runs the Python tests and `signoff run` on each configuration in
`signoff/`, and prints the pending list.

```
make run
make test
```

`.ci/run` installs the system packages and runs `make test`. The Python
packages are in `requirements.txt`. The budget cross-checks its noise transfer
function and SQNR with pydsm, since the deltasigma package does not run on
NumPy 2.
