"""Checks of the sampling bench's run: the temperature it ran at, and a search that stayed inside its window."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from snipsize import phase  # noqa: E402

# the search window and its last step, as benches/sampling.sp sets them
SEARCH_SPAN_PS = 10000.0
SEARCH_STEP_PS = 2 * SEARCH_SPAN_PS / 2 ** 14


def figure(log, name):
    values = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)
    if not values:
        raise phase.MeasureError(f"the run printed no {name}")
    try:
        return float(values[-1])
    except ValueError as error:
        raise phase.MeasureError(f"{name} is not a number: {values[-1]}") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    intended = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    try:
        log = (folder / "run.log").read_text()
        phase.check_temperature(figure(log, "temp_c"), intended)
        delay = figure(log, "sampling_delay_ps")
        if abs(delay) > SEARCH_SPAN_PS - 2 * SEARCH_STEP_PS:
            raise phase.MeasureError(f"the decision did not flip inside +-{SEARCH_SPAN_PS:g} ps of the crossing")
        for name in ("slope_mv_per_ns", "kickback_deg"):
            figure(log, name)
    except (OSError, phase.MeasureError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    print("sampling_checked = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
