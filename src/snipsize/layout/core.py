"""Cell ppf_core, put together from the drawings of its blocks."""

from .. import ppf
from . import session
from .canvas import Canvas
from .comparator import draw_comparator
from .filter import draw_filter

CELL = "ppf_core"


def draw_parts(cell, sizes):
    """Canvas of ppf_core with the drawings of the filter and the comparator. The filter sits at
    the origin, and every further block draws on a shifted view of the same canvas, placed from
    the filter's box and output risers."""
    canvas = Canvas()
    filter_drawing = draw_filter(canvas, cell, sizes)
    comparator_drawing = draw_comparator(canvas, cell, filter_drawing)
    return canvas, filter_drawing, comparator_drawing


def draw(cell, sizes):
    return draw_parts(cell, sizes)[0]


def script(cell, sizes, gds_path):
    return session.script(draw(cell, sizes), CELL, cell.ports, gds_path)


def build(sizes, out_dir, rcfile=None, timeout=600):
    """Draw ppf_core, run its Magic script, and return the script and GDS paths."""
    cell = ppf.ppf_core(sizes)
    return session.build(CELL, draw(cell, sizes), cell.ports, out_dir, rcfile, timeout)
