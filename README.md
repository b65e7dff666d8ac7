# cesprim

cesprim draws matched analog layout primitives for the SkyWater SKY130
process with `klayout.db`, for the thick-oxide devices `nfet_g5v0d10v5` and
`pfet_g5v0d10v5` at a 3.3 V supply. Every cell is a function of its
parameters, so a sizing change regenerates the layout, the SPICE subcircuit
and the pin list together. The primitives are proven on a duty-cycled
Gilbert-cell wake-up mixer that is signed off over corners and mismatch after
extraction.

The cells built so far are the multi-finger thick-oxide NMOS, the two-row
common-centroid differential pair and the substrate guard ring. The user
guide is in `doc/primitives.rst`.

## Set-up and test

On a fresh machine these two commands are the whole set-up:

    make            # create .venv, install the package, draw every grid cell into build/
    make test       # draw, run pytest, run signoff on both configurations, print signoff/pending

`make test` prints the elapsed time of each stage. It fails when either
`signoff run` fails.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 or newer, with `klayout` from PyPI | Drawing the cells (installed into `.venv` by `make`) |
| `signoff` | The project's sign-off command: DRC, LVS, extraction and the characterisation rows. Only a last line of `SIGNOFF PASS` is signed off |
| ngspice | Benches, run by `signoff` on the extracted netlists |
| Magic and netgen | Extraction and LVS, run by `signoff` |
| KLayout | The kit's DRC deck, run by `signoff` |
| xschem | Schematics and testbench schematics of the mixer |

The process kit is read from `$PDK_ROOT` (sky130A).

## Building one cell

A cell name encodes its parameters, with `p` for a decimal point:

    .venv/bin/cesprim build pair_cc2_n_w5_l1_f4 --out build/primitives
    .venv/bin/cesprim build nfet5_w0p42_l0p5_f2
    .venv/bin/cesprim build ring_p_w10_h10

Each build writes `NAME.gds`, `NAME.spice` and `NAME.pins.json`. A size that
breaks a rule or the device model's range is refused with a message that
names the rule or the parameter, and nothing is written.

The size grid is listed once in `grids/primitives.toml`. After you change it,
run `.venv/bin/cesprim config` to rewrite `signoff/primitives.cells.toml`, the
cell list that `signoff/primitives.toml` includes. A test fails while the two
disagree.

## Sign-off

`signoff/primitives.toml` covers every grid cell and the project's own
characterisation rows. `signoff/gilbert_mixer.toml` includes the locked
specification `signoff/gilbert_mixer.limits.toml`, which `make lock` copies
from the project's shared lock and which CI never copies. What is not met or
not built yet is listed in `signoff/pending`.
