import pathlib
import subprocess
import sys
import tempfile
import unittest

from flow.figures import ReportError, route_violations, worst_slacks

ROOT = pathlib.Path(__file__).resolve().parents[2]

DRC_REPORT = '''violation type: Metal Spacing
	srcs: net:clknet_2_0__leaf_clk
	bbox = (34.5300, 7.0850) - (34.8200, 7.1800) on Layer met1
violation type: Metal Spacing
	srcs: net:_118_ net:_156_
	bbox = (34.4150, 46.6800) - (34.4300, 46.8650) on Layer met1
violation type: Short
	srcs: net:_100_ net:VPWR
	bbox = (50.6850, 36.3400) - (50.9750, 36.4350) on Layer met2
'''


def route_log(*counts):
    lines = ['[INFO DRT-0195] Start 0th optimization iteration.']
    lines += [f'[INFO DRT-0199]   Number of violations = {count}.' for count in counts]
    lines.append('[INFO DRT-0198] Complete detail routing.')
    return '\n'.join(lines) + '\n'


def timing_report(setup, hold, unit='ns'):
    return f''' time 1{unit}
 capacitance 1pF
Startpoint: rst_n (input port clocked by clk)
             77.3178   slack (MET)

worst slack max {setup}
worst slack min {hold}
'''


class RouteViolations(unittest.TestCase):
    def test_counts_entries(self):
        self.assertEqual(route_violations(DRC_REPORT, route_log(80, 16, 3)), 3)

    def test_empty_report_after_clean_route(self):
        self.assertEqual(route_violations('', route_log(80, 7, 0)), 0)

    def test_empty_report_against_violations(self):
        with self.assertRaises(ReportError):
            route_violations('', route_log(80, 16))

    def test_count_from_an_earlier_iteration(self):
        with self.assertRaises(ReportError):
            route_violations(DRC_REPORT, route_log(3, 0))

    def test_log_without_count(self):
        with self.assertRaises(ReportError):
            route_violations('', '[INFO DRT-0198] Complete detail routing.\n')

    def test_garbled_report(self):
        with self.assertRaises(ReportError):
            route_violations('segmentation fault\n', route_log(0))
        with self.assertRaises(ReportError):
            route_violations(DRC_REPORT.replace('bbox', 'box'), route_log(3))


class WorstSlacks(unittest.TestCase):
    def test_known_report(self):
        self.assertEqual(worst_slacks(timing_report('77.3178', '0.1341')), (77.3178, 0.1341))

    def test_sign_kept(self):
        setup, hold = worst_slacks(timing_report('-1.2500', '-0.0420'))
        self.assertEqual((setup, hold), (-1.25, -0.042))

    def test_sides_not_swapped(self):
        text = timing_report('0.2000', '50.0000').replace(
            'worst slack max 0.2000\nworst slack min 50.0000', 'worst slack min 50.0000\nworst slack max 0.2000')
        self.assertEqual(worst_slacks(text), (0.2, 50.0))

    def test_picoseconds_scaled(self):
        setup, hold = worst_slacks(timing_report('77317.8', '134.1', unit='ps'))
        self.assertAlmostEqual(setup, 77.3178)
        self.assertAlmostEqual(hold, 0.1341)

    def test_other_unit_refused(self):
        with self.assertRaises(ReportError):
            worst_slacks(timing_report('77.3178', '0.1341', unit='us'))

    def test_unconstrained(self):
        for text in ('INF', '1e+30', 'nan'):
            with self.assertRaises(ReportError):
                worst_slacks(timing_report('77.3178', text))

    def test_missing_or_garbled(self):
        for text in ('', timing_report('77.3178', '0.1341').replace('worst slack min', 'worst slak min'),
                     timing_report('77.3178', '0.13.41'),
                     timing_report('77.3178', '0.1341') + 'worst slack min 0.2000\n'):
            with self.assertRaises(ReportError):
                worst_slacks(text)


class Script(unittest.TestCase):
    def run_script(self, drc, log, *reports):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, text in (('drc.rpt', drc), ('route.log', log)) + tuple(
                    (f'timing_{index}.rpt', text) for index, text in enumerate(reports)):
                path = pathlib.Path(folder) / name
                if text is not None:
                    path.write_text(text)
                paths.append(str(path))
            return subprocess.run([sys.executable, str(ROOT / 'flow' / 'figures.py'), '--drc-report', paths[0],
                                   '--route-log', paths[1], *paths[2:]], capture_output=True, text=True)

    def test_worst_over_corners(self):
        result = self.run_script('', route_log(5, 0), timing_report('77.3178', '0.5193'),
                                 timing_report('78.8478', '0.1341'))
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.splitlines(),
                         ['route_violations = 0', 'setup_slack_ns = 77.3178', 'hold_slack_ns = 0.1341'])

    def test_no_figure_on_failure(self):
        for arguments in ((None, route_log(0), timing_report('1', '1')),
                          ('', route_log(0), timing_report('1', '1'), None),
                          ('', route_log(0), timing_report('1', '1'), 'Error: sta crashed\n')):
            result = self.run_script(*arguments)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, '')


if __name__ == '__main__':
    unittest.main()
