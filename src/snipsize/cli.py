"""The snipsize command."""

import argparse
import re
import sys
from pathlib import Path

from . import comparator, netlist, sampling, sizes, spec

SIZES = Path("design/sizes.toml")
KIT = Path("design/kit.toml")
SCHEMATIC = Path("cells/ppf_core.spice")
# the front end's schematic, with the cells it holds
FRONTEND_SCHEMATIC = [Path(f"cells/{cell}.spice") for cell in ("ppf_frontend", "ppf_core", "test_mux4", "test_buf")]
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
    for path in layout.build_all(sizes.load(args.sizes), Path(args.out)):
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
    return netlist.unfilled(text)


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


def _noise_netlists(args):
    """The front end's netlists of a noise run: the schematic's cells, or the one file given."""
    return FRONTEND_SCHEMATIC if args.netlist is None else [Path(args.netlist)]


def _noise_nodes(args):
    from . import noise
    return noise.comparator_nodes("".join(path.read_text() for path in _noise_netlists(args)))


def _noise_compose(args, corner, vdd, temp, res, cap):
    from . import sim
    head = sim.header(corner, vdd, temp, res, cap)
    return lambda text: sim.compose(text, _noise_netlists(args), head)


def _noise_folder(args, *conditions):
    from . import sim
    cell = _noise_netlists(args)[0]
    return sim.run_folder(Path("build/noise"), *conditions, f"{cell.parent.name}-{cell.stem}", sim.file_tag(args.sizes))


def _noise_point(args, corner, vdd, temp, res, cap):
    from . import noise
    compose = _noise_compose(args, corner, vdd, temp, res, cap)
    folder = _noise_folder(args, "bench", corner, f"{temp:g}C", f"{vdd:g}V")
    return noise.measure(sizes.load(args.sizes), noise.read_decks("benches"), compose, folder, vdd, temp,
                         _noise_nodes(args))


def cmd_noise(args):
    from . import noise, report
    design = sizes.load(args.sizes)
    if args.record:
        points = noise_record_points()
        results = {}
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {point: pool.submit(_noise_point, args, *point) for point in points}
            for point, future in futures.items():
                results[point] = future.result()
        text = report.noise_record(results, _noise_netlists(args)[0], design, args.sizes)
        Path(args.record).write_text(text)
        print(report.noise_points(results))
        print(f"wrote {args.record}")
        return
    compose = _noise_compose(args, args.corner, args.vdd, args.temp, args.res, args.cap)
    conditions = (args.corner, f"{args.temp:g}C", f"{args.vdd:g}V")
    decks = noise.read_decks("benches")
    if args.static:
        folder = _noise_folder(args, "static", *conditions)
        _, result = noise.run_static(decks, compose, folder, design.c_tot_f, _noise_nodes(args))
        print(report.noise_static(result))
        print(f"ran in {folder}")
        return
    if args.bench:
        result = _noise_point(args, args.corner, args.vdd, args.temp, args.res, args.cap)
        for name, value in noise.figures(result).items():
            print(f"{name} = {value:.6g}")
        return
    folder = _noise_folder(args, "sizing", *conditions)
    print(report.noise_sources(noise.run_sizing(decks, compose, folder, _noise_nodes(args))))
    print(f"ran in {folder}")


LIMITS = Path("signoff/ppf_frontend.limits.toml")


def noise_record_points(path=LIMITS):
    """Corner, supply, temperature and resistor and capacitor corners of every point of the noise row."""
    import tomllib
    data = tomllib.loads(Path(path).read_text())
    rows = [row for row in data.get("spec", []) if row.get("figure") == "noise.temp_noise_mk"]
    if len(rows) != 1:
        raise ValueError(f"{path} holds {len(rows)} rows of noise.temp_noise_mk, not one")
    temps = rows[0].get("at", {}).get("temp")
    if not temps:
        raise ValueError(f"{path}: the noise row names no temperatures")
    points = []
    for corner in data.get("corner", []):
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        points += [(corner["process"], float(corner["vdd"]), float(temp), res, cap) for temp in temps]
    if not points:
        raise ValueError(f"{path} names no corners")
    return points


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


def add_conditions(parser, netlist_default=str(SCHEMATIC),
                   netlist_help="ppf_core netlist to run, the schematic unless given (build/extracted/ppf_core.spice)"):
    """The corner, supply, temperature, sizes and netlist of a run on ppf_core, or on the front end."""
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--res", choices=("nom", "low", "high"), default="nom")
    parser.add_argument("--cap", choices=("nom", "low", "high"), default="nom")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--netlist", default=netlist_default, help=netlist_help)


def cmd_cosize(args):
    from . import cosize, kitfigures, sim
    design, figures = sizes.load(args.sizes), kitfigures.load(args.kit)
    folder = sim.run_folder(Path("build/cosize"), sim.file_tag(args.sizes))
    widths = tuple(args.width) if args.width else cosize.WIDTHS_UM
    rows = cosize.sweep(design, figures, folder, widths, workers=args.jobs or cosize.WORKERS)
    print(cosize.table(rows))
    print(f"ran in {folder}")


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
    add_conditions(study)
    study.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                       help="replace a field of the deck (HOLD_OFFSET=-672e-12)")
    study.set_defaults(run=cmd_study)

    sources = commands.add_parser("noise", help="size the transient noise sources from .noise, and run the noise checks")
    add_conditions(sources, None, "ppf_frontend netlist to run, the schematic's cells unless given "
                                  "(build/extracted/ppf_frontend.spice)")
    action = sources.add_mutually_exclusive_group()
    action.add_argument("--static", action="store_true",
                        help="node noise with the drives held: .noise, the transient with the sources, and kT/C_tot")
    action.add_argument("--bench", action="store_true", help="the noise bench at this point")
    action.add_argument("--record", metavar="FILE",
                        help="the noise bench at every point of its row, written to FILE (design/noise.toml)")
    sources.add_argument("--jobs", type=int, default=2, help="runs at once with --record, one core each")
    sources.set_defaults(run=cmd_noise)

    tracking = commands.add_parser("loop", help="model the readout's tracking loop against the noise formula")
    tracking.add_argument("--record", help="noise bench record with a [worst] table (design/noise.toml unless "
                          "--sigma-ps and --crossings are given)")
    tracking.add_argument("--sigma-ps", type=float, help="timing noise of one crossing, in ps rms")
    tracking.add_argument("--crossings", type=int, help="decisions in one conversion, both directions")
    tracking.add_argument("--trials", type=int, help="seeded trials of every model (2000 unless given)")
    tracking.add_argument("--seed", type=int, help="seed of the trials (1 unless given)")
    tracking.set_defaults(run=cmd_loop)

    sweep = commands.add_parser("cosize", help="sweep the mux channel width against the mux and pad rows at ss and 125 C")
    sweep.add_argument("--sizes", default=str(SIZES))
    sweep.add_argument("--kit", default=str(KIT))
    sweep.add_argument("--width", type=float, action="append", help="n width in um, the pfet twice it (repeatable)")
    sweep.add_argument("--jobs", type=int, default=None, help="widths at once, one core each (3 unless given)")
    sweep.set_defaults(run=cmd_cosize)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (spec.SpecError, ValueError, OSError, RuntimeError) as error:
        print(f"snipsize {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
