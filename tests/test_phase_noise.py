"""Phase-noise bench tests"""

import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import phase_noise  # noqa: E402
from pamphase import loop, model, noise  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ReadTest(unittest.TestCase):

    def test_density(self):
        self.assertAlmostEqual(phase_noise.read_density("x\nnoise_nv = 12.5\n"), 12.5e-9, delta=1e-15)

    def test_bad_density_fails(self):
        for text in ("", "noise_nv = 1\nnoise_nv = 2\n", "noise_nv = nan\n", "noise_nv = -3\n", "noise_nv = abc\n"):
            with self.assertRaises((phase_noise.NoiseError, ValueError)):
                phase_noise.read_density(text)

    def test_phases(self):
        record = ("conversion count=500 result=500.25 overrange=0\n"
                  "conversion count=520 result=519.5 overrange=0\n")
        found = phase_noise.phases(record, 1000)
        self.assertEqual(list(found), [loop.decode(500.25, 1000), loop.decode(519.5, 1000)])
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.phases("conversion count=1 result=1.0 overrange=1\n", 1000)

    def test_deck_includes_the_run(self):
        text = phase_noise.noise_deck(pathlib.Path("/run/header.spice"), pathlib.Path("/run/cells.spice"))
        lines = text.splitlines()
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn("print noise_nv", text)


class ModelNoiseTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, timeout=300)

    def rms(self, sigma):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            values = model.ideal_parameters(62.5, 0.8)
            (folder / "channel_model.params").write_text(model.parameter_file(values, "noise test"))
            with mock.patch.object(phase_noise, "LONG_CONVERSIONS", 80):
                return phase_noise.long_conversions(folder, sigma)

    def test_noiseless_conversions_repeat(self):
        self.assertAlmostEqual(self.rms(0.0), 0.0, delta=1e-9)

    def test_rms_follows_the_noise(self):
        # The density of the bench at 125 C, and twice it
        sigma = 1e3 * noise.period_sigma(18.4e-9)
        single, double = self.rms(sigma), self.rms(2 * sigma)
        print(f"\n  {sigma * 1e3:.1f} uV a period: {single:.4f} deg rms; twice: {double:.4f} deg rms")
        self.assertGreater(single, 0.02)
        self.assertLess(single, 0.09)
        self.assertGreater(double / single, 1.5)
        self.assertLess(double / single, 2.6)


if __name__ == "__main__":
    unittest.main()
