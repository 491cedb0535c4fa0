"""Magic session of one layout cell: the Tcl that draws a canvas, and the run that writes its GDS."""

import subprocess
from pathlib import Path

from .. import kit
from ..spec import pdk_root
from .canvas import PAINT_ORDER, um

DONE = "snipsize: layout written"

GATE_CONTACTS = {"both": "topc 1 botc 1", "top": "topc 1 botc 0", "bottom": "topc 0 botc 1"}


class MagicError(RuntimeError):
    """Magic did not finish the layout script."""


def generator_params(device):
    if device.model == kit.RES_HIGH_PO.model:
        return f"w {kit.RES_HIGH_PO.width_um} l {device.params['l']} nx 1 ny 1 guard 0"
    if device.model == kit.CAP_MIM_M3_1.model:
        return f"w {device.params['w']} l {device.params['l']} nx 1 ny 1"
    fingers = device.params.get("nf", 1)
    if fingers == 1 and "gate" not in device.params:
        return f"w {device.params['w']} l {device.params['l']} nf 1 m 1 guard 0"

    # Magic's w is the width of one finger. A gate contacted on one side only leaves the
    # other side free for the source and drain wiring.
    width = round(device.params["w"] / fingers, 3)
    contacts = GATE_CONTACTS[device.params.get("gate", "both")]
    return f"w {width:g} l {device.params['l']:g} nf {fingers} m 1 guard 0 {contacts}"


def tcl_word(text):
    """text as one Tcl word: bus names such as sel[1] would otherwise be run as commands."""
    return f"{{{text}}}" if any(char in text for char in "[]$\\;") else text


PLACE_DEVICE = [
    "proc put_device {name x y orient} {",
    "    set master [instance list celldef $name]",
    "    select cell $name",
    "    delete",
    "    getcell $master $orient child 0 0 parent $x $y",
    "    identify $name",
    "}",
    "",
]


def body(canvas, ports):
    """Tcl that draws the canvas into the cell being edited and labels its ports in the order given."""
    # Each generator places its cell by the corner of the box, so we move the instance
    # until the generator's own origin lands on the point we planned.
    lines = []
    for device, x, y, orient in canvas.instances:
        lines += ["box values 0 0 0 0",
                  f"magic::gencell sky130::{device.model} {device.name} {generator_params(device)}",
                  f"put_device {device.name} {um(x)} {um(y)} {orient}"]
    lines.append("")

    # contacts last, so that no metal is painted over them
    rank = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    for layer, x0, y0, x1, y1 in sorted(canvas.shapes, key=lambda shape: rank[shape[0]]):
        lines += [f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}", f"paint {layer}"]
    lines.append("")

    order = {net: index + 1 for index, net in enumerate(ports)}
    for net, layer, (x0, y0, x1, y1) in sorted(canvas.ports, key=lambda port: order[port[0]]):
        lines += [f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}",
                  f"label {tcl_word(net)} c {layer}",
                  f"port make {order[net]}"]
    return lines


def ending(gds_path):
    return ["", "select top cell", f"gds write {gds_path}", f'puts "{DONE}"', "quit -noprompt", ""]


def script(canvas, name, ports, gds_path):
    """Tcl that draws the canvas as cell name, labels its ports in the order given and writes the GDS."""
    lines = ["drc off", f"load {name} -silent", *PLACE_DEVICE, *body(canvas, ports)]
    return "\n".join(lines + ending(gds_path))


def hierarchy_script(blocks, name, canvas, ports, placements, gds_path):
    """Tcl that draws each block as a cell of its own, places them in cell name with the canvas
    drawn over them, and writes the GDS of the whole.

    blocks maps a cell name to its canvas and ports, and placements are (instance, cell, x, y,
    orient) with Magic's orientation, in degrees clockwise.
    """
    lines = ["drc off", *PLACE_DEVICE]
    for block, (block_canvas, block_ports) in blocks.items():
        lines += [f"load {block} -silent", *body(block_canvas, block_ports), ""]
    lines.append(f"load {name} -silent")
    for instance, block, x, y, orient in placements:
        lines += ["box values 0 0 0 0",
                  f"getcell {block} {orient} child 0 0 parent {um(x)} {um(y)}",
                  f"identify {instance}"]
    lines += ["", *body(canvas, ports)]
    return "\n".join(lines + ending(gds_path))


def run_magic(name, text, out_dir, rcfile=None, timeout=600):
    """Write the script of cell name, run it, and return the script and GDS paths."""
    out_dir = Path(out_dir)
    layout_dir = out_dir / "layout"
    gds_dir = out_dir / "gds"
    layout_dir.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)
    script_path = layout_dir / f"{name}.tcl"
    gds_path = gds_dir / f"{name}.gds"
    script_path.write_text(text(gds_path.resolve()))
    gds_path.unlink(missing_ok=True)

    # Magic stops at the first Tcl error and then waits for input, so stdin is closed and
    # the script's last line is what tells us it got to the end.
    command = magic_command(script_path.resolve(), rcfile)
    try:
        run = subprocess.run(command, cwd=layout_dir, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic did not finish {script_path} in {timeout} s") from error
    output = run.stdout + run.stderr
    (layout_dir / f"{name}.log").write_text(output)
    if run.returncode != 0 or DONE not in output or not gds_path.exists():
        raise MagicError(f"magic failed on {script_path} (exit {run.returncode}):\n{output[-4000:]}")
    return [script_path, gds_path]


def magic_command(script_path, rcfile=None):
    if rcfile is None:
        rcfile = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)]


def build(name, canvas, ports, out_dir, rcfile=None, timeout=600):
    """Write the Magic script of the cell, run it, and return the script and GDS paths."""
    return run_magic(name, lambda gds_path: script(canvas, name, ports, gds_path), out_dir, rcfile, timeout)
