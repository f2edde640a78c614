"""Trim code from one mid-scale sink reading at 27 C and 1.8 V."""

import argparse
import sys

from tilref.measure import TRIM_BITS, TrimRefused, trim_code, trim_word


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tilref.trim",
        description="Pick the trim code from one mid-scale (000000) reading.")
    parser.add_argument("reading_ua", help="sink current at code 000000, in uA")
    args = parser.parse_args(argv)

    try:
        reading = float(args.reading_ua) * 1e-6
    except ValueError:
        print(f"tilref.trim: reading is not a number: {args.reading_ua!r}",
              file=sys.stderr)
        return 2

    try:
        offset = trim_code(reading)
    except TrimRefused as refusal:
        print(f"tilref.trim: refused, {refusal}", file=sys.stderr)
        return 1

    print(f"trim = {trim_word(offset):0{TRIM_BITS}b}")
    print(f"e = {offset}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
