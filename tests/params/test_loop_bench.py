import importlib.machinery
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
loader = importlib.machinery.SourceFileLoader("loop_bench", str(ROOT / "tools" / "loop_bench"))
spec = importlib.util.spec_from_loader("loop_bench", loader)
loop_bench = importlib.util.module_from_spec(spec)
loader.exec_module(loop_bench)

# Bands of 1/f^2 linear in code, 16 MHz apart near 4 GHz: code 31 at 4.0060 GHz
STEP = 2 * 16e6 / 4e9 ** 3


def band(code):
    return (4.006e9 ** -2 + (code - 31) * STEP) ** -0.5


PARAMS = {"vctrl_grid_v": [0.4, 0.85, 1.3],
          "f_code": {code: [band(code) - 27e6, band(code), band(code) + 18e6] for code in (0, 16, 31, 48, 63)}}


class Bands(unittest.TestCase):
    def test_interpolates_between_measured_codes(self):
        at_vmid = loop_bench.bands_at(PARAMS, 0.85)
        self.assertEqual(sorted(at_vmid), [0, 16, 31, 48, 63])
        self.assertAlmostEqual(loop_bench.band_frequency(at_vmid, 32) / band(32), 1, places=9)
        self.assertAlmostEqual(loop_bench.band_frequency(at_vmid, 40) / band(40), 1, places=9)

    def test_nearest_code(self):
        at_vmid = loop_bench.bands_at(PARAMS, 0.85)
        self.assertEqual(loop_bench.nearest_code(at_vmid), 31)
        # The loop reads 0.3 % faster than the block bench, so 4.000 GHz moves up a code
        self.assertEqual(loop_bench.nearest_code(at_vmid, 1.003), 32)
        self.assertEqual(loop_bench.nearest_code(at_vmid, 0.995), 30)

    def test_kvco_side(self):
        above = loop_bench.kvco_from_bands(PARAMS, 32, True)
        below = loop_bench.kvco_from_bands(PARAMS, 32, False)
        self.assertAlmostEqual(above / 1e6, 18 / 0.45, places=6)
        self.assertAlmostEqual(below / 1e6, 27 / 0.45, places=6)

    def test_missing_bands(self):
        self.assertEqual(loop_bench.bands_at({}, 0.85), {})
        self.assertEqual(loop_bench.bands_at({"vctrl_grid_v": [0.4], "f_code": {31: [4e9]}}, 0.85), {})
        self.assertEqual(loop_bench.kvco_from_bands({}, 32, True), loop_bench.KVCO_GUESS)

class StartLevels(unittest.TestCase):
    SLOW = {"tank_ip": 0.60, "tank_in": 0.50, "tank_qp": 0.52, "tank_qn": 0.54, "tap_ip": 0.49, "tap_in": 0.51,
            "gain_i": 1.5, "pre_qp": 1.30, "pre_qn": 1.28}

    def test_pairs_start_at_their_mean(self):
        levels = loop_bench.start_levels(self.SLOW)
        self.assertAlmostEqual(levels["tank_i"], 0.55)
        self.assertAlmostEqual(levels["tank_q"], 0.53)
        self.assertAlmostEqual(levels["tap_ip"], 0.50)
        self.assertAlmostEqual(levels["tap_in"], 0.50)
        self.assertAlmostEqual(levels["pre_qp"], 1.29)
        self.assertAlmostEqual(levels["pre_qn"], 1.29)
        self.assertAlmostEqual(levels["gain_i"], 1.5)
        self.assertNotIn("tank_ip", levels)

    def test_sides_swapped_give_the_same_levels(self):
        swapped = dict(self.SLOW, tap_ip=0.51, tap_in=0.49, pre_qp=1.28, pre_qn=1.30)
        self.assertEqual(loop_bench.start_levels(swapped), loop_bench.start_levels(self.SLOW))

    def test_missing_tank_fails(self):
        with self.assertRaises(KeyError):
            loop_bench.start_levels({"tank_ip": 0.6, "tap_ip": 0.5, "tap_in": 0.5})


class FakeRunner:
    """Hands back one log for the free-running start and records what was started."""

    def __init__(self, log):
        self.log, self.started = log, []

    def start(self, deck, name, params):
        self.started.append((deck, name, params))
        return type("Job", (), {"name": name, "log": Path("/nowhere") / f"{name}.log"})()

    def finish(self, job):
        return self.log


class CorrectedLock(unittest.TestCase):
    FITTED = {"code": 13, "vlock": 0.8135, "drift": 0.0005, "kvco": 71.2e6,
              "slow": dict(StartLevels.SLOW, tank_qp=0.52, tank_qn=0.54, tap_qp=0.5, tap_qn=0.5)}

    def corrected(self, free_hz):
        runner = FakeRunner(f"pre_frequency = {free_hz:.9e}\npre_vctrl = 8.2e-01\n")
        return loop_bench.corrected_lock(runner, self.FITTED, 1.18e-9), runner

    def test_fast_qvco_starts_lower(self):
        vlock, runner = self.corrected(4.0046e9)
        self.assertAlmostEqual(vlock, 0.813 - 4.6 / 71.2, places=6)
        deck, name, params = runner.started[0]
        self.assertEqual(name, "transistor_free")
        self.assertAlmostEqual(params["vlock"], 0.813)
        self.assertEqual(params["tstop"], loop_bench.TRANSISTOR_ON)

    def test_slow_qvco_starts_higher(self):
        vlock, _ = self.corrected(3.9977e9)
        self.assertAlmostEqual(vlock, 0.813 + 2.3 / 71.2, places=6)

    def test_missing_frequency_fails(self):
        runner = FakeRunner("pre_vctrl = 8.2e-01\n")
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.corrected_lock(runner, self.FITTED, 1.18e-9)

    def test_start_outside_the_range_fails(self):
        with self.assertRaises(loop_bench.BenchError):
            self.corrected(4.04e9)


class VaractorLoad(unittest.TestCase):
    # A kit MIM of 2.0 fF/um2 and 0.76 fF/um of edge at this corner
    AREA, EDGE = 2.0e-15, 0.76e-15

    def squares(self, area=AREA, edge=EDGE):
        return area * 100 + edge * 10, area * 400 + edge * 20

    def test_side_for_a_known_capacitance(self):
        c10, c20 = self.squares()
        for side in (6.0, 15.0, 24.0):
            capacitance = self.AREA * side ** 2 + self.EDGE * side
            self.assertAlmostEqual(loop_bench.mim_side(capacitance, c10, c20), side, places=9)

    def test_denser_kit_gives_a_smaller_square(self):
        loose, dense = self.squares(), self.squares(area=2.2e-15)
        self.assertLess(loop_bench.mim_side(0.45e-12, *dense), loop_bench.mim_side(0.45e-12, *loose))

    def test_garbled_squares_fail(self):
        c10, c20 = self.squares()
        for args in ((0.45e-12, c20, c10), (0.45e-12, c10, 2 * c10), (0.0, c10, c20), (-0.1e-12, c10, c20),
                     (float("nan"), c10, c20)):
            with self.assertRaises(loop_bench.BenchError):
                loop_bench.mim_side(*args)

    class Runner:
        def __init__(self, log):
            self.log, self.params = log, None

        def run(self, deck, name, params):
            self.deck, self.params = deck, params
            return self.log

    def test_reads_the_deck_at_the_fit_point(self):
        c10, c20 = self.squares()
        capacitance = self.AREA * 15.0 ** 2 + self.EDGE * 15.0
        runner = self.Runner(f"c_var_1m = 5.5e-13\nc_var = {capacitance!r}\nc_mim10 = {c10!r}\nc_mim20 = {c20!r}\n")
        found, side = loop_bench.varactor_load(runner, 37, 0.93)
        self.assertEqual(found, capacitance)
        self.assertAlmostEqual(side, 15.0, places=9)
        self.assertEqual(runner.params, dict(vload=0.93, bit0=1, bit1=0, bit2=1, bit3=0, bit4=0, bit5=1))
        self.assertEqual(runner.deck, loop_bench.VARACTOR_DECK)

    def test_missing_figure_fails(self):
        runner = self.Runner("c_var = 4.5e-13\nc_mim10 = 2.1e-13\n")
        with self.assertRaises(loop_bench.spicerun.SpiceError):
            loop_bench.varactor_load(runner, 20, 0.9)


if __name__ == "__main__":
    unittest.main()


class ExtraTemperaturePoint(unittest.TestCase):
    def test_only_the_corner_at_another_temperature(self):
        self.assertTrue(loop_bench.extra_temperature_point("/x/spec/model/tt_temp_125", "tt"))
        self.assertTrue(loop_bench.extra_temperature_point("/x/spec/model/ff_temp_-40", "ff"))
        self.assertFalse(loop_bench.extra_temperature_point("/x/spec/model/tt", "tt"))
        self.assertFalse(loop_bench.extra_temperature_point("/x/spec/model/ss_temp_125", "tt"))
        self.assertFalse(loop_bench.extra_temperature_point("/x/spec/model/tt_sample_3", "tt"))
        self.assertFalse(loop_bench.extra_temperature_point("/x/spec/model/tt_temp_125x", "tt"))
