#!/usr/bin/env python3
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = ["tests/test_prbs.py", "tests/test_wordport.py", "tests/test_cosim_smoke.py"]


class Count:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def pytest_runtest_logreport(self, report):
        if report.failed:
            self.failed += 1
        elif report.passed and report.when == "call":
            self.passed += 1


def main():
    sys.path.insert(0, str(ROOT))
    count = Count()
    code = pytest.main(["-q", "-p", "no:cacheprovider", "--rootdir", str(ROOT)]
                       + [str(ROOT / path) for path in TESTS] + sys.argv[1:], plugins=[count])
    print(f"{count.passed} passed, {count.failed} failed")
    if code != 0 or count.failed or not count.passed:
        sys.exit(1)


if __name__ == "__main__":
    main()
