# ------------------------------------------------------------------------------
# test_merge_fingers.py  finger merging of the extracted pump
# ------------------------------------------------------------------------------

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_fingers  # noqa: E402


def read(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read().splitlines()


class MergeFingersTest(unittest.TestCase):
    def test_fingers_both_ways_round(self):
        head, devices, others, tail = merge_fingers.merge(read("fingers.spice"))
        self.assertEqual(len(devices), 2)
        merged = devices[0].split()
        self.assertEqual(merged[1:5], ["a", "g", "b", "vss"])
        values = dict(item.split("=") for item in merged[6:])
        self.assertEqual(values["m"], "2")
        self.assertEqual(values["mult"], "2")
        # drain a: 1 from the first finger, 5 from the second, where a is the source
        self.assertAlmostEqual(float(values["ad"]), 3.0)
        self.assertAlmostEqual(float(values["as"]), 2.5)
        self.assertAlmostEqual(float(values["pd"]), 8.0)
        self.assertAlmostEqual(float(values["ps"]), 7.0)
        self.assertIn("m=1", devices[1])
        self.assertIn("w=1", devices[1])
        self.assertEqual(others, ["Cw0 a vss 1.5e-15"])
        self.assertEqual(tail, [".ends cell"])

    def test_shorted_dummy_left_out(self):
        _, devices, _, _ = merge_fingers.merge(read("fingers.spice"))
        self.assertFalse(any("vdd vdd vdd vdd" in device for device in devices))

    def test_garbled_input_fails(self):
        lines = read("fingers.spice")
        broken = [line.replace("w=2", "w=two") if line.startswith("X1") else line for line in lines]
        with self.assertRaises(ValueError):
            merge_fingers.merge(broken)
        with self.assertRaises(ValueError):
            merge_fingers.merge([line for line in lines if not line.startswith(".ends")])
        with self.assertRaises(ValueError):
            merge_fingers.merge([line.replace(" l=0.15", "") for line in lines])

    def test_missing_file_fails(self):
        self.assertEqual(merge_fingers.main(["tests/cases/no_such.spice", os.devnull]), 1)


if __name__ == "__main__":
    unittest.main()
