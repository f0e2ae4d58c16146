# Amplifier layout

The amplifier's core is drawn as functional cells, each a cell of the schematic (see "Charge amplifier at transistor level") and a block of the layout. Every block is a column of strips with a routing channel of vertical met3 tracks on its right. A strip holds one matched set of transistors with its own tap ring. The core will place the blocks about a vertical axis and join them on met3 and met4.

Three blocks are drawn and signed off so far: `chargeamp_bias`, `chargeamp_stage2` and `chargeamp_cmfb2`. Each is a `[library]` cell of `signoff/chargeamp.toml`, and sign-off runs the kit's KLayout deck and Magic's full rules, LVS and extraction on it beside `inpair`.

| Cell | Layout | Wells |
|---|---|---|
| `chargeamp_bias` | block, signed off | one n-well on `vdd` for each PMOS strip |
| `chargeamp_stage2` | block, signed off | M13, M14 in an n-well on `vdd` |
| `chargeamp_cmfb2` | block, signed off | MD7, MD8 in an n-well on `vdd` |
| `chargeamp_stage1` | `inpair` only | |
| `chargeamp_cmfb1`, `chargeamp_reset`, `chargeamp_feedback` | not drawn yet | |
| `chargeamp_core`, `chargeamp` | not drawn yet | |

## Strips

The sizer writes the matched sets of each drawn cell into the design file (`strips`, from the table `STRIPS` in `alpine/size/topology.py`). A series stack is listed by its fingers and counts as one device. Every transistor of the cell must stand in exactly one strip, and the generator refuses a strip whose devices differ in model, L, W or body, naming the device.

A strip is built from two Magic units: a `gencell` of the strip's model and L with a few `nf` fingers of the table's width, and a one-finger dummy. The generator tries every unit finger count that divides all the devices' finger counts, and one, two or four rows. Each row holds the same units, mirrored about the row's centre with the odd units in the middle, and every second row is the first turned by 180 degrees. A dummy ends each row, with all its terminals strapped to the tap ring.

- The chosen pattern puts the devices' centroids closest together, counted in fingers. Ties go to the rows that overshoot a width of 32 um least, then to the larger unit, then to fewer rows.
- A pattern whose centroids lie more than one unit pitch apart in either direction is refused, with the device that lies farthest from the strip's centre named.
- Below L = 0.3 um the unit has one finger, because Magic would otherwise alternate the gate contacts above and below the diffusion.

Sources and drains leave each unit on met1 and land through via1 on one met2 line a net, below the row. Each unit's gate pads are joined on met1 and rise to one met2 line a gate net, above the row. In a pair of rows the second row's lines face the first row's, so each row keeps lines of its own. An NMOS strip sits in a p-tap ring on `vss`. A PMOS strip sits in one n-well that also holds its n-tap ring, on the strip's body net. The ring leaves the strip on met2 from its bottom right corner.

## Blocks

A block stacks its strips with NMOS below PMOS, 1.5 um apart, right edges aligned, so that every line is short on its way to the channel.

- The channel holds one met3 track for each net that is a port of the cell or reaches the channel more than once (two strips, two rows, or a gate and a drain). Each line of such a net runs on to its track and meets it through one via2. A net with a single line stays inside its strip.
- Signal nets come first in the channel, sorted so that the two nets of a pair (`outp`, `outn`) lie side by side, and the supplies last.
- A port's track runs to the top edge, where its met3 pin and label sit.
- `vdd` and `vss` are the met1 rings of the strips, joined by their tracks.

`make layouts` writes each block's Magic script to `magic/CELL_devices.tcl` and the GDS to `build/gds/CELL.gds`. `make picture` makes the pictures below from those files.

## Blocks drawn

| Cell | Strips (unit fingers, pattern) | Outline | Area | Wiring capacitance |
|---|---|---|---|---|
| `chargeamp_bias` | MB1/MB2/MB4 (1, DABCCBAD), MB7 stack of 5 (1, DABCEFD), MR1 (1, DAD), MB3/MB6/MR2 (3, DABCBAD), MB5 (1, DAD) | 64.32 um x 50.80 um | 3267.5 um2 | 197.96 fF |
| `chargeamp_stage2` | M11/M12 (2, DABBAD), M13/M14 (1, DABABABBABAD) | 31.32 um x 20.71 um | 648.48 um2 | 64.27 fF |
| `chargeamp_cmfb2` | MD1/MD2 (1, DABD), MD3/MD4 (1, DABD), MD5/MD6 (1, DABD), MD7/MD8 (1, DABD) | 33.67 um x 40.49 um | 1363.1 um2 | 67.47 fF |

The areas are sign-off's figure `CELL.area_um2` and the wiring its `CELL.wiring_fF`, both from the signoff run of `.ci/run` on a clean clone of commit c35f5c1, in which DRC, LVS and extraction passed on all five library cells (`inpair`, `inpair_nf3` and the three blocks). The outlines are the prBoundary that `alpine layout` drew in that run's build. The code mends of commit 134bf1b left every GDS byte-identical.

![chargeamp_bias](chargeamp_bias.png)

![chargeamp_stage2](chargeamp_stage2.png)

![chargeamp_cmfb2](chargeamp_cmfb2.png)

## Cost in CI

Each figure was measured on this machine under `taskset -c 0,1` on the tree committed as c35f5c1, as the processor time that the step took.

| Step | Processor time | Elapsed |
|---|---|---|
| Magic units and layout of the three blocks (`make build/gds/chargeamp_bias.gds` and the two others) | 3.1 s | 3.2 s |
| Sign-off's DRC, LVS and extraction of the three blocks alone (`signoff run --only drc,lvs,pex` on a configuration that lists only them) | 8.0 s | 6.3 s |
| `tests/test_blocks.py`, which draws the three blocks and the tests' own block again | 3.2 s | 4.0 s |

Together the new cells add about a quarter of a core-minute to CI.

## Open points

- MD1 to MD4 have one finger each, so the two cross-coupled pairs cannot share a common centroid. Each pair takes a strip of its own, with its devices one pitch apart.
- M13 and M14 have five fingers each. The pattern DABABABBABAD puts their centroids 0.2 unit pitches apart, against 5 fingers apart with one unit each.
- The channel lies on one side, so the two nets of a pair reach their tracks over unequal lengths of met2. Equal lengths need a block that is symmetric about its axis, which `chargeamp_stage1` will be.
- No signed-off block has more than one row yet. Two rows are drawn in the tests' own block (`tests/cases/blocks_example.json`), and two and four rows in a trial of the first stage's M3 to M10, on which `signoff run --only drc,lvs,pex` of a scratch configuration passed DRC, LVS and extraction. The first stage will be the first signed-off block with them.
- The cells not drawn yet list no strips, and the generator refuses them with that message.
