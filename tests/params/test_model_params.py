import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_params as mp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "params"


def settling_sine(f_final, f_extra, tau, stop, step=5e-12):
    """A sine whose frequency settles exponentially onto f_final."""
    t = np.arange(0, stop, step)
    phase = 2 * math.pi * (f_final * t + f_extra * tau * (1 - np.exp(-t / tau)))
    return t, np.sin(phase)


class Tables(unittest.TestCase):
    def test_frequency_known_answer(self):
        table = mp.read_table(CASES / "sine.table", ["tap", "tap_q", "tank"])
        frequency = mp.window_frequency(table["time"], table["tap"], 0.1e-9, 2.9e-9)
        self.assertAlmostEqual(frequency / 4e9, 1.0, places=5)
        self.assertAlmostEqual(mp.amplitude(table["time"], table["tank"], 0, 3e-9), 1.1, delta=0.005)

    def test_quadrature_lag(self):
        table = mp.read_table(CASES / "sine.table", ["tap", "tap_q"])
        self.assertAlmostEqual(mp.quadrature_lag(table["time"], table["tap"], table["tap_q"], 0, 3e-9), 90, delta=0.5)
        self.assertAlmostEqual(mp.quadrature_lag(table["time"], table["tap_q"], table["tap"], 0, 3e-9), 270, delta=0.5)

    def test_garbled_table_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.read_table(CASES / "garbled_wave.table", ["tap"])

    def test_missing_table_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.read_table(CASES / "nowhere.table", ["tap"])

    def test_missing_column_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.read_table(CASES / "sine.table", ["tap", "v(en)"])


class Frequency(unittest.TestCase):
    def test_settling_is_extrapolated(self):
        t, x = settling_sine(4.0e9, 5e6, 3e-9, 7e-9)
        last = mp.window_frequency(t, x, 5e-9, 7e-9)
        settled = mp.settled_frequency(t, x, [(1e-9, 3e-9), (3e-9, 5e-9), (5e-9, 7e-9)])
        self.assertGreater(last - 4.0e9, 0.5e6)
        self.assertLess(abs(settled - 4.0e9), 0.3e6)

    def test_too_few_crossings_fail(self):
        t, x = settling_sine(4.0e9, 0, 1e-9, 1e-9)
        with self.assertRaises(mp.MeasureError):
            mp.window_frequency(t, x, 0.9e-9, 1e-9)

    def test_start_time(self):
        t = np.arange(0, 40e-9, 10e-12)
        envelope = np.minimum(1.0, 1e-3 * np.exp(np.maximum(t - 1e-9, 0) / 2e-9))
        x = envelope * np.sin(2 * math.pi * 4e9 * t)
        enable = np.where(t > 0.2e-9, 1.8, 0.0)
        expected = 1e-9 + 2e-9 * math.log(0.9e3) - 0.2e-9
        self.assertAlmostEqual(mp.start_time(t, x, enable, 0.9) / expected, 1.0, delta=0.02)
        with self.assertRaises(mp.MeasureError):
            mp.start_time(t, x * 0, enable, 0.9)


class Grid(unittest.TestCase):
    inductance = 1.4e-9

    def frequency(self, capacitance):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * capacitance))

    def tank(self, bank, varactor):
        return {code: [self.frequency(1.0e-12 + bank * code + c) for c in varactor] for code in (0, 16, 32, 63)}

    def test_fixed_varactor_step_is_exact(self):
        varactor = (40e-15, 30e-15, 22e-15)
        full = self.tank(5e-15, varactor)
        at_vmid = {code: row[1] for code, row in full.items()}
        grid = mp.shifted_grid(at_vmid, 32, full[32], 1)
        for code, row in full.items():
            for got, want in zip(grid[code], row):
                self.assertAlmostEqual(got / want, 1, delta=1e-9)

    def test_step_comes_from_the_tuned_code(self):
        at_vmid = {0: 4.5e9, 32: 4.0e9, 63: 3.6e9}
        grid = mp.shifted_grid(at_vmid, 32, [3.98e9, 4.0e9, 4.02e9], 1)
        for got, want in zip(grid[32], [3.98e9, 4.0e9, 4.02e9]):
            self.assertAlmostEqual(got / want, 1, delta=1e-12)
        # a fixed capacitance step moves f by nearly (f / f_tuned)^3 times as much
        self.assertAlmostEqual((grid[0][2] - grid[0][1]) / 20e6, (4.5 / 4.0) ** 3, delta=0.02)
        self.assertAlmostEqual((grid[63][1] - grid[63][0]) / 20e6, (3.6 / 4.0) ** 3, delta=0.02)

    def test_falling_row_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.shifted_grid({32: 4.0e9, 0: 4.5e9}, 32, [4.02e9, 4.0e9, 3.98e9], 1)

    def test_row_off_its_vmid_point_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.shifted_grid({32: 4.0e9, 0: 4.5e9}, 32, [3.98e9, 4.01e9, 4.02e9], 1)

    def test_missing_tuned_code_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.shifted_grid({0: 4.5e9}, 32, [3.98e9, 4.0e9, 4.02e9], 1)

    def test_nearest_code_both_orders(self):
        self.assertEqual(mp.nearest_code({31: 4.006e9, 32: 3.995e9}, 4e9), 32)
        self.assertEqual(mp.nearest_code({32: 3.995e9, 31: 4.006e9}, 4e9), 32)
        self.assertEqual(mp.nearest_code({31: 4.004e9, 32: 3.999e9, 0: 4.5e9}, 4e9), 32)
        self.assertEqual(mp.nearest_code({32: 3.998e9, 31: 4.0005e9}, 4e9), 31)
        with self.assertRaises(mp.MeasureError):
            mp.nearest_code({}, 4e9)


class NoiseTable(unittest.TestCase):
    def test_frequency_scale(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise1.table"
            path.write_text(" frequency inoise_spectrum\n 1e3 2e-10\n 1e4 1e-10\n 1e5 5e-11\n")
            table = mp.read_table(path, ["inoise_spectrum"], scale="frequency")
            self.assertEqual(list(table["frequency"]), [1e3, 1e4, 1e5])
            self.assertAlmostEqual(table["inoise_spectrum"][1], 1e-10)
            with self.assertRaises(mp.MeasureError):
                mp.read_table(path, ["inoise_spectrum"])


class ImpulseSensitivity(unittest.TestCase):
    def kicked(self, gamma, charge=1e-14, qmax=1e-12):
        period = 250e-12
        t = np.arange(0, 24e-9, 2.5e-12)
        kicks = [3e-9 + k * 1.0125e-9 for k in range(20)]
        phase = 2 * math.pi * t / period
        for kick in kicks:
            theta = 2 * math.pi * ((kick / period) % 1.0)
            phase = phase + np.where(t >= kick, gamma(theta) * charge / qmax, 0.0)
        return t, np.sin(2 * math.pi * t / period), np.sin(phase), kicks

    def test_known_rms(self):
        t, reference, x, kicks = self.kicked(lambda theta: math.cos(theta))
        period, steps = mp.phase_steps(t, x, t, reference, kicks, 0.1e-9)
        self.assertAlmostEqual(period, 250e-12, delta=1e-15)
        self.assertAlmostEqual(mp.isf_rms(period, steps, 1e-14, 1e-12), 1 / math.sqrt(2), delta=0.03)

    def test_advance_is_an_earlier_crossing(self):
        t, reference, x, kicks = self.kicked(lambda theta: 0.5)
        period, steps = mp.phase_steps(t, x, t, reference, kicks, 0.1e-9)
        self.assertTrue(all(step < 0 for _, step in steps))
        self.assertAlmostEqual(mp.isf_rms(period, steps, 1e-14, 1e-12), 0.5, delta=0.01)

    def test_few_kicks_fail(self):
        with self.assertRaises(mp.MeasureError):
            mp.isf_rms(250e-12, [(0.1, 1e-15)] * 3, 1e-14, 1e-12)


class Detector(unittest.TestCase):
    def cycles(self, sign):
        phases = np.linspace(-math.pi, math.pi, 9, endpoint=False)
        return [dict(phase=p, charge=sign * -30e-15 * math.sin(p), held=0.1 * math.sin(p), delay=1.8e-9)
                for p in phases]

    def test_lock_and_slope(self):
        cycles = self.cycles(1)
        lock = mp.lock_point(cycles)
        self.assertAlmostEqual(cycles[lock]["phase"], 0.0, delta=0.4)
        self.assertAlmostEqual(mp.held_slope(cycles, lock), 0.1, delta=0.02)

    def test_swapped_sign_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.lock_point(self.cycles(-1))


class Helper(unittest.TestCase):
    def charges(self, up, down, deadzone, sign=1):
        leads = np.arange(3, -3.01, -0.75) * 1e-9
        charge = [sign * (-down * (lead - deadzone) if lead > deadzone else up * (-lead - deadzone) if -lead > deadzone else 0.0)
                  for lead in leads]
        return leads, charge

    def test_known_answer(self):
        up, down, deadzone = mp.helper_pump(*self.charges(20e-6, 25e-6, 0.9e-9))
        self.assertAlmostEqual(up / 20e-6, 1, places=3)
        self.assertAlmostEqual(down / 25e-6, 1, places=3)
        self.assertAlmostEqual(deadzone / 0.9e-9, 1, places=3)

    def test_swapped_sign_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.helper_pump(*self.charges(20e-6, 25e-6, 0.9e-9, sign=-1))


class Flags(unittest.TestCase):
    ERRORS = 0.45e-9 + 0.04e-9 * np.arange(1, 26)

    def sweep(self, threshold):
        return self.ERRORS, self.ERRORS >= threshold, np.zeros(len(self.ERRORS), bool)

    def test_known_answer(self):
        threshold, first = mp.flag_threshold(*self.sweep(0.83e-9))
        self.assertAlmostEqual(threshold / 0.83e-9, 1, places=6)
        self.assertAlmostEqual(self.ERRORS[first] / 0.85e-9, 1, places=6)

    def table(self, up_threshold, dn_threshold, vdd=1.8):
        """The helper run's flag sweeps as the deck drives them, with flags that set at the given errors."""
        t = np.arange(0, 305e-9, 10e-12)

        def edges(times):
            wave = np.zeros_like(t)
            for edge in times:
                wave = np.maximum(wave, np.clip((t - edge) / 50e-12, 0, 1) * ((t - edge) < 1.95e-9))
            return wave * vdd

        errors = 0.45e-9 + 0.04e-9 * np.arange(mp.FLAG_CYCLES)
        ref, div, up_seen, dn_seen = (np.zeros_like(t) for _ in range(4))
        for side, threshold in (("up", up_threshold), ("dn", dn_threshold)):
            firsts = mp.FLAG_FIRST[side] + mp.FLAG_PERIOD * np.arange(mp.FLAG_CYCLES)
            early, late = (edges(firsts), edges(firsts + errors))
            ref += early if side == "up" else late
            div += late if side == "up" else early
            own = up_seen if side == "up" else dn_seen
            for first, error in zip(firsts, errors):
                if error >= threshold:
                    own[(t >= first + 1.5e-9) & (t < first + 3.4e-9)] = vdd
        return {"time": t, "v(ref_fll)": ref, "v(div32)": div, "v(up_seen)": up_seen, "v(dn_seen)": dn_seen,
                "charge": np.zeros_like(t)}

    def test_each_side_reads_its_own_sweep(self):
        for up, dn in ((0.83e-9, 0.55e-9), (0.55e-9, 0.83e-9)):
            table = self.table(up, dn)
            read_up = mp.flag_threshold(*mp.flag_sweep(table, "up", 1.8)[:3])[0]
            read_dn = mp.flag_threshold(*mp.flag_sweep(table, "dn", 1.8)[:3])[0]
            self.assertAlmostEqual(read_up / up, 1, places=3)
            self.assertAlmostEqual(read_dn / dn, 1, places=3)

    def test_swapped_flags_fail(self):
        table = self.table(0.83e-9, 0.55e-9)
        table["v(up_seen)"], table["v(dn_seen)"] = table["v(dn_seen)"], table["v(up_seen)"]
        with self.assertRaises(mp.MeasureError):
            mp.flag_threshold(*mp.flag_sweep(table, "up", 1.8)[:3])

    def test_set_at_the_start_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.flag_threshold(*self.sweep(0.1e-9))

    def test_never_set_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.flag_threshold(*self.sweep(2e-9))

    def test_clearing_again_fails(self):
        errors, flags, others = self.sweep(0.83e-9)
        flags[-3] = False
        with self.assertRaises(mp.MeasureError):
            mp.flag_threshold(errors, flags, others)

    def test_other_flag_fails(self):
        errors, flags, others = self.sweep(0.83e-9)
        others[5] = True
        with self.assertRaises(mp.MeasureError):
            mp.flag_threshold(errors, flags, others)

    def test_missing_edge_fails(self):
        table = self.table(0.83e-9, 0.55e-9)
        table["v(div32)"] = np.zeros_like(table["time"])
        with self.assertRaises(mp.MeasureError):
            mp.flag_sweep(table, "up", 1.8)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(mp.worst_leak([1e-10, -3e-10, 2e-10]), -3e-10)
        self.assertEqual(mp.worst_leak([2e-10, -3e-10, 1e-10][::-1]), -3e-10)
        self.assertEqual(mp.worst_leak([3e-10, -1e-10]), 3e-10)
        self.assertEqual(mp.worst_leak([-1e-10, 3e-10]), 3e-10)

    def test_empty_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.worst_leak([])


class Filter(unittest.TestCase):
    def admittance(self, f, r, c1, c2):
        s = 2j * math.pi * f
        return s * c2 + 1 / (r + 1 / (s * c1))

    def test_known_answer(self):
        points = [(f, self.admittance(f, 26e3, 12e-12, 0.47e-12)) for f in (1e9, 1e5, 1e6)]
        r, c1, c2 = mp.loop_filter(points)
        self.assertAlmostEqual(r / 26e3, 1, delta=0.01)
        self.assertAlmostEqual(c1 / 12e-12, 1, delta=0.01)
        self.assertAlmostEqual(c2 / 0.47e-12, 1, delta=0.01)

    def test_garbled_fails(self):
        points = [(f, -self.admittance(f, 26e3, 12e-12, 0.47e-12)) for f in (1e5, 1e6, 1e9)]
        with self.assertRaises(mp.MeasureError):
            mp.loop_filter(points)


class Noise(unittest.TestCase):
    def test_corner_known_answer(self):
        frequencies = np.logspace(1, 10, 46)
        white = 1e-22
        spectra = [white * (1 + 1e6 / frequencies) * scale for scale in (0.5, 1.5)]
        level, corner = mp.noise_summary(frequencies, spectra, 4e9, 0.0, 300)
        self.assertAlmostEqual(level / white, 1, delta=0.01)
        self.assertAlmostEqual(corner / 1e6, 1, delta=0.1)

    def test_coil_is_added(self):
        frequencies = np.logspace(1, 10, 46)
        spectra = [1e-22 * (1 + 1e6 / frequencies)]
        level, _ = mp.noise_summary(frequencies, spectra, 4e9, 1e-3, 300)
        self.assertAlmostEqual(level, 1e-22 + 4 * mp.BOLTZMANN * 300 * 1e-3, delta=1e-24)

    def test_white_only_fails(self):
        frequencies = np.logspace(1, 10, 46)
        with self.assertRaises(mp.MeasureError):
            mp.noise_summary(frequencies, [np.full(46, 1e-22)], 4e9, 0.0, 300)


class BiasNoise(unittest.TestCase):
    """The bias deck's log and spectrum at tt, and the same deck with its enable held low."""

    def found(self, name):
        return mp.spicerun.measures((CASES / name).read_text())

    def test_line_known_answer(self):
        self.assertAlmostEqual(mp.bias_line(self.found("bias_on.log")) / 20.165e-6, 1, delta=1e-6)

    def test_switched_off_line_fails(self):
        found = self.found("bias_off.log")
        self.assertLess(found["bias_line_a"], 1e-9)
        with self.assertRaises(mp.MeasureError):
            mp.bias_line(found)

    def test_window_both_sides(self):
        for current in (9.9e-6, 40.1e-6, -20e-6):
            with self.assertRaises(mp.MeasureError):
                mp.bias_line({"bias_line_a": current})
        for current in (10.1e-6, 39.9e-6):
            self.assertEqual(mp.bias_line({"bias_line_a": current}), current)

    def test_garbled_line_fails(self):
        with self.assertRaises(mp.spicerun.SpiceError):
            mp.bias_line(self.found("bias_garbled.log"))

    def test_missing_line_fails(self):
        with self.assertRaises(mp.spicerun.SpiceError):
            mp.bias_line({"bias_settle_s": 6e-8})

    def spectrum(self, name):
        return mp.bias_spectrum(mp.read_table(CASES / name, ["line_noise"], scale="frequency"))

    def test_spectrum_known_answer(self):
        frequencies, density = self.spectrum("bias_noise.table")
        self.assertEqual(len(frequencies), 41)
        self.assertAlmostEqual(frequencies[0], 1e4)
        self.assertAlmostEqual(frequencies[-1] / 1e8, 1, places=9)
        # 3.06704734e-12 A/rtHz at 1 MHz in the table
        self.assertAlmostEqual(density[20] / 3.06704734e-12 ** 2, 1, delta=1e-6)
        self.assertGreater(density[0], 10 * density[-1])

    def test_short_spectrum_fails(self):
        with self.assertRaises(mp.MeasureError):
            self.spectrum("bias_noise_short.table")

    def test_garbled_spectrum_fails(self):
        with self.assertRaises(mp.MeasureError):
            self.spectrum("bias_noise_garbled.table")

    def test_missing_spectrum_fails(self):
        with self.assertRaises(mp.MeasureError):
            self.spectrum("nowhere.table")

    def test_input_referred_spectrum_fails(self):
        # The noise run's own input referral divides the tail gate filter out again.
        text = (CASES / "bias_noise.table").read_text().replace("line_noise", "inoise_spectrum", 1)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bias_noise.table"
            path.write_text(text)
            with self.assertRaises(mp.MeasureError):
                mp.bias_spectrum(mp.read_table(path, ["line_noise"], scale="frequency"))


class Writing(unittest.TestCase):
    def test_contract_format(self):
        params = {"corner": "tt", "vdd_v": 1.8, "vctrl_grid_v": [0.4, 0.85, 1.3],
                  "f_code": {63: [3.6e9, 3.61e9, 3.62e9], 0: [4.4e9, 4.41e9, 4.42e9]}, "ref_pn_dbc_hz": -150.0}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            mp.write(path, params)
            lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual(lines[0], "corner tt")
        self.assertEqual(lines[1], "vdd_v 1.8")
        self.assertEqual(lines[2], "vctrl_grid_v 0.4 0.85 1.3")
        self.assertEqual(lines[3], "f_code 0 4.4e+09 4.41e+09 4.42e+09")
        self.assertEqual(lines[4], "f_code 63 3.6e+09 3.61e+09 3.62e+09")
        self.assertEqual(lines[5], "ref_pn_dbc_hz -150")

    def test_non_finite_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mp.MeasureError):
                mp.write(Path(folder) / "model.params", {"leak_a": float("nan")})


if __name__ == "__main__":
    unittest.main()


class Scope(unittest.TestCase):
    class Stop(Exception):
        pass

    class Runner:
        """Records the decks started and stops the measurement at the first result it waits for."""
        def __init__(self):
            self.started = {}

        def start(self, deck, name, params):
            self.started[name] = params
            return name

        def finish(self, job):
            raise Scope.Stop()

    def started(self, scope):
        runner = self.Runner()
        with self.assertRaises(self.Stop):
            mp.measure(runner, corner="tt", vdd=1.8, temp=27, coil_q=11, log=lambda text: None, scope=scope)
        return runner.started

    def test_reference_runs_as_long_as_the_isf_only_when_noise_is_measured(self):
        self.assertEqual(self.started("all")["qvco_reference"]["stop_ns"], mp.ISF_NS)
        self.assertEqual(self.started("relock")["qvco_reference"]["stop_ns"], mp.RUN_NS)
        self.assertEqual(self.started("step")["qvco_reference"]["stop_ns"], mp.RUN_NS)
        self.assertLess(mp.RUN_NS, mp.ISF_NS)

    def test_groups(self):
        self.assertEqual(mp.SCOPES["all"], {"helper", "start", "noise"})
        self.assertNotIn("noise", mp.SCOPES["relock"])
        self.assertEqual(mp.SCOPES["step"], set())

    def test_unknown_scope_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.measure(self.Runner(), corner="tt", vdd=1.8, temp=27, coil_q=11, scope="jitter")
