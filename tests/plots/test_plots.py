import importlib.util
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
spec = importlib.util.spec_from_file_location('plots', os.path.join(ROOT, 'doc', 'plots.py'))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

ELECTRON = 1.602177e-19


def cr_rc(height, baseline=0.9, start=3e-6, shaping=1e-6, charge=4e-15, stop=12e-6):
    """An ideal CR-RC pulse of the given height that peaks one shaping time after a 1 ns charge edge."""
    time = np.arange(0, stop, 5e-9)
    since = np.clip(time - start, 0, None)
    output = baseline + height * since / shaping * np.exp(1 - since / shaping)
    injected = np.interp(time, [0, start, start + 1e-9, stop], [0, 0, charge, charge])
    return time, output, injected


class NoiseIntegral(unittest.TestCase):
    def test_white_density(self):
        frequency = np.logspace(1, 8, 141)
        density = np.full_like(frequency, 2e-6)
        self.assertAlmostEqual(plots.noise_rms(frequency, density), 2e-6 * math.sqrt(1e8 - 10), delta=1e-12)

    def test_one_over_f_on_a_coarse_sweep(self):
        # a trapezoid over linear frequency reads the rms of this 1/f spectrum 47% high
        frequency = np.logspace(1, 8, 8)
        density = np.sqrt(1e-10 / frequency)
        expected = math.sqrt(1e-10 * math.log(1e7))
        self.assertAlmostEqual(plots.noise_rms(frequency, density) / expected, 1, delta=1e-9)

    def test_negative_or_missing_density_fails(self):
        frequency = np.logspace(1, 8, 141)
        for density in (np.full_like(frequency, -1e-6), np.full_like(frequency, np.nan)):
            with self.assertRaises(plots.DataError):
                plots.noise_rms(frequency, density)

    def test_frequencies_out_of_order_fail(self):
        with self.assertRaises(plots.DataError):
            plots.noise_rms(np.logspace(8, 1, 141), np.full(141, 1e-6))


class Pulse(unittest.TestCase):
    def test_height_and_charge(self):
        height, step = plots.pulse_height(*cr_rc(0.0372))
        self.assertAlmostEqual(height, 0.0372, delta=1e-6)
        self.assertAlmostEqual(step, 4e-15, delta=1e-21)

    def test_time_and_baseline_come_from_the_charge_step(self):
        since, signal, step = plots.pulse(*cr_rc(0.01, baseline=0.85, start=5e-6))
        self.assertAlmostEqual(since[np.argmax(signal)], 1e-6, delta=6e-9)
        self.assertAlmostEqual(signal[since < 0].mean(), 0, delta=1e-12)

    def test_negative_pulse_fails(self):
        with self.assertRaises(plots.DataError):
            plots.pulse_height(*cr_rc(-0.0372))

    def test_negative_charge_fails(self):
        time, output, injected = cr_rc(0.0372)
        with self.assertRaises(plots.DataError):
            plots.pulse(time, output, -injected)

    def test_a_spike_before_the_charge_is_not_the_peak(self):
        time, output, injected = cr_rc(0.01)
        output[(time > 0.5e-6) & (time < 0.6e-6)] += 0.05
        height, _ = plots.pulse_height(time, output, injected)
        self.assertAlmostEqual(height, 0.01, delta=1e-6)


class EquivalentNoiseCharge(unittest.TestCase):
    def test_known_answer(self):
        # 1 mV rms over 10 mV for 1000 electrons is 100 e rms
        frequency = np.logspace(0, 6, 121)
        density = np.full_like(frequency, 1e-3 / math.sqrt(1e6 - 1))
        enc = plots.enc_electrons(frequency, density, *cr_rc(0.01, charge=1000 * ELECTRON))
        self.assertAlmostEqual(enc, 100.0, delta=0.01)

    def test_larger_pulse_gives_smaller_charge(self):
        frequency = np.logspace(0, 6, 121)
        density = np.full_like(frequency, 1e-6)
        small = plots.enc_electrons(frequency, density, *cr_rc(0.01))
        large = plots.enc_electrons(frequency, density, *cr_rc(0.02))
        self.assertAlmostEqual(small / large, 2.0, delta=1e-4)


class Table(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, 'data.txt')
        with open(path, 'w') as handle:
            handle.write(text)
        return path

    def rows(self, count=12):
        return ''.join(f' {index * 1e-9:.6e}  {0.9 + index * 1e-4:.6e}\n' for index in range(count))

    def test_reads_columns(self):
        time, level = plots.read_table(self.write(' time  v(pre_out)\n' + self.rows()), ('time', 'v(pre_out)'))
        self.assertEqual(len(time), 12)
        self.assertAlmostEqual(level[-1], 0.9011, delta=1e-9)

    def test_missing_file_fails(self):
        with self.assertRaises(plots.DataError):
            plots.read_table('/nonexistent/data.txt', ('time', 'v(pre_out)'))

    def test_wrong_header_fails(self):
        with self.assertRaises(plots.DataError):
            plots.read_table(self.write(' time  v(sh_out)\n' + self.rows()), ('time', 'v(pre_out)'))

    def test_garbled_rows_fail(self):
        for rows in (self.rows() + ' 1.0e-6  nan\n', self.rows() + ' 1.0e-6\n', self.rows() + ' 1.0e-6  0.9x\n',
                     self.rows(5), self.rows()[::-1]):
            with self.subTest(rows=rows[-20:]), self.assertRaises(plots.DataError):
                plots.read_table(self.write(' time  v(pre_out)\n' + rows), ('time', 'v(pre_out)'))

    def test_scale_out_of_order_fails(self):
        rows = self.rows().splitlines()
        rows[3], rows[4] = rows[4], rows[3]
        with self.assertRaises(plots.DataError):
            plots.read_table(self.write(' time  v(pre_out)\n' + '\n'.join(rows) + '\n'), ('time', 'v(pre_out)'))


class EncTable(unittest.TestCase):
    def test_rows_follow_the_detectors_and_columns_the_corners(self):
        data = {'tt': ([5.0, 10.0], [300.4, 410.6]), 'ss_hot': ([5.0, 10.0], [320.0, 450.2])}
        text = plots.enc_table(data, 'bench plot_enc at tt, ss_hot, run 2026-12-23')
        rows = [line.strip() for line in text.splitlines() if line.strip().startswith(('* -', '-'))]
        self.assertEqual(rows, ['* - Detector (pF)', '- ENC at tt (e rms)', '- ENC at ss_hot (e rms)',
                                '* - 5', '- 300', '- 320', '* - 10', '- 411', '- 450'])
        self.assertIn('plot_enc at tt, ss_hot, run 2026-12-23', text.splitlines()[0])


class Runs(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            current = os.getcwd()
            os.chdir(folder)
            try:
                with self.assertRaises(plots.DataError):
                    plots.run_record('plot_enc', 'tt')
                with self.assertRaises(plots.DataError):
                    plots.load_enc('tt')
            finally:
                os.chdir(current)

    def test_measurements_load_without_matplotlib(self):
        self.assertNotIn('matplotlib', sys.modules)


if __name__ == '__main__':
    unittest.main()
