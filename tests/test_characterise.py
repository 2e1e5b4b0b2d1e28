# Characterisation driver tests

import csv
import sys
import tempfile
import unittest
from pathlib import Path

import script_runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "characterise.py"
CASES = Path(__file__).resolve().parent / "cases" / "characterise"

sys.path.insert(0, str(SCRIPT.parent))
import characterise  # noqa: E402
from scarf_measure import MeasureError  # noqa: E402

CDET = characterise.Sweep("cdet", ("pulse", "noise"), ("tt", "ss_hot"), "cdet", ("0", "20p"))
PLAIN = characterise.SWEEPS[0]
UNDERSHOOT = characterise.Sweep("undershoot", ("undershoot",), ("tt",), "leak", ("-10n", "1n", "100n"))

# 10 fC amplitudes in mV against leakage in A, 80 mV at the nominal 1 nA
LEAKAGE = {
    -1e-6: None, -300e-9: 70.0, -100e-9: 78.0, -30e-9: 75.0, -10e-9: 76.5, -1e-9: 79.0, 0.0: 80.5,
    1e-9: 80.0, 10e-9: 81.0, 30e-9: 83.9, 100e-9: 84.5, 300e-9: 82.0, 1e-6: 95.0,
}


def progress(text):
    print(f"characterise: {text}", flush=True)


def case(name):
    return (CASES / name).read_text()


class ReadPointsTest(unittest.TestCase):
    def points(self, text, sweep=CDET):
        return {(point.bench, point.corner, point.value): point
                for point in characterise.read_points(text, sweep)}

    def test_sweep_log(self):
        progress("figures and a failed run from a cdet sweep log")
        points = self.points(case("cdet.log"))
        self.assertEqual(len(points), 8)
        self.assertEqual(points["noise", "ss_hot", "20p"].figures["enc_e"], 943.26)
        self.assertEqual(points["noise", "tt", "0"].figures["enc_e"], 512.3)
        self.assertEqual(points["pulse", "tt", "0"].figures["amplitude_mv"], 105.93)
        self.assertEqual(points["pulse", "tt", "20p"].figures["peaking_ns"], 81.076)
        failed = points["pulse", "ss_hot", "20p"]
        self.assertTrue(failed.failed)
        self.assertIsNone(failed.figures)
        self.assertEqual(failed.failure, "the measure t_rise, t_fall found nothing, and other figures rest on it")
        self.assertEqual(failed.log, "build/characterise/cdet/spec/pulse/ss_hot_cdet_20p/run.log")
        self.assertEqual([key for key, point in points.items() if point.failed], [("pulse", "ss_hot", "20p")])

    def test_plain_log(self):
        progress("plain runs have no parameter")
        points = self.points(case("plain.log"), PLAIN)
        self.assertEqual(points["pulse", "ss_hot", None].figures["peaking_ns"], 98.391)
        self.assertEqual(points["noise", "tt", None].figures["enc_e"], 887.1)

    def test_garbled_logs(self):
        progress("garbled sweep logs fail")
        text = case("cdet.log")
        first = text.splitlines()[0]
        cases = {
            "missing point": text.replace(first + "\n", ""),
            "point twice": first + "\n" + text,
            "value not asked for": text.replace("noise ss_hot cdet=0.0:", "noise ss_hot cdet=5p:"),
            "other parameter": text.replace("noise ss_hot cdet=0.0:", "noise ss_hot leak=0.0:"),
            "figure not a number": text.replace("enc_e=551.07", "enc_e=none"),
            "figure spread over runs": text.replace("enc_e=551.07", "enc_e=550..552(sigma 1)"),
            "figure printed twice, unequal": text.replace("enc_e=551.07", "enc_e=550.0..551.07"),
            "figure missing": text.replace(", enc_e=551.07", ""),
            "figure twice": text.replace("enc_e=551.07", "enc_e=551.07, enc_e=551.07"),
            "half read": text.replace("peak=0.52117, output", "peak=0.52117, the rest, output"),
            "no netlist line": "\n".join(line for line in text.splitlines() if not line.startswith("Not a")),
            "core from its schematic": text.replace("scarf_disc;", "scarf_disc, scarf_core;"),
            "empty": "",
        }
        for name, garbled in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(MeasureError):
                    self.points(garbled)

    def test_undershoot_log(self):
        progress("undershoot figures from a real run, and a failed undershoot point")
        points = self.points(case("undershoot_tt.log"), UNDERSHOOT)
        self.assertEqual(points["undershoot", "tt", "100n"].figures["undershoot_pct"], 0.0060674)
        self.assertEqual(points["undershoot", "tt", "-10n"].figures["undershoot_pct"], 0.0013975)
        points = self.points(case("undershoot.log"), characterise.SWEEPS[3])
        failed = points["undershoot", "ss_hot", "30n"]
        self.assertTrue(failed.failed)
        self.assertEqual(failed.failure, "the measure tail_low found nothing, and other figures rest on it")
        self.assertEqual(sorted(key for key, point in points.items() if point.failed),
                         [("undershoot", "ss_hot", "30n"), ("undershoot", "tt", "-1000n")])

    def test_garbled_undershoot(self):
        progress("a garbled or missing undershoot figure fails")
        text = case("undershoot_tt.log")
        for name, garbled in (("missing", text.replace(", undershoot_pct=0.0021782", "")),
                              ("renamed", text.replace("undershoot_pct=0.0021782", "undershoot=0.0021782")),
                              ("with a unit", text.replace("undershoot_pct=0.0021782", "undershoot_pct=0.0021782%")),
                              ("not finite", text.replace("undershoot_pct=0.0021782", "undershoot_pct=nan")),
                              ("cut short", text.replace(", undershoot_pct=0.0021782", ", undershoot_pct"))):
            with self.subTest(case=name):
                self.assertNotEqual(garbled, text)
                with self.assertRaises(MeasureError):
                    self.points(garbled, UNDERSHOOT)

    def test_figure_printed_twice_alike(self):
        progress("a figure printed twice with one value reads as that value")
        text = case("cdet.log")
        twice = text.replace("enc_e=551.07", "enc_e=551.07..551.07")
        self.assertNotEqual(text, twice)
        self.assertEqual(self.points(twice), self.points(text))

    def test_spice_numbers(self):
        progress("SPICE numbers with suffixes")
        for text, number in (("0", 0.0), ("0.0", 0.0), ("5p", 5e-12), ("-300n", -3e-7), ("1u", 1e-6),
                             ("2meg", 2e6), ("1.5E-05", 1.5e-5)):
            with self.subTest(text=text):
                self.assertAlmostEqual(characterise.spice_number(text), number, delta=abs(number) * 1e-12)
        for text in ("", "p5", "1x", "1..2"):
            with self.subTest(text=text):
                with self.assertRaises(MeasureError):
                    characterise.spice_number(text)


class FindingTest(unittest.TestCase):
    def test_leakage_range(self):
        progress("leakage limits on each side, in both orders")
        for order in ("forward", "reversed"):
            with self.subTest(order=order):
                items = list(LEAKAGE.items())
                if order == "reversed":
                    items.reverse()
                sides = characterise.leakage_range(dict(items))

                # 100 nA is outside by 5.6 %, and 300 nA inside again must not widen the range
                self.assertEqual(sides[1], (30e-9, 100e-9))

                # -30 nA is 6.25 % low, so -100 nA at 2.5 % does not count
                self.assertEqual(sides[-1], (-10e-9, -30e-9))

    def test_leakage_band_edges(self):
        progress("exactly 5 % is inside, a failed run is outside, a clean grid has no outside point")
        sides = characterise.leakage_range({1e-9: 80.0, 10e-9: 84.0, 30e-9: 75.0, 100e-9: 60.0, 0.0: 76.0,
                                            -10e-9: None, -30e-9: 80.0})
        self.assertEqual(sides[1], (10e-9, 30e-9))
        self.assertEqual(sides[-1], (0.0, -10e-9))
        sides = characterise.leakage_range({1e-9: 80.0, 10e-9: 80.4, -10e-9: 79.6})
        self.assertEqual(sides, {1: (10e-9, None), -1: (-10e-9, None)})

    def test_unsettled_point_is_outside(self):
        progress("a point whose out has not settled ends the range on its side")
        nan = float("nan")
        sides = characterise.leakage_range({1e-9: 80.0, -1e-9: 80.2, -3e-9: nan, -10e-9: 80.1,
                                            10e-9: 80.3})
        self.assertEqual(sides[-1], (-1e-9, -3e-9))
        self.assertEqual(sides[1], (10e-9, None))

    def test_leakage_without_nominal(self):
        progress("no amplitude at the nominal leakage fails")
        for amplitudes in ({10e-9: 80.0, -10e-9: 80.0}, {1e-9: None, 10e-9: 80.0},
                           {1e-9: float("nan"), 10e-9: 80.0}):
            with self.assertRaises(MeasureError):
                characterise.leakage_range(amplitudes)

    def test_baseline_slope(self):
        progress("baseline slope over the band only, in mV per nA")
        sides = characterise.leakage_range(LEAKAGE)

        # These residuals are orthogonal to the line over -10 to 30 nA alone, so only that span gives 1.5 mV/nA
        residuals = {-10e-9: 1.5, 0.0: -2.0, 30e-9: 0.5}
        baselines = {leak: 427.0 + 1.5e9 * leak + residuals.get(leak, 0.0) for leak in LEAKAGE}
        baselines.update({-30e-9: 0.0, 100e-9: 900.0})
        for sign in (1, -1):
            with self.subTest(sign=sign):
                mirrored = {leak: 2 * 427.0 - baseline if sign < 0 else baseline
                            for leak, baseline in baselines.items()}
                self.assertAlmostEqual(characterise.baseline_slope(mirrored, sides), sign * 1.5, places=9)
        self.assertIsNone(characterise.baseline_slope(baselines, {1: (1e-9, 10e-9), -1: (0.0, -1e-9)}))

    def test_least_spacing(self):
        progress("least spacing from which every wider one passes, in both orders")
        triggers = {100: 1, 150: 2, 200: 1, 300: 2, 400: 2, 600: 2, 1000: 2}
        for order in ("forward", "reversed"):
            with self.subTest(order=order):
                items = list(triggers.items())
                if order == "reversed":
                    items.reverse()
                records = {spacing: {"triggers": count} for spacing, count in items}
                self.assertEqual(characterise.least_spacing(records, lambda record: record["triggers"] == 2), 300)
        records = {100: {"triggers": 2}, 200: None, 300: {"triggers": 2}}
        self.assertEqual(characterise.least_spacing(records, lambda record: record["triggers"] == 2), 300)
        records = {100: {"triggers": 2}, 300: {"triggers": 3}}
        self.assertIsNone(characterise.least_spacing(records, lambda record: record["triggers"] == 2))

    def test_line_fit(self):
        progress("line fits with and without intercept")
        charges = (1.0, 25.75, 50.5, 75.25, 100.0)

        # These residuals are orthogonal to the line on charges, so the fit keeps 7.9 mV/fC and 0.5 mV
        residuals = (2.25, -4.0, 1.0, 1.0, -0.25)
        for sign in (1, -1):
            for order in ("forward", "reversed"):
                with self.subTest(sign=sign, order=order):
                    points = [(charge, 0.5 + 7.9 * charge + sign * residual)
                              for charge, residual in zip(charges, residuals)]
                    if order == "reversed":
                        points.reverse()
                    slope, intercept, found, worst = characterise.line_fit(points)
                    self.assertAlmostEqual(slope, 7.9, places=9)
                    self.assertAlmostEqual(intercept, 0.5, places=9)
                    self.assertEqual(points[worst][0], 25.75)
                    self.assertAlmostEqual(found[worst], sign * -4.0, places=9)

        # Through the origin the slope is sum(q a) / sum(q^2)
        points = [(charge, 2.0 + 8.0 * charge) for charge in charges]
        slope, intercept, found, worst = characterise.line_fit(points, through_origin=True)
        expected = sum(q * a for q, a in points) / sum(q * q for q, _ in points)
        self.assertAlmostEqual(slope, expected, places=12)
        self.assertEqual(intercept, 0.0)
        self.assertEqual(points[worst][0], 1.0)
        self.assertAlmostEqual(found[worst], 10.0 - expected, places=9)
        with self.assertRaises(MeasureError):
            characterise.line_fit([(1.0, 8.0), (2.0, 16.0), (2.0, 16.1)])


class LeakageSectionTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        folder = Path(self.scratch.name)
        for name in ("leakage.log", "undershoot.log"):
            (folder / name).write_text(case(name))
        self.work = characterise.Characterisation(folder, folder, {"leakage", "undershoot"})
        self.work.leakage()
        self.folder = folder

    def tearDown(self):
        self.scratch.cleanup()

    def test_summary(self):
        progress("leakage summary with the baseline slope and the largest undershoot inside the band")
        summary = {row[0]: row[1:] for row in self.work.summary}
        self.assertEqual(summary["Leakage into in, last point inside 5 %"], ["100 nA", "100 nA"])
        self.assertEqual(summary["Leakage out of in, last point inside 5 %"], ["-1 nA", "-3 nA"])
        self.assertEqual(summary["Baseline shift with leakage, fitted inside 5 % (mV/nA)"], ["1.500", "1.250"])
        self.assertEqual(summary["Undershoot after 100 fC, largest up to the limit into in (% of peak)"],
                         ["0.0061 at 100 nA", "0.008 at 100 nA, 1 failed run"])
        self.assertEqual(summary["Undershoot after 100 fC, largest up to the limit out of in (% of peak)"],
                         ["0.003 at -1 nA", "0.0042 at -3 nA"])
        self.assertIn("1.500 mV per nA at tt and 1.250 mV per nA at ss_hot", self.work.sections[0])

    def test_failed_undershoot(self):
        progress("a failed undershoot run inside the band is fatal, one past the limit is not")
        self.assertEqual(self.work.fatal, 1)
        inside, past = sorted(self.work.failures)
        self.assertEqual(inside, "undershoot at ss_hot leak=30n: the measure tail_low found nothing, "
                                 "and other figures rest on it")
        self.assertTrue(past.startswith("undershoot at tt leak=-1000n: "))
        self.assertTrue(past.endswith("past the first point outside the band, so the limit stands"))
        with open(self.folder / "characterisation_leakage.csv") as table:
            rows = {(row["corner"], row["leak_na"]): row for row in csv.DictReader(
                line for line in table if not line.startswith("#"))}
        self.assertEqual(rows["ss_hot", "30"]["undershoot_pct"], "failed")
        self.assertEqual(rows["ss_hot", "30"]["within_5pct"], "yes")
        self.assertEqual(rows["tt", "100"]["undershoot_pct"], "0.0061")
        self.assertEqual(rows["tt", "100"]["baseline_mv"], "577")


class BreakdownTest(unittest.TestCase):
    def test_renumbered_blocks(self):
        progress("rows of a block that signoff extracts itself name the block only")
        with tempfile.TemporaryDirectory() as scratch:
            config, channel = Path(scratch) / "chain.toml", Path(scratch) / "channel.spice"
            config.write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\nextracted = "core.spice"\n\n'
                              '[[cell]]\nname = "bias"\nlayout = "bias.gds"\n\n[[cell]]\nname = "shaper"\n')
            channel.write_text("* channel\n.subckt channel in out vdd vss\nxbias vdd vss bias\n"
                               "xcore in mid vdd vss core\nxshaper mid out vdd vss shaper\n.ends channel\n")
            renumbered = characterise.renumbered_blocks(config, channel)
        self.assertEqual(renumbered, {"xbias"})
        labels = ("xbias.x27", "xcore.xcsa_xm1", "xshaper.xms1", "others (241 devices)")
        self.assertEqual([characterise.device_label(label, renumbered) for label in labels],
                         ["xbias", "xcore.xcsa_xm1", "xshaper.xms1", "others (241 devices)"])

    def test_breakdown(self):
        progress("ENC breakdown of a real noise run")
        rows, total = characterise.read_breakdown(CASES / "noise_post.log")
        self.assertEqual(total, 943.256)
        self.assertEqual(rows[0], ("xcore.x0", 746.9, 603.8, 439.5))
        self.assertEqual(rows[2], ("xshaper.xms1", 221.5, 201.9, 91.0))
        self.assertEqual(rows[-1], ("others (241 devices)", 213.7, 196.7, 82.5))
        self.assertEqual(len(rows), 16)

    def test_garbled_breakdown(self):
        progress("a breakdown without its others or enc_e line fails")
        text = case("noise_post.log")
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "post.log"
            for name, garbled in (("no others", "\n".join(line for line in text.splitlines()
                                                          if not line.startswith("others"))),
                                  ("no enc_e", text.replace("enc_e = ", "enc = ")),
                                  ("empty", "")):
                with self.subTest(case=name):
                    path.write_text(garbled)
                    with self.assertRaises(MeasureError):
                        characterise.read_breakdown(path)


class ScriptTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def expect_failure(self, *arguments):
        result = script_runner.run_script(SCRIPT, "--reuse", "--build", self.folder, "--output", self.folder,
                                          *arguments)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertFalse((self.folder / "characterisation_cdet.csv").exists())
        return result.stderr

    def test_missing_log(self):
        progress("reusing runs that are not there fails")
        self.assertIn("plain.log", self.expect_failure())

    def test_garbled_log(self):
        progress("reusing a garbled log fails")
        (self.folder / "plain.log").write_text(case("plain.log").replace("enc_e=887.1", "enc_e=8871.O"))
        self.assertIn("enc_e", self.expect_failure())

    def test_bad_option(self):
        progress("an unknown option fails")
        self.expect_failure("--corners", "tt")


if __name__ == "__main__":
    unittest.main()
