# Charge amplifier at transistor level

The amplifier is a two-stage fully differential op amp with C_M compensation into the CMFB1 gate node, sized by `alpine size` from our gm/ID tables and drawn as xschem cells. The core is split into functional cells, each of which is also a block of the layout:

| Cell | Contents | Ports |
|---|---|---|
| `chargeamp_bias` | `ibias` diode, PMOS bias, both cascode biases, the `vref1` replica | `ibias` `vbp` `vbpc` `vbnc` `vref1` `vdd` `vss` |
| `chargeamp_stage1` | input pair, start-up pair, tail, folding sources, both cascodes, the sinks on `cm1g` (M0 to M10, M1S, M2S) | `inp` `inn` `su` `o1p` `o1n` `cm1g` `vbp` `vbpc` `vbnc` `ibias` `vdd` `vss` |
| `chargeamp_stage2` | second stage and its loads on `cm2g` (M11 to M14) | `o1p` `o1n` `cm2g` `outp` `outn` `vdd` `vss` |
| `chargeamp_cmfb1` | CMFB1 (MC1 to MC8) | `o1p` `o1n` `vref1` `vbp` `cm1o` `vdd` `vss` |
| `chargeamp_cmfb2` | CMFB2 (MD1 to MD8) | `outp` `outn` `vcm` `ibias` `cm2o` `vdd` `vss` |
| `chargeamp_reset` | the start-up pair's gate switches and ramp sink, the `rst` inverter, the detector and the `hold` gate, and the reset path's bias and gate | `rst` `vcm` `ibias` `su` `rr` `rg` `vdd` `vss` |
| `chargeamp_feedback` | one side's C_F, R_F, reset stack and replica | `fb` `in` `rg` `rr` |
| `chargeamp_core` | the cells above, `chargeamp_feedback` twice (XFBP with `fb` on `fbp` and `in` on `inn`, XFBN with `fb` on `fbn` and `in` on `inp`), CMP, CMN and CS | as `chargeamp`, with the break ports `fbp`, `fbn`, `cm1o`, `cm1g`, `cm2o`, `cm2g` |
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
- **Load.** Each output drives 1 pF to `vss`, the sampling input of the next stage, and every row is measured with that load. A larger load lowers pm_dm, because without a Miller capacitor the second stage's output pole moves towards the crossover, and 2 pF a side was seen to fail the pm_dm row in mismatch samples.
- **Bias.** MB1 takes `ibias`. The cascode biases come from long diode-connected devices (MB5, MB7), built from 4 um fingers in series where one finger is not long enough, so that each gives the cascode's VGS plus the lower device's vdsat and 150 mV at tt.

Every transistor is a set of `nf=1` fingers of 2 um at the table's lengths, and no instance carries `m=`.

### Feedback capacitance

The junctions and overlaps of R_F and of the reset stack's last finger sit across C_F: the pseudo-resistors' drains face their middle node's well, and the reset stack's drain at the input lies in the n-well of the output. Together they add 1.64 fF (ff, -40 C) to 1.97 fF (ss, 85 C) from each output to the opposite input (the device runs below, as `alpine size` of commit c61066a stored them in `designs/chargeamp.json`). Added by hand to the plan's 4.85 um plate, that is 51.8 fF at tt and 59.9 fF at ss, 64.46 dB, under the gain row even with infinite loop gain. The sizer therefore trims the plate before any layout, so that plate and parasitics make 49.85 fF at tt, the middle of the 49.2 fF to 50.5 fF that the plan's trim after extraction aims at. The plate comes out at 4.75 um, and the hand model then leaves 0.27 dB at ss and 0.14 dB at ff of the gain window. The trim after extraction then only has the wiring to take up.

The parasitic capacitance is device data: `alpine size` runs the two pseudo-resistors and two stack fingers alone, at the emitted geometry and the nine process and temperature points, and reads the current into the input at 1 kHz (`alpine/model/parasitics.py`, cached in `build/size/feedback/`). An AC run of the whole amplifier at tt (`tests/test_chargeamp.py`, on commit c61066a) reads 66.03 dB at 1 kHz, against 66.05 dB from C_PZT over plate and parasitics and 66.03 dB predicted, and 255 kHz for f_high against 270 kHz predicted.

### Start-up and reset

While `rst` is high:

- The start-up pair (M1S, M2S, the input pair's size) gets `vcm` on its gates `su` through the transmission gate MS1/MS2 and shares the tail, so the output branches keep their current with both inputs at 0 V.
- The reset path joins each output to the opposite input in parallel with R_F. It is a stack of `pfet_01v8` fingers (MRDP1 onwards, MRDN1 onwards) with its n-well on the output. Its gate `rg` is the gate of a replica (MRRP, MRRN, source on the output) that carries a few nA from a chain of mirrors (MRS, MRQ, MRQ2, MRT, MRT2), so the stack sits in weak inversion at a resistance set by currents, not thresholds.

When `rst` falls, the reset cell releases the two in turn (Release below):

| Device | Role |
|---|---|
| MS1, MS2 | transmission gate from `vcm` to `su`, on while `rst` is high |
| MI1, MI2 | `rst` inverter (`rstb`) |
| MSE | connects `su` to the ramp sink once `rst` is low |
| MSV | keeps the ramp sink running into `vcm` while `rst` is high, so `sr` sits at `vcm` when MSE closes |
| MRQ3, MSD, MSR | the ramp sink: MRQ3 (two 4 um fingers in series) copies the reset bias source, MSD (ten fingers) takes it and MSR (one finger) mirrors a tenth of that, about 150 pA |
| CS | a 13 um `cap_mim_m3_1` plate from `su` to `vss` in the core, with the start-up pair's gates about 0.55 pF on `su` |
| MSN, MSP | detector: MSN (`nfet_01v8_lvt`, gate on `su`) pulls `sdet` low against MSP's copy of the reset bias, until `su` falls under MSN's VGS at that current |
| MH1 to MH4 | `hold` = NAND(`rstb`, `sdet`), which drives the reset path's switch MRG, its pull-up MRU and the reset bias enable MRE in place of `rst` |
| MSH, MS3 | once `hold` is low, MSH latches `sdet` high and MS3 holds `su` at `vss` through MSE |

So the reset path stays closed after `rst` falls until `su` has passed the detector's level, and only then opens. With `hold` low, MRU pulls `rg` to `vdd`, the stack is off with its gate above its well, MRE cuts the reset bias, and every device at an input has its junctions in a well on an input, an output or R_F's middle node. When `rst` rises again, `hold` rises with `rstb`, the bias returns and MS1/MS2 put `vcm` back on `su`. That turns the start-up pair on at once, while the reset path is still closing, so every assertion of `rst` must last as long as the power-up reset. A pulse of 100 ns after the release left 2 of 4 samples at tt with both outputs at `vss` after the next release (Design review of the channel plan, sixth round, finding 50).

The hand model takes the stack's small-signal resistance as N / (gm + gmbs) of one replica finger, which is exact for a long channel in weak inversion. It predicts 0.96 Gohm at tt. An op at tt with `rst` high and both inputs held 5 mV under the predicted output level (the check in `tests/test_chargeamp.py`, on commit c61066a) drives 9.67 pA through the stack at 10.1 mV, which is 0.87 Gohm small-signal once the weak-inversion law is taken out. At about 1 Gohm the zero that R_rst gives beta in reset lies near 3 kHz, well under the crossover near 170 kHz, and costs about 1 degree there.

Note that a weak-inversion stack carries at most about U_T / R_rst. Charging 100 pF by 0.9 V through it takes about (0.9 V / U_T) R_rst C_PZT, some 3.5 s at 1 Gohm, against the 125 ms to 1 s of a linear resistor. `rst` must therefore be held 8 s at power-up, as the `startup` bench holds it. With `vcm` at `vdd`/2 the inputs settle well within that at every corner and crossing (Start-up below). At `vcm` = 0.80 V and -40 C the reset replica loses its headroom (Design review of the channel plan, sixth round, finding 49) and the inputs settle later. A reset sized on the settling at `vdd`/2 is then too short, and a 3 s reset was seen to leave the amplifier with both outputs at `vss` at ss, -40 C, 1.71 V with `vcm` at 0.80 V.

The pull-up MRU that holds `rg` at `vdd` with `rst` low was first drawn at L = 0.15 um. With `rst` high it is off, but it leaked 0.2 nA at tt, 27 C and up to 6 nA at ff, 85 C into `rg`, against the replica's 1.4 nA, so at 85 C the stack hardly conducted and the outputs fell to `vss` when `rst` was released. MRU is now 4 um long. With it, ngspice reads R_rst at 0.71 Gohm at tt, 26 % under the hand model's 0.96 Gohm, which the model's test lists as a miss.

### Release

Releasing `rst` turns the start-up pair off. While it still shares the tail at balance, its own mismatch and its share of the folding nodes' currents are part of the input-referred offset, so the offset steps when it turns off, and the charge amplifier carries the step to the outputs with its noise gain, (C_PZT + C_F) / C_F, about 2001. In the first design, which let go of the start-up pair and the reset path together, two draws at tt moved the differential output by 88 mV and 345 mV, and a draw of seed 1225 on the split schematic of commit ae75f99 moved the outputs by more than 50 mV 0.1 ms after release in 29 of 30 samples at tt and at ss (551 mV and 854 mV at the median). For the outputs to stay within 50 mV, the offset may move by less than 25 uV.

We worked three ways of keeping the operating point through the release.

- **The start-up pair off by itself.** Its gates would sit far enough below `vcm` that the input pair steers the whole tail at balance. For a step under 25 uV the start-up pair may keep under about 1e-3 of the tail, and in weak inversion its share falls as exp(-Delta V / n U_T), so its gates must sit 0.21 V to 0.31 V below `vcm` (second review's DC sweep). With the inputs at 0 V at power-up, the shared tail then sits that much lower than at balance, while the tail sink keeps only about 100 mV above its vdsat at ss, -40 C and `vcm` = 0.80 V. There, with the gates 0.27 V below `vcm`, the start-up pair draws 3.8 uA of the 13.8 uA tail and the outputs stay at 1.4 mV. The outputs reach `vcm` only with the gates at 0.70 V or more at ss and -40 C (0.65 V at tt, 0.60 V at ff and 85 C), so no fixed level serves both ends.
- **A sequenced release with a second control pin.** The start-up pair is switched off first, while the reset path still closes the loop. The offset step then still appears at once, at 2001 times its size, because the loop through R_rst follows only changes slower than R_rst C_PZT (about 40 ms). The outputs rail, the weak-inversion stack carries at most about U_T / R_rst while its output is above its input, and at ss the railed-low output drags its input down through the stack, which conducts strongly the other way. The amplifier then falls into the state with both outputs at `vss`, which it cannot leave once the start-up pair is off. An abrupt turn-off with the reset path closed latched 35 of 100 samples at ss and 85 C (latch study below). Turning the pair off along a slow ramp mends that, but a second pin can be misordered (`rst` low with the pin high shorts `vcm` to `vss` through the switches, 0.39 mA to 0.80 mA), needs a minimum width at power-up, and an early `rst` still steps the outputs (Design review of the channel plan, sixth round, findings 37, 38 and 42).
- **A self-timed release on the one `rst` pin (chosen).** The start-up pair's gates ramp down when `rst` falls, while the reset path stays closed, and the reset path opens only once `su` has passed a level well under the pair's turn-off. The ramp lets the loop follow the offset as it moves, and the order of the two steps is set inside the cell, so no order or width of a second pin can break it. It costs 16 transistors and CS in the reset cell and the core (the reset block grows from 2367 um2 to about 4960 um2), a few nA in reset only, and a release that takes a few ms instead of nothing. The ports of `chargeamp` do not change.

#### Latch study

The ramp's slope must stay slow enough that no sample latches. We drove `su` from `vcm` to 0 V with an ideal linear ramp on a copy of the schematic of commit ae75f99 (the start-up pair's switches removed), held `rst` until 2 ms after the ramp, and counted a sample as latched when the outputs' common mode ended more than 100 mV from `vcm`. 100 samples at each point (`.option seed` 7001 to 7100, the kit's mismatch models under the model lines that sign-off writes):

| Point | Ramp from `vcm` to 0 V | Slope | Latched | Largest differential excursion, median / worst (mV) |
|---|---|---|---|---|
| ss, 85 C, 1.71 V | abrupt (10 ns) | | 35 of 100 | 1240 / 1665 |
| ss, 85 C, 1.71 V | 0.1 ms | 8.55 V/ms | 11 of 100 | 838 / 1658 |
| ss, 85 C, 1.71 V | 0.3 ms | 2.85 V/ms | none | 606 / 1274 |
| ss, 85 C, 1.71 V | 1 ms | 0.855 V/ms | none | 478 / 1167 |
| ss, 85 C, 1.71 V | 3 ms | 0.285 V/ms | none | 305 / 1067 |
| ss, 85 C, 1.71 V | 10 ms | 0.0855 V/ms | none | 58 / 693 |
| tt, 27 C, 1.80 V | 0.1 ms | 9.0 V/ms | none | 924 / 1784 |
| ff, -40 C, 1.89 V | 0.1 ms | 9.45 V/ms | none | 974 / 1732 |

Every sample that did not latch ended within 6 mV of its reset state. At ss, -40 C and `vcm` = 0.80 V, 3 samples of 100 (7005, 7074, 7078) left the working state at every slope, 10 ms included: their outputs already sat 74 mV to 84 mV under `vcm` in reset, and with the start-up pair off they drift to `vss` within a second. That is the outputs' common mode of the design, not the ramp (Outputs' common mode below). The design rule holds the ramp under 700 V/s at every point, a quarter of the fastest ramp that latched no sample. The decks and results are kept outside the repository; the deck of one run is the `release` bench with `su` driven from a source.

#### Timing

The hand model (`alpine/model/release.py`) takes the ramp's current from MSR and MS3's leakage at the tables' bias, the capacitance from the start-up pair's gates and CS at each corner's capacitor corner, and for each of the 18 headroom points at each `vcm` level and at the three corners:

- the level of `su` at which the start-up pair carries under 1e-3 of the tail at the input pair's operating point, and the time to reach it;
- the detector's level, MSN's VGS at MSP's current, and the time to reach it, which is when the reset path opens;
- ten R_rst C_F, which the loop needs after the pair is off, and the time left over once both have passed.

The design rule refuses a ramp over 700 V/s or a point with no time left over, and the design file states the longest delay with a margin of 1.5, rounded up to 1 ms. The `release` bench reads the outputs 50 us after that stated delay.

<!-- begin generated release -->
Generated by `alpine chargeamp-doc` from the predictions in the design file.

| Figure | tt | ss | ff | fastest: ff -40 C 1.89 V, vcm 1.000 V | tightest: ss -40 C 1.89 V, vcm 0.800 V | longest: ss 85 C 1.71 V, vcm 1.000 V |
|---|---|---|---|---|---|---|
| su's slope (V/s) | 226 | 180 | 254 | 256 | 228 | 184 |
| ramp current (pA) | 125 | 107 | 132 | 133 | 139 | 109 |
| capacitance on su (pF) | 0.553 | 0.593 | 0.52 | 0.519 | 0.608 | 0.591 |
| start-up pair off, su below (V) | 0.633 | 0.551 | 0.715 | 0.771 | 0.567 | 0.7 |
| reset path opens, su below (V) | 0.284 | 0.239 | 0.335 | 0.335 | 0.379 | 0.239 |
| rst's fall to the pair off (ms) | 1.18 | 1.69 | 0.907 | 0.895 | 1.02 | 1.63 |
| rst's fall to the reset path open (ms) | 2.73 | 3.42 | 2.4 | 2.59 | 1.85 | 4.14 |
| ten R_rst C_F (ms) | 0.252 | 0.348 | 0.223 | 0.218 | 0.299 | 0.342 |
| time left after the pair is off and the loop has settled (ms) | 1.29 | 1.39 | 1.27 | 1.48 | 0.527 | 2.17 |

The stated delay, which the `release` bench waits before it reads, is 7 ms.
<!-- end generated release -->

## Devices

<!-- begin generated devices -->
Generated by `alpine chargeamp-doc` from `designs/chargeamp.json`; gm/ID and current from the hand model at tt, vcm = vdd/2.

| Device | Role | Type | Fingers | Finger width (um) | L (um) | gm/ID (1/V) | Current at tt (uA) |
|---|---|---|---|---|---|---|---|
| MB1 | ibias diode | `nfet_01v8` | 2 | 2 | 2.75 | 15.7 | 2 |
| MB2 | PMOS bias sink | `nfet_01v8` | 2 | 2 | 2.75 | 15.6 | 2.01 |
| MB3 | PMOS bias diode | `pfet_01v8` | 8 | 2 | 2.85 | 14 | 2.01 |
| MB4 | PMOS cascode bias sink | `nfet_01v8` | 2 | 2 | 2.75 | 15.7 | 1.97 |
| MB5 | PMOS cascode bias diode | `pfet_01v8` | 1 | 2 | 4 | 5.62 | 1.97 |
| MB6 | NMOS cascode bias source | `pfet_01v8` | 8 | 2 | 2.85 | 14 | 2 |
| MB7 (stack of 6) | NMOS cascode bias diode, series stack | `nfet_01v8` | 1 | 2 | 4 |  | 2.17 |
| MR2 | vref1 replica source | `pfet_01v8` | 4 | 2 | 2.85 | 14 | 1.01 |
| MR1 | vref1 replica of the second stage | `nfet_01v8` | 1 | 2 | 0.25 | 21.6 | 1.01 |
| M0 | tail sink | `nfet_01v8` | 18 | 2 | 2.75 | 15.8 | 17.5 |
| M1 | input pair | `nfet_01v8_lvt` | 8 | 2 | 1.4 | 18.2 | 8.76 |
| M2 | input pair | `nfet_01v8_lvt` | 8 | 2 | 1.4 | 18.2 | 8.76 |
| M1S | start-up pair, off unless rst | `nfet_01v8_lvt` | 8 | 2 | 1.4 |  |  |
| M2S | start-up pair, off unless rst | `nfet_01v8_lvt` | 8 | 2 | 1.4 |  |  |
| M3 | folding source | `pfet_01v8` | 60 | 2 | 2.85 | 14 | 14.8 |
| M4 | folding source | `pfet_01v8` | 60 | 2 | 2.85 | 14 | 14.8 |
| M5 | PMOS cascode | `pfet_01v8` | 18 | 2 | 2 | 14.5 | 6.03 |
| M6 | PMOS cascode | `pfet_01v8` | 18 | 2 | 2 | 14.5 | 6.03 |
| M7 | NMOS cascode | `nfet_01v8` | 6 | 2 | 1.85 | 17.5 | 6.03 |
| M8 | NMOS cascode | `nfet_01v8` | 6 | 2 | 1.85 | 17.5 | 6.03 |
| M9 | first-stage sink, CMFB1 gate | `nfet_01v8` | 6 | 2 | 3.8 | 14.1 | 6.03 |
| M10 | first-stage sink, CMFB1 gate | `nfet_01v8` | 6 | 2 | 3.8 | 14.1 | 6.03 |
| M11 | second stage | `nfet_01v8` | 4 | 2 | 0.25 | 21.3 | 4.8 |
| M12 | second stage | `nfet_01v8` | 4 | 2 | 0.25 | 21.3 | 4.8 |
| M13 | second-stage load, CMFB2 gate | `pfet_01v8` | 5 | 2 | 0.7 | 14.3 | 4.8 |
| M14 | second-stage load, CMFB2 gate | `pfet_01v8` | 5 | 2 | 0.7 | 14.3 | 4.8 |
| MC1 | CMFB1 sense | `pfet_01v8_lvt` | 6 | 2 | 1.95 | 13.2 | 1.46 |
| MC2 | CMFB1 reference | `pfet_01v8_lvt` | 6 | 2 | 1.95 | 13 | 1.54 |
| MC3 | CMFB1 sense | `pfet_01v8_lvt` | 6 | 2 | 1.95 | 13.2 | 1.46 |
| MC4 | CMFB1 reference | `pfet_01v8_lvt` | 6 | 2 | 1.95 | 13.2 | 1.46 |
| MC5 | CMFB1 tail | `pfet_01v8` | 12 | 2 | 2.85 | 14 | 3 |
| MC6 | CMFB1 tail | `pfet_01v8` | 12 | 2 | 2.85 | 14 | 3 |
| MC7 | CMFB1 diode, mirrors into M9 and M10 | `nfet_01v8` | 3 | 2 | 3.8 | 14 | 3.08 |
| MC8 | CMFB1 diode | `nfet_01v8` | 3 | 2 | 3.8 | 14.3 | 2.92 |
| MD1 | CMFB2 sense | `nfet_01v8_lvt` | 2 | 2 | 0.9 | 23.9 | 0.497 |
| MD2 | CMFB2 reference | `nfet_01v8_lvt` | 2 | 2 | 0.9 | 23.9 | 0.483 |
| MD3 | CMFB2 sense | `nfet_01v8_lvt` | 2 | 2 | 0.9 | 23.9 | 0.497 |
| MD4 | CMFB2 reference | `nfet_01v8_lvt` | 2 | 2 | 0.9 | 23.9 | 0.497 |
| MD5 | CMFB2 tail | `nfet_01v8` | 1 | 2 | 2.75 | 15.8 | 0.979 |
| MD6 | CMFB2 tail | `nfet_01v8` | 1 | 2 | 2.75 | 15.8 | 0.979 |
| MD7 | CMFB2 diode, mirrors into M13 and M14 | `pfet_01v8` | 1 | 2 | 0.7 | 14.3 | 0.965 |
| MD8 | CMFB2 diode | `pfet_01v8` | 1 | 2 | 0.7 | 14.2 | 0.993 |
| MS1 | start-up gate switch | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MS2 | start-up gate switch | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MSE | start-up ramp enable | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MSV | start-up ramp sink path in reset | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MSR | start-up ramp sink | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MSD | start-up ramp diode | `nfet_01v8` | 10 | 2 | 4 |  |  |
| MS3 | start-up gate clamp once released | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MSN | start-up gate detector | `nfet_01v8_lvt` | 1 | 2 | 4 |  |  |
| MSP | start-up gate detector load | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MSH | detector latch once released | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MH1 | hold gate | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MH2 | hold gate | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MH3 | hold gate | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MH4 | hold gate | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MI1 | rst inverter | `pfet_01v8` | 1 | 2 | 0.15 |  |  |
| MI2 | rst inverter | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRS | reset bias sink | `nfet_01v8` | 1 | 2 | 4 |  |  |
| MRE | reset bias enable | `nfet_01v8` | 1 | 2 | 0.15 |  |  |
| MRQ | reset bias diode | `pfet_01v8` | 16 | 2 | 0.5 |  |  |
| MRQ2 | reset bias source | `pfet_01v8` | 1 | 2 | 4 |  |  |
| MRQ3 (stack of 2) | start-up ramp source, series stack | `pfet_01v8` | 1 | 2 | 4 |  |  |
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
| CMP | compensation capacitor | 60.68 x 60.68 | `o1p` | `cm1g` | 7400.6 |
| CMN | compensation capacitor | 60.68 x 60.68 | `o1n` | `cm1g` | 7400.6 |
| CS | start-up ramp capacitor | 13 x 13 | `su` | `vss` | 345.8 |
<!-- end generated devices -->

## Sizing

`alpine size` runs optuna's TPE sampler (multivariate, seed 8, 200 trials) over the branch currents in whole microamperes, the gm/ID and L of ten device groups, C_M, the replica's finger count and the length of the reset stack. Its first trial is a design that holds every constraint. Finger counts follow from the tt tables: every finger of a group carries a whole fraction of 1 uA near the density that its gm/ID and L give, so each mirror ratio is a ratio of whole fingers. The first stage's pairs, the folding sources, both cascodes and the sinks on `cm1g` take even counts, and CMFB2's sense devices at least two fingers, because their strips sit about an axis or a common centroid. After that the two CMFB mirrors (M9 to MC7, M13 to MD7) are set once more from the operating point at tt, because the replica's VDS offset and the folding sources' output conductance move the currents that they must carry by up to a third.

The C_F plate is no variable; it follows from the parasitics across it (Feedback capacitance above). The objective is the current at tt over 80 uA plus the packed core over 50000 um2, plus the shortfall of each constraint that is out of reach. Each constraint is a row of the specification at tt, ss and ff, or a rule of the plan, with a guard band:

| Constraint | Limit | Guard band |
|---|---|---|
| gain at 1 kHz | 64.5 dB to 67.5 dB | drawn (Guard bands below) |
| f_high | at least 50 kHz | drawn |
| pm_dm | at least 50 degrees | drawn, scaled by each trial's own spread |
| each CMFB margin | at least 50 degrees | drawn |
| idd, with the 3 sigma CMFB1 offset | at most 80 uA | drawn, scaled by each trial's own spread |
| PSRR at 10 kHz | at least 60 dB | drawn |
| packed core before wiring (Area below) | at most 50000 um2 | 5000 um2; out of reach, weighed in the objective |
| outputs' common mode against `vcm`, level and 3.5 sigma | at most 25 mV | 2 mV; out of reach, weighed in the objective |
| the same, for a working state (Outputs' common mode below) | at most 76 mV | none |
| open-loop gain at ss | at least 100 dB | 1 dB |
| margin in reset | at least 45 degrees | 5 degrees |
| R_rst at nine process and temperature points | 250 Mohm to 2 Gohm | 20 % |
| output branch current in reset, inputs at 0 V | at least half of its normal value | none |
| outputs' common mode against `vcm`, normal and reset | within 25 mV | none |
| every device on the tables' grid and both CMFB amplifiers in range, at the corners and the 18 points | | none |
| headroom at 18 points, `vcm` 0.80 V and 1.00 V | at least 50 mV | 20 mV |

The headroom constraint is evaluated only for a trial that holds all the others held, because it costs 36 operating points. A trial whose strips the layout's planner refuses (a pattern with no common centroid) fails. The design file records the run: the chosen trial, the number of feasible trials, the guard bands and the files they came from, and the constraints out of reach with their reason. When no trial is feasible, `alpine size` exits with code 3 and names every constraint that no trial met.

Two constraints are out of reach with this architecture after the recorded attempts of attempt 4 (Schematic check, Attempts): the outputs' common mode at 3.5 sigma and the packed core of 45000 um2. The sizer then weighs their shortfall into its objective instead of holding them, and both rows stay on the pending list with their figures.

The design file's predictions also hold the release (Start-up and reset, Release): `alpine size` refuses a design whose ramp is faster than 700 V/s or whose reset path opens before the loop has settled at any of the 18 points and `vcm` levels.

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

#### Outputs' common mode

The outputs settle at `vcm` less VGS of CMFB2's reference devices plus VGS of its sense devices. CMFB2 ends in the diode MD7, which M13 and M14 copy, so the sense pairs must move off balance by enough to make MD7 carry whatever current the second stage needs. The second stage's NMOS current follows `o1`, which CMFB1 holds at `vref1`, while CMFB2's balance current comes from MD5 on the `ibias` mirror. Any relative mismatch between those two currents therefore shows at the outputs, divided by gm/ID of the sense devices, about 0.05 V per unit of relative current at gm/ID 20. The hand model (`common_mode_shift` in `alpine/model/chargeamp.py`) follows that chain to first order from a threshold shift of each device, and takes one sigma of the outputs' common mode from the fitted coefficients, each device at sigma_VT / sqrt(2) of its area because the coefficient is a pair's difference. The row's figure is the nominal level plus 3.5 sigma. CMFB2's sense pairs are a small part of it. The bias chain, CMFB1's offset and the mirror from MD7 to M13 and M14 dominate, each through M11's gm/ID of about 20, which the whole-fraction rule of the finger counts sets at about 1 uA a finger:

<!-- begin generated common_mode -->
Generated by `alpine chargeamp-doc`; one sigma in mV, from the fitted coefficients.

| Source | Devices | tt | ss | ff |
|---|---|---|---|---|
| CMFB2 pairs | MD1, MD2, MD3, MD4 | 2.94 | 2.94 | 2.94 |
| CMFB2 mirror | MD7, M13, M14 | 6.41 | 6.37 | 6.82 |
| CMFB2 load | MD8 | 0.08 | 0.08 | 0.09 |
| CMFB2 tails | MD5, MD6 | 1.49 | 1.50 | 1.54 |
| second stage | M11, M12, MR1, MR2 | 10.10 | 9.84 | 10.62 |
| first stage and CMFB1 | M0, M3, M4, M9, M10, MC1, MC2, MC3, MC4, MC5, MC6, MC7 | 6.45 | 6.08 | 6.94 |
| bias | MB1, MB2, MB3 | 10.51 | 9.83 | 11.39 |
| all, in quadrature | | 17.49 | 16.79 | 18.67 |
<!-- end generated common_mode -->

A check of each device's slope against ngspice with a 1 mV shift agrees within 0.91 to 1.005 for every device over 0.3 mV/mV. On the design of commit ae75f99 the hand model's sigma is 19.7 mV at tt against 23.0 mV in 39 seeds of the kit's mismatch models on the `ac` bench (seed 37 left CMFB2's range, 195 mV), and 17.2 mV against 18.9 mV with MD1 to MD4 at four fingers. `tests/test_common_mode.py` holds the ratio to the draw within 0.6 to 1.7 on 12 seeds.

The margin lost with the outputs one sigma off `vcm` either way is small (0.08 degrees at tt on that design), and it is added in quadrature to the second stage's term of `pm_dm_sigma_deg`.

A working state needs more than the row. Once the required correction passes CMFB2's range (its cross-coupled pairs can move MD7 between no current and twice its balance current), the outputs leave `vcm` by hundreds of mV or the op finds the state with both outputs at `vss`. The draws of attempt 3b, whose hand model put the outputs' common mode at 73 mV to 76 mV at 3.5 sigma, kept the working state in every one of 330 samples a corner. A design of attempt 4 at 85 mV to 102 mV lost it in 3 of sign-off's 30 samples at tt. The sizer therefore holds 76 mV as a rule of its own.

#### Area

The sizer's area is the core packed from the blocks' outlines (`alpine/size/area.py`). Each block is planned as the layout generator plans it (strip patterns, rows, tracks and the channel), with Magic's unit sizes from the device geometry and the MIM plates' outline from the plate's side, so a block's outline comes out without a Magic run in about 5 ms. On the design the seven blocks were drawn from (commit 5a7f351) every estimate equals sign-off's drawn area:

<!-- begin generated area -->
Generated by `alpine chargeamp-doc`; drawn areas are sign-off's `CELL.area_um2`, kept in `alpine/size/area.py`.

| Block | Drawn (um2) | Estimate (um2) | Error |
|---|---|---|---|
| `chargeamp_bias` | 3663.3 | 3663.3 | +0.0 % |
| `chargeamp_stage1` | 16440.5 | 16440.5 | +0.0 % |
| `chargeamp_stage2` | 723.0 | 723.0 | +0.0 % |
| `chargeamp_cmfb1` | 3802.4 | 3802.4 | +0.0 % |
| `chargeamp_cmfb2` | 1201.2 | 1201.2 | +0.0 % |
| `chargeamp_reset` | 4959.3 | 4959.3 | +0.0 % |
| `chargeamp_feedback` | 1949.7 | 1949.7 | +0.0 % |

Packed core: 134.36 um x 378.85 um, 50902 um2, arrangement "plates below".
<!-- end generated area -->

The packing places the first stage across the axis at the top, the two feedback cells side by side under it, CMP and CMN side by side across the axis, and every other block, with CS, in the free places of those bands, 5 um apart. Of three arrangements (plates below, plates beside the first stage, plates beside the feedback cells) and every guillotine packing of the free blocks, the smallest bounding box stands. It leaves out the core's wiring, which the band of 5000 um2 against the 50000 um2 row stands for, and it does not let a plate lie over a block, which the plan allows over bias and tail nets.

## Predictions

<!-- begin generated predictions -->
Generated by `alpine chargeamp-doc` from the predictions in the design file.

| Figure | tt | ss | ff | Stated tolerance |
|---|---|---|---|---|
| gain at 1 kHz (dB) | 66.03 | 64.78 | 67.37 | +/- 0.2 |
| f_high (Hz) | 1.32e+05 | 1.11e+05 | 1.56e+05 | 25 % |
| pm_dm (deg) | 65.9 | 64.7 | 68 | +/- 2 |
| pm_dm without the wiring allowance (deg) | 66.7 | 65.5 | 68.7 | +/- 2 |
| pm_dm lost at one sigma of second-stage current and output common mode (deg) | 2.9 | 2.6 | 3.3 |  |
| differential crossover (Hz) | 8.51e+04 | 7.07e+04 | 1.03e+05 |  |
| CMFB1 margin (deg) | 82.7 | 82.5 | 82.7 | +/- 10 |
| CMFB2 margin (deg) | 72.3 | 72.3 | 73.4 | +/- 10 |
| C_MIN at cm1g (F) | 2.1e-07 | 1.82e-07 | 2.08e-07 |  |
| open-loop gain (dB) | 123.6 | 121.1 | 124.5 | +/- 6 |
| idd with 3 sigma CMFB1 offset (uA) | 58.1 | 51.9 | 64.5 | 10 % |
| idd spread of the second stage, one sigma (uA) | 1.4 | 1.1 | 1.8 |  |
| PSRR at 10 kHz, 3 sigma (dB) | 68.1 | 68.8 | 66.6 | +/- 15 |
| C_F with the parasitics across it (fF) | 49.8 | 57.6 | 42.7 |  |
| R_rst (ohm) | 5.06e+08 | 6.04e+08 | 5.21e+08 | 100 % |
| reset zero's phase cost (deg) | 4.2 | 3.7 | 4 |  |
| pm in reset (deg) | 68 | 68.1 | 69.9 | +/- 10 |
| outputs' common mode against vcm, one sigma (mV) | 17.5 | 16.8 | 18.7 |  |
| outputs' common mode against vcm, level and 3.5 sigma (mV) | 62.4 | 62.3 | 67.4 |  |
| packed core before wiring (um2) | 50902 | | | |
<!-- end generated predictions -->

## Levels

<!-- begin generated levels -->
Generated by `alpine chargeamp-doc`; hand-model levels in volts.

| Node | tt, vcm 0.9 V | ff -40 C 1.71 V, vcm 1 V | ss -40 C 1.71 V, vcm 0.8 V |
|---|---|---|---|
| NMOS bias (ibias) | 0.653 | 0.678 | 0.704 |
| PMOS bias | 0.728 | 0.542 | 0.530 |
| PMOS cascode bias | 0.461 | 0.306 | 0.308 |
| NMOS cascode bias | 1.033 | 0.998 | 1.003 |
| vref1 | 0.636 | 0.668 | 0.698 |
| pair tail | 0.330 | 0.398 | 0.192 |
| folding node | 1.579 | 1.512 | 1.527 |
| first-stage output | 0.640 | 0.669 | 0.705 |
| sink drain | 0.323 | 0.272 | 0.253 |
| CMFB1 gate | 0.671 | 0.690 | 0.717 |
| output common mode | 0.901 | 1.004 | 0.799 |
| CMFB2 gate | 0.765 | 0.577 | 0.555 |
| least margin (mV) | 114.5 (M3) | 83.7 (MD1) | 95.7 (M3) |
<!-- end generated levels -->

## Headroom on the schematic

The `headroom` bench (`benches/headroom.sp`, written by `alpine bench headroom`) takes the op with `rst` high, releases `rst` at 2 us and reads every saturated device's VDS and vdsat at 60 us, at `vcm` = `vdd`/2, 0.80 V, 0.90 V and 1.00 V. A bare op with `rst` low can land in the second DC solution with both outputs at `vss` (the state that `rst` clears at power-up), and did so here at several points. ngspice's transient op is switched off, so an op that does not converge fails the run. gmin is 1e-15 S in this bench: every junction at an input sits in a well on an input or an output, so gmin only shunts R_F, and below 1e-15 S the op at -40 C does not converge.

The schematic meets the row at all 18 points, with 82.6 mV at ff, -40 C and 1.71 V on MD1, a CMFB2 sense device, at `vcm` = 1.00 V, against 50 mV. The tail sink keeps at least 129.4 mV at `vcm` = 0.80 V. The hand model's least margin lies within 1.3 mV of the bench at every point.

Run: `signoff sim signoff/chargeamp.toml headroom --schematic` on the design of commit e426ceb, 2026-12-25. The hand model's column is the least over the same four `vcm` levels, from the design file of that commit.

| Point | Bench, least margin (mV) | Device | Hand model (mV) | Device |
|---|---|---|---|---|
| tt -40 C 1.71 V | 92.0 | MD1 | 93.3 | MD1 |
| tt -40 C 1.89 V | 100.4 | M3 | 100.0 | M3 |
| tt 27 C 1.71 V | 113.9 | M3 | 113.5 | M3 |
| tt 27 C 1.89 V | 114.0 | M3 | 113.6 | M3 |
| tt 85 C 1.71 V | 114.1 | M7 | 113.9 | M7 |
| tt 85 C 1.89 V | 114.4 | M7 | 114.2 | M7 |
| ss -40 C 1.71 V | 96.1 | M3 | 95.7 | M3 |
| ss -40 C 1.89 V | 96.2 | M3 | 95.8 | M3 |
| ss 27 C 1.71 V | 109.7 | M3 | 109.3 | M3 |
| ss 27 C 1.89 V | 109.7 | M3 | 109.3 | M3 |
| ss 85 C 1.71 V | 119.5 | M3 | 119.0 | M3 |
| ss 85 C 1.89 V | 119.5 | M3 | 119.0 | M3 |
| ff -40 C 1.71 V | 82.6 | MD1 | 83.7 | MD1 |
| ff -40 C 1.89 V | 104.2 | M3 | 103.9 | M3 |
| ff 27 C 1.71 V | 117.9 | M3 | 117.5 | M3 |
| ff 27 C 1.89 V | 118.0 | M3 | 117.6 | M3 |
| ff 85 C 1.71 V | 84.9 | M7 | 84.5 | M7 |
| ff 85 C 1.89 V | 85.2 | M7 | 84.9 | M7 |

## Reset operating point

With `rst` high and both inputs held at 0 V by sources, the op lands with both outputs within 4 mV of `vcm` and the output branches at their normal current. The input pair carries under 1 fA and the start-up pair the whole tail.

Run: `alpine.bench.headroom.operating_point` (the op of `tests/test_chargeamp.py`) on `netlist/chargeamp.spice` of commit e426ceb at each corner's process, temperature, `vdd` and `ibias`, 2026-12-25.

| Corner | vcm (V) | outp (V) | outn (V) | Hand model (V) | Output branch (uA) | Hand model (uA) | Normal operation, hand model (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.900 | 0.901 | 0.901 | 0.895 | 6.02 | 6.03 | 6.03 |
| ss | 0.855 | 0.859 | 0.859 | 0.851 | 5.45 | 5.46 | 5.46 |
| ff | 0.945 | 0.943 | 0.943 | 0.937 | 6.57 | 6.58 | 6.58 |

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
| 3b | the rule above, scaled by each trial's spread, from the same draw | trial 161 of 200 (53 feasible), the design of commit 39dbd8a |
| 4a | as 3b, with the self-timed release, CMFB2's pairs in two fingers or more, the outputs' common mode at 3.5 sigma held at 23 mV and the packed core at 45000 um2 | no feasible trial in 200; the outputs' common mode came to 63.6 mV at best, on a core of about 52000 um2 |
| 4b | as 4a, over a wider space (the second stage's gm/ID and current, CMFB2's fingers and length) | no feasible trial; 64.2 mV at best. A variant with CMFB2's balance current taken from the `vref1` branch, tried in the hand model only, came to 59.7 mV at best |
| 4c | the packed core held, the outputs' common mode weighed in the objective | 44632 um2, but the outputs' common mode came to 85 mV to 102 mV, and 3 of sign-off's 30 samples at tt had no working state; not adopted |
| 4d | the packed core and a working range of the outputs' common mode (76 mV) held | no feasible trial in 200 |
| 4e | the working range held, the packed core and the 25 mV row weighed | trial 108 of 200 (5 feasible), 50902 um2; the draw of seed 4242 ran on it |
| 4f | as 4e, with the guard bands of the draw of seed 4242 | trial 0 of 200 (1 feasible), the design of 4e again: the committed design |

Attempt 3a showed that the design sets its own spread: its CMFB1 sense pairs were smaller and its second stage ran at a higher gm/ID, so the second stage's current spread more. A fixed band from another design's draw does not follow that, and the scaled band does.

Attempts 4a to 4d show the outputs' common mode at 3.5 sigma out of reach at about 60 mV against 25 mV. The hand model's sigma (Outputs' common mode above) comes mostly from the bias chain, the second stage and CMFB1 through M11's gm/ID, not from CMFB2's own pairs, which the issue's mend enlarged. The row stays on the pending list with that figure, and the sizer holds the working range of 76 mV instead. The packed core's 45000 um2 could be met only by giving up that range (4c), so it too stays on the pending list, with 50902 um2.

### Sign-off's samples

`signoff sim signoff/chargeamp.toml ac`, `loop` and `release --schematic` (sign-off's 30 fixed-seed samples at tt, ss and ff) on the design of commit e426ceb, 2026-12-25, with each run's figures read from its post step (`alpine.size.check.values_of_runs`), because signoff writes no values of a row of which a run failed:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| gain (dB) | 66.028 to 66.044 | 64.753 to 64.780 | 67.363 to 67.380 | 64.5 to 67.5 |
| f_high (kHz), least | 126.7 | 107.2 | 145.9 | at least 50 |
| pm_dm (deg), least | 61.63 | 60.62 | 63.43 | at least 50 |
| pm_cmfb (deg), least | 78.62 | 79.22 | 78.65 | at least 50 |
| idd (uA), greatest | 61.9 | 56.6 | 69.6 | at most 80 |
| psrr (dB), least | 76.5 | 77.0 | 75.1 | at least 60 |
| vocm (mV), greatest | 39.7 | 79.0 | 50.4 | at most 25 |
| release (mV), greatest | 11.6 | 9.3 | 4.8 | at most 50 |
| dc_gain (dB, stretch), least | 122.7 | 120.4 | 123.5 | at least 110 |
| f_low (Hz, stretch), greatest | 0.20 | 69.0 | 0.0056 | at most 100 |
| pm_reset (deg), no samples | 68.57 | 73.24 | 68.58 | at least 45 |

Sample 8 is the draw's outlier of the outputs' common mode at every corner (79.0 mV at ss, where it keeps its working state). At tt and ff it has none that the benches accept, so every row of the `ac` and `loop` benches, and `release` at ff, has 29 figures there and is not measured:

- In reset its outputs sit 79 mV (tt) and 109 mV (ff) under `vcm`. The `release` bench refuses the reset op at ff, where it lies more than 100 mV from `vcm`. At tt the transient keeps the outputs 91 mV under `vcm` 6 ms after release, a step of 11.6 mV.
- With `rst` low, the inputs' common mode follows the outputs' through R_F, slowly (R_F C_PZT, 12 s at ss and over an hour at tt), and the outputs' common mode follows the inputs' through the first stage. When the inputs fall the tail sink leaves saturation and the outputs fall with them. A sweep of the inputs' common mode, forced through a common-mode servo of 1 uS on the released op of the `ac` deck, puts the outputs' common mode under the inputs' everywhere from 0.70 V to 1.00 V at ff (0.484 V at 0.70 V, 0.825 V at 0.90 V, 0.847 V at 1.00 V), so at ff sample 8 no released state with the outputs near `vcm` exists and the amplifier drifts to the state with both outputs at `vss`. At tt the same sweep (by injected current) finds a stable state near 0.81 V and an unstable one at 0.684 V, where the outputs' common mode moves 5.5 times as much as the inputs'. The op with `rst` low finds the unstable one, 216 mV from `vcm`, which the benches refuse.

Both follow from the outputs' common mode, whose row is out of reach (Attempts above). A sample keeps a released state while its outputs' offset stays under about 70 mV at ff, -40 C (the sweep's largest gap between the two levels is 37 mV), so meeting the `vocm` row would keep it. These runs are kept outside the repository.

The review's sample at ff of the draw of seed 1225 (`.option seed` 12250009), which had no working op on the split schematic of commit ae75f99 (output common mode 944 mV from `vcm`), now finds the working state with its outputs 11 mV from `vcm` and a gain of 67.37 dB (`tests/test_seeds.py`).

### Draw of other seeds

The draw of seed 4242, 104 samples a corner (`alpine check --samples 104 --seed 4242`), ran on the design of attempt 4e, whose cells the committed design repeats. It is the source of the guard bands and the score against the rule; it gates nothing. Two samples at ff (42420033 and 42420051) had no working state, their outputs' common mode 229 mV and 218 mV from `vcm`, and at tt the `loop` bench's op with `rst` high of sample 42420094 did not converge (`doc/studies/draws/README.md`).

| Row | Corner | Mean | Sigma | Worst of the draw | Mean less 3.5 sigma (or plus) | Limit |
|---|---|---|---|---|---|---|
| pm_dm (deg) | tt | 67.26 | 3.16 | 57.47 | 56.2 | at least 50 |
| pm_dm (deg) | ss | 65.82 | 2.91 | 56.91 | 55.6 | at least 50 |
| pm_dm (deg) | ff | 69.47 | 3.34 | 58.58 | 57.8 | at least 50 |
| idd (uA) | ff | 62.85 | 3.48 | 74.0 | 75.0 | at most 80 |
| pm_cmfb (deg) | tt | 83.51 | 2.60 | 75.49 | 74.4 | at least 50 |
| f_high (kHz) | ss | 111.0 | 2.0 | 103.9 | 104.2 | at least 50 |
| psrr (dB) | ff | 88.0 | | 73.7 | | at least 60 |
| gain (dB) | ss and ff | 64.763, 67.373 | 0.007, 0.005 | 64.742, 67.385 | 64.740, 67.392 | 64.5 to 67.5 |
| vocm (mV) | tt, ss, ff | 14.9, 14.1, 16.2 | | 69.3, 62.4, 79.5 | | at most 25 |

The magnitude of the outputs' common mode passed 25 mV in 18 of 104 samples at tt, 17 at ss and 23 of 102 at ff. The values are in `doc/studies/draws/seed4242_attempt4.csv`, the earlier draws' beside it.

### Predictions against ngspice

Without mismatch, the hand model's pm_dm (without the wiring allowance) against the `loop` bench on the schematic:

| Design | tt | ss | ff |
|---|---|---|---|
| attempt 0 (commit 8b725db), predicted / ngspice | 57.56 / 58.10 | 55.84 / 56.23 | 60.43 / 60.99 |
| attempt 3b (commit 39dbd8a), predicted / ngspice | 68.61 / 69.73 | 67.54 / 68.55 | 70.21 / 71.54 |
| committed (commit e426ceb), predicted / ngspice | 66.67 / 66.85 | 65.48 / 65.36 | 68.70 / 69.16 |

The stated tolerance of pm_dm is 2 degrees, down from 10. Before the capacitances of the internal nodes and the feedback network's load went in, the model read 63.0 degrees against 58.1 at tt on attempt 0. Runs: `signoff sim signoff/chargeamp.toml loop --schematic --samples 0` at each corner on the earlier designs, and the runs without mismatch of `signoff sim signoff/chargeamp.toml loop --schematic` on commit e426ceb for the committed one. `tests/test_predict.py` holds the prediction at ss to the same run within the tolerance.

`alpine check-predictions` (run by `make test`) runs the `ac` and `loop` benches at tt without mismatch and holds each figure to the tolerance stated in the design file, against the predictions without the wiring allowance. On the committed design (`alpine check-predictions` on commit e426ceb, 2026-12-25):

| Figure | Predicted | ngspice | Tolerance |
|---|---|---|---|
| gain_db | 66.035 | 66.037 | 0.2 dB |
| f_high_hz | 132.5 kHz | 132.5 kHz | 25 % |
| idd_ua | 58.1 | 56.1 | 10 % |
| pm_dm_deg | 66.7 | 66.9 | 2 degrees |
| pm_cm1_deg | 82.8 | 84.2 | 10 degrees |
| pm_cm2_deg | 75.9 | 81.5 | 10 degrees |

Both CMFB margins read pessimistic, CMFB2's by 5.6 degrees. For CMFB2, `rg` follows the outputs' common mode through the reset stack's gate at a few MHz, where the MOS pull-up no longer holds it, so the stack loads the outputs less there than the load run (at 100 kHz, `rg` held at `vdd`) assumes.

The Miller-factor fault (`tests/faults/miller_factor.patch`) takes the factor off C_M in the CMFB1 loop. `alpine predict` then predicts a negative CMFB1 margin and `alpine check-predictions` fails on `pm_cm1_deg`.

### Benches

| Bench | Cell | What it runs |
|---|---|---|
| `ac` | `chargeamp` | op, AC from the sensor (1 mHz to 100 MHz), spot runs at 1 kHz and 10 kHz from the sensor and from `vdd` |
| `loop` | `chargeamp_core` | Tian's double injection at each break in turn, the other loops closed; the differential break once more with `rst` high |
| `startup` | `chargeamp` | ramp of `vdd`, `ibias` and `vcm` (to `vdd`/2) in 10 us from discharged nodes, `rst` held 8 s, read 1 ms after release |
| `noise` | `chargeamp` | noise of the differential output, referred to the sensor's charge through the bench's own transfer |
| `rf` | `chargeamp_core` | conductance between each feedback terminal and its input at 1 uHz, at three values of gmin |
| `release` | `chargeamp` | op with `rst` high, `rst` falls over 1 us, outputs read 50 us after the design's stated delay (7 ms); `step_mv` is the greater of the differential output's and the outputs' common mode's move from the reset op |

With `rst` low the amplifier has a second DC solution with both outputs at `vss`. Every bench therefore takes an op with `rst` high first, where the start-up pair leaves only the working state, starting from the hand model's levels of the run's corner (which the deck selects by `ibias_scale`). Its levels, R_F's middle nodes among them, become the nodesets of the op with `rst` low after a `reset`. The reset cell's `su` and `sdet` start at their reset levels (`vcm`, 0 V) in the op with `rst` high and at their released levels (0 V, `vdd`) in the op with `rst` low; `hold` is left to the solver, because its released level as a nodeset kept the op with `rst` high from converging at tt, -40 C and 1.89 V. Every post step refuses an op whose outputs lie more than 100 mV from `vcm`. With the corner's levels alone, all 30 of sign-off's ff samples of the committed design landed at `vss`, as did the crossings ss at -40 C and ff at 85 C and 1.71 V. ngspice's transient op is switched off in every bench. gmin is 1e-15 S in `ac`, `loop`, `noise` and `startup`. The `loop` bench reads the open-loop gain (`dc_gain_db`) as the differential outputs over the differential inputs of its voltage run at 10 Hz, taken back to DC through the dominant pole (|A| / cos of its phase), and refuses a lag over 15 degrees. T/beta is no reading there, because R_F's pole near 69 Hz at ss moves beta. At tt the reading agrees with T/beta within 0.5 dB (`tests/test_loop.py`). At tt that carries 2.4 % of the input's DC conductance, from the slope in gmin that the `rf` bench measures (run of Noise and R_F below).

### Start-up

The sensor halves return to `vss`, so the inputs start at 0 V and the reset path must charge 100 pF each. At all 18 points the worst of the three distances (inputs' and outputs' common mode against the op's output level, differential output) 1 ms after `rst` falls is 4.06 mV (ss, -40 C, 1.89 V), against 50 mV. The inputs reach within 10 mV of their level after 1.0 s to 2.0 s. No bench of the project checks the 8 s reset at the ends of the `vcm` range. Run: `signoff sim signoff/chargeamp.toml startup --schematic` on the design of commit e426ceb, 2026-12-25.

The bench stays as the plan wrote it, so it reads 1 ms after `rst` falls, which is before the self-timed release has opened the reset path (1.9 ms to 4.1 ms, Release above). The row therefore sees the reset state with the start-up pair partly off, not the released amplifier (Design review of the channel plan, sixth round, finding 53). The `release` bench and row read after the stated delay and see the rest.

With mismatch, the release now keeps the operating point. In sign-off's 30 samples a corner the `release` row's step is at most 11.6 mV (tt), 9.3 mV (ss) and 4.8 mV (ff, 29 samples; sample 8 has no working state, Sign-off's samples above), against 50 mV. The two draws of the kit's mismatch models at tt (`.option seed` 5 and 17) that moved the differential output by 88 mV and 345 mV under the first design's release are read 1 ms after the stated delay in `tests/test_startup.py` (test_release_keeps_the_outputs_with_mismatch) and pass.

### Noise and R_F

The charge noise from 100 Hz to 50 kHz reads 1.27 fC at tt, 1.40 fC at ss and 1.12 fC at ff on the committed design, against the stretch row's 0.5 fC (`signoff sim signoff/chargeamp.toml noise --schematic` on the design of commit e426ceb, 2026-12-25). On the earlier design of commit 8ce2af8 (1.43 fC at tt) the flicker noise of M9 and M10 gives 56 % of the output noise power, the pair's flicker 15 %, M3 and M4 9 % and the pair's thermal noise 8.6 %, from a run of the same deck that printed ngspice's noise contributions by device (a one-off run, not a bench of the repository). The bench's integral agrees with ngspice's own input-referred total within 0.07 %.

R_F reads 4.8e13 ohm at tt and 1.2e11 ohm at ss. The resistance between each feedback terminal and its input is 1.6e13 ohm at tt (4.0e10 ohm at ss), because the reset stack's last drain junction lies in the output's n-well, straight across R_F, and conducts about twice what R_F does. The plan allows the reset path 10 % of R_F's conductance, so this is a listed miss. At ff, -40 C no op converges at a gmin under 1 % of R_F, and the bench fails there. f_low follows from the input conductance and C_F, 69 Hz at ss. Run: `signoff sim signoff/chargeamp.toml rf --schematic` at each corner without mismatch, on the design of commit e426ceb, 2026-12-25, which reads the same figures as the designs of commits 39dbd8a and 8ce2af8.

## Open points

- The outputs' common mode at 3.5 sigma is out of reach at about 62 mV to 67 mV against 25 mV (attempts 4a to 4d), and sign-off's samples read up to 79 mV. It is the bias chain, the second stage and CMFB1 that spread it, through M11's gm/ID.
- Through R_F, the inputs' common mode follows the outputs', and the first stage's tail sink turns the fall of the inputs into a fall of the outputs. A sample whose outputs sit more than about 70 mV under `vcm` at ff, -40 C has no released working state and drifts to `vss` (sign-off's sample 8, Sign-off's samples). More headroom for the tail sink at low input levels, or a smaller offset of the outputs' common mode, would mend it. Neither is built.
- A fall of the sensors' common mode can leave the amplifier with both outputs at `vss`, from which only `rst` brings it back. A fall of 0.3 V on the far ends of both sensors, held for 1 ms with `rst` low, did so at ss. The step reaches the inputs almost whole through the sensors, and the likely cause is that of the point above, the tail sink's loss of headroom at low input levels, which no run has confirmed. Neither the specification nor the plan states a range for the sensors' common mode, and no bench runs such a step.
- The packed core is 50902 um2 against the 45000 um2 that the sizer should hold, and the layout of the whole core is not built.
- At -40 C with `vcm` at 0.80 V the reset replica loses its headroom and R_rst rises (Start-up and reset, and Design review of the channel plan, sixth round, finding 49). A short `rst` pulse after the release can latch the amplifier, so every assertion of `rst` must last as long as the power-up reset (finding 50). The `startup` row reads before the reset path opens (finding 53).
- The `loop` bench's margin in reset moved from 68.3 to 73.2 degrees at ss between the draw of seed 4242 and the runs of commit e426ceb, whose decks differ only in the reset cell's nodesets, while the two ops agree within 0.1 mV at every node. The reset path's small-signal state at zero volts across the stack is sensitive to it; both readings clear 45 degrees.
- CMFB2's margin reads 5.6 degrees pessimistic in the hand model.
- The wiring allowance is an estimate until the first extraction replaces it.
- The charge noise is nearly three times the stretch row, mostly from the flicker noise of the first-stage sinks.
- The reset stack's junction across R_F breaks the plan's 10 % rule for the reset path's off conductance.
- With the drawn feedback cell, sign-off's extraction adds the wiring across C_F ("Amplifier layout", Feedback capacitance), which puts the gain at ss under the row until C_F is trimmed for it.
- The binding rows stay in `signoff/pending` until the amplifier has a layout.
