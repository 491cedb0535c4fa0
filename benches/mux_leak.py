"""The mux_leak bench: the deselected mux's change of the post-trim error, against the front end's own netlist with fixed channels."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from snipsize import frontbench, kitfigures, phase, sim, sizes  # noqa: E402


def main():
    try:
        header, netlist, folder, vdd, temp_c, corner = sim.command_conditions()
    except KeyError as error:
        print(f"mux_leak: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"mux_leak: {error}", file=sys.stderr)
        return 1
    try:
        design = sizes.load(ROOT / "design" / "sizes.toml")
        figures = kitfigures.load(ROOT / "design" / "kit.toml")
        deck = (ROOT / "benches" / "mux_leak.sp").read_text()
        frontbench.run_leak(deck, header, netlist, folder, design.f_drive_hz)
        result = frontbench.leak_figures(folder, vdd, 1 / design.f_drive_hz, temp_c,
                                         frontbench.derivation_at(design, figures, corner))
    except (OSError, ValueError, sim.SimError, phase.MeasureError, frontbench.BenchError) as error:
        print(f"mux_leak: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
