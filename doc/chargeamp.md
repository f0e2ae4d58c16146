# Charge amplifier at transistor level

The amplifier is a two-stage fully differential op amp with C_M compensation into the CMFB1 gate node, sized by `alpine size` from our gm/ID tables and drawn as three xschem cells:

| Cell | Contents |
|---|---|
| `chargeamp_bias` | `ibias` diode, PMOS bias, both cascode biases, the `vref1` replica |
| `chargeamp_core` | both stages, CMFB1 and CMFB2, the start-up pair and its switches, C_F, R_F, C_M, the reset path, the bias cell |
| `chargeamp` | the core with its three break-port pairs strapped (`outp`/`fbp`, `outn`/`fbn`, `cm1o`/`cm1g` on `cm1`, `cm2o`/`cm2g` on `cm2`) |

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
| MB1 | ibias diode | `nfet_01v8` | 4 | 2 | 3.75 | 17.3 | 2 |
| MB2 | PMOS bias sink | `nfet_01v8` | 4 | 2 | 3.75 | 17.3 | 2.01 |
| MB3 | PMOS bias diode | `pfet_01v8` | 4 | 2 | 2.65 | 11.9 | 2.01 |
| MB4 | PMOS cascode bias sink | `nfet_01v8` | 4 | 2 | 3.75 | 17.4 | 1.98 |
| MB5 | PMOS cascode bias diode | `pfet_01v8` | 1 | 2 | 4 | 5.61 | 1.98 |
| MB6 | NMOS cascode bias source | `pfet_01v8` | 4 | 2 | 2.65 | 11.9 | 2 |
| MB7 (stack of 5) | NMOS cascode bias diode, series stack | `nfet_01v8` | 1 | 2 | 4 |  | 2.18 |
| MR2 | vref1 replica source | `pfet_01v8` | 4 | 2 | 2.65 | 11.9 | 2.01 |
| MR1 | vref1 replica of the second stage | `nfet_01v8` | 2 | 2 | 0.25 | 21.6 | 2.01 |
| M0 | tail sink | `nfet_01v8` | 32 | 2 | 3.75 | 17.4 | 15.7 |
| M1 | input pair | `nfet_01v8_lvt` | 8 | 2 | 1.45 | 18.5 | 7.83 |
| M2 | input pair | `nfet_01v8_lvt` | 8 | 2 | 1.45 | 18.5 | 7.83 |
| M1S | start-up pair, off unless rst | `nfet_01v8_lvt` | 8 | 2 | 1.45 |  |  |
| M2S | start-up pair, off unless rst | `nfet_01v8_lvt` | 8 | 2 | 1.45 |  |  |
| M3 | folding source | `pfet_01v8` | 26 | 2 | 2.65 | 11.9 | 12.8 |
| M4 | folding source | `pfet_01v8` | 26 | 2 | 2.65 | 11.9 | 12.8 |
| M5 | PMOS cascode | `pfet_01v8` | 20 | 2 | 1.6 | 16 | 4.97 |
| M6 | PMOS cascode | `pfet_01v8` | 20 | 2 | 1.6 | 16 | 4.97 |
| M7 | NMOS cascode | `nfet_01v8` | 5 | 2 | 1.75 | 17.7 | 4.97 |
| M8 | NMOS cascode | `nfet_01v8` | 5 | 2 | 1.75 | 17.7 | 4.97 |
| M9 | first-stage sink, CMFB1 gate | `nfet_01v8` | 5 | 2 | 2.9 | 15.4 | 4.97 |
| M10 | first-stage sink, CMFB1 gate | `nfet_01v8` | 5 | 2 | 2.9 | 15.4 | 4.97 |
| M11 | second stage | `nfet_01v8` | 4 | 2 | 0.25 | 21.3 | 4.66 |
| M12 | second stage | `nfet_01v8` | 4 | 2 | 0.25 | 21.3 | 4.66 |
| M13 | second-stage load, CMFB2 gate | `pfet_01v8` | 5 | 2 | 0.4 | 15.6 | 4.66 |
| M14 | second-stage load, CMFB2 gate | `pfet_01v8` | 5 | 2 | 0.4 | 15.6 | 4.66 |
| MC1 | CMFB1 sense | `pfet_01v8_lvt` | 13 | 2 | 0.95 | 17.7 | 0.976 |
| MC2 | CMFB1 reference | `pfet_01v8_lvt` | 13 | 2 | 0.95 | 17.6 | 1.02 |
| MC3 | CMFB1 sense | `pfet_01v8_lvt` | 13 | 2 | 0.95 | 17.7 | 0.976 |
| MC4 | CMFB1 reference | `pfet_01v8_lvt` | 13 | 2 | 0.95 | 17.7 | 0.976 |
| MC5 | CMFB1 tail | `pfet_01v8` | 4 | 2 | 2.65 | 11.9 | 2 |
| MC6 | CMFB1 tail | `pfet_01v8` | 4 | 2 | 2.65 | 11.9 | 2 |
| MC7 | CMFB1 diode, mirrors into M9 and M10 | `nfet_01v8` | 2 | 2 | 2.9 | 15.3 | 2.05 |
| MC8 | CMFB1 diode | `nfet_01v8` | 2 | 2 | 2.9 | 15.5 | 1.95 |
| MD1 | CMFB2 sense | `nfet_01v8_lvt` | 1 | 2 | 1.35 | 21.2 | 0.51 |
| MD2 | CMFB2 reference | `nfet_01v8_lvt` | 1 | 2 | 1.35 | 21.5 | 0.471 |
| MD3 | CMFB2 sense | `nfet_01v8_lvt` | 1 | 2 | 1.35 | 21.2 | 0.51 |
| MD4 | CMFB2 reference | `nfet_01v8_lvt` | 1 | 2 | 1.35 | 21.2 | 0.51 |
| MD5 | CMFB2 tail | `nfet_01v8` | 2 | 2 | 3.75 | 17.4 | 0.981 |
| MD6 | CMFB2 tail | `nfet_01v8` | 2 | 2 | 3.75 | 17.4 | 0.981 |
| MD7 | CMFB2 diode, mirrors into M13 and M14 | `pfet_01v8` | 1 | 2 | 0.4 | 15.5 | 0.942 |
| MD8 | CMFB2 diode | `pfet_01v8` | 1 | 2 | 0.4 | 15.4 | 1.02 |
| MS1 | start-up gate switch | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MS2 | start-up gate switch | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MS3 | start-up gate clamp | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MI1 | rst inverter | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MI2 | rst inverter | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MFP1 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MFP2 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MFN1 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MFN2 | R_F pseudo-resistor | `pfet_01v8` | 1 | 2 | 0.5 |  |  |
| MRS | reset bias sink | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRE | reset bias enable | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRQ | reset bias diode | `pfet_01v8` | 16 | 2 | 0.5 |  |  |
| MRQ2 | reset bias source | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MRT | reset bias diode | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRT2 | reset replica sink | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRRP | reset replica | `pfet_01v8` | 4 | 2 | 4 |  |  |
| MRRN | reset replica | `pfet_01v8` | 4 | 2 | 4 |  |  |
| MRG | reset gate switch | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRU | reset gate pull-up | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MRDP (stack of 5) | reset device, series stack | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MRDN (stack of 5) | reset device, series stack | `pfet_01v8` | 1 | 2 | 4 |  |  |

| Capacitor | Role | Plate (um) | Top plate | Bottom plate | At tt (fF) |
|---|---|---|---|---|---|
| CFP | feedback capacitor | 4.75 x 4.75 | `inn` | `fbp` | 48.0 |
| CFN | feedback capacitor | 4.75 x 4.75 | `inp` | `fbn` | 48.0 |
| CMP | compensation capacitor | 35.21 x 35.21 | `o1p` | `cm1g` | 2500.7 |
| CMN | compensation capacitor | 35.21 x 35.21 | `o1n` | `cm1g` | 2500.7 |
<!-- end generated devices -->

## Sizing

`alpine size` runs optuna's TPE sampler (multivariate, seed 8, 200 trials) over the branch currents in whole microamperes, the gm/ID and L of ten device groups, C_M, the replica's finger count and the length of the reset stack. Finger counts follow from the tt tables: every finger of a group carries a whole fraction of 1 uA near the density that its gm/ID and L give, so each mirror ratio is a ratio of whole fingers. After that the two CMFB mirrors (M9 to MC7, M13 to MD7) are set once more from the operating point at tt, because the replica's VDS offset and the folding sources' output conductance move the currents that they must carry by up to a third.

The C_F plate is no variable; it follows from the parasitics across it (Feedback capacitance above). The objective is the current at tt over 80 uA plus the area estimate over 50000 um2. Each constraint is a row of the specification at tt, ss and ff, or a rule of the plan, with a guard band:

| Constraint | Limit | Guard band |
|---|---|---|
| gain at 1 kHz | 64.5 dB to 67.5 dB | 0.05 dB |
| f_high | at least 50 kHz | 10 % |
| pm_dm, each CMFB margin | at least 50 degrees | 5 degrees |
| idd, with the 3 sigma CMFB1 offset | at most 80 uA | 5 uA |
| PSRR at 10 kHz | at least 60 dB | 5 dB |
| area estimate | at most 50000 um2 | 10000 um2 |
| open-loop gain at ss | at least 100 dB | 1 dB |
| margin in reset | at least 45 degrees | 5 degrees |
| R_rst at nine process and temperature points | 250 Mohm to 2 Gohm | 20 % |
| output branch current in reset, inputs at 0 V | at least half of its normal value | none |
| outputs' common mode against `vcm`, normal and reset | within 25 mV | none |
| every device on the tables' grid and both CMFB amplifiers in range, at the corners and the 18 points | | none |
| headroom at 18 points, `vcm` 0.80 V and 1.00 V | at least 50 mV | 20 mV |

The headroom constraint is evaluated only for a trial that holds all the others, because it costs 36 operating points. The design file records the run: the chosen trial, the number of feasible trials and the guard bands. When no trial is feasible, `alpine size` exits with code 3 and names every constraint that no trial met.

### Hand model

The operating point is solved from table lookups alone: the bias chain first, then the first stage, both CMFB loops and the second stage by damped fixed-point passes. R_F holds the inputs at the outputs' common mode. The two folding sources are evaluated apart, and M9 and M10 share what both leave, so a changed device on one side (the half-width fault) moves the whole operating point and the pair's split. Small-signal figures use the tables' gm, gds, gmbs, cgg and cgd at that point:

- The differential loop gain is beta times the open-loop gain, with C_M + C1 at the first-stage output, the folding node's pole and the second stage's pole g_out2 / C2. The crossover and margin are read from the loop gain, the gain and f_high from the closed-loop response with each corner's C_F (area capacitance and dw from the kit's capacitor corner).
- CMFB1 is a two-pole loop with C_MIN = 2 C_M (1 + gm9 R1) at `cm1g`, the split second pole at the first-stage outputs and the right-half-plane zero gm9 / C_M.
- CMFB2 is a two-pole loop with the output node and `cm2g`.
- PSRR sums the paths that survive a 3 sigma threshold mismatch from the fitted coefficients: the pair's drains follow `vdd` through the cascode bias, the PMOS bias moves by the gds of its sink, and the second stage's loads see the whole supply step. It is an estimate, stated with a wide tolerance, and the `ac` bench with 30 samples is its check.
- Junction capacitances are not in the tables, so they are left out at the internal nodes. Those across C_F come from the device runs of Feedback capacitance. R_F is left out of the gain, because its pole lies far below 1 kHz.

## Predictions

<!-- begin generated predictions -->
Generated by `alpine chargeamp-doc` from the predictions in the design file.

| Figure | tt | ss | ff | Stated tolerance |
|---|---|---|---|---|
| gain at 1 kHz (dB) | 66.03 | 64.77 | 67.36 | +/- 0.2 |
| f_high (Hz) | 2.7e+05 | 2.27e+05 | 3.18e+05 | 25 % |
| pm_dm (deg) | 63 | 61.3 | 65.9 | +/- 10 |
| differential crossover (Hz) | 1.7e+05 | 1.42e+05 | 2.04e+05 |  |
| CMFB1 margin (deg) | 82.6 | 82.6 | 82.8 | +/- 10 |
| CMFB2 margin (deg) | 84.2 | 83.9 | 85.4 | +/- 10 |
| C_MIN at cm1g (F) | 6.05e-08 | 5.63e-08 | 5.81e-08 |  |
| open-loop gain (dB) | 120.1 | 118.4 | 120.7 | +/- 6 |
| idd with 3 sigma CMFB1 offset (uA) | 52.7 | 47.1 | 58.7 | 10 % |
| PSRR at 10 kHz, 3 sigma (dB) | 66.6 | 67.3 | 65 | +/- 15 |
| C_F with the parasitics across it (fF) | 49.8 | 57.6 | 42.7 |  |
| R_rst (ohm) | 9.65e+08 | 1.18e+09 | 9.79e+08 | 100 % |
| reset zero's phase cost (deg) | 1.1 | 0.95 | 1.1 |  |
| pm in reset (deg) | 71.2 | 70.2 | 73.5 | +/- 10 |
| area estimate (um2) | 12581 | | | |
<!-- end generated predictions -->

## Levels

<!-- begin generated levels -->
Generated by `alpine chargeamp-doc`; hand-model levels in volts.

| Node | tt, vcm 0.9 V | ff 85 C 1.89 V, vcm 0.8 V | ss -40 C 1.71 V, vcm 0.8 V |
|---|---|---|---|
| NMOS bias (ibias) | 0.625 | 0.580 | 0.678 |
| PMOS bias | 0.681 | 0.859 | 0.492 |
| PMOS cascode bias | 0.460 | 0.607 | 0.308 |
| NMOS cascode bias | 0.989 | 1.011 | 0.969 |
| vref1 | 0.635 | 0.583 | 0.698 |
| pair tail | 0.336 | 0.296 | 0.197 |
| folding node | 1.548 | 1.604 | 1.501 |
| first-stage output | 0.638 | 0.588 | 0.703 |
| sink drain | 0.289 | 0.344 | 0.227 |
| CMFB1 gate | 0.657 | 0.617 | 0.707 |
| output common mode | 0.904 | 0.807 | 0.800 |
| CMFB2 gate | 0.842 | 1.057 | 0.614 |
| least margin (mV) | 116.2 (M3) | 81.8 (MC2) | 96.7 (M3) |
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

## Schematic check

Each binding row of the amplifier was run on the schematic by `.venv/bin/python -m alpine check`, which runs `signoff sim signoff/chargeamp.toml ac --schematic` and `... loop --schematic` with the rows' 30 fixed-seed mismatch samples at tt, ss and ff. The table gives each row's worst sample at each corner beside the hand model's prediction of that corner (which has no mismatch). `pm_reset` has no samples. Run on the tree of commit 8ce2af8, 2026-12-24.

| Row | Corner | Worst | Where | Limit | Predicted | Unit |
|---|---|---|---|---|---|---|
| pm_reset | tt | 67.38 | tt | at least 45 | 71.16 | deg |
| pm_reset | ss | 66.07 | ss | at least 45 | 70.22 | deg |
| pm_reset | ff | 70.09 | ff | at least 45 | 73.48 | deg |
| gain | tt | 66.05 | tt sample 18 | at least 64.5 and at most 67.5 | 66.03 | dB |
| gain | ss | 64.75 | ss sample 25 | at least 64.5 and at most 67.5 | 64.77 | dB |
| gain | ff | 67.38 | ff sample 18 | at least 64.5 and at most 67.5 | 67.36 | dB |
| f_high | tt | 2.267e+05 | tt sample 21 | at least 50000 | 2.698e+05 | Hz |
| f_high | ss | 1.889e+05 | ss sample 21 | at least 50000 | 2.268e+05 | Hz |
| f_high | ff | 2.725e+05 | ff sample 21 | at least 50000 | 3.181e+05 | Hz |
| pm_dm | tt | 50.1 | tt sample 21 | at least 50 | 63.01 | deg |
| pm_dm | ss | 49.18 | ss sample 21 | at least 50 | 61.3 | deg |
| pm_dm | ff | 51.58 | ff sample 21 | at least 50 | 65.87 | deg |
| pm_cmfb | tt | 83.2 | tt sample 30 | at least 50 | 82.59 | deg |
| pm_cmfb | ss | 83.23 | ss sample 30 | at least 50 | 82.62 | deg |
| pm_cmfb | ff | 83.28 | ff sample 30 | at least 50 | 82.76 | deg |
| idd | tt | 55.63 | tt sample 19 | at most 80 | 52.71 | uA |
| idd | ss | 49.44 | ss sample 19 | at most 80 | 47.1 | uA |
| idd | ff | 62.49 | ff sample 19 | at most 80 | 58.71 | uA |
| psrr | tt | 72.71 | tt sample 11 | at least 60 | 66.6 | dB |
| psrr | ss | 73.15 | ss sample 11 | at least 60 | 67.33 | dB |
| psrr | ff | 71.37 | ff sample 11 | at least 60 | 65.01 | dB |
| f_low (stretch) | tt | 0.2009 | tt sample 18 | at most 100 | none | Hz |
| f_low (stretch) | ss | 68.94 | ss sample 18 | at most 100 | none | Hz |
| f_low (stretch) | ff | 0.005564 | ff sample 18 | at most 100 | none | Hz |

The open-loop gain (`dc_gain`, stretch) reads 120.0 dB at tt and 120.6 dB at ff without mismatch, against 120.1 dB and 120.7 dB predicted. At ss the bench prints none, because R_F's pole near 69 Hz already sets beta at the 10 Hz reading. The outputs over the inputs read 118.3 dB there against 118.4 dB predicted. Run: `signoff sim signoff/chargeamp.toml loop --schematic --corner X --samples 0` at each corner on the tree of commit 8ce2af8.

Every row but `pm_dm` holds on the schematic. `pm_dm` misses by 0.8 degrees in one sample (21) at ss, and that sample is the worst at every corner. The hand model's margin lies 5 degrees above ngspice's at each corner without mismatch (63.0 against 58.1 at tt), and mismatch costs up to 7 more. The tolerance of the prediction (10 degrees) holds, but the sizer's guard band of 5 degrees does not cover both.

| Attempt | pm_dm guard band | Result |
|---|---|---|
| 0 | 5 degrees | trial 104 of 200 (54 feasible), the design above; 49.2 degrees at ss, sample 21 |
| 1 | 14 degrees | no feasible trial in 200 (`alpine size`, exit 3) |
| 2 | 10 degrees | trial 152 of 200 (56 feasible), pm_dm predicted 62.1, 60.3 and 65.0 degrees at tt, ss and ff, less at ss than attempt 0; not adopted and not run on the schematic |

The guard band alone does not reach the row, because the search then settles just above the tightened bound, and the hand model's 5 degree optimism stays. Attempt 3 was not run; the next step is to mend the hand model's differential loop (the poles it leaves out at the folding node and the output) rather than the guard band. The committed design is attempt 0, and the row stays listed in `signoff/pending`.

### Predictions against ngspice

`alpine check-predictions` (run by `make test`) runs the `ac` and `loop` benches at tt without mismatch and holds each figure to the tolerance stated in the design file. On the tree of commit 8ce2af8:

| Figure | Predicted | ngspice | Tolerance |
|---|---|---|---|
| gain_db | 66.03 | 66.03 | 0.2 dB |
| f_high_hz | 270 kHz | 254 kHz | 25 % |
| idd_ua | 52.7 | 50.9 | 10 % |
| pm_dm_deg | 63.0 | 58.1 | 10 degrees |
| pm_cm1_deg | 82.6 | 83.8 | 10 degrees |
| pm_cm2_deg | 84.2 | 90.9 | 10 degrees |

The CMFB2 margin depends on the reset gate `rg`: with the long pull-up, `rg` follows the outputs' common mode through the stack's gate overlap at a few MHz and loads the outputs less, which the hand model leaves out. The hand model's CMFB crossovers were 2 pi low, because the poles went into the two-pole function in Hz against s in rad/s; the margins were not affected. With that mended the model puts CMFB1's crossover at 552 kHz at tt against 455 kHz in ngspice.

The Miller-factor fault (`tests/faults/miller_factor.patch`) takes the factor off C_M in the CMFB1 loop. `alpine predict` then predicts -89.9 degrees for CMFB1 and `alpine check-predictions` fails on `pm_cm1_deg`.

### Benches

| Bench | Cell | What it runs |
|---|---|---|
| `ac` | `chargeamp` | op, AC from the sensor (1 mHz to 100 MHz), spot runs at 1 kHz and 10 kHz from the sensor and from `vdd` |
| `loop` | `chargeamp_core` | Tian's double injection at each break in turn, the other loops closed; the differential break once more with `rst` high |
| `startup` | `chargeamp` | ramp of `vdd`, `ibias` and `vcm` in 10 us from discharged nodes, `rst` held 8 s, read 1 ms after release |
| `noise` | `chargeamp` | noise of the differential output, referred to the sensor's charge through the bench's own transfer |
| `rf` | `chargeamp_core` | conductance between each feedback terminal and its input at 1 uHz, at three values of gmin |

With `rst` low the amplifier has a second DC solution with both outputs at `vss`. Each op with `rst` low is started from `.nodeset` values at the hand model's levels of the run's corner, which the deck selects by `ibias_scale`, and every post step refuses an op whose outputs lie more than 100 mV from `vcm`. ngspice's transient op is switched off in every bench. gmin is 1e-15 S in `ac`, `loop`, `noise` and `startup`. At tt that carries 2.4 % of the input's DC conductance, from the slope in gmin that the `rf` bench measures (run of Noise and R_F below).

### Start-up

The sensor halves return to `vss`, so the inputs start at 0 V and the reset path must charge 100 pF each. At all 18 points the worst of the three distances (inputs' and outputs' common mode against the op's output level, differential output) 1 ms after release is 1.62 mV (ss, -40 C, 1.71 V), against 50 mV. The inputs reach within 10 mV of their level after 1.9 s to 2.9 s. Run: `signoff sim signoff/chargeamp.toml startup --schematic` on the tree of commit 8ce2af8.

### Noise and R_F

The charge noise from 100 Hz to 50 kHz reads 1.43 fC at tt, 1.57 fC at ss and 1.28 fC at ff, against the stretch row's 0.5 fC. At tt the flicker noise of M9 and M10 gives 56 % of the output noise power, the pair's flicker 15 %, M3 and M4 9 % and the pair's thermal noise 8.6 %, from a run of the same deck that printed ngspice's noise contributions by device (a one-off run, not a bench of the repository). The bench's integral agrees with ngspice's own input-referred total within 0.07 %.

R_F reads 4.8e13 ohm at tt and 1.2e11 ohm at ss. The conductance between each feedback terminal and its input is 1.6e13 ohm at tt, because the reset stack's last drain junction lies in the output's n-well, straight across R_F, and conducts about twice what R_F does. The plan allows the reset path 10 % of R_F's conductance, so this is a listed miss. At ff, -40 C no op converges at a gmin under 1 % of R_F, and the bench fails there. f_low follows from the input conductance and C_F, 69 Hz at ss. Runs: `signoff sim signoff/chargeamp.toml noise --schematic` and `... rf --schematic` at each corner without mismatch, on the tree of commit 8ce2af8.

## Open points

- `pm_dm` misses the row by 0.8 degrees in one mismatch sample at ss after two sizing attempts; the hand model's differential margin is 5 degrees optimistic.
- The charge noise is three times the stretch row, mostly from the flicker noise of the first-stage sinks.
- The reset stack's junction across R_F breaks the plan's 10 % rule for the reset path's off conductance.
- The binding rows stay in `signoff/pending` until the amplifier has a layout.
