# Input pair

`inpair` is the charge amplifier's NMOS input pair. M1 takes `inp` and drives `dp`, M2 takes `inn` and drives `dn`, and both sources meet at `tail`. The devices are `sky130_fd_pr__nfet_01v8`, because a PMOS pair has no tail headroom at an input common mode near 0.9 V. The body is the substrate, which the cell's own p-tap ring ties to `vss`.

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

`alpine size-inpair` sweeps one 2.0 um finger at L = 1.0 um at tt and 27 C, with VDS = 1.0 V and VSB = 0.2 V, and picks the finger count, in steps of the four units, whose gm/ID at 12 uA a side lies nearest 17. `designs/inpair.json` keeps the result.

| Device | Fingers | Finger width | L | Units | Nets (d, g, s, b) |
|---|---|---|---|---|---|
| M1 | 8 | 2.0 um | 1.0 um | 4 of 2 fingers | `dp`, `inp`, `tail`, `vss` |
| M2 | 8 | 2.0 um | 1.0 um | 4 of 2 fingers | `dn`, `inn`, `tail`, `vss` |
| MD | 4 | 2.0 um | 1.0 um | 4 of 1 finger | all on `vss` |

At that point the sweep gives a gm/ID of 17.7 and a VGS of 0.683 V (run: `alpine size-inpair` in `make build`). The schematic emits every finger as its own `nf=1` instance, 20 in all, so that ngspice bins each finger as Magic extracts it.

## Layout

Magic generates each unit with `magic::gencell` and no guard ring of its own (`magic/inpair_devices.tcl`). klayout.db places the units in two rows, D A B B A D over D B A A B D, where A is M1, B is M2 and D a dummy. The bottom row is the top row turned by 180 degrees with M1 and M2 exchanged, so every drawn layer of the cell is point-symmetric and both sides see the same wiring. Each row has met2 trunks for `tail`, `dp`, `dn`, `inp` and `inn`, and five met3 lines join the rows.

A p-tap ring tied to `vss` surrounds the array and is its only substrate tap. An n-well ring with an n-tap tied to `vdd` surrounds that, to collect carriers injected by digital logic nearby. `python -m alpine guardring` checks that both rings are closed, contacted with no bare stretch over 1.0 um and tied to their nets, that the p-tap ring holds every gate, and that no other substrate tap lies inside it.

| Figure | `inpair` | `inpair_nf3` | Run |
|---|---|---|---|
| Area | 479.22 um2 | 577.77 um2 | `signoff run signoff/chargeamp.toml`, figure `CELL.area_um2` |
| Outline | 25.09 um x 19.10 um | 30.25 um x 19.10 um | prBoundary written by `alpine layout` |
| Wiring capacitance | 59.79 fF | 76.16 fF | `signoff run signoff/chargeamp.toml`, figure `CELL.wiring_fF` |
| DRC and LVS | clean | clean | `signoff run signoff/chargeamp.toml`, checks `drc` and `lvs` |

`inpair_nf3` (`tests/cases/inpair_nf3.json`) is the same pair with three fingers a unit, so each unit ends on a drain. It is signed off beside `inpair` to show that the generator handles an odd finger count.

## Open points

The pair needs more gate-source voltage than the plan assumes. The device studies (Device studies for the second plan review, Input pair tail) give 0.63 V to 0.75 V over the corners and crossings instead of 0.52 V, so at the lowest `vcm` of 0.80 V the tail sits at 0.08 V to 0.17 V and a tail sink is 23 mV to 72 mV short of VDSAT + 50 mV. Our review of that case (Design review of the channel plan, Review of the rules, E1 to E4) prefers an `nfet_01v8_lvt` pair, which leaves at least 23 mV, and the sizer settles it before the first stage is built. The same review finds that this pair alone gives about 2.8 fC of input charge noise from 100 Hz to 50 kHz, against the 0.5 fC stretch row.
