"""Co-sizing of the mux channel with the filter: the channel width against the rows it moves."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import frontbench, mux, netlist, sim

# n widths in um; every pfet is twice its nfet, as in the sized gate
WIDTHS_UM = (2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
CORNER = {"name": "ss", "process": "ss", "vdd": 3.0, "rescap": "high", "temp": 125.0}
# the mux_off_error row is worst at ff, so the sweep reads it there too
LEAK_CORNERS = {"ss": ("ss", 3.0, "high"), "ff": ("ff", 3.6, "low")}
RON_VDD = 3.3
WORKERS = 3


def sizes_at(width_um, base=mux.SIZES):
    return replace(base, gate_n_w=width_um, gate_p_w=2 * width_um)


def _cells(folder, mux_sizes, root):
    path = Path(folder) / "test_mux4.spice"
    path.write_text(netlist.subckt(mux.test_mux4(mux_sizes), source="snipsize cosize", titles=mux.TITLES))
    return [root / "cells" / "ppf_frontend.spice", root / "cells" / "ppf_core.spice", path,
            root / "cells" / "test_buf.spice"]


def run_point(design, figures, width_um, folder, root=Path(".")):
    """Every figure of the sweep at one width, each run in its own folder under folder."""
    root = Path(root).resolve()
    folder = Path(folder) / f"w{width_um:g}"
    folder.mkdir(parents=True, exist_ok=True)
    mux_sizes = sizes_at(width_um)
    cells = _cells(folder, mux_sizes, root)
    generated = netlist.GENERATED.format(source="snipsize cosize")
    period = 1 / design.f_drive_hz
    temp = CORNER["temp"]
    result = {"width_um": width_um}

    log = sim.run(frontbench.ron_deck(generated), cells, folder / "ron", CORNER["process"], RON_VDD, temp, CORNER["rescap"], CORNER["rescap"])
    result["ron_max_kohm"] = max(frontbench.on_resistances(log))

    combined = folder / "cells.spice"
    combined.write_text("".join(Path(cell).read_text() for cell in cells))
    deck = frontbench.leak_deck(design, generated)
    for corner, (process, vdd, rescap) in LEAK_CORNERS.items():
        run = folder / f"leak_{corner}"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(sim.header(process, vdd, temp, rescap, rescap) + "\n")
        frontbench.run_leak(deck, header, combined, run / "run", design.f_drive_hz, timeout=3600)
        leak = frontbench.leak_figures(run / "run", vdd, period, temp,
                                       frontbench.derivation_at(design, figures, corner))
        result[f"mux_error_{corner}_c"] = leak["mux_error_c"]
        result[f"mux_load_{corner}_ff"] = leak["mux_load_pad_low_ff"]

    run = folder / "pad"
    sim.run(frontbench.pad_deck(design, generated, mux_sizes), cells, run, CORNER["process"], CORNER["vdd"], temp,
            CORNER["rescap"], CORNER["rescap"], timeout=3600)
    pad = frontbench.pad_result((run / "pad.dat").read_text(), CORNER["vdd"], period, temp)
    result["pad_phase_error_deg"] = pad["pad_phase_error_deg"]
    return result


def sweep(design, figures, folder, widths=WIDTHS_UM, root=Path("."), workers=WORKERS):
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda width: run_point(design, figures, width, folder, root), widths))


def table(rows):
    lines = ["| Channel n/p (um) | ron_max_kohm (ss, 125 C, 3.3 V) | mux_error_c (ss, 125 C) | mux_error_c (ff, 125 C) "
             "| off load (fF, ss) | pad_phase_error_deg (ss, 125 C) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['width_um']:g}/{2 * row['width_um']:g} | {row['ron_max_kohm']:.3f} "
                     f"| {row['mux_error_ss_c']:.4f} | {row['mux_error_ff_c']:.4f} | {row['mux_load_ss_ff']:.2f} "
                     f"| {row['pad_phase_error_deg']:.3f} |")
    return "\n".join(lines)
