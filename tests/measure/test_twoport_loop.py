import cmath
import math
import unittest

from tests.measure.spice_run import run_deck

GM = 3e-3
CF = 0.2e-12
CDET = 10e-12
CLOAD = 2e-12
ROUT = 1e6


def amplifier(pole_hz, gm=GM, ports=('vport_in', 'vport_out')):
    # inverting transconductance amplifier with a second pole, closed by cf
    cx = 1 / (2 * math.pi * 1e3 * pole_hz)
    return (f'{ports[0]} pin 0 dc 0 ac 0\ncport_in pin in 1\n'
            f'{ports[1]} pout 0 dc 0 ac 0\ncport_out pout pre_out 1\n'
            f'cdet in 0 {CDET}\ncf in pre_out {CF}\n'
            f'g1 x 0 in 0 {gm * ROUT / 1e6}\nrx x 0 1k\ncx x 0 {cx}\n'
            f'e2 drive 0 x 0 1000\nrout drive pre_out {ROUT}\ncl pre_out 0 {CLOAD}\n')


def expected(pole_hz, gm=GM):
    beta = CF / (CF + CDET)
    load = CLOAD + CF * (1 - beta)

    def loop(frequency):
        s = 2j * math.pi * frequency
        return gm * beta / (1 / ROUT + s * load) / (1 + s / (2 * math.pi * pole_hz))

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 + math.degrees(cmath.phase(loop(unity))), abs(loop(160e3))


def double_integrator(lag_ohm):
    # two integrating stages, a zero at 10 kHz and a lag network with a pole at 5 kHz and a zero at
    # 20 kHz: the loop starts near 180 deg at 100 Hz and lags by about 100 deg in band, so the
    # continuous phase can come out a whole turn off
    return ('vport_in pin 0 dc 0 ac 0\ncport_in pin in 1\n'
            'vport_out pout 0 dc 0 ac 0\ncport_out pout pre_out 1\n'
            f'cdet in 0 {CDET}\ncf in pre_out {CF}\n'
            'g1 x 0 in 0 0.0127\nrx x 0 1e12\ncx x 0 1n\n'
            'g2 y 0 x 0 0.0127\nry y 0 1e12\ncy y yz 1n\nrz yz 0 15.9k\n'
            f'r1 y u {lag_ohm}\nr2 u uz 7.96k\nc2 uz 0 1n\n'
            f'e2 drive 0 u 0 -1\nrout drive pre_out 10k\ncl pre_out 0 {CLOAD}\n')


def double_integrator_margin(lag_ohm):
    beta = CF / (CF + CDET)

    def loop(frequency):
        s = 2j * math.pi * frequency
        network = lag_ohm + 7.96e3 + 1 / (s * 1e-9)
        second = 1 / (1 / (15.9e3 + 1 / (s * 1e-9)) + 1 / network)
        stages = 0.0127 ** 2 * second / (s * 1e-9)
        lag = (7.96e3 + 1 / (s * 1e-9)) / network
        return beta * (stages * lag / 10e3 + s * CF) / (1 / 10e3 + s * (CLOAD + CF))

    low, high = 1e4, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 + math.degrees(cmath.phase(loop(unity)))


class TwoPortLoop(unittest.TestCase):
    def test_known_margins_for_two_second_poles(self):
        for pole_hz in (10e6, 3e6):
            figures, failed = run_deck(amplifier(pole_hz), 'twoport_loop.ctl')
            unity, margin, band = expected(pole_hz)
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['ugf_mhz'], unity / 1e6, delta=unity / 1e6 * 0.02)
            self.assertAlmostEqual(figures['pm_deg'], margin, delta=1.0)
            self.assertAlmostEqual(figures['band_loop_gain'], band, delta=band * 0.02)

    def test_whole_turns_of_the_continuous_phase_come_off(self):
        for lag_ohm in (23.9e3, 1):
            figures, failed = run_deck(double_integrator(lag_ohm), 'twoport_loop.ctl')
            unity, margin = double_integrator_margin(lag_ohm)
            self.assertFalse(failed)
            self.assertGreater(figures['band_deg'], 180)
            self.assertAlmostEqual(figures['ugf_mhz'], unity / 1e6, delta=unity / 1e6 * 0.02)
            self.assertAlmostEqual(figures['pm_deg'], margin, delta=1.0)

    def test_half_the_transconductance_halves_the_band_gain(self):
        full, _ = run_deck(amplifier(100e6), 'twoport_loop.ctl')
        half, _ = run_deck(amplifier(100e6, gm=GM / 2), 'twoport_loop.ctl')
        self.assertAlmostEqual(half['band_loop_gain'] / full['band_loop_gain'], 0.5, delta=0.01)

    def test_positive_feedback_prints_no_margin(self):
        circuit = amplifier(10e6).replace('e2 drive 0 x 0 1000', 'e2 drive 0 x 0 -1000')
        figures, _ = run_deck(circuit, 'twoport_loop.ctl')
        self.assertNotIn('pm_deg', figures)

    def test_loop_without_gain_prints_nothing(self):
        figures, _ = run_deck(amplifier(10e6, gm=1e-9), 'twoport_loop.ctl')
        self.assertNotIn('pm_deg', figures)

    def test_missing_port_source_fails(self):
        figures, failed = run_deck(amplifier(10e6, ports=('vport_in', 'vother')), 'twoport_loop.ctl')
        self.assertNotIn('pm_deg', figures)
        self.assertTrue(failed)
