import importlib.util
import math
import os
import shutil
import stat
import tempfile
import unittest

from measure import offsets
from measure.offsets import OffsetError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
CELLS = os.path.join(CASES, "offset_cells")
NAMES = ["code32_mv", "code0_mv", "code63_mv"]


def load_runner():
    path = os.path.join(os.path.dirname(HERE), "benches", "offset_table.py")
    spec = importlib.util.spec_from_file_location("offset_table", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Grouping(unittest.TestCase):
    def setUp(self):
        self.cells = offsets.read_cells(CELLS)
        self.groups = offsets.hbt_groups(self.cells)

    def names(self, label):
        return [instance.name for instance in self.groups[label]]

    def test_copies(self):
        placed = offsets.copies(self.cells)
        self.assertEqual(placed["tia"], 2)
        self.assertEqual(placed["postamp"], 1)
        self.assertNotIn("spare", placed)

    def test_units_and_sides_form_one_group(self):
        self.assertEqual(sorted(self.groups), sorted([
            "tia XQin", "tia XQcas", "tia XQfol", "tia XQsink",
            "postamp XQin", "postamp XQgain", "postamp XQout", "bias"]))
        self.assertEqual(self.names("tia XQin"), ["XQin1", "XQin2", "XQin3", "XQin4"])
        self.assertEqual(self.names("tia XQfol"), ["XQfol_a", "XQfol_b"])
        self.assertEqual(self.names("postamp XQin"), ["XQinp1", "XQinp2", "XQinn1", "XQinn2"])
        self.assertEqual(self.names("postamp XQout"), ["XQoutp1", "XQoutn1"])
        self.assertEqual(self.names("bias"), ["XQunit1", "XQunit2", "XQwide1", "XQreplica"])

    def test_side_letter_needs_its_partner(self):
        self.assertEqual(offsets.group_stem("XQin", ["XQin", "XQcas"]), "XQin")
        self.assertEqual(offsets.group_stem("XQinp3", ["XQinp3", "XQinn3"]), "XQin")
        self.assertEqual(offsets.group_stem("XQin1a", ["XQin1a", "XQin1b"]), "XQin")

    def test_compact_names(self):
        self.assertEqual(offsets.compact_names(["XQwide1", "XQwide2", "XQwide3", "XQdrop", "XQa5"]),
                         "XQwide1-3 XQdrop XQa5")

    def test_mismatch_kept_on_one_group_alone(self):
        keep = {instance.line for instance in self.groups["tia XQsink"]}
        path = os.path.join(CELLS, "core.sp")
        with open(path) as handle:
            text = offsets.without_mismatch(handle.read(), keep)
        statements = {offsets.statement_fields(line)[0]: line for _, _, line in offsets.logical_lines(text)}
        for name in ["XQsink1", "XQsink2", "XRE"]:
            self.assertNotIn("mm_ok", statements[name])
        for name in ["XQin1", "XQin4", "XQfol_a", "XQinn2", "XQgainp", "XQoutn1", "XQspare"]:
            self.assertTrue(statements[name].endswith("mm_ok=0"), statements[name])
        self.assertTrue(statements["XQcas"].endswith("Nx=4 mm_ok=0"), statements["XQcas"])
        self.assertIn("$ unit 1 of 4", text)


class Results(unittest.TestCase):
    def test_known_values(self):
        values = offsets.read_results(case("offset_good.txt"), NAMES)
        self.assertEqual(values, {"code32_mv": 42.2268, "code0_mv": 111.805, "code63_mv": -25.3268})
        self.assertAlmostEqual(offsets.reach(values["code0_mv"], values["code63_mv"]), 25.3268)

    def test_bad_logs_fail(self):
        for name, message in [("offset_garbled.txt", "not a number"), ("offset_missing.txt", "code63_mv"),
                              ("offset_nan.txt", "nan"), ("offset_transient_op.txt", "Transient op"),
                              ("offset_error.txt", "Error")]:
            with self.subTest(name=name):
                with self.assertRaisesRegex(OffsetError, message):
                    offsets.read_results(case(name), NAMES)

    def test_printed_twice_fails(self):
        with self.assertRaisesRegex(OffsetError, "twice"):
            offsets.read_results(case("offset_good.txt") + "code32_mv = 1.0\n", NAMES)


class Statistics(unittest.TestCase):
    def test_known_sigma(self):
        summary = offsets.summarize({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0})
        self.assertEqual(summary.count, 4)
        self.assertAlmostEqual(summary.mean, 2.5)
        self.assertAlmostEqual(summary.sigma, math.sqrt(5 / 3))
        self.assertTrue(summary.complete)

    def test_failed_sample_stays_listed(self):
        summary = offsets.summarize({1: 1.0, 2: "ngspice exited with 1", 3: 3.0})
        self.assertEqual(summary.count, 2)
        self.assertAlmostEqual(summary.sigma, math.sqrt(2))
        self.assertEqual(summary.failed, {2: "ngspice exited with 1"})
        self.assertFalse(summary.complete)

    def test_too_few_samples_give_no_sigma(self):
        self.assertTrue(math.isnan(offsets.summarize({1: 1.0, 2: "failed"}).sigma))


class FailedRun(unittest.TestCase):
    """A stand-in ngspice that prints a garbled figure, so no simulator is needed."""

    def test_garbled_and_missing_runs_are_reported(self):
        runner = load_runner()
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        spiceinit = os.path.join(folder, "spiceinit")
        open(spiceinit, "w").close()

        runs = []
        for sample, log in [(1, "offset_good.txt"), (2, "offset_garbled.txt"), (3, "offset_missing.txt")]:
            run_folder = os.path.join(folder, f"sample_{sample}")
            os.makedirs(run_folder)
            fake = os.path.join(run_folder, "ngspice")
            with open(fake, "w") as handle:
                handle.write(f"#!/bin/sh\ncat {os.path.join(CASES, log)}\n")
            os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
            run = runner.Run("Every device", sample, run_folder, NAMES)
            run.execute(spiceinit, dict(os.environ, PATH=run_folder + os.pathsep + os.environ["PATH"]))
            runs.append(run)
        self.assertIsNone(runs[0].error)
        self.assertIn("not a number", runs[1].error)
        self.assertIn("code63_mv", runs[2].error)

        corner = {"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27}
        text = runner.table(corner, 3, runs, {}, "today")
        self.assertIn("| Every device | failed | failed | 1 of 3 |", text)
        self.assertIn("| 2 | failed | failed | failed | failed |", text)
        self.assertIn("Smallest reach: 25.33 mV (sample 1, over 1 of 3 samples)", text)
        self.assertIn("Failed runs (2 of 3)", text)


if __name__ == "__main__":
    unittest.main()
