"""Post-processing of the mux_leak bench: the deselected mux's change of the post-trim error."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import phase as bench  # noqa: E402
from snipsize import frontbench, phase  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def sensitivity(corner):
    """The derivation's phase sensitivity of the sized filter at this corner, by temperature."""
    from snipsize import kitfigures, sizes, solve
    design = sizes.load(ROOT / "design" / "sizes.toml")
    figures = kitfigures.load(ROOT / "design" / "kit.toml")
    return lambda temp_c: solve.predict(design, figures, "planned", corner, temp_c)["sensitivity"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        period, vdd, intended = bench.conditions()
        if intended is None or "SIGNOFF_CORNER" not in os.environ:
            raise frontbench.BenchError("SIGNOFF_TEMP and SIGNOFF_CORNER must be set")
        figures = frontbench.leak_figures(folder, Path(__file__).with_suffix(".sp").read_text(), vdd, period,
                                          intended, sensitivity(os.environ["SIGNOFF_CORNER"]))
    except (OSError, ValueError, phase.MeasureError, frontbench.BenchError) as error:
        print(f"mux_leak: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
