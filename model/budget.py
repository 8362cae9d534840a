# ------------------------------------------------------------------------------
# budget.py
# Noise budget and capacitor sizing of the modulator
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from model.spectrum import OSR, TONE_BIN, band_powers
from model.spectrum import sndr_db as sqnr_db

# ---------------------------------------------------------------- system
BOLTZMANN        = 1.380649e-23     # J/K
FULL_SCALE       = 0.6              # V, differential peak, also the DAC level
FULL_SCALE_POWER = FULL_SCALE**2 / 2
CLOCK            = 256e3            # Hz
BAND             = CLOCK / (2 * OSR)
HOT              = 85.0             # C, worst case for every thermal entry
LEVEL            = 0.5              # -6 dBFS tone amplitude, in FS
OUTPUT_STEP      = 0.24             # V, int1 output step of a full-scale input
RECORD           = 1 << 16          # cycles of the SQNR run
SEED             = 1

# ---------------------------------------------------------------- kit
# Input-referred flicker of one device at 1 Hz times its area (V^2 m^2), from an
# ngspice .noise run of single sg13_lv_nmos and sg13_lv_pmos devices (20/2 um and
# 40/4 um, 1 uA, weak inversion, typical, 27 C). Both sizes gave the same product.
FLICKER_NMOS     = 2.0e-22
FLICKER_PMOS     = 5.4e-22
# Specific current per square at slow_hot (ss, 85 C) for the slope below, from the
# gm/I of single mirror-unit devices in an ngspice operating point at that corner.
SPECIFIC_NMOS    = 1.02e-6          # A
SPECIFIC_PMOS    = 0.31e-6
# Differential capacitance of a weak-inversion input gate per area. The mid-band
# gain of the svma1_noise bench at slow_hot rose from 1.2139 to 1.2163 (Ci = 10 pF)
# when each virtual ground gained 328 um^2 of input gate.
GATE_WEAK        = 0.075e-3         # F/m^2


# ---------------------------------------------------------------- design point
@dataclasses.dataclass(frozen=True)
class Design:
    cs1:          float = 2.0e-12    # F per side
    ci1:          float = 10.0e-12
    cs2:          float = 0.5e-12
    ci2:          float = 1.0e-12
    cff0:         float = 100e-15
    cff1:         float = 500e-15
    cff2:         float = 1.0e-12
    wiring:       float = 0.2e-12    # SVMA1 output wiring and drain junctions
    cp_fixed:     float = 0.15e-12   # virtual ground: switches, wiring, Cs1 top plate
    slope:        float = 1.35       # weak-inversion slope factor n
    excess:       float = None       # xi, mirror noise over the input pairs; None counts the devices
    mirror_ratio: float = 1.0        # kb as built (the architecture allows up to 1.5)
    width_n:      float = 80e-6
    length_n:     float = 2e-6
    width_p:      float = 186e-6
    length_p:     float = 2e-6
    branch:       float = 2e-6       # A, each input device and mirror input branch
    unit_pw:      float = 4e-6       # PMOS mirror unit
    unit_pl:      float = 3e-6
    unit_nw:      float = 1.4e-6     # NMOS mirror unit
    unit_nl:      float = 4.2e-6
    temperature:  float = HOT
    flicker_low:  float = 1.0        # Hz, lower end of the flicker integral
    jitter:       float = 1e-9       # s rms


FIRST_CUT = Design()
UNIT_CFF  = 100e-15


def dbfs(power):
    return 10 * math.log10(power / FULL_SCALE_POWER)


# ---------------------------------------------------------------- loop coefficients
def coefficients(design):
    """a1, a2, c0, c1, c2 with c0 = 1, since only the ratios reach a single-bit quantizer."""
    return (design.cs1 / design.ci1, design.cs2 / design.ci2,
            1.0, design.cff1 / design.cff0, design.cff2 / design.cff0)


def ntf(a1, a2, c1, c2, crossed=True):
    """NTF numerator and denominator in powers of z^-1."""
    if not crossed:
        c1 = -c1
    numerator = np.array([1.0, -2.0, 1.0])
    denominator = np.array([1.0, a1 * c1 + a1 * a2 * c2 - 2.0, 1.0 - a1 * c1])
    return numerator, denominator


def poles(a1, a2, c1, c2, crossed=True):
    return np.roots(ntf(a1, a2, c1, c2, crossed)[1])


# ---------------------------------------------------------------- ideal loop
def simulate(u, design=FIRST_CUT, y1=0.0, y2=0.0, preset=True, y1_error=None):
    """Run the loop on the input u (V, differential) and return bits (+-1), y1 and y2 (V).

    y1_error is added to y1 each cycle (V) and stands for a settling error.
    """
    a1, a2, c0, c1, c2 = coefficients(design)
    count = len(u)
    inputs = np.asarray(u, dtype=float).tolist()
    errors = [0.0] * count if y1_error is None else np.asarray(y1_error, dtype=float).tolist()
    bits, first, second = [0.0] * count, [0.0] * count, [0.0] * count

    for n in range(count):
        y2 = y2 + a2 * y1
        # The first strobe after EN is masked, so the first cycle applies the latch preset.
        if n == 0 and preset:
            bit = 1.0
        else:
            bit = 1.0 if c0 * inputs[n] + c1 * y1 + c2 * y2 >= 0.0 else -1.0
        y1 = y1 + a1 * (inputs[n] - FULL_SCALE * bit) + errors[n]
        bits[n], first[n], second[n] = bit, y1, y2

    return np.array(bits), np.array(first), np.array(second)


def tone(amplitude_fs=LEVEL, tone_bin=TONE_BIN, count=RECORD):
    return amplitude_fs * FULL_SCALE * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def textbook_sqnr_db(level_dbfs, error_power=1 / 3):
    """Linear model of MOD2, quantization error white with error_power (1/3 for a uniform error between levels +-1)."""
    noise = error_power * math.pi**4 / (5 * OSR**5)
    return 10 * math.log10(0.5 / noise) + level_dbfs


def error_power(u, design=FIRST_CUT):
    """Mean square of the quantizer error, normalized to the +-1 levels."""
    a1, a2, c0, c1, c2 = coefficients(design)
    bits, y1, y2 = simulate(u, design)
    previous = np.concatenate(([0.0], y1[:-1]))
    decision = (c0 * np.asarray(u) + c1 * previous + c2 * y2) / FULL_SCALE
    return float(np.mean((bits[1:] - decision[1:]) ** 2))


# ---------------------------------------------------------------- integrator swings
def swings(design=FIRST_CUT):
    """Largest |y1| and |y2| (V) for -6 dBFS tones and DC within +-0.5 FS."""
    peak1 = peak2 = 0.0
    for tone_bin in (13, 67, 251):
        _, y1, y2 = simulate(tone(LEVEL, tone_bin), design)
        peak1, peak2 = max(peak1, np.abs(y1).max()), max(peak2, np.abs(y2).max())
    for level in np.linspace(-0.5, 0.5, 41):
        _, y1, y2 = simulate(np.full(4096, level * FULL_SCALE), design)
        peak1, peak2 = max(peak1, np.abs(y1).max()), max(peak2, np.abs(y2).max())
    return peak1, peak2


# ---------------------------------------------------------------- SVMA1 devices
def gate_capacitance(width, length):
    return GATE_WEAK * width * length


def virtual_ground_capacitance(design):
    return (design.cp_fixed
            + gate_capacitance(design.width_n, design.length_n)
            + gate_capacitance(design.width_p, design.length_p))


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / 1.602176634e-19


def transconductance(current, width, length, specific, design):
    """gm (S) and inversion coefficient, EKV interpolation from weak to strong inversion."""
    inversion = current / (specific * width / length)
    gm = current / (design.slope * thermal_voltage(design.temperature)) * 2 / (1 + np.sqrt(1 + 4 * inversion))
    return gm, inversion


def devices(design):
    """SVMA1's noisy devices on one side: (kind, width, length, current, gain to the output).

    A diode stack (MU on MZ and MD) and an output composite (MG on ML) each act as one device
    of twice the unit's width and length. The cascodes are left out, since the composite under
    each degenerates them (the bench puts 4 % of the thermal and 8 % of the flicker noise there).
    """
    kb = design.mirror_ratio
    return [
        ("n", design.width_n, design.length_n, design.branch, kb),
        ("p", design.width_p, design.length_p, design.branch, kb),
        ("p", 2 * design.unit_pw, 2 * design.unit_pl, design.branch, kb),
        ("n", 2 * design.unit_nw, 2 * design.unit_nl, design.branch, kb),
        ("p", 2 * design.unit_pw, 2 * design.unit_pl, kb * design.branch, 1.0),
        ("n", 2 * design.unit_nw, 2 * design.unit_nl, kb * design.branch, 1.0),
    ]


def device_noise(design):
    """Per device: channel thermal weight (gamma gm g^2) and flicker current at 1 Hz (A^2), and the pairs' Gm."""
    thermal, flicker = [], []
    for kind, width, length, current, gain in devices(design):
        specific, constant = (SPECIFIC_NMOS, FLICKER_NMOS) if kind == "n" else (SPECIFIC_PMOS, FLICKER_PMOS)
        gm, inversion = transconductance(current, width, length, specific, design)
        gamma = design.slope * (0.5 + 2 / 3 * inversion) / (1 + inversion)
        thermal.append(gamma * gm * gain**2)
        flicker.append(gm**2 * constant / (width * length) * gain**2)
    pairs = sum(transconductance(current, width, length, SPECIFIC_NMOS if kind == "n" else SPECIFIC_PMOS, design)[0]
                for kind, width, length, current, _ in devices(design)[:2])
    return thermal, flicker, pairs


def mirror_excess(design):
    """xi: thermal noise of the mirror devices over that of the input pairs."""
    if design.excess is not None:
        return design.excess
    thermal, _, _ = device_noise(design)
    return sum(thermal[2:]) / sum(thermal[:2])


def feedback_factor(design):
    cp = virtual_ground_capacitance(design)
    return design.ci1 / (design.ci1 + design.cs1 + cp)


def effective_load(design):
    cp = virtual_ground_capacitance(design)
    load = design.cs2 + design.cff1 + design.wiring
    return load + design.ci1 * (design.cs1 + cp) / (design.ci1 + design.cs1 + cp)


def input_referral(design):
    return (1 + virtual_ground_capacitance(design) / design.cs1) ** 2


# ---------------------------------------------------------------- noise entries (V^2 in band)
def ktc_cs1(design, temperature=HOT):
    # 2 kT/Cs per side per sample (input sampling in P1, transfer in P2), two sides.
    kt = BOLTZMANN * (temperature + 273.15)
    return 4 * kt / design.cs1 / OSR


def ktc_cs2(design, temperature=HOT):
    # Referred to the input through 1/a1 and shaped once by the first integrator.
    kt = BOLTZMANN * (temperature + 273.15)
    a1 = design.cs1 / design.ci1
    return 4 * kt / design.cs2 / OSR * math.pi**2 / (3 * OSR**2 * a1**2)


def svma1_thermal(design, temperature=HOT):
    # Sampled noise n (1 + xi) kb beta kT / CL_eff, differential, at SVMA1's input.
    kt = BOLTZMANN * (temperature + 273.15)
    sampled = (design.slope * (1 + mirror_excess(design)) * design.mirror_ratio
               * feedback_factor(design) * kt / effective_load(design))
    return sampled * input_referral(design) / OSR


def svma1_flicker(design):
    # Every device's flicker current, both sides, over the differential Gm of the pairs
    _, flicker, pairs = device_noise(design)
    per_hertz = 2 * sum(flicker) / (design.mirror_ratio * pairs) ** 2
    return per_hertz * math.log(BAND / design.flicker_low) * input_referral(design)


def jitter(design, amplitude_fs=LEVEL):
    # Sampling error of the input at the band edge, white over the Nyquist band.
    amplitude = amplitude_fs * FULL_SCALE
    return (amplitude * 2 * math.pi * BAND * design.jitter) ** 2 / 2 / OSR


def settling_variation_limit(allowance_dbfs=-100.0, design=FIRST_CUT):
    """Largest relative settling error at |y1| = 0.22 V, growing as y1^2, that stays within the allowance.

    A fixed fraction of every step only scales a1, so only the part that moves with y1 is noise.
    """
    u = tone()
    bits, y1, _ = simulate(u, design)
    previous = np.concatenate(([0.0], y1[:-1]))
    step = u - FULL_SCALE * bits
    probe = 1e-4
    error = step * probe * (previous / 0.22) ** 2
    _, noise = band_powers(error)
    return probe * 10 ** ((allowance_dbfs - dbfs(noise)) / 20)


# ---------------------------------------------------------------- sizing
def size_input_devices(design, widths=np.arange(2, 301, 2) * 1e-6):
    """Widths of SVMA1's NMOS and PMOS inputs that give the least thermal plus flicker noise."""
    grid = dataclasses.replace(design, width_n=widths[:, None], width_p=widths[None, :])
    total = svma1_thermal(grid) + svma1_flicker(grid)
    row, column = np.unravel_index(np.argmin(total), total.shape)
    return dataclasses.replace(design, width_n=float(widths[row]), width_p=float(widths[column]))


def cs1_for_svma1_targets(design, steps=np.arange(2.0, 6.01, 0.25) * 1e-12):
    """Least Cs1, with Ci1 = Cs1 / a1, at which SVMA1's thermal and flicker rows both meet their targets."""
    a1 = design.cs1 / design.ci1
    for cs1 in steps:
        trial = size_input_devices(dataclasses.replace(design, cs1=cs1, ci1=cs1 / a1))
        if (dbfs(svma1_thermal(trial)) <= TARGETS["SVMA1 thermal"]
                and dbfs(svma1_flicker(trial)) <= TARGETS["SVMA1 flicker"]):
            return cs1
    return None


def mirror_ratio_for_target(design):
    """Largest kb at which SVMA1's thermal row meets its target."""
    allowed = FULL_SCALE_POWER * 10 ** (TARGETS["SVMA1 thermal"] / 10)
    return design.mirror_ratio * allowed / svma1_thermal(design)


def least_cs1(target_dbfs, temperature=HOT):
    kt = BOLTZMANN * (temperature + 273.15)
    return 4 * kt / OSR / (FULL_SCALE_POWER * 10 ** (target_dbfs / 10))


# ---------------------------------------------------------------- split
TARGETS = {
    "quantization":     -90.0,
    "kT/C, Cs1":        -93.0,
    "kT/C, Cs2":        -110.0,
    "SVMA1 thermal":    -96.0,
    "SVMA1 flicker":    -96.0,
    "settling, varying": -100.0,
    "clock jitter":     -120.0,
}


def split(design):
    """In-band noise entries at -6 dBFS, in dBFS."""
    bits, _, _ = simulate(tone(), design)
    _, quantization = band_powers(FULL_SCALE * bits)
    return {
        "quantization":     dbfs(quantization),
        "kT/C, Cs1":        dbfs(ktc_cs1(design)),
        "kT/C, Cs2":        dbfs(ktc_cs2(design)),
        "SVMA1 thermal":    dbfs(svma1_thermal(design)),
        "SVMA1 flicker":    dbfs(svma1_flicker(design)),
        # Allocated, not computed: the settling bench is held to the limit below.
        "settling, varying": TARGETS["settling, varying"],
        "clock jitter":     dbfs(jitter(design)),
    }


def total_dbfs(entries):
    return 10 * math.log10(sum(10 ** (value / 10) for value in entries.values()))


def sndr_estimate(entries):
    return 20 * math.log10(LEVEL) - total_dbfs(entries)


# ---------------------------------------------------------------- review cases
def settling_noise_case(design=FIRST_CUT, error_pct=0.05, seed=SEED):
    """SNDR at -6 dBFS without and with a uniform random settling error each cycle.

    The circuit noise is white input noise at the target split. The error is uniform within
    +-error_pct of the full-scale output step and is added to y1, as in the thesis, Section 2.3.4
    (its share at y2 is shaped by the first integrator and left out).
    """
    rng = np.random.default_rng(seed)
    circuit = sum(10 ** (value / 10) for name, value in TARGETS.items() if name != "quantization")
    sigma = math.sqrt(circuit * FULL_SCALE_POWER * OSR)
    u = tone() + rng.normal(0.0, sigma, RECORD)
    clean, _, _ = simulate(u, design)
    limit = error_pct / 100 * OUTPUT_STEP
    noisy, _, _ = simulate(u, design, y1_error=rng.uniform(-limit, limit, RECORD))
    return sqnr_db(clean), sqnr_db(noisy)


def triangle_weights(count=64):
    weights = np.minimum(np.arange(count) + 1, count - np.arange(count)).astype(float)
    return weights / weights.sum()


def settled_mean(bits, settling=16, measured=64):
    """Triangle-weighted mean of the bits after the settling cycles, as the modulator_dc bench takes it."""
    if len(bits) != settling + measured:
        raise ValueError(f"{settling + measured} bits are needed, got {len(bits)}")
    return float(triangle_weights(measured) @ np.asarray(bits[settling:], dtype=float))


def mean_residue_case(design=FIRST_CUT, levels=(-0.5, 0.0, 0.5), starts=500, seed=SEED):
    """Range of the 64-bit triangle-weighted mean minus the input, after 16 cycles, over starting states.

    The states are drawn uniformly within the integrator swings, and the reset state is added.
    """
    rng = np.random.default_rng(seed)
    found = {}
    for level in levels:
        u = np.full(80, level * FULL_SCALE)
        bits, _, _ = simulate(u, design)
        residues = [settled_mean(bits) - level]
        for _ in range(starts):
            bits, _, _ = simulate(u, design, y1=rng.uniform(-0.22, 0.22), y2=rng.uniform(-0.19, 0.19), preset=False)
            residues.append(settled_mean(bits) - level)
        found[level] = (min(residues), max(residues), residues[0])
    return found


# ---------------------------------------------------------------- cross-check
def crosscheck_sqnr(design=FIRST_CUT):
    """SQNR of this loop and of pydsm's simulateDSM on the same NTF, both at -6 dBFS."""
    from pydsm.delsig import simulateDSM

    a1, a2, _, c1, c2 = coefficients(design)
    numerator, denominator = ntf(a1, a2, c1, c2)
    model = (np.roots(numerator), np.roots(denominator), 1.0)
    u = tone()
    ours, _, _ = simulate(u, design)
    theirs = simulateDSM(u / FULL_SCALE, model)[0]
    return sqnr_db(ours), sqnr_db(theirs)


# ---------------------------------------------------------------- table
def table(design, entries):
    a1, a2, c0, c1, c2 = coefficients(design)
    least = least_cs1(TARGETS["kT/C, Cs1"])
    fF = 1e15
    return [
        ("Cs1", design.cs1 * 1e12, "pF",
         f"kT/C at 85 C {entries['kT/C, Cs1']:.1f} dBFS, least for -93 dBFS is {least * 1e12:.2f} pF"),
        ("Ci1", design.ci1 * 1e12, "pF", f"a1 = {a1:.2f} keeps |y1| within 0.22 V"),
        ("Cs2", design.cs2 * 1e12, "pF", f"kT/C {entries['kT/C, Cs2']:.1f} dBFS after shaping, sized for matching of a2"),
        ("Ci2", design.ci2 * 1e12, "pF", f"a2 = {a2:.2f}, a1 a2 c2 = {a1 * a2 * c2:.2f}"),
        ("Cff0", design.cff0 * fF, "fF", f"one unit, c0 = {c0:.0f}"),
        ("Cff1", design.cff1 * fF, "fF", f"{design.cff1 / UNIT_CFF:.0f} units, cross-coupled, a1 c1 = {a1 * c1:.2f}"),
        ("Cff2", design.cff2 * fF, "fF", f"{design.cff2 / UNIT_CFF:.0f} units, c2 = {c2:.0f}"),
        ("SVMA1 NMOS input W", design.width_n * 1e6, "um", "flicker entry at slow_hot, mirrors counted"),
        ("SVMA1 NMOS input L", design.length_n * 1e6, "um", f"W/L = {design.width_n / design.length_n:.0f}, weak inversion"),
        ("SVMA1 PMOS input W", design.width_p * 1e6, "um",
         f"larger, since PMOS flicker is {FLICKER_PMOS / FLICKER_NMOS:.1f} times NMOS at equal area"),
        ("SVMA1 PMOS input L", design.length_p * 1e6, "um", f"W/L = {design.width_p / design.length_p:.0f}, weak inversion"),
        ("virtual ground Cp", virtual_ground_capacitance(design) * 1e12, "pF",
         f"inputs' gate capacitance plus {design.cp_fixed * 1e12:.2f} pF, beta = {feedback_factor(design):.3f}"),
        ("SVMA1 CL_eff", effective_load(design) * 1e12, "pF", "Cs2, Cff1, wiring and Ci1 in series with Cs1 + Cp"),
        ("SVMA1 kb", design.mirror_ratio, "", f"as built, xi = {mirror_excess(design):.2f}, thermal {entries['SVMA1 thermal']:.1f} dBFS"),
    ]


def main():
    design = FIRST_CUT
    entries = split(design)
    a1, a2, c0, c1, c2 = coefficients(design)

    print("Loop")
    numerator, denominator = ntf(a1, a2, c1, c2)
    print(f"  a1 = {a1:.3f}  a2 = {a2:.3f}  c0:c1:c2 = {c0:.0f}:{c1:.0f}:{c2:.0f}")
    print(f"  NTF numerator {numerator.tolist()}, denominator {np.round(denominator, 12).tolist()}")
    print(f"  Cff1 not crossed: poles at |z| = {np.abs(poles(a1, a2, c1, c2, crossed=False)).round(3).tolist()}")
    peak1, peak2 = swings(design)
    print(f"  swings: |y1| <= {peak1:.3f} V, |y2| <= {peak2:.3f} V (-6 dBFS tones, DC within +-0.5 FS)")

    print()
    print("Design values")
    rows = table(design, entries)
    width = max(len(row[0]) for row in rows)
    for name, value, unit, reason in rows:
        print(f"  {name:<{width}}  {value:8.2f}  {unit:<3}  {reason}")

    print()
    print("In-band noise at -6 dBFS (85 C)")
    for name, value in entries.items():
        verdict = "meets" if value <= TARGETS[name] else "misses"
        print(f"  {name:<18} {value:8.1f} dBFS   target {TARGETS[name]:7.1f}   {verdict}")
    print(f"  {'total':<18} {total_dbfs(entries):8.1f} dBFS")
    print(f"  SNDR estimate {sndr_estimate(entries):.1f} dB, SQNR {sqnr_db(simulate(tone(), design)[0]):.1f} dB")
    print(f"  settling: the error at a fixed step may vary by {100 * settling_variation_limit():.2f} % "
          f"of the step over |y1| <= 0.22 V")
    print(f"  SVMA1 thermal meets its target with kb <= {mirror_ratio_for_target(design):.2f}")
    needed = cs1_for_svma1_targets(design)
    print("  SVMA1 thermal and flicker meet their targets with Cs1 = "
          + (f"{needed * 1e12:.2f} pF and Ci1 = {needed / a1 * 1e12:.1f} pF" if needed else "no value up to 6 pF"))

    print()
    print("Review cases")
    clean, noisy = settling_noise_case(design)
    print(f"  uniform +-0.05 % settling error: SNDR {clean:.1f} -> {noisy:.1f} dB")
    for level, (low, high, reset) in mean_residue_case(design).items():
        print(f"  64-bit mean residue at {level:+.1f} FS: {low:+.4f} to {high:+.4f} FS (from reset {reset:+.4f})")

    print()
    ours, theirs = crosscheck_sqnr(design)
    print(f"Cross-check: SQNR {ours:.2f} dB here, {theirs:.2f} dB from pydsm simulateDSM on the same NTF")


if __name__ == "__main__":
    main()
