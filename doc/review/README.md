# Review decks for the five proposed channel rules

Every deck is a plain ngspice deck on the sky130A combined models, run by `run_one.sh DECK TAG FET PASSIVE TEMP VDD [MM]`, which writes the model header with `corner.sh` and keeps the deck, header and log in `build/review/DECK/TAG/` of the repository. `runall.sh` reruns everything, two runs at a time with one thread each, in under two minutes, and gathers the printed lines in `build/review/results.txt`. The ss and ff corners with high or low passives are composed from the tt section in the same way as the device studies.

| Deck | Change | Prints |
|---|---|---|
| `a_leak.sp`, `a_leak_cold.sp` | A | one pseudo-resistor half swept with every terminal driven, and the off current of five start-up candidates at an input held at 0.9 V |
| `a_solve.py` | A | the series pseudo-resistor solved from the half curve, its saturation current, and the input shift that each candidate's leakage forces |
| `a_gidl.sp` | A | off current and channel conductance of nfet and pfet switches with the gate at a rail or at vcm |
| `a_gmin.sp`, `a_gmin_strict.sp` | A | op of the pseudo-resistor with a floating middle node, gmin stepped from 1e-15 to 1e-21 S |
| `b_ref.sp` | B | nfet VGS, pfet VSG and delta VGS at 0.9, 1.0 and 1.1 times 2 uA, and three high_po resistor geometries, over -40 C to 85 C |
| `c_seed.sp`, `c_seed_lvt.sp` | C, E | input pair offset with the kit's mismatch over seeds changed inside one run, by `reset` and by `mc_source` |
| `d_cmfb1.sp` | D | CMFB1 sense tail with nfet_01v8 and nfet_01v8_lvt sense devices, with a pfet_01v8_lvt replica, and the second-stage current under a vref1 shift |
| `d_window.sp` | D | pfet_01v8_lvt replica VSG at three current densities |
| `e_pair.sp` | E | pair VGS with nfet_01v8, nfet_01v8_lvt and 32 fingers, tail sink VDSAT with 6 and 24 fingers, and the flicker noise of one pair side |

The pair stand-in is 8 nf=1 fingers of 2.0 um at L = 1.0 um a side with its body at 0 V. It reproduces the study's VGS to 1 mV at every corner.

The floating-node decks are kept because they fail. Their op falls back to ngspice's transient op, which reports success while it returns values up to seven orders of magnitude away from the driven-terminal result.
