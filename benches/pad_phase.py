"""Post-processing of the pad_phase bench: the pad's crossing against the deselected node's."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import phase as bench  # noqa: E402
from snipsize import frontbench, phase  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        period, vdd, intended = bench.conditions()
        figures = frontbench.pad_result((folder / "pad.dat").read_text(), vdd, period, intended)
    except (OSError, phase.MeasureError, frontbench.BenchError) as error:
        print(f"pad_phase: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
