#!/usr/bin/env python3

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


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
    code = pytest.main(["-q", "-p", "no:cacheprovider", "--rootdir", str(ROOT), str(ROOT / "tests" / "test_wordport.py")],
                       plugins=[count])
    if code not in (0, 1) or not count.passed + count.failed:
        raise SystemExit(f"wordport: pytest could not run the word-port cases (exit {code})")
    print(f"wordport_failures = {count.failed}")
    print(f"wordport_cases = {count.passed + count.failed}")


if __name__ == "__main__":
    main()
