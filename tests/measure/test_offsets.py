import unittest

from tests.measure.spice_run import run_deck

DESIGN = 'vpre_design pre_design 0 0.70\nvsh_design sh_design 0 0.90\n'


class Offsets(unittest.TestCase):
    def test_offsets_of_either_sign(self):
        for pre_out, sh_out in ((0.704, 0.893), (0.695, 0.912)):
            circuit = DESIGN + f'vpre pre_out 0 {pre_out}\nvsh sh_out 0 {sh_out}'
            figures, failed = run_deck(circuit, 'offsets.ctl')
            self.assertFalse(failed)
            self.assertAlmostEqual(figures['pre_out_mv'], (pre_out - 0.70) * 1e3, delta=1e-3)
            self.assertAlmostEqual(figures['sh_out_mv'], (sh_out - 0.90) * 1e3, delta=1e-3)

    def test_moving_output_prints_nothing(self):
        for outputs in ('vpre pre_out 0 pwl(0 0.7 20u 0.702)\nvsh sh_out 0 0.9',
                        'vpre pre_out 0 0.7\nvsh sh_out 0 pwl(0 0.9 20u 0.898)',
                        'vpre pre_out 0 pwl(0 0.7 10u 0.6985 20u 0.7)\nvsh sh_out 0 0.9'):
            figures, _ = run_deck(DESIGN + outputs, 'offsets.ctl')
            self.assertNotIn('pre_out_mv', figures)
            self.assertNotIn('sh_out_mv', figures)

    def test_small_excursion_keeps_the_first_value(self):
        outputs = 'vpre pre_out 0 pwl(0 0.703 10u 0.7033 20u 0.703)\nvsh sh_out 0 pwl(0 0.896 10u 0.8957 20u 0.896)'
        figures, failed = run_deck(DESIGN + outputs, 'offsets.ctl')
        self.assertFalse(failed)
        self.assertAlmostEqual(figures['pre_out_mv'], 3.0, delta=1e-3)
        self.assertAlmostEqual(figures['sh_out_mv'], -4.0, delta=1e-3)

    def test_missing_output_fails(self):
        figures, failed = run_deck(DESIGN + 'vpre pre_out 0 0.7\nvother other 0 0.9', 'offsets.ctl')
        self.assertNotIn('sh_out_mv', figures)
        self.assertTrue(failed)


if __name__ == '__main__':
    unittest.main()
