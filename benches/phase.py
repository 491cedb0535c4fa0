"""Post-processing of the phase bench: prints the zero-crossing phase."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from snipsize import phase  # noqa: E402


def deck_param(deck, name):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)", deck)
    if not match:
        raise phase.MeasureError(f"the deck sets no {name}")
    return float(match.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Path(__file__).with_suffix(".sp")
    period = 1 / deck_param(bench.read_text(), "fdrv")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    intended = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    try:
        if vdd is None:
            raise phase.MeasureError("SIGNOFF_VDD is not set")
        time, waves = phase.read_bench((folder / "phase.dat").read_text())
        ran_at = sum(waves["temp"]) / len(waves["temp"])
        print(f"temp_c = {ran_at:.3f}")
        phase.check_temperature(ran_at, intended)
        result = phase.measure(time, waves["clock"], waves["diff"], vdd, period)
        start = phase.last_period_start(time, waves["clock"], vdd, period)
        supply = phase.average(time, waves["supply"], start, period)
        low, high = phase.node_range(time, waves["outp"], waves["outn"], period)
    except (OSError, phase.MeasureError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    print(f"zc_rise_deg = {result['rise']:.4f}")
    print(f"zc_fall_deg = {result['fall']:.4f}")
    print(f"zc_phase_deg = {result['zc']:.4f}")
    print(f"node_min_v = {low:.4f}")
    print(f"node_max_v = {high:.4f}")
    print(f"idd_core_ua = {supply * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
