import unittest

from skew import SkewError, skew

RING = """.subckt ring en n0 n6 vdd_ring vss
XMP0 n0 n6 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.33u   $ w=9u in a comment stays
XMN0 n0 n6 stack vss sg13_lv_nmos w=0.83u l=0.65u          $ w=9u in a comment stays
XMN1 n1 n0 vss vss sg13_lv_nmos w=0.75u l=0.65u
.ends ring
"""


EXTRACTED = """.subckt ring_core en n0 n6 vdd_ring vss
X243 n0 n6 xring_stack vss sg13_lv_nmos ad=0.2822p pd=2.34u as=0.2822p ps=2.34u w=0.83u l=0.56u pre_layout=0
X80 n0 n6 vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
.ends ring_core
"""


class Skew(unittest.TestCase):
    def test_narrow_and_wide(self):
        for factor, width in [(0.8, "w=0.664u"), (1.2, "w=0.996u")]:
            with self.subTest(factor=factor):
                lines = skew(RING, "XMN0", factor).splitlines()
                self.assertIn(width + " l=0.65u", lines[2])
                self.assertTrue(lines[2].endswith("$ w=9u in a comment stays"))
                self.assertEqual(lines[:2] + lines[3:], RING.splitlines()[:2] + RING.splitlines()[3:])

    def test_instance_name_is_whole(self):
        self.assertIn("w=0.6u", skew(RING, "xmn1", 0.8))
        with self.assertRaises(SkewError):
            skew(RING, "XMN", 0.8)

    def test_extracted_device_by_its_nets(self):
        line = skew(EXTRACTED, "n0 n6 xring_stack vss", 1.2).splitlines()[1]
        self.assertEqual(line, "X243 n0 n6 xring_stack vss sg13_lv_nmos ad=0.33864p pd=2.672u "
                               "as=0.33864p ps=2.672u w=0.996u l=0.56u pre_layout=0")
        self.assertEqual(skew(EXTRACTED, "n0 n6 xring_stack vss", 0.8).splitlines()[2],
                         EXTRACTED.splitlines()[2])
        with self.assertRaises(SkewError):
            skew(EXTRACTED, "n0 n6", 1.2)

    def test_bad_inputs(self):
        for text, factor in [(RING.replace("XMN0", "XMN9"), 0.8), (RING + RING, 0.8),
                             (RING.replace("w=0.83u ", ""), 0.8), (RING, 0.0), (RING, -1.2)]:
            with self.subTest(factor=factor):
                with self.assertRaises(SkewError):
                    skew(text, "XMN0", factor)


if __name__ == "__main__":
    unittest.main()
