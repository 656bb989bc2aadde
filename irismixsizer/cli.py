import argparse
import sys

from . import netlist, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="irismixsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlist", help="render the cell netlist and the benches from a sizes file")
    render.add_argument("sizes", nargs="?", default="design/bhmix.sizes.toml")
    render.add_argument("--out", default="build")
    check = commands.add_parser("check", help="check a sizes file against the schema")
    check.add_argument("sizes", nargs="?", default="design/bhmix.sizes.toml")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            for path in netlist.render(args.sizes, args.out):
                print(f"wrote {path}")
        elif args.command == "check":
            sizes.load(args.sizes)
            print(f"{args.sizes}: ok")
    except sizes.SizesError as error:
        print(f"irismixsizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
