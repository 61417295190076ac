# Tests of the latch-up, wide-metal and paired-cut measurement
#
# Each case is a small layout that the test writes itself into build/tests/layout_rules,
# from shapes given here or from a text case in tests/cases.
import os
import re
import subprocess
import sys
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(ROOT, "build", "tests", "layout_rules")
TEXT_CASES = os.path.join(ROOT, "tests", "cases")

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
NAMED = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
}


def write(name, shapes, tops=("case",)):
    """Write shapes {layer: [(x1, y1, x2, y2) in um]} into the first of the top cells."""
    os.makedirs(CASES, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(top) for top in tops]
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cells[0].shapes(index).insert(db.DBox(*box))
    path = os.path.join(CASES, name + ".gds")
    layout.write(path)
    return path


def write_text_case(name):
    """Write the GDS of a text case: boxes as layer x1 y1 x2 y2, labels as text name layer x y (um)."""
    os.makedirs(CASES, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    with open(os.path.join(TEXT_CASES, name + ".txt")) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "text" and len(words) == 5:
                # Labels go on the metal's text datatype, as Magic writes them
                metal = NAMED[words[2]][0]
                cell.shapes(layout.layer(metal, 25)).insert(db.DText(words[1], float(words[3]), float(words[4])))
            elif words[0] in NAMED and len(words) == 5:
                cell.shapes(layout.layer(*NAMED[words[0]])).insert(db.DBox(*map(float, words[1:])))
            else:
                raise ValueError(f"{name}.txt line {number}: can't read '{line.strip()}'")
    path = os.path.join(CASES, name + ".gds")
    layout.write(path)
    return path


def tie(x, y):
    """A contacted P+ substrate tie of 1 x 1 um with its lower left corner at (x, y)."""
    return {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.2, y - 0.2, x + 1.2, y + 1.2)], CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def run(path, *more):
    result = subprocess.run([sys.executable, SCRIPT, path, *more], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def broken(text):
    found = re.search(r"^rules: FAIL, broken (.*)$", text, re.M)
    return set(found[1].split()) if found else set()


def figure(text, rule, word):
    found = re.search(rf"^{re.escape(rule)}: .*{word} (\S+) um", text, re.M)
    return float(found[1]) if found else None


class LatchUp(unittest.TestCase):
    def test_near_tie_passes(self):
        # N+ from 2 to 14 um beside a tie at 0..1: its far end lies 13 um from the tie
        path = write("lu_near", merge(tie(0, 0), {ACTIV: [(2, 0, 14, 1)]}))
        status, text = run(path)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "LU.b", "part"), 13.0, delta=0.05)

    def test_far_end_fails(self):
        # The N+ strip starts 2 um from the tie but ends 25 um away; only part of it is too far
        path = write("lu_far", merge(tie(0, 0), {ACTIV: [(2, 0, 26, 1)]}))
        status, text = run(path)
        self.assertEqual(status, 1, text)
        self.assertEqual(broken(text), {"LU.b"}, text)
        self.assertAlmostEqual(figure(text, "LU.b", "part"), 25.0, delta=0.05)

    def test_uncontacted_tie_is_no_tie(self):
        shapes = merge(tie(0, 0), {ACTIV: [(2, 0, 4, 1)]})
        del shapes[CONT]
        status, text = run(write("lu_uncontacted", shapes))
        self.assertEqual(status, 1, text)
        self.assertIn("no tie", text)

    def test_n_plus_in_well_is_left_out(self):
        # A well tap 40 um from the substrate tie is N+ inside NWell, which LU.b does not cover
        shapes = merge(tie(0, 0), {ACTIV: [(40, 0, 41, 1)], NWELL: [(39, -1, 42, 2)]})
        status, text = run(write("lu_well", shapes))
        self.assertEqual(status, 0, text)

    def test_worst_in_either_order(self):
        # Two N+ areas, 12 and 18 um from their own ties, written in both orders
        near = merge(tie(0, 0), {ACTIV: [(2, 0, 13, 1)]})
        far = merge(tie(0, 50), {ACTIV: [(2, 50, 19, 51)]})
        for name, parts in (("lu_order_a", (near, far)), ("lu_order_b", (far, near))):
            status, text = run(write(name, merge(*parts)))
            self.assertEqual(status, 0, text)
            self.assertAlmostEqual(figure(text, "LU.b", "part"), 18.0, delta=0.05, msg=name)


class WideMetal(unittest.TestCase):
    def lines(self, layer, width, space, run, length=None):
        """Two parallel lines of the width, the space apart, overlapping over the run."""
        length = length or run
        return {layer: [(0, 0, length, width), (length - run, width + space, 2 * length - run, 2 * width + space)]}

    def test_clean_layout_passes(self):
        shapes = merge(
            tie(0, -30), {ACTIV: [(2, -30, 10, -29)]},
            self.lines(METAL1, 0.5, 0.22, 2),
            {METAL1: [(0, 10, 2, 10.28), (0, 10.46, 2, 10.74)]},  # narrow lines at 0.18
            {METAL1: [(0, 20, 0.9, 20.5), (0.9, 20.7, 3, 21.2)]},  # wide lines at 0.2 that touch only at a corner
            self.lines(METAL2, 0.4, 0.24, 2),
            self.lines(METAL3, 12, 0.6, 12),
            self.lines(TOPMETAL2, 6, 5.0, 60),
        )
        status, text = run(write("wide_clean", shapes))
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "M1.e", "space"), 0.22, delta=0.001)
        self.assertAlmostEqual(figure(text, "M2.e", "space"), 0.24, delta=0.001)
        self.assertAlmostEqual(figure(text, "M3.f", "space"), 0.6, delta=0.001)
        self.assertAlmostEqual(figure(text, "TM2.bR", "space"), 5.0, delta=0.001)

    def test_metal1_wide_space_fails(self):
        status, text = run(write("wide_m1", self.lines(METAL1, 0.5, 0.2, 2)))
        self.assertEqual(status, 1, text)
        self.assertEqual(broken(text), {"M1.e"}, text)
        self.assertAlmostEqual(figure(text, "M1.e", "space"), 0.2, delta=0.001)

    def test_metal1_short_run_passes(self):
        status, text = run(write("wide_m1_short", self.lines(METAL1, 0.5, 0.2, 0.8, length=2)))
        self.assertEqual(status, 0, text)

    def test_metal1_narrow_lines_pass(self):
        status, text = run(write("wide_m1_narrow", self.lines(METAL1, 0.28, 0.2, 2)))
        self.assertEqual(status, 0, text)

    def test_metal3_wide_space_fails(self):
        status, text = run(write("wide_m3", self.lines(METAL3, 0.5, 0.22, 2)))
        self.assertEqual(status, 1, text)
        self.assertEqual(broken(text), {"M3.e"}, text)

    def test_metal2_very_wide_space_fails(self):
        # 0.5 um beside a 12 um plate over 12 um: enough for Mn.e, too little for Mn.f
        status, text = run(write("wide_m2_plate", self.lines(METAL2, 12, 0.5, 12)))
        self.assertEqual(status, 1, text)
        self.assertEqual(broken(text), {"M2.f"}, text)

    def test_topmetal2_space_fails(self):
        status, text = run(write("wide_tm2", self.lines(TOPMETAL2, 6, 4, 60)))
        self.assertEqual(status, 1, text)
        self.assertEqual(broken(text), {"TM2.bR"}, text)
        self.assertAlmostEqual(figure(text, "TM2.bR", "space"), 4.0, delta=0.001)

    def test_topmetal2_short_run_passes(self):
        status, text = run(write("wide_tm2_short", self.lines(TOPMETAL2, 6, 4, 40)))
        self.assertEqual(status, 0, text)

    def test_least_in_either_order(self):
        tight = self.lines(METAL1, 0.5, 0.25, 2)
        loose = {METAL1: [(x, y + 20, x2, y2 + 20) for x, y, x2, y2 in self.lines(METAL1, 0.5, 0.3, 2)[METAL1]]}
        for name, parts in (("wide_order_a", (tight, loose)), ("wide_order_b", (loose, tight))):
            status, text = run(write(name, merge(*parts)))
            self.assertEqual(status, 0, text)
            self.assertAlmostEqual(figure(text, "M1.e", "space"), 0.25, delta=0.001, msg=name)


class PairedCuts(unittest.TestCase):
    def singles(self, text):
        return re.findall(r"^cuts: single (\S+) cut at \((\S+), (\S+)\) on (.+)$", text, re.M)

    def test_paired_cuts_pass(self):
        status, text = run(write_text_case("cuts_paired"))
        self.assertEqual(status, 0, text)
        self.assertEqual(self.singles(text), [], text)
        self.assertIn("cuts: Via2: 3 cuts in 2 joints, 1 of them on paired nets", text)
        self.assertIn("cuts: Via4: 2 cuts in 1 joints, 1 of them on paired nets", text)
        self.assertIn("cuts: TopVia1: 2 cuts in 1 joints, 1 of them on paired nets", text)

    def test_single_cuts_fail(self):
        # vss, a bottom plate and a top plate with one cut each, and two cuts of vdda that are not side by side
        status, text = run(write_text_case("cuts_single"))
        self.assertEqual(status, 1, text)
        self.assertEqual(broken(text), {"cuts"}, text)
        found = sorted((via, float(x), float(y), net) for via, x, y, net in self.singles(text))
        self.assertEqual(found, [
            ("TopVia1", 32.31, 3.31, "a capacitor plate's net"),
            ("Via2", 2.0, 12.32, "vdda"),
            ("Via2", 5.0, 0.12, "vss"),
            ("Via2", 8.0, 12.32, "vdda"),
            ("Via4", 21.0, 1.12, "a capacitor plate's net"),
        ], text)

    def test_missing_label_fails_when_required(self):
        # The paired case labels vss alone, so x, out and the rest can't be judged
        status, text = run(write_text_case("cuts_paired"), "--labelled")
        self.assertEqual(status, 2, text)
        self.assertIn("cuts: no label of x, xamp_g, out, col, vdda, vddl", text)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        status, text = run(os.path.join(CASES, "absent.gds"))
        self.assertEqual(status, 2, text)

    def test_garbled_file_fails(self):
        os.makedirs(CASES, exist_ok=True)
        path = os.path.join(CASES, "garbled.gds")
        with open(path, "wb") as file:
            file.write(b"\x00\x06\x00\x02\x02\x58not a layout at all")
        status, text = run(path)
        self.assertEqual(status, 2, text)

    def test_two_top_cells_fail(self):
        status, text = run(write("two_tops", tie(0, 0), tops=("first", "second")))
        self.assertEqual(status, 2, text)

    def test_named_cell_missing_fails(self):
        status, text = run(write("named", tie(0, 0)), "nocell")
        self.assertEqual(status, 2, text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
