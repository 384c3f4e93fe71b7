import unittest

from tests.measure.spice_run import run_deck

EDGES_US = (10, 30, 50)
HIGH_US = 5


def pwl(points):
    return 'pwl(' + ' '.join(f'{time:.4f}u {level:.6g}' for time, level in points) + ')'


def strobe(inverted=False, edges=EDGES_US):
    low, high = (1.8, 0.0) if inverted else (0.0, 1.8)
    points = [(0, low)]
    for edge in edges:
        points += [(edge, low), (edge + 0.001, high), (edge + HIGH_US, high), (edge + HIGH_US + 0.001, low)]
    return pwl(points)


# symmetric triangles that start 50 ns after each edge; a height of 0 leaves the pulse out
def shaped(pulses, base=0.9):
    points = [(0, base)]
    for edge, (peak_us, height_mv) in zip(EDGES_US, pulses):
        if height_mv:
            start = edge + 0.05
            peak = edge + peak_us
            points += [(start, base), (peak, base + height_mv / 1e3), (2 * peak - start, base)]
    return f'vsh sh_out 0 {pwl(points)}'


def preamp(drops_mv, base=0.7):
    points = [(0, base)]
    for edge, drop_mv in zip(EDGES_US, drops_mv):
        level = base - drop_mv / 1e3
        points += [(edge + 0.02, base), (edge + 0.05, level), (edge + 2, level), (edge + 4, base)]
    return pwl(points)


# CR-RC pulses of 40 mV that start 50 ns after each edge, as a B-source expression
def smooth(peaks_us, base=0.9):
    terms = []
    for edge, peak_us in zip(EDGES_US, peaks_us):
        start = edge + 0.05
        delay = f'(time - {start}u) / {peak_us - 0.05}u'
        terms.append(f'(time > {start}u ? {delay} * exp(1 - {delay}) : 0)')
    return f'bsh sh_out 0 v = {base} + 0.04 * (' + ' + '.join(terms) + ')'


def run(shaper, strobe_wave=None, drops_mv=(20, 20, 20), analysis='tran 1n 60u 0 1n'):
    circuit = ('vdd vdd 0 1.8\n'
               f'vstrobe strobe 0 {strobe_wave or strobe()}\n'
               f'{shaper}\n'
               f'vpre pre_out 0 {preamp(drops_mv)}')
    return run_deck(circuit, 'chain.ctl', analysis + '\n')


class Chain(unittest.TestCase):
    def test_known_peak_time_of_the_third_pulse(self):
        figures, failed = run(shaped([(0.8, 40), (0.8, 40), (1.2, 40)]))
        self.assertFalse(failed)
        self.assertEqual(figures['strobes'], 3)
        self.assertAlmostEqual(figures['peak_us'], 1.2, delta=0.005)
        self.assertAlmostEqual(figures['amp_mv'], 40, delta=0.2)

    def test_third_pulse_taken_whatever_the_heights(self):
        figures, _ = run(shaped([(0.9, 60), (1.3, 45), (1.1, 30)]))
        self.assertAlmostEqual(figures['peak_us'], 1.1, delta=0.005)
        self.assertAlmostEqual(figures['amp_mv'], 30, delta=0.2)
        figures, _ = run(shaped([(0.9, 30), (1.3, 45), (1.1, 60)]))
        self.assertAlmostEqual(figures['peak_us'], 1.1, delta=0.005)
        self.assertAlmostEqual(figures['amp_mv'], 60, delta=0.2)

    def test_known_peak_of_a_smooth_pulse(self):
        for peak_us in (0.93, 1.07):
            figures, _ = run(smooth((1.0, 1.0, peak_us)))
            self.assertAlmostEqual(figures['peak_us'], peak_us, delta=0.0005)
            self.assertAlmostEqual(figures['amp_mv'], 40, delta=0.1)

    def test_coarse_steps_across_the_pulse_print_no_peak(self):
        figures, failed = run(smooth((1.0, 1.0, 1.0)), analysis='tran 100n 60u 0 100n')
        self.assertFalse(failed)
        self.assertEqual(figures['strobes'], 3)
        self.assertNotIn('peak_us', figures)

    def test_missing_or_small_pulse_prints_no_peak(self):
        for pulses in ([(1.0, 40), (1.0, 0), (1.0, 40)],
                       [(1.0, 40), (1.0, 15), (1.0, 40)],
                       [(1.0, 40), (1.0, 40), (1.0, 0)]):
            figures, _ = run(shaped(pulses))
            self.assertEqual(figures['strobes'], 3)
            self.assertNotIn('peak_us', figures)
            self.assertNotIn('amp_mv', figures)

    def test_pulse_after_the_window_prints_no_peak(self):
        figures, _ = run(shaped([(1.0, 40), (1.0, 40), (6.0, 40)]))
        self.assertNotIn('peak_us', figures)

    def test_falling_strobe_is_not_the_edge(self):
        figures, _ = run(shaped([(1.0, 40)] * 3), strobe(inverted=True))
        self.assertEqual(figures['strobes'], 3)
        self.assertNotIn('peak_us', figures)
        self.assertAlmostEqual(figures['q_fc'], 0, delta=0.05)

    def test_charge_of_the_first_strobe(self):
        for drops_mv, charge_fc in (((19.88, 40, 40), 4.0), ((9.94, 20, 20), 2.0), ((-19.88, 20, 20), -4.0)):
            figures, _ = run(shaped([(1.0, 40)] * 3), drops_mv=drops_mv)
            self.assertAlmostEqual(figures['q_fc'], charge_fc, delta=0.02)

    def test_two_strobes_print_no_peak(self):
        figures, _ = run(shaped([(1.0, 40)] * 3), analysis='tran 1n 45u 0 1n')
        self.assertEqual(figures['strobes'], 2)
        self.assertNotIn('peak_us', figures)

    def test_fourth_strobe_prints_no_peak(self):
        figures, _ = run(shaped([(1.0, 40)] * 3), strobe(edges=EDGES_US + (57,)))
        self.assertEqual(figures['strobes'], 4)
        self.assertNotIn('peak_us', figures)

    def test_missing_output_node_fails(self):
        figures, failed = run('rother other 0 1k')
        self.assertNotIn('peak_us', figures)
        self.assertTrue(failed)


if __name__ == '__main__':
    unittest.main()
