#!/usr/bin/env python3
"""tools/model_tests.py: command of the signoff bench model_tests (row model_known_answers)

runs   tests/test_model.py, class ModelRuns: model/fusmir.sv with its bench (model/tb_fusmir.sv) on tables whose
       answers are known beforehand (0 dB on a matched table; the source division, GI and the pole; the input
       capacitance; the interpolation between LO nodes; 500 ohm a side; IREF below its threshold; the intercept;
       the wake envelope after EN)
prints 'tests = N' and 'failures = N' (failed, errored and skipped together: a test that could not run is counted,
       never passed); exits non-zero when Icarus is missing or no test ran
"""
import os
import shutil
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"model_tests: {tool} is not on PATH", file=sys.stderr)
            return 1
    os.chdir(ROOT)
    import test_model  # noqa: E402  (tests/test_model.py)
    suite = unittest.defaultTestLoader.loadTestsFromTestCase(test_model.ModelRuns)
    result = unittest.TextTestRunner(stream=sys.stderr, verbosity=2).run(suite)
    if result.testsRun == 0:
        print("model_tests: no test ran", file=sys.stderr)
        return 1
    print(f"tests = {result.testsRun}")
    print(f"failures = {len(result.failures) + len(result.errors) + len(result.skipped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
