"""Post-processing of the current bench: average supply currents over the last whole drive period."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import phase as bench  # noqa: E402
from snipsize import phase  # noqa: E402

COLUMNS = ("clock", "supply", "test_supply", "temp", "cmp_clock", "cmp_outp", "cmp_outn")
MODES = (("sense", "sensing mode"), ("test", "ppf_outp on the pad"))


def mode_figures(folder, name, period, vdd, intended):
    time, values = phase.read_wrdata((folder / f"{name}.dat").read_text(), len(COLUMNS))
    waves = dict(zip(COLUMNS, values))
    ran_at = phase.run_temperature(waves["temp"], intended)
    start = phase.last_period_start(time, waves["clock"], vdd, period)
    decisions = phase.decisions(time, waves["cmp_clock"], waves["cmp_outp"], waves["cmp_outn"], vdd)
    if len(decisions) < 2:
        raise phase.MeasureError(f"{name}: the comparator was clocked {len(decisions)} times, expected at least two")
    return {"temp_c": ran_at, "supply": phase.average(time, waves["supply"], start, period),
            "test_supply": phase.average(time, waves["test_supply"], start, period), "decisions": len(decisions)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        period, vdd, intended = bench.conditions()
        figures = {name: mode_figures(folder, name, period, vdd, intended) for name, _ in MODES}
    except (OSError, phase.MeasureError) as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    print(f"temp_c = {figures['sense']['temp_c']:.3f}")
    # the supply_current row holds both modes, so both are printed under its figure
    for name, _ in MODES:
        print(f"idd_avg_ua = {figures[name]['supply'] * 1e6:.4f}")
    print(f"idd_sense_ua = {figures['sense']['supply'] * 1e6:.4f}")
    print(f"idd_selected_ua = {figures['test']['supply'] * 1e6:.4f}")
    print(f"idd_test_ua = {figures['test']['test_supply'] * 1e6:.4f}")
    print(f"idd_test_off_ua = {figures['sense']['test_supply'] * 1e6:.6f}")
    for name, _ in MODES:
        print(f"cmp_decisions_{name} = {figures[name]['decisions']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
