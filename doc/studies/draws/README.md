# Mismatch draws

These are the values that `signoff sim signoff/chargeamp.toml ac loop --schematic --samples 100 --seed N` left in its `spec/values.csv`, copied unchanged. They are the draws behind the sizer's guard bands and the score of the committed design (design note, Guard bands and Schematic check).

| File | Seed | Design |
|---|---|---|
| `seed1224_8b725db.csv` | 1224 | attempt 0, the design file of commit 8b725db |
| `seed2412_attempt3.csv` | 2412 | attempt 3b, the committed design |

`chargeamp_8b725db.json` is the design file of commit 8b725db with its predictions rewritten by `alpine predict` under the hand model that has the internal capacitances. `designs/guards.toml` is made from it and the first draw by

```sh
.venv/bin/python -m alpine guards --values doc/studies/draws/seed1224_8b725db.csv \
    --design doc/studies/draws/chargeamp_8b725db.json --config signoff/chargeamp.toml \
    --seed 1224 --samples 100 --out designs/guards.toml
```
