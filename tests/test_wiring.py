"""Tests of layout/wiring.py."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "wiring")
SCRIPT = os.path.join(ROOT, "layout", "wiring.py")


def run(*args, extracted="extracted.spice"):
    """Runs the generator on the made-up core; returns (exit code, {(n1, n2): fF}, output)."""
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "w.inc")
        proc = subprocess.run(
            [sys.executable, SCRIPT, os.path.join(CASES, extracted),
             os.path.join(CASES, "core.sp"), os.path.join(CASES, "deck.sp"), *args, "-o", out],
            capture_output=True, text=True)
        caps = {}
        if proc.returncode == 0:
            with open(out) as handle:
                for line in handle:
                    if line.startswith("Cwire"):
                        _, n1, n2, value = line.split()
                        caps[(n1, n2)] = round(float(value) * 1e15, 6)
        return proc.returncode, caps, proc.stdout + proc.stderr


class Wiring(unittest.TestCase):
    def test_known_answer(self):
        code, caps, text = run("XA:XU", "XB:XV")
        self.assertEqual(code, 0, text)
        # inner nets by name, the far end through the same instance's ports or to ground; a
        # net between both instances (MID) once; a net of neither (other) left out
        self.assertEqual(caps, {("0", "xu.n1"): 11.0, ("xu.n1", "xv.n1"): 2.0,
                                ("x", "xu.n1"): 3.0, ("0", "x"): 4.0,
                                ("out", "xv.n2"): 5.0, ("0", "in"): 6.0})

    def test_one_instance(self):
        # with XB unmapped, its inner net is ground to XA and OUT's capacitor goes nowhere
        code, caps, text = run("XA:XU")
        self.assertEqual(code, 0, text)
        self.assertEqual(caps, {("0", "xu.n1"): 13.0, ("x", "xu.n1"): 3.0, ("0", "x"): 4.0,
                                ("0", "in"): 6.0})

    def test_fixed_net(self):
        code, caps, text = run("XA:XU", "XB:XV", "--net", "MID=y")
        self.assertEqual(code, 0, text)
        self.assertEqual(caps[("xu.n1", "y")], 3.0)
        self.assertEqual(caps[("0", "y")], 4.0)
        self.assertNotIn(("0", "x"), caps)

    def test_wrong_cell_fails(self):
        code, _, text = run("XA:XW")
        self.assertNotEqual(code, 0)
        self.assertIn("not a leaf", text)

    def test_missing_instance_fails(self):
        code, _, text = run("XA:XZ")
        self.assertNotEqual(code, 0)
        self.assertIn("no instance XZ", text)

    def test_garbled_value_fails(self):
        code, _, text = run("XA:XU", extracted="garbled.spice")
        self.assertNotEqual(code, 0)
        self.assertIn("not a capacitance", text)

    def test_missing_file_fails(self):
        code, _, _ = run("XA:XU", extracted="none.spice")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
