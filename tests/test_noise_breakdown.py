# Noise breakdown tests

import math
import re
import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_breakdown.py"

VOLTS_PER_ELECTRON = 1.25e-6

# Entries from a real run of the noise bench, with the input-referred decoys ngspice prints too
REAL_ENTRIES = """\
inoise_total = 1.048644e-03
inoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8 = 3.038650e-06
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8 = 9.924848e-04
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8.1overf = 6.164385e-04
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8.id = 7.778165e-04
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8.igb = 0.000000e+00
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8.rbpb = 3.823467e-06
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8.rd = 4.881589e-07
onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8.rs = 1.282494e-06
onoise_total_r.xchan.xcore.xpz.xrx.x0.rbody = 2.503527e-04
onoise_total_r.xchan.xcore.xpz.xrx.x0.rbody_1overf = 0.000000e+00
onoise_total_r.xchan.xcore.xpz.xrx.x0.rbody_thermal = 2.503527e-04
onoise_total_r.xchan.xcore.xpz.xrx.x0.rhead = 6.497401e-05
onoise_total_r.xchan.xcore.xpz.xrx.x0.rhead_1overf = 0.000000e+00
onoise_total_r.xchan.xcore.xpz.xrx.x0.rhead_thermal = 6.497401e-05
onoise_total_rvth = 4.686862e-07
onoise_total_rvth_1overf = 0.000000e+00
onoise_total_rvth_thermal = 4.686862e-07
"""


def progress(text):
    print(f"noise_breakdown: {text}", flush=True)


def run_script(*arguments, signoff_dir=None):
    return script_runner.run_script(SCRIPT, *arguments, signoff_dir=signoff_dir)


def volts(electrons):
    return electrons * VOLTS_PER_ELECTRON


def entry(name, electrons):
    return f"{name} = {volts(electrons):.9e}"


def mosfet(path, thermal, flicker, model="nfet_01v8"):
    name = f"onoise_total.m.xchan.{path}.msky130_fd_pr__{model}"
    return [entry(name, math.hypot(thermal, flicker)),
            entry(f"{name}.1overf", flicker),
            entry(f"{name}.id", thermal),
            entry(f"{name}.rd", 0.0)]


def resistor_part(path, part, thermal, flicker=0.0):
    name = f"onoise_total_r.xchan.{path}.x0.{part}"
    return [entry(name, math.hypot(thermal, flicker)),
            entry(f"{name}_1overf", flicker),
            entry(f"{name}_thermal", thermal)]


# Devices of 1000, 400, 200 and 100 e add up to exactly 1100 e
def exact_devices():
    return [*mosfet("xcore.xcsa.xm1", 600.0, 800.0),
            *mosfet("xshaper.xmpm", 240.0, 320.0, model="pfet_01v8"),
            *resistor_part("xcore.xpz.xrx", "rbody", 120.0),
            *resistor_part("xcore.xpz.xrx", "rhead", 160.0),
            entry("onoise_total_rinj", 100.0),
            entry("onoise_total_rinj_1overf", 0.0),
            entry("onoise_total_rinj_thermal", 100.0)]


class NoiseBreakdownTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)
        self.devices_path = self.folder / "noise_devices.txt"
        self.gain_path = self.folder / "noise_gain.txt"

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, lines, total_electrons, gain=VOLTS_PER_ELECTRON):
        header = ["inoise_total = 2.100000e-14", entry("onoise_total", total_electrons)]
        self.devices_path.write_text("\n".join(header + lines) + "\n")
        self.gain_path.write_text(f"volts_per_electron {gain}\n")

    def breakdown(self, *arguments, signoff_dir=None):
        result = run_script(*([self.folder] if signoff_dir is None else arguments),
                            signoff_dir=signoff_dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith("read noise_devices.txt"), result.stdout)
        figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
        self.assertEqual([name for name, _ in figures], ["enc_e"], result.stdout)
        self.assertTrue(result.stdout.rstrip().endswith(" = " + figures[0][1]), result.stdout)
        rows = [(name, float(device), float(thermal), float(flicker)) for name, device, thermal, flicker
                in re.findall(r"^(\S+) +(\S+) e  \(thermal (\S+), 1/f (\S+)\)$", result.stdout, re.M)]
        rest = re.findall(r"^others \((\d+) devices\) +(\S+) e ", result.stdout, re.M)
        self.assertEqual(len(rest), 1, result.stdout)
        return float(figures[0][1]), rows, (int(rest[0][0]), float(rest[0][1]))

    def expect_failure(self, arguments=None):
        result = run_script(*([self.folder] if arguments is None else arguments))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertNotIn(" = ", result.stdout)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    def test_exact_breakdown(self):
        progress("four devices with a known ENC, at two gains")
        for gain in (VOLTS_PER_ELECTRON, 2 * VOLTS_PER_ELECTRON):
            with self.subTest(gain=gain):
                self.write(exact_devices(), 1100.0, gain=gain)
                scale = VOLTS_PER_ELECTRON / gain
                enc, rows, rest = self.breakdown()
                self.assertAlmostEqual(enc, 1100.0 * scale, delta=1e-3)
                expected = [("xcore.xcsa.xm1", 1000.0, 600.0, 800.0),
                            ("xshaper.xmpm", 400.0, 240.0, 320.0),
                            ("xcore.xpz.xrx", 200.0, 200.0, 0.0),
                            ("rinj", 100.0, 100.0, 0.0)]
                self.assertEqual([row[0] for row in rows], [row[0] for row in expected])
                for row, wanted in zip(rows, expected):
                    for value, target in zip(row[1:], wanted[1:]):
                        self.assertAlmostEqual(value, target * scale, delta=0.06, msg=row[0])
                self.assertEqual(rest, (0, 0.0))

    def test_real_entries(self):
        progress("entries copied from a real run")
        self.devices_path.write_text(REAL_ENTRIES + "onoise_total = 1.025634e-03\n")
        self.gain_path.write_text("volts_per_electron 1.3e-06\n")
        enc, rows, rest = self.breakdown()
        self.assertAlmostEqual(enc, 1.025634e-03 / 1.3e-6, delta=1e-2)
        self.assertEqual([row[0] for row in rows], ["xcore.xcsa.xm1", "xcore.xpz.xrx", "rvth"])
        self.assertAlmostEqual(rows[0][1], 9.924848e-04 / 1.3e-6, delta=0.06)
        self.assertAlmostEqual(rows[0][2], 7.778165e-04 / 1.3e-6, delta=0.06)
        self.assertAlmostEqual(rows[0][3], 6.164385e-04 / 1.3e-6, delta=0.06)
        self.assertAlmostEqual(rows[1][1], math.hypot(2.503527e-04, 6.497401e-05) / 1.3e-6, delta=0.06)
        self.assertAlmostEqual(rows[2][1], 4.686862e-07 / 1.3e-6, delta=0.06)

    def test_resistor_body_and_head(self):
        progress("resistor body of 500 e and head of 1200 e make one row of 1300 e")
        lines = [*resistor_part("xshaper.xrno", "rhead", 1200.0),
                 *resistor_part("xshaper.xrno", "rbody", 300.0, 400.0)]
        self.write(lines, 1300.0)
        enc, rows, _ = self.breakdown()
        self.assertAlmostEqual(enc, 1300.0, delta=1e-3)
        self.assertEqual(len(rows), 1, rows)
        name, device, thermal, flicker = rows[0]
        self.assertEqual(name, "xshaper.xrno")
        self.assertAlmostEqual(device, 1300.0, delta=0.06)
        self.assertAlmostEqual(thermal, math.hypot(300.0, 1200.0), delta=0.06)
        self.assertAlmostEqual(flicker, 400.0, delta=0.06)

    def test_sort_order(self):
        progress("18 devices ranked largest first, with the largest first and last in the file")
        values = [100.0 + 7.0 * k + k * k for k in range(18)]
        total = math.sqrt(sum(value ** 2 for value in values))
        for order in ("largest last", "largest first"):
            with self.subTest(order=order):
                listed = values if order == "largest last" else values[::-1]
                lines = [line for k, value in enumerate(listed)
                         for line in mosfet(f"xshaper.xm{k}", value * 0.6, value * 0.8)]
                self.write(lines, total)
                enc, rows, rest = self.breakdown()
                self.assertAlmostEqual(enc, total, delta=1e-2)
                ranked = sorted(values, reverse=True)
                self.assertEqual(len(rows), 15)
                for row, value in zip(rows, ranked):
                    self.assertAlmostEqual(row[1], value, delta=0.06)
                self.assertEqual(rows[0][0], f"xshaper.xm{listed.index(ranked[0])}")
                self.assertEqual(rest[0], 3)
                self.assertAlmostEqual(rest[1], math.sqrt(sum(value ** 2 for value in values[:3])),
                                       delta=0.06)

    def test_run_folder_from_environment(self):
        progress("run folder taken from SIGNOFF_DIR")
        self.write(exact_devices(), 1100.0)
        enc, _, _ = self.breakdown(signoff_dir=self.folder)
        self.assertAlmostEqual(enc, 1100.0, delta=1e-3)

    def test_inconsistent_total(self):
        progress("devices against onoise_total, 2 % allowed")
        for ratio, passes in ((1.015, True), (0.985, True), (1.03, False), (0.97, False)):
            with self.subTest(ratio=ratio):
                self.write(exact_devices(), 1100.0 * ratio)
                if passes:
                    self.breakdown()
                else:
                    self.expect_failure()
        with self.subTest(case="device missing"):
            self.write(exact_devices()[4:], 1100.0)
            self.expect_failure()

    def test_missing_inputs(self):
        progress("missing run folder and files")
        with self.subTest(case="no folder and no SIGNOFF_DIR"):
            self.expect_failure(arguments=[])
        with self.subTest(case="folder does not exist"):
            self.expect_failure(arguments=[self.folder / "absent"])
        with self.subTest(case="no noise_devices.txt"):
            self.gain_path.write_text(f"volts_per_electron {VOLTS_PER_ELECTRON}\n")
            self.expect_failure()
        with self.subTest(case="no noise_gain.txt"):
            self.write(exact_devices(), 1100.0)
            self.gain_path.unlink()
            self.expect_failure()
        with self.subTest(case="empty noise_devices.txt"):
            self.write(exact_devices(), 1100.0)
            self.devices_path.write_text("\n")
            self.expect_failure()

    def test_garbled_devices(self):
        progress("garbled noise_devices.txt")
        name = "onoise_total.m.xchan.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8"
        cases = {
            "non-numeric value": f"{name} = 9.9e-O4",
            "missing equals sign": f"{name} 1.25e-03",
            "missing value": f"{name} =",
            "negative value": f"{name} = -1.25e-03",
        }
        for case, line in cases.items():
            with self.subTest(case=case):
                self.write(exact_devices(), 1100.0)
                lines = self.devices_path.read_text().splitlines()
                position = lines.index(entry(name, 1000.0))
                lines[position] = line
                self.devices_path.write_text("\n".join(lines) + "\n")
                self.expect_failure()
        with self.subTest(case="no onoise_total"):
            self.write(exact_devices(), 1100.0)
            lines = self.devices_path.read_text().splitlines()
            self.devices_path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
            self.expect_failure()

    def test_bad_gain(self):
        progress("zero, negative, non-numeric and missing volts_per_electron")
        cases = {
            "zero": "volts_per_electron 0",
            "negative": "volts_per_electron -1.25e-06",
            "non-numeric": "volts_per_electron 1.25e-O6",
            "missing value": "volts_per_electron",
            "missing name": "gain 1.25e-06",
        }
        for case, line in cases.items():
            with self.subTest(case=case):
                self.write(exact_devices(), 1100.0)
                self.gain_path.write_text(line + "\n")
                self.expect_failure()


if __name__ == "__main__":
    unittest.main()
