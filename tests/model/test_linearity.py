import unittest

from model import fit, linearity


def output(amplitude=lambda charge: 0.01 * charge, drop=()):
    lines = [f'linearity charge_fc {charge:g} amplitude_v {amplitude(charge):.9g}' for charge in linearity.CHARGES]
    lines += [f'leakage na {leak:g} shift_1ms_mv -0.5 low_mv -300 high_mv 5 settled_us 800' for leak in linearity.LEAKAGES]
    lines += ['overload low_mv -330 sh_high_mv 670 pre_recovery_us 1250 sh_recovery_us 138',
              'train first_mv 37.2 last_mv 34.5 base_before_last_mv -2.9']
    return '\n'.join(line for line in lines if not any(line.startswith(prefix) for prefix in drop))


class Records(unittest.TestCase):
    def test_straight_line(self):
        result = linearity.summary(linearity.parse(output()))
        self.assertAlmostEqual(result['inl_30fc_pct'], 0, delta=1e-6)
        self.assertAlmostEqual(result['gain_error_pct'][30], 0, delta=1e-6)

    def test_compression_is_a_negative_gain_error(self):
        result = linearity.summary(linearity.parse(output(lambda charge: 0.01 * charge * (1 - 0.002 * charge))))
        self.assertAlmostEqual(result['gain_error_pct'][30], (0.94 / 0.998 - 1) * 100, delta=1e-4)
        self.assertGreater(result['inl_30fc_pct'], result['inl_8fc_pct'])

    def test_records_in_any_order(self):
        shuffled = '\n'.join(reversed(output().splitlines()))
        self.assertEqual(linearity.parse(shuffled), linearity.parse(output()))

    def test_missing_records_fail(self):
        for prefix in ('linearity charge_fc 30 ', 'leakage na 2 ', 'overload', 'train'):
            with self.assertRaises(fit.FitError):
                linearity.parse(output(drop=(prefix,)))

    def test_garbled_records_fail(self):
        with self.assertRaises(fit.FitError):
            linearity.parse(output().replace('shift_1ms_mv -0.5', 'shift_1ms_mv nan', 1))
        with self.assertRaises(fit.FitError):
            linearity.parse(output() + '\ntrain first_mv 1 last_mv 1 base_before_last_mv 0')


if __name__ == '__main__':
    unittest.main()
