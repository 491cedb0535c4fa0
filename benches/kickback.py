"""Checks of the kickback bench's run: the temperature it ran at and its figure."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from snipsize import phase  # noqa: E402


if __name__ == "__main__":
    sys.exit(phase.check_log("kickback", lambda log: phase.printed(log, "kickback_deg")))
