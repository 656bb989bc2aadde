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
    theory = commands.add_parser("theory", help="print the paper's analysis by two routes and plot its figures")
    theory.add_argument("--figures", default="build/figures",
                        help="folder for the plots and tables (the committed ones are in doc/figures)")
    theory.add_argument("--no-figures", action="store_true", help="print only and write no files")
    cross = commands.add_parser("crosscheck", help="compare bench figures of a signoff run with second routes")
    cross.add_argument("--run", default="build/signoff/bhmix", help="a signoff run folder")
    cross.add_argument("--out", default="doc/crosscheck.md")
    cross.add_argument("--corners", default="typ,slow,fast,slow_lowres,fast_highres",
                       help="comma-separated corners of the run")
    args = parser.parse_args(argv)

    if args.command == "crosscheck":
        from . import crosscheck
        return crosscheck.main(["--run", args.run, "--out", args.out, "--corners", args.corners])

    if args.command == "theory":
        from . import theory_cli
        return theory_cli.run(args, sys.argv[1:] if argv is None else argv)

    try:
        if args.command == "netlist":
            for path in netlist.render(args.sizes, args.out):
                print(f"wrote {path}")
        elif args.command == "check":
            sizes.load(args.sizes)
            print(f"{args.sizes}: ok")
    except (sizes.SizesError, netlist.NetlistError) as error:
        print(f"irismixsizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
