"""Post-processing of the decision bench: decision times at 1 mV and 0.1 mV and the reset time."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from snipsize import decision, phase  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise phase.MeasureError("SIGNOFF_VDD is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        intended = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
        time, waves = decision.read_bench((folder / "decision.dat").read_text())
        ran_at = sum(waves["temp"]) / len(waves["temp"])
        print(f"temp_c = {ran_at:.3f}")
        phase.check_temperature(ran_at, intended)
        worst, reset, wrong = decision.measure(time, waves, vdd)
    except (OSError, phase.MeasureError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    print(f"wrong_decisions = {wrong}")
    for size, name in ((1e-3, "decision_1mv_ns"), (1e-4, "decision_100uv_ns")):
        if size in worst:
            print(f"{name} = {worst[size] * 1e9:.3f}")
    print(f"reset_ns = {reset * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
