# Mismatch draws

These are the values of the mismatch draws behind the sizer's guard bands and the scores of the designs (design note, Guard bands and Schematic check). The first two are what `signoff sim signoff/chargeamp.toml ac loop --schematic --samples 100 --seed N` left in its `spec/values.csv`, copied unchanged. signoff writes no values of a row of which a run failed, so the draw of seed 4242 is read from each run's post step by `alpine check --samples 104 --seed 4242` (`values_of_runs.csv` of its `ac` and `loop` folders, joined into one file). Its 104 samples a corner hold 102 at ff in the `ac` bench and 102 at ff and 103 at tt in `loop`: samples 42420033 and 42420051 at ff left the working state (the outputs' common mode 229 mV and 218 mV from `vcm`), and at tt sample 42420094 the `loop` bench's op with `rst` high did not converge. They are the draws behind the sizer's guard bands and the score of the committed design (design note, Guard bands and Schematic check).

| File | Seed | Design |
|---|---|---|
| `seed1224_8b725db.csv` | 1224 | attempt 0, the design file of commit 8b725db |
| `seed2412_attempt3.csv` | 2412 | attempt 3b |
| `seed4242_attempt4.csv` | 4242 | attempt 4, first pass (`chargeamp_attempt4a.json`) |

`chargeamp_attempt4a.json` is the design file that the draw of seed 4242 ran on, and `chargeamp_8b725db.json` is the design file of commit 8b725db with its predictions rewritten by `alpine predict` under the hand model that has the internal capacitances. `designs/guards.toml` is made from the draw of seed 4242 by

```sh
.venv/bin/python -m alpine guards --values doc/studies/draws/seed4242_attempt4.csv \
    --design doc/studies/draws/chargeamp_attempt4a.json --config signoff/chargeamp.toml \
    --seed 4242 --samples 100 --out designs/guards.toml
```
