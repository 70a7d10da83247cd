"""Runs a bench's post-processing: python3 -m lucai.post BENCH."""

import importlib
import sys

from .measure import MeasureError


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lucai.post BENCH", file=sys.stderr)
        return 2
    module = importlib.import_module(f"lucai.bench_{argv[0]}")
    try:
        for name, value in module.figures():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"Error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
