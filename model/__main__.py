import argparse
import sys

from . import bench
from .errors import ModelError
from .project import Corner

COMMANDS = {"bench": bench.bench_command, "gain": bench.gain_command}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Error model of the stage at one signoff corner.")
    parser.add_argument("command", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](Corner())
    except ModelError as error:
        print(f"model {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
