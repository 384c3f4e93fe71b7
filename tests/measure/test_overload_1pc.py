import math
import unittest

from tests.measure.spice_run import run_deck

TRAN = 'tran 2u 4.1m 0 2u\n'


def pre_out(expression):
    return f'bpre_out pre_out 0 v = 0.7 + (time > 100u ? {expression} : 0)'


def bump(height, centre_us, width_us):
    return f'{height} * exp(-((time - {centre_us}u) / {width_us}u)^2)'


class OverloadLargeCharge(unittest.TestCase):
    def test_known_recovery_without_overshoot(self):
        tau_us = 300.0
        figures, failed = run_deck(pre_out(f'-0.5 * exp(-(time - 100u) / {tau_us}u)'), 'overload_1pc.ctl', TRAN)
        self.assertFalse(failed)
        self.assertAlmostEqual(figures['recovery_ms'], tau_us * math.log(0.5 / 0.01) / 1e3, delta=0.01)
        self.assertIn('overshoot_mv', figures)
        self.assertLess(figures['overshoot_mv'], 0.1)

    def test_largest_rise_in_both_orders(self):
        for first, second in ((0.03, 0.06), (0.06, 0.03)):
            low = '-0.4 * exp(-(time - 100u) / 50u)'
            expression = f'{low} + {bump(first, 600, 60)} + {bump(second, 1200, 60)}'
            figures, failed = run_deck(pre_out(expression), 'overload_1pc.ctl', TRAN)
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['overshoot_mv'], 60, delta=1)
            # the later bump sets the last exit from the 10 mV band
            later = (1200 if second > 0.01 else 600) + 60 * math.sqrt(math.log(second / 0.01))
            self.assertAlmostEqual(figures['recovery_ms'], (later - 100) / 1e3, delta=0.01)

    def test_fall_is_not_taken_for_a_rise(self):
        figures, _ = run_deck(pre_out(f'-0.3 * exp(-(time - 100u) / 200u) - {bump(0.05, 1500, 60)}'),
                              'overload_1pc.ctl', TRAN)
        self.assertLess(figures['overshoot_mv'], 0.1)
        self.assertGreater(figures['recovery_ms'], 1.4)

    def test_output_that_never_returns_prints_no_time(self):
        figures, _ = run_deck(pre_out('-0.5 * exp(-(time - 100u) / 3000u)'), 'overload_1pc.ctl', TRAN)
        self.assertNotIn('recovery_ms', figures)

    def test_charge_that_never_arrives_prints_nothing(self):
        figures, _ = run_deck('bpre_out pre_out 0 v = 0.7', 'overload_1pc.ctl', TRAN)
        self.assertNotIn('overshoot_mv', figures)
        self.assertNotIn('recovery_ms', figures)

    def test_missing_output_fails(self):
        figures, failed = run_deck('bother other 0 v = 0.7', 'overload_1pc.ctl', TRAN)
        self.assertTrue(failed or not figures)
        self.assertNotIn('overshoot_mv', figures)


if __name__ == '__main__':
    unittest.main()
