"""Text tables of the kit figures, the derivation and the solved starting point."""

from . import kitfigures, limits, solve, theory

FOM_RATIOS = (0.25, 0.5, 0.75, 1.0, 1.2, 1.5, 2.0, 2.5)
CONVERSION_S = 1e-3


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def reproduction():
    single = theory.fom_lower_bound(theory.SINGLE_ENDED) * 1e15
    differential = theory.fom_lower_bound(theory.DIFFERENTIAL) * 1e15
    return "\n".join([
        "Ideal FoM of the PPF at 300 K and 0.3 %/K, as f/f_c goes to zero:",
        f"  {single:.3g} fJK^2 with 2kT/C referred at the single-ended slope A/(2 tau), "
        "which reproduces the published 7.7 fJK^2",
        f"  {differential:.3g} fJK^2 with 2kT/C referred at the differential slope A/tau"])


def fom_table(figures):
    header = ["f/f_c", "0.3 %/K, single-ended", "0.3 %/K, differential"]
    alpha = figures.alpha(25.0) if figures else None
    if alpha:
        header += [f"{alpha * 100:.3f} %/K, single-ended", f"{alpha * 100:.3f} %/K, differential"]
    rows = []
    for ratio in FOM_RATIOS:
        row = [f"{ratio:g}"]
        for tc in (0.003, alpha) if alpha else (0.003,):
            row += [f"{theory.fom(reading, ratio, 300.0, tc) * 1e15:.3g}" for reading in theory.READINGS]
        rows.append(row)
    return "FoM in fJK^2 at 300 K over the drive frequency:\n" + _table(header, rows)


def operating_table(spec, figures, design, which):
    header = ["corner", "T (C)", "tau (ns)", "phase (deg)", "alpha (%/K)", "dphi/dT (deg/K)",
              "diff. slope (mV/ns)", "jitter (ps)", "noise, 1 ms (mK)", "filter current (uA)",
              "nodes (V)"]
    rows = []
    for corner in solve.CORNERS:
        for temp in (spec.temp_min_c, spec.trim_c, spec.temp_max_c):
            result = solve.predict(design, figures, which, corner, temp)
            noise = [theory.conversion_noise_k(result, design.f_drive_hz, CONVERSION_S, reading,
                                               theory.TRACKING_FACTOR) * 1e3 for reading in theory.READINGS]
            jitter = [theory.jitter(result, reading) * 1e12 for reading in theory.READINGS]
            rows.append([corner, f"{temp:g}", f"{result['tau'] * 1e9:.2f}", f"{result['phase']:.2f}",
                         f"{figures.alpha(temp) * 100:.4f}", f"{result['sensitivity']:.4f}",
                         f"{result['slope_differential'] * 1e-6:.2f}",
                         f"{jitter[1]:.1f} / {jitter[0]:.1f}", f"{noise[1]:.1f} / {noise[0]:.1f}",
                         f"{result['current'] * 1e6:.2f}",
                         f"{design.vdd / 2 - result['excursion']:.3f} to {design.vdd / 2 + result['excursion']:.3f}"])
    note = ("Jitter and noise are given as differential / single-ended reading, with one decision "
            "at each crossing (sqrt(pi/2) over exact timing).")
    return _table(header, rows) + "\n" + note


def budget_table(spec, figures, design):
    """The budgets in degrees and picoseconds at each corner and temperature (review finding R7)."""
    header = ["corner", "T (C)", "dphi/dT (deg/K)", "trim, +-2 C (deg)", "trim (ps)",
              "mux, 0.1 C (deg)", "mux (ps)"]
    trim = limits.row("trim_error")[1]
    mux = limits.row("mux_off_error")[1]
    rows, tightest = [], None
    for corner in solve.CORNERS:
        for temp in (spec.temp_min_c, spec.trim_c, spec.temp_max_c):
            sensitivity = solve.predict(design, figures, "planned", corner, temp)["sensitivity"]
            to_ps = 1e12 / (360 * design.f_drive_hz)
            rows.append([corner, f"{temp:g}", f"{sensitivity:.4f}", f"{trim * sensitivity:.4f}",
                         f"{trim * sensitivity * to_ps:.1f}", f"{mux * sensitivity:.5f}",
                         f"{mux * sensitivity * to_ps:.2f}"])
            if tightest is None or sensitivity < tightest[0]:
                tightest = (sensitivity, corner, temp)
    return (_table(header, rows) + f"\nThe tightest budget is at {tightest[1]} and {tightest[2]:g} C, "
            f"{tightest[0]:.4f} deg/K.")


def theory_report(spec, figures, design):
    parts = [reproduction(), "", fom_table(figures)]
    if figures and design:
        parts += ["", "The sized filter at 3.3 V with the loads still to come (comparator and mux), "
                  "from design/sizes.toml and design/kit.toml:", operating_table(spec, figures, design, "planned"),
                  "", "Budgets converted with the sensitivity at each point:", budget_table(spec, figures, design)]
    return "\n".join(parts)


def solution_report(spec, figures, design):
    low, high = solve.phase_span(solve.drawn_point(design), spec, figures)
    current = solve.worst_current(solve.drawn_point(design), spec, figures)
    headroom = solve.node_headroom(solve.drawn_point(design), spec, figures)
    ground = design.wiring_ground_f + design.planned_ground_f
    window = limits.row("zc_phase")
    rows = [
        ["f_drive", f"{design.f_drive_hz / 1e6:.4g} MHz", f"f/f_c = {design.f_ratio:.3f}"],
        ["k", f"{design.k:g}", f"{design.n_r1} and {design.n_r2} of {design.n_r1 + design.n_r2} units"],
        ["R_th", f"{design.r_th_ohm / 1e3:.1f} kOhm",
         f"segments of {design.r_unit_ohm / 1e3:.2f} kOhm, l = {design.res_length_um:g} um"],
        ["C_tot", f"{design.c_tot_f * 1e15:.1f} fF",
         f"units of {design.c_unit_f * 1e15:.2f} fF, {design.cap_side_um:g} um square"],
        ["phase span", f"{low:.1f} to {high:.1f} deg", f"window {window[0]:g} to {window[1]:g} deg"],
        ["worst filter current", f"{current * 1e6:.2f} uA", f"target {spec.filter_current_max_ua:g} uA"],
        ["least node headroom", f"{headroom:.3f} V",
         f"target {spec.node_margin_v:g} V at {spec.supply_min_v:g} and {spec.supply_max_v:g} V"],
        ["parasitic ratio", f"{ground / design.c_tot_f:.3f}", f"target {spec.parasitic_ratio_max:g}"],
        ["worst filter noise, one conversion",
         f"{solve.worst_filter_noise(design, spec, figures, spec.conversion_ms * 1e-3) * 1e3:.1f} mK",
         f"{theory.SIZING_READING}, row {limits.row('temperature_noise')[1]:g} mK with the comparator"],
    ]
    return "Starting point from the derivation:\n" + _table(["quantity", "value", "note"], rows)


def kit_report(figures):
    resistor, capacitor, switch = figures.resistor, figures.capacitor, figures.switch
    segment = f"{resistor.device}, {resistor.width_um:g} x {resistor.reference_length_um:g} um"
    square = f"{capacitor.device}, {capacitor.reference_side_um:g} um square, 25 C"
    rows = [["TC1", f"{resistor.tc1_per_k * 1e6:.2f} ppm/K", f"{segment}, about 25 C"],
            ["TC2", f"{resistor.tc2_per_k2 * 1e6:.4f} ppm/K^2", f"{segment}, about 25 C"]]
    rows += [[f"alpha at {celsius:g} C", f"{figures.alpha(celsius) * 1e6:.2f} ppm/K", segment]
             for celsius in (-40.0, 25.0, 125.0)]
    rows += [[f"R at res {corner}", f"{figures.resistor_corner(corner):.4f} x nominal",
              f"{segment}, tt, 25 C"] for corner in ("high", "low")]
    rows += [[f"C at cap {corner}", f"{figures.capacitor_corner(corner):.4f} x nominal", square]
             for corner in ("high", "low")]

    # on-resistance peak at each supply, leakage with the switch held off
    supplies = ((kitfigures.RON_SUPPLIES_V["3v3"], switch.ron_peak_ohm_ss_125c_3v3, switch.ron_peak_input_v_ss_125c_3v3),
                (kitfigures.RON_SUPPLIES_V["3v0"], switch.ron_peak_ohm_ss_125c_3v0, switch.ron_peak_input_v_ss_125c_3v0))
    for vdd, ohm, at_input in supplies:
        rows.append([f"switch on-resistance peak at {vdd:.1f} V", f"{ohm / 1e3:.3f} kOhm",
                     f"ss, {kitfigures.RON_TEMP_C:g} C, input at {at_input:g} V"])
    bias = f"tt, {switch.leak_bias_v:g} V across, {kitfigures.LEAK_SUPPLY_V:g} V supply"
    # at 25 C the currents sit at ngspice's gmin floor, so they only bound the leakage
    leaks = ((25, switch.leak_from_bias_a_25c, switch.leak_into_ground_a_25c, f"{bias}, an upper bound"),
             (125, switch.leak_from_bias_a_125c, switch.leak_into_ground_a_125c, bias))
    for celsius, from_bias, into_ground, condition in leaks:
        rows.append([f"switch leakage at {celsius} C, from the bias side", f"{from_bias * 1e12:.4g} pA", condition])
        rows.append([f"switch leakage at {celsius} C, into ground", f"{into_ground * 1e12:.4g} pA", condition])
    return "Kit figures from the models:\n" + _table(["quantity", "value", "condition"], rows)


def noise_sources(strings):
    from . import noise
    rows = []
    for name in noise.STRINGS:
        label = name.upper()
        for side in noise.SIDES:
            rows.append([f"{label}, {side} side", f"{strings[f'{name}_{side}_ohm'] / 1e3:.2f} kOhm",
                         f"{strings[f'{name}_{side}_a2_hz']:.4g}", "", ""])
        rows.append([f"{label}, source", f"{strings[f'{name}_ohm'] / 1e3:.2f} kOhm",
                     f"{strings[f'{name}_a2_hz']:.4g}", f"{strings[f'{name}_thermal_a2_hz']:.4g}",
                     f"{strings[f'{name}_sigma_a'] * 1e9:.4g} nA rms, {strings[f'{name}_source_a2_hz']:.4g} A^2/Hz"])
    table = _table(["string", "R at VDD/2 across", ".noise (A^2/Hz)", "4kT/R (A^2/Hz)", "trrandom source"], rows)
    comparator = (f"comparator: {strings['cmp_density_v2_hz']:.4g} V^2/Hz at 1 GHz over "
                  f"{strings['integration_s'] * 1e12:.1f} ps, {strings['cmp_noise_v'] * 1e3:.3f} mV rms at the input")
    return (f"Noise sources at {strings['temp_c']:g} C, each held for {noise.NOISE_STEP_S * 1e9:g} ns "
            f"(one-sided density 2 sigma^2 step):\n{table}\n{comparator}")


def noise_static(result):
    from . import noise
    rows = []
    for node, first, second, tolerance, holds in noise.static_verdicts(result):
        figures = result[node]
        rows.append([node, f"{first} against {second}", f"{figures[first] ** 0.5 * 1e6:.2f} uV",
                     f"{figures[second] ** 0.5 * 1e6:.2f} uV", f"{figures[second] / figures[first]:.3f}",
                     f"{tolerance:.0%}", "holds" if holds else "fails"])
    return "Node noise with the drives held, rms:\n" + _table(
        ["node", "pair", "first", "second", "variance ratio", "allowed", "verdict"], rows)


def _point_name(point):
    process, vdd, temp, _, _ = point
    return f"{process}, {vdd:g} V, {temp:g} C"


def noise_points(results):
    rows = [[_point_name(point), f"{result['sigma_filter'] * 1e12:.1f}", f"{result['sigma_cmp'] * 1e12:.1f}",
             f"{result['sigma_t'] * 1e12:.1f}", f"{result['slope'] * 1e-6:.2f}",
             f"{result['sensitivity_deg_k']:.4f}", str(result["crossings"]), f"{result['temp_noise_k'] * 1e3:.1f}"]
            for point, result in results.items()]
    return "Noise of one conversion:\n" + _table(
        ["point", "sigma filter (ps)", "sigma comparator (ps)", "sigma_t (ps)", "diff. slope (mV/ns)",
         "sensitivity (deg/K)", "N", "noise (mK)"], rows)


def noise_record(results, netlist_path, design, sizes_path="design/sizes.toml"):
    from . import noise, sim, tomlout
    if not results:
        raise ValueError("no noise point to record")
    worst_point = max(results, key=lambda point: results[point]["temp_noise_k"])
    worst = results[worst_point]
    tables = {"source": {"netlist": str(netlist_path), "sizes": sim.file_tag(sizes_path)},
              "worst": {"corner": worst_point[0], "vdd": worst_point[1], "temp_c": worst_point[2],
                        "sigma_t_ps": worst["sigma_t"] * 1e12, "crossings": worst["crossings"],
                        "temp_noise_mk": worst["temp_noise_k"] * 1e3}}
    for point, result in results.items():
        process, vdd, temp, _, _ = point
        tables[f"points.{process}_{temp:g}C".replace("-", "m")] = {"corner": process, "vdd": vdd,
                                                                  **noise.figures(result)}
    header = (f"Generated by `snipsize noise --record` from {netlist_path} and {sizes_path}.\n"
              f"The noise bench at every point of its row, drive at {design.f_drive_hz / 1e6:.4g} MHz.")
    return tomlout.dumps(tables, header)
