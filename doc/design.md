# ppf_core design

`ppf_core` holds the poly-phase filter (PPF) of the temperature sensor and the two drivers that toggle it. The comparator joins this cell in a later step. The filter turns the temperature coefficient of the `res_high_po` resistors into the phase of the zero crossings of a differential RC network, following Section 2.2.2.3 of Compact Resistor-Based Temperature Sensors for On-Chip Thermal Monitoring.

## The split-element filter

A plain PPF half is one resistor driven by one clock phase and one capacitor driven by the opposite phase. Driven rail to rail at 3.3 V, its output overshoots each drive level by A(1-x)/(1+x), where x = exp(-1/(2 f τ)) is what is left of a step after a half period. At f = 1.2 f_c that is 2.85 V beyond each rail, which would forward-bias every junction on the node and overstress the comparator's gate oxide.

We therefore split both elements of each half. R1 goes to the in-phase drive and R2 to the opposite one, C1 goes to the opposite drive and C2 to the in-phase one. The half is then exactly a PPF driven by a Thevenin source of amplitude A = k·VDD centred on VDD/2, with

    k = (R2 - R1)/(R2 + R1) = (C1 - C2)/(C1 + C2)
    R_th = R1 R2/(R1 + R2),   C_tot = C1 + C2,   τ = R_th C_tot

Because k is a ratio of like devices, the swing tracks VDD and does not move with process or temperature. The cost is resistor area, 4 R_th/(1 - k²) per half instead of R_th, and a static current of VDD/(R1 + R2) per half.

| Half | Output | R1 (7 units) | R2 (13 units) | C1 (13 units) | C2 (7 units) |
|---|---|---|---|---|---|
| p | `ppf_outp` | `drv_p` | `drv_n` | `drv_n` | `drv_p` |
| n | `ppf_outn` | `drv_n` | `drv_p` | `drv_p` | `drv_n` |

### Node range

In steady state each node jumps by A at the toggle and then relaxes towards the resistive Thevenin level, so it spends the half period between VDD/2 ± A(1-3x)/(2(1+x)) and VDD/2 ∓ (A/2 + A(1-x)/(1+x)). The nodes therefore stay within

    VDD/2 ± (A/2 + A(1-x)/(1+x))

With k = 0.3, VDD = 3.3 V and x = 0.073 this is 0.30 V to 3.00 V. The same steady state gives the start point of every phase bench: the node at the end of the low half period sits A(1-3x)/(2(1+x)) below VDD/2 on `ppf_outp` and as far above it on `ppf_outn`. A node capacitance C_p that is not part of C_tot stretches τ to τ′ = R_th (C_tot + C_p) and scales the step by β = C_tot/(C_tot + C_p), so the extracted cell swings a little less than the formula.

### Crossing phase

After the toggle the difference of the two nodes passes through zero at t_zc = τ ln(4/(1 + x)), which is 131 ns, or 90.4°, at the estimated operating point. The phase is always measured from the 50 % point of `clk_drive` at the port, so the delay of the clock phases and the drivers is part of it, as it is for a readout that only sees the port.

## Operating point and units

The operating point is still the plan's estimate (`snipsize estimate`): k = 0.3, R_th = 250 kΩ, C_tot = 0.4 pF, τ = 100 ns and f_drive = 1.2 f_c = 1.91 MHz. The sizing steps replace it.

| Quantity | Target | Drawn |
|---|---|---|
| R1, R2 per half | 384.6 kΩ, 714.3 kΩ | 7 and 13 segments of 54.94 kΩ (`res_high_po_0p35`, l = 54.31 µm) |
| C1, C2 per half | 0.26 pF, 0.14 pF | 13 and 7 units of 19.97 fF (`cap_mim_m3_1`, 3.01 × 3.01 µm) |
| τ at tt, 25 °C | 100 ns | 99.85 ns, before wiring |

Every segment of a resistor and every unit of a capacitor is the same device, so k is set by counts alone (7 and 13 of 20 units). A segment's resistance is 963.1 Ω plus 993.94 Ω/µm at tt and 25 °C (ngspice on the combined models at l = 20, 50 and 100 µm). Of the fixed part, the head term of the model is 716 Ω and carries no temperature coefficient, which is 1.3 % of a segment, inside the 2 % we allow. The MIM model is area only, 2 fF/µm² over (w + 0.15 µm)(l + 0.15 µm), with the top plate on the filter node and the bottom plate (metal 3) on the drive.

## Drivers and clock phases

Each drive is a CMOS inverter of g5v0d10v5 devices: the nfet in 2 fingers of 3.5/0.5 µm and the pfet in 3 fingers of 5/0.5 µm. Their on-resistance must stay below 0.2 % of R1 (769 Ω) at the slow corner, 3.0 V and 125 °C, where the nfet reads 465 Ω and the pfet 647 Ω (`test_driver_on_resistance_at_the_slow_hot_corner`).

The two drives must switch at the same instant. Each node is tied to both drives through C1 and C2, so while one drive has moved and the other has not, the node sees the larger of the two steps alone and overshoots. Our first driver, with `drv_n` one small inverter behind `drv_p`, lagged by 0.3 ns at tt and drove `ppf_outn` to 3.76 V and `ppf_outp` to -0.10 V for a fraction of a nanosecond. Three changes removed the overshoot:

- `clk_b` comes from one inverter and `clk_d` from two, and a cross-coupled inverter pair between them makes them cross together.
- The pfet to nfet width ratio of the drivers is 2.1 rather than 2.9, so that the rising drive (pfet) and the falling drive (nfet) slew alike. The two are tied to each other through the filter capacitors, and the faster one otherwise pushes the slower one the wrong way first.
- Both drivers have the same size and load.

| Corner | Temperature | Delay from `clk_drive` (ps) | Skew `drv_n` - `drv_p` (ps) | Lowest node (V) | Highest node (V) |
|---|---|---|---|---|---|
| tt, 3.3 V | -40 °C | 531 | -74 | 0.328 | 2.964 |
| tt, 3.3 V | 25 °C | 587 | -76 | 0.340 | 2.951 |
| tt, 3.3 V | 125 °C | 677 | -5 | 0.366 | 2.925 |
| ss, 3.0 V, high R and C | -40 °C | 644 | -213 | 0.265 | 2.607 |
| ss, 3.0 V, high R and C | 25 °C | 717 | -210 | 0.367 | 2.594 |
| ss, 3.0 V, high R and C | 125 °C | 852 | -106 | 0.425 | 2.567 |
| ff, 3.6 V, low R and C | -40 °C | 429 | 20 | 0.273 | 3.317 |
| ff, 3.6 V, low R and C | 25 °C | 476 | 9 | 0.282 | 3.306 |
| ff, 3.6 V, low R and C | 125 °C | 544 | 53 | 0.302 | 3.287 |

These come from `snipsize study driver_delay` on the schematic (5 ps step, second period). Every node stays at least 0.26 V inside the rails. The delay moves by 47 ps between 25 °C and -40 °C at ff, which is about 1.5 °C at the 0.022 °/K sensitivity of that corner. The trim bench must carry this delay, because a one-point trim cannot remove it.

## Phase bench

The `phase` bench (`benches/phase.sp`, written by `snipsize netlist`) starts both nodes at the analytic steady state, runs two drive periods with the maximum step pinned at 50 ps and reltol at 1e-4, and writes the clock, the difference of the nodes, the simulator's temperature and both nodes. Its post-processing (`benches/phase.py`) then:

1. takes the rising `clk_drive` edge of the last whole period and the falling edge that follows it, each at VDD/2,
2. finds, within half a period of each edge, the zero crossing of the difference that passes from beyond -10 mV to beyond +10 mV (the other way for the falling edge),
3. prints each crossing's phase and their average as `zc_phase_deg`, or 180° when either half period has no such crossing, because a readout would see none there,
4. prints `temp_c`, the temperature read from the simulator, and refuses the run (no figure, non-zero exit) when it lies more than 0.01 °C from the intended one.

It also prints the lowest and highest node voltage over the last period.

### Results on the schematic

| Corner | -40 °C | 25 °C | 125 °C |
|---|---|---|---|
| tt, 3.3 V | 89.43° | 91.61° | 96.45° |
| ss, 3.0 V, high R and C | 111.57° | 114.13° | 119.80° |
| ff, 3.6 V, low R and C | 68.20° | 69.98° | 73.96° |

These come from `signoff sim signoff/ppf_frontend.toml phase --schematic`, which runs `benches/phase.sp` on `cells/ppf_core.spice`. The phase stays between 68° and 120°, well inside the 20° to 160° of the `zc_phase` row. At tt and 25 °C the closed form gives 90.36°. Of the 1.25° more in simulation, the drivers' delay (0.59 ns) accounts for 0.40°. We have not yet split up the rest, for which the resistor model's own capacitance and the drivers' resistance are the likely causes. The same deck, with its step and maximum step set to 10, 20, 50 and 100 ps in turn, read 91.6118°, 91.6117°, 91.6115° and 91.6121° at tt and 25 °C, so the pinned 50 ps step costs less than 0.001°.

## Layout

`snipsize layout` writes a Magic Tcl script (`build/layout/ppf_core.tcl`) that draws every device with Magic's SKY130 generators, places and wires them, and writes `build/gds/ppf_core.gds` from the same Magic session. The cell is 49.28 µm by 88.67 µm (4369 µm²).

- The 40 resistor segments stand in one row inside a p-tap ring on `vss`. Mirrored positions hold the same chain of the two halves, so both halves see the same gradient, and the centroids of R1 and R2 lie within 0.18 µm of the array centre. The segments at the two ends of the row are the output ends of the chains, `ppf_outp` on the left and `ppf_outn` on the right. There are no dummy segments yet.
- The 40 MIM units sit in 5 rows of 8 above the resistors. Each column's bottom plates belong to one drive, and every unit of the p half has a point image in the n half. The top plates are joined on metal 4 channels that alternate between the two outputs.
- The inverters stand in one column on each side of the resistors, drivers at the bottom, each kind in its own n-well or p-tap ring. Gates and clock nets run on metal 2 tracks under the resistor array and are wired by net name, so a change of `DRIVER_INPUTS` moves the wiring with the schematic.
- The ports are labelled on metal in the top cell.

Magic's rule capm.11 treats the next unit of a column as unrelated metal 3 even on the same net, so the rows of the MIM array are 1.6 µm apart and joined by narrow metal 3 straps.

### Extraction

Sign-off's extraction (`signoff extract`) puts 52 fF of wiring on each output, counting the 7 fF between the two outputs twice because they move in opposite directions.

| Capacitance of `ppf_outp` | fF |
|---|---|
| to the opposite drive (C1 side) | 19.2 |
| to the in-phase drive (C2 side) | 12.5 |
| to `ppf_outn` | 7.1 |
| to `vss` | 5.7 |

About 26 fF of this comes with the generator's MIM cell itself, which extracts 1.05 fF from top to bottom plate and 0.28 fF to the substrate per unit. The rest is routing. `ppf_outn` reads the same within 0.03 fF. The wiring raises τ from 99.9 ns to 112.8 ns and lowers the step a little, because the capacitance to `vss` and to the other output does not carry it.

| Figure, tt, 25 °C | Closed form, drawn τ | Closed form, τ with wiring | Extracted netlist |
|---|---|---|---|
| Half range of the nodes (V) | 1.351 (-11.4 %) | 1.308 (-8.5 %) | 1.196 |
| Crossing phase | 90.36° (+9.4 %) | 100.27° (-1.4 %) | 98.84° |

The closed form with the drawn τ misses the extracted node range by more than the 10 % its test allows. That test stays in as a listed miss (`snipsize:miss:node_range_drawn_tau`). The sizing of the next step carries C_p, so that the drawn capacitance and the wiring together give the intended τ.

### Sign-off results

`make check` runs `signoff run signoff/ppf_frontend.toml`. DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes and extraction pass, and the `inphase_drive` fault is caught by the `zc_phase` row. On the extracted netlist the `phase` bench gives:

| Corner | -40 °C | 25 °C | 125 °C | Nodes, lowest to highest |
|---|---|---|---|---|
| tt, 3.3 V | 96.57° | 98.84° | 103.84° | 0.42 to 2.85 V |
| ss, 3.0 V, high R and C | 118.22° | 120.86° | 126.70° | 0.33 to 2.52 V |
| ff, 3.6 V, low R and C | 75.64° | 77.54° | 81.75° | 0.39 to 3.19 V |

The phase stays between 75.6° and 126.7°, inside the 20° to 160° of the row, and the nodes stay at least 0.33 V inside the rails. The whole sign-off run took 1.5 core-minutes of its 40 in `.ci/run` on a fresh clone on 2026-12-20.
