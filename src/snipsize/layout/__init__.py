"""Layout of ppf_core, drawn by a Magic script that the tool writes and runs."""

from .core import CELL, build, draw, script
from .session import MagicError

__all__ = ["CELL", "MagicError", "build", "draw", "script"]
