"""The snipsize command."""

import argparse
import re
import sys
from pathlib import Path

from . import comparator, netlist, sampling, sizes, spec

SIZES = Path("design/sizes.toml")
KIT = Path("design/kit.toml")
SCHEMATIC = Path("cells/ppf_core.spice")
# the stepped and history sampling studies run for many drive periods
STUDY_TIMEOUT_S = 3600


def cmd_theory(args):
    from . import kitfigures, report
    figures = kitfigures.load(args.kit) if Path(args.kit).is_file() else None
    design = sizes.load(args.sizes) if Path(args.sizes).is_file() else None
    print(report.theory_report(spec.load(args.spec), figures, design))


def cmd_kit(args):
    from . import kitfigures, report
    figures, folder = kitfigures.main(args.spec, args.out)
    print(report.kit_report(figures))
    print(f"ran in {folder}")
    print(f"wrote {args.out}")


def cmd_solve(args):
    from . import kitfigures, report, solve
    specification = spec.load(args.spec)
    figures = kitfigures.load(args.kit)
    design = solve.build(specification, figures)
    SIZES.parent.mkdir(parents=True, exist_ok=True)
    SIZES.write_text(sizes.dumps(design, args.spec))
    print(report.solution_report(specification, figures, design))
    print(f"wrote {SIZES}")


def cmd_netlist(args):
    for path in netlist.write_all(sizes.load(args.sizes)):
        print(f"wrote {path}")


def cmd_layout(args):
    from . import layout
    for path in layout.build(sizes.load(args.sizes), Path(args.out)):
        print(f"wrote {path}")


def study_deck(text, design, vdd, overrides=None):
    """A study deck with its @NAME@ fields filled in from the sizes, and any given fields replaced."""
    period = 1 / design.f_drive_hz
    fields = {"FDRV": f"{design.f_drive_hz:.6g}", "USTART": f"{netlist.steady_state_start(design)[0]:.6g}",
              "SECOND_PERIOD": f"{1e-9 + period:.6g}", "LAST_PERIODS": f"{1e-9 + 27 * period:.6g}",
              "HALF_VDD": f"{vdd / 2:.6g}", "CMP_INPUT_W": f"{comparator.SIZES.input_w_um:g}",
              "CMP_INPUT_L": f"{comparator.SIZES.input_l_um:g}", "CMP_TAIL_W": f"{comparator.SIZES.tail_w_um:g}",
              "CMP_TAIL_L": f"{comparator.SIZES.tail_l_um:g}", "SWING": f"{comparator.LATCH_SWING_V:g}",
              "HALF_PERIOD_NS": f"{0.5e9 * period:.6g}"}
    fields.update(sampling.study_fields(design))
    for name, value in (overrides or {}).items():
        if name not in fields:
            raise ValueError(f"the study decks have no field {name}")
        fields[name] = value
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise ValueError(f"the study deck has fields the tool does not fill: {', '.join(sorted(set(left)))}")
    return text


def study_folder(args):
    """A new folder under build/studies named after every condition of the study run."""
    from . import sim
    cell = Path(args.netlist)
    return sim.run_folder(Path("build/studies"), args.name, args.corner, f"{args.temp:g}C", f"{args.vdd:g}V",
                          f"res-{args.res}", f"cap-{args.cap}", f"{cell.parent.name}-{cell.stem}",
                          sim.file_tag(args.sizes), *getattr(args, "set", []))


def cmd_study(args):
    from . import sim
    deck = Path("benches/studies") / f"{args.name}.sp"
    cell = Path(args.netlist)
    overrides = {}
    for item in args.set:
        name, equals, value = item.partition("=")
        if not equals or not value:
            raise ValueError(f"--set takes NAME=VALUE, not '{item}'")
        overrides[name] = value
    text = study_deck(deck.read_text(), sizes.load(args.sizes), args.vdd, overrides)
    folder = study_folder(args)
    log = sim.run(text, [cell], folder, args.corner, args.vdd, args.temp, args.res, args.cap, timeout=STUDY_TIMEOUT_S)
    for line in log.splitlines():
        if re.match(r"^\w+\s*=\s", line):
            print(line)
    if args.name == "sampling_steps":
        figures = sampling.stepped(log, args.vdd)
        for name in ("rise", "fall", "delay", "own", "lag", "step"):
            print(f"steps_{name}_ps = {figures[name] * 1e12:.2f}")
    print(f"ran in {folder}")


def cmd_loop(args):
    from . import loop
    if args.sigma_ps is None and args.crossings is None:
        sigma_t, crossings = loop.bench_figures(args.record or loop.BENCH_RECORD)
    elif args.record is not None or args.sigma_ps is None or args.crossings is None:
        raise ValueError("give either --record or both --sigma-ps and --crossings")
    else:
        sigma_t, crossings = args.sigma_ps * 1e-12, args.crossings
    trials = loop.TRIALS if args.trials is None else args.trials
    seed = loop.SEED if args.seed is None else args.seed
    print(loop.summary(sigma_t, crossings, trials, seed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snipsize")
    commands = parser.add_subparsers(dest="command", required=True)

    theory = commands.add_parser("theory", help="print the derivation's FoM, sensitivity and noise tables")
    theory.add_argument("--spec", default="specs/default.toml")
    theory.add_argument("--kit", default=str(KIT))
    theory.add_argument("--sizes", default=str(SIZES))
    theory.set_defaults(run=cmd_theory)

    measure = commands.add_parser("kit", help="measure the kit figures from the models into design/kit.toml")
    measure.add_argument("--spec", default="specs/default.toml")
    measure.add_argument("--out", default=str(KIT))
    measure.set_defaults(run=cmd_kit)

    solver = commands.add_parser("solve", help="solve the starting point and write design/sizes.toml")
    solver.add_argument("--spec", default="specs/default.toml")
    solver.add_argument("--kit", default=str(KIT))
    solver.set_defaults(run=cmd_solve)

    write = commands.add_parser("netlist", help="write cells/*.spice and the bench decks")
    write.add_argument("--sizes", default=str(SIZES))
    write.set_defaults(run=cmd_netlist)

    draw = commands.add_parser("layout", help="write the Magic scripts and build/gds/*.gds")
    draw.add_argument("--sizes", default=str(SIZES))
    draw.add_argument("--out", default="build")
    draw.set_defaults(run=cmd_layout)

    study = commands.add_parser("study", help="run a study deck from benches/studies on ppf_core")
    study.add_argument("name")
    study.add_argument("--corner", default="tt")
    study.add_argument("--vdd", type=float, default=3.3)
    study.add_argument("--temp", type=float, default=25.0)
    study.add_argument("--res", choices=("nom", "low", "high"), default="nom")
    study.add_argument("--cap", choices=("nom", "low", "high"), default="nom")
    study.add_argument("--sizes", default=str(SIZES))
    study.add_argument("--netlist", default=str(SCHEMATIC),
                       help="ppf_core netlist to run, the schematic unless given (build/extracted/ppf_core.spice)")
    study.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                       help="replace a field of the deck (HOLD_OFFSET=-672e-12)")
    study.set_defaults(run=cmd_study)

    tracking = commands.add_parser("loop", help="model the readout's tracking loop against the noise formula")
    tracking.add_argument("--record", help="noise bench record with a [worst] table (design/noise.toml unless "
                          "--sigma-ps and --crossings are given)")
    tracking.add_argument("--sigma-ps", type=float, help="timing noise of one crossing, in ps rms")
    tracking.add_argument("--crossings", type=int, help="decisions in one conversion, both directions")
    tracking.add_argument("--trials", type=int, help="seeded trials of every model (2000 unless given)")
    tracking.add_argument("--seed", type=int, help="seed of the trials (1 unless given)")
    tracking.set_defaults(run=cmd_loop)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (spec.SpecError, ValueError, OSError, RuntimeError) as error:
        print(f"snipsize {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
