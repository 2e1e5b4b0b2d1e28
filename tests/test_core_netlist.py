# Core netlist merger tests

import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "core_netlist.py"

SCHEMATIC = """* test core
.subckt scarf_core in out vdd vss
x1 out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3
.ends scarf_core
"""

# Magic gives a node's whole junction to the first finger on it
FINGERS = """.subckt scarf_core_flat
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=8.0 as=3.0 ps=9.0 w=5 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=5 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=0 ps=0 w=5 l=0.5
X3 a_1_2# a_1_2# vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 out vss 1.5f
C1 a_7_8# in 0.2f
C2 vdd vss 0.1f
.ends
"""

MERGED = """.subckt scarf_core_flat
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=8.0 as=3.0 ps=9.0 w=5 l=0.5 M=3
X3 a_1_2# a_1_2# vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 out vss 1.5f
C1 a_7_8# in 0.2f
C2 vdd vss 0.1f
.ends
"""


def progress(text):
    print(f"core_netlist: {text}", flush=True)


class CoreNetlistTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)
        (self.folder / "schematic.spice").write_text(SCHEMATIC)
        (self.folder / "fingers.spice").write_text(FINGERS)

    def tearDown(self):
        self.scratch.cleanup()

    def convert(self, merged):
        (self.folder / "merged.spice").write_text(merged)
        files = [self.folder / name for name in ("merged.spice", "fingers.spice", "out.spice", "schematic.spice")]
        return script_runner.run_script(SCRIPT, *files)

    def test_merged_device(self):
        progress("three fingers become one device with the schematic's mult and averaged junctions")
        result = self.convert(MERGED)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = (self.folder / "out.spice").read_text().splitlines()
        self.assertIn(".subckt scarf_core in out vdd vss", lines)
        device = next(line for line in lines if line.startswith("X0 "))
        self.assertTrue(device.endswith(" m=3 mult=3"), device)
        self.assertIn(" ad=1 ", device)
        self.assertIn(" as=1 ", device)
        self.assertIn(" pd=4 ", device)
        self.assertIn(" ps=3", device)

    def test_shared_draw_kept(self):
        progress("copies that share one mismatch draw in the schematic keep sharing it")
        (self.folder / "schematic.spice").write_text(SCHEMATIC.replace(" mult=3", ""))
        self.assertEqual(self.convert(MERGED).returncode, 0)
        device = next(line for line in (self.folder / "out.spice").read_text().splitlines() if line.startswith("X0 "))
        self.assertIn(" m=3", device)
        self.assertNotIn("mult", device)

    def test_names_and_loose_metal(self):
        progress("Magic's node names lose their hash, and metal held by no device gets a leak")
        self.assertEqual(self.convert(MERGED).returncode, 0)
        text = (self.folder / "out.spice").read_text()
        self.assertNotIn("#", text)
        self.assertIn("Rfloat0 a_7_8 vss 1e15", text)
        self.assertNotIn("Rfloat1", text)

    def test_finger_count_mismatch(self):
        progress("a merge that disagrees with the finger netlist is refused")
        result = self.convert(MERGED.replace("M=3", "M=2"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("Magic merged 2 fingers", result.stderr)


if __name__ == "__main__":
    unittest.main()
