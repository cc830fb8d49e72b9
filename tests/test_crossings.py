"""Tests of scripts/crossings.py, the crossing runs and their document."""

import json
import os
import sys
import tempfile
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import crossings  # noqa: E402

CASES = os.path.join(HERE, "cases")
RUN = os.path.join(CASES, "crossings_run")


def load_case(name):
    with open(os.path.join(CASES, name), "rb") as handle:
        return tomllib.load(handle)


class CrossingsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.config = load_case("crossings_config.toml")
        self.corners = load_case("crossings_corners.toml")["corner"]

    def tearDown(self):
        self.folder.cleanup()

    def found(self):
        rows = crossings.source_rows(self.config)
        return [case for case in crossings.cases(self.corners, rows, strict=False)
                if case["bench"] in ("sampler", "wcmp")]

    def test_rows_kept_and_dropped(self):
        names = [row["name"] for row in crossings.source_rows(self.config)]
        self.assertEqual(names, ["vmref_accuracy", "wcmp_delay"])

    def test_cases_and_supplies(self):
        found = [(case["bench"], case["vdd"]) for case in self.found()]
        self.assertEqual(found, [("wcmp", None), ("sampler", 0.9), ("sampler", 1.3)])

    def test_generated_rows_keep_limits(self):
        path = os.path.join(self.folder.name, "crossings.toml")
        crossings.write_config(self.config, self.found(), path, benches=("sampler", "wcmp"))
        with open(path, "rb") as handle:
            generated = tomllib.load(handle)
        rows = {row["name"]: row for row in generated["spec"]}
        self.assertEqual(sorted(rows), ["vmref_accuracy_fast_hot_wcs_0v9",
                                        "vmref_accuracy_fast_hot_wcs_1v3",
                                        "wcmp_delay_fast_hot_wcs_own"])
        delay = rows["wcmp_delay_fast_hot_wcs_own"]
        self.assertEqual((delay["min"], delay["max"]), (-25, 50))
        self.assertNotIn("at", delay)
        accuracy = rows["vmref_accuracy_fast_hot_wcs_1v3"]
        self.assertEqual(accuracy["at"], {"vdd": 1.3})
        self.assertEqual(accuracy["corners"], ["fast_hot_wcs"])
        self.assertNotIn("samples", accuracy)

    def test_results_from_report(self):
        items, figures, printed = crossings.read_results(RUN)
        results = crossings.case_results(self.found(), items, figures, printed)
        got = {result["name"]: (result["status"], result["figure"]) for result in results}
        self.assertEqual(got["vmref_accuracy_fast_hot_wcs_0v9"], ("pass", -0.64))
        self.assertEqual(got["vmref_accuracy_fast_hot_wcs_1v3"], ("fail", 1.25))
        self.assertEqual(got["wcmp_delay_fast_hot_wcs_own"], ("not run", None))

    def test_document_lists_misses(self):
        items, figures, printed = crossings.read_results(RUN)
        results = crossings.case_results(self.found(), items, figures, printed)
        path = os.path.join(self.folder.name, "crossings.md")
        crossings.write_doc(results, path, "Three cases.")
        with open(path) as handle:
            text = handle.read()
        self.assertIn("| sampler on the controller | sampler | fast_hot_wcs | 0.9 | vmref_accuracy "
                      "| -1 to 1 % | -0.64 | pass |", text)
        self.assertIn("| wcmp_delay_fast_hot_wcs_own | not run | ngspice stopped: timestep too small |",
                      text)

    def test_mended_case_listed_with_note(self):
        items, figures, printed = crossings.read_results(RUN)
        results = crossings.case_results(self.found(), items, figures, printed)
        path = os.path.join(self.folder.name, "crossings.md")
        saved = crossings.MENDED
        crossings.MENDED = {"vmref_accuracy_fast_hot_wcs_1v3": "doc/notes/example.md"}
        try:
            crossings.write_doc(results, path, "Three cases.")
        finally:
            crossings.MENDED = saved
        with open(path) as handle:
            text = handle.read()
        self.assertIn("| vmref_accuracy_fast_hot_wcs_1v3 | 1.25 | fail | doc/notes/example.md |", text)
        self.assertNotIn("| vmref_accuracy_fast_hot_wcs_0v9 | -0.64 | pass | doc/notes", text)

    def test_longest_bench_first(self):
        rows = crossings.source_rows(self.config)
        order = [bench for (bench, corner), _ in crossings.groups(crossings.cases(self.corners, rows,
                                                                                 strict=False))]
        self.assertEqual(order, ["sampler", "wcmp"])

    def test_missing_report_fails(self):
        with self.assertRaises(OSError):
            crossings.read_results(os.path.join(self.folder.name, "absent"))

    def test_garbled_report_fails(self):
        with open(os.path.join(self.folder.name, "report.json"), "w") as handle:
            handle.write('{"checks": {"spec": ')
        with self.assertRaises(ValueError):
            crossings.read_results(self.folder.name)

    def test_report_without_spec_fails(self):
        with open(os.path.join(self.folder.name, "report.json"), "w") as handle:
            json.dump({"checks": {"lock": {}}}, handle)
        with self.assertRaises(ValueError):
            crossings.read_results(self.folder.name)

    def test_source_named_by_commit(self):
        clean = {"commit": "abc1234", "changed": False}
        self.assertEqual(crossings.source_text([clean, clean]), "on commit abc1234")
        self.assertEqual(crossings.source_text([clean, {"commit": "0f07b9b", "changed": True}]),
                         "on commits 0f07b9b, abc1234 with uncommitted changes to the sources")
        self.assertEqual(crossings.source_text([None, clean]),
                         "on commit abc1234 (some groups recorded no commit)")
        self.assertEqual(crossings.source_text([None]), "on sources that no group recorded")

    def test_group_facts(self):
        folder = os.path.join(self.folder.name, "wcmp", "slow_cold_bcs")
        os.makedirs(folder)
        with open(os.path.join(folder, "report.json"), "w") as handle:
            json.dump({"checks": {"spec": {"seconds": 12.5, "notes": [
                "wcmp_tail_slow_cold_bcs_own: row wcmp_tail at one crossing",
                "bias, wcmp: simulated from the SPICE netlist, with no layout extracted"]}}}, handle)
        with open(folder + ".source.json", "w") as handle:
            json.dump({"commit": "abc1234", "changed": False}, handle)
        os.makedirs(os.path.join(folder, "netlists"))
        for name, first in (("sampler.spice", "* sampler, extracted by Magic"),
                            ("wcmp.schematic.spice", "* wcmp extracted"), ("latch.spice", "* latch")):
            with open(os.path.join(folder, "netlists", name), "w") as handle:
                handle.write(first + "\n.end\n")
        facts = crossings.group_facts(folder)
        self.assertEqual(facts["extracted"], ["sampler"])
        self.assertEqual(facts["seconds"], 12.5)
        self.assertEqual(facts["netlists"],
                         ["bias, wcmp: simulated from the SPICE netlist, with no layout extracted"])
        self.assertEqual(facts["source"]["commit"], "abc1234")

    def test_group_facts_without_report(self):
        facts = crossings.group_facts(os.path.join(self.folder.name, "absent"))
        self.assertEqual(facts, {"seconds": None, "netlists": [], "extracted": [], "source": None})

    def test_unknown_row_is_not_run(self):
        results = crossings.case_results(self.found(), {}, {}, set())
        self.assertEqual({result["status"] for result in results}, {"not run"})


if __name__ == "__main__":
    unittest.main()
