import os
import tempfile
import unittest

import numpy as np

from model import fit

FREQ = np.logspace(1, 7.3, 127)
CORE = {'rf': 72e6, 'cf': 0.21e-12, 'loop_zero': 2.6e3, 'tau_pre': 40e-9}
SHAPER = {'gain': -5.5, 'tau_diff': 1.1e-6, 'tau_int': 0.9e-6, 'delay': 25e-9}


def recovery(iref, rf=72e6, cf=0.21e-12, loop_zero=2.6e3, base=0.7, drop=0.15, step=10e-9, span=80e-6):
    """pre_out after a large charge, integrated from the equations that the fit inverts."""
    nut = rf * iref / 2
    time = np.arange(0, span, step)
    level = np.empty_like(time)
    v, gate = base - drop, 0.0
    for index in range(time.size):
        level[index] = v
        logistic = 1 / (1 + np.exp(-(v - base) / nut))
        v += step * iref * (np.exp(gate) - 2 * logistic) / cf
        gate += step * loop_zero * (1 - 2 * logistic)
    return time, level


def crrc_pulse(amplitude, charge, tau=1e-6, charge_time=10e-6, step=5e-9, base=0.9):
    time = np.arange(0, 30e-6, step)
    after = np.clip(time - charge_time, 0, None)
    sh_out = base + amplitude * (after / tau) * np.exp(1 - after / tau)
    current = np.where(np.abs(time - charge_time - 10e-9) < 5e-9, charge / 10e-9, 0.0)
    return time, sh_out, current


class Transimpedance(unittest.TestCase):
    def test_known_response(self):
        z = fit.transimpedance(FREQ, **CORE)
        result = fit.fit_transimpedance(FREQ, z)
        for name, value in CORE.items():
            self.assertAlmostEqual(result[name] / value, 1, delta=0.005, msg=name)

    def test_doubled_resistance(self):
        z = fit.transimpedance(FREQ, **dict(CORE, rf=2 * CORE['rf']))
        self.assertAlmostEqual(fit.fit_transimpedance(FREQ, z)['rf'] / CORE['rf'], 2, delta=0.01)

    def test_peak_equals_rf(self):
        z = fit.transimpedance(np.logspace(2, 5, 3001), **dict(CORE, tau_pre=0))
        self.assertAlmostEqual(np.max(np.abs(z)) / CORE['rf'], 1, delta=1e-3)

    def test_wrong_sign_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_transimpedance(FREQ, -fit.transimpedance(FREQ, **CORE))

    def test_too_few_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_transimpedance(FREQ[:10], fit.transimpedance(FREQ[:10], **CORE))


class Shaper(unittest.TestCase):
    def test_known_response_either_sign(self):
        for sign in (1, -1):
            expected = dict(SHAPER, gain=sign * SHAPER['gain'])
            result = fit.fit_shaper(FREQ, fit.shaper_response(FREQ, **expected))
            self.assertAlmostEqual(result['gain'] / expected['gain'], 1, delta=0.01)
            self.assertAlmostEqual(result['delay'] / expected['delay'], 1, delta=0.02)
            # the two sections can be swapped, with the gain scaled by their ratio
            times = sorted([result['tau_diff'], result['tau_int']])
            self.assertAlmostEqual(times[0] / 0.9e-6, 1, delta=0.01)
            self.assertAlmostEqual(times[1] / 1.1e-6, 1, delta=0.01)

    def test_delay_is_read(self):
        slow = fit.fit_shaper(FREQ, fit.shaper_response(FREQ, **dict(SHAPER, delay=50e-9)))
        self.assertAlmostEqual(slow['delay'] / 50e-9, 1, delta=0.02)

    def test_no_shaper_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_shaper(FREQ, np.ones_like(FREQ) * (1 + 0.5j) * np.sqrt(FREQ))


class PairCurrent(unittest.TestCase):
    def test_known_current(self):
        for iref in (0.8e-9, 1.6e-9):
            time, level = recovery(iref)
            estimate = fit.pair_current(time, level, 0.7, 72e6, 0.21e-12, 2.6e3)
            self.assertAlmostEqual(estimate / iref, 1, delta=0.01)

    def test_small_charge_fails(self):
        time, level = recovery(1e-9, drop=0.05)
        with self.assertRaises(fit.FitError):
            fit.pair_current(time, level, 0.7, 72e6, 0.21e-12, 2.6e3)

    def test_no_recovery_fails(self):
        time = np.arange(0, 50e-6, 10e-9)
        with self.assertRaises(fit.FitError):
            fit.pair_current(time, np.full_like(time, 0.5), 0.7, 72e6, 0.21e-12, 2.6e3)


class Pulse(unittest.TestCase):
    def test_known_pulse(self):
        time, sh_out, current = crrc_pulse(0.040, 4e-15)
        figures = fit.pulse_figures(time, sh_out, current, 10e-6)
        self.assertAlmostEqual(figures['amplitude'], 0.040, delta=1e-5)
        self.assertAlmostEqual(figures['charge'], 4e-15, delta=0.02e-15)
        self.assertAlmostEqual(figures['baseline'], 0.9, delta=1e-6)
        self.assertAlmostEqual(figures['peak_time'], 1e-6, delta=10e-9)

    def test_negative_pulse_fails(self):
        time, sh_out, current = crrc_pulse(-0.040, 4e-15)
        with self.assertRaises(fit.FitError):
            fit.pulse_figures(time, sh_out, current, 10e-6)

    def test_short_waveform_fails(self):
        time, sh_out, current = crrc_pulse(0.040, 4e-15)
        keep = time < 10.5e-6
        with self.assertRaises(fit.FitError):
            fit.pulse_figures(time[keep], sh_out[keep], current[keep], 10e-6)


class Linearity(unittest.TestCase):
    CHARGES = np.array([0.5, 1, 2, 3, 4, 5, 6, 7, 8])

    def test_straight_line(self):
        self.assertAlmostEqual(fit.inl_percent(self.CHARGES, 0.01 * self.CHARGES + 0.001), 0, delta=1e-9)

    def test_known_bow(self):
        amplitudes = 0.01 * self.CHARGES * (1 - 0.01 * self.CHARGES)
        slope, offset = np.polyfit(self.CHARGES, amplitudes, 1)
        expected = np.max(np.abs(amplitudes - slope * self.CHARGES - offset)) / amplitudes[-1] * 100
        self.assertAlmostEqual(fit.inl_percent(self.CHARGES, amplitudes), expected, delta=1e-9)
        self.assertGreater(expected, 0.5)

    def test_worst_point_at_either_end(self):
        straight = 0.01 * self.CHARGES
        for index in (0, -1):
            amplitudes = straight.copy()
            amplitudes[index] += 0.0008
            self.assertGreater(fit.inl_percent(self.CHARGES, amplitudes), 0.5)
            self.assertGreater(fit.inl_percent(self.CHARGES[::-1], amplitudes[::-1]), 0.5)
            self.assertAlmostEqual(fit.inl_percent(self.CHARGES, amplitudes),
                                   fit.inl_percent(self.CHARGES[::-1], amplitudes[::-1]), delta=1e-9)

    def test_mismatched_lists_fail(self):
        with self.assertRaises(fit.FitError):
            fit.inl_percent(self.CHARGES, self.CHARGES[:-1])

    def test_agreement_is_a_magnitude(self):
        self.assertAlmostEqual(fit.agreement_percent(0.042, 0.040), 5, delta=1e-9)
        self.assertAlmostEqual(fit.agreement_percent(0.038, 0.040), 5, delta=1e-9)
        with self.assertRaises(fit.FitError):
            fit.agreement_percent(0.04, 0)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile('w', suffix='.txt', delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        text = ''.join(f' {k:.6e}  {2 * k:.6e}\n' for k in range(20))
        data = fit.read_columns(self.write(text), 2)
        self.assertEqual(data.shape, (20, 2))
        self.assertEqual(data[19, 1], 38)

    def test_missing_file_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_columns('/nonexistent/model_ac.txt', 6)

    def test_garbled_file_fails(self):
        rows = ''.join(f' {k:.6e}  {2 * k:.6e}\n' for k in range(20))
        for text in (rows + ' 1.0 nan\n', rows + ' 1.0\n', rows.replace('e+00', 'x', 1), '', rows[:40]):
            with self.assertRaises(fit.FitError):
                fit.read_columns(self.write(text), 2)

    def test_operating_point(self):
        text = 'noise\nmodel_op pre_base_v = 7.0123e-01\nmodel_op sh_base_v = 0.9\n'
        self.assertEqual(fit.read_op(text, ('pre_base_v', 'sh_base_v')), {'pre_base_v': 0.70123, 'sh_base_v': 0.9})
        with self.assertRaises(fit.FitError):
            fit.read_op('model_op pre_base_v = 0.7\n', ('pre_base_v', 'sh_base_v'))
        with self.assertRaises(fit.FitError):
            fit.read_op(text + 'model_op sh_base_v = 0.8\n', ('pre_base_v', 'sh_base_v'))


if __name__ == '__main__':
    unittest.main()
