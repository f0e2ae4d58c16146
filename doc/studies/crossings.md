# Corner crossings of the amplifier

The specification ties process, supply, temperature, passives and bias together in three corners (tt, ss and ff), while its ranges allow other combinations. We ran the amplifier's `ac` and `loop` benches on the schematic, without mismatch, at those three corners and at eight crossings of them:

- ss devices at -40 C and ff devices at 85 C with 1.71 V, each with its own corner's passives and bias.
- Each process corner against the other passive corner (ss with low R and C, ff with high R and C).
- tt with high and with low R and C, and tt at 1.71 V and 1.89 V with typical passives.

The amplifier contains no resistors, so "R and C" acts through the MIM capacitors only (C_F and C_M).

## Running the study

From the repository root, with `PDK_ROOT` set:

    .venv/bin/python doc/studies/crossings.py

The script reads the corners, the benches' post steps and the row limits from the amplifier's sign-off configuration and the design file. It writes a study configuration and the study's loop deck into `build/crossings/` and makes one `signoff sim ... ac loop --schematic -j 2` call into `build/signoff/crossings`, which takes about 70 seconds with ngspice 45 on two cores. The `ac` bench runs as committed.

It prints one table, with the tree's commit and its uncommitted changes, and marks each miss. The script exits with 1 when a run prints no figures and when the design file, a bench, a netlist or a post step's source changed during the run, and with 2 when the study cannot be set up. `--read` prints the table of the last run again without simulating.

### C_F of a crossing

The loop bench picks beta's C_F by `ibias_scale`, that is, from the corner whose bias the crossing has. At a crossing with other passives that value is off by up to 34 %. The study's loop deck is a copy of the committed one in which the single `.csparam loop_c_f` line reads a corner parameter `crossing_c_f` instead. The script sets it from the design file as the bench writer does at the specification's corners: the plate at the crossing's MIM corner plus the parasitic capacitance across it at the crossing's process and temperature. At tt, ss and ff it equals the bench's own value (rows "C_F" and "C_F of the bench" below).

No figure in the table depends on this value. The post step reads the open-loop gain as the outputs over the inputs at 10 Hz, and C_F enters only the T/beta line that it logs beside that figure. Under 85 C the two agree within 0.02 dB at every crossing. At 85 C R_F's pole sets the inputs at 10 Hz, and T/beta reads 16.9 dB to 19.4 dB higher.

## Results

Run: `.venv/bin/python doc/studies/crossings.py` on the working tree that was then committed as 39dbd8a. Its design file differed from the committed one only in how many digits it stored of the feedback network's load terms, and its predictions, netlists and benches were the same. The design is trial 161 of its sizing search (200 trials, 53 feasible), with C_M of 5.8 pF, 4 uA a side in the second stage and a reset stack of 4 fingers. None of the inputs changed during the run.

| Figure | Limit | tt | ss | ff | ss cold | ff hot, 1.71 V | ss, low R and C | ff, high R and C | tt, high R and C | tt, low R and C | tt, 1.71 V | tt, 1.89 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| process |  | tt | ss | ff | ss | ff | ss | ff | tt | tt | tt | tt |
| vdd (V) |  | 1.80 | 1.71 | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.80 | 1.80 | 1.71 | 1.89 |
| temperature (C) |  | 27 | 85 | -40 | -40 | 85 | 85 | -40 | 27 | 27 | 27 | 27 |
| R and C |  | typical | high | low | high | low | low | high | high | low | typical | typical |
| ibias_scale |  | 1.0 | 0.9 | 1.1 | 0.9 | 1.1 | 0.9 | 1.1 | 1.0 | 1.0 | 1.0 | 1.0 |
| C_F (fF) |  | 49.85 | 57.61 | 42.74 | 57.50 | 42.83 | 43.07 | 57.28 | 57.47 | 42.93 | 49.85 | 49.85 |
| C_F of the bench (fF) |  | 49.85 | 57.61 | 42.74 | 57.61 | 42.74 | 57.61 | 42.74 | 49.85 | 49.85 | 49.85 | 49.85 |
| gain_db | 64.5 to 67.5 | 66.04 | 64.76 | 67.37 | 64.8 | 67.3 | 67.27 | 64.83 | 64.8 | 67.33 | 66.03 | 66.04 |
| f_high_hz | at least 50000 | 1.28e+05 | 1.08e+05 | 1.49e+05 | 1.4e+05 | 1.11e+05 | 1.01e+05 | 1.62e+05 | 1.32e+05 | 1.23e+05 | 1.25e+05 | 1.3e+05 |
| f_low_hz | at most 100 | 0.2007 | 68.89 | 0.00556 | 0.00414 | 92.46 | 91.8 | 0.00415 | 0.1743 | 0.2333 | 0.2007 | 0.2007 |
| psrr_db | at least 60 | 174.4 | 235.2 | 247.4 | 244.8 | 157.2 | 235.2 | 304.8 | 174.1 | 174.7 | 173.3 | 181.5 |
| idd_ua | at most 80 | 51.83 | 46.61 | 57.2 | 45.89 | 57.02 | 46.61 | 57.2 | 51.83 | 51.83 | 51.43 | 52.24 |
| pm_dm_deg | at least 50 | 69.73 | 68.55 | 71.54 | 68.38 | 72.24 | 69.87 | 70.22 | 69.06 | 70.4 | 69.96 | 69.56 |
| pm_cm1_deg | at least 50 | 79.6 | 79.36 | 79.69 | 79.85 | 79.9 | 79.22 | 79.82 | 79.66 | 79.53 | 79.6 | 79.6 |
| pm_cm2_deg | at least 50 | 89.07 | 88.84 | 89.75 | 89.65 | 88.99 | 88.82 | 89.77 | 89.08 | 89.07 | 89.07 | 89.05 |
| pm_reset_deg | at least 45 | 67.92 | 70.91 | 68.19 | 72.63 | 69.45 | 68.9 | 70.54 | 68.92 | 66.68 | 69.95 | 69.81 |
| dc_gain_db | at least 110 | 122.8 | 120.8 | 123.6 | 123.1 | 118.5 | 120.8 | 123.6 | 122.8 | 122.8 | 122.3 | 123.1 |

No figure misses its row at any crossing, and every run printed all its figures. Every op with `rst` low, seeded from the bench's op with `rst` high, landed in the working state with the outputs within 8 mV of `vcm`, ss cold and ff hot with 1.71 V included. Note that this run has no mismatch, so it says nothing about `psrr` (see below), and that the rows bind with 30 mismatch samples.

## Discussion

### Gain

The gain window holds at every crossing, but the MIM corner uses nearly all of it. High R and C puts C_F at 57.3 fF to 57.6 fF and the gain at 64.76 dB to 64.83 dB, which is 0.26 dB to 0.33 dB above the row's 64.5 dB. Low R and C puts C_F at 42.7 fF to 43.1 fF and the gain at 67.27 dB to 67.37 dB, 0.13 dB to 0.23 dB under 67.5 dB. Process and temperature move only the parasitic part of C_F (1.64 fF to 1.97 fF), so no crossing comes closer to either bound than the specification's own ss (64.76 dB) and ff (67.37 dB). An error of C_F after extraction shifts every point alike. It may be about 1.5 % too small or 3 % too large before a corner leaves the window.

### Low corner

`f_low` is 91.8 Hz at ss with low R and C and 92.46 Hz at ff, 85 C, 1.71 V, against the stretch row's 100 Hz. At 85 C R_F and the reset stack's junction conduct most, and with the low C_F the pole moves up by the ratio of the capacitances (68.89 Hz at ss times 57.61 fF / 43.07 fF is 92.1 Hz). Under 85 C `f_low` stays below 0.24 Hz. At both hot points with low R and C the pole turns the 1 kHz gain by about 4.5 degrees.

### Open-loop gain

The open-loop gain is lowest at ff, 85 C, 1.71 V (118.5 dB) and reads 120.8 dB at the two ss points at 85 C, against the stretch row's 110 dB. The outputs over the inputs lag by 2.6 to 4.7 degrees at 10 Hz, well inside the 15 degrees beyond which the bench prints no figure.

### Margins, bandwidth and supply current

Every margin lies at least 18 degrees above its row. `pm_dm` is lowest at ss cold (68.38 degrees) and ss (68.55 degrees). High R and C lowers it by 1.3 degrees against low R and C at the same process, because the larger C_F raises beta and with it the crossover (83 kHz at tt with low R and C, 88 kHz with high). Both CMFB margins stay between 79.2 and 89.8 degrees, and `pm_reset` between 66.7 and 72.6 degrees. `f_high` is lowest at ss with low R and C (101 kHz), twice the row's 50 kHz. The supply current follows `ibias_scale` and reads 45.9 uA to 57.2 uA, within the 80 uA row. The supply moves it by 1.6 % between 1.71 V and 1.89 V at tt.

### PSRR

The netlist is symmetric without mismatch, so the differential response to `vdd` is numerical residue and `psrr_db` reads 157 dB to 305 dB. These numbers mean nothing. The row is judged on the mismatch samples, which this study does not run.

## Not covered

- Mismatch samples, the extracted netlist, and the `headroom`, `startup` and `noise` benches are not run here.
- The bias is crossed only as the corners pair it with their process (0.9 with ss, 1.1 with ff). A bias at the other end of its range at each process was not run.
