import os
import subprocess
import sys
import tempfile
import unittest

from benches import noise_shares

SUMMARY = '''onoise_total = 5.0e-04
onoise_total.m.xch.xcore.xpre.xma.msky130_fd_pr__pfet_01v8 = 3.0e-04
onoise_total.m.xch.xcore.xpre.xma.msky130_fd_pr__pfet_01v8.id = 2.9e-04
onoise_total.m.xch.xcore.xpre.xma.msky130_fd_pr__pfet_01v8.1overf = 1.0e-04
onoise_total_r.xch.xsh.xnet.xrd1.rbody = 4.0e-04
onoise_total_r.xch.xsh.xnet.xrd1.rbody_thermal = 4.0e-04
onoise_total_r.xch.xsh.xnet.xrd1.rhead = 0.0
onoise_total_rq = 0.0
onoise_total_rq_thermal = 0.0
'''


class Shares(unittest.TestCase):
    def test_known_split_counts_each_device_once(self):
        shares = noise_shares.shares(SUMMARY.splitlines())
        self.assertAlmostEqual(shares['xch.xcore.xpre.xma'], 36.0, places=6)
        self.assertAlmostEqual(shares['xch.xsh.xnet.xrd1'], 64.0, places=6)
        self.assertAlmostEqual(sum(shares.values()), 100.0, places=6)

    def test_order_of_entries_does_not_matter(self):
        lines = SUMMARY.splitlines()
        self.assertEqual(noise_shares.shares(lines), noise_shares.shares(lines[::-1]))

    def test_groups(self):
        groups = noise_shares.group_shares(noise_shares.shares(SUMMARY.splitlines()))
        self.assertAlmostEqual(groups['input pair'], 36.0, places=6)
        self.assertAlmostEqual(groups['shaper'], 64.0, places=6)

    def test_pseudo_resistor_bias_counts_as_vin_ref_filter(self):
        groups = noise_shares.group_shares({'xch.xcore.xpre.xmrp': 30.0, 'xch.xcore.xpre.xmqa': 5.0,
                                            'xch.xcore.xpre.xmnt': 10.0, 'xch.xcore.xpre.xma': 55.0})
        self.assertAlmostEqual(groups['vin_ref filter'], 45.0, places=6)
        self.assertAlmostEqual(groups['input pair'], 55.0, places=6)

    def test_groups_match_whole_device_names(self):
        # xmrt1 and xmrp begin like xmr, xmnr like xmna
        groups = noise_shares.group_shares({'xch.xcore.xpre.xmr': 40.0, 'xch.xcore.xpre.xmrt1': 7.0,
                                            'xch.xcore.xpre.xmnr': 3.0, 'xch.xcore.xpre.xmna': 20.0,
                                            'xch.xcore.xpre.xra7': 10.0, 'xch.xcore.xpre.xmlcb': 20.0})
        self.assertAlmostEqual(groups['input pair'], 40.0, places=6)
        self.assertAlmostEqual(groups['preamplifier bias and tail'], 10.0, places=6)
        self.assertAlmostEqual(groups['folding sinks'], 30.0, places=6)
        self.assertAlmostEqual(groups['PMOS loads and cascodes'], 20.0, places=6)

    def test_rescirc_aid_and_drawn_core_groups(self):
        groups = noise_shares.group_shares({'xch.xcore.xrc.xmsu': 1.0, 'xch.xcore.xrc.xman': 2.0,
                                            'xch.xcore.xrc.xm8': 30.0, 'xch.xcore.x17': 60.0,
                                            'xch.xsh.xamp.xm1': 7.0})
        self.assertAlmostEqual(groups['start-up and settling aid'], 3.0, places=6)
        self.assertAlmostEqual(groups['resistance circuit'], 30.0, places=6)
        self.assertAlmostEqual(groups['drawn core, devices renumbered by extraction'], 60.0, places=6)
        self.assertAlmostEqual(groups['shaper'], 7.0, places=6)

    def test_garbled_summary_fails(self):
        with self.assertRaises(ValueError):
            noise_shares.shares(['onoise_total = 5.0e-04', 'garbage line'])

    def test_missing_summary_fails(self):
        script = os.path.join(os.path.dirname(noise_shares.__file__), 'noise_shares.py')
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertNotEqual(result.returncode, 0)


if __name__ == '__main__':
    unittest.main()
