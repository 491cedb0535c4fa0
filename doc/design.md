# ppf_core design

`ppf_core` holds the poly-phase filter (PPF) of the temperature sensor, the two drivers that toggle it and the comparator that decides at each zero crossing. The filter turns the temperature coefficient of the `res_high_po` resistors into the phase of the zero crossings of a differential RC network, following Section 2.2.2.3 of Compact Resistor-Based Temperature Sensors for On-Chip Thermal Monitoring.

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

The same steady state gives the start point of every phase bench: the node at the end of the low half period sits A(1-3x)/(2(1+x)) below VDD/2 on `ppf_outp` and as far above it on `ppf_outn`.

### Crossing phase

After the toggle the difference of the two nodes passes through zero at t_zc = τ ln(4/(1 + x)). The phase is always measured from the 50 % point of `clk_drive` at the port, so the delay of the clock phases and the drivers is part of it, as it is for a readout that only sees the port.

## The derivation

`snipsize theory` codes Section 2.2.2.3 of the dissertation in sympy (`src/snipsize/theory.py`) and prints the tables below. Our copy of the dissertation lost the equation bodies, so the equations were derived again from its text. For a plain half of drive amplitude A, time constant τ and drive frequency f, with x = exp(-1/(2 f τ)):

| Quantity | Expression | Dissertation |
|---|---|---|
| charge left when the drive toggles | ΔV = 2 A x/(1 + x) | (2.16), (2.17) |
| crossing delay after the toggle | t_zc = τ ln(4/(1 + x)) | (2.18), (2.19) |
| crossing phase | φ = 360° f t_zc | (2.14) |
| slope at the crossing | A/(2τ) single-ended, A/τ differential | (2.12) |
| phase sensitivity | dφ/dT = α τ ∂φ/∂τ | (2.20) |
| node noise | 2kT/C differential | (2.13) |
| charge per half period, one half | Q = 2 C (A - ΔV) | (2.21) |
| average current, both halves | I = 4 Q f | (2.22) |
| crossings in one conversion | N = 2 f t_conv | (2.15) |
| temperature noise | 360° f (σ_v/slope)/√N over dφ/dT | (2.15) |
| FoM | VDD I t_conv σ_T² | (2.23) |

The FoM depends only on T, α and f/f_c, and it falls towards its lower bound as f/f_c goes to zero. Which slope the node noise is divided by decides a factor of four.

| Noise referred as | Lower bound of the FoM at 300 K and 0.3 %/K |
|---|---|
| 2kT/C at the single-ended slope A/(2τ) | 7.66 fJK², the published 7.7 fJK² |
| 2kT/C at the differential slope A/τ | 1.92 fJK² |

In closed form the bound is 32 kT/(α ln 4)² for the first reading and a quarter of that for the second (`test_fom_lower_bound_by_hand`). The second reading is what the comparator sees. Both are carried through the noise tables, and the noise bench of step 4 decides between them. With the measured α of 0.050 %/K at 25 °C the same filter has a bound of 280 fJK² (single-ended) or 70 fJK² (differential).

### The split filter with a node load

The tool then derives the same figures for the split filter. The resistive target is k_r VDD/2 about VDD/2 with k_r = (R2 - R1)/(R2 + R1), and the capacitive step is β k_c VDD with k_c = (C1 - C2)/(C1 + C2). A fixed node capacitance C_p to ground (wiring, the comparator's input, the deselected mux) stretches τ to τ′ = R_th (C_tot + C_p) and scales the step by β = C_tot/(C_tot + C_p). Capacitance from a node to the drives adds to C1 and C2 instead, which is why k_c is kept apart from k_r. With x′ = exp(-1/(2 f τ′)) and u the node's distance from VDD/2 at the end of a half period,

    u      = (k_r VDD/2 (1 - x′) - β k_c VDD x′)/(1 + x′)
    t_zc   = τ′ ln(2 (1 + β k_c/k_r)/(1 + x′))
    excursion from VDD/2 = u + β k_c VDD
    I      = 2 VDD/(R1 + R2) + 2 f [k_r (C_tot + C_p)(2u + β k_c VDD) + C_tot (VDD + 2 k_c u)]

The current has three parts. The static current flows through R1 and R2 from one drive to the other. The dynamic part through the resistors is that of a plain PPF of amplitude k VDD. The last term is the charge the rising drive puts on C1 and C2 at each edge, which a plain PPF does not have. At the plan's operating point the whole comes to 12.16 µA, the same as a hand sum (`test_supply_current_by_hand`), and the plan's noise figures of review finding R10 come out again (`test_filter_noise_of_review_finding_r10`). The slope at the crossing is k_r VDD/τ′ differential, whatever β is.

## Kit figures

`snipsize kit` measures every figure the sizing uses from the models that sign-off simulates (`libs.tech/combined`) and writes them to `design/kit.toml`. The figures below are from `make kit` on 2026-12-20. The resistor is swept from -40 to 125 °C in 5 °C steps in one ngspice session, with `option temp` set again after every `reset` (review finding R6) and the temperature read back from the simulator at each point. Two lengths (20 and 100 µm) split each temperature's resistance into a fixed part and a part per micron.

| `res_high_po`, w = 0.35 µm, 50 µm | -40 °C | 25 °C | 125 °C |
|---|---|---|---|
| R(T)/R(25 °C) | 0.97286 | 1 | 1.06165 |
| α = (dR/dT)/R | 0.0349 %/K | 0.0496 %/K | 0.0694 %/K |

TC1 is 4.960e-4/K and TC2 is 1.206e-6/K² at 25 °C. They match a hand calculation from the model's body tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 °C and its heads of 717.6 Ω, which carry no coefficient, to six digits (`test_tc1_by_hand`). The heads, found as the part of the fixed resistance that does not move with temperature, are 1.4 % of a 51.6 kΩ segment. At 25 °C the res corners give 1.138 (high) and 0.853 (low) times nominal.

`cap_mim_m3_1` is 2.0 fF/µm² over (w + 0.15 µm)(l + 0.15 µm) at tt, 1.183 times that at the high cap corner and 0.837 times at the low one for a 3 µm square, with no change at -40 or 125 °C. The cap spread is wider than the ±11.5 % the plan assumed. A 4/8 µm transmission gate peaks at 2.14 kΩ near 2.15 V (ss, 125 °C, 3.3 V) and at 2.66 kΩ near 1.88 V at 3.0 V, and leaks 0.46 nA from 1.65 V at 125 °C. These are for the mux of step 6.

Asked for `res_xhigh_po`, the tool measures R(T)/R(25 °C) within 0.00011 of 1 over the whole range and stops with a message that the sensor would have no temperature sensitivity under the sign-off models (`test_xhigh_po_has_no_sensitivity`).

## Starting point

`snipsize solve` takes the lambdified expressions and SciPy's root finder and writes `design/sizes.toml`. It works over tt, ss (high R and C) and ff (low R and C) at -40, 25 and 125 °C, with the measured resistor curve, and settles these together:

- R_th so that the filter's current is at most 13 µA at 3.3 V at every corner (`sizing.filter_current_max_ua`). That leaves room in the 35 µA budget for the drivers, the comparator and the wiring.
- C_tot so that the node load that does not carry the step is 10 % of it (`sizing.parasitic_ratio_max`).
- f so that the middle of the phase span over corners and temperature sits at 90°, the centre of the 20° to 160° row.
- k as the largest split of 20 units that keeps the nodes 0.2 V inside the rails at 3.0 and 3.6 V at every corner.

The node load is an estimate until the blocks exist. The wiring is taken from the extraction of the step 1 layout: 19.9 fF to ground (5.7 fF to `vss` and twice the 7.1 fF to the other output), 19.2 fF to the opposite drive and 12.5 fF to the in-phase drive. The mux (3.7 fF) and the comparator's input (15 fF) are planned figures that steps 3 and 6 replace. The node range is checked without the planned loads, because a lighter node swings wider. A test holds the wiring estimate within 10 % of the present extraction (`test_wiring_the_sizes_carry_against_the_extraction`), which read 19.93, 18.77 and 12.21 fF before the comparator was drawn and 23.38, 18.77 and 12.23 fF with it, so the ground part is a listed miss (`snipsize:miss:wiring_ground_with_comparator`).

| Quantity | Solved | Note |
|---|---|---|
| f_drive | 1.794 MHz | f/f_c = 1.024 on the drawn τ |
| k | 0.3 | 7 and 13 of 20 units; 0.4 would leave less than 0.2 V |
| R_th | 234.8 kΩ | segments of 51.61 kΩ (`res_high_po_0p35`, l = 50.96 µm) |
| C_tot | 386.9 fF | units of 19.34 fF (`cap_mim_m3_1`, 2.96 µm square) |
| phase span with all loads | 64.3° to 115.7° | |
| filter current, worst | 13.00 µA | ff, -40 °C |
| least node headroom | 0.258 V | ff, -40 °C, 3.0 V |

A filter current of 15 µA was tried first. It gave 44 µm segments and drivers of three and five fingers, and the inverter columns no longer fitted beside the shorter resistor array, so the target was lowered to 13 µA.

### Tables of the sized filter

From `snipsize theory` on these sizes, at 3.3 V with the loads still to come. Jitter and noise are given as differential / single-ended reading, with one decision at each crossing.

| Corner | T (°C) | τ′ (ns) | φ (°) | α (%/K) | dφ/dT (°/K) | Slope (mV/ns) | Jitter (ps) | Noise, 1 ms (mK) | Filter current (µA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 104.5 | 85.36 | 0.0349 | 0.0257 | 9.48 | 12.5 / 25.0 | 6.6 / 13.2 | 12.66 |
| tt | 25 | 107.4 | 87.40 | 0.0496 | 0.0372 | 9.22 | 14.6 / 29.1 | 5.3 / 10.6 | 12.47 |
| tt | 125 | 114.0 | 91.97 | 0.0694 | 0.0539 | 8.69 | 17.9 / 35.7 | 4.5 / 9.0 | 12.06 |
| ss | -40 | 137.3 | 107.88 | 0.0349 | 0.0303 | 7.21 | 15.3 / 30.6 | 6.8 / 13.6 | 12.68 |
| ss | 25 | 141.2 | 110.30 | 0.0496 | 0.0438 | 7.01 | 17.8 / 35.6 | 5.5 / 11.0 | 12.50 |
| ss | 125 | 149.9 | 115.68 | 0.0694 | 0.0635 | 6.61 | 21.8 / 43.7 | 4.6 / 9.3 | 12.12 |
| ff | -40 | 76.8 | 64.34 | 0.0349 | 0.0208 | 12.89 | 9.9 / 19.8 | 6.4 / 12.9 | 13.00 |
| ff | 25 | 78.9 | 65.99 | 0.0496 | 0.0302 | 12.54 | 11.5 / 23.0 | 5.2 / 10.3 | 12.78 |
| ff | 125 | 83.8 | 69.72 | 0.0694 | 0.0441 | 11.81 | 14.1 / 28.3 | 4.3 / 8.7 | 12.33 |

The filter alone stays far below the 100 mK noise row in either reading. The comparator's noise, the larger part, is added by the noise bench (Noise of one conversion, below), whose transient decides for the differential reading.

### Budgets at each temperature

Every budget in °C is converted with the sensitivity where it applies (review finding R7). The trim row allows ±2 °C and the mux row 0.1 °C.

| Corner | T (°C) | dφ/dT (°/K) | Trim ±2 °C (°) | Trim (ps) | Mux 0.1 °C (°) | Mux (ps) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.0257 | 0.0514 | 79.6 | 0.00257 | 3.98 |
| tt | 25 | 0.0372 | 0.0743 | 115.1 | 0.00372 | 5.75 |
| tt | 125 | 0.0539 | 0.1078 | 166.9 | 0.00539 | 8.35 |
| ss | -40 | 0.0303 | 0.0607 | 93.9 | 0.00303 | 4.70 |
| ss | 25 | 0.0438 | 0.0877 | 135.7 | 0.00438 | 6.79 |
| ss | 125 | 0.0635 | 0.1270 | 196.6 | 0.00635 | 9.83 |
| ff | -40 | 0.0208 | 0.0416 | 64.5 | 0.00208 | 3.22 |
| ff | 25 | 0.0302 | 0.0604 | 93.5 | 0.00302 | 4.68 |
| ff | 125 | 0.0441 | 0.0882 | 136.5 | 0.00441 | 6.83 |

The cold end of ff sets the trim budget at 64.5 ps. The mux row is judged at 125 °C, where it allows 6.8 ps at ff and 8.4 ps at tt.

### Predictions held against ngspice

`tests/test_predictions.py` runs the phase bench on the schematic of `ppf_core` at tt, with the comparator taken out because the derivation does not model it, and compares each figure with the derivation at the drawn sizes. The table gives the figures of its runs on 2026-12-20. The tolerances catch a factor of two and a crossing taken from the wrong edge, and each has a case just past it.

| Figure | Simulated | Predicted | Error | Tolerance |
|---|---|---|---|---|
| phase at -40 °C | 77.84° | 76.75° | +1.4 % | 2.5 % |
| phase at 25 °C | 79.80° | 78.68° | +1.4 % | 2.5 % |
| phase at 125 °C | 84.18° | 82.99° | +1.4 % | 2.5 % |
| dφ/dT at 25 °C (15 and 35 °C transients) | 0.0356 °/K | 0.0351 °/K | +1.6 % | 5 % |
| supply current at 25 °C | 13.78 µA | 12.06 + 1.77 µA | -0.4 % | 3 % |
| half range of the nodes at -40, 25, 125 °C | 1.370, 1.360, 1.339 V | 1.404, 1.397, 1.381 V | -2.4 to -3.0 % | 5 % |

The phase runs 1.4 % late because the derivation leaves out the delay from `clk_drive` to the drives (0.47 ns, 0.30°) and the resistors' own capacitance to the substrate, which the model puts at both ends of every segment. The supply current is predicted as the derivation's filter current plus the current of the drivers and clock phases alone, from a second run of `ppf_core` with the filter taken out. On the extracted core without the comparator, at tt and 25 °C, the phase is 86.67° against 85.64° predicted with the wiring the sizes carry, and the half range is 1.254 V against 1.299 V. With the drawn τ alone the node range missed by 10.3 %, more than the 10 % its test allows, so that test stays a listed miss (`snipsize:miss:node_range_drawn_tau`), and with the comparator drawn it misses by 13.8 %. With the comparator drawn, the extracted core reads 88.43° against 85.64° and a half range of 1.204 V against 1.299 V (our pytest run of 2026-12-20), because the predictions count its wiring but not its input gate. Those tests are a listed miss (`snipsize:miss:extracted_core_comparator_gate`) until they do.

## Operating point and units

| Quantity | Target | Drawn |
|---|---|---|
| R1, R2 per half | 361.3 kΩ, 671.0 kΩ | 7 and 13 segments of 51.61 kΩ (`res_high_po_0p35`, l = 50.96 µm) |
| C1, C2 per half | 0.251 pF, 0.135 pF | 13 and 7 units of 19.34 fF (`cap_mim_m3_1`, 2.96 × 2.96 µm) |
| τ at tt, 25 °C | 90.9 ns drawn, 103.0 ns with the wiring, 107.4 ns with all loads | |

Every segment of a resistor and every unit of a capacitor is the same device, so k is set by counts alone (7 and 13 of 20 units). The MIM model is area only, with the top plate on the filter node and the bottom plate (metal 3) on the drive.

## Drivers and clock phases

Each drive is a CMOS inverter of g5v0d10v5 devices with L = 0.5 µm. A small phase generator turns `clk_drive` into the two driver inputs: `clk_b` comes through one inverter and `clk_d` through two, and a cross-coupled pair between them makes them cross together.

| Inverter | Input | Output | nfet W (µm) | pfet W (µm) | Placed |
|---|---|---|---|---|---|
| `pre_b` | `clk_drive` | `clk_b` | 2.4 | 5.6 | beside `drv_p` |
| `pre_xb` | `clk_d` | `clk_b` | 1.5 | 3.5 | above `drv_p` |
| `pre_xd` | `clk_b` | `clk_d` | 1.5 | 3.5 | above `drv_p` |
| `pre_m` | `clk_drive` | `clk_m` | 1.9 | 4.4 | above `drv_n` |
| `pre_d` | `clk_m` | `clk_d` | 3.0 | 7.0 | beside `drv_n` |
| `drv_p` | `clk_b` | `drv_p` | 10.5 | 2 × 12 | bottom of the left column |
| `drv_n` | `clk_d` | `drv_n` | 10.5 | 2 × 12 | bottom of the right column |

The on-resistance of the drivers must stay below 0.2 % of R1 (723 Ω) at the slow corner, 3.0 V and 125 °C, where the nfet reads 310 Ω and the pfet 410 Ω (`test_driver_on_resistance_at_the_slow_hot_corner`). The skew between the two drives, not the on-resistance, sets their size.

### Skew between the drives

The two drives must switch at the same instant. Each node is tied to both drives through C1 and C2, so while one drive has moved and the other has not, the node sees the larger of the two steps alone and overshoots. Our first driver, with `drv_n` one small inverter behind `drv_p`, lagged by 0.3 ns at tt and drove `ppf_outn` to 3.76 V and `ppf_outp` to -0.10 V for a fraction of a nanosecond. The phase generator above replaced it.

Inputs that cross together are not enough, though. The drives are tied to each other through C1 and C2 of both halves in series, about 176 fF, and to ground only through their own junctions and the small node loads. While both move, their difference changes slowly, but their common mode follows any difference between the pfet current of the rising drive and the nfet current of the falling one within a few tens of picoseconds. The drive on the weaker device is held back and the other one is pulled ahead. The skew is therefore set by how strong the pfets are against the nfets, and that moves with corner and temperature. Against the nfet, the pfet is weakest at ss, 3.0 V and -40 °C and strongest at 125 °C at tt and ff. The rising drive is always the one on its pfet, so the skew changes sign from one edge of `clk_drive` to the other.

With the step 2 sizes (nfet 2 × 3.5 µm, pfet 3 × 5 µm, every phase inverter 2/5 µm) the falling drive led at ss and -40 °C by 206 ps at the rising edge and by 216 ps at the falling edge, while `clk_b` and `clk_d` crossed VDD/2 within 23 ps of each other. Doubling or tripling the phase inverters moved the skew by at most 13 ps. A wider driver pfet moved ss at -40 °C much faster than tt and ff at 125 °C, and no width brought all of them within ±100 ps. At 3 × 5.4 µm both ends were just over the limit, with ss at -40 °C at 104 ps and ff at 125 °C at 116 ps. Weakening the pfets of `pre_b` and `pre_d`, which slows the edges that turn on the driver nfets, widened the spread from 257 to 314 ps, because it moved ff at 125 °C further than ss at -40 °C.

Three changes bring the skew within ±100 ps:

- The drivers are stronger. The race lasts about as long as the drives take to swing, so the spread over corners shrinks faster than the drivers grow. The nfet went from 7 to 10.5 µm and the pfet from 15 to 24 µm. They are drawn in one and two fingers because every finger costs a gap in the column, and the columns now come within 0.36 µm of the top of the resistor array.
- The pfet to nfet ratio of the drivers is 2.29, which centres the skew between ss at -40 °C and tt and ff at 125 °C.
- `pre_b` is weaker than `pre_d`, so `clk_b` waits for the extra stage `pre_m` and the two phases cross together without leaning on the cross-coupled pair. With `pre_b` as large as `pre_d`, `drv_n` came 30 to 90 ps late at both edges. `pre_b` and `pre_d` stand beside their drivers, where a wide inverter costs no height. `pre_m` stays in the column of `pre_d` to keep `clk_m` short, and it is larger than the cross-coupled pair because on the extracted core its wiring otherwise made `drv_n` late by up to 66 ps.

The figures of these trials come from the driver study below, run on edited copies of the schematic and of the extracted core. Sizing alone is enough, so the phase generator keeps its structure. The skew is `drv_n` - `drv_p` at VDD/2. At the rising edge of `clk_drive` `drv_p` rises and `drv_n` falls, and at the falling edge the other way round.

| Corner | Temperature | Delay, rising / falling (ps) | Skew at the rising edge (ps) | Skew at the falling edge (ps) | Lowest node (V) | Highest node (V) | Nearest to VDD/2 after an edge (mV) |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V | -40 °C | 419 / 423 | +18.3 | -49.4 | 0.277 | 3.017 | 173 |
| tt, 3.3 V | 25 °C | 466 / 470 | +9.6 | -35.7 | 0.287 | 3.006 | 251 |
| tt, 3.3 V | 125 °C | 541 / 537 | +32.8 | -54.4 | 0.307 | 2.986 | 297 |
| ss, 3.0 V, high R and C | -40 °C | 524 / 542 | -61.3 | +41.9 | 0.327 | 2.668 | 150 |
| ss, 3.0 V, high R and C | 25 °C | 580 / 597 | -63.8 | +47.1 | 0.338 | 2.656 | 144 |
| ss, 3.0 V, high R and C | 125 °C | 670 / 673 | -15.5 | -3.1 | 0.362 | 2.633 | 180 |
| ff, 3.6 V, low R and C | -40 °C | 351 / 351 | +39.3 | -64.3 | 0.240 | 3.352 | 193 |
| ff, 3.6 V, low R and C | 25 °C | 388 / 388 | +35.3 | -58.5 | 0.247 | 3.345 | 280 |
| ff, 3.6 V, low R and C | 125 °C | 451 / 446 | +45.1 | -64.7 | 0.261 | 3.331 | 350 |

These come from `snipsize study driver_delay --corner ss --vdd 3.0 --temp -40 --res high --cap high` and its like at each point (`--res low --cap low` at ff, nominal at tt), on the schematic at the present sizes. The deck measures the second period with a 20 ps step, and a 5 ps step gave the same skews within 0.7 ps. The worst skew is 64.7 ps (ff, 125 °C, falling edge), 35 ps inside the limit, and `test_both_skews_within_the_limit_at_ss_and_cold` holds the point at ss and -40 °C. Every node stays at least 0.24 V inside the rails.

The last column is the least distance of either node from VDD/2 in the 3 ns after either edge. With the step 2 sizes the same study read 4 mV at ss and 25 °C, inside the ±10 mV band of a single-ended crossing (review finding V5), and now it reads at least 144 mV.

On the extracted core (`--netlist build/extracted/ppf_core.spice`, same points) the skew lies between -37.4 and +64.4 ps and the nearest approach to VDD/2 is 93 mV. The wiring and the MIM bottom plates make the delays about 60 % longer (745 / 755 ps at tt and 25 °C), and the skew leans positive (`drv_n` later at both edges) because the path to `clk_d` carries more wiring than `clk_b`.

The delay moves by 37 ps between 25 °C and -40 °C at ff on the schematic and by 58 ps on the extracted core. That is 0.024° and 0.038° of phase, or about 1.1 °C and 1.8 °C at the 0.0208 °/K sensitivity of that corner. The trim bench must carry this delay, because a one-point trim cannot remove it.

## Comparator

The comparator decides the sign of `ppf_outp - ppf_outn` once at each zero crossing. It is a double-tail dynamic comparator with a latch that its own first stage clocks, after Section 4.4 of the reference dissertation, drawn in g5v0d10v5 devices at 3.3 V (`src/snipsize/comparator.py`).

While `clk_cmp` is low the first-stage nodes `cmp_dp` and `cmp_dn` are precharged to VDD, which holds both latch outputs low through the reset nfets and keeps the latch supply pfets off. On the rising edge of `clk_cmp` (through a two-inverter buffer) the tail turns on, and the input pair discharges the two nodes at a rate set by its input. The node on the side of the higher input falls first, turns on the supply of its own output and releases that output's reset, so `cmp_outp` rises when `ppf_outp` is the higher input and `cmp_outn` rises otherwise. The cross-coupled latch then completes the decision. Once both first-stage nodes have fallen, no static current flows until the clock falls again.

| Device | Type | W/L (µm) |
|---|---|---|
| input pair (`ppf_outp`, `ppf_outn`) | nfet | 12/1 |
| tail | nfet | 4/0.5 |
| precharge of `cmp_dp`, `cmp_dn` | pfet | 1/0.5 |
| latch supply, gated by `cmp_dp`, `cmp_dn` | pfet | 4/0.5 |
| latch inverters | pfet, nfet | 2/0.5, 1/0.5 |
| output reset | nfet | 1/0.5 |
| clock buffer | two inverters | 1/2 and 2/4 (n/p) |

### Input pair

The inputs sit at VDD/2, so the pair must have headroom at the lowest supply. At ss, 3.0 V and -40 °C, with the tail taking 0.1 V, an nfet of 4/0.5 µm at 1.5 V has a threshold of 0.99 V and carries 160 µA, while a pfet of the same size with 1.5 V across its gate and source has a threshold of 1.13 V and carries 21 µA (an operating point of each device in the ss models). The nfet keeps 0.41 V of overdrive where the pfet keeps 0.27 V, so the input pair is n-type, the first-stage nodes are precharged high and the latch is built around pfets gated by them. The dissertation's comparator has the opposite polarity.

### Tail and sampling delay

The comparator's effective sampling instant lies after its clock edge, by the delay of the clock buffer and part of the time the first stage integrates. That delay adds to the measured phase, so its change with temperature must stay far below the trim budget (64.5 ps at ff and -40 °C). A long, weak tail (1/4 µm) integrated for about 2 ns with more gain, but its sampling delay ran from 1.44 ns at ff and -40 °C to 4.11 ns at ss and 125 °C and moved by about 1 ns over temperature at each corner. The short, wide tail of 4/0.5 µm integrates in about 0.2 ns, and in operation on the extracted core the delay moves by 116 to 157 ps from -40 to 125 °C, where the wiring of the clock buffer and of the first-stage nodes slows it (the `sampling` bench below). Because the calibration carries the delay measured at tt, only the difference between corners remains, which is 12 to 14 ps.

The larger input pair (12/1 µm) was chosen for offset. The kickback grows with the gate area of the pair, and a pair of 12/2 µm shifted the crossing by 0.42 to 0.63° against 0.09 to 0.13° for 12/1 µm.

### Noise

The first stage integrates the noise current of its input pair on the two first-stage nodes until the latch takes over, so its input-referred variance is S/(2T), where S is the pair's differential input noise density and T the time it integrates. The study `benches/studies/cmp_noise.sp` (`snipsize study cmp_noise`) takes S from a `.noise` run of the pair at the bias it has at the start of a decision, with the tail as an ideal current source at that bias, because the kit gives a fully-on tail switch negative thermal noise. It takes T from a transient of the comparator deciding 1 mV, from the internal clock edge until a first-stage node has fallen by 1 V, where the latch supply turns on.

| Corner | Temperature | S at 1 GHz (V²/Hz) | T, schematic / extracted (ps) | Input noise, schematic / extracted (mV rms) |
|---|---|---|---|---|
| tt, 3.3 V | 25 °C | 6.78e-17 | 145 / 239 | 0.48 / 0.38 |
| ss, 3.0 V | -40 °C | 5.14e-17 | 167 / 284 | 0.39 / 0.30 |
| ff, 3.6 V | 125 °C | 1.04e-16 | 144 / 227 | 0.60 / 0.48 |

These come from `snipsize study cmp_noise` at each point, on the schematic and with `--netlist build/extracted/ppf_core.spice`, on 2026-12-20. The plan allows 0.6 mV. The noise bench measures the same figure in its own run and adds it, over the slope, in quadrature to the filter's jitter.

By hand, 2 × 4kTγ/g_m with the long-channel γ = 2/3 and the simulated g_m of 0.678 mS gives 3.24e-17 V²/Hz at tt and 25 °C, half of what `.noise` reads, so the input noise is 1.44 times the hand value (0.48 against 0.34 mV). The kit's models use the holistic thermal noise model (`tnoimod = 1`), and the pair starts each decision with about 2.8 V across it, where that model adds noise for velocity saturation. The test that holds the two within 30 % (`test_comparator_noise_against_the_hand_calculation`) is a listed miss (`snipsize:miss:comparator_noise_hand`), and the noise figures above are the simulated ones.

### Clocking

The readout places one rising edge of `clk_cmp` at each crossing, two per drive period, and holds it high for 40 ns, twice the longest decision the row allows. The benches stand in for the readout with an ideal crossing detector. It raises `clk_cmp` as the difference of the two outputs passes zero, in either direction, so the edge sits at the crossing of the same netlist with the comparator clocked. Its edge lies 1 to 3 ps after the crossing that the phase post-processing finds (`cmp_edge_rise_ps` and `cmp_edge_fall_ps`), on the schematic and on the extracted core. The post-processing also counts the decisions that were not complete 20 ns after their edge (`cmp_late`).

### Decision and reset

The `decision` bench (`benches/decision.sp`) forces the two inputs to VDD/2 ± 0.5 mV and ± 0.05 mV, in both signs, clocks the comparator once for each, and times each decision from the clock edge until the winning output is above 90 % of VDD and the other below 10 %. It also times the reset, from the falling clock edge until both outputs are below 10 % of VDD and both first-stage nodes above 90 %. A decision that goes against the input is counted (`wrong_decisions`), and one that is not complete while the clock is high voids the run. The project's own rows hold the decision with 1 mV within 20 ns, the reset within 100 ns (the next crossing comes 239 ns after the clock falls) and no decision against the input, at every corner and at -40, 25 and 125 °C.

| Corner | Temperature | Decision with 1 mV (ns) | Decision with 0.1 mV (ns) | Reset (ns) |
|---|---|---|---|---|
| tt, 3.3 V | -40 °C | 0.97 / 1.84 | 1.11 / 2.27 | 0.72 / 1.20 |
| tt, 3.3 V | 25 °C | 1.13 / 2.15 | 1.26 / 2.74 | 0.84 / 1.38 |
| tt, 3.3 V | 125 °C | 1.34 / 2.57 | 1.55 / 3.46 | 1.00 / 1.66 |
| ss, 3.0 V | -40 °C | 1.19 / 2.22 | 1.32 / 2.75 | 0.86 / 1.43 |
| ss, 3.0 V | 25 °C | 1.33 / 2.61 | 1.58 / 3.23 | 0.99 / 1.64 |
| ss, 3.0 V | 125 °C | 1.59 / 3.11 | 1.85 / 3.91 | 1.16 / 1.96 |
| ff, 3.6 V | -40 °C | 0.82 / 1.56 | 0.95 / 2.08 | 0.65 / 1.03 |
| ff, 3.6 V | 25 °C | 0.98 / 1.79 | 1.10 / 2.47 | 0.73 / 1.19 |
| ff, 3.6 V | 125 °C | 1.17 / 2.19 | 1.36 / 3.40 | 0.86 / 1.38 |

Each cell gives the schematic, then the extracted core. The schematic figures come from `signoff sim signoff/ppf_frontend.toml decision --schematic`, and the extracted ones from our `signoff run signoff/ppf_frontend.toml` of 2026-12-20 on the present layout, where no decision went against its input. The wiring of the first-stage nodes and of the clock buffer (about 7 fF on each of `cmp_dp` and `cmp_dn`) makes every decision about 1 ns slower after extraction, still far inside the 20 ns of the row. A tenfold smaller input adds only 0.1 to 1.2 ns, because the latch regenerates in a small part of the decision.

### Offset

The `offset` bench (`benches/offset.sp`) forces the inputs about VDD/2 and bisects the differential input in one ngspice session, 16 decisions over ±100 mV, to where the decision flips. A result at the edge of the window would show that the offset lies outside it. Over 40 mismatch samples at tt on the schematic the offset lies between -10.5 and 9.9 mV with σ = 4.07 mV, which is 12.45 mV at 3σ about the mean against the 10 mV of the stretch row (`signoff sim signoff/ppf_frontend.toml offset --schematic --samples 40`, 2026-12-20). The pair sets nearly all of the offset. A fixed 5 mV shift on the gate of one input device moves the extracted offset by the same 5 mV, while the same shift on a latch device moves it by 0.09 to 0.15 of that. With the long tail, 8/1 and 8/2 µm gave 4.0 and 2.8 mV at 1σ. With the short tail the pair starts each decision at a large overdrive, where its current-factor mismatch adds to its threshold mismatch, which we take to be why 12/1 µm reads more than the long-tail runs would suggest. A pair of 16/1 µm gave 10.9 mV at 3σ on the schematic and still missed, and a larger pair adds load and kickback on the filter. The stretch row stays on the pending list. The offset shifts the rising and falling crossings in opposite directions, so it cancels in their average to first order (Section 4.4.1 of the reference dissertation).

### Sampling delay and kickback

The readout locks its edge where a decision is equally likely either way, so what the trim and supply benches need is where that edge lies against the crossing the phase bench measures. The `sampling` bench (`benches/sampling.sp`, written by `snipsize netlist`) finds it as the comparator is used. One copy of `ppf_core` runs for two drive periods from the analytic steady state, first clocked at every crossing by the readout stand-in, as in the phase bench. That run gives the crossings of the last period and the slope. Then two pulse trains take over the clock, one edge per period at each crossing direction, each edge at one offset from the crossing of the first run. Every edge rises in 200 ps from 10 to 90 %, the readout's edge, and stays high for 40 ns. The offset is bisected separately at the rising and at the falling crossing, 11 runs over -1.6 to +0.1 ns (0.83 ps), to where the decision of the last period flips. Each run starts from the analytic steady state, whose first crossings come about 4 ns later than those a period on, so the edges of the first period fall well before their crossings, and the judged decisions follow those. The bench prints

- `sampling_delay_ps`, the crossing of the phase bench minus the edge at the flip, the mean of `sampling_rise_ps` and `sampling_fall_ps`. The readout's edge lies this far before the crossing that `zc_phase` reports, so this is the figure the trim and supply benches compose.
- `sampling_own_ps`, the same edge against the crossing of the run that decides at the flip.
- `slope_mv_per_ns`, the differential slope at the rising crossing, over ±1 ns.

The post-processing refuses a run at another temperature and a search that ended within two steps of the edge of its window.

| Corner | Temperature | Slope (mV/ns) | Sampling delay, rising / falling (ps) | Sampling delay (ps) | Against its own crossing (ps) | Kickback (°) |
|---|---|---|---|---|---|---|
| tt, 3.3 V | -40 °C | 8.87 | 595.2 / 581.1 | 588.1 | 404.1 | 0.128 |
| tt, 3.3 V | 25 °C | 8.83 | 656.6 / 644.2 | 650.4 | 453.9 | 0.120 |
| tt, 3.3 V | 125 °C | 8.20 | 728.0 / 709.7 | 718.9 | 539.4 | 0.112 |
| ss, 3.0 V | -40 °C | 6.53 | 734.6 / 718.0 | 726.3 | 528.2 | 0.118 |
| ss, 3.0 V | 25 °C | 6.08 | 810.2 / 791.1 | 800.6 | 582.1 | 0.111 |
| ss, 3.0 V | 125 °C | 5.94 | 889.9 / 876.6 | 883.2 | 674.8 | 0.103 |
| ff, 3.6 V | -40 °C | 12.52 | 484.8 / 474.8 | 479.8 | 337.2 | 0.125 |
| ff, 3.6 V | 25 °C | 12.24 | 538.8 / 528.8 | 533.8 | 380.0 | 0.117 |
| ff, 3.6 V | 125 °C | 11.75 | 601.0 / 591.0 | 596.0 | 456.4 | 0.109 |
| tt, 3.0 V | 25 °C | 7.88 | 723.9 / 708.9 | 716.4 | 530.4 | 0.129 |
| tt, 3.6 V | 25 °C | 9.48 | 610.1 / 593.5 | 601.8 | 408.9 | 0.113 |

These come from `signoff sim signoff/ppf_frontend.toml sampling --at temp=-40,25,125`, `--corner tt --at vdd=3.0,3.6` and the same for the `kickback` bench, on the extracted core of the present layout on 2026-12-20. No row uses either bench, so `signoff run` leaves them out.

The `kickback` bench (`benches/kickback.sp`) runs a copy clocked at every crossing beside one held in reset, for two drive periods in one transient, and prints `kickback_deg`, the crossing phase of the clocked copy minus that of the held one, averaged over both crossings of the last period. This is what the clocked comparator does to the crossing the phase bench measures. Most of it is left by the decision half a period earlier. While the clock is high both input devices conduct with their drains at ground, so their gates load the filter nodes, and the difference they leave decays with a time constant of about 50 ns. At the next crossing it is still 1.6 mV on the extracted core and 1.9 mV on the schematic, against the sense of the crossing (`snipsize study sampling_kick`).

#### Why the delay in operation is longer than from rest

The earlier form of the bench timed one decision from the operating point on a forced ramp of the same slope and read 479.0 ps at tt and 25 °C on the extracted core with the same 200 ps edge. In operation the edge must lie 171 ps earlier. About 23 ps of that comes from the comparator's own history and the rest from the filter it samples.

- **The tail remembers the last decision.** After a decision the tail node sits at ground, and while the clock is low the input pair recharges it only by its subthreshold current, so it approaches its resting level roughly logarithmically and never quite reaches it. A decision that follows another starts with a lower tail, the pair turns on sooner and the sampling delay is shorter. The study `benches/studies/sampling_history.sp` (`snipsize study sampling_history`) repeats decisions on a forced ramp at several spacings and bisects the fifth one. At tt and 25 °C (2026-12-20), schematic and extracted core:

  | Decisions before, spacing | Tail at the edge, schematic / extracted (V) | Sampling delay, schematic / extracted (ps) |
  |---|---|---|
  | none, from rest | 1.165 / 1.155 | 265.1 / 478.0 |
  | 4, 50 ns | 0.766 / 0.763 | 239.7 / 436.0 |
  | 4, 100 ns | 0.842 / 0.830 | 246.6 / 447.8 |
  | 4, 278.7 ns (half a drive period) | 0.901 / 0.887 | 251.5 / 454.6 |
  | 4, 500 ns | 0.930 / 0.914 | 254.4 / 457.5 |
  | 4, 1 µs | 0.962 / 0.945 | 256.3 / 461.4 |

- **The decision kicks its own input.** When the tail turns on, the gates of the pair pull both filter nodes down by about 60 mV. The two outputs present different impedances to that pull at a crossing, so part of it appears as a difference of about 1.5 mV within 0.4 ns of the edge, in the sense of the crossing at both crossing directions. The comparator decides on the input with this added, so it sees the crossing about 170 ps early, and the edge at the flip lies that much earlier. A forced ramp has no source impedance and shows none of it. The same kick makes the crossing of the deciding run come early too, which is why the delay against a run's own crossing reads 196 ps less at tt and 25 °C. The study `benches/studies/sampling_kick.sp` (`snipsize study sampling_kick`) places the edges 600 ps before the crossings beside a copy held in reset and prints the difference between the two copies about each edge. On the extracted core at tt and 25 °C it moves from -1.61 mV before the rising edge to -0.11 mV 0.4 ns after it, and from 1.64 to 0.16 mV at the falling crossing, while the common mode falls by 58 mV. On the schematic the kick is 1.65 mV at both crossings (runs of 2026-12-20).

The review's decks found the delay 25 to 60 ps shorter with decisions 50 ns apart than from rest, on the extracted core. The tail explains it. On the extracted core the study reads 42.0 ps less at 50 ns and 23.4 ps less at the real spacing of half a drive period, and that part is in what the bench measures. The figure that matters is the one in operation.

#### Edge rate

The buffer of `clk_cmp` switches when its input passes its threshold, so a slower edge delays the sampling instant by part of its rise time. At tt and 25 °C on the extracted core (`--corner tt --at tclk=100p,200p,400p`, 2026-12-20):

| Edge, 10 to 90 % (ps) | From rest (ps) | In operation (ps) | Against its own crossing (ps) |
|---|---|---|---|
| 100 | 459.5 | 630.2 | 434.5 |
| 200 | 479.0 | 648.9 | 455.5 |
| 400 | 516.8 | 688.2 | 491.5 |

These runs used a first form of the bench that also searched the decision from rest and ran three periods, so the judged decision followed two periods of others. At 200 ps it read 648.9 ps against 650.4 ps from the present bench. The delay moves by about 0.19 ps for each picosecond of edge, so the readout's edge generator must hold its rise time. A drift of 50 ps moves the delay by 10 ps, a sixth of the trim budget, and the datasheet states the dependence.

#### A second method

The study `benches/studies/sampling_steps.sp` (`snipsize study sampling_steps`) measures the same delay without a search. After the same first run it clocks one long transient with trains whose period is longer than the drive's by one step, so each edge lands one step later against its crossing than the one before, and every decision follows the others. A coarse run of 50 ps steps over the bench's window finds the flip, and two fine runs of 5 ps steps cross it, one stepping later and one earlier. Each edge follows decisions at nearby offsets, so each fine run reads the delay a little off in its own direction, and their mean cancels that. `snipsize.sampling.stepped` reads the decisions and refuses a run that is not monotonic, that never flips or whose decisions are incomplete.

At tt and 25 °C the study reads 472.5 ps on the schematic against 465.3 ps from the bench, and `test_bench_agrees_with_stepped_edges_on_the_schematic` holds the two within 10 ps, at each crossing direction and against the run's own crossing. On the extracted core it reads 667.5 ps against 650.4 ps. The falling crossings agree (645.0 and 644.2 ps), but the rising ones read 690.0 and 656.6 ps, so the same test on the extracted core is a listed miss (`snipsize:miss:sampling_methods_extracted`). The rising decision depends on the decisions before it. The study `benches/studies/sampling_hold.sp` holds both trains at one offset for eight periods and prints every decision. With `--set HOLD_OFFSET=-672e-12` on the extracted core the rising decision is early in the second period, the one the bench judges, and late from the third period on. In the second period its own crossing comes 493 ps after the edge, and from the third on 452 ± 2 ps after it. The bench itself decided early at -670.3 ps with both edges there. Judging the third period instead (`SAMPLING_PERIODS = 3` in `snipsize.netlist`) moved the bench by less than 3.4 ps (657.4 and 640.8 ps). There the falling edge sat at its own flip, not beside the rising one as in the hold study. Which part of the history sets the rising decision is not found yet. A readout in lock dithers each edge about its own flip, which is what the bench does, so its figure stands, and the comparator-in-the-loop check of step 7 must show how far the lock moves with the history. The two fine runs of the study differ by 0 ps on the schematic and 5 ps on the extracted core.

#### Temperature and supply

From -40 to 125 °C the delay in operation moves by 131 ps at tt, 157 ps at ss and 116 ps at ff, and from 25 °C to -40 °C by 62, 74 and 54 ps. The calibration takes it from tt, so what is left is the difference between corners, about 12 ps from 25 °C to -40 °C and 14 ps from 25 °C to 125 °C. Against the 64.5 ps of the trim budget at ff and -40 °C that is small but not negligible, and the trim bench of step 7 carries it. The kickback moves by 0.016° from -40 to 125 °C at tt and by 0.015 and 0.016° at ss and ff.

The delay falls by 115 ps from 3.0 to 3.6 V at tt, which alone would be 0.074°, about 2.1 K or 3.4 °C/V at 0.0358 °/K. The drive delay from `clk_drive` also falls with the supply and enters the phase with the other sign, so the supply bench must measure both before the `supply_sensitivity` row can be judged.

### Current

The `current` bench runs the phase deck at 3.3 V and prints `idd_avg_ua`, the supply current averaged over the last whole drive period with the comparator clocked at each crossing. The study `benches/studies/free_clock.sp` (`snipsize study free_clock`) runs three copies of `ppf_core` side by side, clocked at each crossing, clocked freely at 16 f_drive and held in reset.

| Corner, 25 °C | Held in reset (µA) | Clocked at each crossing (µA) | Clocked at 16 f_drive (µA) | Charge per decision, at the crossing and free (fC) |
|---|---|---|---|---|
| tt, 3.3 V | 13.78 | 15.32 | 22.79 | 429, 314 |
| ss, 3.0 V, high R and C | 12.72 | 13.91 | 20.47 | 333, 270 |
| ff, 3.6 V, low R and C | 15.17 | 17.14 | 25.63 | 549, 365 |

These come from `snipsize study free_clock --corner tt` (and `--corner ss --vdd 3.0 --res high --cap high`, `--corner ff --vdd 3.6 --res low --cap low`) on the schematic on 2026-12-20. Clocking at each crossing adds 1.2 to 2.0 µA, and a free clock at 16 f_drive adds 7.8 to 10.5 µA, which a readout that clocks the comparator freely would pay. On the extracted core the `current` bench reads 18.8 to 19.2 µA at 3.3 V over every corner and temperature, so the `supply_current` row (at most 50 µA, 35 µA in the plan's budget) holds with room for the mux and buffer.

The charge of one decision, from each clocked copy against the one held in reset, is 1.2 to 1.5 times larger at the crossing than with the free clock. A decision at the crossing starts from an input near zero, so both sides of the latch conduct for longer. `test_charge_per_decision_of_two_clockings` holds this ratio between 1 and 1.6 at tt, which a count of decisions off by two in either clocking would leave.

## Phase bench

The `phase` bench (`benches/phase.sp`, written by `snipsize netlist`) starts both nodes at the analytic steady state, runs two drive periods with the maximum step pinned at 50 ps and reltol at 1e-4, and clocks the comparator at every crossing through the readout stand-in. It writes the clock, the difference of the nodes, the simulator's temperature, both nodes, the supply current, `clk_cmp` and both comparator outputs. Its post-processing (`benches/phase.py`) then:

1. takes the rising `clk_drive` edge of the last whole period and the falling edge that follows it, each at VDD/2,
2. finds, within half a period of each edge, the zero crossing of the difference that passes from beyond -10 mV to beyond +10 mV (the other way for the falling edge),
3. prints each crossing's phase and their average as `zc_phase_deg`, or 180° when either half period has no such crossing, because a readout would see none there,
4. prints `temp_c`, the temperature read from the simulator, and refuses the run (no figure, non-zero exit) when it lies more than 0.01 °C from the intended one.

It also prints the lowest and highest node voltage, the average supply current of the core over the last period (`idd_core_ua`), where the comparator's clock edge fell against each crossing, and the count of late decisions. The `current` bench runs the same deck at 3.3 V, and its post-processing (`benches/current.py`) prints the same average as `idd_avg_ua` for the `supply_current` row.

### Results on the schematic

| Corner | -40 °C | 25 °C | 125 °C | Nodes, lowest to highest | Core current (µA) |
|---|---|---|---|---|---|
| tt, 3.3 V | 77.84° | 79.80° | 84.18° | 0.28 to 3.02 V | 13.4 to 13.9 |
| ss, 3.0 V, high R and C | 98.02° | 100.34° | 105.49° | 0.33 to 2.67 V | 12.4 to 12.9 |
| ff, 3.6 V, low R and C | 58.74° | 60.32° | 63.85° | 0.24 to 3.35 V | 14.8 to 15.4 |

These come from `signoff sim signoff/ppf_frontend.toml phase --schematic`, which runs `benches/phase.sp` on `cells/ppf_core.spice`. The phase stays between 58.7° and 105.5°, inside the 20° to 160° of the `zc_phase` row. The span is centred lower than the solver's 90° because the solver counts the wiring, the comparator and the mux, which the schematic does not have. At the step 1 sizes the same deck, with its step and maximum step set to 10, 20, 50 and 100 ps in turn, read 91.6118°, 91.6117°, 91.6115° and 91.6121° at tt and 25 °C, so the pinned 50 ps step costs less than 0.001°.

## Noise of one conversion

The readout times each crossing with one comparator decision, so a crossing's timing noise σ_t has two parts. The filter's resistors put kT/C noise on each node, and the difference of the nodes crosses zero early or late by that noise over the differential slope. The comparator adds its own input noise, which counts the same way. A decision taken at the crossing carries 2/π of the information of an exact timing, so over N = 2 f_drive t_conv crossings one conversion reads the phase with an rms error of sqrt(π/2) σ_t/√N. Dividing by the sensitivity gives the `temperature_noise` row (at most 100 mK in 1 ms).

### Transient noise sources

ngspice adds no device noise in a transient, so the `noise` bench puts a Norton current source (`trrandom`, gaussian) across each resistor string of each half, R1 and R2 on `ppf_outp` and on `ppf_outn`. A string of series segments with independent noise is one resistor of the string's total value, so one source from end to end carries its noise. Each source holds a draw for 10 ns, which makes it white with a one-sided density of 2σ²·10 ns up to well past the nodes' 1.8 MHz corner (to 0.1 %). The density comes from a `.noise` run of the kit's strings as drawn, each with VDD/2 across it as at a crossing, once from VDD and once to ground, so that a string's whole noise current flows through a source at its end (`benches/noise_sizing.sp`). The same run measures the comparator's input noise as the `cmp_noise` study does. `trrandom` is used because it repeats from run to run with the fixed seed.

| Point | String | R at VDD/2 across | `.noise` (A²/Hz) | 4kT/R (A²/Hz) | Source rms | Source density (A²/Hz) |
|---|---|---|---|---|---|---|
| tt, 25 °C | R1 | 361.30 kΩ | 4.557e-26 | 4.557e-26 | 1.51 nA | 4.557e-26 |
| tt, 25 °C | R2 | 670.98 kΩ | 2.454e-26 | 2.454e-26 | 1.108 nA | 2.454e-26 |
| ss, -40 °C | R1 | 387.09 kΩ | 3.326e-26 | 3.326e-26 | 1.29 nA | 3.326e-26 |
| ss, -40 °C | R2 | 718.89 kΩ | 1.791e-26 | 1.791e-26 | 0.946 nA | 1.791e-26 |

These come from `snipsize noise` (tt, 3.3 V) and `snipsize noise --corner ss --vdd 3.0 --temp -40 --res high --cap high`, both on 2026-12-20. The kit's high-resistance poly reads pure thermal noise, and the same resistance on either side of VDD/2.

The drivers' channel noise is left out of the transient. At the crossing each drive sits on a fully-on driver whose noise reaches both nodes through C1 and C2 over a bandwidth of gigahertz. Most of it is common to the two nodes, and only the split k of it reaches the difference. In a `.noise` run of the schematic core with `clk_drive` held low (tt, 25 °C, 1 kHz to 100 GHz, a one-off deck on 2026-12-20, not kept as a study) the on pfets of the high drive gave 28.6 µV rms of the 139 µV across the outputs, 4 % of the variance. The on nfet of the low drive reads NaN (the kit's negative thermal noise of a fully-on `nfet_g5v0d10v5`), so with the same again for it the drivers would add about 8 % to the filter's variance. That is about 4 % on the filter's part of σ_t and under 1 % on σ_t.

### Static check

With the drives held by sources, the variance of each filter node from `.noise`, from a 150 µs transient with the sources (read after 2 µs), and kT/C_tot by hand with the drawn 386.9 fF must agree. Each pair has its own tolerance on the variance, which a factor of two breaks: 20 % between `.noise` and the transient, whose variance holds about 600 independent samples and so scatters about 6 %, and 25 % between the hand figure and each simulation, which count the comparator's input and the strings' own capacitance as well.

| Point | Node | `.noise` | Transient | kT/C_tot |
|---|---|---|---|---|
| schematic, tt, 25 °C | `ppf_outp` | 101.1 µV | 95.8 µV | 103.2 µV |
| schematic, tt, 25 °C | `ppf_outn` | 101.2 µV | 98.4 µV | 103.2 µV |
| extracted, ss, -40 °C | `ppf_outp` | 78.4 µV | 73.4 µV | 91.2 µV |
| extracted, ss, -40 °C | `ppf_outn` | 78.4 µV | 76.1 µV | 91.2 µV |

These come from `snipsize noise --static` on the schematic and on the extracted core at ss, 3.0 V, high R and C, on 2026-12-20 (`tests/test_noise_runs.py` runs the first). On the extracted core the hand figure with the drawn C_tot misses by more than its tolerance, because the high capacitor corner and about 47 fF of wiring make the node about a third larger. The static check is held on the schematic, where kT/C_tot is the hand figure a designer would write. At all four nodes the transient's variance lies 5 to 12 % below that of `.noise`, more than its scatter would make likely. The sources are lumped across each string, while `.noise` counts each segment's noise along the string's own capacitance to the substrate, which probably accounts for it. That cause has not been isolated.

### The noise bench

The `noise` bench (`benches/noise.py`, run by sign-off at every corner at -40 and 125 °C) runs three decks on the extracted front end. The first sizes the sources as above. The second runs 57 drive periods with the sources and a 1 ns maximum step (`benches/noise_jitter.sp`). It drops the first two periods, in which the start from the analytic steady state still moves the rising crossing by 0.2 ns, and takes the spread of the remaining 55 rising and 55 falling crossings against their drive edges. The third runs the phase bench at 5 °C below and above the point (`benches/noise_phase.sp`, the front end's 400 ps step) for the sensitivity. Both runs share any step error, and at tt and -40 °C the sensitivity read 0.025858 °/K at 100 ps and 0.025820 °/K at 400 ps, 21.208 and 21.238 mK (`signoff sim signoff/ppf_frontend.toml noise --corner tt --at temp=-40` at either step, 2026-12-20), while the sensitivity runs took 19 s in place of about 60 s. The comparator's part of σ_t is its input noise over the mean differential slope at the crossings of the same run, and the two crossing directions weigh equally. The bench prints `temp_noise_mk` for the row and, beside it, `sigma_t_ps`, `sigma_filter_ps`, `sigma_cmp_ps`, `sensitivity_deg_per_k` and `crossings` (N).

In the jitter run the comparator is held in reset, as it is in operation until its edge at each crossing. Clocked at every crossing through the readout stand-in with the same 1 ns step, about one crossing in ten on the schematic at tt and 25 °C came some 90 ps early and the filter's spread read 28.9 ps. With a 0.25 ns step the same run had no such crossings, so they come from the solver stepping over the comparator's fast edges and not from the circuit (one-off runs on 2026-12-20, not kept as studies). A 0.25 ns step over 57 periods would cost about four times the bench's share.

| Point | Filter (ps) | Comparator (ps) | σ_t (ps) | Slope (mV/ns) | dφ/dT (°/K) | N | Noise (mK) |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, -40 °C | 14.4 | 37.2 | 39.9 | 8.96 | 0.0258 | 3588 | 20.9 |
| tt, 3.3 V, 125 °C | 18.3 | 55.0 | 58.0 | 8.22 | 0.0536 | 3588 | 14.6 |
| ss, 3.0 V, -40 °C | 17.9 | 46.9 | 50.2 | 6.41 | 0.0300 | 3588 | 22.6 |
| ss, 3.0 V, 125 °C | 23.8 | 72.3 | 76.1 | 5.88 | 0.0623 | 3588 | 16.5 |
| ff, 3.6 V, -40 °C | 11.0 | 28.7 | 30.7 | 12.84 | 0.0214 | 3588 | 19.4 |
| ff, 3.6 V, 125 °C | 13.3 | 40.7 | 42.8 | 11.77 | 0.0451 | 3588 | 12.8 |

These came from `snipsize noise --record design/noise.toml --netlist build/extracted/ppf_core.spice` on 2026-12-20, on the core alone before the mux and the buffer were placed. `snipsize noise --record` runs the bench's decks at every point of the row and keeps the figures in `design/noise.toml`, and `signoff sim` of the bench at ss and -40 °C on the same day gave the same figures. The row held at every point, the worst at ss and -40 °C with 22.6 mK, where the slope and the sensitivity are both smallest. The comparator is the larger part everywhere. One point took 34.5 s of CPU under `signoff sim` then.

The bench now runs on the front end, `ppf_frontend` in sensing mode (`en` low, `sel[1:0]` = 00, the pad stand-in with 10 pF and the pad held at 0 V through 1 Ω, from the pieces of `src/snipsize/frontbench.py` that write `benches/frontend_phase.sp`), so that sign-off judges the filter with the mux's channels and the buffer on its nodes. The sources sit on `xdut.drv_p`, `xdut.drv_n`, `xdut.ppf_outp` and `xdut.ppf_outn`, names that the schematic and the flat extracted front end share. The comparator is sized as before with its inputs, the filter's outputs, held 1 mV apart by sources, and its clock and first-stage node are `xdut.xcore.cmp_clk` and `xdut.xcore.cmp_dp` in the schematic and `xdut.xcore_cmp_clk` and `xdut.xcore_cmp_dp` in the extracted netlist, which the bench reads from the netlist it is given. The sensitivity runs hold the comparator in reset, as the jitter run does. They were moved there while a drawing of the front end coupled `clk_cmp` to `ppf_outp` and the clocked runs stopped (finding F4 of the review table). At tt and -40 °C on that drawing the clocked and the held comparator gave 0.025834 and 0.025794 °/K.

| Point | Filter (ps) | Comparator (ps) | σ_t (ps) | Slope (mV/ns) | dφ/dT (°/K) | Noise (mK) | On the core (mK) |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, -40 °C | 13.1 | 38.4 | 40.6 | 8.67 | 0.0258 | 21.2 | 20.9 |
| tt, 3.3 V, 125 °C | 17.7 | 56.8 | 59.5 | 7.94 | 0.0533 | 15.1 | 14.6 |
| ss, 3.0 V, -40 °C | 19.2 | 48.2 | 51.9 | 6.23 | 0.0300 | 23.4 | 22.6 |
| ss, 3.0 V, 125 °C | 27.5 | 74.3 | 79.2 | 5.70 | 0.0620 | 17.3 | 16.5 |
| ff, 3.6 V, -40 °C | 11.3 | 29.7 | 31.8 | 12.35 | 0.0216 | 19.9 | 19.4 |
| ff, 3.6 V, 125 °C | 14.0 | 42.2 | 44.5 | 11.32 | 0.0450 | 13.4 | 12.8 |

These come from `snipsize noise --record design/noise.toml --netlist build/extracted/ppf_frontend.spice` on 2026-12-20, and the core's from the record it replaced. The row holds with the mux and the buffer attached, the worst still at ss and -40 °C with 23.4 mK, 3 % above the core's. The channels' load lowers the slope by about 3 % (8.67 against 8.96 mV/ns at tt and -40 °C), which raises the comparator's part by as much, and the comparator's input noise and integration time read as on the core (332.8 µV and 201.1 ps against 333.4 µV and 200.4 ps at that point). The filter's part moves by -9 to +15 %, more than the load explains. With the same seed, a `trrandom` source draws other values beside the front end than beside the core (a one-off deck with one source and either cell, on 2026-12-20), so the two benches hold different draws and each spread is uncertain by about 7 % rms. On the schematic at tt and 25 °C (`snipsize noise --bench`, which runs the four schematic cells) the front end reads a comparator noise of 482.575 µV and an integration of 145.494 ps, the same as the core to the last digit, a comparator part of 47.91 ps against 47.48 ps (the slope 10.07 against 10.16 mV/ns), a filter part of 13.64 ps against 12.74 ps and 18.87 mK against 18.73 mK. The front end costs more. The extracted front end holds 290 transistors against the core's 37, and with the Newton iterations per step unchanged each point took about 190 s of CPU with the sensitivity at 100 ps and about 150 s at 400 ps, against about 70 s on the core.

One-off runs of the jitter deck on the same netlist at ss and -40 °C with the same draws (on 2026-12-20, not kept as studies) set the maximum step. Against 1 ns the filter's spread moved by 0.1 % at 0.5 ns and by 0.3 % with reltol at 1e-6, while at 2 ns and 5 ns single crossings moved by up to 60 ps and the spread grew by 60 %.

### Which reading of the noise step

The filter's jitter held against the derivation of step 2 decides between the two readings of the noise step. The differential noise 2kT/C over the single-ended slope predicts twice the jitter of the same noise over the differential slope.

| Point | Measured filter jitter (ps) | Differential reading (ps) | Single-ended reading (ps) |
|---|---|---|---|
| tt, 3.3 V, -40 °C | 14.4 | 12.5 | 25.0 |
| tt, 3.3 V, 125 °C | 18.3 | 17.9 | 35.7 |
| ss, 3.0 V, -40 °C | 17.9 | 16.8 | 33.7 |
| ss, 3.0 V, 125 °C | 23.8 | 24.0 | 48.1 |
| ff, 3.6 V, -40 °C | 11.0 | 9.1 | 18.2 |
| ff, 3.6 V, 125 °C | 13.3 | 13.0 | 25.9 |

The measured jitter is that of the core's record, before the bench moved to the front end. The predictions come from the derivation with the planned loads (`solve.predict`) at each point's supply. The measured jitter lies within 21 % of the differential reading at every point, where 110 crossings leave the spread itself uncertain by about 7 % rms, and at 0.49 to 0.60 of the single-ended one. On the schematic at tt and 25 °C the bench reads 12.7 ps against 14.6 and 29.1 ps, and `test_transient_jitter_decides_the_differential_reading` repeats that comparison. The tool therefore sizes with the differential reading (`theory.SIZING_READING`), and `snipsize solve` refuses a filter whose own noise would fill the row (the starting point's filter gives 6.8 mK at worst). The ideal FoM that follows is the differential bound, 1.92 fJK² at 300 K and 0.3 %/K, a quarter of the published 7.7 fJK², and 70 fJK² with the measured α of 0.050 %/K at 25 °C.

### The tracking loop

A seeded behavioural model of the readout's loop (`src/snipsize/loop.py`, `snipsize loop`) checks the sqrt(π/2)/√N step. Each crossing direction has its own edge, which moves by σ_t/3 after every decision. The conversion's result is the mean edge position, and the model's rms error over 2000 conversions is held against the formula.

| Readout | Rms error (ps) | Against the formula |
|---|---|---|
| formula | 1.085 | 1 |
| tracked from a locked start | 1.098 | 1.012 |
| comparator clocked freely at 16.37 f_drive | 63.4 | 58 |
| unlocked start 35 ns off, small steps only | 19 500 | 17 960 |
| unlocked start 35 ns off, 13 search decisions, then small steps | 1.085 | 0.999 |

These come from `snipsize loop` on 2026-12-20, which reads the worst point of `design/noise.toml`, the front end at ss and -40 °C (σ_t = 51.9 ps, N = 3588, a step of 17.3 ps). On the core's record (σ_t = 50.2 ps) the ratios were 1.012, 61, 19 070 and 1.002. The free-running clock reads 58 times the formula, more than the plan's 46 ps for 60 ps of jitter. In this model the ratio 16.37 repeats its instants exactly every 100 drive periods, on a grid of about 340 ps, and the drive edges that bound each half period carry no noise, so the count is never dithered across the grid.

The readout, which is next-release work, must therefore provide:

- edges placed with a resolution near σ_t/3, 10 to 25 ps over the row's points,
- an edge scale locked to the reference clock, because a free delay line drifts about 0.15 %/K,
- acquisition by a binary search over the 110 to 184 ns crossing window (about 12 decisions per direction) before small steps, because small steps from 35 ns away need more decisions than one conversion holds,
- the first conversion after a start or a mode change discarded,
- an edge generator whose jitter is counted in σ_t.

## Test buffer

`test_buf` carries the selected filter node from the mux's common node to the pad. It is a two-stage amplifier with its output tied back to its inverting input, powered from `vdd_test` in the pad's domain and only while `en` is high. The netlist comes from `snipsize.buffer` and the benches from `snipsize.bufbench`.

| Port | Function |
|---|---|
| `vdd_test` | 3.3 V supply of the buffer, in the pad's domain |
| `vss` | ground |
| `en` | high powers the buffer, from the front end's logic at `vdd` |
| `in` | the mux's common node, gates only |
| `out` | to the pad (`amux`) |

### Topology

The load is the pad stand-in and 10 pF of probe, 10.36 pF in all, and the input must be followed within 20 mV from 0.24 V above `vss` to 0.24 V under `vdd_test`, the reach of the filter nodes in the driver table. The choices below follow from that.

- **Two stages.** A cascoded single stage cannot swing to 0.24 V from a rail with gain left, so the output is a pair of common-source devices (`out_p` 300/0.5 µm, `out_n` 120/0.5 µm) and the gain comes from a folded cascode in front of them.
- **Class AB output.** At each drive edge the node steps by about 2 V within a nanosecond. A class A output would slew 10.36 pF at its bias current and could still be on its way when the crossing arrives, 100 ns after the edge at ff. The floating pair `fn2`/`fp2` between `gp` and `gn` holds the quiescent current of the output devices at a ratio of the replicas `abn1`/`abn2` and `abp1`/`abp2`, and lets either device carry many times that current on a step.
- **Complementary input pairs with a tail switch.** Neither pair covers the range alone. At ss, 3.0 V and -40 °C the n pair needs about 1.35 V of common mode and the p pair stops near 1.5 V. With both pairs on, their gm adds in the middle of the range and the unity-gain frequency doubles there, which costs phase margin. Only the p pair has a tail of its own. Once the common mode rises past `vref` (the gate voltage of an nfet diode, which tracks the n pair's own threshold), `tail_sw` hands that current through the mirror `tail_sd`/`tail_n` to the n pair. The loop's unity-gain frequency then moves by about 1.7 times over the input range at tt and 25 °C, where the sum of both pairs moved it by about 2.2 times in our first sizing runs.
- **Beta multiplier.** The reference sets the gm of `ref1` to about 1/`rref`, and every bias current is a mirror of it, so each gm follows 1/R and the bandwidth holds over temperature. With a plain resistor reference in the first sizing runs the bandwidth fell by about 40 % from -40 to 125 °C. The price is a current that rises with temperature, because the mobility falls.
- **Miller capacitors from `out` to `gp` and `gn`.** Two 14.2 µm MIM squares, 412 fF each by the kit figures. Their size sets the trade between the phase margin, least at ff, and the crossing delay, largest at ss, where high R and high C both slow the loop. Capacitors to the cascode sources (cascode compensation) gave more margin at first, but the margin collapsed below about 0.45 pF, so we kept plain Miller capacitors.

The input pair is a trade. Its gate capacitance loads the selected filter node, and its mismatch sets the offset. At 4/8 µm the input read 10 fF and the offset 26 mV at 3σ in the sizing runs. At 6/12 µm it reads 14.3 fF and 21.5 mV at 3σ over 120 samples of our own, and 28.2 mV over sign-off's 40 samples on the schematic. A 20 fF input costs about 1.8° of the pad's 10°, and 30 mV of offset about 2.9° at the slowest slope, so the rows stop there.

| Device | Type | W/L (µm) | Role |
|---|---|---|---|
| `in_n1`, `in_n2` | nfet | 6/0.5 | n input pair, tail `tail_n` 12/1 |
| `in_p1`, `in_p2` | pfet | 12/0.5 | p input pair, tail `tail_p` 30/1 |
| `tail_sw` | pfet | 16/0.5 | hands the p tail to the n pair above `vref` |
| `top1`, `top2` | pfet | 30/1 | summing stage sources |
| `casp1`, `casp2`, `casn1`, `casn2` | pfet, nfet | 15/0.5, 7.5/0.5 | cascodes |
| `bot1`, `bot2` | nfet | 24/1 | summing stage mirror |
| `fn1`, `fp1`, `fn2`, `fp2` | nfet, pfet | 15/1, 18/0.5 | floating source and class AB pair |
| `out_p`, `out_n` | pfet, nfet | 300/0.5, 120/0.5 | output |
| `ccp`, `ccn` | MIM | 14.2 × 14.2 | Miller capacitors |
| `ref1` to `ref4`, `rref` | | 4/1 and 16/1, 10/1, 5 µm `res_high_po_0p35` | beta multiplier |

### Off and start-up

With `en` low, `en_b` is high and switches hold `nb` and `abn` at `vss`, `pb`, `pcas` and `abp` at `vdd_test`, `gp` at `vdd_test` and `gn` at `vss`. Every path from `vdd_test` to `vss` then holds an off device. At 125 °C and 3.6 V an off nfet of L = 0.5 µm leaks 0.27 nA per µm at ff when drawn wide and 0.43 nA per µm as 6 µm fingers, so the devices that stand across the whole supply while off are narrow or long (`en_n` and `st` at 0.42/1 µm, the class AB nfets at L = 1 µm), and `out_n` is drawn as fingers of 10 µm. A first drawing left `abp` floating, and the class AB pfet then drew 38 nA at 25 °C through the two gate switches. The extraction splits the devices into the fingers that are drawn, which the schematic's single devices do not, so at ff and 125 °C the extracted buffer leaks 7.4 nA against 4.0 nA on the schematic.

A beta multiplier also rests with no current. While `en` is high, the 0.5/16 µm pfet `st_p` pulls `st` up until `nb` rises and `st_n` wins, and `st` pulls `pb` down through `st` meanwhile. `st_p` draws about 2 µA for as long as the buffer is on. Every transient bench starts with `en` low and raises it at 10 ns, so each run shows the start-up too.

### Benches

Every bench loads `out` with the pad stand-in and 10 pF of probe on the pad side of its resistor. The stand-in is the kit's `sky130_fd_pr__diode_pw2nd_11v0` and `sky130_fd_pr__diode_pd2nw_11v0` at area 50 µm² and perimeter 102 µm, five to each rail, and its `sky130_fd_pr__res_generic_m5`, all from the models that sign-off loads. The diodes have a supply of their own, so `vtest` measures the buffer alone. `test_pad_standin_is_a_fair_pad` runs it alone at 1.65 V: it leaks 0.010 nA at 25 °C and 0.061 nA at 125 °C and shows 0.357 pF, within the 1 nA and 5 pF it is allowed, while the kit's own diode sizes fail the same check.

| Row | Bench | Limit | Why this limit |
|---|---|---|---|
| `buffer_input_range` | `buf_dc`, dc sweep in 5 mV steps | 20 mV | the step's specification |
| `buffer_offset` | `buf_vos`, 40 mismatch samples at tt | ±30 mV at 3σ about the mean | 1.3 % of the smallest node swing (2.34 V at ss); the pad-phase figure takes the mean of rising and falling crossings, where it cancels |
| `buffer_current` | `buf_dc`, largest over the sweep | 2000 µA | from `vdd_test`, stated in the datasheet, a fifth over the worst case |
| `buffer_phase_margin` | `buf_ac`, nine inputs over the range and 12 from 1.15 to 1.70 V | at least 45° | the step's specification |
| `buffer_bandwidth` | `buf_ac`, in at VDD/2 | at least 50 MHz | the step's specification, at the level where crossings are timed |
| `buffer_input_capacitance` | `buf_ac`, nine inputs, at 1.8 MHz | 20 fF | about 1.8° of the pad's 10° at ss |
| `buffer_crossing_delay` | `buf_tran`, an ideal split filter half into `in` | 5 ns | 3.2° at 1.794 MHz |
| `buffer_off_current` | `buf_off`, `en` low, in and a forced output from `vss` to `vdd_test`, and the output on the pad | 10 nA | the step's specification |
| `buffer_off_output` | `buf_off`, a second buffer with `out` forced | 50 nA | at least 72 MΩ off at 3.6 V |

The least phase margin lies where the tail switch hands the current from one pair to the other, in a dip about 0.3 V wide between 1.25 and 1.57 V over the corners, so the ac bench adds levels 50 mV apart there. The phase margin is read from the closed-loop response H = v(out)/v(in) as the loop gain T = H/(1 − H), which holds because the feedback is a wire from `out` to the input pair. The crossing bench drives `in` from an ideal split filter half with the design's R1, R2, C1 and C2, and times the third period after the first 10° of each half period, against the node itself.

### Results

On the extracted netlist every row holds at every corner and temperature. The figures come from the `signoff run signoff/ppf_frontend.toml` of `.ci/run` on a fresh clone at 108fef9 (2026-12-20):

| Corner | T (°C) | Follow error (mV) | Current, largest (µA) | Phase margin (°) | Bandwidth (MHz) | Input (fF) | Crossing delay (ns) | Off current (nA) | Output off leakage (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V | -40 | 1.8 | 631 | 50.1 | 77.3 | 18.3 | 3.40 | 0.34 | 0.1 |
| tt, 3.3 V | 25 | 3.2 | 843 | 50.0 | 77.7 | 18.4 | 3.38 | 0.36 | 0.1 |
| tt, 3.3 V | 125 | 8.3 | 1195 | 50.1 | 86.6 | 18.6 | 2.82 | 3.00 | 18.0 |
| ss, 3.0 V | -40 | 1.9 | 458 | 51.7 | 56.1 | 18.2 | 4.70 | 0.30 | 0.1 |
| ss, 3.0 V | 25 | 3.2 | 623 | 52.0 | 61.0 | 18.3 | 4.15 | 0.32 | 0.1 |
| ss, 3.0 V | 125 | 7.1 | 888 | 52.7 | 66.8 | 18.6 | 3.62 | 1.63 | 8.0 |
| ff, 3.6 V | -40 | 2.0 | 892 | 47.5 | 108.1 | 18.4 | 2.41 | 0.37 | 0.1 |
| ff, 3.6 V | 25 | 4.3 | 1178 | 47.2 | 104.5 | 18.6 | 2.51 | 0.41 | 0.3 |
| ff, 3.6 V | 125 | 14.5 | 1661 | 47.4 | 110.9 | 18.7 | 2.20 | 7.42 | 41.2 |

Over sign-off's 40 mismatch samples at tt the offset has a mean of -0.77 mV and σ = 7.65 mV, so the mean ± 3σ spans -23.7 to 22.2 mV against ±30 mV. The samples themselves lie between -21.8 and 15.0 mV. The thinnest margins are the phase margin at ff and 25 °C (2.2°) and the crossing delay at ss and -40 °C (0.3 ns). A larger Miller capacitor buys one at the cost of the other, and a larger output current bought little margin and drove the current at ff and 125 °C to 1.9 mA. The margin falls about 1.4° for each pF added to the probe (45.7° at 11 pF and 44.3° at 12 pF at ff and 25 °C, in the runs of the test buffer's review on the extracted netlist), so the datasheet must give 11 pF of probe and pad as the largest load. The crossing delay of 2.2 to 4.7 ns is 1.4° to 3.0° at the drive frequency, and the datasheet will state it for correction. The input capacitance rises from about 14.5 fF on the schematic to 18.7 fF extracted, of which about 4 fF is the wiring of `in`.

The pad current is not in these figures. Every bench feeds the stand-in's diodes from a supply of their own, and the charge that the pad and probe take each period (about 41 µA at 3.3 V) comes from `vdd_test` through the output devices on top of the quiescent current.

### Hand figures

At tt, 25 °C and VDD/2 on the schematic the input pairs' gm is 0.348 mS and the output devices' 10.77 mS (`bufbench.OP_DECK`). With both Miller capacitors as one 0.82 pF capacitor and the 10.36 pF load, the two-pole loop has its unity-gain frequency at 67.2 MHz and its second pole at 165.6 MHz. The follower then has a bandwidth of 94.0 MHz and delays a slow ramp by 1/ω_u = 2.37 ns. The `buf_ac` bench reads 84.2 MHz and the crossing bench 3.06 ns (our runs of the generated decks on `cells/test_buf.spice`, 2026-12-20). At the earlier 14 µm capacitors the small-signal phase of H at the drive frequency gave 3.00 ns against 2.99 ns from the crossing bench, so the crossing is timed after the slew from the edge has settled. `test_bandwidth_by_hand` and `test_crossing_delay_from_the_bandwidth` hold each within 30 %, which fails a factor of two. The delay reads 23 % long against the hand figure, most likely because the output devices' gate-drain overlap adds to the Miller capacitors, which the hand figure leaves out. That cause was not isolated.

## Test mux

`test_mux4` connects one of four nodes of `ppf_core` to its common node `mux_out`, which drives the input of `test_buf`. Each channel is a single transmission gate of g5v0d10v5 devices. The buffer keeps the pad off the mux, so no channel ever sees the pad's voltage and no series-shunt channel is needed. The netlist comes from `snipsize.mux` and the benches from `snipsize.frontbench`.

| Port | Function |
|---|---|
| `vdd`, `vss` | the core's supply |
| `en` | high enables the selected channel, low deselects every channel and holds `mux_out` at `vss` |
| `sel[1]`, `sel[0]` | channel code |
| `ppf_outp`, `ppf_outn`, `drv_p`, `drv_n` | channel inputs, from `ppf_core` |
| `mux_out` | common node, to the buffer's input |

| `en` | `sel[1]` | `sel[0]` | Channel on |
|---|---|---|---|
| 0 | x | x | none, `mux_out` at `vss` |
| 1 | 0 | 0 | `ppf_outp` |
| 1 | 0 | 1 | `ppf_outn` |
| 1 | 1 | 0 | `drv_p` |
| 1 | 1 | 1 | `drv_n` |

The decoder is three input inverters, one NAND3 per channel on `en` and the two select literals, and an inverter after each NAND3. The NAND3 output `on_b<k>` drives the pfet of channel k and the inverter's output `on<k>` its nfet. The shunt is a 1/0.5 µm nfet from `mux_out` to `vss` on `en_b`. It keeps `mux_out` from floating in sensing mode, so a deselected gate only ever sees its own node on one side and `vss` on the other.

| Device | W/L (µm) |
|---|---|
| channel nfet | 4/0.5 |
| channel pfet | 8/0.5 |
| shunt nfet | 1/0.5 |
| inverter nfet/pfet | 1/0.5, 2/0.5 |
| NAND3 nfet/pfet | 1.5/0.5, 1/0.5 |

The gate width sets three rows against each other. A wider gate lowers the on-resistance (`mux_on_resistance`, at most 3 kΩ). It also puts more junction and overlap capacitance and more off-state leakage on every filter node all the time (`mux_off_error`, at most 0.1 °C), and on the selected node more load while it is read (`pad_phase`). The co-sizing below chooses 4/8 µm.

### Benches

| Row | Bench | Limit | What it does |
|---|---|---|---|
| `mux_on_resistance` | `mux_ron` | 3 kΩ at 3.3 V and 125 °C, every corner | `test_mux4` alone. Each channel in turn carries 10 µA from its input to `mux_out` while the input is swept from 0 to 3.3 V in 50 mV steps, and the figure is the largest (V(in) − V(mux_out))/10 µA of the four channels |
| `mux_off_error` | `mux_leak` | 0.1 °C at 125 °C | the change of the post-trim error at 125 °C that the deselected mux causes, the worse of the pad at 0 V and at 3.3 V |
| `pad_phase` | `pad_phase` | 10° at -40, 25 and 125 °C | the pad's crossing with `ppf_outp` selected against the same node's crossing with the mux deselected |
| `supply_current` | `current` | 50 µA at 3.3 V | the average current from `vdd` with `en` low, and again with `en` high and `ppf_outp` selected |
| `zc_phase` | `phase` | 20° to 160° | the phase bench of the core, now on `ppf_frontend` in sensing mode |

Every front-end transient starts each filter node from the analytic steady state at the end of the low half period and runs two drive periods, and the figures are taken in the second. The current bench averages over the first period alone. The pad stand-in and 10 pF of probe hang on `amux` as in the buffer's benches. In sensing mode the phase and current benches hold the pad at 0 V through 1 Ω. Left floating on the stand-in's diodes behind an off buffer, `amux` made ngspice take about ten Newton iterations a step at 25 °C and below. The current bench lifts that resistor to 1 TΩ for its test-mode run.

**mux_leak.** A deselected channel hangs its junctions, its gate overlap and its leakage on a filter node. The calibration, which is not built yet, must carry the front end's fixed loads in its curve, and the routes' coupling from each filter node to its in-phase drive as coupling and not as a ground load. Only what then changes with temperature differently from a fixed capacitor is an error. The bench is a command (`benches/mux_leak.py`) that runs on the netlist under test, extracted or schematic. It writes a reference from that netlist with every channel device (drain and source on `mux_out` and a channel input) taken out and a capacitor from each channel input to `vss` put in its place, so the reference keeps every wire and every coupling of the front end. A first version used `ppf_core` with fixed capacitors as the reference. It read 0.56 °C at ff and 125 °C on the extracted front end, because the front end's routes add about 1.4 fF from each filter node to its in-phase drive. Matched by a ground capacitor at 25 °C, that coupling alone leaves -0.23 °C at ff and 125 °C (-0.32 at tt, -0.35 at ss) by the derivation, over the row's 0.1 °C.

The capacitor is set from an AC run at 25 °C before the transient. The front end and its reference without capacitors sit in one deck with both filter nodes held at VDD/2 by sources, and the difference of the sources' imaginary currents at the drive frequency is the channels' own capacitance. At ff on the extracted netlist it reads 6.34 fF per node at 4/8 µm, against 3.76 fF on the schematic, whose devices carry no junction areas. The load that matches the transient at 25 °C comes out at 6.36 fF, so the reference starts within 0.02 fF of the front end. Three instances then run side by side in one transient, the front end with its pad held at 0 V, the front end with its pad at 3.3 V and the reference. The deck runs once at the corner's 125 °C and once at 25 °C (`option temp`), and each instance's phase is the mean of its rising and falling crossing in the second period. The trim at 25 °C is taken as a shift of the load: the phase difference to the reference there is turned into an equivalent load with the derivation's slope dφ/dC, and the error at 125 °C is what remains of the difference there after that load, divided by the sensitivity. Until the calibration code of step 7 exists, the slope and the sensitivity come from the derivation at the corner, with the measured resistor curve. A reference more than 2 fF off the front end's load at 25 °C is refused, because the linear step would then reach too far.

The pad cannot reach the channels while `en` is low. `mux_out` is held at `vss` by the shunt and the buffer's output stage is off, so the two front ends read the same to four digits. Two identical front ends, both with the pad at 0 V, read below 0.01 °C apart at tt and 125 °C on the schematic (`test_two_alike_front_ends_read_below_the_floor`).

**pad_phase.** Two front ends run in one deck, one in test mode with `ppf_outp` selected and driving the pad, one in sensing mode. Both instances hold `clk_cmp` low. The selected instance starts its node from the analytic steady state with the selected channel's load added. Single-ended crossings of VDD/2 are timed only after the first 10° of each half period, because the node can dip through VDD/2 just after an edge (review finding V5). The figure is the pad's crossing against the deselected node's, the mean of the rising and falling crossings, in which a fixed offset of the buffer cancels. The bench also prints the two parts, the selected node against the deselected one (the load) and the pad against the selected node (the buffer).

The tool predicts the figure (`frontbench.predicted_pad_deg`). The selected node crosses as the derivation's filter does with the selected channel's load, from an AC run of `test_mux4` and `test_buf` at 1.65 V, and the buffer adds its delay 1/ω_u from the hand figures. `test_pad_phase_against_the_prediction` holds the prediction against the bench at tt and 25 °C on the schematic within 30 %, so a factor of two fails.

**Steps.** The phase and current benches pin a 400 ps step. On the extracted front end at tt and 25 °C the phase read 89.1479°, 89.1489° and 89.1485° at 100, 200 and 400 ps. `pad_phase` and `mux_leak` compare instances within one deck and take 1 ns to fit their share of the sign-off time. At ss and -40 °C the pad figure read 7.5382°, 7.5382° and 7.5379° at 400 ps, 800 ps and 1 ns, and at ff and 125 °C `mux_leak` read 0.0453, 0.0450 and 0.0463 °C (our runs of the sign-off decks on the extracted netlist of 340a0a6, 2026-12-20). With one period in place of two the pad figure moved by 0.37°, because the selected node had not settled.

### Co-sizing

`snipsize cosize` sweeps the gate on the schematic. For each width it writes `test_mux4` with that gate (the pfet twice the nfet) and runs `mux_ron`, `mux_leak` at ss and ff and `pad_phase` at ss, all at 125 °C. The table comes from `snipsize cosize` at aecbba3 (2026-12-20, `build/cosize/sizes-7c0c6c43_mjuoloi6`), whose transients still took the 400 ps step.

| Gate n/p (µm) | `ron_max_kohm`, ss | `mux_error_c`, ss | `mux_error_c`, ff | Channel load, ss (fF) | `pad_phase_error_deg`, ss |
|---|---|---|---|---|---|
| 2.5/5 | 3.508 | 0.0121 | 0.0658 | 2.33 | 4.991 |
| 3/6 | 2.915 | 0.0137 | 0.0731 | 2.79 | 5.274 |
| 3.5/7 | 2.487 | 0.0152 | 0.0790 | 3.26 | 5.555 |
| 4/8 | 2.161 | 0.0167 | 0.0849 | 3.72 | 5.834 |
| 5/10 | 1.711 | 0.0194 | 0.0977 | 4.65 | 6.387 |
| 6/12 | 1.417 | 0.0229 | 0.1121 | 5.58 | 6.928 |

The schematic ranks the widths only roughly, because its channel devices carry no junction areas and are not split into the drawn fingers. At ff and 125 °C with the 4/8 gate the leak error reads -0.086 °C on the schematic as written, +0.008 °C with the drawn gate's junction areas added to its single devices, -0.028 °C with the gate split into its two drawn fingers as well, and -0.046 °C on the extracted front end (one-off runs of the 1 ns deck on 2026-12-20, not kept as studies). The leakage of the off channel and of its junctions pull the node in opposite directions, so the figure depends on both. The width was therefore chosen from the sign-off benches on the extracted front end, which the layout writer draws for any width. Each row below comes from `signoff sim` of `mux_ron` (ss), `mux_leak` (ss and ff) and `pad_phase` (ss and 125 °C) on a copy of the project at 340a0a6 with `MuxSizes` set to that gate, on 2026-12-20. Every copy passed DRC and LVS.

| Gate n/p (µm) | Drawn fingers (µm) | `ron_max_kohm`, ss | `mux_error_c`, ss | `mux_error_c`, ff | Channel load, ff (fF) | `pad_phase_error_deg`, ss | `test_mux4` (µm²) |
|---|---|---|---|---|---|---|---|
| 3/6 | 2 × 1.5/3 | 2.941 | 0.0338 | 0.0510 | 4.80 | 6.597 | 1123 |
| 3.5/7 | 2 × 1.75/3.5 | 2.507 | 0.0409 | 0.0484 | 5.57 | 6.904 | 1157 |
| 4/8 | 2 × 2/4 | 2.185 | 0.0458 | 0.0463 | 6.34 | 7.198 | 1192 |
| 5/10 | 4 × 1.25/2.5 | 1.771 | 0.0261 | 0.1384 | 6.95 | 8.182 | 1250 |
| 6/12 | 3 × 2/4 | 1.456 | 0.0314 | 0.1121 | 7.80 | 8.980 | 1237 |

The wider gates are drawn in more fingers, and at ff both read past the 0.1 °C row. At 5/10 the fingers are 1.25/2.5 µm, and narrow fingers leak more per µm, as the buffer's off current showed (0.43 against 0.27 nA per µm), though that cause was not isolated here. Below 4/8 the error at ff hardly falls (0.048 and 0.051 °C) while the on-resistance at ss rises to 2.51 and 2.94 kΩ, 16 % and 2 % under the row. We keep 4/8 µm. It holds both binding rows with the largest common margin, 27 % on the on-resistance and 54 % on the leak error at its worst corner, and its pad figure leaves 28 % to the pad row at ss and 125 °C.

### Results

Every row of the mux and the front end holds at every corner on the extracted netlists. The figures come from the `signoff run signoff/ppf_frontend.toml` of `.ci/run` on a fresh clone at 1adae41 (2026-12-20), which ended in SIGNOFF OPEN with only `trim_error` failing, on the pending list.

| Corner | `ron_max_kohm` (3.3 V, 125 °C) | `mux_error_c` (125 °C) | Channel load at 25 °C (fF) | Sensitivity at 125 °C (°/K) |
|---|---|---|---|---|
| tt, 3.3 V | 1.899 | 0.0203 | 6.66 | 0.0539 |
| ss, 3.0 V, high R and C | 2.185 | 0.0460 | 6.98 | 0.0635 |
| ff, 3.6 V, low R and C | 1.662 | 0.0460 | 6.34 | 0.0441 |

The leak error is +0.046 °C at ss and -0.046 °C at ff for a calibration that carries the loads and the coupling as `mux_leak` above asks, and at each corner the pad at 0 V and at 3.3 V read the same to the fifth digit.

The phase bench of the front end in sensing mode, and the current bench in both modes at 3.3 V:

| Corner | T (°C) | Phase (°) | Nodes (V) | `vdd`, `en` low (µA) | `vdd`, `ppf_outp` selected (µA) | `vdd_test`, selected (µA) | `vdd_test`, `en` low (nA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 87.11 | 0.50 to 2.82 | 19.17 | 19.75 | 553 | 0.34 |
| tt | 25 | 89.15 | 0.51 to 2.81 | 19.14 | 19.72 | 761 | 0.36 |
| tt | 125 | 93.67 | 0.53 to 2.79 | 19.06 | 19.63 | 1072 | 3.00 |
| ss | -40 | 106.59 | 0.50 to 2.50 | 19.31 | 19.81 | 457 | 0.34 |
| ss | 25 | 108.96 | 0.52 to 2.49 | 19.28 | 19.79 | 632 | 0.35 |
| ss | 125 | 114.21 | 0.54 to 2.47 | 19.18 | 19.82 | 895 | 1.73 |
| ff | -40 | 68.28 | 0.49 to 3.13 | 19.36 | 20.38 | 699 | 0.34 |
| ff | 25 | 69.99 | 0.50 to 3.12 | 19.33 | 20.03 | 956 | 0.37 |
| ff | 125 | 73.80 | 0.52 to 3.10 | 19.25 | 19.83 | 1338 | 6.39 |

The phase and node columns are at the corner's own supply, the currents at 3.3 V as the row asks. The deselected mux moves the crossing by about 0.7° against the core alone (87.11° against 86.38° at tt and -40 °C) and the nodes stay at least 0.47 V inside the rails. Selecting `ppf_outp` adds 0.5 to 1.0 µA to `vdd`, which we did not split into its parts. The worst `supply_current` reading, 20.38 µA at ff and -40 °C with `ppf_outp` selected, leaves 59 % of the 50 µA row. The buffer's own current comes from `vdd_test` and must be planned by the user of the test mode (at most 1.34 mA at ff and 125 °C). In test mode the readout stand-in clocks the comparator three or four times in the period instead of twice, so the differential crossing is passed more than once there. We did not isolate why. The current is averaged over the period either way.

### Pad phase for correction

A user who reads `ppf_outp` at the pad must subtract this figure from the pad's crossing to get the node's own crossing. It is the mean of the rising and falling crossings after the first 10° of each half period. The load part is the selected node against the deselected one, and the buffer part is the pad against the selected node.

The table holds with `clk_cmp` held low. A comparator clocked at each crossing kicks `ppf_outp` at its crossing of VDD/2, and the pad's crossing then misses the table by several degrees, so `clk_cmp` must be stopped while the pad is read.

| Corner | T (°C) | `pad_phase_error_deg` | Rising (°) | Falling (°) | Load (°) | Buffer (°) |
|---|---|---|---|---|---|---|
| tt, 3.3 V | -40 | 7.19 | 7.05 | 7.33 | 4.95 | 2.24 |
| tt, 3.3 V | 25 | 7.31 | 7.23 | 7.39 | 5.08 | 2.23 |
| tt, 3.3 V | 125 | 7.12 | 7.13 | 7.11 | 5.23 | 1.88 |
| ss, 3.0 V | -40 | 7.55 | 7.42 | 7.68 | 4.47 | 3.08 |
| ss, 3.0 V | 25 | 7.38 | 7.30 | 7.47 | 4.61 | 2.78 |
| ss, 3.0 V | 125 | 7.20 | 7.40 | 7.00 | 4.76 | 2.44 |
| ff, 3.6 V | -40 | 6.86 | 6.76 | 6.96 | 5.28 | 1.59 |
| ff, 3.6 V | 25 | 7.07 | 7.03 | 7.11 | 5.41 | 1.66 |
| ff, 3.6 V | 125 | 7.08 | 7.09 | 7.07 | 5.62 | 1.46 |

The figure stays within 6.86° to 7.55°, so one correction of 7.2° is good to ±0.35° over the corners and temperatures. The load part is the larger and grows from ss to ff, where the filter's capacitors are smallest and the selected channel's load is not. The buffer part follows the buffer's own crossing delay (1.5 to 3.1° here, 1.4 to 3.0° in its own bench). On the schematic at tt and 25 °C the bench read 5.94° (load 3.94°, buffer 2.00°) and the tool predicted 5.57° (our run of the test on 2026-12-20), within the 30 % of `test_pad_phase_against_the_prediction`. The extracted figure is larger mostly in its load part, from the channel's junctions and the wiring of `mux_out` that the schematic lacks.

## Layout

`snipsize layout` writes a Magic Tcl script for each cell (`ppf_core`, `test_buf`, `test_mux4` and `ppf_frontend`, in `build/layout/`). The script of `ppf_core` (`build/layout/ppf_core.tcl`) draws every device with Magic's SKY130 generators, places and wires them, and writes `build/gds/ppf_core.gds` from the same Magic session. The cell is 49.27 µm by 106.72 µm (5258 µm², the `ppf_core.area_um2` figure of our `signoff run signoff/ppf_frontend.toml` on 2026-12-20). The filter takes the lower 84.64 µm and the comparator the rest.

- The 40 resistor segments stand in one row inside a p-tap ring on `vss`. Mirrored positions hold the same chain of the two halves, so both halves see the same gradient, and the centroids of R1 and R2 lie within 0.18 µm of the array centre. The segments at the two ends of the row are the output ends of the chains, `ppf_outp` on the left and `ppf_outn` on the right. There are no dummy segments yet.
- The 40 MIM units sit in 5 rows of 8 above the resistors. Each column's bottom plates belong to one drive, and every unit of the p half has a point image in the n half. The top plates are joined on metal 4 channels that alternate between the two outputs.
- The inverters stand in one column on each side of the resistors, each kind in its own n-well or p-tap ring. Each driver sits at the bottom of its column with the phase inverter that feeds it alongside, and the other phase inverters stand above. The layout gives the first three phase inverters in the netlist to the left column (`drv_p`) and the rest to the right one (`drv_n`), so the order of the netlist decides the placement. The columns must not be taller than the resistor array, and at these segment lengths the present drivers leave 0.36 µm to spare. Gates and clock nets run on metal 2 tracks under the resistor array and are wired by net name, so a change of `DRIVER_INPUTS` moves the wiring with the schematic.
- The comparator sits above the MIM array, its nfets in a p-tap ring and its pfets above them in an n-well with an n-tap ring.
- The ports are labelled on metal in the top cell. `clk_cmp`, `cmp_outp` and `cmp_outn` leave on metal 4 at the top edge.

The layout code keeps one module per block on a shared canvas and Magic session (`snipsize.layout`). The filter is drawn at the origin and reports its box, the tops of its metal4 output risers and its supply tracks, and the comparator is drawn on a shifted view of the same canvas. The comparator adds devices, shapes and labels to the script, and no line of the filter's part changes.

Magic's rule capm.11 treats the next unit of a column as unrelated metal 3 even on the same net, so the rows of the MIM array are 1.6 µm apart and joined by narrow metal 3 straps.

### Comparator

Each output riser of the filter goes straight up on metal 4 to the gate of its input device, which stands at the outer end of the nfet row with its outer finger right under the riser. The input wire is a 5.3 µm extension of the riser and crosses nothing but the two supply tracks under the nfet row. We chose this over a common-centroid pair. An interdigitated pair at the centre would need about 20 µm more wire on each input, past the comparator's own tracks, while an offset from a gradient across the 45 µm between the inputs cancels to first order when the rising and falling crossings are averaged.

The other devices stand in columns inward from each input: the precharge pfet, then the reset nfet under the latch supply pfet, then the latch nfet under the latch pfet. The two halves are mirror images about x = 0, and the tail sits on the centre line between the two stages of the clock buffer. The nfet and pfet of a column share their gate net, so their gate stubs meet on one track and never cross a stub of another net. The devices are found by group and by how they connect (`snipsize.layout.comparator`), and their widths and lengths come from the device list, so a change of sizes in `comparator.py` only moves the drawing. A test draws the comparator with inputs from 4/0.5 µm to 12/2 µm and tails from 1 to 4 µm long, and our DRC and LVS runs of 2026-12-20 passed with inputs of 4/0.5, 6/1.5 and 12/2 µm.

| Layer | Use in the comparator |
|---|---|
| metal 1 | the generator's contacts, and the bar that joins the gates of a multi-finger device |
| metal 2 | one vertical stub from each source, drain and gate contact to its track |
| metal 3 | horizontal tracks in three channels: under the nfets, between the rows and over the pfets, and the `vss` shields beside the latch outputs |
| metal 4 | the input risers, and spines that join a net's tracks across channels or carry a port to the top edge |

Each gate is contacted on one side only (the generator's `topc` and `botc`), which leaves the other side free for the source and drain stubs. Spines keep at least 2 µm from the input risers. A device wider than 4 µm is drawn as fingers of at most 4 µm (the 12 µm inputs as `nf` 3), and LVS merges them.

`vss` and `vdd` leave their metal 2 tracks under the resistor array on short metal 3 jumpers over the clock tracks, and run up the cell edges on metal 2, under the drive risers. With both supplies on metal 4 beside the output risers, an extraction gave 2.5 fF more on each output, and the drive risers now shield them. Both supplies cross the comparator from edge to edge on tracks under the nfets, so the two halves see them alike, and `vdd` rises from there on a metal 4 spine near the centre line, among the clock nets. The tracks of each channel are packed so that the halves stay mirror images: a net whose twin overlaps it (`cmp_outp` and `cmp_outn` between the rows) takes a track of its own.

The latch outputs cross over, so between the rows one output track runs above the other across the whole comparator, and the two cannot be mirror images. They take the two lowest tracks of the middle channel, between two `vss` shield tracks that reach past both ends of the outputs and are tied down to the p-tap ring by a metal 2 stub at each end. In the first drawing the upper track (`cmp_outp`) ran 0.4 µm from the tail track, and the extraction gave it 2.93 fF to the tail against 0.19 fF for `cmp_outn`. The tail swings at the moment of the decision, so this imbalance gave the extracted comparator an offset of about +15 mV, and two of the four decisions of the `decision` bench went against the input at tt at -40, 25 and 125 °C. `vss` now also takes the lowest track under the nfets. The filter's `drv_n` bus runs along its top edge with no `drv_p` bus beside it, and the `vss` track keeps it away from the clock, tail and output tracks. The shields make the cell 1.4 µm taller, and each output now carries 13.01 fF of wiring, where `cmp_outp` had 12.60 fF and `cmp_outn` 10.96 fF.

| Wiring of each latch output | `cmp_outp` before (fF) | `cmp_outn` before (fF) | `cmp_outp` now (fF) | `cmp_outn` now (fF) |
|---|---|---|---|---|
| to the tail node | 2.933 | 0.192 | 0.152 | 0.152 |
| to `vss` | 3.629 | 4.295 | 6.750 | 6.755 |
| to `vdd` | 1.311 | 1.661 | 1.497 | 1.493 |
| to `cmp_clk` | 0.218 | 0.252 | 0.218 | 0.218 |

Every capacitance of the extraction that involves a comparator net now matches its mirror image within 0.007 fF. The image swaps p and n in `ppf_out`, `drv_`, `cmp_out`, `cmp_d` and `cmp_s`, and every other net is its own image. `test_comparator_wiring_is_balanced_in_the_extraction` holds each pair within 0.1 fF of its image and counts an image that the extraction does not hold as 0 fF. The filter's outputs keep their balance: the wiring that loads them to ground reads 23.39 fF on `ppf_outp` and 23.41 fF on `ppf_outn` (23.41 and 23.38 fF before). These figures come from `signoff extract signoff/ppf_frontend.toml ppf_core` on 2026-12-20.

On the extracted netlist the offset at tt without mismatch is -0.09 mV (`signoff sim signoff/ppf_frontend.toml offset --corner tt --samples 0`). Over 40 mismatch samples it lies between -15.5 and 10.8 mV, with a mean of -0.56 mV and σ = 6.19 mV, which is 18.0 mV at 3σ about the mean (`--samples 40`). A second set of 40 with `--seed 1000` gave -11.0 to 8.2 mV, σ = 4.84 mV and 13.4 mV at 3σ. The extracted netlist numbers its devices in another order and splits each input into three fingers, so its samples draw other mismatch than the schematic's, and the two sets show how far σ moves between sets of 40. Before the shields the 40 samples lay between 6.7 and 27.4 mV (σ = 4.63 mV). The `decision` bench on the extracted netlist (`signoff sim signoff/ppf_frontend.toml decision`) now finds no decision against the input at any corner or temperature. It decides with 1 mV in 1.56 to 3.11 ns and resets in 1.04 to 1.96 ns, against 0.82 to 1.59 ns and 0.65 to 1.16 ns on the schematic. All these runs are from 2026-12-20, on the layout that passed our `signoff run signoff/ppf_frontend.toml --only drc,lvs,pex` the same day.

### Test buffer

`snipsize layout` also draws `test_buf` (`snipsize.layout.buffer`) and writes `build/gds/test_buf.gds`. It reuses the comparator's multi-finger transistors and net-tagged wires (`snipsize.layout.mos`) but plans its own channels, because it has four rows of devices. From the bottom they are the main nfets, the main pfets, the bias pfets and the bias nfets with the reference resistor, with a channel of metal 3 tracks under, between and over them. The main rows stand in columns of an nfet under a pfet: the two input pairs at the west end, then the tails, the summing stage (`bot`/`top`, `casn`/`casp`) and the class AB pairs, each pair side by side. The output devices stand east of these columns, 2 µm from well to well, `out_p` as 40 fingers of 7.5 µm over `out_n` as 12 fingers of 10 µm. The class AB nfets take fingers of 7.5 µm. An off nfet leaks more per µm in narrow fingers, and these devices set the off current and the output's leakage at 125 °C. The bias rows are shorter, and the Miller capacitors stand side by side east of them, over the output devices, `ccn` to the west. The resistor lies along its row in a p-tap ring of its own, 1.5 µm from the thick-oxide regions.

A channel takes the stubs from the row under it on its lower tracks and the stubs from the row over it on its upper tracks, so stubs of two nets never cross. A net reached from both rows, such as `in`, takes the single track between the two halves. Metal 4 spines join the tracks of a net in different channels. Nets of the output devices (`out`, `vss`, `vdd_test`) reach the west part through channel 0 or 2, since channel 1 is split at the output devices. Those three nets are drawn 1 µm wide on metal 3 and metal 4. Each capacitor is strapped on metal 4 straight down to the channel over the main pfets, from its top plate to `gp` or `gn` and from its bottom-plate contacts to `out`.

| Port | Place |
|---|---|
| `vdd_test` | metal 3, east edge |
| `vss` | metal 3, east edge |
| `en` | metal 3, west edge, between the bias rows |
| `in` | metal 3, west edge, between the input pairs |
| `out` | metal 3, east edge, between the output devices |

Every position comes from the device sizes, and the capacitor shapes follow the generator's drawing for the side given. The layout refuses its own drawing if metal 3 comes within 1.34 µm of a plate (capm.11), a via3 within 0.14 µm of one (capm.5), metal 4 of two nets within 0.4 µm where either is at least 3 µm wide (m4.5ab), or a capacitor reaches into a row's well. A test draws the cell with sides from 12 to 16 µm, n inputs from 4 to 8 µm and p inputs from 8 to 16 µm. The capacitors used to stand in a gap between the class AB pairs and the output devices, and the test that held them there is kept as a listed miss (`snipsize:miss:buffer_capacitors_between`).

The cell is 105.9 µm by 62.9 µm (6662 µm², the `test_buf.area_um2` figure of `signoff run signoff/ppf_frontend.toml --only drc,lvs,pex` on 2026-12-20), where it passed DRC and LVS with device sizes. The 10 µm fingers of `out_n` made it 4 µm taller. With the defaults of `BufferSizes` set to the other sizes below, the same run passed as well, with `out_n` still in 6 µm fingers.

| Capacitor side (µm) | n input (µm) | p input (µm) | `test_buf.area_um2` | `test_buf.wiring_fF` | `in`, `gp`, `gn` (fF) |
|---|---|---|---|---|---|
| 12 | 4 | 8 | 5897 | 730.1 | 3.1, 65.7, 49.3 |
| 14 | 6 | 12 | 6116 | 749.3 | 4.1, 70.4, 53.9 |
| 14.2 (present) | 6 | 12 | 6662 | 768.4 | 4.4, 72.2, 54.1 |
| 15.01 | 4 | 16 | 6235 | 760.1 | 4.2, 73.2, 56.4 |
| 16 | 8 | 16 | 6352 | 770.5 | 4.6, 76.0, 59.3 |

The last two columns sum the wiring capacitors in the netlist of `signoff extract signoff/ppf_frontend.toml test_buf` (2026-12-20, at each size). At 14 µm 0.3 fF of the 4.1 fF on `in` goes to `out`. The wider input devices add 1 fF to `in` over the 4/8 µm pairs. `gp` and `gn` lie mostly on `out` (31.2 and 23.0 fF) and on the supplies along their tracks and straps.

### Test mux

`snipsize layout` draws `test_mux4` (`snipsize.layout.mux`) from the devices of `snipsize.mux.test_mux4()`, so its widths and lengths come from the device list and a change of `MuxSizes` or of a single channel only moves the drawing. It uses the same transistors and net-tagged wires as the buffer, in one row of nfets under one row of pfets with a channel of metal 3 tracks under, between and over them.

The decoder stands at the west end in columns of an nfet under a pfet that share their gate: the three input inverters, then for each channel its NAND3 and its driving inverter. Their gates meet on the tracks between the rows, and their sources and drains leave to the outer channels. The transmission gates and the shunt stand together at the east end, in the order `ppf_outp`, `drv_p`, shunt, `drv_n`, `ppf_outn`. A gate's two devices are turned the other way round, so their sources and drains meet between the rows and their gates (`on` below, `on_b` above) leave outward. Both devices of a gate are drawn with the same finger count (4/8 µm as two fingers of 2 and 4 µm), so every source and drain strip of the nfet lies under the strip of the pfet on the same net and the stubs from the two rows never meet. `mux_out` is one 9.5 µm track over the five drains, just above the short tracks of the channel inputs, so the routes that come up to the inputs never cross it.

| Port | Place |
|---|---|
| `vdd` | metal 3, the top track, east edge |
| `vss` | metal 3, the bottom track, east edge |
| `en`, `sel[1]`, `sel[0]` | metal 3, west edge, between the rows |
| `ppf_outp`, `ppf_outn`, `drv_p`, `drv_n` | metal 3, on the input's track over its gate, reached from below |
| `mux_out` | metal 3, on its track over the shunt's drain, reached from above |

The mux keeps its own metal 4 off the lanes by which the front end reaches these ports. The cell is 46.1 µm by 25.8 µm (1192 µm², `test_mux4.area_um2`). Our `signoff run signoff/ppf_frontend.toml --only drc,lvs,pex` of 2026-12-20 passed DRC and LVS at these sizes, and in copies of the project also with one channel cut to a quarter (1/2 µm) and with gates of 3/6 and 6/12 µm.

### Front end

`ppf_frontend` places the three blocks as cells of their own, so each block in `build/gds/ppf_frontend.gds` is the one signed off alone. `ppf_core` stands at the origin, `test_mux4` 2.8 µm above its top edge and `test_buf` turned by 90° counterclockwise 3.4 µm above the mux, so the buffer's west edge with `in` faces the mux. The filter nodes reach the mux on metal 4. Each output riser of the filter is extended straight up past the comparator's input and turns in over the core's top edge to its gate, and the mux is placed so that the two routes are about equally long (54.4 and 55.2 µm of metal 4 from the tops of the filter's risers). The drives leave their risers at the core's sides, run up 2.5 µm outside the core and come in under the node wires, and `mux_out` rises 18.4 µm from its track to the buffer's input. `vdd` and `vss` are taken from the comparator's supply tracks at the core's sides, and `vss` also goes on a 1 µm wire to the buffer's edge track. `en` leaves the mux at its west edge for the buffer.

| Port | Place |
|---|---|
| `vdd` | metal 4, on the supply wire east of the core |
| `vss`, `vdd_test`, `amux` | metal 3, the buffer's ports at the top edge |
| `clk_drive` | metal 2, the core's port at its lower west corner |
| `clk_cmp`, `cmp_outp`, `cmp_outn` | metal 4, the core's ports at its top edge, under the mux |
| `sel[1]`, `sel[0]`, `en` | metal 3, the mux's ports at its west edge |

The cell is 73.3 µm by 244.6 µm (17920 µm², `ppf_frontend.area_um2`), far over the 10000 µm² of the `frontend_area` stretch row. The comparator's ports lie under the mux, so a readout must reach them from the side. A drawing that took them out to the west edge coupled `clk_cmp` to `ppf_outp` and was taken back (finding F4 of the review table), and the test that every port sits on the cell's sides is a listed miss (`snipsize:miss:frontend_ports_inside`). In our extraction (`signoff extract signoff/ppf_frontend.toml test_mux4 ppf_frontend`, 2026-12-20) the routes of the front end add 4.7 fF to `ppf_outp` and 4.2 fF to `ppf_outn` over the core and the mux alone, mostly to `vss` (1.7 and 2.0 fF) and to the in-phase drive (1.4 fF each). With the drive wires 1.2 µm from the core's edge the coupling to the drive was 0.3 fF more. `mux_out` carries 20.4 fF of wiring, of which 14.2 fF are the mux's own (2.4 to 2.7 fF to each channel input, mostly beside the gates' own strips), 4.4 fF the buffer's input and 1.8 fF the route between them.

### Extraction

Sign-off's extraction (`signoff extract`, 2026-12-20) puts 53.5 fF of wiring on `ppf_outp` and 53.6 fF on `ppf_outn`, counting the 7 fF between the two outputs twice because they move in opposite directions. The filter alone had 51 fF.

| Capacitance of `ppf_outp` | fF | Filter alone (fF) |
|---|---|---|
| to the opposite drive (C1 side) | 18.8 | 18.8 |
| to the in-phase drive (C2 side) | 12.2 | 12.2 |
| to `ppf_outn` | 7.0 | 7.0 |
| to `vss` and `vdd` | 7.1 | 5.6 |
| to the comparator's tail node and `cmp_dp` | 1.0 | |
| to the resistor chains' inner nodes | 0.4 | 0.4 |

The comparator adds about 2.5 fF of wiring to each output: 1.5 fF to the supplies from the input's gate contacts, its via stack and the riser extension, and 1.0 fF to the input device's own source and drain wiring. The gate itself is part of the device model. At tt and 25 °C ngspice gives the 8/1 µm input 15.3 fF with its source at 0.5 V (integrating) and 6.2 fF with its source at 1.1 V (off). `ppf_outn` reads within 0.09 fF of `ppf_outp`. `cmp_dp` and `cmp_dn` carry 5.82 fF of wiring each, with the same split over their neighbours, and 1.3 fF of it goes to the tail node.

At the step 1 sizes about 26 fF of the filter's part came with the generator's MIM cell itself, which extracted 1.05 fF from top to bottom plate and 0.28 fF to the substrate per unit, and the rest was routing. The capacitance to the drives carries the step like C1 and C2, while the capacitance to `vss` and to the other output loads the node. The solver sized with the wiring of step 1, 19.9 fF to ground, and with the comparator drawn the ground part reads 22.5 fF. That case of the wiring test is a listed miss (`snipsize:miss:wiring_ground_with_comparator`) until the sizes carry the comparator's input wiring.

### Sign-off results

`make check` runs `signoff run signoff/ppf_frontend.toml`. DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes and extraction pass for all four cells, and the eight faults are caught: `inphase_drive` by the `zc_phase` row, `comparator_inputs_swapped` by the `comparator_sign` row, `buffer_feedback_inverted` by the `buffer_input_range` row, `mux_switch_quarter` by the `mux_on_resistance` row, and `corner_min_for_max`, `noise_comparator_dropped`, `noise_source_density_doubled` and `mux_switch_quarter_prediction` by their own tests. Every row now runs on the extracted front end or on its own block, and the figures are in the sections of the blocks above. The `phase` bench of `ppf_core` alone read 86.38°, 88.43° and 92.97° at tt and -40, 25 and 125 °C before the mux and the buffer were placed.

The `signoff run` of `.ci/run` on a fresh clone at 1adae41 (2026-12-20) ended in SIGNOFF OPEN with only `trim_error` failing, on the pending list. It took 37.8 core-minutes of its 50 (6.3 minutes of wall time), and CI as a whole 61.8 core-minutes and 21.9 minutes. `.ci/run` prints each bench's share.

| Bench | Core-minutes | Runs |
|---|---|---|
| `noise` | 15.80 | 6 |
| `mux_leak` | 3.34 | 3 |
| `current` | 2.72 | 9 |
| `buf_tran` | 2.47 | 9 |
| `phase` | 2.06 | 9 |
| `pad_phase` | 2.01 | 9 |
| `buf_ac` | 1.79 | 9 |
| `offset` | 1.36 | 40 |
| `buf_dc` | 1.04 | 9 |
| `buf_vos` | 0.55 | 40 |
| `buf_off` | 0.30 | 9 |
| `decision` | 0.30 | 9 |
| `mux_ron` | 0.07 | 3 |

The mux benches take 3.4 of their 4 core-minutes and `pad_phase` 2.0 of its 4. The next run of `.ci/run`, at 2dc36ab on the same day with no change to any bench, took 41.1 core-minutes: 3.7 for the mux benches, 2.6 for `pad_phase` and 15.7 for the noise bench, so the figures move by about a tenth from run to run on this machine. The noise bench on the front end takes about twice its former share of 8, and what remains, 8.9 to 12.2 core-minutes, may fall short of the 12 that the trim bench of step 7 is planned to need.
