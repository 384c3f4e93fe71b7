import unittest

from tests.measure.spice_run import run_deck


def pulse(start_us, height_mv, peak_us=1.0):
    delay = f'(time - {start_us + 0.05}u) / {peak_us - 0.05}u'
    return f'(time > {start_us + 0.05}u ? {height_mv / 1e3} * {delay} * exp(1 - {delay}) : 0)'


def run(heights_mv, rise_us=120, fall_us=220, strobe=True, output='sh_out', stop_us=226):
    reference, rising, falling = heights_mv
    terms = ' + '.join([pulse(20, reference), pulse(rise_us, rising), pulse(fall_us, falling)])
    strobe_line = (f'vstrobe strobe 0 pwl(0 0 {rise_us}u 0 {rise_us + 0.001}u 1.8 {fall_us}u 1.8 '
                   f'{fall_us + 0.001}u 0)' if strobe else 'vstrobe strobe 0 0')
    circuit = f'{strobe_line}\nbsh {output} 0 v = 0.9 + {terms}'
    return run_deck(circuit, 'test_pulse.ctl', f'tran 20n {stop_us}u 0 20n\n')


class TestPulse(unittest.TestCase):
    def test_known_charges(self):
        figures, failed = run((40, 44, -38))
        self.assertFalse(failed)
        self.assertAlmostEqual(figures['ref_mv'], 40, delta=0.02)
        self.assertAlmostEqual(figures['q_rise_fc'], 4.4, delta=0.005)
        self.assertAlmostEqual(figures['q_fall_fc'], 3.8, delta=0.005)

    def test_edges_kept_apart_in_both_orders(self):
        figures, _ = run((40, 38, -44))
        self.assertAlmostEqual(figures['q_rise_fc'], 3.8, delta=0.005)
        self.assertAlmostEqual(figures['q_fall_fc'], 4.4, delta=0.005)

    def test_reference_scales_the_charge(self):
        figures, _ = run((20, 44, -38))
        self.assertAlmostEqual(figures['q_rise_fc'], 8.8, delta=0.01)
        self.assertAlmostEqual(figures['q_fall_fc'], 7.6, delta=0.01)

    def test_pulse_of_the_wrong_sign_reads_negative(self):
        figures, _ = run((40, -44, 38))
        self.assertAlmostEqual(figures['q_rise_fc'], -4.4, delta=0.005)
        self.assertAlmostEqual(figures['q_fall_fc'], -3.8, delta=0.005)

    def test_missing_reference_prints_no_charge(self):
        figures, failed = run((0, 44, -38))
        self.assertFalse(failed)
        self.assertNotIn('q_rise_fc', figures)
        self.assertNotIn('q_fall_fc', figures)

    def test_missing_strobe_fails(self):
        figures, failed = run((40, 44, -38), strobe=False)
        self.assertTrue(failed)
        self.assertNotIn('q_rise_fc', figures)

    def test_missing_output_fails(self):
        figures, failed = run((40, 44, -38), output='other')
        self.assertTrue(failed)
        self.assertNotIn('q_rise_fc', figures)

    def test_run_ending_inside_the_last_pulse_fails(self):
        figures, failed = run((40, 44, -38), stop_us=222)
        self.assertTrue(failed)
        self.assertNotIn('q_fall_fc', figures)


if __name__ == '__main__':
    unittest.main()
