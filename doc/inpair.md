# Input pair

`inpair` is the charge amplifier's NMOS input pair. M1 takes `inp` and drives `dp`, M2 takes `inn` and drives `dn`, and both sources meet at `tail`. The devices are `sky130_fd_pr__nfet_01v8_lvt`. A PMOS pair has no tail headroom at an input common mode near 0.9 V, and the regular `nfet_01v8` leaves the tail sink 23 mV to 72 mV short of VDSAT + 50 mV at the lowest `vcm` of 0.80 V (Design review of the channel plan, Review of the rules, E1 to E4). The body is the substrate, which the cell's own p-tap ring ties to `vss`.

![inpair layout](inpair.png)

The picture is generated from `build/gds/inpair.gds` by `make picture`.

## Ports

| Port | Direction | Use | Label |
|---|---|---|---|
| `inp` | input | gate of M1 | met3 |
| `inn` | input | gate of M2 | met3 |
| `dp` | output | drain of M1, to the folding node | met3 |
| `dn` | output | drain of M2, to the folding node | met3 |
| `tail` | inout | common source, to the tail sink | met3 |
| `vss` | inout | p-tap ring, the pair's body and the dummies | met1 |
| `vdd` | inout | n-well ring | met1 |

## Sizes

The gm/ID tables size the pair as devices M1 and M2 of the amplifier core in the amplifier's design file, where they sit in the core's cell `chargeamp_stage1` and are read through the core's hierarchy. `alpine size-inpair --from FILE` copies their model, finger width, finger count and length into `designs/inpair.json`, adds the four dummies in the same model, width and length, and keeps the cell's own net names. It stops with an error if the file is missing or not JSON, if the core, M1 or M2 is absent, if M1 and M2 differ in size, source or body, if the model is not an NMOS device, if the finger count is not a multiple of the four units, or if the body is not on `vss`.

`make designs` runs it on `designs/chargeamp.json`, which `alpine size` has just written. `tests/cases/chargeamp_pair.json` holds a pair alone at another size (12 fingers at L = 0.5 um) for the layout tests.

| Device | Fingers | Finger width | L | Units | Nets (d, g, s, b) |
|---|---|---|---|---|---|
| M1 | 8 | 2.0 um | 1.45 um | 4 of 2 fingers | `dp`, `inp`, `tail`, `vss` |
| M2 | 8 | 2.0 um | 1.45 um | 4 of 2 fingers | `dn`, `inn`, `tail`, `vss` |
| MD | 4 | 2.0 um | 1.45 um | 4 of 1 finger | all on `vss` |

The schematic emits every finger as its own `nf=1` instance, 20 in all, so that ngspice bins each finger as Magic extracts it.

## Layout

Magic generates each unit with `magic::gencell` and no guard ring of its own (`magic/inpair_devices.tcl`). The script stops if the kit's generator changes any parameter it was given, which it does below L = 0.15 um or W = 0.42 um for `nfet_01v8_lvt`. klayout.db places the units in two rows, D A B B A D over D B A A B D, where A is M1, B is M2 and D a dummy. The bottom row is the top row turned by 180 degrees with M1 and M2 exchanged, so every drawn layer of the cell is point-symmetric and both sides see the same wiring. Each row has met2 trunks for `tail`, `dp`, `dn`, `inp` and `inn`, and five met3 lines join the rows.

Each generated unit carries its own lvtn, which encloses the gates by 0.18 um and stops 0.11 um inside the diffusion's side edges. With 0.6 um of diffusion between units, the lvtn shapes are 0.82 um apart, clear of the 0.38 um spacing rule, so we do not merge them over the row as we do the nsdm.

A p-tap ring tied to `vss` surrounds the array and is its only substrate tap. An n-well ring with an n-tap tied to `vdd` surrounds that, to collect carriers injected by digital logic nearby. `python -m alpine guardring` checks that both rings are closed, contacted with no bare stretch over 1.0 um and tied to their nets, that the p-tap ring holds every gate, and that no other substrate tap lies inside it.

The figures below come from runs on 2026-12-24 at the sizer's size.

| Figure | `inpair` | `inpair_nf3` | Run |
|---|---|---|---|
| Area | 565.17 um2 | 577.77 um2 | `.ci/run` on a clean clone of commit 88264a4, figure `CELL.area_um2` |
| Outline | 29.59 um x 19.10 um | 30.25 um x 19.10 um | prBoundary written by `alpine layout`, same build |
| Wiring capacitance | 68.32 fF | 76.16 fF | `signoff run signoff/chargeamp.toml` on the tree committed as d53acff, figure `CELL.wiring_fF` |
| DRC and LVS | clean | clean | `.ci/run` on commit 88264a4 |
| Guard-ring fault | caught | | same run, fault `guard_ring` |

LVS tells the two models apart. A run of `--only lvs` at the earlier, provisional size, with the schematic of `inpair` edited to `nfet_01v8`, failed on the device counts of both models.

`inpair_nf3` (`tests/cases/inpair_nf3.json`) is the lvt pair with three fingers a unit at L = 1.0 um, so each unit ends on a drain. It is signed off beside `inpair` so that the generator is checked on an odd finger count whatever count the sizer picks.

## Open points

- More than one finger a unit needs L of at least 0.3 um, because Magic otherwise alternates the gate contacts above and below the diffusion and the placer refuses the unit.
- The lvt pair lowers the pair's input charge noise from about 2.8 fC to 0.72 fC from 100 Hz to 50 kHz (Design review of the channel plan, Review of the rules, E2 to E4), which is still above the 0.5 fC stretch row. The offset sigma rises from 1.37 mV to 1.76 mV (same review, Second review).
