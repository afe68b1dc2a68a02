#!/usr/bin/env python3
# ============================================================================
#  reset_test.py  unknown outputs of pll_ctrl after reset, in Icarus
# ============================================================================

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from namlc.reset_check import ResetCheckError, reset_unknowns  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/reset_test")
    parser.add_argument("sources", nargs="*", help="pll_ctrl sources (rtl/*.sv when none)")
    arguments = parser.parse_args()
    try:
        unknown = reset_unknowns(arguments.folder, arguments.sources or None)
    except (ResetCheckError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"reset_unknowns = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
