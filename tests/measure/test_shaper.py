import cmath
import math
import unittest

from tests.measure.spice_run import run_deck

HEAVY, LIGHT = 5e-12, 1e-15


def margin_of(loop):
    """Crossing and phase margin of a loop gain given as a function of frequency."""
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(-loop(low)) - math.pi) % 360 - 360 + 180


class ShaperLoop(unittest.TestCase):
    unity_hz = 20e6

    def integrator(self):
        capacitance = 1e-3 / (2 * math.pi * self.unity_hz)
        return ('vstimulus stimulus 0 dc 0 ac 1\nrfeed stimulus feedback 1m\n'
                'vvsh vsh 0 0\neinn inn 0 feedback 0 1\n'
                f'g1 0 n1 feedback 0 1m\nc1 n1 0 {capacitance}\nrleak n1 0 1e12\ne2 n2 0 n1 0 1\n')

    def first_stage(self, frequency):
        return self.unity_hz / (1j * frequency)

    def test_load_to_ground_is_worse_when_heavy(self):
        # the port load forms the second pole with 1 kOhm
        circuit = self.integrator() + 'r2 n2 sh 1k\ncload sh 0 5p\ne3 amp_out 0 sh 0 -1'
        margins = {}
        for load in (HEAVY, LIGHT):
            margins[load] = margin_of(lambda f: -self.first_stage(f) / (1 + 2j * math.pi * f * 1e3 * load))
        figures, failed = run_deck(circuit, 'shaper_loop.ctl')
        self.assertFalse(failed)
        self.assertAlmostEqual(figures['pm_heavy_deg'], margins[HEAVY][1], delta=0.5)
        self.assertAlmostEqual(figures['pm_light_deg'], margins[LIGHT][1], delta=0.5)
        self.assertAlmostEqual(figures['pm_deg'], margins[HEAVY][1], delta=0.5)
        self.assertAlmostEqual(figures['ugf_mhz'], margins[HEAVY][0] / 1e6, delta=margins[HEAVY][0] / 1e6 * 0.02)
        self.assertAlmostEqual(figures['gbw_mhz'], margins[HEAVY][0] / 1e6, delta=margins[HEAVY][0] / 1e6 * 0.02)

    def test_load_across_the_resistor_is_worse_when_light(self):
        # across 1 kOhm the port load adds a zero to a fixed 5 pF pole
        circuit = self.integrator() + 'r2 n2 sh 1k\ncfixed sh 0 5p\ncload n2 sh 5p\ne3 amp_out 0 sh 0 -1'

        def loop(load):
            return lambda f: -self.first_stage(f) * (1 + 2j * math.pi * f * 1e3 * load) / (
                1 + 2j * math.pi * f * 1e3 * (load + 5e-12))

        heavy, light = margin_of(loop(HEAVY)), margin_of(loop(LIGHT))
        self.assertLess(light[1], heavy[1] - 5)
        figures, _ = run_deck(circuit, 'shaper_loop.ctl')
        self.assertAlmostEqual(figures['pm_heavy_deg'], heavy[1], delta=0.5)
        self.assertAlmostEqual(figures['pm_light_deg'], light[1], delta=0.5)
        self.assertAlmostEqual(figures['pm_deg'], light[1], delta=0.5)

    def test_loop_below_unity_prints_no_margin(self):
        circuit = (self.integrator().replace('1m\nc1', '1n\nc1').replace('rleak n1 0 1e12', 'rleak n1 0 1e3') +
                   'r2 n2 sh 1k\ncload sh 0 5p\ne3 amp_out 0 sh 0 -1')
        figures, _ = run_deck(circuit, 'shaper_loop.ctl')
        self.assertNotIn('pm_deg', figures)

    def test_missing_load_fails(self):
        circuit = self.integrator() + 'r2 n2 sh 1k\ncother sh 0 5p\ne3 amp_out 0 sh 0 -1'
        figures, failed = run_deck(circuit, 'shaper_loop.ctl')
        self.assertNotIn('pm_deg', figures)
        self.assertTrue(failed)


class DetectorGain(unittest.TestCase):
    source = ('vq q_drive 0 pwl(0 0 10u 0 10.001u 40m)\nrq q_drive q_node 50\ncq q_node in 100f\n'
              'cfixed in 0 100p\nrfixed in 0 1meg\nvbase base 0 0.9\n')

    def test_gain_falling_with_the_detector(self):
        # the charge shares with 100 pF and the detector, so the gain goes as 1/(100.1 pF + cdet)
        circuit = self.source + 'cdet in 0 10p\nesh sh_out base in 0 1000'
        figures, failed = run_deck(circuit, 'detector_gain.ctl')
        self.assertFalse(failed)
        gain_5pf = 1000 * 40e-3 * 0.1 / 105.1 / 4e-15 * 1e-15 * 1e3
        gain_15pf = 1000 * 40e-3 * 0.1 / 115.1 / 4e-15 * 1e-15 * 1e3
        self.assertAlmostEqual(figures['gain_5pf_mv_per_fc'], gain_5pf, delta=gain_5pf * 0.005)
        self.assertAlmostEqual(figures['gain_15pf_mv_per_fc'], gain_15pf, delta=gain_15pf * 0.005)
        self.assertAlmostEqual(figures['change_pct'], (1 - 105.1 / 115.1) * 100, delta=0.1)

    def test_gain_rising_with_the_detector(self):
        # sh_out follows the charge that the detector itself takes
        circuit = (self.source + 'vsense in detector 0\ncdet detector 0 10p\n'
                   'fcharge 0 charge vsense 1\nccharge charge 0 1p\nrcharge charge 0 1g\n'
                   'esh sh_out base charge 0 100')
        figures, _ = run_deck(circuit, 'detector_gain.ctl')
        self.assertAlmostEqual(figures['gain_5pf_mv_per_fc'], 100 * 5 / 105.1, delta=0.05)
        self.assertAlmostEqual(figures['gain_15pf_mv_per_fc'], 100 * 15 / 115.1, delta=0.1)
        self.assertAlmostEqual(figures['change_pct'], (15 / 115.1 / (5 / 105.1) - 1) * 100, delta=0.5)

    def test_no_pulse_prints_nothing(self):
        circuit = self.source.replace('10.001u 40m', '10.001u 0') + 'cdet in 0 10p\nesh sh_out base in 0 1000'
        figures, _ = run_deck(circuit, 'detector_gain.ctl')
        self.assertNotIn('change_pct', figures)

    def test_pulse_rising_past_the_window_prints_nothing(self):
        circuit = self.source + 'cdet in 0 10p\nesh slow_drive base in 0 1000\nrslow slow_drive sh_out 20k\ncslow sh_out 0 1n'
        figures, _ = run_deck(circuit, 'detector_gain.ctl')
        self.assertNotIn('change_pct', figures)

    def test_missing_detector_fails(self):
        circuit = self.source + 'cother in 0 10p\nesh sh_out base in 0 1000'
        figures, failed = run_deck(circuit, 'detector_gain.ctl')
        self.assertNotIn('change_pct', figures)
        self.assertTrue(failed)


if __name__ == '__main__':
    unittest.main()
