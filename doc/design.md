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

The node load is an estimate until the blocks exist. The wiring is taken from the extraction of the step 1 layout: 19.9 fF to ground (5.7 fF to `vss` and twice the 7.1 fF to the other output), 19.2 fF to the opposite drive and 12.5 fF to the in-phase drive. The mux (3.7 fF) and the comparator's input (15 fF) are planned figures that steps 3 and 6 replace. The node range is checked without the planned loads, because a lighter node swings wider. A test holds the wiring estimate within 10 % of the present extraction (`test_wiring_the_sizes_carry_against_the_extraction`), which reads 19.93, 18.77 and 12.21 fF.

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

The filter alone stays far below the 100 mK noise row in either reading. The comparator's noise, the larger part, is added in step 4.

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

`tests/test_predictions.py` runs the phase bench on the schematic of `ppf_core` at tt and compares each figure with the derivation at the drawn sizes. The table gives the figures of its runs on 2026-12-20. The tolerances catch a factor of two and a crossing taken from the wrong edge, and each has a case just past it.

| Figure | Simulated | Predicted | Error | Tolerance |
|---|---|---|---|---|
| phase at -40 °C | 77.84° | 76.75° | +1.4 % | 2.5 % |
| phase at 25 °C | 79.80° | 78.68° | +1.4 % | 2.5 % |
| phase at 125 °C | 84.18° | 82.99° | +1.4 % | 2.5 % |
| dφ/dT at 25 °C (15 and 35 °C transients) | 0.0356 °/K | 0.0351 °/K | +1.6 % | 5 % |
| supply current at 25 °C | 13.78 µA | 12.06 + 1.77 µA | -0.4 % | 3 % |
| half range of the nodes at -40, 25, 125 °C | 1.370, 1.360, 1.339 V | 1.404, 1.397, 1.381 V | -2.4 to -3.0 % | 5 % |

The phase runs 1.4 % late because the derivation leaves out the delay from `clk_drive` to the drives (0.47 ns, 0.30°) and the resistors' own capacitance to the substrate, which the model puts at both ends of every segment. The supply current is predicted as the derivation's filter current plus the current of the drivers and clock phases alone, from a second run of `ppf_core` with the filter taken out. On the extracted core at tt and 25 °C the phase is 86.67° against 85.64° predicted with the wiring the sizes carry, and the half range is 1.254 V against 1.299 V. With the drawn τ alone the node range misses by 10.3 %, more than the 10 % its test allows, so that test stays a listed miss (`snipsize:miss:node_range_drawn_tau`).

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

## Phase bench

The `phase` bench (`benches/phase.sp`, written by `snipsize netlist`) starts both nodes at the analytic steady state, runs two drive periods with the maximum step pinned at 50 ps and reltol at 1e-4, and writes the clock, the difference of the nodes, the simulator's temperature, both nodes and the supply current. Its post-processing (`benches/phase.py`) then:

1. takes the rising `clk_drive` edge of the last whole period and the falling edge that follows it, each at VDD/2,
2. finds, within half a period of each edge, the zero crossing of the difference that passes from beyond -10 mV to beyond +10 mV (the other way for the falling edge),
3. prints each crossing's phase and their average as `zc_phase_deg`, or 180° when either half period has no such crossing, because a readout would see none there,
4. prints `temp_c`, the temperature read from the simulator, and refuses the run (no figure, non-zero exit) when it lies more than 0.01 °C from the intended one.

It also prints the lowest and highest node voltage and the average supply current of the core (`idd_core_ua`) over the last period. The current is not the `supply_current` row, which needs the comparator clocked.

### Results on the schematic

| Corner | -40 °C | 25 °C | 125 °C | Nodes, lowest to highest | Core current (µA) |
|---|---|---|---|---|---|
| tt, 3.3 V | 77.84° | 79.80° | 84.18° | 0.28 to 3.02 V | 13.4 to 13.9 |
| ss, 3.0 V, high R and C | 98.02° | 100.34° | 105.49° | 0.33 to 2.67 V | 12.4 to 12.9 |
| ff, 3.6 V, low R and C | 58.74° | 60.32° | 63.85° | 0.24 to 3.35 V | 14.8 to 15.4 |

These come from `signoff sim signoff/ppf_frontend.toml phase --schematic`, which runs `benches/phase.sp` on `cells/ppf_core.spice`. The phase stays between 58.7° and 105.5°, inside the 20° to 160° of the `zc_phase` row. The span is centred lower than the solver's 90° because the solver counts the wiring, the comparator and the mux, which the schematic does not have. At the step 1 sizes the same deck, with its step and maximum step set to 10, 20, 50 and 100 ps in turn, read 91.6118°, 91.6117°, 91.6115° and 91.6121° at tt and 25 °C, so the pinned 50 ps step costs less than 0.001°.

## Layout

`snipsize layout` writes a Magic Tcl script (`build/layout/ppf_core.tcl`) that draws every device with Magic's SKY130 generators, places and wires them, and writes `build/gds/ppf_core.gds` from the same Magic session. The cell is 48.88 µm by 84.64 µm (4137 µm²).

- The 40 resistor segments stand in one row inside a p-tap ring on `vss`. Mirrored positions hold the same chain of the two halves, so both halves see the same gradient, and the centroids of R1 and R2 lie within 0.18 µm of the array centre. The segments at the two ends of the row are the output ends of the chains, `ppf_outp` on the left and `ppf_outn` on the right. There are no dummy segments yet.
- The 40 MIM units sit in 5 rows of 8 above the resistors. Each column's bottom plates belong to one drive, and every unit of the p half has a point image in the n half. The top plates are joined on metal 4 channels that alternate between the two outputs.
- The inverters stand in one column on each side of the resistors, each kind in its own n-well or p-tap ring. Each driver sits at the bottom of its column with the phase inverter that feeds it alongside, and the other phase inverters stand above. The layout gives the first three phase inverters in the netlist to the left column (`drv_p`) and the rest to the right one (`drv_n`), so the order of the netlist decides the placement. The columns must not be taller than the resistor array, and at these segment lengths the present drivers leave 0.36 µm to spare. Gates and clock nets run on metal 2 tracks under the resistor array and are wired by net name, so a change of `DRIVER_INPUTS` moves the wiring with the schematic.
- The ports are labelled on metal in the top cell.

Magic's rule capm.11 treats the next unit of a column as unrelated metal 3 even on the same net, so the rows of the MIM array are 1.6 µm apart and joined by narrow metal 3 straps.

### Extraction

Sign-off's extraction (`signoff extract`) puts 51 fF of wiring on each output, counting the 7 fF between the two outputs twice because they move in opposite directions.

| Capacitance of `ppf_outp` | fF |
|---|---|
| to the opposite drive (C1 side) | 18.8 |
| to the in-phase drive (C2 side) | 12.2 |
| to `ppf_outn` | 7.0 |
| to `vss` | 5.6 |
| to the resistor chains' inner nodes | 0.4 |

At the step 1 sizes about 26 fF of this came with the generator's MIM cell itself, which extracted 1.05 fF from top to bottom plate and 0.28 fF to the substrate per unit, and the rest was routing. `ppf_outn` reads the same within 0.01 fF. The capacitance to the drives carries the step like C1 and C2, while the capacitance to `vss` and to the other output loads the node. The solver sized with the wiring of step 1, which lies within 3 % of these.

### Sign-off results

`make check` runs `signoff run signoff/ppf_frontend.toml`. DRC (the kit's KLayout deck and Magic's full rules), LVS with device sizes and extraction pass, and the `inphase_drive` fault is caught by the `zc_phase` row. On the extracted netlist the `phase` bench gives:

| Corner | -40 °C | 25 °C | 125 °C | Nodes, lowest to highest | Core current (µA) |
|---|---|---|---|---|---|
| tt, 3.3 V | 84.62° | 86.67° | 91.22° | 0.38 to 2.91 V | 16.1 to 16.5 |
| ss, 3.0 V, high R and C | 104.39° | 106.78° | 112.06° | 0.41 to 2.58 V | 14.7 to 15.1 |
| ff, 3.6 V, low R and C | 65.62° | 67.32° | 71.11° | 0.35 to 3.24 V | 17.7 to 18.2 |

The phase stays between 65.6° and 112.1°, inside the 20° to 160° of the row, and the nodes stay at least 0.35 V inside the rails. The extracted core draws about 2.6 µA more than the schematic at tt, because the drivers also charge the MIM bottom plates and the wiring to the substrate. These come from `signoff sim signoff/ppf_frontend.toml phase --corner tt` (and ss, ff) on 2026-12-20, on the extraction of the present layout. On the same layout `signoff run signoff/ppf_frontend.toml --only drc,lvs,pex` passed, and `--only faults` caught both faults in 3.5 core-minutes.
