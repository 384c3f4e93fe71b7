import unittest

from tests.measure.spice_run import run_deck

# a compressed run: leak_en at 10 us, strobes at 40, 50 and 60 us, leak_en falls at 70 us
LEAK_RISE, LEAK_FALL = 10, 70
STROBES = (40, 50, 60)
BURST_END = 66
RELEASE = 100


def pwl(points):
    return 'pwl(' + ' '.join(f'{time:.4f}u {level:.6g}' for time, level in points) + ')'


def pulse_train(rises_falls, high=1.8, start_high=False):
    level = high if start_high else 0.0
    points = [(0, level)]
    for edge in rises_falls:
        points += [(edge, level), (edge + 0.001, high - level)]
        level = high - level
    return pwl(points)


def busy(edges=(1, LEAK_RISE, BURST_END, LEAK_FALL, RELEASE)):
    return pulse_train(edges, start_high=True)


def strobe(edges=STROBES):
    return pulse_train([time for edge in edges for time in (edge, edge + 2)])


def pre_out(settled_mv=3.0, released_mv=-4.0, base=0.7):
    return pwl([(0, base), (LEAK_RISE + 0.5, base), (LEAK_RISE + 2, base - 0.3), (LEAK_RISE + 10, base - 0.3),
                (35, base + settled_mv / 1e3), (LEAK_FALL + 0.5, base + settled_mv / 1e3),
                (LEAK_FALL + 2, base + 0.25), (LEAK_FALL + 10, base + 0.25), (RELEASE - 5, base + released_mv / 1e3),
                (RELEASE + 20, base + released_mv / 1e3)])


def sh_out(heights_mv=(40, 39, 41), base=0.9):
    points = [(0, base)]
    for edge, height in zip(STROBES, heights_mv):
        points += [(edge + 0.05, base), (edge + 1, base + height / 1e3), (edge + 3, base)]
    return pwl(points)


def run(busy_wave=None, strobe_wave=None, pre_wave=None, sh_wave=None, stop=120):
    circuit = ('vdd vdd 0 1.8\n'
               f'vleak leak_en 0 {pulse_train((LEAK_RISE, LEAK_FALL))}\n'
               f'vbusy busy_a 0 {busy_wave or busy()}\n'
               f'vstrobe strobe 0 {strobe_wave or strobe()}\n'
               f'vpre pre_out 0 {pre_wave or pre_out()}\n'
               f'vsh sh_out 0 {sh_wave or sh_out()}')
    return run_deck(circuit, 'leak_on.ctl', f'tran 10n {stop}u\n')


class LeakOn(unittest.TestCase):
    def test_known_run(self):
        figures, failed = run()
        self.assertFalse(failed)
        self.assertEqual(figures['strobes'], 3)
        self.assertAlmostEqual(figures['leak_en_rise_ms'], 0.010, delta=1e-5)
        self.assertAlmostEqual(figures['first_strobe_ms'], 0.040, delta=1e-5)
        self.assertAlmostEqual(figures['busy_rise1_ms'], 0.010, delta=1e-5)
        self.assertAlmostEqual(figures['busy_fall1_ms'], 0.066, delta=1e-5)
        self.assertAlmostEqual(figures['leak_en_fall_ms'], 0.070, delta=1e-5)
        self.assertAlmostEqual(figures['busy_rise2_ms'], 0.070, delta=1e-5)
        self.assertAlmostEqual(figures['busy_fall2_ms'], 0.100, delta=1e-5)
        self.assertAlmostEqual(figures['settle_wait_us'], 30, delta=0.01)
        self.assertAlmostEqual(figures['release_wait_us'], 30, delta=0.01)
        self.assertAlmostEqual(figures['pre_base_v'], 0.7, delta=1e-4)
        self.assertAlmostEqual(figures['pre_min_v'], 0.4, delta=1e-3)
        self.assertAlmostEqual(figures['pre_max_v'], 0.95, delta=1e-3)
        self.assertAlmostEqual(figures['settle_shift_mv'], 3.0, delta=0.05)
        self.assertAlmostEqual(figures['release_shift_mv'], -4.0, delta=0.05)
        self.assertAlmostEqual(figures['amp1_mv'], 40, delta=0.1)
        self.assertAlmostEqual(figures['amp2_mv'], 39, delta=0.1)
        self.assertAlmostEqual(figures['amp3_mv'], 41, delta=0.1)
        self.assertAlmostEqual(figures['amp_spread_pct'], 5.0, delta=0.1)

    def test_busy_never_released(self):
        figures, _ = run(busy_wave=busy((1, LEAK_RISE, BURST_END, LEAK_FALL)))
        for name in ('busy_fall2_ms', 'release_wait_us', 'release_shift_mv', 'pre_max_v'):
            self.assertNotIn(name, figures)
        self.assertIn('settle_shift_mv', figures)
        self.assertIn('amp3_mv', figures)

    def test_no_strobe(self):
        figures, _ = run(strobe_wave='0')
        self.assertEqual(figures['strobes'], 0)
        for name in ('first_strobe_ms', 'settle_shift_mv', 'amp1_mv', 'amp_spread_pct'):
            self.assertNotIn(name, figures)

    def test_missing_pulse(self):
        figures, _ = run(sh_wave=sh_out((40, 0, 41)))
        self.assertNotIn('amp2_mv', figures)
        self.assertNotIn('amp_spread_pct', figures)

    def test_run_ends_before_the_release(self):
        figures, _ = run(stop=90)
        self.assertNotIn('busy_fall2_ms', figures)
        self.assertNotIn('release_shift_mv', figures)
        self.assertIn('amp3_mv', figures)


if __name__ == '__main__':
    unittest.main()
