import math
import os
import unittest

from tests.measure.spice_run import ROOT, run_deck

T90_US = 2.9
BIAS_FIGURES = {'iref_ua', 'settle_us', 'pon_fall_us', 'vbl_v', 'vin_ref_v', 'vsh_v', 'idd_ua', 'ib_pre_ua',
                'ib_sh_ua'}
INJECTOR_FIGURES = {'q_rise_fc', 'q_fall_fc', 'ileak_on_na', 'ileak_off_pa'}


def bias(tau_us=10.0, pre_ua=8.0, op_scale=1.0, start=True, ramp_end_us=3.0, gate=None,
         bump=0.0, drop=()):
    # meter currents follow an rc node that steps at the end of the ramp, and its dc value sets the op
    start_step = f'{ramp_end_us}u 0 {ramp_end_us + 0.001}u 1' if start else '500u 0'
    gate = gate or [(0, 1), (100, 1), (102, 0)]
    lines = {
        'vsupply': f'vsupply supply 0 dc 1.8 pwl(0 0 2u 0 {ramp_end_us}u 1.8)',
        'rsupply': 'rsupply supply vdd 10',
        'vstart': f'vstart start 0 dc {op_scale} pwl(0 0 {start_step})',
        'rslow': 'rslow start slow 1k',
        'cslow': f'cslow slow 0 {tau_us * 1e-9}',
        'vbump': f'vbump bump 0 dc 0 pwl(0 0 20u 0 20.01u {bump} 40u {bump} 40.01u 0)',
        'vmeter_pre': 'vmeter_pre vdd ib_pre dc 0',
        'bpre': f'bpre ib_pre 0 i = {pre_ua}u * (v(slow) + v(bump))',
        'vmeter_sh': 'vmeter_sh vdd ib_sh dc 0',
        'bsh': 'bsh ib_sh 0 i = 4u * v(slow)',
        'rload': 'rload vdd 0 180k',
        'vgate': 'vgate gate 0 pwl(' + ' '.join(f'{time}u {level}' for time, level in gate) + ')',
        'bpon': 'bpon pon 0 v = v(vdd) * v(gate)',
        'vvbl': 'vvbl vbl 0 pwl(0 0.6 400u 0.6 401u 0.7)',
        'vvin_ref': 'vvin_ref vin_ref 0 pwl(0 0.2 400u 0.2 401u 0.3)',
        'vvsh': 'vvsh vsh 0 pwl(0 0.8 400u 0.8 401u 0.9)',
    }
    circuit = '\n'.join(line for name, line in lines.items() if name not in drop)
    return run_deck(circuit, 'bias_startup.ctl')


def settle_us(tau_us, ramp_end_us=3.0):
    return ramp_end_us + tau_us * math.log(20) - (2 + 0.9 * (ramp_end_us - 2))


class BiasStartup(unittest.TestCase):
    def test_known_settling_time(self):
        for tau_us in (10.0, 5.0):
            figures, failed = bias(tau_us=tau_us)
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['settle_us'], settle_us(tau_us), delta=0.05)

    def test_settling_counts_from_the_supply_at_90_percent(self):
        figures, _ = bias(tau_us=10.0, ramp_end_us=12.0)
        self.assertAlmostEqual(figures['settle_us'], settle_us(10.0, 12.0), delta=0.05)

    def test_late_excursion_sets_the_settling_time(self):
        figures, _ = bias(tau_us=1.0, bump=0.2)
        self.assertAlmostEqual(figures['settle_us'], 40.005 - T90_US, delta=0.05)

    def test_taps_and_currents_at_the_end(self):
        figures, _ = bias()
        self.assertAlmostEqual(figures['iref_ua'], 2.0, delta=0.001)
        self.assertAlmostEqual(figures['ib_pre_ua'], 8.0, delta=0.001)
        self.assertAlmostEqual(figures['ib_sh_ua'], 4.0, delta=0.001)
        self.assertAlmostEqual(figures['idd_ua'], 22.0, delta=0.01)
        self.assertAlmostEqual(figures['vbl_v'], 0.7, delta=1e-4)
        self.assertAlmostEqual(figures['vin_ref_v'], 0.3, delta=1e-4)
        self.assertAlmostEqual(figures['vsh_v'], 0.9, delta=1e-4)

    def test_known_pon_fall(self):
        figures, _ = bias()
        self.assertAlmostEqual(figures['pon_fall_us'], 101 - T90_US, delta=0.01)

    def test_pon_undershoot_still_counts_as_low(self):
        figures, _ = bias(gate=[(0, 1), (100, 1), (102, -0.01)])
        self.assertAlmostEqual(figures['pon_fall_us'], 101 - T90_US, delta=0.05)

    def test_dead_start_prints_no_settling_time(self):
        figures, _ = bias(start=False)
        self.assertNotIn('settle_us', figures)
        self.assertAlmostEqual(figures['ib_pre_ua'], 0.0, delta=0.001)

    def test_run_ending_off_the_operating_point_prints_no_settling_time(self):
        for op_scale in (0.9, 1.1):
            figures, failed = bias(op_scale=op_scale)
            self.assertFalse(failed)
            self.assertNotIn('settle_us', figures)
            self.assertAlmostEqual(figures['ib_pre_ua'], 8.0, delta=0.001)

    def test_operating_point_band(self):
        for pre_ua in (5.5, 19.0):
            figures, failed = bias(pre_ua=pre_ua)
            self.assertFalse(failed)
            self.assertIn('settle_us', figures)
        for pre_ua in (4.5, 21.0, -8.0):
            figures, failed = bias(pre_ua=pre_ua)
            self.assertTrue(failed)
            self.assertFalse(BIAS_FIGURES & set(figures))

    def test_operating_point_off_the_running_state_fails(self):
        for op_scale in (0.4, 3.0):
            figures, failed = bias(op_scale=op_scale)
            self.assertTrue(failed)
            self.assertFalse(BIAS_FIGURES & set(figures))

    def test_pon_falling_twice_or_never_prints_no_fall(self):
        twice = [(0, 1), (100, 1), (102, 0), (200, 0), (202, 1), (300, 1), (302, 0)]
        for gate in (twice, [(0, 1)], [(0, 0)]):
            figures, _ = bias(gate=gate)
            self.assertIn('settle_us', figures)
            self.assertNotIn('pon_fall_us', figures)

    def test_missing_node_fails(self):
        for drop in (('vmeter_pre', 'bpre'), ('vvsh',), ('vmeter_sh', 'bsh')):
            figures, failed = bias(drop=drop)
            self.assertTrue(failed)
            self.assertFalse(BIAS_FIGURES & set(figures))
        figures, failed = bias(drop=('bpon', 'vgate'))
        self.assertTrue(failed)
        self.assertNotIn('pon_fall_us', figures)


# the charge meter is taken from the bench itself, so that its scale is tested too
with open(os.path.join(ROOT, 'benches', 'injector.sp')) as handle:
    METER = ''.join(line for line in handle if line.split()[:1] and line.split()[0] in ('fmeter', 'cmeter', 'lmeter'))


def injector(rise_v=0.2, fall_v=0.3, capacitance='20f', on='2n', off='5p', hold='vin', meter=True):
    # a step of the source behind cq puts a known charge into the held node at each strobe edge
    circuit = (f'{hold} in 0 dc 0.3\n'
               f'vq q_source 0 pwl(0 0 10u 0 10.001u {rise_v} 30u {rise_v} 30.001u {rise_v - fall_v})\n'
               f'rq q_source q_node 100k\ncq q_node in {capacitance}\n'
               f'ileak 0 in pwl(0 0 50u 0 50.001u {on} 250u {on} 250.001u {off})\n')
    return run_deck(circuit + (METER.replace(' vin ', f' {hold} ') if meter else ''), 'injector.ctl')


class Injector(unittest.TestCase):
    def test_meter_found_in_the_bench(self):
        self.assertEqual(len(METER.splitlines()), 3)

    def test_known_charge_on_each_edge(self):
        for capacitance, scale in (('20f', 1), ('40f', 2)):
            figures, failed = injector(capacitance=capacitance)
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['q_rise_fc'], 4 * scale, delta=0.02)
            self.assertAlmostEqual(figures['q_fall_fc'], 6 * scale, delta=0.02)

    def test_fall_larger_than_rise(self):
        figures, _ = injector(rise_v=0.3, fall_v=0.2)
        self.assertAlmostEqual(figures['q_rise_fc'], 6, delta=0.02)
        self.assertAlmostEqual(figures['q_fall_fc'], 4, delta=0.02)

    def test_inverted_charge_reads_negative_on_the_rise(self):
        figures, _ = injector(rise_v=-0.2, fall_v=-0.3)
        self.assertAlmostEqual(figures['q_rise_fc'], -4, delta=0.02)
        self.assertAlmostEqual(figures['q_fall_fc'], 6, delta=0.02)

    def test_known_on_and_off_currents(self):
        for on, off, on_na, off_pa in (('2n', '5p', 2.0, 5.0), ('1n', '-20p', 1.0, 20.0), ('-2n', '20p', -2.0, 20.0)):
            figures, _ = injector(on=on, off=off)
            self.assertAlmostEqual(figures['ileak_on_na'], on_na, delta=0.005)
            self.assertAlmostEqual(figures['ileak_off_pa'], off_pa, delta=0.05)

    def test_missing_node_fails(self):
        for options in ({'meter': False}, {'hold': 'vhold'}):
            figures, failed = injector(**options)
            self.assertTrue(failed)
            self.assertFalse(INJECTOR_FIGURES & set(figures))


if __name__ == '__main__':
    unittest.main()
