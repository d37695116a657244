import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_bench.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "rtl" / "sar_logic.sv"]
VERILATED = ROOT / "build" / "model" / "model_bench"
CASES = ROOT / "tests" / "cases"
# design values: one LSB of the differential top plate is VREF1/8 on one unit of 66
LSB_V = 0.6 / 8 / 66
STEPS = [0, -1, 100, -300, 255, -256, 511, -512]


def inputs_file(folder, scale=1.0):
    path = Path(folder) / "inputs.txt"
    path.write_text("".join(f"{(step + 0.5) * LSB_V * scale:.9f}\n" for step in STEPS))
    return path


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.compiled = Path(cls.folder.name) / "model_bench.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.compiled), *map(str, SOURCES)], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_icarus(self, *arguments):
        codes = Path(self.folder.name) / "codes.txt"
        codes.unlink(missing_ok=True)
        result = subprocess.run(["vvp", "-n", str(self.compiled), f"+codes={codes}", *arguments],
                                capture_output=True, text=True)
        return result, [int(line) for line in codes.read_text().split()] if codes.exists() else []

    def test_design_values(self):
        result, codes = self.run_icarus("+mode=dc", f"+inputs={inputs_file(self.folder.name)}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(codes, [512 + step for step in STEPS])

    def test_parameter_file_applies(self):
        result, codes = self.run_icarus("+mode=dc", f"+inputs={inputs_file(self.folder.name, 2.0)}",
                                        f"+model_params={CASES / 'model_params_double.txt'}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(codes, [512 + step for step in STEPS])

    def test_garbled_parameter_file_refused(self):
        result, _ = self.run_icarus("+mode=dc", f"+inputs={inputs_file(self.folder.name)}",
                                    f"+model_params={CASES / 'model_params_garbled.txt'}")
        self.assertIn("has no value", result.stdout + result.stderr)
        self.assertNotIn("$finish", result.stdout)

    def test_unknown_parameter_refused(self):
        result, _ = self.run_icarus("+mode=dc", f"+inputs={inputs_file(self.folder.name)}",
                                    f"+model_params={CASES / 'model_params_unknown.txt'}")
        self.assertIn("names no parameter", result.stdout + result.stderr)

    @unittest.skipUnless(VERILATED.exists(), "make all builds the verilated model")
    def test_verilator_agrees(self):
        arguments = ["+mode=sine", "+points=256", "+cycles=127", "+amplitude=0.236", "+model_seed=3",
                     f"+model_params={CASES / 'model_params_noisy.txt'}"]
        _, icarus = self.run_icarus(*arguments)
        codes = Path(self.folder.name) / "verilated.txt"
        subprocess.run([str(VERILATED), f"+codes={codes}", *arguments], check=True, capture_output=True)
        verilated = [int(line) for line in codes.read_text().split()]
        self.assertEqual(len(icarus), 256)
        self.assertEqual(icarus, verilated)


if __name__ == "__main__":
    unittest.main()
