import math
import subprocess
import sys
import unittest
from pathlib import Path

from sigma_interval import IntervalError, chi_square_quantile, sigma_interval

SCRIPT = Path(__file__).with_name("sigma_interval.py")


class ChiSquareQuantile(unittest.TestCase):
    # Printed table values, to the table's three decimals
    def test_table_values(self):
        for probability, freedom, expected in [
                (0.025, 1, 0.000982), (0.975, 1, 5.024),
                (0.025, 10, 3.247), (0.975, 10, 20.483),
                (0.025, 29, 16.047), (0.975, 29, 45.722),
                (0.025, 100, 74.222), (0.975, 100, 129.561)]:
            with self.subTest(probability=probability, freedom=freedom):
                self.assertAlmostEqual(chi_square_quantile(probability, freedom), expected,
                                       delta=max(5e-4, 1e-4 * expected))

    def test_bad_arguments(self):
        for probability, freedom in [(0, 10), (1, 10), (0.5, 0)]:
            with self.subTest(probability=probability, freedom=freedom):
                with self.assertRaises(IntervalError):
                    chi_square_quantile(probability, freedom)


class SigmaInterval(unittest.TestCase):
    def test_thirty_samples(self):
        lower, upper = sigma_interval(0.004, 30)
        self.assertAlmostEqual(lower, 0.004 * math.sqrt(29 / 45.722), delta=1e-6)
        self.assertAlmostEqual(upper, 0.004 * math.sqrt(29 / 16.047), delta=1e-6)

    def test_narrows_with_samples(self):
        lower_30, upper_30 = sigma_interval(1.0, 30)
        lower_300, upper_300 = sigma_interval(1.0, 300)
        self.assertLess(lower_30, lower_300)
        self.assertLess(lower_300, 1.0)
        self.assertLess(1.0, upper_300)
        self.assertLess(upper_300, upper_30)
        self.assertAlmostEqual(lower_300, 0.926, delta=0.001)
        self.assertAlmostEqual(upper_300, 1.087, delta=0.001)

    def test_bad_inputs(self):
        for sigma, samples in [(0.0, 30), (-0.01, 30), (math.nan, 30), (math.inf, 30), (0.01, 1), (0.01, 29.5)]:
            with self.subTest(sigma=sigma, samples=samples):
                with self.assertRaises(IntervalError):
                    sigma_interval(sigma, samples)

    def test_command(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "0.004", "30"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sigma_low = 0.00318563", result.stdout)
        result = subprocess.run([sys.executable, str(SCRIPT), "0.004", "thirty"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
