# ------------------------------------------------------------------------------
# test_plot_inl.py       INL plot reader and end-point fit
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import plot_inl  # noqa: E402


def triangle(code):
    return -0.45 * min(code, 31 - code) / 15


def lines(offsets, end="cp065"):
    return [f"offset_{end}_c{code:02d}_lsb = {value:.6f}" for code, value in enumerate(offsets)]


class InlPlotTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_triangle(self):
        offsets = [0.1 + 0.02 * code + triangle(code) for code in range(32)]
        inl = plot_inl.endpoint_inl(offsets)
        self.assertAlmostEqual(inl[15], -0.45, places=9)
        self.assertAlmostEqual(inl[16], -0.45, places=9)
        self.assertAlmostEqual(max(abs(value - triangle(code)) for code, value in enumerate(inl)), 0.0, places=9)

    def test_reads_both_ends(self):
        text = "# printed lines\ninl_lsb = 0.3\n" + "\n".join(lines([0.01 * c for c in range(32)])
                                                            + lines([0.0] * 32, "cp105")) + "\n"
        offsets = plot_inl.read_offsets(self.write(text))
        self.assertEqual(sorted(offsets), ["cp065", "cp105"])
        self.assertAlmostEqual(offsets["cp065"][31], 0.31)

    def test_missing_code(self):
        text = "\n".join(lines([0.0] * 32)[:-1]) + "\n"
        with self.assertRaisesRegex(ValueError, "codes \\[31\\]"):
            plot_inl.read_offsets(self.write(text))

    def test_garbled(self):
        text = "\n".join(lines([0.0] * 32)) + "\noffset_cp065_c03_lsb = abc\n"
        with self.assertRaisesRegex(ValueError, "not a number"):
            plot_inl.read_offsets(self.write(text))


if __name__ == "__main__":
    unittest.main()
