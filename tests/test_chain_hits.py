# Whole-channel hit check tests

import math
import re
import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "chain_hits.py"

STEP = 1e-9
VDD = 1.8
BASELINE = 0.41234
THRESHOLD = 0.42034
SHAPING = 80e-9
RECORD = 13e-6
HITS = ((1, 1e-6, 10, "in"), (2, 5e-6, 2, "inj"), (3, 9e-6, 50, "in"))
HIT_LINE = re.compile(
    r"^hit (\d+) .*: (\d+) triggers?(?: after (\S+) ns)?, peak (\S+) mV \((\S+) fC\), "
    r"expected (\S+) mV, end baseline (\S+) mV, (ok|bad)", re.M)


def progress(text):
    print(f"chain_hits: {text}", flush=True)


def run_script(*arguments, signoff_dir=None):
    return script_runner.run_script(SCRIPT, *arguments, signoff_dir=signoff_dir)


def amplitude(charge):
    return 0.008 * charge


class Record:
    def __init__(self, hits=HITS):
        self.size = round(RECORD / STEP) + 1
        self.out = [BASELINE] * self.size
        self.trig = [0.0] * self.size
        self.hits = list(hits)

    @classmethod
    def clean(cls):
        record = cls()
        for _, time, charge, _ in HITS:
            record.pulse(time, amplitude(charge))
            record.trigger(time + 60e-9, time + 400e-9)
        return record

    def sample(self, time):
        return min(round(time / STEP), self.size)

    # Add a CR-RC pulse that peaks exactly on a sample
    def pulse(self, time, height):
        start = self.sample(time)
        for k in range(start, min(start + 2000, self.size)):
            x = (k - start) * STEP / SHAPING
            self.out[k] += height * x * math.exp(1 - x)

    def trigger(self, rise, fall, level=VDD):
        for k in range(self.sample(rise), self.sample(fall)):
            self.trig[k] = level

    def shift(self, start, stop, offset):
        for k in range(self.sample(start), self.sample(stop)):
            self.out[k] += offset

    def write(self, folder):
        rows = [" time            v(out)          v(trig)"]
        for k in range(self.size):
            rows.append(f" {k * STEP:.8e}  {self.out[k]:.8e}  {self.trig[k]:.8e} ")
        (folder / "chain_wave.txt").write_text("\n".join(rows) + "\n")
        lines = [f"vdd {VDD}", f"baseline {BASELINE}", f"threshold {THRESHOLD}"]
        lines += [f"hit {index} {time:.6e} {charge} {port}" for index, time, charge, port in self.hits]
        (folder / "chain_hits.txt").write_text("\n".join(lines) + "\n")


class ChainHitsTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def judge(self, record, bad_hits, bad=()):
        record.write(self.folder)
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith("read chain_wave.txt"), result.stdout)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
        self.assertEqual(list(figures), ["bad_hits"], result.stdout)
        self.assertEqual(int(figures["bad_hits"]), bad_hits, result.stdout)
        hits = {int(match[0]): match[1:] for match in HIT_LINE.findall(result.stdout)}
        self.assertEqual(sorted(hits), [index for index, *_ in record.hits], result.stdout)
        self.assertEqual({index for index, fields in hits.items() if fields[-1] == "bad"}, set(bad),
                         result.stdout)
        return {index: (int(fields[0]), float(fields[2]), float(fields[4]), float(fields[5]),
                        float(fields[1]) if fields[1] else None, float(fields[3]))
                for index, fields in hits.items()}, result.stdout

    def expect_failure(self, arguments=None, signoff_dir=None):
        result = run_script(*([self.folder] if arguments is None else arguments), signoff_dir=signoff_dir)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertNotIn("bad_hits", result.stdout)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    # Check clean records

    def test_clean_record(self):
        progress("clean record of three hits")
        hits, _ = self.judge(Record.clean(), 0)
        for index, _, charge, _ in HITS:
            triggers, peak, expected, end_error, *_ = hits[index]
            self.assertEqual(triggers, 1)
            self.assertAlmostEqual(peak, 8 * charge, delta=0.01)
            self.assertAlmostEqual(expected, 8 * charge, delta=0.01)
            self.assertAlmostEqual(end_error, 0.0, delta=0.01)

    def test_delay_and_charge(self):
        progress("trigger delay and charge of each hit")
        record = Record()
        for (_, time, charge, _), delay in zip(HITS, (35e-9, 60e-9, 12e-9)):
            record.pulse(time, amplitude(charge))
            record.trigger(time + delay, time + 400e-9)
        hits, _ = self.judge(record, 0)
        for (index, _, charge, _), delay in zip(HITS, (35, 60, 12)):
            self.assertAlmostEqual(hits[index][4], delay, delta=1.5)
            self.assertAlmostEqual(hits[index][5], charge, delta=0.02 * charge)

    def test_no_delay_without_trigger(self):
        progress("no delay is given for a hit without a trigger")
        record = Record.clean()
        record.trigger(5e-6, 6e-6, level=0.0)
        hits, _ = self.judge(record, 1, bad=[2])
        self.assertIsNone(hits[2][4])
        self.assertAlmostEqual(hits[1][4], 60.0, delta=1.0)

    def test_run_folder_from_environment(self):
        progress("run folder taken from SIGNOFF_DIR")
        Record.clean().write(self.folder)
        result = run_script(signoff_dir=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("bad_hits = 0", result.stdout.splitlines())

    # Check triggers

    def test_double_trigger(self):
        progress("second trigger on hit 2")
        record = Record.clean()
        record.trigger(6.5e-6, 6.7e-6)
        hits, _ = self.judge(record, 1, bad=[2])
        self.assertEqual(hits[2][0], 2)

    def test_missed_trigger_first_and_last(self):
        progress("missed trigger on the first hit, then on the last")
        for index, time in ((1, 1e-6), (3, 9e-6)):
            with self.subTest(hit=index):
                record = Record.clean()
                record.trigger(time, time + 1e-6, level=0.0)
                hits, _ = self.judge(record, 1, bad=[index])
                self.assertEqual(hits[index][0], 0)

    def test_falling_edge_is_not_a_trigger(self):
        progress("falling edges alone give no trigger")
        with self.subTest(case="rise in hit 1, fall only in hit 2"):
            record = Record.clean()
            record.trigger(1.06e-6, 5.4e-6)
            hits, _ = self.judge(record, 1, bad=[2])
            self.assertEqual((hits[1][0], hits[2][0]), (1, 0))
        with self.subTest(case="high from the start of the record"):
            record = Record.clean()
            record.trigger(0.0, 1.4e-6)
            hits, _ = self.judge(record, 1, bad=[1])
            self.assertEqual(hits[1][0], 0)

    def test_trigger_level_is_half_the_supply(self):
        progress("trigger counted above vdd/2 only")
        record = Record.clean()
        record.trigger(5.06e-6, 5.4e-6, level=0.8)
        record.trigger(9.06e-6, 9.4e-6, level=1.0)
        hits, _ = self.judge(record, 1, bad=[2])
        self.assertEqual((hits[2][0], hits[3][0]), (0, 1))

    def test_trigger_before_first_hit(self):
        progress("triggers before the first hit")
        for count in (1, 2):
            with self.subTest(triggers=count):
                record = Record.clean()
                for number in range(count):
                    record.trigger(0.2e-6 + number * 0.3e-6, 0.4e-6 + number * 0.3e-6)
                _, stdout = self.judge(record, count)
                self.assertEqual(stdout.count("before the first hit"), count)

    # Check peaks

    def test_peak_twenty_percent_low_first_and_last(self):
        progress("peak 20 % low on the first hit, then on the last")
        for index, time, charge in ((1, 1e-6, 10), (3, 9e-6, 50)):
            with self.subTest(hit=index):
                record = Record.clean()
                record.pulse(time, -0.2 * amplitude(charge))
                hits, _ = self.judge(record, 1, bad=[index])
                self.assertAlmostEqual(hits[index][1], 0.8 * 8 * charge, delta=0.01)

    def test_peak_tolerance(self):
        progress("peak 14 % off passes and 16 % off fails")
        for error, bad in ((-0.14, []), (-0.16, [2]), (0.14, []), (0.16, [2]), (1.0, [2])):
            with self.subTest(error=error):
                record = Record.clean()
                record.pulse(5e-6, error * amplitude(2))
                self.judge(record, len(bad), bad=bad)

    def test_inverted_pulse(self):
        progress("pulse below the baseline")
        record = Record.clean()
        record.pulse(5e-6, -2 * amplitude(2))
        hits, _ = self.judge(record, 1, bad=[2])
        self.assertAlmostEqual(hits[2][1], 0.0, delta=0.01)

    # Check the baseline before the next hit

    def test_baseline_ten_millivolts_off(self):
        progress("baseline 10 mV off before hit 2, then at the end of the record")
        for offset, start, stop, index in ((0.010, 4.7e-6, 5e-6, 1), (-0.010, 12.7e-6, 13.1e-6, 3)):
            with self.subTest(hit=index):
                record = Record.clean()
                record.shift(start, stop, offset)
                hits, _ = self.judge(record, 1, bad=[index])
                self.assertAlmostEqual(hits[index][3], offset * 1e3, delta=0.1)

    def test_baseline_tolerance(self):
        progress("baseline 7 mV off passes on either side")
        for offset in (0.007, -0.007):
            with self.subTest(offset=offset):
                record = Record.clean()
                record.shift(4.7e-6, 5e-6, offset)
                hits, _ = self.judge(record, 0)
                self.assertAlmostEqual(hits[1][3], offset * 1e3, delta=0.1)

    def test_baseline_averaged_over_200_ns(self):
        progress("end baseline is the mean over the last 200 ns")
        for offset, start, expected, bad in ((0.020, 4.9e-6, 10.0, [1]), (0.014, 4.9e-6, 7.0, []),
                                             (0.050, 4.6e-6, 0.0, [])):
            with self.subTest(offset=offset, start=start):
                record = Record.clean()
                record.shift(start, start + 100e-9, offset)
                hits, _ = self.judge(record, len(bad), bad=bad)
                self.assertAlmostEqual(hits[1][3], expected, delta=0.15)

    # Check the count

    def test_each_bad_hit_counts_once(self):
        progress("three faults on one hit count once")
        record = Record.clean()
        record.trigger(6.5e-6, 6.7e-6)
        record.pulse(5e-6, -0.5 * amplitude(2))
        record.shift(8.7e-6, 9e-6, -0.02)
        _, stdout = self.judge(record, 1, bad=[2])
        self.assertIn("bad (2 triggers, peak 50.0 % low, end baseline", stdout)

    def test_bad_hits_add_up(self):
        progress("early trigger plus two bad hits")
        record = Record.clean()
        record.trigger(0.5e-6, 0.6e-6)
        record.trigger(1e-6, 2e-6, level=0.0)
        record.pulse(9e-6, 0.3 * amplitude(50))
        self.judge(record, 3, bad=[1, 3])

    # Refuse bad inputs

    def test_missing_inputs(self):
        progress("missing run folder and files")
        with self.subTest(case="no folder and no SIGNOFF_DIR"):
            self.expect_failure(arguments=[])
        with self.subTest(case="folder does not exist"):
            self.expect_failure(arguments=[self.folder / "absent"])
        for name in ("chain_wave.txt", "chain_hits.txt"):
            with self.subTest(case=f"no {name}"):
                Record.clean().write(self.folder)
                (self.folder / name).unlink()
                self.expect_failure()
            with self.subTest(case=f"empty {name}"):
                Record.clean().write(self.folder)
                (self.folder / name).write_text("")
                self.expect_failure()

    def test_garbled_wave(self):
        progress("garbled chain_wave.txt")
        cases = {
            "non-numeric field": lambda rows: rows.__setitem__(500, rows[500].replace("e-07", "e-O7", 1)),
            "missing field": lambda rows: rows.__setitem__(700, rows[700].rsplit(None, 1)[0]),
            "extra field": lambda rows: rows.__setitem__(700, rows[700] + " 1.0"),
            "no v(trig) column": lambda rows: rows.__setitem__(0, rows[0].replace("v(trig)", "v(trg)")),
            "no header": lambda rows: rows.pop(0),
            "not a number": lambda rows: rows.__setitem__(900, rows[900].replace(" 0.00000000e+00", " nan")),
        }
        for name, change in cases.items():
            with self.subTest(case=name):
                Record.clean().write(self.folder)
                path = self.folder / "chain_wave.txt"
                rows = path.read_text().splitlines()
                change(rows)
                path.write_text("\n".join(rows) + "\n")
                self.expect_failure()

    def test_garbled_hits(self):
        progress("garbled chain_hits.txt")
        cases = {
            "non-numeric time": "hit 2 5.0e-O6 2 inj",
            "short hit line": "hit 2 5.0e-06 2",
            "negative charge": "hit 2 5.0e-06 -2 inj",
            "hits out of order": "hit 2 0.5e-06 2 inj",
            "unknown line": "hits 2 5.0e-06 2 inj",
        }
        for name, line in cases.items():
            with self.subTest(case=name):
                Record.clean().write(self.folder)
                path = self.folder / "chain_hits.txt"
                path.write_text(path.read_text().replace("hit 2 5.000000e-06 2 inj", line))
                self.expect_failure()
        with self.subTest(case="no baseline line"):
            Record.clean().write(self.folder)
            path = self.folder / "chain_hits.txt"
            path.write_text(path.read_text().replace(f"baseline {BASELINE}\n", ""))
            self.expect_failure()

    def test_no_event(self):
        progress("nothing to judge")
        with self.subTest(case="no hit lines"):
            record = Record.clean()
            record.hits = []
            record.write(self.folder)
            self.expect_failure()
        with self.subTest(case="hit after the end of the record"):
            record = Record.clean()
            record.hits.append((4, 14e-6, 10, "in"))
            record.write(self.folder)
            self.expect_failure()
        with self.subTest(case="header but no samples"):
            Record.clean().write(self.folder)
            (self.folder / "chain_wave.txt").write_text(" time v(out) v(trig)\n")
            self.expect_failure()


if __name__ == "__main__":
    unittest.main()
