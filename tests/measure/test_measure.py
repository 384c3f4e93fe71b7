import math
import unittest

from tests.measure.spice_run import run_deck

BOLTZMANN = 1.380649e-23


def parallel_rlc(resistance, capacitance, zeta):
    inductance = (2 * zeta * resistance) ** 2 * capacitance
    return ('iac 0 pre_out dc 0 ac 1\n'
            f'r1 pre_out 0 {resistance}\nc1 pre_out 0 {capacitance}\nl1 pre_out 0 {inductance}')


MARGIN_DEVICES = ('mna', 'mnb', 'mca', 'mcb', 'mla', 'mlb', 'mlca', 'mlcb')


def with_margins(circuit, margins=None):
    """Adds one pwl source per folding device as its vds - vdsat, 0.3 V unless margins gives its pwl."""
    margins = margins or {}
    lines = [circuit]
    extra = 'tran 5n 2u\n'
    for device in MARGIN_DEVICES:
        lines.append(f'vm_{device} m_{device} 0 pwl({margins.get(device, "0 0.3 2u 0.3")})')
        extra += f'let margin_{device} = v(m_{device})\n'
    return '\n'.join(lines), extra


def run_margins(circuit, margins=None):
    circuit, extra = with_margins(circuit, margins)
    return run_deck(circuit, 'margins.ctl', extra)


class Transimpedance(unittest.TestCase):
    def test_peak_of_a_known_band_pass(self):
        for resistance in (70e6, 35e6):
            figures, _ = run_deck(parallel_rlc(resistance, 0.2e-12, 1.3), 'zt.ctl')
            self.assertAlmostEqual(figures['rf_mohm'], resistance / 1e6, delta=resistance / 1e6 * 0.01)

    def test_missing_output_node_prints_nothing(self):
        figures, failed = run_deck('iac 0 other dc 0 ac 1\nr1 other 0 70meg', 'zt.ctl')
        self.assertNotIn('rf_mohm', figures)
        self.assertTrue(failed)


def loop_devices(gm2=100e-9, cp_side=30, cf_side=10 ** 0.5, node='xrc_ncp'):
    # stand-ins with the net names of the extracted channel: M8's gate moves by the leakage over gm2,
    # and MIM units of 2 fF/um^2 as the deck's reference units; the leakage source iac drives pre_out
    return ('rin in 0 1\ngdrive 0 pre_out in 0 1\n'
            f'.subckt core in\ne{node} {node} 0 in 0 {1 / gm2}\nr{node} {node} 0 1meg\n.ends\n'
            '.subckt ch in\nxcore in core\n.ends\nxch in ch\n'
            '.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\nc1 c0 c1 {w*l*2e-15}\n.ends\n'
            f'xcp_unit 0 0 sky130_fd_pr__cap_mim_m3_1 w={cp_side} l={cp_side}\n'
            f'xcf_unit 0 0 sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}\n')


def damping_circuit(resistance, capacitance, zeta, **options):
    inductance = (2 * zeta * resistance) ** 2 * capacitance
    return ('iac 0 in dc 2.5n ac 1\n'
            f'r1 pre_out 0 {resistance}\nc1 pre_out 0 {capacitance}\nl1 pre_out 0 {inductance}\n' +
            loop_devices(**options))


def run_damping(circuit):
    return run_deck(circuit, 'damping.ctl', 'set cp_units = 5\nset cf_units = 10\n')


def rule_ratio(gm2=100e-9, cp_side=30, cf_side=10 ** 0.5):
    return 5 * cp_side ** 2 / (4 * gm2 * 10 * cf_side ** 2 * 100e6)


class SaturationMargin(unittest.TestCase):
    # pre_out falls 60 mV in 100 ns from 1 us, so it is 45 mV down at 1.075 us
    falling = '0 0.7 1u 0.7 1.1u 0.64 2u 0.64'

    def margins(self, pre_out, margins):
        return run_margins(f'vout pre_out 0 pwl({pre_out})', margins)

    def test_known_margins_at_the_baseline_and_45_mv_below(self):
        figures, _ = self.margins(self.falling, {'mca': '0 0.08 1u 0.08 1.1u 0.02 2u 0.02'})
        self.assertAlmostEqual(figures['saturation_margin_v'], 0.08, delta=1e-4)
        self.assertAlmostEqual(figures['saturation_margin_low_v'], 0.035, delta=2e-3)

    def test_worst_device_changes_between_the_points_in_both_orders(self):
        steady, falling = '0 0.05 2u 0.05', '0 0.2 1u 0.2 1.1u -0.04 2u -0.04'
        for margins in ({'mna': steady, 'mla': falling}, {'mla': steady, 'mna': falling}):
            figures, _ = self.margins(self.falling, margins)
            self.assertAlmostEqual(figures['saturation_margin_v'], 0.05, delta=1e-4)
            self.assertAlmostEqual(figures['saturation_margin_low_v'], 0.02, delta=2e-3)

    def test_every_device_counts(self):
        for device in MARGIN_DEVICES:
            figures, _ = self.margins(self.falling, {device: '0 -0.01 2u -0.01'})
            self.assertAlmostEqual(figures['saturation_margin_v'], -0.01, delta=1e-4, msg=device)

    def test_rising_output_prints_no_low_margin(self):
        figures, _ = self.margins('0 0.7 1u 0.7 1.1u 0.76 2u 0.76', {})
        self.assertIn('saturation_margin_v', figures)
        self.assertNotIn('saturation_margin_low_v', figures)

    def test_missing_margins_fail(self):
        figures, failed = run_deck('vout pre_out 0 pwl(' + self.falling + ')', 'margins.ctl', 'tran 5n 2u\n')
        self.assertNotIn('saturation_margin_v', figures)
        self.assertNotIn('saturation_margin_low_v', figures)
        self.assertTrue(failed)


class Damping(unittest.TestCase):
    def test_known_damping_ratios(self):
        for zeta in (1.3, 0.6, 2.2):
            figures, failed = run_damping(damping_circuit(70e6, 0.2e-12, zeta))
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['zeta'], zeta, delta=zeta * 0.02)

    def test_response_without_a_band_prints_nothing(self):
        figures, _ = run_damping('iac 0 in dc 2.5n ac 1\nr1 pre_out 0 1meg\n' + loop_devices())
        self.assertNotIn('zeta', figures)

    def test_known_rule_ratio_on_both_sides_of_one(self):
        for options in ({'gm2': 100e-9}, {'gm2': 150e-9}, {'gm2': 100e-9, 'cf_side': 4},
                        {'gm2': 100e-9, 'cp_side': 25}):
            figures, failed = run_damping(damping_circuit(70e6, 0.2e-12, 1.3, **options))
            self.assertFalse(failed)
            expected = rule_ratio(**options)
            self.assertAlmostEqual(figures['rule_ratio'], expected, delta=expected * 0.01)
        self.assertGreater(rule_ratio(gm2=100e-9), 1)
        self.assertLess(rule_ratio(gm2=150e-9), 1)

    def test_rule_parts_are_printed(self):
        figures, _ = run_damping(damping_circuit(70e6, 0.2e-12, 1.3))
        self.assertAlmostEqual(figures['gm2_ns'], 100, delta=0.5)
        self.assertAlmostEqual(figures['cp_pf'], 9.0, delta=0.01)
        self.assertAlmostEqual(figures['cf_pf'], 0.2, delta=0.001)

    def test_missing_gate_node_prints_no_rule(self):
        figures, failed = run_damping(damping_circuit(70e6, 0.2e-12, 1.3, node='other'))
        self.assertTrue(failed)
        self.assertNotIn('rule_ratio', figures)

    def test_missing_reference_unit_prints_no_rule(self):
        circuit = damping_circuit(70e6, 0.2e-12, 1.3).replace('xcf_unit', '* xcf_unit')
        figures, failed = run_damping(circuit)
        self.assertTrue(failed)
        self.assertNotIn('rule_ratio', figures)


class Baseline(unittest.TestCase):
    def shift(self, before, after):
        circuit = f'vout pre_out 0 pwl(0 {before} 100u {before} 300u {after} 1.2m {after})'
        return run_deck(circuit, 'baseline.ctl')[0]

    def test_shift_magnitude_in_both_directions(self):
        self.assertAlmostEqual(self.shift(0.700, 0.708)['shift_mv'], 8.0, delta=0.05)
        self.assertAlmostEqual(self.shift(0.708, 0.700)['shift_mv'], 8.0, delta=0.05)
        self.assertAlmostEqual(self.shift(0.700, 0.697)['shift_mv'], 3.0, delta=0.05)

    def test_dead_output_prints_nothing(self):
        figures = self.shift(0.0, 0.0)
        self.assertNotIn('shift_mv', figures)

    def test_missing_output_fails(self):
        figures, failed = run_deck('vout other 0 pwl(0 0.7 300u 0.708)', 'baseline.ctl')
        self.assertTrue(failed)
        self.assertNotIn('shift_mv', figures)


class NoiseCharge(unittest.TestCase):
    circuit = ('vq q_drive 0 dc 0 ac 1 pwl(0 0 10u 0 10.001u 40m)\n'
               'r1 x 0 1k\nc1 x 0 {capacitance}\n'
               'e1 sh_out mid x 0 1\ne2 mid 0 q_drive 0 {gain}')

    def test_kt_over_c_against_a_known_gain(self):
        temperature = 300.15
        electrons = 4e-15 / 1.602177e-19
        for capacitance, gain in ((1e-9, 0.5), (0.25e-9, 1.0)):
            figures, _ = run_deck(self.circuit.format(capacitance=capacitance, gain=gain), 'noise.ctl')
            noise = math.sqrt(BOLTZMANN * temperature / capacitance)
            per_electron = gain * 40e-3 / electrons
            self.assertAlmostEqual(figures['gain_uv_per_e'], per_electron * 1e6, delta=per_electron * 1e6 * 0.01)
            self.assertAlmostEqual(figures['enc_e'], noise / per_electron, delta=noise / per_electron * 0.02)

    def test_inverted_pulse_prints_no_charge(self):
        figures, _ = run_deck(self.circuit.format(capacitance=1e-9, gain=-0.5), 'noise.ctl')
        self.assertNotIn('enc_e', figures)


class Power(unittest.TestCase):
    def test_resistive_loads(self):
        for volts, ohms in ((1.8, 3600), (1.7, 1700)):
            figures, _ = run_deck(f'vdd vdd 0 {volts}\nrload vdd 0 {ohms}', 'power.ctl')
            self.assertAlmostEqual(figures['total_mw'], volts ** 2 / ohms * 1e3, delta=1e-3)

    def test_missing_supply_fails(self):
        figures, failed = run_deck('vother other 0 1.8\nrload other 0 1k', 'power.ctl')
        self.assertNotIn('total_mw', figures)
        self.assertTrue(failed)


if __name__ == '__main__':
    unittest.main()
