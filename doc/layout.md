# Amplifier layout

The amplifier's core is drawn as functional cells, each a cell of the schematic (see "Charge amplifier at transistor level") and a block of the layout. Every block is a column of strips with a routing channel of vertical met3 tracks on its right, or on both sides for the first stage. A strip holds one matched set of transistors with its own tap ring. The core will place the blocks about a vertical axis and join them on met3 and met4.

All seven blocks of the core are drawn and signed off. Each is a `[library]` cell of `signoff/chargeamp.toml`, and sign-off runs the kit's KLayout deck and Magic's full rules, LVS and extraction on it beside `inpair` and `inpair_nf3`.

| Cell | Layout | Wells and their nets |
|---|---|---|
| `chargeamp_bias` | block, signed off | one n-well on `vdd` for each PMOS strip |
| `chargeamp_stage1` | two-sided block with `inpair` at its centre, signed off | M3/M4 and M5/M6 each in an n-well on `vdd`, and the pair's own n-well ring on `vdd` |
| `chargeamp_stage2` | block, signed off | M13, M14 in an n-well on `vdd` |
| `chargeamp_cmfb1` | block, signed off | MC1/MC2 in an n-well on `t1a`, MC3/MC4 on `t1b`, MC5/MC6 on `vdd` |
| `chargeamp_cmfb2` | block, signed off | MD7, MD8 in an n-well on `vdd` |
| `chargeamp_reset` | block, signed off | one n-well on `vdd` for each PMOS strip or row |
| `chargeamp_feedback` | block with the C_F plate, signed off | MF1/MF2 in an n-well on `rf`, the replica and reset stack in an n-well on `fb` |
| `chargeamp_core`, `chargeamp` | not drawn yet | |

## Strips

The sizer writes the matched sets of each drawn cell into the design file (`strips`, from the table `STRIPS` in `alpine/size/topology.py`). A series stack is listed by its fingers and counts as one device. Every transistor of the cell must stand in exactly one strip, and the generator refuses a strip whose devices differ in model, L, W or body, naming the device.

A strip is built from two Magic units: a `gencell` of the strip's model and L with a few `nf` fingers of the table's width, and a one-finger dummy. The generator tries every unit finger count that divides all the devices' finger counts, and one, two or four rows. Each row holds the same units, mirrored about the row's centre with the odd units in the middle, and every second row is the first turned by 180 degrees. A dummy ends each row, with all its terminals strapped to the tap ring.

- The chosen pattern puts the devices' centroids closest together, counted in fingers. Ties go to the rows that overshoot a width of 32 um least, then to the larger unit, then to fewer rows.
- A pattern whose centroids lie more than one unit pitch apart in either direction is refused, with the device that lies farthest from the strip's centre named.
- Below L = 0.3 um the unit has one finger, because Magic would otherwise alternate the gate contacts above and below the diffusion.
- Devices that need no matching (the reset block's switches, its inverter and the feedback cell's replica and stack) may share an unmatched row instead: one row, each device's units side by side, a dummy at each end and no centroid to keep.

Sources and drains leave each unit on met1 and land through via1 on one met2 line a net, below the row. Each unit's gate pads are joined on met1 and rise to one met2 line a gate net, above the row. In a pair of rows the second row's lines face the first row's, so each row keeps lines of its own, and the second row takes its line levels in the opposite order, so that over the pair every net's risers add up to the same length. An NMOS strip sits in a p-tap ring on `vss`. A PMOS strip sits in one n-well that also holds its n-tap ring, on the strip's body net. The ring leaves the strip on met2 from its bottom right corner.

## Blocks

A block stacks its parts in a column: NMOS strips at the bottom, then an array cell placed whole, PMOS strips and MIM plates, otherwise in the order that the design lists them, 1.5 um apart. A one-sided block aligns their right edges with a channel on the right, so that every line is short on its way to it.

- The channel holds one met3 track for each net that is a port of the cell or reaches the channel more than once (two strips, two rows, or a gate and a drain). Each line of such a net runs on to its track and meets it through one via2. A net with a single line stays inside its strip.
- Signal nets come first in the channel, sorted so that the two nets of a pair (`outp`, `outn`) lie side by side, and the supplies last.
- A port's track runs to the top edge, where its met3 pin and label sit.
- `vdd` and `vss` are the met1 rings of the strips, joined by their tracks.
- Two nets that a cell keeps apart (`fb` and `in` of the feedback cell, because the capacitance between them adds to C_F) take the two ends of the line levels in every strip and the first and last signal tracks of the channel.
- A MIM plate is Magic's `cap_mim_m3_1` cell at the design's size. Its bottom plate leaves on met4 from its contact strip on the right, and its top plate rises 1.2 um above the plate on met4 before it turns to its track, so no wiring crosses the plate.

### The two-sided first stage

`chargeamp_stage1` is drawn about a vertical axis with a channel on each side. Every part sits on the axis. The nets of each pair (`fp`/`fn`, `o1p`/`o1n`, `sp`/`sn`, `inp`/`inn`) take tracks at the same distance from the axis, the p net on the right, because the pair's M1 (`inp`) lies right of its axis. Every other net has a track at its place on both sides, with a pin on each, and the two tracks are joined through the strips' lines.

- Every strip that carries a pair's net has two or four rows. Its line levels hold the p nets at one end, the shared nets in the middle and the n nets mirrored at the other end, so that the turned row gives each side the other's place.
- Every line spans the strip's widest line on both sides of the axis before it runs to its channel, so the two lines of a pair are mirror images. A pair's two tracks span the same height.
- `inpair` is placed whole at the centre, with its p-tap and n-well rings (see "Input pair"). Its ports are met3 lines inside the rings. They leave on met4 through one via3 each: the drains at the pair's centre line, the gates 1 um above it toward their own sides, and the tail 1 um below it to both channels. Its rings reach the `vss` and `vdd` tracks on met2 lines along their top sides.
- M1S and M2S share the tail as a matched strip of their own in a p-tap ring, below the pair, with M0 below them.

Sign-off's extraction gives the two nets of each pair the same wiring capacitance within 0.6 %: `fp` 174.72 fF and `fn` 174.80 fF, `o1p` 69.75 fF and `o1n` 69.71 fF, `sp` 47.24 fF and `sn` 47.30 fF, `inp` 30.32 fF and `inn` 30.49 fF. Each is the sum of the net's capacitors in `build/signoff/chargeamp/netlists/chargeamp_stage1.spice` of the signoff run named under Blocks drawn below (on commit 5a7f351 they were 131.11 fF and 131.14 fF, 64.24 fF and 64.34 fF, 30.88 fF and 30.93 fF, 30.06 fF and 30.23 fF). Before the levels were mirrored, a scratch sign-off run of an uncommitted trial of the block read `fp` 136.33 fF against `fn` 131.02 fF. The guard-ring rule, run on the `inpair` cell inside the block's GDS, passes (`tests/test_signal_blocks.py`).

`make layouts` writes each block's Magic script to `magic/CELL_devices.tcl` and the GDS to `build/gds/CELL.gds`. The first stage also reads `build/gds/inpair.gds` and `designs/inpair.json`, and refuses an `inpair` whose M1 and M2 differ from its own in model, L, W or fingers. `make picture` makes the pictures below from those files.

## Blocks drawn

| Cell | Strips (unit fingers, pattern) | Outline | Area | Wiring capacitance |
|---|---|---|---|---|
| `chargeamp_bias` | MB1/MB2/MB4 (1, DABCCBAD), MB3/MB6/MR2 (1, DABCBAD in 4 rows), MB5 (1, DAD), MB7 stack of 6 (1, DABCEFGD), MR1 (1, DAD) | 52.69 um x 69.53 um | 3663.3 um2 | 284.46 fF |
| `chargeamp_stage1` | M9/M10 (3, DABD/DBAD), M7/M8 (3, DABD/DBAD), M0 (9, DAD in 2 rows), M1S/M2S (4, DABD/DBAD), M5/M6 (9, DABD/DBAD), M3/M4 (15, DABD/DBAD in 4 rows) | 134.00 um x 122.69 um | 16440.5 um2 | 1421.58 fF |
| `chargeamp_stage2` | M11/M12 (1, DABABBABAD), M13/M14 (1, DABABABBABAD) | 34.92 um x 20.71 um | 723.0 um2 | 74.18 fF |
| `chargeamp_cmfb1` | MC1/MC2 (3, DABD/DBAD), MC3/MC4 (3, DABD/DBAD), MC5/MC6 (3, DABD/DBAD in 4 rows), MC7/MC8 (1, DABABBAD) | 53.79 um x 70.69 um | 3802.4 um2 | 395.74 fF |
| `chargeamp_cmfb2` | MD1/MD2 (1, DABBAD), MD3/MD4 (1, DABBAD), MD5/MD6 (1, DABD), MD7/MD8 (1, DABD) | 29.67 um x 40.48 um | 1201.2 um2 | 76.88 fF |
| `chargeamp_reset` | row MS1, MSE, MSV, MH3, MH4, MI2, MRE, MRG (1, DABCEFGHJD), MSD (5, DAD in 2 rows), row MSR, MS3, MRS, MRT, MRT2 (1, DABCEFD), MSN (1, DAD), row MS2, MSH, MH1, MH2, MI1 (1, DABCEFD), MRQ (16, DAD), row MSP, MRQ2, MRQ3S1, MRQ3S2, MRU (1, DABCEFD) | 56.72 um x 87.44 um | 4959.3 um2 | 368.60 fF |
| `chargeamp_feedback` | MF1/MF2 (1, DABD), row MRR, MRD1, MRD2, MRD3, MRD4 (1, DAAAABCEFD) | 62.36 um x 31.27 um | 1949.7 um2 | 142.84 fF |

The areas are sign-off's figure `CELL.area_um2` and the wiring its `CELL.wiring_fF`, both from a signoff run (`make test`) on the working tree of this issue, 2026-12-25, whose design file, generators and layouts are those of commit e426ceb. DRC, LVS and extraction passed on all nine library cells (`inpair`, `inpair_nf3` and the seven blocks). The outlines are the prBoundary that `alpine layout` drew from that tree. The seven blocks add up to 32739 um2 before the second feedback cell, the core's plates and its wiring. The sizer's packing of the core, with both feedback cells, C_M's and CS's plates, comes to 50902 um2 before wiring ("Charge amplifier at transistor level", Area), over the 45000 um2 that it should hold and the area row's 50000 um2 once wiring is added.

The reset block grew from 2367 um2 to 4959 um2 with the self-timed release: the ramp sink MSD (ten 4 um fingers in two rows), the detector MSN, and two unmatched rows of switches and the `hold` gate. CMFB2's sense pairs now have two fingers each, so each cross-coupled pair (MD1/MD2, MD3/MD4) is drawn about a common centroid in one row, DABBAD.

![chargeamp_bias](chargeamp_bias.png)

![chargeamp_stage1](chargeamp_stage1.png)

![chargeamp_stage2](chargeamp_stage2.png)

![chargeamp_cmfb1](chargeamp_cmfb1.png)

![chargeamp_cmfb2](chargeamp_cmfb2.png)

![chargeamp_reset](chargeamp_reset.png)

![chargeamp_feedback](chargeamp_feedback.png)

## Feedback capacitance

The sizer trims C_F from device runs of R_F and the reset stack, which add 1.64 fF to 1.97 fF across it (1.8288 fF at tt and 27 C). `alpine feedback-cap` reads the same figure from sign-off's extraction of `chargeamp_feedback`. It takes the plate out of the extracted netlist and runs ngspice in the sizer's conditions: tt, 27 C, `fb` and `in` at 0.9 V with 1 V of AC on `fb`, `rg` at 1.8 V so that the stack is off, and `rr` at AC ground. The current into `in` at 1 kHz is read as a capacitance. The command also prints the sum of the extraction's own capacitors between `fb` and `in`, which is the wiring's share.

| Figure | fF |
|---|---|
| Extracted, `fb` to `in`, less the plate | 5.7129 |
| of which wiring (the extraction's capacitors between `fb` and `in`) | 3.8597 |
| of which devices | 1.8532 |
| Sizer's device runs at tt, 27 C | 1.8288 |
| Difference | +3.8841 |

The figures are the `feedback-cap` step of `.ci/run` on a clean clone of commit 5a7f351. The devices agree with the sizer within 0.03 fF. The wiring adds 3.86 fF, over the 0.3 fF that the trim may leave to chance, so this is a finding for the trim in the next issue: the plate must shrink by about that much, and the core's crossings will add more. A one-off Magic extraction of the plate's gencell alone (`gds read`, `extract all`, `ext2spice cthresh 0`, run by hand on the 4.75 um plate unit and not kept as a script) gives 2.38 fF between its two terminals besides the device, so most of the wiring's share is the plate's own edge. Most of that is not capacitance in silicon. The design review of these blocks (fourth round) found that Magic's extraction rules do not let the capm plate shield the met4 contact from the met3 bottom plate: a plain met4 square of the contact's size over the same met3, with no capm at all, extracts 2.19 fF (our own Magic run of that geometry reproduced 2.1882 fF). In silicon the capm plate at the met4 potential lies between them. The wiring that the plate does not explain is then about 1.7 fF, still a finding. The trim in the next issue must therefore not chase the extracted figure as it stands: trimmed to 5.71 fF, the plate would come out near 44.1 fF and the gain at ff near 67.77 dB in silicon, over the row, while the extracted benches would read about 67.3 dB (the review's hand arithmetic from the design file's plate model). The same extraction adds about 0.25 pF to each C_M plate (4.3 %). Whether sign-off's extracted netlist must be corrected in the same way is open for that issue. Keeping `fb` and `in` apart and putting MRD4 at the channel end of its row took the wiring's share down to 3.86 fF, from 6.88 fF and then 4.26 fF in scratch sign-off runs of two uncommitted trials of the cell.

In the core the cell is placed twice, each on the half of the input that it feeds, so that the outputs rather than the inputs cross the axis: XFBN (`in` on `inp`) as drawn right of the axis and XFBP (`in` on `inn`) mirrored about it, 2 um apart at the axis (`alpine/layout/core.py`). The `in` pin is then the one farthest from the axis on each side, next to the first stage's outer input tracks. `tests/test_signal_blocks.py` checks that the two placements' pins are mirror images, and that a copy that is only moved is not.

## Cost in CI

Each figure of this issue's steps comes from `.ci/run` on a clean clone of commit b28b509 under `taskset -c 0,1` with an empty HOME, 2026-12-25, read from the files' times and the steps' own reports (that run was stopped in its faults, for the reason below):

| Step | Elapsed on two cores |
|---|---|
| venv and the gm/ID tables | 3.3 min |
| mismatch fit, sizing (200 trials, with the area and release models) and the input pair | 8.0 min |
| schematics, benches and the seven blocks' layouts | 0.3 min |
| `pytest` (1080 tests and 8 listed misses) | 8.0 min |
| `alpine check-predictions` | 0.5 min |
| sign-off's DRC, LVS and extraction of the nine library cells | 0.5 min |
| sign-off's spec rows on the schematic (`ac`, `loop`, `release`, `startup`, `noise`, `rf`, `headroom`) | 25.4 min |
| faults `guard_ring` and `miller_factor` | 1.1 min |
| fault `startup_at_vcm` as a `[[fault]]` of the `release` row (90 runs on the patched copy) | over 19 min, stopped |

The `release` row's 93 runs (30 samples at three corners and the three corners without mismatch) take 13.6 core-minutes, about 8.8 core-seconds a run (user time of `signoff sim signoff/chargeamp.toml release --schematic` on commit e426ceb). Under the fault the outputs rail and the runs take longer still, so the row form of the fault could not fit: it is a command fault that runs the bench on three samples at tt (26 core-seconds, 16 s on two cores, on a patched copy of commit e426ceb). The whole `.ci/run` with it is timed in the closing record of this issue. The blocks' own cost is as measured on commit 5a7f351: their layouts about 5 s and their DRC, LVS and extraction about 10 s.

## Open points

- M13 and M14 have five fingers each. The pattern DABABABBABAD puts their centroids 0.2 unit pitches apart, against 5 fingers apart with one unit each.
- Only the first stage is two-sided. The pairs of the one-sided blocks (`outp`/`outn` in the second stage and CMFB2, `o1p`/`o1n` in CMFB1) reach their tracks over unequal lengths of met2.
- The feedback cell's replica and stack lie in one row 55 um long, because the stack's four single fingers cannot be split over two rows, so the cell is wide and low.
- The wiring across C_F is the finding above, including the plate's extraction artefact. The trim belongs to the next issue, which holds the extracted C_F to 49.4 fF to 50.5 fF (Design review, third round, finding 20), not to the 49.2 fF of the plan's first wording.
- Every pin sits at the top edge of its block. In the core, CMFB1 and the bias block lie under the first stage, so about eight nets (`o1p`, `o1n`, `vbp`, `vbpc`, `vbnc`, `ibias`, `su`, `cm1g`) would run past the 144 um of the first stage. The core should take pins at the edge that faces the partner block.
- The pair's three met4 exits run across the first stage from channel to channel, so the core's met4 cannot pass through that band.
- The rf n-well of each feedback cell leaks to the substrate, and no netlist holds that diode. The review's estimate for a 50 um2 island pulls the input 26 mV below the output at 85 C, with no row failing.
