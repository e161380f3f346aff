# abate-mosaic

A readout for a MEMS gyroscope on SKY130. The rate signal, 100 Hz wide on an 80 kHz carrier, is digitised by a fourth-order bandpass switched-capacitor sigma-delta modulator clocked at 640 kHz with a one-bit quantizer, and a cross-coupled voltage doubler biases the proof mass. Every layout is drawn by `mosaic`, our Python library of layout primitives on `klayout.db`, which keeps capacitor ratios exact by building every capacitor from identical MIM units in common centroid. The design follows the thesis "A Fourth Order Sigma-Delta Bandpass Modulator" (Hsu, MIT, 2009).

## Getting started

On a fresh machine of the project's kind (sky130A under `$PDK_ROOT`, with ngspice, xschem, Magic, netgen and KLayout on the path):

    make          # builds every layout and netlist, then runs the sign-off
    make test     # the project's own tests, the ring rule script, then the same build and sign-off

Each of them first makes the Python environment in `.venv` when it is missing. It takes klayout, pytest, pytest-xdist, NumPy, SciPy and pydsm from PyPI, and pydsm builds against Debian's `libopenblas-dev`, which must be installed first.

`make pytest` runs the tests alone, on `JOBS` workers (3 by default, `make pytest JOBS=2`), and a test that starts simulations of its own takes its share of `JOBS`, so no more than `JOBS` run at once. Every test that shares a module-scoped fixture runs on one worker (`--dist loadgroup`, set in `pyproject.toml`, with the groups that `tests/conftest.py` marks), so the fixture's simulations run once. Each test writes only in a folder of its own under `build/pytest/` and reads the views that `make views` built in `build/gds`, `build/netlist` and `build/bench`.

The sign-off is the command `signoff`, a tool the project needs installed on the machine. It runs DRC, LVS, parasitic extraction and the benches on the extracted netlists at every corner. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. Items that are not met yet are listed in `signoff/pending`, which `make pending` prints.

## Layout of the repository

| folder | contents |
|---|---|
| `mosaic/` | layout primitives: rule values, vias, taps, the common-centroid capacitor matrix, the MOS row with its interdigitated pair, ratioed mirror and common-gate pair, the transmission gate, the logic gates (inverter, NAND and NOR) and guard rings |
| `design/` | generators that write `build/gds/CELL.gds` (`capmats.py`, `primitives.py`, `logic.py` for the gates, `ota.py` for the OTA and `comparator.py` for the comparator, with the placement helpers of both blocks in `floorplan.py`), the parasitic report of an extracted matrix (`make parasitics`), the OTA's sizing script with the gm/Id tables that it reads (`ota_sizing.py`, `gmid.py`, notes in `doc/ota.md`), and the layout picture in `doc/` (`picture.py`, `make picture`) |
| `loop/` | the capacitor plan, read by the generators and the schematics, and the loop study: NTF and coefficients, the behavioural model and the SNR estimator (`make study`, notes in `doc/loop.md`) |
| `rules/` | the layout rule script for dummy rings and guard rings (`make check-rings`) |
| `xschem/` | schematics and symbols, netlisted into `build/netlist/`, and testbenches (`tb_*.sch`), netlisted into `build/bench/` |
| `benches/` | ngspice benches and their post scripts |
| `signoff/` | the locked specification, the sign-off configuration, the crossings that CI does not run (`make crossings`, `JOBS` runs at a time) and the open items |
| `tests/` | pytest, test decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes |
