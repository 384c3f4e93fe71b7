import math
import unittest

from tests.measure.spice_run import run_deck

POINTS = ('1k', '10k', '100k', '1meg')
HERTZ = {'1k': 1e3, '10k': 1e4, '100k': 1e5, '1meg': 1e6}

# the supply behind 10 ohm into a 10 ohm load, so that v(vdd) carries half of the drive
SUPPLY = 'vsupply supply 0 dc 1.8 ac 1\nrsupply supply vdd 10\nrload vdd 0 10\n'

# each output is its reference plus the ac part of vdd through a network of its own,
# coupled by a 1 F capacitor so that the operating point sees no supply at all
NETWORKS = {
    'divider': 'rtop_{n} {n}_in {n} 9k\nrbottom_{n} {n} 0 1k',
    'gain': 'rtop_{n} {n}_in {n}_half 1k\nrbottom_{n} {n}_half 0 1k\ne_{n} {n} 0 {n}_half 0 4',
    'lowpass': 'rfilter_{n} {n}_in {n} 1k\ncfilter_{n} {n} 0 159.155n',
    'highpass': 'cfilter_{n} {n}_in {n} 15.9155p\nrfilter_{n} {n} 0 1k',
}


def channel(pre='divider', sh='divider', pre_shift=0.0, sh_shift=0.0, pre_out='pre_out', extra=''):
    circuit = '\n'.join([
        SUPPLY,
        '.subckt fake_channel vdd pre_out sh_out',
        'vvbl vbl 0 0.7',
        'vvsh vsh 0 0.9',
        f'vpre_shift pre_level vbl {pre_shift}',
        f'vsh_shift sh_level vsh {sh_shift}',
        'ccouple_pre vdd pre_ac_in 1',
        'ccouple_sh vdd sh_ac_in 1',
        'rkeep_pre pre_ac_in 0 1g',
        'rkeep_sh sh_ac_in 0 1g',
        NETWORKS[pre].format(n='pre_ac'),
        NETWORKS[sh].format(n='sh_ac'),
        'epre pre_out pre_level pre_ac 0 1',
        'esh sh_out sh_level sh_ac 0 1',
        '.ends',
        f'xch vdd {pre_out} sh_out fake_channel',
        extra,
    ])
    return run_deck(circuit, 'psrr.ctl')


def lowpass_db(hertz):
    return -10 * math.log10(1 + (hertz / 1e3) ** 2)


def highpass_db(hertz):
    ratio = hertz / 10e6
    return 20 * math.log10(ratio / math.sqrt(1 + ratio ** 2))


class SupplyRejection(unittest.TestCase):
    def test_divider_against_vdd(self):
        figures, failed = channel()
        self.assertFalse(failed)
        for point in POINTS:
            self.assertAlmostEqual(figures[f'pre_out_gain_{point}_db'], -20.0, delta=0.05)
            self.assertAlmostEqual(figures[f'sh_out_gain_{point}_db'], -20.0, delta=0.05)
        self.assertAlmostEqual(figures['pre_out_gain_db'], -20.0, delta=0.05)
        self.assertAlmostEqual(figures['sh_out_gain_db'], -20.0, delta=0.05)

    def test_gain_above_one_is_positive(self):
        figures, failed = channel(pre='gain', sh='divider')
        self.assertFalse(failed)
        self.assertAlmostEqual(figures['pre_out_gain_db'], 20 * math.log10(2), delta=0.05)
        self.assertAlmostEqual(figures['sh_out_gain_db'], -20.0, delta=0.05)

    def test_worst_point_in_both_orders(self):
        for pre, sh in (('lowpass', 'highpass'), ('highpass', 'lowpass')):
            figures, failed = channel(pre=pre, sh=sh)
            self.assertFalse(failed)
            shapes = {'lowpass': lowpass_db, 'highpass': highpass_db}
            for output, kind in (('pre_out', pre), ('sh_out', sh)):
                for point in POINTS:
                    self.assertAlmostEqual(figures[f'{output}_gain_{point}_db'], shapes[kind](HERTZ[point]),
                                           delta=0.1)
                worst = shapes[kind](1e3 if kind == 'lowpass' else 1e6)
                self.assertAlmostEqual(figures[f'{output}_gain_db'], worst, delta=0.1)

    def test_off_the_running_state_prints_nothing(self):
        for pre_offset, sh_offset in ((0.1, 0.0), (0.0, -0.1)):
            figures, failed = channel(pre_shift=pre_offset, sh_shift=sh_offset)
            self.assertTrue(failed)
            self.assertNotIn('pre_out_gain_db', figures)
            self.assertNotIn('sh_out_gain_db', figures)

    def test_missing_output_prints_nothing(self):
        figures, failed = channel(pre_out='other')
        self.assertTrue(failed)
        self.assertNotIn('pre_out_gain_db', figures)
        self.assertNotIn('sh_out_gain_db', figures)

    def test_failed_operating_point_prints_nothing(self):
        figures, failed = channel(extra='vclash_a clash 0 1\nvclash_b clash 0 2')
        self.assertTrue(failed)
        self.assertNotIn('pre_out_gain_db', figures)
        self.assertNotIn('sh_out_gain_db', figures)


if __name__ == '__main__':
    unittest.main()
