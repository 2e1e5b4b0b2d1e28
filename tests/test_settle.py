# Start-up settling time tests

import math
import re
import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "settle.py"

STEP = 0.1e-6
RECORD = 200e-6
OUT = "v(out)"
CSA = "v(xchan.xcore.csa_out)"
OUT_FINAL = 0.41234
CSA_FINAL = 0.9
BANDS = ("--band", f"{OUT}=0.008", "--band", f"{CSA}=0.002")


def progress(text):
    print(f"settle: {text}", flush=True)


def run_script(*arguments, signoff_dir=None):
    return script_runner.run_script(SCRIPT, *arguments, signoff_dir=signoff_dir)


def times():
    return [k * STEP for k in range(round(RECORD / STEP) + 1)]


# Hold a deviation up to and including the sample at the given time, then a ripple inside the band
def step(final, deviation, until, ripple=0.0):
    last = round(until / STEP)
    return [final + (deviation if k <= last else ripple * (-1) ** k) for k in range(len(times()))]


def exponential(final, start, time_constant):
    return [final + (start - final) * math.exp(-time / time_constant) for time in times()]


class SettleTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)
        self.path = self.folder / "startup_wave.txt"

    def tearDown(self):
        self.scratch.cleanup()

    # Put a decoy column first to catch columns picked by position
    def write(self, out, csa):
        decoy = [1.8 * (1 - math.exp(-time / 50e-6)) for time in times()]
        rows = [f" {'time':<16}{'v(vdd)':<16}{CSA:<24}{OUT:<16}"]
        for row in zip(times(), decoy, csa, out):
            rows.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
        self.path.write_text("\n".join(rows) + "\n")

    def settle(self, out, csa, bands=BANDS):
        self.write(out, csa)
        result = run_script(self.folder, "--file", "startup_wave.txt", *bands)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith("read startup_wave.txt"), result.stdout)
        figures = {name: float(value)
                   for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
        self.assertEqual(list(figures), ["settle_1_us", "settle_2_us", "settle_us"], result.stdout)
        return figures, result.stdout

    def expect_failure(self, arguments):
        result = run_script(*arguments)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertNotIn(" = ", result.stdout)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    def test_worst_column_in_both_orders(self):
        progress("v(out) settles at 30 us and the CSA at 60 us, then the other way round")
        for out_time, csa_time in ((30e-6, 60e-6), (60e-6, 30e-6)):
            with self.subTest(out=out_time, csa=csa_time):
                out = step(OUT_FINAL, 0.020, out_time, ripple=0.003)
                csa = step(CSA_FINAL, -0.005, csa_time, ripple=0.0005)
                figures, _ = self.settle(out, csa)
                self.assertAlmostEqual(figures["settle_1_us"], out_time * 1e6, delta=1e-3)
                self.assertAlmostEqual(figures["settle_2_us"], csa_time * 1e6, delta=1e-3)
                self.assertAlmostEqual(figures["settle_us"], 60.0, delta=1e-3)

    def test_figures_follow_band_order(self):
        progress("settle_1_us belongs to the first --band given")
        out = step(OUT_FINAL, 0.020, 30e-6)
        csa = step(CSA_FINAL, 0.005, 60e-6)
        reversed_bands = ("--band", f"{CSA}=0.002", "--band", f"{OUT}=0.008")
        figures, _ = self.settle(out, csa, bands=reversed_bands)
        self.assertAlmostEqual(figures["settle_1_us"], 60.0, delta=1e-3)
        self.assertAlmostEqual(figures["settle_2_us"], 30.0, delta=1e-3)

    def test_band_width(self):
        progress("deviations just inside and just outside each band")
        cases = ((0.007, 0.0019, 0.0, 0.0), (0.009, -0.0021, 40.0, 40.0), (-0.009, 0.0021, 40.0, 40.0))
        for out_deviation, csa_deviation, out_expected, csa_expected in cases:
            with self.subTest(out=out_deviation, csa=csa_deviation):
                out = step(OUT_FINAL, out_deviation, 40e-6)
                csa = step(CSA_FINAL, csa_deviation, 40e-6)
                figures, _ = self.settle(out, csa)
                self.assertAlmostEqual(figures["settle_1_us"], out_expected, delta=1e-3)
                self.assertAlmostEqual(figures["settle_2_us"], csa_expected, delta=1e-3)

    def test_exponential_settling(self):
        progress("exponential approach from above and from below")
        out = exponential(OUT_FINAL, OUT_FINAL + 0.3, 15e-6)
        csa = exponential(CSA_FINAL, 0.0, 5e-6)
        figures, _ = self.settle(out, csa)

        # Allow one step before the ideal crossing for the last sample outside the band
        out_expected = 15 * math.log(0.3 / 0.008)
        csa_expected = 5 * math.log(0.9 / 0.002)
        self.assertTrue(out_expected - 0.1 <= figures["settle_1_us"] <= out_expected, figures)
        self.assertTrue(csa_expected - 0.1 <= figures["settle_2_us"] <= csa_expected, figures)
        self.assertAlmostEqual(figures["settle_us"], figures["settle_1_us"])

    def test_not_settled(self):
        progress("a column still moving in the last 10 % reports the record length")
        with self.subTest(case="v(out) outside its band at 185 us"):
            figures, stdout = self.settle(step(OUT_FINAL, 0.02, 185e-6), step(CSA_FINAL, 0.0, 0.0))
            self.assertAlmostEqual(figures["settle_1_us"], 200.0, delta=1e-3)
            self.assertAlmostEqual(figures["settle_us"], 200.0, delta=1e-3)
            self.assertIn(f"{OUT} has not settled", stdout)
            self.assertNotIn(f"{CSA} has not settled", stdout)
        with self.subTest(case="v(out) back in its band after 175 us"):
            figures, stdout = self.settle(step(OUT_FINAL, 0.02, 175e-6), step(CSA_FINAL, 0.0, 0.0))
            self.assertAlmostEqual(figures["settle_1_us"], 175.0, delta=1e-3)
            self.assertNotIn("has not settled", stdout)
        with self.subTest(case="CSA output drifting to the end"):
            drift = [CSA_FINAL - 0.05 * (1 - time / RECORD) for time in times()]
            figures, stdout = self.settle(step(OUT_FINAL, 0.02, 30e-6), drift)
            self.assertAlmostEqual(figures["settle_1_us"], 30.0, delta=1e-3)
            self.assertAlmostEqual(figures["settle_2_us"], 200.0, delta=1e-3)
            self.assertAlmostEqual(figures["settle_us"], 200.0, delta=1e-3)
            self.assertIn(f"{CSA} has not settled", stdout)

    def test_settled_from_the_start(self):
        progress("flat record settles at 0 us")
        figures, _ = self.settle(step(OUT_FINAL, 0.0, 0.0), step(CSA_FINAL, 0.0, 0.0))
        self.assertEqual(figures["settle_us"], 0.0)

    def test_run_folder_from_environment(self):
        progress("run folder taken from SIGNOFF_DIR")
        self.write(step(OUT_FINAL, 0.02, 30e-6), step(CSA_FINAL, 0.0, 0.0))
        result = run_script("--file", "startup_wave.txt", *BANDS, signoff_dir=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("settle_us = 30", result.stdout.splitlines())

    def test_missing_inputs(self):
        progress("missing run folder, file and arguments")
        arguments = [self.folder, "--file", "startup_wave.txt", *BANDS]
        with self.subTest(case="no folder and no SIGNOFF_DIR"):
            self.expect_failure(arguments[1:])
        with self.subTest(case="no startup_wave.txt"):
            self.expect_failure(arguments)
        with self.subTest(case="empty file"):
            self.path.write_text("")
            self.expect_failure(arguments)
        self.write(step(OUT_FINAL, 0.02, 30e-6), step(CSA_FINAL, 0.0, 0.0))
        with self.subTest(case="no --file"):
            self.expect_failure([self.folder, *BANDS])
        with self.subTest(case="no --band"):
            self.expect_failure(arguments[:3])
        for band in (OUT, f"{OUT}=8mV", f"{OUT}=0", f"{OUT}=-0.008", "=0.008"):
            with self.subTest(band=band):
                self.expect_failure(arguments[:3] + ["--band", band])

    def test_garbled_file(self):
        progress("garbled startup_wave.txt")
        cases = {
            "non-numeric field": lambda rows: rows.__setitem__(300, rows[300].replace("e-01", "e-0l", 1)),
            "missing field": lambda rows: rows.__setitem__(300, rows[300].rsplit(None, 1)[0]),
            "extra field": lambda rows: rows.__setitem__(300, rows[300] + " 0.5"),
            "no CSA column": lambda rows: rows.__setitem__(0, rows[0].replace("csa_out", "csa_0ut")),
            "no header": lambda rows: rows.pop(0),
        }
        arguments = [self.folder, "--file", "startup_wave.txt", *BANDS]
        for name, change in cases.items():
            with self.subTest(case=name):
                self.write(step(OUT_FINAL, 0.02, 30e-6), step(CSA_FINAL, 0.0, 0.0))
                rows = self.path.read_text().splitlines()
                change(rows)
                self.path.write_text("\n".join(rows) + "\n")
                self.expect_failure(arguments)
        with self.subTest(case="band names a column the file lacks"):
            self.write(step(OUT_FINAL, 0.02, 30e-6), step(CSA_FINAL, 0.0, 0.0))
            self.expect_failure(arguments + ["--band", "v(bias)=0.002"])

    def test_no_samples(self):
        progress("header without samples")
        self.write([], [])
        self.expect_failure([self.folder, "--file", "startup_wave.txt", *BANDS])


if __name__ == "__main__":
    unittest.main()
