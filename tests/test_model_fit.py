# Model fit and model run tests

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench
import model_fit as fit
from scarf_measure import MeasureError

import numpy as np

HIT_S = 1e-6
STEP_S = 0.5e-9


def progress(text):
    print(f"model_fit: {text}", flush=True)


def detector_current(grid, charge=10e-15, hit_s=HIT_S):
    # 2 ns rise, 2 ns top, 2 ns fall, as the benches
    age = grid - hit_s
    top = charge / 4e-9
    return np.interp(age, [0, 2e-9, 4e-9, 6e-9], [0, top, top, 0], left=0, right=0)


def core_record(gain, a1, a2, eps, tau_f, stop=8e-6):
    grid = np.arange(0.55e-6, stop, STEP_S)
    detector = detector_current(grid)
    current = fit.respond(fit.core_transfer(gain, a1, a2, eps, tau_f), detector, STEP_S)
    return grid, detector, current


class CoreFitTest(unittest.TestCase):
    def check(self, a1, a2):
        progress(f"core fit with a1 {a1 * 1e9:g} ns and a2 {a2 * 1e18:g} ns2")
        grid, detector, current = core_record(8.0, a1, a2, 0.03, 3e-6)
        found = fit.fit_core(grid, detector, current, HIT_S)
        self.assertAlmostEqual(found["gain"] / 8.0, 1, delta=0.01)
        self.assertAlmostEqual(found["a1"] / a1, 1, delta=0.02)
        self.assertAlmostEqual(found["a2"] / a2, 1, delta=0.03)
        self.assertAlmostEqual(found["eps"], 0.03, delta=0.003)
        self.assertAlmostEqual(found["tau_f"] / 3e-6, 1, delta=0.05)
        self.assertLess(found["fast_error"], 0.002)

    def test_poles_far_apart(self):
        # 56 ns and 4 ns
        self.check(60e-9, 224e-18)

    def test_poles_close(self):
        # 48 ns and 12 ns
        self.check(60e-9, 576e-18)

    def test_complex_poles(self):
        # a2 above a1 squared over four, so the step response rings
        self.check(79e-9, 1700e-18)

    def test_record_without_a_tail_fails(self):
        grid, detector, current = core_record(8.0, 60e-9, 600e-18, 0.03, 3e-6, stop=2e-6)
        with self.assertRaises(MeasureError):
            fit.fit_core(grid, detector, current, HIT_S)

    def test_record_without_charge_fails(self):
        grid, detector, current = core_record(8.0, 60e-9, 600e-18, 0.03, 3e-6)
        with self.assertRaises(MeasureError):
            fit.fit_core(grid, 0 * detector, current, HIT_S)


class ShaperFitTest(unittest.TestCase):
    def check(self, tau_s, tau_z, tau_c):
        progress(f"shaper fit with taus {tau_s * 1e9:g} ns, tauz {tau_z * 1e9:g} ns"
                 f" and tauc {tau_c * 1e9:g} ns")
        grid = np.arange(0.55e-6, 3.5e-6, STEP_S)
        current = -4 * detector_current(grid)
        voltage = fit.respond(fit.shaper_transfer(140e3, tau_s, tau_z, tau_c), current, STEP_S)
        found = fit.fit_shaper(grid, current, voltage, HIT_S)
        self.assertAlmostEqual(found["rt"] / 140e3, 1, delta=0.01)
        self.assertAlmostEqual(found["tau_s"] / tau_s, 1, delta=0.03)
        self.assertAlmostEqual(found["tau_z"] / tau_z, 1, delta=0.05)
        self.assertAlmostEqual(found["tau_c"] / tau_c, 1, delta=0.05)

    def test_zero_over_the_closed_loop_pole(self):
        self.check(20e-9, 10e-9, 3e-9)

    def test_closed_loop_pole_over_the_zero(self):
        self.check(15e-9, 4e-9, 8e-9)

    def test_flat_record_fails(self):
        grid = np.arange(0.55e-6, 3.5e-6, STEP_S)
        with self.assertRaises(MeasureError):
            fit.fit_shaper(grid, 0 * grid, 0 * grid, HIT_S)


class MeasureTest(unittest.TestCase):
    def test_peak_of_a_known_pulse(self):
        progress("peak and peak time of a known pulse")
        times = np.arange(0, 3e-6, 0.1e-9)
        age = np.clip(times - 1.004e-6, 0, None)
        values = 0.43 + 0.05 * (age / 80e-9) * np.exp(1 - age / 80e-9)
        peak, moment, baseline = fit.pulse_peak(times, values, HIT_S)
        self.assertAlmostEqual(peak, 0.05, delta=1e-6)
        self.assertAlmostEqual(moment, 80e-9, delta=0.2e-9)
        self.assertAlmostEqual(baseline, 0.43, delta=1e-9)

    def test_peak_error_either_way(self):
        self.assertAlmostEqual(fit.peak_error_pct(0.101, 0.100), 1.0, places=9)
        self.assertAlmostEqual(fit.peak_error_pct(0.099, 0.100), 1.0, places=9)
        self.assertAlmostEqual(fit.peak_error_pct(0.100, 0.101), 100 / 101, places=9)
        with self.assertRaises(MeasureError):
            fit.peak_error_pct(0.1, 0.0)

    def test_noise_density_of_a_single_pole(self):
        # For R / (1 + s tau) the one-sided noise bandwidth integral is R^2 / (4 tau)
        density = fit.noise_density(lambda s: 1e5 / (1 + s * 100e-9), 1e-3)
        expected = 1e-3 / math.sqrt(1e10 / 400e-9)
        self.assertAlmostEqual(density / expected, 1, delta=0.01)


class ReadTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.path = Path(self.scratch.name) / "block.txt"

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, rows, header="time i(v.xchan.vprobe) v(out)"):
        lines = [header] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
        self.path.write_text("\n".join(lines) + "\n")

    def rows(self):
        return [(k * 1e-9, 1e-9 * (k == 600), 0.43) for k in range(500, 3000)]

    def test_good_record_reads(self):
        self.write(self.rows())
        grid, (current, voltage) = fit.read_block(self.path, ["i(v.xchan.vprobe)", "v(out)"],
                                                  0.55e-6, 2.9e-6, STEP_S, HIT_S)
        self.assertEqual(len(grid), len(current))
        self.assertAlmostEqual(float(np.abs(voltage).max()), 0.0, places=12)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            fit.read_block(self.path, ["v(out)"], 0.55e-6, 2.9e-6, STEP_S, HIT_S)

    def test_missing_column_fails(self):
        self.write(self.rows())
        with self.assertRaises(MeasureError):
            fit.read_block(self.path, ["v(xchan.sum)"], 0.55e-6, 2.9e-6, STEP_S, HIT_S)

    def test_garbled_value_fails(self):
        self.write(self.rows())
        text = self.path.read_text().splitlines()
        text[700] = text[700].replace("e-", "x-", 1)
        self.path.write_text("\n".join(text) + "\n")
        with self.assertRaises(MeasureError):
            fit.read_block(self.path, ["v(out)"], 0.55e-6, 2.9e-6, STEP_S, HIT_S)

    def test_short_record_fails(self):
        self.write(self.rows()[:1000])
        with self.assertRaises(MeasureError):
            fit.read_block(self.path, ["v(out)"], 0.55e-6, 2.9e-6, STEP_S, HIT_S)

    def test_printed_figure(self):
        self.assertEqual(model_bench.printed("a = 1\ntrip_up_mv = 4.5\n", "trip_up_mv", "x"), 4.5)
        for text in ("", "trip_up_mv = 1\ntrip_up_mv = 2\n", "trip_up_mv = nan\n",
                     "trip_up_mv = ok\n"):
            with self.assertRaises(MeasureError):
                model_bench.printed(text, "trip_up_mv", "x")


PARAMETERS = {
    "GAIN": 8.0, "A1": 60e-9, "A2": 600e-18, "EPS": 0.03, "TAUF": 3e-6,
    "RT": 140e3, "TAUS": 25e-9, "TAUZ": 15e-9, "TAUC": 3e-9, "BASELINE": 0.43,
    "NOISE_DENSITY": 2e-12, "DISC_OFFSET": 1e-3, "HYSTERESIS": 4e-3,
}


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is missing")
class ModelRunTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def transfer(self):
        core = {"gain": 8.0, "a1": 60e-9, "a2": 600e-18, "eps": 0.03, "tau_f": 3e-6}
        shaper = {"rt": 140e3, "tau_s": 25e-9, "tau_z": 15e-9, "tau_c": 3e-9}
        return fit.chain_transfer(core, shaper)

    def test_pulse_matches_the_equations(self):
        progress("model pulse against the continuous transfer")
        model_bench.run_model(self.folder, PARAMETERS, [(1000.0, 10.0)], 3000, step_s=0.1e-9)
        times, values = model_bench.read_model_wave(self.folder / "model_wave.txt")
        peak, moment, baseline = fit.pulse_peak(times, values, HIT_S)
        grid = np.arange(0.5e-6, 3e-6, 0.1e-9)
        expected = fit.respond(self.transfer(), detector_current(grid), 0.1e-9)
        expected_peak, expected_moment, _ = fit.pulse_peak(grid, 0.43 + expected, HIT_S)
        self.assertAlmostEqual(baseline, 0.43, delta=1e-9)
        self.assertAlmostEqual(peak / expected_peak, 1, delta=0.003)
        self.assertAlmostEqual(moment, expected_moment, delta=1e-9)

    def test_trigger_edges_follow_the_hysteresis(self):
        progress("trigger edges at the threshold and the hysteresis")
        model_bench.run_model(self.folder, PARAMETERS, [(1000.0, 10.0)], 3000, step_s=0.1e-9)
        events = (self.folder / "model_events.txt").read_text().split("\n")
        rises = [float(line.split()[1]) for line in events if line.startswith("rise")]
        falls = [float(line.split()[1]) for line in events if line.startswith("fall")]
        self.assertEqual((len(rises), len(falls)), (1, 1), events)

        # the default threshold is the baseline plus 8 mV
        grid = np.arange(0.5e-6, 3e-6, 0.1e-9)
        out = fit.respond(self.transfer(), detector_current(grid), 0.1e-9)
        above = grid[out > 0.008 + 1e-3]
        still = grid[out > 0.008 + 1e-3 - 4e-3]
        self.assertAlmostEqual(rises[0] * 1e-9, above[0], delta=1e-9)
        self.assertAlmostEqual(falls[0] * 1e-9, still[-1], delta=1e-9)

    def test_noise_matches_its_density(self):
        progress("model output noise against its density")
        model_bench.run_model(self.folder, PARAMETERS, [], 100000, step_s=1e-9, noise=True,
                              wave=False)
        fields = [line.split() for line in (self.folder / "model_events.txt").read_text().split("\n")
                  if line.startswith("mean")]
        rms = float(fields[0][2])
        frequencies = np.logspace(2, 9, 4000)
        power = np.abs(self.transfer()(2j * np.pi * frequencies)) ** 2
        expected = 2e-12 * math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies)))
        self.assertAlmostEqual(rms / expected, 1, delta=0.1)

    def test_unordered_hits_fail(self):
        with self.assertRaises(MeasureError):
            model_bench.run_model(self.folder, PARAMETERS, [(2000.0, 10.0), (1000.0, 10.0)], 3000)

    def test_garbled_parameters_fail(self):
        path = self.folder / "model_parameters.txt"
        path.write_text("GAIN 8\nA1 sixty\n")
        with self.assertRaises(MeasureError):
            model_bench.read_parameters(path)
        path.write_text("GAIN 8 9\n")
        with self.assertRaises(MeasureError):
            model_bench.read_parameters(path)


if __name__ == "__main__":
    unittest.main()
