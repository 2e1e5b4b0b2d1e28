#!/usr/bin/env python3
# SCARF test run

import glob
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def print_pending():
    path = os.path.join(ROOT, "signoff", "pending")
    print("== open items (signoff/pending)", flush=True)
    with open(path) as pending:
        for line in pending:
            if line.strip() and not line.startswith("#"):
                print("   " + line.rstrip(), flush=True)


def run_signoff(config):
    # exit 0 is PASS, OPEN or PARTIAL, 1 is FAIL and 2 is ERROR
    print(f"== signoff run {config}", flush=True)
    result = subprocess.run(["signoff", "run", config], cwd=ROOT)
    return result.returncode == 0


def run_unit_tests():
    print("== measurement script tests", flush=True)
    tests = os.path.join(ROOT, "tests")
    suite = unittest.defaultTestLoader.discover(tests, top_level_dir=tests)
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    return result.testsRun - failed, failed


def main():
    passed = failed = 0
    print_pending()
    for config in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))):
        if config.endswith(".limits.toml"):
            continue
        if run_signoff(os.path.relpath(config, ROOT)):
            passed += 1
        else:
            failed += 1
    unit_passed, unit_failed = run_unit_tests()
    passed += unit_passed
    failed += unit_failed
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
