# Charge gain and linearity fit tests

import re
import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "linearity_fit.py"

CHARGES = (1.0, 25.75, 50.5, 75.25, 100.0)

# Keep these residuals orthogonal to the line on CHARGES to leave the fit unchanged
RESIDUALS_MV = (2.25, -4.0, 1.0, 1.0, -0.25)


def progress(text):
    print(f"linearity_fit: {text}", flush=True)


def run_script(*arguments):
    return script_runner.run_script(SCRIPT, *arguments)


def peaks(gain_mv, intercept_mv, residuals_mv=(0.0,) * len(CHARGES)):
    return [(charge, (intercept_mv + gain_mv * charge + residual) * 1e-3)
            for charge, residual in zip(CHARGES, residuals_mv)]


class LinearityFitTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)
        self.path = self.folder / "linearity_peaks.txt"

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, points):
        self.path.write_text("".join(f"peak {charge:g} {peak:.9e}\n" for charge, peak in points))

    def fit(self, points):
        self.write(points)
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith("read linearity_peaks.txt"), result.stdout)
        figures = {name: float(value)
                   for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
        self.assertEqual(list(figures), ["gain_mv_per_fc", "nonlinearity_pct"], result.stdout)
        residuals = [(float(charge), float(residual)) for charge, residual
                     in re.findall(r"^point (\S+) fC: .*residual (\S+) mV$", result.stdout, re.M)]
        self.assertEqual(len(residuals), len(points), result.stdout)
        return figures, dict(residuals)

    def expect_failure(self, arguments=None):
        result = run_script(*([self.folder] if arguments is None else arguments))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertNotIn(" = ", result.stdout)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    def test_straight_line(self):
        progress("exact line at 8 mV/fC and at 7.3 mV/fC")
        for gain, intercept in ((8.0, 2.0), (7.3, -5.0)):
            with self.subTest(gain=gain):
                figures, residuals = self.fit(peaks(gain, intercept))
                self.assertAlmostEqual(figures["gain_mv_per_fc"], gain, delta=1e-4)
                self.assertAlmostEqual(figures["nonlinearity_pct"], 0.0, delta=1e-4)
                for residual in residuals.values():
                    self.assertAlmostEqual(residual, 0.0, delta=1e-3)

    def test_worst_point_below_and_above(self):
        progress("worst point 4 mV below, then above the line, in both file orders")
        for sign in (1, -1):
            for order in ("forward", "reversed"):
                with self.subTest(sign=sign, order=order):
                    points = peaks(8.0, 2.0, [sign * residual for residual in RESIDUALS_MV])
                    if order == "reversed":
                        points.reverse()
                    figures, residuals = self.fit(points)
                    self.assertAlmostEqual(figures["gain_mv_per_fc"], 8.0, delta=1e-4)
                    self.assertAlmostEqual(figures["nonlinearity_pct"], 0.5, delta=1e-4)
                    for charge, residual in zip(CHARGES, RESIDUALS_MV):
                        self.assertAlmostEqual(residuals[charge], sign * residual, delta=1e-3)

    def test_repeated_charges(self):
        progress("repeated charges are fitted as separate points")
        points = peaks(8.0, 0.0)
        points += [(CHARGES[1], points[1][1] + 0.002), (CHARGES[1], points[1][1] - 0.002)]
        figures, _ = self.fit(points)
        self.assertAlmostEqual(figures["gain_mv_per_fc"], 8.0, delta=1e-4)
        self.assertAlmostEqual(figures["nonlinearity_pct"], 0.25, delta=1e-3)

    def test_missing_inputs(self):
        progress("missing run folder and file")
        with self.subTest(case="no folder and no SIGNOFF_DIR"):
            self.expect_failure(arguments=[])
        with self.subTest(case="no linearity_peaks.txt"):
            self.expect_failure()
        with self.subTest(case="empty file"):
            self.path.write_text("\n")
            self.expect_failure()

    def test_garbled_file(self):
        progress("garbled linearity_peaks.txt")
        cases = {
            "non-numeric peak": "peak 50.5 0.4O6",
            "non-numeric charge": "peak fifty 0.406",
            "missing field": "peak 50.5",
            "extra field": "peak 50.5 0.406 mV",
            "unknown line": "peek 50.5 0.406",
        }
        for name, line in cases.items():
            with self.subTest(case=name):
                self.write(peaks(8.0, 2.0))
                lines = self.path.read_text().splitlines()
                lines[2] = line
                self.path.write_text("\n".join(lines) + "\n")
                self.expect_failure()

    def test_too_few_charges(self):
        progress("fewer than three distinct charges")
        for points in (peaks(8.0, 2.0)[:2], [(10.0, 0.08), (10.0, 0.081), (20.0, 0.16), (20.0, 0.161)]):
            with self.subTest(points=len(points)):
                self.write(points)
                self.expect_failure()


if __name__ == "__main__":
    unittest.main()
