#!/usr/bin/env python3
"""Block measurements at one corner, written as the loop model's parameter file."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
BENCH = ROOT / "bench" / "model"
FREF = 125e6
N = 32
BOLTZMANN = 1.380649e-23

# Codes at both ends, both sides of the MSB carry (the bank's largest step
# error) and in the middle of each half, where the lower bits' carries are
# small, so 1/f^2 is close to linear in code between neighbours.
CODES = (0, 16, 31, 32, 48, 63)
MIDDLE = 32
# Five points, because the varactor's slope falls from about 64 to 34 MHz/V
# across the range. Three points gave the band locked at 0.94 V at ss the
# 0.85 to 1.30 V average, 42 MHz/V, where five give 52 MHz/V.
GRID = (0.40, 0.625, 0.85, 1.075, 1.30)
VMID = 0.85
TARGET = N * FREF

# Only the measured code nearest the lock (at vmid) is run across the vctrl
# range. Every other code takes its varactor's change of 1/f^2 from
# that code, as a fixed capacitance step would give. At tt this reads within
# 1.4 MHz of full runs at every code (schematic, codes 0 to 63).

# QVCO runs
RUN_NS = 7.0
WINDOWS_NS = ((1.0, 3.0), (3.0, 5.0), (5.0, 7.0))
SUPPLY_SHIFT = 0.05
BIAS_STEP = 1e-6
ISF_MA = 3.0
ISF_WIDTH = 8e-12  # 2 ps edges around a 6 ps top
ISF_START = 3e-9 + 5e-12
ISF_PERIOD = 1.0125e-9
ISF_NS = 24.5
ISF_SETTLE = 0.4e-9
# At ss the 2 fC kick takes some 41 ns to grow to 90 % of the amplitude.
# 20 ps steps damp the start (50 ns at tt, none at ss), so the run stays at 10 ps.
START_NS = 50.0
START_KICK_MA = 0.05

# Helper run. The charge sweep's last reference cycle ends at 88 ns. The
# flag sweeps' first edges come every 4 ns from 96 ns (up) and 200 ns (down),
# and each cycle is read 3.3 ns after its first edge.
FLL_SWEEP_END = 88e-9
FLAG_FIRST = {"up": 96e-9, "dn": 200e-9}
FLAG_PERIOD = 4e-9
FLAG_CYCLES = 26
FLAG_READ = 3.3e-9

# Detector run
DETECTOR_CYCLES = 9
REF_PERIOD = 8e-9

# The QVCO's bias line must carry its 20 uA at the noise run's operating
# point, within a factor of two. The constant-gm reference itself spans
# 13.7 to 32.6 uA over the corners and temperatures, and a line that is
# switched off carries about a picoampere.
BIAS_LINE_A = 20e-6
BIAS_LINE_FACTOR = 2.0
JITTER_BAND_HZ = (10e3, 100e6)

# CML drive of the samplers
# A sine behind the CML stage's output impedance stands in for the stage,
# whose gain loop needs some 40 ns to settle. Its amplitude is the regulated
# one, so a corner's own swing error is not in the detector's figures.
CML_AMP = 0.15  # each side, 0.3 V differential
CML_R = 300.0
CML_DROP = 0.2


class MeasureError(spicerun.SpiceError):
    pass


# TABLES
def read_table(path, names, scale="time"):
    """Columns of an ngspice wrdata file (single scale, vector names), as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise MeasureError(f"{path} has no data")
    header = lines[0].split()
    missing = [name for name in [scale, *names] if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a garbled row")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {header[0]} is not ascending")
    return {name: data[:, header.index(name)] for name in [scale, *names]}


# WAVEFORMS
def crossings(t, x, level=0.0, rising=True):
    """Times at which x crosses level, interpolated linearly between samples."""
    y = np.asarray(x) - level
    if rising:
        index = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        index = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    return t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def window_frequency(t, x, start, stop):
    edges = crossings(t, x)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than three crossings between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settled_frequency(t, x, windows):
    """Frequency extrapolated from three equal windows (Aitken's delta squared).

    The class-C gate bias settles with some 14 ns, so the frequency still
    creeps when the run ends. The extrapolation is used only where the three
    windows move the same way and the step shrinks; otherwise the last window
    stands."""
    f1, f2, f3 = (window_frequency(t, x, start, stop) for start, stop in windows)
    d1, d2 = f2 - f1, f3 - f2
    if d1 * d2 > 0 and abs(d2) < abs(d1):
        return f3 - d2 * d2 / (d2 - d1)
    return f3


def amplitude(t, x, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return (x[inside].max() - x[inside].min()) / 2


def quadrature_lag(t, i, q, start, stop):
    """Degrees by which q's rising crossings follow i's."""
    edges_i = crossings(t, i)
    edges_q = crossings(t, q)
    edges_i = edges_i[(edges_i >= start) & (edges_i <= stop)]
    if len(edges_i) < 3 or len(edges_q) < 3:
        raise MeasureError("no quadrature crossings")
    period = np.mean(np.diff(edges_i))
    lags = []
    for edge in edges_i[:-1]:
        later = edges_q[edges_q > edge]
        if len(later):
            lags.append((later[0] - edge) / period * 360)
    return float(np.median(lags))


def start_time(t, x, enable, level):
    """From the enable's crossing of level to the first peak of x within 10 % of its final amplitude."""
    begun = crossings(t, enable, level)
    if not len(begun):
        raise MeasureError("the enable never rises")
    final = amplitude(t, x, t[-1] - 2e-9, t[-1])
    if final < 0.05:
        raise MeasureError(f"the QVCO does not start ({final:.3g} V at the end of the run)")
    reached = np.nonzero((t > begun[0]) & (np.abs(x) >= 0.9 * final))[0]
    if not len(reached) or t[reached[0]] > t[-1] - 2.5e-9:
        raise MeasureError("the QVCO does not reach 90 % of its amplitude before the run ends")
    return t[reached[0]] - begun[0]


def phase_steps(t, x, t_reference, x_reference, kicks, settle):
    """Shift of the rising crossings of x against an unkicked run, across each kick.

    Returns, for every kick with a clean segment on each side, the time since
    the last rising crossing before the kick and the step in crossing time
    (positive = later)."""
    edges = crossings(t, x)
    reference = crossings(t_reference, x_reference)
    count = min(len(edges), len(reference))
    if count < 10:
        raise MeasureError("too few crossings for the impulse sensitivity")
    edges, reference = edges[:count], reference[:count]
    if np.max(np.abs(edges[:5] - reference[:5])) > 1e-12:
        raise MeasureError("the kicked and unkicked runs differ before the first kick")
    shift = edges - reference
    period = np.median(np.diff(reference))
    results = []
    bounds = [0.0, *kicks, t[-1]]
    for k, kick in enumerate(kicks):
        before = (reference > bounds[k] + settle) & (reference < kick)
        after = (reference > kick + settle) & (reference < bounds[k + 2])
        if not before.any() or not after.any():
            continue
        previous = reference[reference < kick]
        if not len(previous):
            continue
        results.append(((kick - previous[-1]) / period, shift[after].mean() - shift[before].mean()))
    return period, results


def isf_rms(period, steps, charge, qmax):
    """rms of the normalised ISF from phase steps, Gamma = dphi qmax / dq, weighted over one cycle."""
    if len(steps) < 8:
        raise MeasureError(f"only {len(steps)} kicks could be read")
    phases = np.array([phase for phase, _ in steps]) % 1.0
    gammas = np.array([-2 * math.pi * step / period * qmax / charge for _, step in steps])
    order = np.argsort(phases)
    phases, gammas = phases[order], gammas[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    weights = (gaps + np.roll(gaps, 1)) / 2
    return float(math.sqrt(np.sum(weights * gammas ** 2) / np.sum(weights)))


def detector(table, frequency, vdd):
    """Charge into vctrl, held level and pulse for each reference cycle of the detector run."""
    t = table["time"]
    refs = crossings(t, table["v(ref)"], vdd / 2)
    samples = crossings(t, table["v(smp)"], vdd / 2, rising=False)
    pulse_on = crossings(t, table["v(pulse)"], vdd / 2)
    pulse_off = crossings(t, table["v(pulse)"], vdd / 2, rising=False)
    edges = crossings(t, table["cml"])
    cycles = []
    for k in range(1, DETECTOR_CYCLES + 1):
        if k + 1 >= len(refs):
            raise MeasureError(f"the detector run has no reference cycle {k}")
        begin, end = refs[k] - 0.5e-9, refs[k + 1] - 0.5e-9
        sample = samples[(samples > refs[k]) & (samples < end)]
        rise = pulse_on[(pulse_on > refs[k]) & (pulse_on < end)]
        if not len(sample) or not len(rise):
            raise MeasureError(f"no sampling edge or pulse in reference cycle {k}")
        fall = pulse_off[pulse_off > rise[0]]
        if not len(fall) or fall[0] > end:
            raise MeasureError(f"the pulse of reference cycle {k} does not end")
        nearest = edges[np.argmin(np.abs(edges - sample[0]))]
        phase = (2 * math.pi * frequency * (sample[0] - nearest) + math.pi) % (2 * math.pi) - math.pi
        charge = np.interp(end, t, table["charge"]) - np.interp(begin, t, table["charge"])
        centre = (rise[0] + fall[0]) / 2
        held = np.interp(centre, t, table["held"])
        cycles.append(dict(phase=phase, charge=charge, width=fall[0] - rise[0], delay=centre - sample[0], held=held))
    cycles.sort(key=lambda cycle: cycle["phase"])
    return cycles


def lock_point(cycles):
    """Index of the cycle nearest the zero of charge where the charge falls with phase."""
    phases = [cycle["phase"] for cycle in cycles]
    charges = [cycle["charge"] for cycle in cycles]
    for k in range(len(cycles) - 1):
        if charges[k] >= 0 > charges[k + 1]:
            zero = phases[k] + charges[k] / (charges[k] - charges[k + 1]) * (phases[k + 1] - phases[k])
            return min(range(len(cycles)), key=lambda j: abs(phases[j] - zero))
    raise MeasureError("the detector's charge never falls through zero, so the sign is wrong or the pump is dead")


def held_slope(cycles, at):
    """Held differential volts per radian from a line through the cycles either side of the lock point."""
    picked = [cycles[j] for j in range(max(0, at - 1), min(len(cycles), at + 2))]
    phases = np.array([cycle["phase"] for cycle in picked])
    held = np.array([cycle["held"] for cycle in picked])
    if len(picked) < 2:
        raise MeasureError("too few cycles about the lock point")
    return float(np.polyfit(phases, held, 1)[0])


def helper_pump(leads, charges):
    """Up and down currents and the dead zone from the helper's charge against div32's lead.

    A positive lead (div32 early, oscillator fast) must give a negative charge.
    Each side is fitted with a line over those leads where the charge is at
    least a fifth of the largest, away from the dead zone's rounded edge."""
    leads, charges = np.asarray(leads), np.asarray(charges)
    largest = np.max(np.abs(charges))
    if largest == 0:
        raise MeasureError("the helper gives no charge")
    down = (leads > 0) & (charges < -0.2 * largest)
    up = (leads < 0) & (charges > 0.2 * largest)
    if np.count_nonzero(down) < 2 or np.count_nonzero(up) < 2:
        raise MeasureError("the helper's charge has the wrong sign or too few points beyond its dead zone")
    slope_down, offset_down = np.polyfit(leads[down], charges[down], 1)
    slope_up, offset_up = np.polyfit(-leads[up], charges[up], 1)
    current_down, current_up = -slope_down, slope_up
    if current_down <= 0 or current_up <= 0:
        raise MeasureError("a helper current runs the wrong way")
    deadzone = (offset_down / slope_down * -1 + -offset_up / slope_up) / 2
    return current_up, current_down, deadzone


def flag_threshold(errors, flags, others):
    """Timing error from which a helper flag is set, from cycles of rising error.

    The flag must be clear in the first cycle, set in the last and never clear
    again once set, and the other flag must stay clear throughout. The
    threshold is taken halfway between the last clear cycle and the first set one."""
    errors, flags, others = np.asarray(errors, float), np.asarray(flags, bool), np.asarray(others, bool)
    if len(errors) < 3 or len(flags) != len(errors) or len(others) != len(errors):
        raise MeasureError("the flag sweep has too few cycles or unequal columns")
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("the flag sweep's timing error does not rise from cycle to cycle")
    if others.any():
        raise MeasureError("the flag of the other direction was set, so the detector's sign is swapped")
    if flags[0]:
        raise MeasureError(f"the flag is set at {errors[0] * 1e9:.3f} ns, the sweep's smallest error")
    if not flags[-1]:
        raise MeasureError(f"the flag is still clear at {errors[-1] * 1e9:.3f} ns, the sweep's largest error")
    first = int(np.argmax(flags))
    if not flags[first:].all():
        raise MeasureError("the flag clears again at a larger error")
    return float((errors[first - 1] + errors[first]) / 2), first


def flag_sweep(table, side, vdd):
    """Error, flags and charge of each read cycle of one flag sweep (side "up" or "dn")."""
    t = table["time"]
    early, late = ("v(ref_fll)", "v(div32)") if side == "up" else ("v(div32)", "v(ref_fll)")
    own, other = ("v(up_seen)", "v(dn_seen)") if side == "up" else ("v(dn_seen)", "v(up_seen)")
    firsts = crossings(t, table[early], vdd / 2)
    seconds = crossings(t, table[late], vdd / 2)
    errors, flags, others, charges = [], [], [], []
    for k in range(1, FLAG_CYCLES):
        nominal = FLAG_FIRST[side] + k * FLAG_PERIOD
        first = firsts[np.abs(firsts - nominal) < FLAG_PERIOD / 4]
        if len(first) != 1:
            raise MeasureError(f"the {side} flag sweep has no first edge in cycle {k}")
        second = seconds[(seconds > first[0]) & (seconds < first[0] + FLAG_READ)]
        if not len(second):
            raise MeasureError(f"the {side} flag sweep has no second edge in cycle {k}")
        read = first[0] + FLAG_READ
        if read > t[-1]:
            raise MeasureError(f"the flag run ends before cycle {k} is read")
        errors.append(second[0] - first[0])
        flags.append(np.interp(read, t, table[own]) > vdd / 2)
        others.append(np.interp(read, t, table[other]) > vdd / 2)
        charges.append(np.interp(read, t, table["charge"]) - np.interp(first[0] - 0.5e-9, t, table["charge"]))
    return errors, flags, others, charges


def nearest_code(at_vmid, target):
    """The measured code whose frequency at vmid lies nearest the target."""
    if not at_vmid:
        raise MeasureError("no QVCO frequency at vmid")
    return min(at_vmid, key=lambda code: (abs(at_vmid[code] - target), code))


def shifted_grid(at_vmid, tuned, row, middle):
    """f(code, vctrl) from each code's frequency at vmid and the full row of one code.

    Every code gets the tuned code's change of 1/f^2 across vctrl, which is
    what a varactor that adds the same capacitance at every code gives."""
    if tuned not in at_vmid or not 0 <= middle < len(row):
        raise MeasureError("the tuned code or its vmid point is missing")
    if abs(row[middle] - at_vmid[tuned]) > 1e-9 * row[middle]:
        raise MeasureError("the tuned code's row does not pass through its frequency at vmid")
    if any(later <= earlier for earlier, later in zip(row, row[1:])):
        raise MeasureError(f"the QVCO frequency does not rise with vctrl at code {tuned}")
    steps = [1 / f ** 2 - 1 / row[middle] ** 2 for f in row]
    grid = {}
    for code, frequency in sorted(at_vmid.items()):
        inverse = [1 / frequency ** 2 + step for step in steps]
        if min(inverse) <= 0:
            raise MeasureError(f"code {code} can't take the varactor's step of 1/f^2")
        grid[code] = [1 / math.sqrt(value) for value in inverse]
    return grid


def worst_leak(leaks):
    """The current of largest magnitude, with its sign."""
    if not leaks:
        raise MeasureError("no leakage figures")
    return max(leaks, key=abs)


def loop_filter(admittances):
    """R, C1 and C2 from vctrl's admittance at a low, a middle and a high frequency.

    C2 is read at the high frequency, where the R C1 branch is open. The
    branch's impedance at the middle frequency then gives R and C1, and the
    low frequency must see C1 + C2."""
    (f_low, y_low), (f_mid, y_mid), (f_high, y_high) = sorted(admittances)
    c2 = y_high.imag / (2 * math.pi * f_high)
    branch = 1 / (y_mid - 1j * 2 * math.pi * f_mid * c2)
    r = branch.real
    c1 = -1 / (2 * math.pi * f_mid * branch.imag)
    total = y_low.imag / (2 * math.pi * f_low)
    if not (r > 0 and c1 > 0 and c2 > 0) or abs(total - (c1 + c2)) > 0.1 * total:
        raise MeasureError(f"the admittance of vctrl is no R-C1 branch beside C2 (R {r:.4g}, C1 {c1:.4g}, "
                           f"C2 {c2:.4g}, low-frequency C {total:.4g})")
    return r, c1, c2


def noise_summary(frequencies, spectra, f0, coil_conductance, kelvin):
    """Mean over the cycle's bias points of the noise current density, with the coil's loss added.

    Returns the white density at f0 and the frequency below which the mean
    density first reaches twice that (the flicker corner)."""
    mean = np.mean(np.asarray(spectra), axis=0)
    coil = 4 * BOLTZMANN * kelvin * coil_conductance
    log_f = np.log(frequencies)
    white = float(np.exp(np.interp(math.log(f0), log_f, np.log(mean)))) + coil
    above = mean + coil >= 2 * white
    below_f0 = frequencies < f0
    index = np.nonzero(above & below_f0)[0]
    if not len(index):
        raise MeasureError("the tank noise never reaches twice its white level, so no flicker corner was found")
    k = index[-1]
    if k + 1 >= len(frequencies):
        raise MeasureError("the flicker corner lies at the end of the sweep")
    # log-log interpolation between the last point above and the next one
    y0, y1 = math.log(mean[k] + coil), math.log(mean[k + 1] + coil)
    level = math.log(2 * white)
    corner = log_f[k] + (level - y0) / (y1 - y0) * (log_f[k + 1] - log_f[k])
    return white, float(math.exp(corner))


def bias_line(found):
    """The QVCO line's current at the noise run's operating point, held to its design value."""
    (current,) = spicerun.require(found, ["bias_line_a"], "bias")
    if not BIAS_LINE_A / BIAS_LINE_FACTOR <= current <= BIAS_LINE_A * BIAS_LINE_FACTOR:
        raise MeasureError(f"the QVCO's bias line carries {current * 1e6:.4g} uA at the noise run's operating point, "
                           f"outside {BIAS_LINE_A / BIAS_LINE_FACTOR * 1e6:.0f} to {BIAS_LINE_A * BIAS_LINE_FACTOR * 1e6:.0f} "
                           "uA, so its noise is not the running block's")
    return current


def bias_spectrum(table):
    """Frequencies and A^2/Hz of the line's noise current, which must cover the jitter band."""
    frequencies, density = table["frequency"], table["line_noise"] ** 2
    low, high = JITTER_BAND_HZ
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the bias noise spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                           f"short of {low:.4g} to {high:.4g} Hz")
    if not np.all(density > 0):
        raise MeasureError("the bias noise has a point without noise")
    return [float(f) for f in frequencies], [float(value) for value in density]


def coil_inductance():
    text = (ROOT / "ip" / "qvco.spice").read_text()
    found = re.search(r"(?mi)^li\s+\S+\s+\S+\s+([0-9.]+)n\b", text)
    if not found:
        raise MeasureError("ip/qvco.spice has no coil li")
    return float(found[1]) * 1e-9


# RUNS
def bits(code):
    return {f"bit{k}": (code >> k) & 1 for k in range(6)}


def qvco_table(runner, name):
    return read_table(runner.place(name) / "qvco.table", ["tap", "tap_q", "tank", "v(en)", "tank_cm"])


# What each use of the parameters needs. The phase step runs the sampling
# loop alone, so it needs the bands, the detector, the filter and the
# leakage. The relock needs the helper and the start-up times as well, but no
# noise and no supply or bias sensitivity.
SCOPES = {
    "all": {"helper", "start", "noise"},
    "relock": {"helper", "start"},
    "step": set(),
}


def measure(runner, corner=None, vdd=None, temp=None, coil_q=None, log=print, bands_ready=None, scope="all"):
    """Runs the block decks that scope needs through runner at this corner and returns the parameters.

    bands_ready, if given, is called with the band table (vctrl_grid_v and
    f_code) as soon as it is known, before the other blocks are measured."""
    if scope not in SCOPES:
        raise MeasureError(f"unknown measurement scope {scope!r}")
    needs = SCOPES[scope]
    corner = corner or os.environ["SIGNOFF_CORNER"]
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    temp = float(temp if temp is not None else os.environ["SIGNOFF_TEMP"])
    coil_q = float(coil_q if coil_q is not None else os.environ["SIGNOFF_COIL_Q"])
    kelvin = temp + 273.15
    windows = [(start * 1e-9, stop * 1e-9) for start, stop in WINDOWS_NS]
    begun = time.time()

    # QVCO AT VMID
    jobs = {}

    def start(deck, name, **params):
        jobs[name] = runner.start(BENCH / deck, name, params)

    def frequency_of(name):
        runner.finish(jobs[name])
        table = qvco_table(runner, name)
        return settled_frequency(table["time"], table["tap"], windows)

    # The ISF's kicked run is compared with this one, so it runs as long.
    start("qvco_freq.sp", "qvco_reference", vctrl_v=VMID, stop_ns=ISF_NS if "noise" in needs else RUN_NS,
          **bits(MIDDLE))
    for code in CODES:
        if code != MIDDLE:
            start("qvco_freq.sp", f"qvco_c{code}_v085", vctrl_v=VMID, stop_ns=RUN_NS, **bits(code))

    runner.finish(jobs["qvco_reference"])
    reference = qvco_table(runner, "qvco_reference")
    t = reference["time"]
    f_middle = settled_frequency(t, reference["tap"], windows)
    lag = quadrature_lag(t, reference["tap"], reference["tap_q"], windows[0][0], t[-1])
    if not 45 <= lag <= 135:
        raise MeasureError(f"Q follows I by {lag:.0f} deg at code {MIDDLE}, so the QVCO started in the wrong sequence")
    at_vmid = {code: f_middle if code == MIDDLE else frequency_of(f"qvco_c{code}_v085") for code in CODES}

    # VCTRL RANGE AND BUFFER LOAD
    tuned = nearest_code(at_vmid, TARGET)
    for volt in GRID:
        if volt != VMID:
            start("qvco_freq.sp", f"qvco_c{tuned}_v{volt * 100:03.0f}", vctrl_v=volt, stop_ns=RUN_NS, **bits(tuned))
    start("qvco_buffers.sp", "qvco_buffers", vctrl_v=VMID, stop_ns=RUN_NS, **bits(MIDDLE))

    # QVCO GRID
    row = [at_vmid[tuned] if volt == VMID else frequency_of(f"qvco_c{tuned}_v{volt * 100:03.0f}") for volt in GRID]
    grid = shifted_grid(at_vmid, tuned, row, GRID.index(VMID))
    f_buffered = frequency_of("qvco_buffers")
    # The real buffers add capacitance that the kit capacitors leave out. It
    # is taken as a constant shift of 1/f^2, which is how a fixed capacitance
    # moves an LC tank.
    shift = 1 / f_buffered ** 2 - 1 / f_middle ** 2

    def corrected(frequency):
        return 1 / math.sqrt(1 / frequency ** 2 + shift)

    f_code = {code: [corrected(frequency) for frequency in frequencies] for code, frequencies in grid.items()}
    log(f"note: vctrl range run at code {tuned}, other codes shifted from it")
    log(f"note: buffers move 1/f^2 by {shift:.4g} s^2 ({corrected(f_middle) - f_middle:+.4g} Hz at code {MIDDLE})")
    if bands_ready:
        bands_ready({"vctrl_grid_v": list(GRID), "f_code": f_code})

    # EVERY BLOCK BUT THE BANDS
    if "noise" in needs:
        start("qvco_freq.sp", "qvco_isf", vctrl_v=VMID, stop_ns=ISF_NS, isf_ma=ISF_MA, **bits(MIDDLE))
        # Pushing is a forward difference against the reference run. Over 50 mV
        # its curvature is far below the other errors of the supply figure.
        start("qvco_freq.sp", "qvco_supply_high", vctrl_v=VMID, stop_ns=RUN_NS, supply_shift=SUPPLY_SHIFT,
              **bits(MIDDLE))
        start("qvco_freq.sp", "qvco_bias_step", vctrl_v=VMID, stop_ns=RUN_NS, bias_step=BIAS_STEP, **bits(MIDDLE))
    if "start" in needs:
        start("qvco_freq.sp", "qvco_start", vctrl_v=VMID, stop_ns=START_NS, en_at_op=0, kick_ma=START_KICK_MA,
              kick_ns=1.0, step_ps=10, **bits(MIDDLE))
    cml = dict(cml_amp=CML_AMP, cml_r=CML_R, cml_drop=CML_DROP)
    start("detector.sp", "detector", **cml)
    if "helper" in needs:
        start("fll.sp", "fll")
    start("leak.sp", "leak", cml_drop=CML_DROP)
    start("filter.sp", "filter", cml_r=CML_R, cml_drop=CML_DROP)
    if "start" in needs:
        start("bias.sp", "bias")
    if "noise" in needs:
        start("pump_noise.sp", "pump_noise", cml_drop=CML_DROP)

    params = {"corner": corner, "vdd_v": vdd, "temp_c": temp, "fref_hz": FREF, "n": N,
              "vctrl_grid_v": list(GRID), "f_code": f_code}
    inductance = coil_inductance()
    noise_job = None
    if "noise" in needs:
        params["pushing_hz_per_v"] = (frequency_of("qvco_supply_high") - f_middle) / SUPPLY_SHIFT
        bias_sens = (frequency_of("qvco_bias_step") - f_middle) / BIAS_STEP

        tank_amp = amplitude(t, reference["tank"], windows[-1][0], windows[-1][1])
        tank_cm = float(np.mean(reference["tank_cm"][(t >= windows[-1][0]) & (t <= windows[-1][1])]))
        qmax = tank_amp / ((2 * math.pi * f_middle) ** 2 * inductance)
        runner.finish(jobs["qvco_isf"])
        kicked = qvco_table(runner, "qvco_isf")
        kicks = []
        while ISF_START + len(kicks) * ISF_PERIOD < t[-1] - ISF_PERIOD:
            kicks.append(ISF_START + len(kicks) * ISF_PERIOD)
        period, steps = phase_steps(kicked["time"], kicked["tank"], t, reference["tank"], kicks, ISF_SETTLE)
        isf = isf_rms(period, steps, ISF_MA * 1e-3 * ISF_WIDTH, qmax)

        noise_job = runner.start(BENCH / "qvco_noise.sp", "qvco_noise",
                                 dict(tank_amp=tank_amp, tank_cm=tank_cm, vctrl_v=VMID))

    if "start" in needs:
        runner.finish(jobs["qvco_start"])
        started = qvco_table(runner, "qvco_start")
        qvco_settle = start_time(started["time"], started["tank"], started["v(en)"], vdd / 2)

    # DETECTOR
    runner.finish(jobs["detector"])
    table = read_table(runner.place("detector") / "detector.table", ["v(ref)", "v(smp)", "v(pulse)", "cml", "held", "charge"])
    cycles = detector(table, 4e9 + 1 / (DETECTOR_CYCLES * REF_PERIOD), vdd)
    lock = lock_point(cycles)
    det_slope = held_slope(cycles, lock)
    if det_slope <= 0:
        raise MeasureError("the held sample falls with phase, so the sampler's sign is swapped")
    params.update({
        "det_phase_rad": [cycle["phase"] for cycle in cycles],
        "det_charge_c": [cycle["charge"] for cycle in cycles],
        "pulse_s": float(np.mean([cycle["width"] for cycle in cycles])),
        "pulse_delay_s": cycles[lock]["delay"],
    })

    # LEAKAGE AND FILTER
    found = spicerun.measures(runner.finish(jobs["leak"]))
    names = [f"leak_v{volt:03d}" for volt in range(40, 131, 10)]
    params["leak_a"] = worst_leak(spicerun.require(found, names, "leak"))

    found = spicerun.measures(runner.finish(jobs["filter"]))
    g_low, b_low, g_mid, b_mid, g_high, b_high, c_hold = spicerun.require(
        found, ["g_low", "b_low", "g_mid", "b_mid", "g_high", "b_high", "c_hold"], "filter")
    r, c1, c2 = loop_filter([(1e5, complex(g_low, b_low)), (1e6, complex(g_mid, b_mid)), (1e9, complex(g_high, b_high))])
    if c_hold <= 0:
        raise MeasureError("the hold capacitance is not positive")
    params.update({"r_ohm": r, "c1_f": c1, "c2_f": c2})

    # HELPER
    if "helper" in needs:
        runner.finish(jobs["fll"])
        table = read_table(runner.place("fll") / "fll.table",
                           ["v(ref_fll)", "v(div32)", "charge", "v(up_seen)", "v(dn_seen)"])
        refs = crossings(table["time"], table["v(ref_fll)"], vdd / 2)
        divs = crossings(table["time"], table["v(div32)"], vdd / 2)
        leads, charges = [], []
        for edge in refs:
            if edge + 4e-9 > min(table["time"][-1], FLL_SWEEP_END):
                break
            nearest = divs[np.argmin(np.abs(divs - edge))]
            leads.append(edge - nearest)
            charges.append(np.interp(edge + 4e-9, table["time"], table["charge"])
                           - np.interp(edge - 4e-9, table["time"], table["charge"]))
        fll_up, fll_dn, deadzone = helper_pump(leads, charges)
        flag = {}
        for side in ("up", "dn"):
            errors, flags, others, sweep_charges = flag_sweep(table, side, vdd)
            flag[side], first = flag_threshold(errors, flags, others)
            log(f"note: {side}_seen set from {flag[side] * 1e9:.3f} ns of timing error, where a cycle pumps "
                f"{abs(sweep_charges[first]) * 1e15:.3g} fC; {abs(sweep_charges[first - 1]) * 1e15:.3g} fC leaves it clear")
        params.update({"fll_up_a": fll_up, "fll_dn_a": fll_dn, "fll_deadzone_s": deadzone,
                       "fll_flag_up_s": flag["up"], "fll_flag_dn_s": flag["dn"]})

    # BIAS AND START-UP
    if "start" in needs:
        bias_found = spicerun.measures(runner.finish(jobs["bias"]))
        (bias_settle,) = spicerun.require(bias_found, ["bias_settle_s"], "bias")
        params.update({"bias_settle_s": bias_settle, "qvco_settle_s": qvco_settle})

    # NOISE
    if "noise" in needs:
        # The noise needs the bias run, which every scope with noise starts.
        line = bias_line(bias_found)
        noise_f, bias_noise = bias_spectrum(read_table(runner.place("bias") / "bias_noise.table", ["line_noise"],
                                                       scale="frequency"))
        found = spicerun.measures(runner.finish(jobs["pump_noise"]))
        (pump_noise,) = spicerun.require(found, ["pump_noise_a2_hz"], "pump_noise")
        runner.finish(noise_job)
        spectra, frequencies = [], None
        for k in range(1, 5):
            table = read_table(runner.place("qvco_noise") / f"noise{k}.table", ["inoise_spectrum"], scale="frequency")
            frequencies = table["frequency"]
            spectra.append(table["inoise_spectrum"] ** 2)
        coil_conductance = 1 / (coil_q * 2 * math.pi * f_middle * inductance)
        tank_noise, flicker = noise_summary(frequencies, spectra, f_middle, coil_conductance, kelvin)
        params.update({
            "isf_rms": isf,
            "qmax_c": qmax,
            "tank_noise_a2_hz": tank_noise,
            "flicker_corner_hz": flicker,
            "pump_noise_a2_hz": pump_noise,
            "sampler_noise_v2": 2 * BOLTZMANN * kelvin / c_hold,
            "det_slope_v_rad": det_slope,
            "bias_noise_f_hz": noise_f,
            "bias_noise_a2_hz": bias_noise,
            "bias_line_a": line,
            "bias_sens_hz_per_a": bias_sens,
            "ref_pn_dbc_hz": -150.0,
        })

    # The loop bench's fit shares the runner, so only these runs count here.
    own = {name: runner.cpu[name] for name in [*jobs, *([noise_job.name] if noise_job else [])]}
    log(f"note: measured ({scope}) in {time.time() - begun:.0f} s, {sum(own.values()):.0f} s of ngspice CPU time")
    log("note: ngspice CPU time by run: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in
                                                       sorted(own.items(), key=lambda item: -item[1])))
    return params


# PARAMETER FILE
COMMENTS = {
    "f_code": "QVCO frequency at each grid voltage; the model interpolates 1/f^2 in code and f in vctrl",
    "det_phase_rad": "positive phase = VCO early",
    "tank_noise_a2_hz": "differential, at the carrier, coil loss from coil_q included",
    "bias_noise_f_hz": "noise of the QVCO's tail gates as a current in its bias line (dc gain), with the bias on at bias_line_a",
    "ref_pn_dbc_hz": "an assumption, not a measurement: the reference's floor at 125 MHz",
}


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"non-finite value {value}")
    return f"{value:.9g}"


def write(path, params):
    lines = []
    for key, value in params.items():
        if key in COMMENTS:
            lines.append(f"# {COMMENTS[key]}")
        if key == "corner":
            lines.append(f"corner {value}")
        elif key == "f_code":
            for code, row in sorted(value.items()):
                lines.append(f"f_code {code} " + " ".join(number(f) for f in row))
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} " + " ".join(number(v) for v in value))
        else:
            lines.append(f"{key} {number(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="measure the loop model's parameters at signoff's corner")
    parser.add_argument("--out", help="parameter file (default: model.params in SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = spicerun.Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        params = measure(runner)
    except (MeasureError, spicerun.SpiceError) as error:
        runner.stop()
        sys.exit(f"model_params: {error}")
    out = Path(args.out) if args.out else folder / "model.params"
    write(out, params)
    for key, value in params.items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    for name, seconds in sorted(runner.cpu.items()):
        print(f"note: {name} took {seconds:.1f} s of CPU time")
    print(f"cpu_s = {sum(runner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
