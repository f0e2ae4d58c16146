# alpine-sizer

alpine-sizer sizes, draws and signs off the charge amplifier of a probe-array readout channel on SKY130 1.8 V devices. It builds its own gm/ID data from ngspice runs of the kit's models, writes xschem schematics and ngspice benches, generates every device in Magic and places and wires them with klayout.db. The first cell through this flow is the amplifier's NMOS input pair, `inpair`, described in the design note "Input pair" in `doc/`.

## Set-up and use

On a machine with the kit under `$PDK_ROOT`, two commands do everything:

```sh
make        # builds designs, schematics, netlists and layouts, then runs sign-off
make test   # the same build, the test suite, and one sign-off run
```

`make build` stops before sign-off. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Tools

The project needs these tools on `PATH`: ngspice, Magic, netgen, xschem, KLayout and `signoff`, with Python 3.11 or newer. `make` creates a virtual environment in `.venv` with numpy, scipy, optuna, jinja2, spicelib, klayout and pytest.

`signoff` is the project's sign-off. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each row of the specification and each part that is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `alpine/` | the Python package |
| `designs/` | sizing results, generated |
| `xschem/` | schematics, generated, and the repository rcfile |
| `netlist/` | SPICE netlists from xschem, generated |
| `magic/` | device generation scripts, generated |
| `signoff/` | `chargeamp.toml`, the locked limits, `pending` |
| `tests/` | pytest suites, `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` |
| `doc/` | design notes, the design review, studies |
