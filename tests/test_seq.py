import os
import unittest

from measure import seq

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


class Bench(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(seq.failures(case("seq_bench.log")), 2)

    def test_clean_log(self):
        text = "failures = 0\nsequencer bench finished\n"
        self.assertEqual(seq.failures(text), 0)

    def test_count_that_disagrees_with_the_list_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.failures(case("seq_bench.log").replace("failures = 2", "failures = 0"))

    def test_unfinished_run_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.failures(case("seq_bench.log").replace("sequencer bench finished\n", ""))

    def test_garbled_count_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.failures(case("seq_bench.log").replace("failures = 2", "failures = two"))

    def test_empty_log_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.failures("")


class Reset(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(seq.unknown_outputs(case("seq_reset.log")), 3)

    def test_no_checks_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.unknown_outputs(case("seq_reset.log").replace("in 17486 checks", "in 0 checks"))

    def test_summary_that_disagrees_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.unknown_outputs(case("seq_reset.log").replace("unknown_outputs = 3", "unknown_outputs = 0"))

    def test_unfinished_run_fails(self):
        with self.assertRaises(seq.SeqError):
            seq.unknown_outputs(case("seq_reset.log").replace("reset test finished\n", ""))

    def test_bench_log_is_not_a_reset_log(self):
        with self.assertRaises(seq.SeqError):
            seq.unknown_outputs(case("seq_bench.log"))

    def test_missing_source_fails(self):
        run = ("a missing bench", "seq_tb", ["bench/no_such_bench.sv"], [])
        with self.assertRaises(seq.SeqError):
            seq.simulate(CASES, os.environ.get("PDK_ROOT", "/opt/pdk"), run, 0)
