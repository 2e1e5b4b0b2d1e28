# Core netlist merger tests

import tempfile
import unittest
from pathlib import Path

import script_runner

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "core_netlist.py"

SCHEMATIC = """* test core
.subckt scarf_core in out vdd vss
xamp in out vdd vss amp
xnet out vss net
.ends scarf_core

.subckt amp in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3
xrb1 vdd out vss sky130_fd_pr__res_high_po_0p35 l=20
.ends amp

.subckt net out vss
xcf1 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf2 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends net
"""

# Magic gives a node's whole junction to the first finger on it
FINGERS = """.subckt scarf_core_flat
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=8.0 as=3.0 ps=9.0 w=5 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=5 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=0 ps=0 w=5 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=0 ps=0 w=5 l=0.5
X4 a_1_2# out vss sky130_fd_pr__res_high_po_0p35 l=10
X5 vdd a_1_2# vss sky130_fd_pr__res_high_po_0p35 l=10
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 out vss 1.5f
C1 a_7_8# in 0.2f
C2 vdd vss 0.1f
.ends
"""

MERGED = """.subckt scarf_core_flat
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=8.0 as=3.0 ps=9.0 w=5 l=0.5 M=3
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=0 ps=0 w=5 l=0.5
X4 a_1_2# out vss sky130_fd_pr__res_high_po_0p35 l=10
X5 vdd a_1_2# vss sky130_fd_pr__res_high_po_0p35 l=10
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 out vss 1.5f
C1 a_7_8# in 0.2f
C2 vdd vss 0.1f
.ends
"""

# The resistor's segment on vdd lies to the left, so it comes first
EXT = """scale 1000 1 500000
device msubckt sky130_fd_pr__nfet_01v8 100 50 101 51 l=100 w=1000 "vss" "in" 200 0 "out" 1000 0,0 "vss" 1000 0,0
device msubckt sky130_fd_pr__nfet_01v8 200 50 201 51 l=100 w=1000 "vss" "in" 200 0 "vss" 1000 0,0 "out" 1000 0,0
device msubckt sky130_fd_pr__nfet_01v8 300 50 301 51 l=100 w=1000 "vss" "in" 200 0 "out" 1000 0,0 "vss" 1000 0,0
device msubckt sky130_fd_pr__nfet_01v8 400 50 401 51 l=100 w=1000 "vss" "vss" 200 0 "vss" 0 0 "vss" 1000 0,0
device rsubckt sky130_fd_pr__res_high_po_0p35 1200 50 1201 51 l=1968 "vss" "a_1200_50#" 0 0 "a_1_2#" 70 0,0 "out" 70 0,0
device rsubckt sky130_fd_pr__res_high_po_0p35 1100 50 1101 51 l=1968 "vss" "a_1100_50#" 0 0 "vdd" 70 0,0 "a_1_2#" 70 0,0
device csubckt sky130_fd_pr__cap_mim_m3_1 2100 50 2101 51 w=2200 l=2200 "None" "out" 8256 0 "vss" 0 0,0
device csubckt sky130_fd_pr__cap_mim_m3_1 2500 50 2501 51 w=2200 l=2200 "None" "out" 8256 0 "vss" 0 0,0
"""

CELLS = """input_M1_left0 0 0 500 100
resistors_Rb1_0 1000 0 1300 100
capacitor_Cf_1.1 2000 0 2300 100
capacitor_Cf_1.2 2400 0 2700 100
"""


FILES = {"merged": "merged.spice", "fingers": "fingers.spice", "ext": "core.ext", "cells": "cells.txt",
         "output": "out.spice", "schematic": "schematic.spice"}


def progress(text):
    print(f"core_netlist: {text}", flush=True)


class CoreNetlistTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def convert(self, **changes):
        texts = {"merged": MERGED, "fingers": FINGERS, "ext": EXT, "cells": CELLS, "schematic": SCHEMATIC, **changes}
        for key, text in texts.items():
            (self.folder / FILES[key]).write_text(text)
        return script_runner.run_script(SCRIPT, *(self.folder / name for name in FILES.values()))

    def device(self, name):
        lines = (self.folder / "out.spice").read_text().splitlines()
        return next(line for line in lines if line.startswith(name + " "))

    def test_merged_device(self):
        progress("three fingers become one device with the schematic's mult and averaged junctions")
        result = self.convert()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(".subckt scarf_core in out vdd vss", (self.folder / "out.spice").read_text().splitlines())
        device = self.device("Xamp_xm1")
        self.assertTrue(device.endswith(" m=3 mult=3"), device)
        self.assertIn(" ad=1 ", device)
        self.assertIn(" as=1 ", device)
        self.assertIn(" pd=4 ", device)
        self.assertIn(" ps=3", device)

    def test_shared_draw_kept(self):
        progress("copies that share one mismatch draw in the schematic keep sharing it")
        self.assertEqual(self.convert(schematic=SCHEMATIC.replace(" mult=3", "")).returncode, 0)
        device = self.device("Xamp_xm1")
        self.assertIn(" m=3", device)
        self.assertNotIn("mult", device)

    def test_schematic_names(self):
        progress("devices take the schematic's names, in the device order of the extraction")
        result = self.convert()
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split()[0] for line in (self.folder / "out.spice").read_text().splitlines()
                 if line.startswith("X")]
        self.assertEqual(names, ["Xamp_xm1", "Xdummy1", "Xamp_xrb1_2", "Xamp_xrb1_1", "Xnet_xcf1", "Xnet_xcf2"])
        self.assertTrue(self.device("Xamp_xrb1_1").startswith("Xamp_xrb1_1 vdd a_1_2 "))

    def test_merged_copies(self):
        progress("copies merged into one device take the name that they share, and a draw each")
        copies = "".join(f"xmx{k} out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n" for k in (1, 2, 3))
        schematic = SCHEMATIC.replace("xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3\n", copies)
        result = self.convert(schematic=schematic, cells=CELLS.replace("_M1_", "_Mx_"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(self.device("Xamp_xmx").endswith(" m=3 mult=3"))

    def test_names_and_loose_metal(self):
        progress("Magic's node names lose their hash, and metal held by no device gets a leak")
        self.assertEqual(self.convert().returncode, 0)
        text = (self.folder / "out.spice").read_text()
        self.assertNotIn("#", text)
        self.assertIn("Rfloat0 a_7_8 vss 1e15", text)
        self.assertNotIn("Rfloat1", text)

    def test_finger_count_mismatch(self):
        progress("a merge that disagrees with the finger netlist is refused")
        result = self.convert(merged=MERGED.replace("M=3", "M=2"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("Magic merged 2 fingers", result.stderr)

    def test_unmatched_devices(self):
        progress("a device that no drawn cell or schematic device accounts for is refused")
        cases = {
            "outside every cell": {"cells": CELLS.replace("resistors_Rb1_0 1000", "resistors_Rb1_0 1150")},
            "no schematic device": {"cells": CELLS.replace("_Cf_", "_Cx_")},
            "two drawn devices": {"cells": CELLS.replace("capacitor_Cf_1.2", "capacitor_Ct_1.2")},
            "more copies drawn": {"schematic": SCHEMATIC.replace(
                ".ends net", "xcf3 out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11\n.ends net")},
            "in both blocks": {"schematic": SCHEMATIC.replace(
                ".ends net", "xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n.ends net")},
            "not in the .ext file": {"merged": MERGED.replace("X6 out vss", "X6 in vss")},
            "garbled .ext file": {"ext": EXT.replace("device msubckt sky130_fd_pr__nfet_01v8 100 50",
                                                     "device msubckt sky130_fd_pr__nfet_01v8 100 fifty")},
            "garbled cell list": {"cells": CELLS.replace(" 2700 100", " 2700")},
        }
        for name, changes in cases.items():
            with self.subTest(case=name):
                result = self.convert(**changes)
                self.assertEqual(result.returncode, 1, result.stdout)
                self.assertTrue(result.stderr.strip(), name)


if __name__ == "__main__":
    unittest.main()
