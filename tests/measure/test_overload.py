import math
import unittest

from tests.measure.spice_run import run_deck

TRAN = 'tran 1u 3.1m 0 1u\n'


def decay(node, base, height, tau_us, delay_us=0.0):
    start = 100 + delay_us
    return (f'b{node} {node} 0 v = {base} + (time > {start}u ? {height} * exp(-(time - {start}u) / {tau_us}u)'
            ' : 0)')


def recovery_us(height, tau_us, delay_us=0.0):
    return delay_us + tau_us * math.log(abs(height) / 1e-3)


class Overload(unittest.TestCase):
    def test_known_recovery_times_in_both_orders(self):
        for pre_tau, sh_tau in ((300.0, 40.0), (40.0, 300.0)):
            circuit = decay('pre_out', 0.7, -0.5, pre_tau) + '\n' + decay('sh_out', 0.9, 0.8, sh_tau, 2.0)
            figures, failed = run_deck(circuit, 'overload.ctl', TRAN)
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['pre_out_recovery_us'], recovery_us(-0.5, pre_tau), delta=2)
            self.assertAlmostEqual(figures['sh_out_recovery_us'], recovery_us(0.8, sh_tau, 2.0), delta=2)
            self.assertAlmostEqual(figures['pre_out_excursion_mv'], 500, delta=10)

    def test_overshoot_counts_until_the_last_exit(self):
        # the output crosses its level and returns through an overshoot of 20 mV
        pre = ('bpre_out pre_out 0 v = 0.7 + (time > 100u ? -0.3 * exp(-(time - 100u) / 50u)'
               ' + 0.02 * (1 - exp(-(time - 100u) / 50u)) * exp(-(time - 100u) / 400u) : 0)')
        figures, _ = run_deck(pre + '\n' + decay('sh_out', 0.9, 0.5, 30.0), 'overload.ctl', TRAN)
        self.assertGreater(figures['pre_out_recovery_us'], 400 * math.log(20) * 0.9)

    def test_output_that_never_returns_prints_no_time(self):
        circuit = decay('pre_out', 0.7, -0.5, 3000.0) + '\n' + decay('sh_out', 0.9, 0.8, 40.0)
        figures, _ = run_deck(circuit, 'overload.ctl', TRAN)
        self.assertNotIn('pre_out_recovery_us', figures)
        self.assertIn('sh_out_recovery_us', figures)

    def test_missing_output_fails(self):
        figures, failed = run_deck(decay('pre_out', 0.7, -0.5, 300.0), 'overload.ctl', TRAN)
        self.assertNotIn('sh_out_recovery_us', figures)
        self.assertTrue(failed or 'pre_out_recovery_us' not in figures)
