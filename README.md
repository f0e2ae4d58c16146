# alpine-sizer

alpine-sizer sizes, draws and signs off the charge amplifier of a probe-array readout channel on SKY130 1.8 V devices. It builds its own gm/ID data from ngspice runs of the kit's models, sizes the amplifier from a hand model of those data with optuna, writes xschem schematics and ngspice benches, generates every device in Magic and places and wires them with klayout.db. The design notes in `doc/` describe the device data ("gm/ID tables and mismatch coefficients"), the amplifier at transistor level ("Charge amplifier at transistor level") the first cell through the layout flow, the amplifier's input pair `inpair` ("Input pair"), and the blocks of the amplifier's layout ("Amplifier layout").

## Set-up and use

On a machine with the kit under `$PDK_ROOT`, two commands do everything:

```sh
make        # builds tables, designs, schematics, netlists and layouts, then runs sign-off
make test   # the same build, the test suite, and one sign-off run
```

`make build` stops before sign-off. `make tables` sweeps the 36 gm/ID tables into `build/gmid/` and fits the mismatch coefficients into `designs/mismatch.toml`. `make designs` sizes the amplifier from them into `designs/chargeamp.json`, with every predicted figure and its tolerance, when the design file is older than the sizer's sources (the layout's strip and block planner among them, because the sizer packs the core from the blocks' outlines), the tables, the guard bands in `designs/guards.toml` or the wiring allowance in `designs/wiring.toml`, and `make schematics benches` writes its xschem cells, netlists and the benches (`headroom`, `ac`, `loop`, `startup`, `release`, `noise` and `rf`). `make check-predictions`, part of `make test`, runs the `ac` and `loop` benches at tt without mismatch and fails when a figure lies outside the tolerance that the design file stated for its prediction. `make predict` rewrites only the predictions of `designs/chargeamp.json` from the hand model, and `.venv/bin/python -m alpine check` runs the `ac` and `loop` benches on the schematic at every corner with the rows' 30 mismatch samples and prints each row's worst sample beside its limit and prediction. With `--samples 100 --seed N --out FOLDER` it runs a draw of other seeds, and `.venv/bin/python -m alpine guards --values FOLDER/*/spec/values.csv --seed N --samples 100` turns such a draw into the sizer's guard bands (design note, Guard bands). The simulations run in parallel on every core that the process may use, and `JOBS=N` sets another count. `make layouts` draws `inpair` and the amplifier's blocks into `build/gds/`, and `make picture` remakes their pictures in `doc/`. After sign-off, `make test` and `make` read the capacitance across C_F from sign-off's extraction of `chargeamp_feedback` and print it beside the sizer's figure (`alpine feedback-cap`, layout note, Feedback capacitance). `make gmid-doc` remakes the gm/ID picture and the generated table of the gm/ID note, and `make chargeamp-doc` the generated tables of the amplifier's note. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Tools

The project needs these tools on `PATH`: ngspice, Magic, netgen, xschem, KLayout and `signoff`, with Python 3.11 or newer. `make` creates a virtual environment in `.venv` with numpy, scipy, optuna, jinja2, spicelib, klayout, matplotlib and pytest.

`signoff` is the project's sign-off. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each row of the specification and each part that is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `alpine/` | the Python package |
| `designs/` | sizing results and mismatch coefficients, generated |
| `xschem/` | schematics and symbols, generated, and the repository rcfile |
| `netlist/` | SPICE netlists from xschem, generated |
| `magic/` | device generation scripts, generated |
| `benches/` | ngspice benches, generated |
| `signoff/` | `chargeamp.toml`, the locked limits, `pending` |
| `tests/` | pytest suites, `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` |
| `doc/` | design notes, the design review, studies |
