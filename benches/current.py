"""Post-processing of the current bench: average supply current over the last whole drive period."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import phase as bench  # noqa: E402
from snipsize import phase  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves, period, vdd = bench.load(folder)
        start = phase.last_period_start(time, waves["clock"], vdd, period)
        supply = phase.average(time, waves["supply"], start, period)
        decisions = phase.decisions(time, waves["cmp_clock"], waves["cmp_outp"], waves["cmp_outn"], vdd)
        if len(decisions) < 2:
            raise phase.MeasureError(f"the comparator was clocked {len(decisions)} times, expected at least two")
    except (OSError, phase.MeasureError) as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    print(f"idd_avg_ua = {supply * 1e6:.4f}")
    print(f"cmp_decisions = {len(decisions)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
