"""Rows of the specification table that the sizing aims at."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "signoff" / "ppf_frontend.limits.toml"


class LimitsError(ValueError):
    """A specification table the sizing cannot read."""


def row(name, path=TABLE):
    """The min and max of one row, None where the row sets no bound."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LimitsError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path} is not valid TOML: {error}") from error
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == name]
    if len(rows) != 1:
        raise LimitsError(f"{path}: {len(rows)} rows named '{name}', expected one")
    bounds = tuple(rows[0].get(key) for key in ("min", "max"))
    if bounds == (None, None):
        raise LimitsError(f"{path}: row '{name}' sets neither min nor max")
    for bound in bounds:
        if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
            raise LimitsError(f"{path}: row '{name}' has a bound that is not a number ({bound!r})")
    return bounds
