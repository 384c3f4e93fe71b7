import unittest

from tests.measure.spice_run import run_deck


def branch(current, pre_out='0.7'):
    # the current source drives the meter from its positive node, as the replica's drain does
    return f'vpre pre_out 0 {pre_out}\nibranch 0 meter dc {current}\nvfold_meter meter 0 0\nrkeep meter 0 1g'


class FoldBranch(unittest.TestCase):
    def test_known_currents(self):
        for current in (9.2e-6, 4.1e-6):
            figures, failed = run_deck(branch(current), 'fold_branch.ctl')
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['fold_branch_ua'], current * 1e6, delta=current * 1e6 * 1e-3)

    def test_current_out_of_the_meter_reads_negative(self):
        figures, _ = run_deck(branch(-9.2e-6), 'fold_branch.ctl')
        self.assertAlmostEqual(figures['fold_branch_ua'], -9.2, delta=0.01)

    def test_moving_output_prints_nothing(self):
        for pre_out in ('pwl(0 0.7 20u 0.702)', 'pwl(0 0.7 10u 0.6985 20u 0.7)'):
            figures, _ = run_deck(branch(9.2e-6, pre_out), 'fold_branch.ctl')
            self.assertNotIn('fold_branch_ua', figures)

    def test_missing_meter_fails(self):
        figures, failed = run_deck('vpre pre_out 0 0.7\nibranch 0 other dc 9u\nvother other 0 0', 'fold_branch.ctl')
        self.assertNotIn('fold_branch_ua', figures)
        self.assertTrue(failed)


if __name__ == '__main__':
    unittest.main()
