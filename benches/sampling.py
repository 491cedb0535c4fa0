"""Checks of the sampling bench's run: the temperature it ran at, and searches that closed inside their window."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from snipsize import netlist, phase  # noqa: E402

# the search's window and last step, as benches/sampling.sp sets them
EARLY_PS = netlist.CONTEXT_EARLY_S * 1e12
LATE_PS = netlist.CONTEXT_LATE_S * 1e12
STEP_PS = (LATE_PS - EARLY_PS) / 2 ** netlist.CONTEXT_PASSES


def check(log):
    for name in ("sampling_rise_ps", "sampling_fall_ps"):
        offset = -phase.printed(log, name)
        if not EARLY_PS + 2 * STEP_PS < offset < LATE_PS - 2 * STEP_PS:
            raise phase.MeasureError(f"{name}: the decision did not flip between {EARLY_PS:g} and {LATE_PS:g} ps "
                                     "of the crossing")
    for name in ("sampling_delay_ps", "sampling_own_ps", "slope_mv_per_ns", "clk_edge_ps"):
        phase.printed(log, name)


if __name__ == "__main__":
    sys.exit(phase.check_log("sampling", check))
