"""The noise bench on ppf_frontend: sources sized from .noise, crossing jitter in a transient, and the noise of one conversion."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from snipsize import noise, sim, sizes  # noqa: E402


def main():
    try:
        header, netlist, folder, vdd, temp_c, _ = sim.command_conditions()
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    try:
        design = sizes.load(ROOT / "design" / "sizes.toml")
        decks = noise.read_decks(ROOT / "benches")
        nodes = noise.comparator_nodes(netlist.read_text())
        result = noise.measure(design, decks, lambda text: sim.compose(text, [header, netlist], None), folder, vdd,
                               temp_c, nodes)
    except (OSError, ValueError, sim.SimError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in noise.figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
