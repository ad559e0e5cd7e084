"""whichwidth command line"""

import argparse
import sys

from . import STAGES, __version__


def main(argv=None):
    parser = argparse.ArgumentParser(prog="whichwidth", description="Size SKY130 catalogue blocks.")
    parser.add_argument("--version", action="version", version=f"whichwidth {__version__}")
    parser.add_argument("stage", nargs="?", help="one of: " + ", ".join(STAGES))
    args = parser.parse_args(argv)

    # Refuse every stage until it is built
    if args.stage is None:
        parser.print_help()
        return 0
    if args.stage not in STAGES:
        print(f"whichwidth: unknown stage '{args.stage}'", file=sys.stderr)
        return 2
    print(f"whichwidth: stage '{args.stage}' is not built yet; sizes/apf.tcl is hand-written", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
