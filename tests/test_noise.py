import os
import shutil
import tempfile
import unittest

from measure import noise
from measure.waves import MeasureError
from tests import spice


def edited(folder, change):
    """A copy of the run folder whose table has been passed through change."""
    copy = tempfile.mkdtemp(prefix="bhima-test-")
    with open(os.path.join(folder, noise.TABLE)) as stream:
        text = stream.read()
    with open(os.path.join(copy, noise.TABLE), "w") as stream:
        stream.write(change(text))
    return copy


def without_contributor(text, name):
    """The table with one variable and its value removed, its count lowered to match."""
    lines = text.splitlines()
    start, values = lines.index("Variables:") + 1, lines.index("Values:") + 1
    count = values - 1 - start
    index = next(number for number, line in enumerate(lines[start:values - 1]) if f"({name})" in line)
    value_lines = lines[values:]
    numbers = " ".join(value_lines).split()[1:]
    del numbers[index]
    names = [line.split("\t", 2)[2] for line in lines[start:values - 1]]
    del names[index]
    header = [line.replace(f"No. Variables: {count}", f"No. Variables: {count - 1}") for line in lines[:start]]
    body = [f"\t{number}\t{name}" for number, name in enumerate(names)]
    return "\n".join(header + body + ["Values:", " 0\t" + numbers[0]] + ["\t" + value for value in numbers[1:]]) + "\n"


class ResistorShares(unittest.TestCase):
    """tests/cases/noise_shares.sp: 1k in ota, 2k in bias and 4k in the testbench on one node, so each share of
    the noise power is its conductance's share, 4/7, 2/7 and 1/7. The idle BSIM4 device in booster adds almost
    nothing, and its own sources (.id, .rd and so on) must not be counted twice."""

    @classmethod
    def setUpClass(cls):
        cls.folder = spice.run("noise_shares.sp")

    def test_shares_match_the_conductances(self):
        figures = noise.figures(self.folder)
        self.assertAlmostEqual(figures["share_ota_pct"], 400 / 7, delta=0.01)
        self.assertAlmostEqual(figures["share_bias_pct"], 200 / 7, delta=0.01)
        self.assertAlmostEqual(figures["share_bench_pct"], 100 / 7, delta=0.01)
        self.assertLess(figures["share_booster_pct"], 0.01)
        self.assertAlmostEqual(figures["share_ota_r1_pct"], 400 / 7, delta=0.01)
        self.assertAlmostEqual(figures["share_bench_r3_pct"], 100 / 7, delta=0.01)

    def test_largest_contributor_first_in_both_orders(self):
        blocks, largest = noise.shares(noise.read(os.path.join(self.folder, noise.TABLE)))
        self.assertEqual([name for name, _ in largest[:3]], ["ota_r1", "bias_r2", "bench_r3"])
        self.assertEqual(blocks[0][0], "ota")
        swapped = spice.run("noise_shares.sp", [("r1 out 0 1k", "r1 out 0 2k"), ("r2 out 0 2k", "r2 out 0 1k")])
        blocks, largest = noise.shares(noise.read(os.path.join(swapped, noise.TABLE)))
        self.assertEqual([name for name, _ in largest[:3]], ["bias_r2", "ota_r1", "bench_r3"])
        self.assertEqual(blocks[0][0], "bias")
        self.assertAlmostEqual(blocks[0][1], 400 / 7, delta=0.01)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            noise.figures(tempfile.mkdtemp(prefix="bhima-test-"))

    def test_garbled_value_fails(self):
        def garble(text):
            head, _, values = text.partition("Values:")
            return head + "Values:" + values.replace("e-", "x-", 1)

        folder = edited(self.folder, garble)
        with self.assertRaises(MeasureError):
            noise.figures(folder)

    def test_truncated_values_fail(self):
        folder = edited(self.folder, lambda text: "\n".join(text.splitlines()[:-3]) + "\n")
        with self.assertRaises(MeasureError):
            noise.figures(folder)

    def test_dropped_contributor_fails(self):
        # Without r3 and its thermal part, only its zero flicker part is left of the testbench's 1/7
        folder = edited(self.folder, lambda text: without_contributor(
            without_contributor(text, "onoise_total_r3"), "onoise_total_r3_thermal"))
        with self.assertRaisesRegex(MeasureError, "add up"):
            noise.figures(folder)

    def test_no_ota_fails(self):
        folder = spice.run("noise_shares.sp", [("xota out ota", "xamplifier out ota")])
        with self.assertRaisesRegex(MeasureError, "OTA"):
            noise.figures(folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
