import argparse
import sys
from pathlib import Path

from . import core, params, report
from .errors import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing",
                                     description="Size the folded-cascode OTA by inversion factor.")
    parser.add_argument("design", nargs="?", default=Path(__file__).with_name("kaofold.toml"),
                        help="design parameter file (default: sizing/kaofold.toml)")
    parser.add_argument("--scratch", default=Path("build/sizing"),
                        help="folder for the ngspice decks and their results")
    args = parser.parse_args(argv)

    try:
        data = params.load(args.design)
        sizing, models, ut = core.size(data, args.scratch)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2

    print(report.fit_table(models, ut, data.get("fit")))
    print()
    print(report.device_table(sizing))
    print()
    print(report.summary(sizing, data.get("offset"), data.get("budget")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
