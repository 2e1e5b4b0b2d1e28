# Long-record analysis tests

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records as records
from scarf_measure import MeasureError

import numpy as np


def progress(text):
    print(f"model_records: {text}", flush=True)


class HitListTest(unittest.TestCase):
    def test_rate_order_and_charges(self):
        progress("Poisson hit list from a fixed seed")
        hits = records.poisson_hits(250e3, 10e-3, 7)
        self.assertAlmostEqual(len(hits) / 2500, 1, delta=0.06)
        moments = [moment for moment, _ in hits]
        self.assertEqual(moments, sorted(moments))
        charges = [charge for _, charge in hits]
        self.assertTrue(all(1.0 <= charge <= 100.0 for charge in charges))
        self.assertAlmostEqual(np.mean(charges), 50.5, delta=2.0)
        self.assertEqual(hits, records.poisson_hits(250e3, 10e-3, 7))
        self.assertNotEqual(hits, records.poisson_hits(250e3, 10e-3, 8))


class PileUpTest(unittest.TestCase):
    # (time_ns, charge_fc, level before, peak)
    def test_one_of_two_off(self):
        hits = [(1000.0, 10.0, 0.43, 0.43 + 0.080), (5000.0, 10.0, 0.43, 0.43 + 0.090)]
        self.assertAlmostEqual(records.pile_up(hits, 0.43, 0.008), 0.5)
        self.assertAlmostEqual(records.pile_up(hits[::-1], 0.43, 0.008), 0.5)

    def test_limit_is_five_percent_either_way(self):
        inside = [(1000.0, 10.0, 0.43, 0.43 + 0.0838), (2000.0, 10.0, 0.43, 0.43 + 0.0762)]
        outside = [(1000.0, 10.0, 0.43, 0.43 + 0.0842), (2000.0, 10.0, 0.43, 0.43 + 0.0758)]
        self.assertEqual(records.pile_up(inside, 0.43, 0.008), 0.0)
        self.assertEqual(records.pile_up(outside, 0.43, 0.008), 1.0)

    def test_gain_off_by_two_piles_everything(self):
        hits = [(1000.0, 10.0, 0.43, 0.43 + 0.080)]
        self.assertEqual(records.pile_up(hits, 0.43, 0.004), 1.0)


class TriggerTest(unittest.TestCase):
    def hits(self):
        return [(1000.0, 10.0, 0, 0), (5000.0, 50.0, 0, 0), (9000.0, 1.5, 0, 0),
                (12000.0, 20.0, 0, 0)]

    def test_counts(self):
        progress("lost, double and spurious triggers")
        rises = [1030.0, 1100.0, 3000.0, 9040.0]
        falls = [1080.0, 1300.0, 3100.0, 9200.0]
        found = records.triggers(self.hits(), rises, falls, 1.0)
        self.assertEqual(found["double"], 1)
        self.assertEqual(found["spurious"], 1)
        self.assertEqual(found["lost"], 2)
        self.assertEqual(found["masked"], 0)
        self.assertEqual(found["sure_hits"], 3)
        self.assertEqual((found["near_hits"], found["near_lost"]), (1, 0))
        self.assertEqual((found["free_hits"], found["free_missed"]), (4, 2))

    def test_other_order_of_the_same_events(self):
        rises = [5020.0, 5090.0, 5200.0, 12030.0]
        falls = [5050.0, 5150.0, 5300.0, 12300.0]
        found = records.triggers(self.hits(), rises, falls, 1.0)
        self.assertEqual(found["double"], 1)
        self.assertEqual(found["spurious"], 0)
        self.assertEqual(found["lost"], 1)
        self.assertEqual(found["near_lost"], 1)

    def test_hit_on_a_high_trigger_is_masked(self):
        hits = [(1000.0, 10.0, 0, 0), (1200.0, 20.0, 0, 0)]
        found = records.triggers(hits, [1030.0], [1600.0], 1.0)
        self.assertEqual((found["lost"], found["masked"], found["double"]), (0, 1, 0))
        found = records.triggers(hits, [1030.0], [1100.0], 1.0)
        self.assertEqual((found["lost"], found["masked"]), (1, 0))

    def test_hits_closer_than_the_delay_merge(self):
        hits = [(1000.0, 10.0, 0, 0), (1010.0, 20.0, 0, 0), (9000.0, 30.0, 0, 0)]
        found = records.triggers(hits, [1040.0], [1400.0], 1.0)
        self.assertEqual((found["lost"], found["merged"], found["masked"]), (1, 1, 0))
        found = records.triggers(hits, [1040.0, 9030.0], [1400.0, 9300.0], 1.0)
        self.assertEqual((found["lost"], found["merged"]), (0, 1))

    def test_rise_before_its_hit_is_spurious(self):
        found = records.triggers(self.hits(), [990.0], [], 1.0)
        self.assertEqual(found["spurious"], 1)


class EventFileTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.path = Path(self.scratch.name) / "model_events.txt"

    def tearDown(self):
        self.scratch.cleanup()

    def test_reads_a_good_file(self):
        self.path.write_text("rise 1012.1\nhit 1000.0 10.0 4.3e-01 5.1e-01\nfall 1250.0\n"
                             "mean 4.31e-01 1.0e-03 3000\n")
        hits, rises, falls, mean = records.read_events(self.path)
        self.assertEqual(falls, [1250.0])
        self.assertEqual(hits, [(1000.0, 10.0, 0.43, 0.51)])
        self.assertEqual(rises, [1012.1])
        self.assertEqual(mean, (0.431, 1e-3, 3000.0))

    def test_unfinished_run_fails(self):
        self.path.write_text("hit 1000.0 10.0 4.3e-01 5.1e-01\n")
        with self.assertRaises(MeasureError):
            records.read_events(self.path)

    def test_garbled_line_fails(self):
        for text in ("hit 1000.0 10.0 4.3e-01\nmean 0.43 0.001 10\n",
                     "hit 1000.0 ten 4.3e-01 5.1e-01\nmean 0.43 0.001 10\n",
                     "peak 1000.0\nmean 0.43 0.001 10\n"):
            self.path.write_text(text)
            with self.assertRaises(MeasureError):
                records.read_events(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            records.read_events(self.path)


class AmplitudeTest(unittest.TestCase):
    def test_known_pulses(self):
        times = np.arange(0, 12e-6, 1e-9)
        values = np.full(len(times), 0.43)
        for moment, height in ((2e-6, 0.08), (7e-6, 0.02)):
            age = np.clip(times - moment, 0, None)
            values += height * (age / 80e-9) * np.exp(1 - age / 80e-9)
        found = records.amplitudes(times, values, [(2000.0, 10.0), (7000.0, 2.5)])
        self.assertAlmostEqual(found[0], 0.08, delta=1e-5)
        self.assertAlmostEqual(found[1], 0.02, delta=1e-5)

    def test_record_without_a_quiet_start_fails(self):
        times = np.arange(0, 5e-6, 1e-9)
        with self.assertRaises(MeasureError):
            records.amplitudes(times, 0 * times, [(0.0, 10.0)])


if __name__ == "__main__":
    unittest.main()
