import math
import unittest

from tests.measure.spice_run import run_deck

LEVEL = 1.8
RAMP_US = 10.0
CYCLE_DOWN_MS = 31.0
CYCLE_UP_MS = 41.01
CYCLE_RAMP_MS = 1.0
FIGURES = {'ramp_settle_ms', 'cycle_settle_ms', 'settle_ms', 'pre_op_v', 'vin_ref_op_v', 'vin_f_op_v'}


def channel(tau_ms=2.0, alive_v=1.5, pre_op=0.7, pre_end_offset=0.0, vin_f_tau_ms=None, vin_f_node='xpre_vin_f',
            supply='vsupply', extra=''):
    # pre_out relaxes from 1.2 V to its running level with tau_ms once the supply is above alive_v;
    # a capacitor holds that state, so the operating point is the running state and uic is not.
    # Every output follows the supply below 0.1 V, so that a dead supply leaves them at 0 V.
    powered = 'min(v(vdd) / 0.1, 1)'
    vin_f = (f'rvin_f vin_f_drive vin_f {vin_f_tau_ms * 1e6}\ncvin_f vin_f 0 1n\nvvin_f_drive vin_f_drive 0 0.3'
             if vin_f_tau_ms else f'bvin_f vin_f 0 v = 0.3 * {powered}').replace(' vin_f ', ' ' + vin_f_node + ' ')
    lines = {
        'vsupply': f'{supply} supply 0 dc 1.8 pwl(0 0 1 1.8)',
        'rsupply': 'rsupply supply vdd 10',
        'rload': 'rload vdd 0 100k',
        'core': f'.subckt fake_core vdd\n{vin_f}\n.ends',
        'channel': ('.subckt fake_channel vdd pre_out\nxcore vdd fake_core\n'
                    f'bvbl vbl 0 v = 0.7 * {powered}\nbvin_ref vin_ref 0 v = 0.3 * {powered}\n'
                    f'balive alive 0 v = v(vdd) > {alive_v} ? 1 : 0\n'
                    f'rstate alive state {tau_ms * 1e6}\ncstate state 0 1n\n'
                    'voffset offset 0 dc 0 pwl(0 0 1u 1)\n'
                    f'bpre pre_out 0 v = ({pre_op} + 0.5 * (1 - v(state)) + {pre_end_offset} * v(offset)) * {powered}\n'
                    '.ends'),
        'xch': 'xch vdd pre_out fake_channel',
        'extra': extra,
    }
    return run_deck('\n'.join(lines.values()), 'loop_startup.ctl')


def ramp_settle_ms(tau_ms, alive_v, band=0.01, amplitude=0.5):
    alive_ms = alive_v / LEVEL * RAMP_US * 1e-3
    t90_ms = 0.9 * RAMP_US * 1e-3
    return alive_ms + tau_ms * math.log(amplitude / band) - t90_ms


def cycle_settle_ms(tau_ms, alive_v, band=0.01, amplitude=0.5):
    dead_ms = CYCLE_DOWN_MS + (1 - alive_v / LEVEL) * 0.01
    alive_ms = CYCLE_UP_MS + alive_v / LEVEL * CYCLE_RAMP_MS
    held = math.exp(-(alive_ms - dead_ms) / tau_ms)
    t90_ms = CYCLE_UP_MS + 0.9 * CYCLE_RAMP_MS
    return alive_ms + tau_ms * math.log((1 - held) * amplitude / band) - t90_ms


class LoopStartup(unittest.TestCase):
    def test_known_settling_of_both_cases(self):
        for tau_ms in (2.0, 1.0):
            figures, failed = channel(tau_ms=tau_ms)
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['ramp_settle_ms'], ramp_settle_ms(tau_ms, 1.5), delta=0.03)
            self.assertAlmostEqual(figures['cycle_settle_ms'], cycle_settle_ms(tau_ms, 1.5), delta=0.03)

    def test_worse_case_in_both_orders(self):
        # a late threshold costs most on the slow ramp back, an early one gains most there
        late, _ = channel(alive_v=1.79)
        self.assertGreater(late['cycle_settle_ms'], late['ramp_settle_ms'] + 0.05)
        self.assertAlmostEqual(late['settle_ms'], cycle_settle_ms(2.0, 1.79), delta=0.03)
        early, _ = channel(alive_v=1.2)
        self.assertGreater(early['ramp_settle_ms'], early['cycle_settle_ms'] + 0.05)
        self.assertAlmostEqual(early['settle_ms'], ramp_settle_ms(2.0, 1.2), delta=0.03)

    def test_running_state_is_printed(self):
        figures, _ = channel(pre_op=0.72)
        self.assertAlmostEqual(figures['pre_op_v'], 0.72, delta=1e-4)
        self.assertAlmostEqual(figures['vin_ref_op_v'], 0.3, delta=1e-4)
        self.assertAlmostEqual(figures['vin_f_op_v'], 0.3, delta=1e-4)

    def test_end_inside_the_band_counts_to_the_band(self):
        for offset in (0.009, -0.009):
            figures, _ = channel(pre_end_offset=offset)
            self.assertIn('settle_ms', figures)
            self.assertAlmostEqual(figures['ramp_settle_ms'], ramp_settle_ms(2.0, 1.5, band=0.01 - offset),
                                   delta=0.05)

    def test_end_off_the_running_state_prints_no_figure(self):
        for offset in (0.012, -0.012):
            figures, failed = channel(pre_end_offset=offset)
            self.assertFalse(failed)
            self.assertFalse({'ramp_settle_ms', 'cycle_settle_ms', 'settle_ms'} & set(figures))

    def test_stuck_output_prints_no_figure(self):
        # the cycled run barely leaves the running state, which counts as no measurement either
        figures, failed = channel(tau_ms=1000.0)
        self.assertFalse(failed)
        self.assertFalse({'ramp_settle_ms', 'cycle_settle_ms', 'settle_ms'} & set(figures))

    def test_slow_filtered_reference_prints_no_figure(self):
        # vin_f starts from 0 V and is still 28 mV low at the end of the ramp, 1 mV at the end of the run
        figures, failed = channel(vin_f_tau_ms=13.0)
        self.assertFalse(failed)
        self.assertNotIn('ramp_settle_ms', figures)
        self.assertNotIn('settle_ms', figures)
        self.assertIn('cycle_settle_ms', figures)

    def test_start_from_a_nodeset_fails(self):
        # ngspice starts a uic run from the nodesets, unless an initial condition of 0 V overrides them
        nodeset = '.nodeset v(xch.xcore.xpre_vin_f)=0.3'
        figures, failed = channel(vin_f_tau_ms=13.0, extra=nodeset)
        self.assertTrue(failed)
        self.assertFalse(FIGURES - {'pre_op_v', 'vin_ref_op_v', 'vin_f_op_v'} & set(figures))
        figures, failed = channel(vin_f_tau_ms=13.0, extra=nodeset + '\n.ic v(xch.xcore.xpre_vin_f)=0')
        self.assertFalse(failed)
        self.assertNotIn('ramp_settle_ms', figures)
        self.assertIn('cycle_settle_ms', figures)

    def test_operating_point_off_the_running_state_fails(self):
        for pre_op in (0.6, 0.8):
            figures, failed = channel(pre_op=pre_op)
            self.assertTrue(failed)
            self.assertFalse(FIGURES & set(figures))

    def test_missing_node_or_supply_fails(self):
        for options in ({'vin_f_node': 'vin_other'}, {'supply': 'vother'}):
            figures, failed = channel(**options)
            self.assertTrue(failed)
            self.assertFalse({'ramp_settle_ms', 'cycle_settle_ms', 'settle_ms'} & set(figures))


if __name__ == '__main__':
    unittest.main()
