"""The snipsize command."""

import argparse
import re
import sys
from pathlib import Path

from . import netlist, sizes, spec

SIZES = Path("design/sizes.toml")


def cmd_estimate(args):
    specification = spec.load(args.spec)
    SIZES.parent.mkdir(parents=True, exist_ok=True)
    SIZES.write_text(sizes.dumps(sizes.estimate(specification), args.spec))
    print(f"wrote {SIZES}")


def cmd_netlist(args):
    for path in netlist.write_all(sizes.load(args.sizes)):
        print(f"wrote {path}")


def cmd_layout(args):
    from . import layout
    for path in layout.build(sizes.load(args.sizes), Path(args.out)):
        print(f"wrote {path}")


def cmd_study(args):
    from . import sim
    deck = Path("benches/studies") / f"{args.name}.sp"
    folder = Path("build/studies") / f"{args.name}_{args.corner}_{args.temp:g}"
    log = sim.run(deck.read_text(), [Path("cells/ppf_core.spice")], folder, args.corner, args.vdd, args.temp,
                  args.res, args.cap)
    for line in log.splitlines():
        if re.match(r"^\w+\s*=\s", line):
            print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snipsize")
    commands = parser.add_subparsers(dest="command", required=True)

    estimate = commands.add_parser("estimate", help="write the estimated operating point to design/sizes.toml")
    estimate.add_argument("--spec", default="specs/default.toml")
    estimate.set_defaults(run=cmd_estimate)

    write = commands.add_parser("netlist", help="write cells/*.spice and the bench decks")
    write.add_argument("--sizes", default=str(SIZES))
    write.set_defaults(run=cmd_netlist)

    draw = commands.add_parser("layout", help="write the Magic scripts and build/gds/*.gds")
    draw.add_argument("--sizes", default=str(SIZES))
    draw.add_argument("--out", default="build")
    draw.set_defaults(run=cmd_layout)

    study = commands.add_parser("study", help="run a study deck from benches/studies on the schematic")
    study.add_argument("name")
    study.add_argument("--corner", default="tt")
    study.add_argument("--vdd", type=float, default=3.3)
    study.add_argument("--temp", type=float, default=25.0)
    study.add_argument("--res", choices=("nom", "low", "high"), default="nom")
    study.add_argument("--cap", choices=("nom", "low", "high"), default="nom")
    study.set_defaults(run=cmd_study)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (spec.SpecError, ValueError, OSError, RuntimeError) as error:
        print(f"snipsize {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
