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


def conditions():
    """Drive period, supply and intended temperature of this run."""
    bench = Path(__file__).with_suffix(".sp")
    period = 1 / deck_param(bench.read_text(), "fdrv")
    if "SIGNOFF_VDD" not in os.environ:
        raise phase.MeasureError("SIGNOFF_VDD is not set")
    intended = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    return period, float(os.environ["SIGNOFF_VDD"]), intended


def load(folder):
    """Waveforms of the clocked pass, after checking the temperature the run had."""
    period, vdd, intended = conditions()
    time, waves = phase.read_bench((folder / "phase.dat").read_text())
    ran_at = sum(waves["temp"]) / len(waves["temp"])
    print(f"temp_c = {ran_at:.3f}")
    phase.check_temperature(ran_at, intended)
    return time, waves, period, vdd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves, period, vdd = load(folder)
        result = phase.measure(time, waves["clock"], waves["diff"], vdd, period)
        start = phase.last_period_start(time, waves["clock"], vdd, period)
        supply = phase.average(time, waves["supply"], start, period)
        low, high = phase.node_range(time, waves["outp"], waves["outn"], period)
        # with no crossing there is no edge to place, and the phase reads 180 deg
        crossed = phase.NO_CROSSING_DEG not in (result["rise"], result["fall"])
        offsets = (phase.edge_offsets(time, waves["clock"], waves["cmp_clock"], waves["diff"], vdd, period)
                   if crossed else {})
        decisions = phase.decisions(time, waves["cmp_clock"], waves["cmp_outp"], waves["cmp_outn"], vdd)
    except (OSError, phase.MeasureError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    print(f"zc_rise_deg = {result['rise']:.4f}")
    print(f"zc_fall_deg = {result['fall']:.4f}")
    print(f"zc_phase_deg = {result['zc']:.4f}")
    print(f"node_min_v = {low:.4f}")
    print(f"node_max_v = {high:.4f}")
    print(f"idd_core_ua = {supply * 1e6:.4f}")
    for name, offset in offsets.items():
        print(f"cmp_edge_{name}_ps = {offset * 1e12:.1f}")
    print(f"cmp_decisions = {len(decisions)}")
    print(f"cmp_late = {sum(sign is None for _, sign in decisions)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
