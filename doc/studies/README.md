# Device studies for the second plan review

These are device-level ngspice runs on the sky130A combined models. They test three cases that the second review of the plan raised and that can be shown before the amplifier and the DAC exist: the input pair's tail, the CMFB1 sense pair's tail and the DAC's range over its corners. The input pair is the drawn cell (`nfet_01v8`, 8 fingers of 2.0 um at L = 1.0 um a side, 12 uA a side). Every other device is a stand-in at the density stated below.

Every figure below was made by one command, run from the repository root with `PDK_ROOT` set:

    doc/studies/run.sh

It makes 15 runs of three decks with ngspice 45, one after another on one core (about a minute), each with one ngspice thread in its own folder `build/studies/DECK/CORNER/`, which holds the deck, the generated model header `corner.spice`, `run.log` and `results.txt`. All results are gathered in `build/studies/results.txt`, and the DAC arithmetic is in `build/studies/dac_codes.txt`. The script fails on a non-zero exit, on any ngspice error or failed measure, and on a run that prints fewer results than expected.

| Deck | Corners | Prints |
|---|---|---|
| `inpair_tail.sp` | tt 27 C, ss 85 C, ff -40 C, ss -40 C, ff 85 C | pair VGS and tail at each `vcm`, tail sink VDSAT, one finger at gm/ID 17 |
| `cmfb1_tail.sp` | tt 27 C 1.80 V, ss 85 C 1.71 V, ff -40 C 1.89 V, ss -40 C 1.71 V, ff 85 C 1.71 V | replica VSG, `vref1`, sense VGS, tail |
| `dac_resistor.sp` | res typical, high and low with tt devices, and the locked ss and ff corners, each swept over -40 C, 27 C and 85 C | resistor value |

The amplifier's corner-crossing study has its own command, `.venv/bin/python doc/studies/crossings.py`, and its own note, "Corner crossings of the amplifier". It runs the amplifier's `ac` and `loop` benches through `signoff sim` on the schematic, without mismatch, on two cores (about 70 seconds).

| Script | Corners | Prints |
|---|---|---|
| `crossings.py` | tt, ss, ff, ss -40 C, ff 85 C 1.71 V, ss and ff each with the other passive corner, tt with high and low passives, tt at 1.71 V and 1.89 V | gain, f_high, f_low, PSRR, idd, the four phase margins and the open-loop gain beside their rows' limits, misses marked |

## Input pair tail

Both halves of `netlist/inpair.spice` have their gates at `vcm`, their drains at 1.4 V and their body at 0 V, and an ideal 24 uA sink on the tail. Each side carries 12.0 uA in every run. The tail sink is a stand-in of 6 fingers of 2 um at L = 1 um carrying 24 uA with its drain held at 0.30 V. At tt it runs at gm/ID 13.3. The headroom left is the tail voltage minus the sink's VDSAT (the model's `vdsat`) minus 50 mV. Voltages in the tables are in volts.

| Corner | Pair gm/ID | VGS at 0.80 V | VGS at 0.90 V | VGS at 1.00 V | Tail at 0.80 V | Tail at 0.90 V | Tail at 1.00 V |
|---|---|---|---|---|---|---|---|
| tt 27 C | 17.7 | 0.667 | 0.685 | 0.702 | 0.133 | 0.215 | 0.298 |
| ss 85 C | 15.9 | 0.657 | 0.675 | 0.692 | 0.143 | 0.225 | 0.308 |
| ff -40 C | 20.5 | 0.686 | 0.704 | 0.721 | 0.114 | 0.196 | 0.279 |
| ss -40 C | 20.2 | 0.717 | 0.735 | 0.753 | 0.083 | 0.165 | 0.247 |
| ff 85 C | 16.1 | 0.626 | 0.643 | 0.660 | 0.174 | 0.257 | 0.340 |

| Corner | Sink gm/ID | Sink VDSAT | 2/(gm/ID) | Tail needed | Left at 0.80 V | Left at 0.90 V | Left at 1.00 V |
|---|---|---|---|---|---|---|---|
| tt 27 C | 13.3 | 0.128 | 0.151 | 0.178 | -0.045 | +0.037 | +0.120 |
| ss 85 C | 11.8 | 0.151 | 0.170 | 0.201 | -0.058 | +0.024 | +0.107 |
| ff -40 C | 15.8 | 0.101 | 0.126 | 0.151 | -0.037 | +0.045 | +0.128 |
| ss -40 C | 15.4 | 0.104 | 0.130 | 0.154 | -0.072 | +0.010 | +0.093 |
| ff 85 C | 12.1 | 0.147 | 0.165 | 0.197 | -0.023 | +0.060 | +0.143 |

One finger of the pair at tt, 27 C and VDS = 1.185 V reaches gm/ID 17 as follows.

| Body | VSB | VGS at gm/ID 17 | ID |
|---|---|---|---|
| at 0 V | 0.215 V | 0.696 V | 1.83 uA |
| tied to the source | 0 | 0.648 V | 1.77 uA |

The pair needs 0.63 V to 0.75 V of VGS, not the 0.52 V that the plan assumes (alpine-sizer architecture, First stage). Body effect adds about 48 mV of that. At the lowest `vcm` of 0.80 V the tail sits at 0.08 V to 0.17 V rather than 0.28 V, and the sink is short of VDSAT + 50 mV by 23 mV to 72 mV at every corner. At 0.90 V the margin is positive everywhere but only 10 mV at ss -40 C. Taking 2/(gm/ID) in place of the model's VDSAT makes every margin 18 mV to 26 mV worse.

## CMFB1 tail

The `vref1` replica is a diode-connected `pfet_01v8` at L = 1 um with its source and n-well at `vdd`, carrying 2 uA. We ran two replicas of 1 um fingers.

- 4 fingers (0.5 uA/um), gm/ID 13.0 at tt.
- 16 fingers (0.125 uA/um), gm/ID 16.4 at tt, which gives the plan's VSG of about 0.95 V.

The sense device is one `nfet_01v8` finger of 2 um at L = 1 um carrying 1 uA (gm/ID 19.0 at tt), with its gate at `vref1`, its body at 0 V, an ideal 1 uA sink on its source and its drain held at a buffered copy of `vref1`. The left column is the tail voltage minus the 0.15 V that the review takes as needed.

| Corner | Replica | Replica gm/ID | Replica VSG | `vref1` | Sense VGS | Tail | Left |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.80 V | 4 fingers | 13.0 | 1.039 | 0.761 | 0.645 | 0.116 | -0.034 |
| tt 27 C 1.80 V | 16 fingers | 16.4 | 0.946 | 0.854 | 0.662 | 0.193 | +0.043 |
| ss 85 C 1.71 V | 4 fingers | 11.3 | 0.960 | 0.750 | 0.631 | 0.119 | -0.031 |
| ss 85 C 1.71 V | 16 fingers | 14.2 | 0.852 | 0.858 | 0.650 | 0.208 | +0.058 |
| ff -40 C 1.89 V | 4 fingers | 16.0 | 1.132 | 0.758 | 0.666 | 0.092 | -0.058 |
| ff -40 C 1.89 V | 16 fingers | 20.6 | 1.057 | 0.833 | 0.679 | 0.153 | +0.003 |
| ss -40 C 1.71 V | 4 fingers | 15.5 | 1.163 | 0.547 | 0.657 | -0.110 | -0.260 |
| ss -40 C 1.71 V | 16 fingers | 20.3 | 1.086 | 0.624 | 0.672 | -0.048 | -0.198 |
| ff 85 C 1.71 V | 4 fingers | 11.6 | 0.928 | 0.782 | 0.606 | 0.176 | +0.026 |
| ff 85 C 1.71 V | 16 fingers | 14.4 | 0.823 | 0.887 | 0.624 | 0.263 | +0.113 |

The review's figures are optimistic. With the plan's replica density the tail has 0.19 V at tt (the review says 0.25 V), and at ss -40 C with 1.71 V it falls to -0.05 V (the review says about 0.05 V), so the sense pair cannot carry its current there at all. The cold corners are the worst because the replica's VSG rises by 0.09 V to 0.14 V from tt while the sense VGS rises by only 0.01 V to 0.02 V. At ss -40 C the supply is also 90 mV lower. A denser replica makes every corner worse, and with 4 fingers only ff 85 C clears 0.15 V.

## DAC resistor and range

The combined library selects resistor and capacitor corners only through its sections `hh`, `ll`, `hl` and `lh` (first letter resistors, second capacitors), and these all carry tt devices. The sections `ss`, `ff`, `sf` and `fs` carry nominal passives. So the locked ss corner (ss devices, res and cap high) and ff corner (ff devices, res and cap low) exist in no section. `run.sh` composes them from the `tt` section by swapping the device and passive parameter files, after checking that the same swap reproduces the library's own `ss`, `ff`, `hh` and `ll` sections. Note that the device parameter file also sets the poly CD bias (`sw_polycd`), which widens a `res_high_po` resistor at ss and narrows it at ff.

We sized one `sky130_fd_pr__res_high_po_0p35` at L = 100 um (100.5 kohm at tt and 27 C) and drove it with 9 uA. A `sky130_fd_pr__res_xhigh_po_0p35` at L = 13.5 um ran beside it. Values are in kohm.

| Corner | high_po at -40 C | high_po at 27 C | high_po at 85 C | xhigh_po at -40 C | xhigh_po at 27 C | xhigh_po at 85 C |
|---|---|---|---|---|---|---|
| tt devices, res typical | 97.61 | 100.46 | 103.80 | 99.34 | 99.35 | 99.33 |
| tt devices, res high | 111.12 | 114.36 | 118.17 | 114.23 | 114.24 | 114.22 |
| tt devices, res low | 83.21 | 85.64 | 88.49 | 84.45 | 84.45 | 84.44 |
| ss devices, res high | 107.50 | 110.64 | 114.32 | 114.23 | 114.24 | 114.22 |
| ff devices, res low | 86.11 | 88.62 | 91.57 | 84.45 | 84.45 | 84.44 |

Against tt at 27 C, `res_high_po` spans -17.2 % (low, -40 C) to +17.6 % (high, 85 C). The ss devices take 3.3 % off the high corner and the ff devices add 3.5 % to the low corner. `res_xhigh_po` moves ±15.0 % with the corner and not at all with temperature, because ngspice does not apply tc1 and tc2 to a resistor whose value is an expression (skywater-pdk issue "ngspice does not apply tc1, tc2 to resistors with equation for r"). Its simulated flatness cannot be trusted, so the DAC figures below use `res_high_po`.

The DAC is taken as `ibias` times a fixed current ratio into that resistor, set to give 0.80 V at code 0 and 1.00 V at code 63 with typical resistors at 27 C and 2.0 uA. The output then scales with bias times R/R(tt, 27 C). Each cell gives the voltage and its error in LSB of 0.2 V/63 (3.17 mV).

| Resistors | Temperature | R / R(tt, 27 C) | Code 0 at 0.9x | Code 63 at 0.9x | Code 0 at 1.1x | Code 63 at 1.1x |
|---|---|---|---|---|---|---|
| typical | -40 C | 0.972 | 0.700 V, -31.6 | 0.875 V, -39.5 | 0.855 V, +17.4 | 1.069 V, +21.7 |
| typical | 27 C | 1.000 | 0.720 V, -25.2 | 0.900 V, -31.5 | 0.880 V, +25.2 | 1.100 V, +31.5 |
| typical | 85 C | 1.033 | 0.744 V, -17.6 | 0.930 V, -22.1 | 0.909 V, +34.4 | 1.137 V, +43.0 |
| high | -40 C | 1.106 | 0.796 V, -1.1 | 0.996 V, -1.4 | 0.973 V, +54.6 | 1.217 V, +68.3 |
| high | 27 C | 1.138 | 0.820 V, +6.2 | 1.025 V, +7.7 | 1.002 V, +63.6 | 1.252 V, +79.4 |
| high | 85 C | 1.176 | 0.847 V, +14.8 | 1.059 V, +18.5 | 1.035 V, +74.1 | 1.294 V, +92.6 |
| low | -40 C | 0.828 | 0.596 V, -64.1 | 0.746 V, -80.2 | 0.729 V, -22.4 | 0.911 V, -28.0 |
| low | 27 C | 0.853 | 0.614 V, -58.7 | 0.767 V, -73.3 | 0.750 V, -15.7 | 0.938 V, -19.6 |
| low | 85 C | 0.881 | 0.634 V, -52.2 | 0.793 V, -65.3 | 0.775 V, -7.8 | 0.969 V, -9.8 |

At the locked corners themselves, with their own devices, the output is as follows.

| Locked corner | R / R(tt, 27 C) | Bias | Code 0 | Code 63 |
|---|---|---|---|---|
| ss (ss devices, res high, 85 C) | 1.138 | 0.9x | 0.819 V, +6.1 | 1.024 V, +7.6 |
| ff (ff devices, res low, -40 C) | 0.857 | 1.1x | 0.754 V, -14.4 | 0.943 V, -18.0 |

The locked corners pair each resistor corner with the bias limit that cancels it, so they show at most +8 LSB and -18 LSB. They cover the combinations of high resistors with low bias and of low resistors with high bias. They hide the other two.

- High resistors with 1.1x bias put code 63 at up to 1.294 V (+93 LSB), and even code 0 lands above 0.97 V.
- Low resistors with 0.9x bias put code 0 down to 0.596 V (-64 LSB).
- Typical resistors alone at either bias limit are off by 17 to 43 LSB.

Without a trim the DAC's output over all combinations runs from 0.60 V to 1.29 V, against the 0.80 V to 1.00 V over which the headroom is planned. Extrapolating the first study's tail voltages down to a `vcm` of 0.60 V puts the input pair's tail between -0.08 V and +0.01 V.
