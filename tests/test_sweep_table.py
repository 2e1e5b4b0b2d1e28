# Sweep results table tests

import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sweep_table.py"

CONFIG = """
[[spec]]
name = "undershoot"
figure = "undershoot.undershoot_pct"
max = 1

[[spec]]
name = "csa_stability"
figure = "csa_loop.phase_margin_deg"
min = 50

[[spec]]
name = "peaking"
figure = "pulse.peaking_ns"
min = 60
max = 100
"""

HEADER = "row,where,value,unit,netlist\n"


def progress(text):
    print(f"sweep_table: {text}", flush=True)


class SweepTableTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)
        self.config = self.folder / "sweep.toml"
        self.config.write_text(CONFIG)
        self.values = self.folder / "values.csv"
        self.output = self.folder / "table.rst"

    def tearDown(self):
        self.scratch.cleanup()

    def run_table(self, text, config=None):
        self.values.write_text(text)
        return script_runner.run_script(
            SCRIPT, config or self.config, self.values, "--title", "Crossings",
            "--command", "make crossings", "--output", self.output,
            "--netlist", "the extracted core")

    def table(self, text):
        result = self.run_table(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = {}
        for block in self.output.read_text().split("   * - ")[2:]:
            cells = [cell.strip() for cell in block.split("\n     - ")]
            rows[(cells[0], cells[1])] = cells
        return result.stdout, rows

    def expect_failure(self, text, config=None):
        result = self.run_table(text, config)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    def test_worst_of_a_max_row_in_both_orders(self):
        progress("worst undershoot is the largest, whichever sample comes first")
        for first, second in ((0.2, 0.7), (0.7, 0.2)):
            _, rows = self.table(HEADER
                                 + f"undershoot,tt sample 1,{first},% of peak,extracted\n"
                                 + f"undershoot,tt sample 2,{second},% of peak,extracted\n")
            cells = rows[("undershoot", "tt")]
            self.assertEqual(cells[3], "2")
            self.assertEqual(cells[4:6], ["0.2", "0.7"])
            expected = "sample 2" if second > first else "sample 1"
            self.assertEqual(cells[6], f"0.7 (tt {expected})")
            self.assertEqual(cells[8], "met")

    def test_worst_of_a_min_row_in_both_orders(self):
        progress("worst phase margin is the smallest, whichever setting comes first")
        for first, second in ((61.0, 104.0), (104.0, 61.0)):
            _, rows = self.table(HEADER
                                 + f"csa_stability,ss_cold cdet=0,{first},degrees,schematic\n"
                                 + f"csa_stability,ss_cold cdet=20p,{second},degrees,schematic\n")
            cells = rows[("csa_stability", "ss_cold")]
            setting = "cdet=0" if first < second else "cdet=20p"
            self.assertEqual(cells[6], f"61 (ss_cold {setting})")
            self.assertEqual(cells[2], "at least 50 degrees")

    def test_misses_on_both_sides_of_a_window(self):
        progress("a window row misses below its minimum and above its maximum")
        stdout, rows = self.table(HEADER
                                  + "peaking,ss_cold_rc_low,58.5,ns,schematic\n"
                                  + "peaking,ss_hot_high_supply,101.5,ns,schematic\n"
                                  + "peaking,tt_low_supply,80,ns,schematic\n")
        self.assertIn("2 missed", stdout)
        self.assertEqual(rows[("peaking", "ss_cold_rc_low")][8], "missed in 1 (ss_cold_rc_low)")
        self.assertEqual(rows[("peaking", "ss_hot_high_supply")][8],
                         "missed in 1 (ss_hot_high_supply)")
        self.assertEqual(rows[("peaking", "tt_low_supply")][8], "met")
        self.assertIn("make crossings", self.output.read_text())
        self.assertIn("Every run simulates\nthe extracted core.", self.output.read_text())

    def test_statistic_over_samples(self):
        progress("a sigma over samples is judged as one value, met and missed")
        config = self.folder / "sigma.toml"
        config.write_text(CONFIG + '\n[[spec]]\nname = "trip_sigma"\nfigure = "disc_trip.trip_error_mv"\n'
                          'max = 1.6\nsamples = 30\nstatistic = "sigma"\n')
        for value, status in ((1.2, "met"), (1.9, "missed in 1 (tt, sigma of 30 samples)")):
            self.values.write_text(HEADER + f'trip_sigma,"tt, sigma of 30 samples",{value},mV,schematic\n')
            result = script_runner.run_script(
                SCRIPT, config, self.values, "--title", "Mismatch", "--command", "make mismatch",
                "--output", self.output, "--netlist", "the extracted core")
            self.assertEqual(result.returncode, 0, result.stderr)
            cells = [cell.strip() for cell in
                     self.output.read_text().split("   * - ")[2].split("\n     - ")]
            self.assertEqual(cells[:2], ["trip_sigma", "tt"])
            self.assertEqual(cells[8], status)
        self.expect_failure(HEADER + 'undershoot,"tt, sigma of many samples",0.1,% of peak,schematic\n')

    def test_missing_values_fail(self):
        progress("a missing values file fails")
        result = script_runner.run_script(
            SCRIPT, self.config, self.folder / "absent.csv", "--title", "Crossings",
            "--command", "make crossings", "--output", self.output, "--netlist", "the core")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertFalse(self.output.exists())

    def test_garbled_values_fail(self):
        progress("garbled values, header, places and rows fail")
        self.expect_failure(HEADER + "undershoot,tt,0.1x,% of peak,schematic\n")
        self.expect_failure("row,value\nundershoot,0.1\n")
        self.expect_failure(HEADER + "undershoot,tt,0.1\n")
        self.expect_failure(HEADER + "gain,tt,8.1,mV/fC,schematic\n")
        self.expect_failure(HEADER + "undershoot,tt at dawn,0.1,% of peak,schematic\n")
        self.expect_failure(HEADER)

    def test_config_without_limits_fails(self):
        progress("a configuration without limits fails")
        bare = self.folder / "bare.toml"
        bare.write_text('[[spec]]\nname = "undershoot"\nfigure = "undershoot.undershoot_pct"\n')
        self.expect_failure(HEADER + "undershoot,tt,0.1,% of peak,schematic\n", bare)


if __name__ == "__main__":
    unittest.main()
