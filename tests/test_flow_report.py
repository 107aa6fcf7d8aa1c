import io
import os
import unittest
import unittest.mock

from flow import report
from flow.report import ReportError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run(*timing, drc="flow_route_drc_clean.rpt", route="flow_route_clean.json", final="flow_final.json"):
    """Figures that the command prints, or None where it fails."""
    argv = ["--drc", case(drc), "--route-metrics", case(route), "--final-metrics", case(final)]
    argv += [f"{corner}={case(name)}" for corner, name in timing]
    with unittest.mock.patch("builtins.print") as printed, unittest.mock.patch("sys.stderr", io.StringIO()):
        status = report.main(argv)
    if status:
        return None
    lines = [call.args[0] for call in printed.call_args_list if "file" not in call.kwargs]
    figures = dict(line.split(" = ") for line in lines if not line.startswith("note:"))
    return {name: float(value) for name, value in figures.items()}


class Timing(unittest.TestCase):
    def test_known_slack(self):
        setup, hold = report.read_timing(case("flow_timing_slow.rpt"), "slow")
        self.assertEqual(setup, 7.7514)
        self.assertEqual(hold, 0.3260)

    def test_negative_slack(self):
        setup, hold = report.read_timing(case("flow_timing_fast_negative.rpt"), "fast")
        self.assertEqual(setup, -0.0421)
        self.assertEqual(hold, -0.1873)

    def test_other_corner_fails(self):
        with self.assertRaisesRegex(ReportError, "corner slow, expected fast"):
            report.read_timing(case("flow_timing_slow.rpt"), "fast")
        with self.assertRaisesRegex(ReportError, "corner fast, expected slow"):
            report.read_timing(case("flow_timing_fast_negative.rpt"), "slow")

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(ReportError, "no section hold"):
            report.read_timing(case("flow_timing_no_hold.rpt"), "slow")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(ReportError, "not a number"):
            report.read_timing(case("flow_timing_garbled.rpt"), "slow")

    def test_no_path_fails(self):
        with self.assertRaisesRegex(ReportError, "not a finite number"):
            report.read_timing(case("flow_timing_unconstrained.rpt"), "slow")

    def test_unannotated_net_fails(self):
        with self.assertRaisesRegex(ReportError, "input4/X"):
            report.read_timing(case("flow_timing_unannotated.rpt"), "slow")

    def test_check_setup_warning_fails(self):
        with self.assertRaisesRegex(ReportError, "unconstrained endpoints"):
            report.read_timing(case("flow_timing_check_setup.rpt"), "slow")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(ReportError, "no such file"):
            report.read_timing(case("flow_timing_none.rpt"), "slow")


class Routing(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(report.read_routing(case("flow_route_drc_clean.rpt"), case("flow_route_clean.json")), (0, 0))

    def test_violations_counted(self):
        self.assertEqual(report.read_routing(case("flow_route_drc_3.rpt"), case("flow_route_3.json")), (3, 0))

    def test_antenna_nets(self):
        self.assertEqual(report.read_routing(case("flow_route_drc_clean.rpt"), case("flow_route_antenna.json")), (0, 2))

    def test_report_and_metrics_disagree(self):
        with self.assertRaisesRegex(ReportError, "lists 3 violations"):
            report.read_routing(case("flow_route_drc_3.rpt"), case("flow_route_clean.json"))
        with self.assertRaisesRegex(ReportError, "lists 0 violations"):
            report.read_routing(case("flow_route_drc_clean.rpt"), case("flow_route_3.json"))

    def test_garbled_inputs_fail(self):
        with self.assertRaisesRegex(ReportError, "router's format"):
            report.read_routing(case("flow_route_drc_garbled.rpt"), case("flow_route_clean.json"))
        with self.assertRaisesRegex(ReportError, "not a count"):
            report.read_routing(case("flow_route_drc_clean.rpt"), case("flow_route_garbled.json"))
        with self.assertRaisesRegex(ReportError, "not JSON"):
            report.read_routing(case("flow_route_drc_clean.rpt"), case("flow_route_drc_3.rpt"))

    def test_missing_antenna_count_fails(self):
        with self.assertRaisesRegex(ReportError, "antenna__violating__nets"):
            report.read_routing(case("flow_route_drc_clean.rpt"), case("flow_route_no_antenna.json"))

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(ReportError, "no such file"):
            report.read_routing(case("flow_route_drc_none.rpt"), case("flow_route_clean.json"))


class Command(unittest.TestCase):
    def test_figures(self):
        figures = run(("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_fast_negative.rpt"),
                      drc="flow_route_drc_3.rpt", route="flow_route_3.json")
        self.assertEqual(figures, {
            "violations": 3,
            "setup_slack_slow_ns": 7.7514,
            "hold_slack_slow_ns": 0.3260,
            "setup_slack_fast_ns": -0.0421,
            "hold_slack_fast_ns": -0.1873,
        })

    def test_antenna_nets_add_to_violations(self):
        figures = run(("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_fast_negative.rpt"),
                      route="flow_route_antenna.json")
        self.assertEqual(figures["violations"], 2)

    def test_swapped_reports_fail(self):
        self.assertIsNone(run(("slow", "flow_timing_fast_negative.rpt"), ("fast", "flow_timing_slow.rpt")))

    def test_any_bad_input_fails(self):
        self.assertIsNone(run(("slow", "flow_timing_garbled.rpt"), ("fast", "flow_timing_fast_negative.rpt")))
        self.assertIsNone(run(("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_fast_negative.rpt"),
                              final="flow_route_garbled.json"))

    def test_missing_corner_fails(self):
        with self.assertRaises(SystemExit):
            run(("slow", "flow_timing_slow.rpt"))
        with self.assertRaises(SystemExit):
            run(("slow", "flow_timing_slow.rpt"), ("slow", "flow_timing_slow.rpt"))


if __name__ == "__main__":
    unittest.main()
