"""Layout of ppf_core, test_buf, test_mux4 and ppf_frontend, drawn by Magic scripts that the tool writes and runs."""

from . import buffer, core, frontend, mux
from .core import CELL, draw, script
from .session import MagicError

__all__ = ["CELL", "MagicError", "build", "build_all", "draw", "script"]


def build(sizes, out_dir, rcfile=None, timeout=600):
    return core.build(sizes, out_dir, rcfile, timeout)


def build_all(sizes, out_dir, rcfile=None, timeout=600):
    """Every layout cell of the tool, ppf_core first and ppf_frontend last, with the script and GDS path of each."""
    return build(sizes, out_dir, rcfile, timeout) + buffer.build(out_dir, rcfile, timeout) + \
        mux.build(out_dir, rcfile, timeout) + frontend.build(sizes, out_dir, rcfile, timeout)
