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
    decks = commands.add_parser("compare", help="compare the bench figures of two signoff sim run folders")
    decks.add_argument("reference", help="run folder of the reference decks")
    decks.add_argument("new", help="run folder of the decks under test")
    decks.add_argument("--corners", help="comma-separated corners, at least typ,slow (default typ,slow)")
    decks.add_argument("--out", help="generated document (default doc/compare_decks.md)")
    shrink = commands.add_parser("reduce", help="drop the bypassed parasitic resistors of an extracted netlist")
    shrink.add_argument("netlist")
    shrink.add_argument("--out", required=True)
    shrink.add_argument("--gds", required=True, help="the layout that Magic extracted, named by its hash in the header")
    args = parser.parse_args(argv)

    if args.command == "reduce":
        from . import reduce
        return reduce.main([args.netlist, "--out", args.out, "--gds", args.gds])

    if args.command == "crosscheck":
        from . import crosscheck
        return crosscheck.main(["--run", args.run, "--out", args.out, "--corners", args.corners])

    if args.command == "compare":
        from . import compare
        forwarded = [args.reference, args.new]
        if args.corners is not None:
            forwarded += ["--corners", args.corners]
        if args.out is not None:
            forwarded += ["--out", args.out]
        return compare.main(forwarded)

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
