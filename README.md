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
planned in SystemVerilog. The first integrator is drawn with klayout.db.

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

The first integrator (`svma1` with its CMFB, and `int1_sc` with a
common-centroid array of 1 pF units) is drawn by `layout/int1.py` and passes
the kit's DRC and LVS as one cell, `int1`, in `signoff/int1.toml`. The
whole-modulator benches simulate the drawn leaves from their extraction, with
the fingers of each device merged (`layout/merge_fingers.py`), and every other
block from its schematic with estimated wire loads. The layout is shown in
`doc/int1_layout.png`, written by `make plot`.

The table below gives the worst figure of each row over the corners it ran
at, from the clean-clone run of `.ci/run` on commit 387b58f (report
build/signoff/NAME/report.json and the run folders of that run). That run
was still going when these figures were read. Its `int1` configuration had
ended SIGNOFF PASS, and of the modulator configuration the rows below had
run, at the corners or samples named. Rows not in the table had not run yet.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Drawn first integrator settling, ten steps from reset and from +-0.2 V (`int1`) | at most 0.05 % | 0.0109 % | slow_cold | extracted int1 | met |
| First integrator settling, the same steps | at most 0.05 % | 0.0128 % | slow_cold | extracted leaves | met |
| SVMA1 open-loop DC gain over +-0.3 V output | at least 46 dB | 55.5 dB | slow_hot | extracted SVMA1 | met |
| SVMA1 loop phase margin (differential and common mode) | at least 45 deg | 56.4 deg | slow_cold | extracted SVMA1 | met |
| SVMA2 loop phase margin | at least 45 deg | 76.8 deg | slow_cold | schematic | met |
| SVMA1 and SVMA2 bench operating point against the transient | at most 5 mV | 1.24 mV | slow_cold | extracted SVMA1 | met |
| Bitstream mean error at +0.5 FS, four corners | at most 0.02 FS | 0.0019 FS | typical, slow_hot, fast_hot | extracted leaves | met |
| Bitstream mean error at +0.5 FS, mismatch samples 1 to 8 of 16 | at most 0.02 FS | 0.0019 FS | typical | extracted leaves | met so far |
| Supply current at +0.5 FS (the row is taken at 0 FS) | reported here | 15.5 uA | typical | extracted leaves | not the row's run |

In that run the SVMA1 loop had a unity-gain frequency of 1.92 MHz and a least
margin of 61.2 deg at slow_hot, against the design target of 1 MHz and
65 deg, so the margin target is missed by 3.8 deg while the row is met. On
the steps from +-0.2 V SVMA1 slews for 430 to 570 ns after waking, with a
peak output current of 2.4 to 2.6 uA (design notes, Section 1.7).

SVMA1's noise at the modulator input, from `signoff sim signoff/modulator.toml
svma1_noise --corner slow_hot` on the extracted SVMA1, is -96.2 dBFS thermal
and -96.3 dBFS flicker, against -96 dBFS each. It is a `.noise` estimate of
the amplifier in its P2 configuration, since ngspice has no periodic noise
analysis. The crossings that ran are in doc/crossings.rst, and one of them
misses the settling limit (slow and hot at 1.32 V, 0.067 %).

Rows of the specification that are not built yet (the model, the agreement
between model and transistors, the decimator and its flow) stand in
`signoff/pending` with the reasons, as do the parts not built (the model's
and the decimator's planted faults and the datasheet).

The single-thread CPU time of one whole-modulator run is given below.

| Run | Netlist | CPU time (one thread) |
|---|---|---|
| `modulator_dc`, +0.5 FS, typical, before this revision | schematic | 964 s |
| `modulator_dc`, +0.5 FS, slow_cold, before this revision | schematic | 970 s |
| `modulator_dc`, +0.5 FS, typical (`make cputime`, tree of commit e835ce6) | extracted leaves, fingers merged | 1,392 s |
| `modulator_dc`, +0.5 FS, typical (`make cputime`, commit 86246a1) | extracted leaves as Magic writes them | 1,688 s |
| whole CI run, before this revision | schematic | 25,212 s (63 min wall) |

The figures were measured with `/usr/bin/time` around `signoff sim`, while
other runs shared the cores. The slow_cold run of `make cputime` and the CPU
time of a whole CI run of this revision were not measured. The aim of 180 s
is missed. The cause, a Newton runaway in the kit's PSP model at clock
events that ngspice cannot recover from, and three attempts to remove the
step limit are in the design notes, Section 2.7.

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

`make test` draws the first integrator (`make layout`) before the sign-off
runs, which need its GDS and extraction under build/. `make crossings` runs
the short benches at the crossings of the operating ranges, outside CI.

`.ci/run` installs the system packages and runs `make test`. The Python
packages are in `requirements.txt`. The budget cross-checks its noise transfer
function and SQNR with pydsm, since the deltasigma package does not run on
NumPy 2.
