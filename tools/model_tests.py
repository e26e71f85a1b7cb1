#!/usr/bin/env python3
"""Command of the signoff bench model_tests (row model_known_answers): the model's known-answer tests in Icarus,
tests/test_model.py class ModelRuns. Each compiles model/fusmir.sv with its bench (model/tb_fusmir.sv) on a
parameter table whose answers are known beforehand (0 dB with Rin = 100 ohm behind 2 x 50 ohm and GI = 1; the
source division, GI and the pole together; IREF below its threshold; the intercept and the wake windows) and
checks what the model's run reads. A slip in the model's equations shows here in seconds, at no corner.

Prints 'tests = N' and 'failures = N' (failed, errored and skipped tests together: a test that could not run is
counted, never passed). Exits non-zero when Icarus is missing or no test ran.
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
