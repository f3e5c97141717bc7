#!/usr/bin/env python3

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from run_tests import Count  # noqa: E402


def main():
    sys.path.insert(0, str(ROOT))
    from cadcabledrive.spice import cpu_seconds
    count = Count()
    code = pytest.main(["-q", "-p", "no:cacheprovider", "--rootdir", str(ROOT), str(ROOT / "tests" / "test_wordport.py")],
                       plugins=[count])
    if code not in (0, 1) or not count.passed + count.failed:
        raise SystemExit(f"wordport: pytest could not run the word-port cases (exit {code})")
    print(f"wordport_failures = {count.failed}")
    print(f"wordport_cases = {count.passed + count.failed}")
    # this process and the Icarus runs it waited for
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
