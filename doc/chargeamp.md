# Charge amplifier at transistor level

The amplifier is a two-stage fully differential op amp with C_M compensation into the CMFB1 gate node, sized by `alpine size` from our gm/ID tables and drawn as xschem cells. The core is split into functional cells, each of which is also a block of the layout:

| Cell | Contents | Ports |
|---|---|---|
| `chargeamp_bias` | `ibias` diode, PMOS bias, both cascode biases, the `vref1` replica | `ibias` `vbp` `vbpc` `vbnc` `vref1` `vdd` `vss` |
| `chargeamp_stage1` | input pair, start-up pair, tail, folding sources, both cascodes, the sinks on `cm1g` (M0 to M10, M1S, M2S) | `inp` `inn` `su` `o1p` `o1n` `cm1g` `vbp` `vbpc` `vbnc` `ibias` `vdd` `vss` |
| `chargeamp_stage2` | second stage and its loads on `cm2g` (M11 to M14) | `o1p` `o1n` `cm2g` `outp` `outn` `vdd` `vss` |
| `chargeamp_cmfb1` | CMFB1 (MC1 to MC8) | `o1p` `o1n` `vref1` `vbp` `cm1o` `vdd` `vss` |
| `chargeamp_cmfb2` | CMFB2 (MD1 to MD8) | `outp` `outn` `vcm` `ibias` `cm2o` `vdd` `vss` |
| `chargeamp_reset` | the start-up pair's gate switches, the `rst` inverter and the reset path's bias and gate | `rst` `vcm` `ibias` `su` `rr` `rg` `vdd` `vss` |
| `chargeamp_feedback` | one side's C_F, R_F, reset stack and replica | `fb` `in` `rg` `rr` |
| `chargeamp_core` | the cells above, `chargeamp_feedback` twice (XFBP with `fb` on `fbp` and `in` on `inn`, XFBN with `fb` on `fbn` and `in` on `inp`), CMP and CMN | as `chargeamp`, with the break ports `fbp`, `fbn`, `cm1o`, `cm1g`, `cm2o`, `cm2g` |
| `chargeamp` | the core with its three break-port pairs strapped (`outp`/`fbp`, `outn`/`fbn`, `cm1o`/`cm1g` on `cm1`, `cm2o`/`cm2g` on `cm2`) | `inp` `inn` `outp` `outn` `vcm` `ibias` `rst` `vdd` `vss` |

A net is a port of a functional cell exactly when it is a port of the core or devices of another cell use it too, and the sizer refuses a split that breaks this rule. Inside `chargeamp_feedback` the devices and nets carry no side letter (CF, MF1, MF2, MRD1 onwards, MRR, and the nets `rf` and `rd1` onwards). The hand model, this note and the benches use the side's names, which put the letter of the instance's side before the trailing digits (MF1 of XFBP is MFP1, its `rf` is `rfp`). One function maps the names (`core_devices` in `alpine/size/topology.py`), and every reader of the core's devices goes through it.

The split changes no device and no net of the flat netlist. `tests/test_split.py` flattens `netlist/chargeamp_core.spice` and compares it, with inner nets matched by their connections, against the flat netlist of the core at commit b7fe0ba. `alpine check-predictions` at tt, run on a checkout of b7fe0ba and on the split schematic, reads the same figures to within 0.001 dB and 0.0002 degrees:

| Figure | Flat (b7fe0ba) | Split |
|---|---|---|
| gain | 66.0351 dB | 66.0361 dB |
| f_high | 127641 Hz | 127625 Hz |
| idd | 51.8294 uA | 51.8298 uA |
| pm_dm | 69.72676 deg | 69.72687 deg |
| pm_cm1 | 79.59957 deg | 79.59960 deg |
| pm_cm2 | 89.07428 deg | 89.07432 deg |
| pm_reset | 67.92201 deg | 67.92202 deg |
| dc_gain | 122.75423 dB | 122.75420 dB |

The operating point moves by about 0.1 mV, which we read as the solver taking the elements in another order. ngspice also deals out a seed's mismatch draws in element order, so every seeded draw on the split schematic (sign-off's samples, `alpine check` and the draws behind the guard bands) holds other samples of the same circuit than the same seed gave on the flat one. The figures below that name commit 39dbd8a were drawn on the flat netlist.

On the split schematic, sign-off's samples (the signoff run of `.ci/run` on a clean clone of commit c35f5c1) hold every binding row, but the worst pm_dm falls from 63.41 to 57.44 degrees. The worst sample is sample 1 at every corner (57.44, 57.55 and 57.83 degrees at tt, ss and ff), 12.5 degrees below the draw's mean of 69.97 degrees at tt. Its outputs settle 58 mV above `vcm` in the loop bench's op, the largest common-mode error of the 30 samples at tt, and over those 30 samples pm_dm falls as the common-mode error rises, with a correlation coefficient of -0.87 (read from each sample's first `op:` line and its `pm_dm_deg`). The offset of CMFB2, whose sense devices MD1 to MD4 have one finger each, therefore moves pm_dm, and the hand model's spread of the second stage does not hold it. The guard bands were drawn before this was seen.

C_F, R_F, C_M and the reset path sit inside the core, so that the loop benches see the same devices as the closed-loop benches. The schematics (`xschem/`), the netlists (`netlist/`) and the design file `designs/chargeamp.json` are generated; the design file holds every size, every prediction and the tolerance stated for it.

## Circuit

- **First stage.** An `nfet_01v8_lvt` pair (M1, M2) on an NMOS tail sink (M0) folds into PMOS cascodes (M5, M6) fed by PMOS sources (M3, M4). Below each first-stage output an NMOS cascode (M7, M8) stands on the sink M9 (M10), whose shared gate is `cm1g`.
- **Second stage.** NMOS common-source devices (M11, M12) with PMOS loads (M13, M14) on `cm2g`. There is no Miller capacitor across the stage.
- **CMFB1.** Two cross-coupled `pfet_01v8_lvt` pairs (MC1 to MC4), each with its own PMOS tail and its n-well on that tail, compare the first-stage outputs with `vref1`. The diode MC7 on the reference side drives `cm1o` and mirrors into M9 and M10. `vref1` is the gate of MR1, a diode replica of M11 at the same L and current density.
- **CMFB2.** Two cross-coupled `nfet_01v8_lvt` pairs (MD1 to MD4) compare `outp` and `outn` with `vcm`; the PMOS diode MD7 on the reference side drives `cm2o` and mirrors into M13 and M14. Both error amplifiers put their controlling diode on the reference side, which gives the loops their negative sense.
- **Compensation.** CMP and CMN (`cap_mim_m3_1`) run from each first-stage output to `cm1g`.
- **Feedback.** CFP and CFN are square `cap_mim_m3_1` plates, bottom plate on the output side. R_F is a pair of diode-connected `pfet_01v8` devices (L = 0.5 um) a side, gates and n-well on the middle node.
- **Bias.** MB1 takes `ibias`. The cascode biases come from long diode-connected devices (MB5, MB7), built from 4 um fingers in series where one finger is not long enough, so that each gives the cascode's VGS plus the lower device's vdsat and 150 mV at tt.

Every transistor is a set of `nf=1` fingers of 2 um at the table's lengths, and no instance carries `m=`.

### Feedback capacitance

The junctions and overlaps of R_F and of the reset stack's last finger sit across C_F: the pseudo-resistors' drains face their middle node's well, and the reset stack's drain at the input lies in the n-well of the output. Together they add 1.64 fF (ff, -40 C) to 1.97 fF (ss, 85 C) from each output to the opposite input (the device runs below, as `alpine size` of commit c61066a stored them in `designs/chargeamp.json`). Added by hand to the plan's 4.85 um plate, that is 51.8 fF at tt and 59.9 fF at ss, 64.46 dB, under the gain row even with infinite loop gain. The sizer therefore trims the plate before any layout, so that plate and parasitics make 49.85 fF at tt, the middle of the 49.2 fF to 50.5 fF that the plan's trim after extraction aims at. The plate comes out at 4.75 um, and the hand model then leaves 0.27 dB at ss and 0.14 dB at ff of the gain window. The trim after extraction then only has the wiring to take up.

The parasitic capacitance is device data: `alpine size` runs the two pseudo-resistors and two stack fingers alone, at the emitted geometry and the nine process and temperature points, and reads the current into the input at 1 kHz (`alpine/model/parasitics.py`, cached in `build/size/feedback/`). An AC run of the whole amplifier at tt (`tests/test_chargeamp.py`, on commit c61066a) reads 66.03 dB at 1 kHz, against 66.05 dB from C_PZT over plate and parasitics and 66.03 dB predicted, and 255 kHz for f_high against 270 kHz predicted.

### Start-up and reset

While `rst` is high:

- The start-up pair (M1S, M2S, the input pair's size) gets `vcm` on its gates through the transmission gate MS1/MS2 and shares the tail, so the output branches keep their current with both inputs at 0 V. With `rst` low, MS3 holds its gates at `vss`.
- The reset path joins each output to the opposite input in parallel with R_F. It is a stack of `pfet_01v8` fingers (MRDP1 to MRDP5, MRDN1 to MRDN5) with its n-well on the output. Its gate `rg` is the gate of a replica (MRRP, MRRN, source on the output) that carries about 1.4 nA from a chain of mirrors (MRS, MRQ, MRQ2, MRT, MRT2), so the stack sits in weak inversion at a resistance set by currents, not thresholds.

With `rst` low, MRU pulls `rg` to `vdd`, the stack is off with its gate above its well, MRE cuts the replica's current, and every device at an input has its junctions in a well on an input, an output or R_F's middle node.

The hand model takes the stack's small-signal resistance as N / (gm + gmbs) of one replica finger, which is exact for a long channel in weak inversion. It predicts 0.96 Gohm at tt. An op at tt with `rst` high and both inputs held 5 mV under the predicted output level (the check in `tests/test_chargeamp.py`, on commit c61066a) drives 9.67 pA through the stack at 10.1 mV, which is 0.87 Gohm small-signal once the weak-inversion law is taken out. At about 1 Gohm the zero that R_rst gives beta in reset lies near 3 kHz, well under the crossover near 170 kHz, and costs about 1 degree there.

Note that a weak-inversion stack carries at most about U_T / R_rst. Charging 100 pF by 0.9 V through it takes about (0.9 V / U_T) R_rst C_PZT, some 3.5 s at 1 Gohm, against the 125 ms to 1 s of a linear resistor. The `startup` bench therefore holds `rst` for 8 s, and the inputs settle within 2.9 s at every corner and crossing (Start-up below).

The pull-up MRU that holds `rg` at `vdd` with `rst` low was first drawn at L = 0.15 um. With `rst` high it is off, but it leaked 0.2 nA at tt, 27 C and up to 6 nA at ff, 85 C into `rg`, against the replica's 1.4 nA, so at 85 C the stack hardly conducted and the outputs fell to `vss` when `rst` was released. MRU is now 4 um long. With it, ngspice reads R_rst at 0.71 Gohm at tt, 26 % under the hand model's 0.96 Gohm, which the model's test lists as a miss.

## Devices

<!-- begin generated devices -->
Generated by `alpine chargeamp-doc` from `designs/chargeamp.json`; gm/ID and current from the hand model at tt, vcm = vdd/2.

| Device | Role | Type | Fingers | Finger width (um) | L (um) | gm/ID (1/V) | Current at tt (uA) |
|---|---|---|---|---|---|---|---|
| MB1 | ibias diode | `nfet_01v8` | 2 | 2 | 3.75 | 14.2 | 2 |
| MB2 | PMOS bias sink | `nfet_01v8` | 2 | 2 | 3.75 | 14.2 | 2.01 |
| MB3 | PMOS bias diode | `pfet_01v8` | 6 | 2 | 2.4 | 13.7 | 2.01 |
| MB4 | PMOS cascode bias sink | `nfet_01v8` | 2 | 2 | 3.75 | 14.3 | 1.98 |
| MB5 | PMOS cascode bias diode | `pfet_01v8` | 1 | 2 | 4 | 5.61 | 1.98 |
| MB6 | NMOS cascode bias source | `pfet_01v8` | 6 | 2 | 2.4 | 13.7 | 2 |
| MB7 (stack of 5) | NMOS cascode bias diode, series stack | `nfet_01v8` | 1 | 2 | 4 |  | 2.18 |
| MR2 | vref1 replica source | `pfet_01v8` | 3 | 2 | 2.4 | 13.7 | 1 |
| MR1 | vref1 replica of the second stage | `nfet_01v8` | 1 | 2 | 0.3 | 21.3 | 1 |
| M0 | tail sink | `nfet_01v8` | 16 | 2 | 3.75 | 14.3 | 15.7 |
| M1 | input pair | `nfet_01v8_lvt` | 8 | 2 | 1.45 | 18.5 | 7.84 |
| M2 | input pair | `nfet_01v8_lvt` | 8 | 2 | 1.45 | 18.5 | 7.84 |
| M1S | start-up pair, off unless rst | `nfet_01v8_lvt` | 8 | 2 | 1.45 |  |  |
| M2S | start-up pair, off unless rst | `nfet_01v8_lvt` | 8 | 2 | 1.45 |  |  |
| M3 | folding source | `pfet_01v8` | 36 | 2 | 2.4 | 13.7 | 11.8 |
| M4 | folding source | `pfet_01v8` | 36 | 2 | 2.4 | 13.7 | 11.8 |
| M5 | PMOS cascode | `pfet_01v8` | 16 | 2 | 1.7 | 15.9 | 3.98 |
| M6 | PMOS cascode | `pfet_01v8` | 16 | 2 | 1.7 | 15.9 | 3.98 |
| M7 | NMOS cascode | `nfet_01v8` | 4 | 2 | 1.5 | 18.2 | 3.98 |
| M8 | NMOS cascode | `nfet_01v8` | 4 | 2 | 1.5 | 18.2 | 3.98 |
| M9 | first-stage sink, CMFB1 gate | `nfet_01v8` | 4 | 2 | 3.45 | 14.6 | 3.98 |
| M10 | first-stage sink, CMFB1 gate | `nfet_01v8` | 4 | 2 | 3.45 | 14.6 | 3.98 |
| M11 | second stage | `nfet_01v8` | 4 | 2 | 0.3 | 21.1 | 4.6 |
| M12 | second stage | `nfet_01v8` | 4 | 2 | 0.3 | 21.1 | 4.6 |
| M13 | second-stage load, CMFB2 gate | `pfet_01v8` | 5 | 2 | 0.4 | 15.6 | 4.6 |
| M14 | second-stage load, CMFB2 gate | `pfet_01v8` | 5 | 2 | 0.4 | 15.6 | 4.6 |
| MC1 | CMFB1 sense | `pfet_01v8_lvt` | 8 | 2 | 1.05 | 15.2 | 1.95 |
| MC2 | CMFB1 reference | `pfet_01v8_lvt` | 8 | 2 | 1.05 | 15.1 | 2.04 |
| MC3 | CMFB1 sense | `pfet_01v8_lvt` | 8 | 2 | 1.05 | 15.2 | 1.95 |
| MC4 | CMFB1 reference | `pfet_01v8_lvt` | 8 | 2 | 1.05 | 15.2 | 1.95 |
| MC5 | CMFB1 tail | `pfet_01v8` | 12 | 2 | 2.4 | 13.7 | 3.99 |
| MC6 | CMFB1 tail | `pfet_01v8` | 12 | 2 | 2.4 | 13.7 | 3.99 |
| MC7 | CMFB1 diode, mirrors into M9 and M10 | `nfet_01v8` | 4 | 2 | 3.45 | 14.5 | 4.08 |
| MC8 | CMFB1 diode | `nfet_01v8` | 4 | 2 | 3.45 | 14.7 | 3.91 |
| MD1 | CMFB2 sense | `nfet_01v8_lvt` | 1 | 2 | 0.95 | 22.1 | 0.518 |
| MD2 | CMFB2 reference | `nfet_01v8_lvt` | 1 | 2 | 0.95 | 22.3 | 0.464 |
| MD3 | CMFB2 sense | `nfet_01v8_lvt` | 1 | 2 | 0.95 | 22.1 | 0.518 |
| MD4 | CMFB2 reference | `nfet_01v8_lvt` | 1 | 2 | 0.95 | 22.1 | 0.518 |
| MD5 | CMFB2 tail | `nfet_01v8` | 1 | 2 | 3.75 | 14.3 | 0.982 |
| MD6 | CMFB2 tail | `nfet_01v8` | 1 | 2 | 3.75 | 14.3 | 0.982 |
| MD7 | CMFB2 diode, mirrors into M13 and M14 | `pfet_01v8` | 1 | 2 | 0.4 | 15.6 | 0.928 |
| MD8 | CMFB2 diode | `pfet_01v8` | 1 | 2 | 0.4 | 15.3 | 1.04 |
| MS1 | start-up gate switch | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MS2 | start-up gate switch | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MS3 | start-up gate clamp | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MI1 | rst inverter | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MI2 | rst inverter | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRS | reset bias sink | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRE | reset bias enable | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRQ | reset bias diode | `pfet_01v8` | 16 | 2 | 0.5 |  |  |
| MRQ2 | reset bias source | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MRT | reset bias diode | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRT2 | reset replica sink | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRG | reset gate switch | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRU | reset gate pull-up | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MFP1 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MFP2 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MRRP | reset replica | `pfet_01v8` | 4 | 2 | 4 |  |  |
| MRDP (stack of 4) | reset device, series stack | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MFN1 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MFN2 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MRRN | reset replica | `pfet_01v8` | 4 | 2 | 4 |  |  |
| MRDN (stack of 4) | reset device, series stack | `pfet_01v8` | 1 | 2 | 4 |  |  |

| Capacitor | Role | Plate (um) | Top plate | Bottom plate | At tt (fF) |
|---|---|---|---|---|---|
| CFP | feedback capacitor | 4.75 x 4.75 | `inn` | `fbp` | 48.0 |
| CFN | feedback capacitor | 4.75 x 4.75 | `inp` | `fbn` | 48.0 |
| CMP | compensation capacitor | 53.7 x 53.7 | `o1p` | `cm1g` | 5799.6 |
| CMN | compensation capacitor | 53.7 x 53.7 | `o1n` | `cm1g` | 5799.6 |
<!-- end generated devices -->

## Sizing

`alpine size` runs optuna's TPE sampler (multivariate, seed 8, 200 trials) over the branch currents in whole microamperes, the gm/ID and L of ten device groups, C_M, the replica's finger count and the length of the reset stack. Finger counts follow from the tt tables: every finger of a group carries a whole fraction of 1 uA near the density that its gm/ID and L give, so each mirror ratio is a ratio of whole fingers. After that the two CMFB mirrors (M9 to MC7, M13 to MD7) are set once more from the operating point at tt, because the replica's VDS offset and the folding sources' output conductance move the currents that they must carry by up to a third.

The C_F plate is no variable; it follows from the parasitics across it (Feedback capacitance above). The objective is the current at tt over 80 uA plus the area estimate over 50000 um2. Each constraint is a row of the specification at tt, ss and ff, or a rule of the plan, with a guard band:

| Constraint | Limit | Guard band |
|---|---|---|
| gain at 1 kHz | 64.5 dB to 67.5 dB | drawn (Guard bands below) |
| f_high | at least 50 kHz | drawn |
| pm_dm | at least 50 degrees | drawn, scaled by each trial's own spread |
| each CMFB margin | at least 50 degrees | drawn |
| idd, with the 3 sigma CMFB1 offset | at most 80 uA | drawn, scaled by each trial's own spread |
| PSRR at 10 kHz | at least 60 dB | drawn |
| area estimate | at most 50000 um2 | 10000 um2 |
| open-loop gain at ss | at least 100 dB | 1 dB |
| margin in reset | at least 45 degrees | 5 degrees |
| R_rst at nine process and temperature points | 250 Mohm to 2 Gohm | 20 % |
| output branch current in reset, inputs at 0 V | at least half of its normal value | none |
| outputs' common mode against `vcm`, normal and reset | within 25 mV | none |
| every device on the tables' grid and both CMFB amplifiers in range, at the corners and the 18 points | | none |
| headroom at 18 points, `vcm` 0.80 V and 1.00 V | at least 50 mV | 20 mV |

The headroom constraint is evaluated only for a trial that holds all the others, because it costs 36 operating points. The design file records the run: the chosen trial, the number of feasible trials, the guard bands and the files they came from. When no trial is feasible, `alpine size` exits with code 3 and names every constraint that no trial met.

The sizer reads two committed inputs besides the tables and the mismatch coefficients: the guard bands (`designs/guards.toml`, written by `alpine guards`) and the wiring allowance (`designs/wiring.toml`). `designs/chargeamp.json` is a make target of those, the sizer's and the model's sources and the tables, so a layout or fault build does not size again while nothing it depends on has changed.

### Hand model

The operating point is solved from table lookups alone: the bias chain first, then the first stage, both CMFB loops and the second stage by damped fixed-point passes. R_F holds the inputs at the outputs' common mode. The two folding sources are evaluated apart, and M9 and M10 share what both leave, so a changed device on one side (the half-width fault) moves the whole operating point and the pair's split. Small-signal figures use the tables' gm, gds, gmbs, cgg and cgd at that point:

- The differential loop gain is beta times the open-loop gain. The pair's current reaches the first-stage output through the folding node, where the PMOS cascode's source competes with the folding node's capacitance. The first-stage output sees the impedance into each cascode's drain, each with its source node's capacitance (the folding node above, the sink's drain `sp` below), and C_M + C1. The second stage's pole is g_out2 / C2. The crossover and margin are read from the loop gain, the gain and f_high from the closed-loop response with each corner's C_F (area capacitance and dw from the kit's capacitor corner).
- CMFB1 is a two-pole loop with C_MIN = 2 C_M (1 + gm9 R1) at `cm1g`, the split second pole at the first-stage outputs and the right-half-plane zero gm9 / C_M. The sense pairs' tails add a pole, their devices' transconductance over the tail's capacitance (junctions, the reference device's gate and the tail's n-well).
- CMFB2 is a two-pole loop with the output node and `cm2g`, with its tails' pole in the same way.
- PSRR sums the paths that survive a 3 sigma threshold mismatch from the fitted coefficients: the pair's drains follow `vdd` through the cascode bias, the PMOS bias moves by the gds of its sink, and the second stage's loads see the whole supply step. It is an estimate, stated with a wide tolerance, and the `ac` bench with mismatch samples is its check.
- R_F is left out of the gain, because its pole lies far below 1 kHz.

#### Capacitance at the internal nodes

The tables' cgg and cgd hold the overlaps. The rest comes from runs of the emitted fingers, each at the nine process and temperature points and cached in `build/size/`:

| Node | What it carries besides the tables' gate capacitance |
|---|---|
| folding node `fp` | drain junctions of the pair, the idle start-up pair and M3, source junction of M5, the idle pair's drain overlap |
| cascode source `sp` | source junction of M7, drain junction of M9, M7's gate-source capacitance |
| first-stage output `o1p` | drain junctions of M5 and M7 |
| output `outp` | drain junctions of M11 and M13, and the load of the feedback network |
| `cm1g`, `cm2g` | drain junctions and overlaps of the diode and both reference devices |
| CMFB tails | junctions of the tail device and the pair, the reference device's gate-source capacitance |

- Junctions: one finger of each device with the netlist's AD, AS, PD and PS, its drain swept from 0.2 V forward to 1.9 V reverse, read as the model's capbd and capbs (`alpine/model/junctions.py`). Each node takes them at its own reverse bias from the hand model's levels. A run of one finger of `nfet_01v8` at tt agrees with a hand calculation from the kit's junction parameters within 1e-4 (`tests/test_junctions.py`), and the AC current into an off finger's drain equals capbd + cgdo within 0.02 % for every device.
- Load of the feedback network at each output: R_F, the reset stack and its replica load each output to ground through their junctions, overlaps and, mainly, the stack's gate, which `rg` holds at `vdd` while `rst` is low. Three structures of both sides (two stack fingers and one replica finger, then one more of each) give a fixed part and a step per stack finger and per replica finger, for differential and common-mode drive, with the part that reaches the opposite input left to C_F (`alpine/model/parasitics.py`). In those runs at tt, 27 C (`alpine size` of commit 39dbd8a) a stack finger of 2 um by 4 um adds 63 fF, a replica finger 17 fF in differential drive and nothing in common mode. The attempt-0 design (5 stack fingers, 4 replica fingers) so carried 383 fF on each output. An AC run of the loop bench's circuit on that design (commit 8b725db) at tt read 432 fF on the loading side of the differential break at 100 kHz, which is that load and C_F in series with C_PZT. `tests/test_parasitics.py` makes the same comparison on the committed design and holds it within 5 %. This load was the main cause of the model's 5 degrees of optimism in pm_dm.
- Wiring allowance: one figure a net, read from `designs/wiring.toml`.

#### Wiring allowance

Until the first extraction the allowance is an estimate. Magic's sky130A extraction rules give 12.37 aF/um2 and 40.99 aF/um per edge for met3 to substrate and 25.78 aF/um2 and 40.57 aF/um for met1, so a minimum-width line on met1 to met3 carries about 0.085 fF/um. Each net's route length is estimated from the floorplan of the plan (Layout flow, Core). The n-well of a well on a signal net adds 120 aF/um2.

| Net | Route (um) | Extra | Allowance (fF) |
|---|---|---|---|
| `fp`, `fn` | 120 | | 10 |
| `sp`, `sn` | 60 | | 5 |
| `o1p`, `o1n` | 300 | | 25 |
| `outp`, `outn` | 400 | the reset stack's n-well, about 250 um2 | 65 |
| `cm1o` | 100 | | 10 |
| `cm1g` | 250 | the bottom plates of CMP and CMN on met3 | 62 |
| `cm2o`, `cm2g` | 100, 200 | | 10, 17 |
| `t1a`, `t1b` | 50 | the sense pair's n-well, about 300 um2 | 40 |
| `t2a`, `t2b` | 50 | | 5 |

The design file's predictions carry the allowance (`corners`) and leave it out (`schematic`), so that the schematic's figures are held to the second and the sizer meets the first. On the committed design the allowance costs 0.8 to 0.9 degrees of pm_dm and 2.1 to 2.6 degrees of the CMFB2 margin (the two sets of predictions in the design file of commit 39dbd8a).

#### Spread of the second stage

The second stage's current follows `vref1`, so the replica MR1 against M11 and the offset of CMFB1's sense pairs move it together on both sides, and the second pole moves with it. The model takes one sigma of that current from the fitted Pelgrom coefficients (M11 and MR1 of unequal areas, and one sense pair) times M11's gm/ID, and gives the margin lost with the second stage one sigma under its current (`pm_dm_sigma_deg`) and the supply current's spread (`idd_sigma_ua`). On the attempt-0 design it gives 2.5, 2.2 and 2.9 degrees at tt, ss and ff (`alpine predict` of commit 39dbd8a on the design file of commit 8b725db, kept as `doc/studies/draws/chargeamp_8b725db.json`), against 2.8, 2.5 and 3.1 degrees in the draw of seed 1224, 100 samples a corner, on that design (Guard bands below).

## Predictions

<!-- begin generated predictions -->
Generated by `alpine chargeamp-doc` from the predictions in the design file.

| Figure | tt | ss | ff | Stated tolerance |
|---|---|---|---|---|
| gain at 1 kHz (dB) | 66.03 | 64.78 | 67.37 | +/- 0.2 |
| f_high (Hz) | 1.31e+05 | 1.11e+05 | 1.55e+05 | 25 % |
| pm_dm (deg) | 67.9 | 66.8 | 69.5 | +/- 2 |
| pm_dm without the wiring allowance (deg) | 68.6 | 67.5 | 70.2 | +/- 2 |
| pm_dm lost at one sigma of second-stage current (deg) | 2.7 | 2.4 | 3.1 |  |
| differential crossover (Hz) | 8.59e+04 | 7.18e+04 | 1.03e+05 |  |
| CMFB1 margin (deg) | 73.6 | 73.4 | 73.7 | +/- 10 |
| CMFB2 margin (deg) | 79.3 | 79 | 80.5 | +/- 10 |
| C_MIN at cm1g (F) | 1.36e-07 | 1.25e-07 | 1.33e-07 |  |
| open-loop gain (dB) | 123 | 121.2 | 123.9 | +/- 6 |
| idd with 3 sigma CMFB1 offset (uA) | 53.9 | 48.3 | 59.8 | 10 % |
| idd spread of the second stage, one sigma (uA) | 1.3 | 1 | 1.7 |  |
| PSRR at 10 kHz, 3 sigma (dB) | 68.9 | 69.5 | 67.3 | +/- 15 |
| C_F with the parasitics across it (fF) | 49.8 | 57.6 | 42.7 |  |
| R_rst (ohm) | 4.11e+08 | 4.69e+08 | 4.4e+08 | 100 % |
| reset zero's phase cost (deg) | 5.2 | 4.7 | 4.7 |  |
| pm in reset (deg) | 67.8 | 67.9 | 69.8 | +/- 10 |
| area estimate (um2) | 15514 | | | |
<!-- end generated predictions -->

## Levels

<!-- begin generated levels -->
Generated by `alpine chargeamp-doc`; hand-model levels in volts.

| Node | tt, vcm 0.9 V | ss -40 C 1.89 V, vcm 0.8 V | ss -40 C 1.71 V, vcm 0.8 V |
|---|---|---|---|
| NMOS bias (ibias) | 0.668 | 0.715 | 0.715 |
| PMOS bias | 0.722 | 0.703 | 0.524 |
| PMOS cascode bias | 0.460 | 0.485 | 0.307 |
| NMOS cascode bias | 0.989 | 0.972 | 0.969 |
| vref1 | 0.628 | 0.692 | 0.691 |
| pair tail | 0.337 | 0.195 | 0.196 |
| folding node | 1.552 | 1.683 | 1.504 |
| first-stage output | 0.631 | 0.699 | 0.697 |
| sink drain | 0.294 | 0.232 | 0.231 |
| CMFB1 gate | 0.665 | 0.715 | 0.713 |
| output common mode | 0.905 | 0.797 | 0.800 |
| CMFB2 gate | 0.843 | 0.791 | 0.613 |
| least margin (mV) | 136.5 (M3) | 99.3 (M0) | 100.4 (M0) |
<!-- end generated levels -->

## Headroom on the schematic

The `headroom` bench (`benches/headroom.sp`, written by `alpine bench headroom`) takes the op with `rst` high, releases `rst` at 2 us and reads every saturated device's VDS and vdsat at 60 us, at `vcm` = `vdd`/2, 0.80 V, 0.90 V and 1.00 V. A bare op with `rst` low can land in the second DC solution with both outputs at `vss` (the state that `rst` clears at power-up), and did so here at several points. ngspice's transient op is switched off, so an op that does not converge fails the run. gmin is 1e-15 S in this bench: every junction at an input sits in a well on an input or an output, so gmin only shunts R_F, and below 1e-15 S the op at -40 C does not converge.

The schematic meets the row at all 18 points, with 81.1 mV at ff, 85 C and 1.89 V on MC2, the CMFB1 reference device, against 50 mV. The tail sink keeps at least 123.8 mV at `vcm` = 0.80 V. The hand model's least margin lies within 1 mV of the bench at every point.

Run: `signoff sim signoff/chargeamp.toml headroom --schematic` on commit c61066a, 2026-12-24. The hand model's column is the least over the same four `vcm` levels, from the design file of that commit.

| Point | Bench, least margin (mV) | Device | Hand model (mV) | Device |
|---|---|---|---|---|
| tt -40 C 1.71 V | 100.4 | M3 | 100.5 | M3 |
| tt -40 C 1.89 V | 100.4 | M3 | 100.5 | M3 |
| tt 27 C 1.71 V | 115.6 | M3 | 115.5 | M3 |
| tt 27 C 1.89 V | 115.5 | M3 | 115.4 | M3 |
| tt 85 C 1.71 V | 126.6 | M3 | 126.6 | M3 |
| tt 85 C 1.89 V | 126.5 | M3 | 126.5 | M3 |
| ss -40 C 1.71 V | 96.6 | M3 | 96.7 | M3 |
| ss -40 C 1.89 V | 96.5 | M3 | 96.6 | M3 |
| ss 27 C 1.71 V | 111.7 | M3 | 111.7 | M3 |
| ss 27 C 1.89 V | 111.6 | M3 | 111.6 | M3 |
| ss 85 C 1.71 V | 122.8 | M3 | 122.8 | M3 |
| ss 85 C 1.89 V | 122.6 | M3 | 122.6 | M3 |
| ff -40 C 1.71 V | 104.1 | M3 | 104.1 | M3 |
| ff -40 C 1.89 V | 104.2 | M3 | 104.2 | M3 |
| ff 27 C 1.71 V | 119.2 | M3 | 119.2 | M3 |
| ff 27 C 1.89 V | 119.2 | M3 | 119.1 | M3 |
| ff 85 C 1.71 V | 81.3 | MC2 | 82.0 | MC2 |
| ff 85 C 1.89 V | 81.1 | MC2 | 81.8 | MC2 |

## Reset operating point

With `rst` high and both inputs held at 0 V by sources, the op lands with both outputs within 7 mV of `vcm` and the output branches at their normal current. The input pair carries under 1 nA and the start-up pair the whole tail.

Run: `alpine.bench.headroom.operating_point` (the op of `tests/test_chargeamp.py`) on `netlist/chargeamp.spice` of commit c61066a at each corner's process, temperature, `vdd` and `ibias`, 2026-12-24.

| Corner | vcm (V) | outp (V) | outn (V) | Hand model (V) | Output branch (uA) | Hand model (uA) | Normal operation, hand model (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.900 | 0.904 | 0.904 | 0.899 | 4.97 | 4.97 | 4.97 |
| ss | 0.855 | 0.862 | 0.862 | 0.857 | 4.50 | 4.50 | 4.50 |
| ff | 0.945 | 0.943 | 0.943 | 0.940 | 5.44 | 5.44 | 5.44 |

## Guard bands

Each guard band of a row that mismatch spreads comes from a draw of mismatch samples on the schematic with seeds other than sign-off's, 100 samples a corner (`alpine check --samples 100 --seed N --out FOLDER`, then `alpine guards`). Sign-off's own 30 samples on the extracted netlist are a fresh draw, so a band that covers only the worst of those 30 would be beaten about half the time. At each corner the band is the prediction's optimism against the draw's mean, plus 3.5 times sigma, plus a shift for the layout. The row's band is the greatest over the corners.

- Sigma is the sample deviation taken at its upper 95 % confidence bound (a factor of 1.134 at 100 samples), because a band that rests on 3.5 estimated sigma would cover only about 3.1 true sigma.
- The shift is half the move that the wiring allowance makes in the prediction, where it hurts. The sizer's own prediction carries the allowance already, so the half covers the allowance's error until an extraction replaces it.
- PSRR in dB is a ratio to a supply gain that mismatch alone causes, so that gain has zero mean and the dB figure is far from normal (71 dB to 144 dB in the draw of seed 1224 on commit 8b725db, with mean less 3.5 sigma at 52 dB). Its spread is taken on the linear supply gain as the root mean square, and its edge is the figure at 3.5 times that gain.
- Each CMFB loop gets its own band, and the greater stands.
- pm_dm and idd follow the second stage's current, whose spread the design sets. Their bands are not fixed numbers: the draw gives each corner a scale, the drawn sigma over the hand model's own (Spread of the second stage), and every trial's band is the draw's bias and shift plus 3.5 times the trial's own model sigma times that scale.
- A drawn band replaces a fixed one of the sizer only where it is greater.

The design review of this rule (Design review of the channel plan, fourth round) asked for the confidence bound, the separate CMFB loops, the fixed 5 dB floor of PSRR and a draw on every chosen design.

## Schematic check

### Attempts

| Attempt | pm_dm guard band | Result |
|---|---|---|
| 0 | 5 degrees | trial 104 of 200 (54 feasible), on commit 8b725db; 49.2 degrees at ss in sign-off's sample 21 |
| 1 | 14 degrees | no feasible trial in 200 (`alpine size`, exit 3) |
| 2 | 10 degrees | trial 152 of 200 (56 feasible), pm_dm predicted lower at ss than attempt 0; not adopted |
| 3a | 10.7 degrees from the draw of seed 1224 on attempt 0, with the mended hand model | trial 142 of 200 (2 feasible), on a working tree that was not committed. Sign-off's 30 samples held every row but sample 23, which lost the working state at every corner, and a draw of seed 2412 (100 samples, `signoff sim ... ac loop --schematic --samples 100 --seed 2412` on that tree) put pm_dm's mean less 3.5 sigma at 48.8 degrees (tt) and 48.7 degrees (ss), because its sigma grew to 4.2 to 4.8 degrees. Not adopted. |
| 3b | the rule above, scaled by each trial's spread, from the same draw | trial 161 of 200 (53 feasible), the committed design |

Attempt 3a showed that the design sets its own spread: its CMFB1 sense pairs were smaller and its second stage ran at a higher gm/ID, so the second stage's current spread more. A fixed band from another design's draw does not follow that, and the scaled band does.

### Sign-off's samples

`alpine check` (the `ac` and `loop` benches on the schematic, sign-off's 30 fixed-seed samples at tt, ss and ff) holds every binding row on the committed design. Every sample found the working state.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| gain (dB) | 66.029 to 66.044 | 64.752 to 64.769 | 67.364 to 67.378 | 64.5 to 67.5 |
| f_high (kHz), least | 119.7 | 102.5 | 137.8 | at least 50 |
| pm_dm (deg), least | 63.85 | 63.41 | 64.75 | at least 50 |
| pm_cmfb (deg), least | 78.67 | 78.45 | 78.64 | at least 50 |
| idd (uA), greatest | 58.2 | 51.4 | 66.1 | at most 80 |
| psrr (dB), least | 76.2 | 76.5 | 74.9 | at least 60 |
| dc_gain (dB, stretch), least | 121.7 | 119.8 | 122.4 | at least 110 |
| f_low (Hz, stretch), greatest | 0.20 | 69.0 | 0.0056 | at most 100 |
| pm_reset (deg), no samples | 67.92 | 70.91 | 68.19 | at least 45 |

Run: `signoff sim signoff/chargeamp.toml ac loop --schematic` on the design of commit 39dbd8a, with dc_gain from the same runs' logs read again by the loop bench's reader of that commit (the run itself printed none in 9 of 90 runs under the reader's earlier 5 degree bound).

### Draw of other seeds

The draw of seed 2412, 100 samples a corner, on the committed design is the score against the rule; it gates nothing.

| Row | Corner | Mean | Sigma | Worst of 100 | Mean less 3.5 sigma (or plus) | Limit |
|---|---|---|---|---|---|---|
| pm_dm (deg) | tt | 69.73 | 2.97 | 61.35 | 59.3 | at least 50 |
| pm_dm (deg) | ss | 68.57 | 2.74 | 60.96 | 59.0 | at least 50 |
| pm_dm (deg) | ff | 71.47 | 3.17 | 62.34 | 60.4 | at least 50 |
| idd (uA) | ff | 57.68 | 3.61 | 68.2 | 70.3 | at most 80 |
| psrr (dB) | ff | 83.9 (the rms supply gain's figure) | | 74.6 | 73.0 (the rms rule's edge) | at least 60 |
| pm_cmfb (deg) | ss | | | 78.65 | | at least 50 |
| f_high (kHz) | ss | 107.1 | 1.6 | 101.9 | 101.4 | at least 50 |
| gain (dB) | ss and ff | 64.761, 67.371 | 0.006 | 64.740, 67.383 | 64.739, 67.392 | 64.5 to 67.5 |

No sample misses a row. With this draw's own statistics the committed design still meets the rule: its bands come to 11.7 degrees for pm_dm (model scales 1.26, 1.31 and 1.20 against 1.23, 1.28 and 1.20 from the first draw), 12.2 uA for idd, 8.4 degrees for pm_cmfb and 0 dB for PSRR, and the predictions beat every limit by more. Run: `signoff sim signoff/chargeamp.toml ac loop --schematic --samples 100 --seed 2412` on the design of commit 39dbd8a. The values are in `doc/studies/draws/seed2412_attempt3.csv`, and the first draw's, of seed 1224 on commit 8b725db, in `doc/studies/draws/seed1224_8b725db.csv`.

### Predictions against ngspice

Without mismatch, the hand model's pm_dm (without the wiring allowance) against the `loop` bench on the schematic:

| Design | tt | ss | ff |
|---|---|---|---|
| attempt 0 (commit 8b725db), predicted / ngspice | 57.56 / 58.10 | 55.84 / 56.23 | 60.43 / 60.99 |
| committed, predicted / ngspice | 68.61 / 69.73 | 67.54 / 68.55 | 70.21 / 71.54 |

The stated tolerance of pm_dm is 2 degrees, down from 10. Before the capacitances of the internal nodes and the feedback network's load went in, the model read 63.0 degrees against 58.1 at tt on attempt 0. Runs: `signoff sim signoff/chargeamp.toml loop --schematic --samples 0` at each corner on each design. `tests/test_predict.py` holds the prediction at ss to the same run within the tolerance.

`alpine check-predictions` (run by `make test`) runs the `ac` and `loop` benches at tt without mismatch and holds each figure to the tolerance stated in the design file, against the predictions without the wiring allowance. On the committed design:

| Figure | Predicted | ngspice | Tolerance |
|---|---|---|---|
| gain_db | 66.035 | 66.035 | 0.2 dB |
| f_high_hz | 131.2 kHz | 127.6 kHz | 25 % |
| idd_ua | 53.9 | 51.8 | 10 % |
| pm_dm_deg | 68.6 | 69.7 | 2 degrees |
| pm_cm1_deg | 73.9 | 79.6 | 10 degrees |
| pm_cm2_deg | 83.3 | 89.1 | 10 degrees |

Both CMFB margins read 5 to 6 degrees pessimistic. For CMFB2, `rg` follows the outputs' common mode through the reset stack's gate at a few MHz, where the MOS pull-up no longer holds it, so the stack loads the outputs less there than the load run (at 100 kHz, `rg` held at `vdd`) assumes.

The Miller-factor fault (`tests/faults/miller_factor.patch`) takes the factor off C_M in the CMFB1 loop. `alpine predict` then predicts a negative CMFB1 margin and `alpine check-predictions` fails on `pm_cm1_deg`.

### Benches

| Bench | Cell | What it runs |
|---|---|---|
| `ac` | `chargeamp` | op, AC from the sensor (1 mHz to 100 MHz), spot runs at 1 kHz and 10 kHz from the sensor and from `vdd` |
| `loop` | `chargeamp_core` | Tian's double injection at each break in turn, the other loops closed; the differential break once more with `rst` high |
| `startup` | `chargeamp` | ramp of `vdd`, `ibias` and `vcm` in 10 us from discharged nodes, `rst` held 8 s, read 1 ms after release |
| `noise` | `chargeamp` | noise of the differential output, referred to the sensor's charge through the bench's own transfer |
| `rf` | `chargeamp_core` | conductance between each feedback terminal and its input at 1 uHz, at three values of gmin |

With `rst` low the amplifier has a second DC solution with both outputs at `vss`. Every bench therefore takes an op with `rst` high first, where the start-up pair leaves only the working state, starting from the hand model's levels of the run's corner (which the deck selects by `ibias_scale`). Its levels, R_F's middle nodes among them, become the nodesets of the op with `rst` low after a `reset`. Every post step refuses an op whose outputs lie more than 100 mV from `vcm`. With the corner's levels alone, all 30 of sign-off's ff samples of the committed design landed at `vss`, as did the crossings ss at -40 C and ff at 85 C and 1.71 V. ngspice's transient op is switched off in every bench. gmin is 1e-15 S in `ac`, `loop`, `noise` and `startup`. The `loop` bench reads the open-loop gain (`dc_gain_db`) as the differential outputs over the differential inputs of its voltage run at 10 Hz, taken back to DC through the dominant pole (|A| / cos of its phase), and refuses a lag over 15 degrees. T/beta is no reading there, because R_F's pole near 69 Hz at ss moves beta. At tt the reading agrees with T/beta within 0.5 dB (`tests/test_loop.py`). At tt that carries 2.4 % of the input's DC conductance, from the slope in gmin that the `rf` bench measures (run of Noise and R_F below).

### Start-up

The sensor halves return to `vss`, so the inputs start at 0 V and the reset path must charge 100 pF each. At all 18 points the worst of the three distances (inputs' and outputs' common mode against the op's output level, differential output) 1 ms after release is 1.88 mV (tt, -40 C, 1.71 V), against 50 mV. The inputs reach within 10 mV of their level after 0.7 s to 1.5 s, sooner than before because R_rst is now 0.41 Gohm at tt. Run: `signoff sim signoff/chargeamp.toml startup --schematic` on the design of commit 39dbd8a.

The row runs without mismatch samples, and there the release is clean. With mismatch it is not. Releasing `rst` turns the start-up pair off, so its share of the input offset leaves, and the charge amplifier turns that step into output by its noise gain, (C_PZT + C_F) / C_F, about 2000. In two draws of the kit's mismatch models at tt (`.option seed` 5 and 17) the differential output moves by 88 mV and 345 mV within 1 ms of release, and in other draws it rails. This is a listed miss (`tests/test_startup.py`, test_release_keeps_the_outputs_with_mismatch). A cure needs the start-up pair off while the reset path still holds the inputs, long enough for the loop to settle through R_rst (5 R_rst C_PZT, about 0.2 s), which is a change of the reset sequence and comes with its own review.

### Noise and R_F

The charge noise from 100 Hz to 50 kHz reads 1.25 fC at tt, 1.38 fC at ss and 1.11 fC at ff on the committed design, against the stretch row's 0.5 fC (`signoff sim signoff/chargeamp.toml noise --schematic` on the design of commit 39dbd8a). On the earlier design of commit 8ce2af8 (1.43 fC at tt) the flicker noise of M9 and M10 gives 56 % of the output noise power, the pair's flicker 15 %, M3 and M4 9 % and the pair's thermal noise 8.6 %, from a run of the same deck that printed ngspice's noise contributions by device (a one-off run, not a bench of the repository). The bench's integral agrees with ngspice's own input-referred total within 0.07 %.

R_F reads 4.8e13 ohm at tt and 1.2e11 ohm at ss. The resistance between each feedback terminal and its input is 1.6e13 ohm at tt, because the reset stack's last drain junction lies in the output's n-well, straight across R_F, and conducts about twice what R_F does. The plan allows the reset path 10 % of R_F's conductance, so this is a listed miss. At ff, -40 C no op converges at a gmin under 1 % of R_F, and the bench fails there. f_low follows from the input conductance and C_F, 69 Hz at ss. Run: `signoff sim signoff/chargeamp.toml rf --schematic` at each corner without mismatch, on the design of commit 39dbd8a, which reads the same figures as the design of commit 8ce2af8.

## Open points

- With mismatch, the release of `rst` moves the differential output by hundreds of millivolts (Start-up above). The `startup` row does not see it.
- The CMFB margins read 5 to 6 degrees pessimistic in the hand model.
- The wiring allowance is an estimate until the first extraction replaces it.
- The charge noise is three times the stretch row, mostly from the flicker noise of the first-stage sinks.
- The reset stack's junction across R_F breaks the plan's 10 % rule for the reset path's off conductance.
- The binding rows stay in `signoff/pending` until the amplifier has a layout.
