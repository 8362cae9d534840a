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

## 2. Cells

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

## 3. Results

The table below gives the worst figure of each row over the corners it runs
at (typical; slow and cold at 1.08 V; slow and hot at 1.08 V; fast and hot at
1.32 V). Every figure is from transistor schematics with estimated wire
loads, from the sign-off run of this revision (`make test`, whose report is
build/signoff/modulator/report.json). None is from an extracted layout yet.

RESULTS_ROWS

Rows of the specification that are not built yet (the model, the agreement
between model and transistors, the decimator and its flow) stand in
`signoff/pending` with the reasons, as do the parts not built (the drawn first
integrator, the planted faults and the datasheet).

The single-thread CPU time of one whole-modulator run is given below.

CPU_ROWS

## 4. Use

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
