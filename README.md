# cesprim

cesprim draws matched analog layout primitives for the SkyWater SKY130
process with `klayout.db`, for the thick-oxide devices `nfet_g5v0d10v5` and
`pfet_g5v0d10v5` at a 3.3 V supply. Every cell is a function of its
parameters, so a sizing change regenerates the layout, the SPICE subcircuit
and the pin list together. The primitives are proven on a duty-cycled
Gilbert-cell wake-up mixer that is signed off over corners and mismatch after
extraction.

The cells built so far are the multi-finger thick-oxide NMOS and PMOS, the
differential pair in three styles (common centroid in two rows or in one,
and interdigitated), the ratioed current mirror, the matched `res_xhigh_po`
resistor array, the MIM decoupling capacitor array, and the substrate and
n-well guard rings. The user guide is in `doc/primitives.rst`, and the
benchmark against Magic's device generator in `doc/performance.rst`.

The mixer's schematic, its symbol and its five testbenches (conversion,
supply, start-up, offset and noise) are typed for xschem from the committed
sizing, and every binding row of the specification is met on the schematic at all 30
corner, temperature and supply points. `doc/mixer.rst` describes the circuit, the testbenches and the results.

## Set-up and test

On a fresh machine these two commands are the whole set-up:

    make            # create .venv, install the package, draw every grid cell into build/
    make test       # draw, run pytest and the own layout checks, run signoff on both configurations, print signoff/pending

`make test` runs these stages and prints the elapsed time of each:

| Stage | What it runs |
|---|---|
| `build` | `make primitives`, every cell of `grids/primitives.toml` into `build/primitives` |
| `schematic` | `cesprim schematic --check`, which fails when a committed mixer schematic, symbol or testbench differs from what `data/sizing/mixer.toml` gives |
| `netlist` | `cesprim netlist --check`, which netlists the mixer into `build/xschem/` with xschem and fails when xschem writes no netlist, reports a missing symbol, or a committed deck under `benches/` differs from a fresh netlist |
| `pytest` | The package's tests |
| `ring-net` | `cesprim check ring-net` on every ring-alone cell, which stands in for the LVS that `signoff` cannot run on a cell without a device |
| `implants` | `cesprim check implants` on every grid cell that holds diffusion or a tap, which holds the front-end enclosures that `signoff`'s DRC decks leave unchecked (nsdm and psdm over diffusion and taps, HVNTM over thick-oxide n+ diffusion and clear of p+ taps, hvi over thick-oxide diffusion and taps, npc over poly contacts, and urpm, psdm and npc over each `res_xhigh_po` body with its heads) |
| `centroid` | `cesprim check centroid` on every pair and resistor array, which finds each side's gate fingers, or each resistor's bodies, from its labels and fails a common-centroid cell whose centroids lie more than one grid step apart |
| `rings` | `cesprim check rings` on every MOS cell, which fails a device whose innermost guard ring of its well's kind is missing, open, of the wrong kind or more than 1.5 um from its diffusion |
| `dummies` | `cesprim check dummies` on every pair, mirror and resistor array, which fails a row that does not begin and end in a dummy, a dummy whose gate length and width, diffusion or resistor body differ from the active units', a dummy gate whose gap to its active neighbour is not the rules' gap closer than one grid step (0.83 um between two islands, 1.68 um with a tap column between them), or a resistor dummy off the active units' pitch |
| `pins` | `cesprim check pins` on every grid cell, which fails a pin shape on li, met1, met2, met3 or met4 that hangs past the drawn metal of its own layer (an abstract drawn from it would point at metal that is not there), or a cell with no pin shape |
| `cuts` | `cesprim check cuts` on every grid cell, which fails a contact or via that is not exactly its rule's square (licon.1, ct.1, via.1a, via2.1a, via3.1, via4.1) or a licon slot in a `res_xhigh_po` head that is not 0.19 by 2.0 um (licon.1b, licon.1c), two cuts that overlap being judged as one |
| `signoff-primitives` | `signoff run signoff/primitives.toml` |
| `signoff-mixer` | `signoff run signoff/gilbert_mixer.toml` |
| `mixer-prediction` | `cesprim size mixer --against build/signoff/gilbert_mixer/spec/values.csv`, which fails when the sizing's predicted gain and `signoff`'s simulated gain differ by more than a factor of 2 at any of the 30 points, or a point is missing |
| `tempco` | `cesprim check tempco` on the mixer's schematic netlist, which scales each `res_xhigh_po` load's length by its body's temperature coefficient (ngspice leaves the coefficient out) and runs the conversion bench at the five process corners at -40 C with the high resistor corner and at 125 C with the low one, at 3.0 V and 3.6 V, under the specification's gain and THD limits |
| `pending` | Prints `signoff/pending` |

`make test` fails when a stage fails. A `signoff run` that ends in
`SIGNOFF OPEN` passes `make test`, because everything that failed in it
stands as a row in `signoff/pending`. Only a last line of `SIGNOFF PASS` is
signed off, and no release is cut while `signoff/pending` holds a row.

`.ci/run` is the CI entry. It installs the Debian packages `make`, `patch`,
`python3-venv`, `python3-pip` and `rsync`, checks that the machine's tools
below (xschem among them) and `$PDK_ROOT/sky130A` are present, and calls
`make test`.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 or newer, with `klayout` from PyPI | Drawing the cells and the own layout checks (installed into `.venv` by `make`, with `pytest`) |
| `python3-venv`, `python3-pip` | Creating `.venv` (installed by `.ci/run`) |
| `patch` | Applying the fault patches under `tests/faults/`, in `signoff` and in pytest (installed by `.ci/run`) |
| `rsync` | `make lock`, which copies the locked specification (installed by `.ci/run`) |
| `signoff` | The project's sign-off command: DRC, LVS, extraction and the characterisation rows. Only a last line of `SIGNOFF PASS` is signed off |
| ngspice | Benches, run by `signoff` on the extracted netlists, and the bench measurement tests |
| Magic | Also `make bench`, which times the kit's own device generator |
| Magic and netgen | Extraction and LVS, run by `signoff` |
| KLayout | The kit's DRC deck, run by `signoff` |
| xschem | Netlisting the mixer's schematic and testbenches in batch mode, with the kit's `xschemrc` |

The process kit is read from `$PDK_ROOT` (sky130A).

## Building one cell

A cell name encodes its parameters, with `p` for a decimal point:

    .venv/bin/cesprim build pair_cc2_n_w7p5_l1_f4 --out build/primitives
    .venv/bin/cesprim build quad_n_w8_l0p5_f2
    .venv/bin/cesprim build nfet5_w0p42_l0p5_f2
    .venv/bin/cesprim build mirror_n_w4_l2_r10
    .venv/bin/cesprim build res_w2p85_l36p5_s2_n2
    .venv/bin/cesprim build decap_w11_l11_c2_r2
    .venv/bin/cesprim build ring_n_w10_h10

Each build writes `NAME.gds`, `NAME.spice` and `NAME.pins.json`. A size that
breaks a rule or the device model's range is refused with a message that
names the rule or the parameter, and nothing is written. A tall row gets tap
columns, and the two rows of a tall common-centroid pair a tap strip between
them, so that every diffusion lies within Magic's 15 um latch-up distance
(LU.2 and LU.3) of a tap contact. A cell that still breaks it is refused
naming the rule.

The size grid is listed once in `grids/primitives.toml`. After you change it,
run `.venv/bin/cesprim config` to rewrite `signoff/primitives.cells.toml`, the
cell list that `signoff/primitives.toml` includes. A test fails while the two
disagree.

## Signing off a cell of your own size

You do not need to change the grid to check a size of your own. Build the
cells into a folder of their own:

    .venv/bin/cesprim build pair_cc2_n_w3_l0p6_f6 --out build/mine
    .venv/bin/cesprim build nfet5_w3_l0p6_f3 --out build/mine

A bench deck instantiates its cell by name, so a bench is pointed at your
cell by a copy of the deck with the name changed. This copy of the RF pair's
transconductance bench measures your pair at 20 uA a side:

    sed 's/pair_cc2_n_w7p5_l1_f4/pair_cc2_n_w3_l0p6_f6/' benches/pair_gm.sp > build/mine/pair_gm.sp

Then write a configuration, for example `signoff/mine.toml`, that lists the
cells with the three corners of the primitives, the bench and at least one
row of the specification. A configuration without a `[[spec]]` row ends in
`SIGNOFF FAIL`. The row's `cell` names the cell that the bench must hold, and
its limit is yours to set:

    kind = "analog"
    kit = "sky130"

    [library]
    cells = ["pair_cc2_n_w3_l0p6_f6", "nfet5_w3_l0p6_f3"]
    layout = "build/mine/{cell}.gds"
    schematic = "build/mine/{cell}.spice"
    parasitics = "rc"

    [[corner]]
    name = "tt"
    process = "tt"
    vdd = 3.3
    temp = 27

    [[corner]]
    name = "ss_cold"
    process = "ss"
    vdd = 3.0
    temp = -40

    [[corner]]
    name = "ff_hot"
    process = "ff"
    vdd = 3.6
    temp = 125

    [[bench]]
    name = "pair_gm"
    deck = "build/mine/pair_gm.sp"

    [[spec]]
    name = "pair_gm"
    figure = "pair_gm.gm_us"
    min = 150
    unit = "uS"
    about = "Transconductance of one side of the pair at 20 uA, source at 0.3 V"
    cell = "pair_cc2_n_w3_l0p6_f6"

Run the layout checks from the project's root, and the implant check beside
them:

    signoff run signoff/mine.toml --only drc,lvs -v
    .venv/bin/cesprim check implants build/mine/*.gds
    .venv/bin/cesprim check centroid build/mine/pair_*.gds
    .venv/bin/cesprim check rings build/mine/*.gds
    .venv/bin/cesprim check dummies build/mine/pair_*.gds
    .venv/bin/cesprim check pins build/mine/*.gds
    .venv/bin/cesprim check cuts build/mine/*.gds

With `--only`, `signoff` ends in `SIGNOFF PARTIAL`, which is not a sign-off.
Each cell must read `pass` under `drc` and `lvs`, and each GDS
`implants: PASS`, `rings: PASS`, `pins: PASS` and `cuts: PASS` and, for a pair,
`centroid: PASS` and `dummies: PASS`. Then run the whole configuration:

    signoff run signoff/mine.toml

It ends in `SIGNOFF PASS` when the layout checks, the extraction and every
row pass at every corner. A cell that no bench measures, here the
transistor, is noted and not failed. The run also holds the project's locked
specification files to the shared lock, so it ends in `SIGNOFF FAIL` with
`failed: lock` while `signoff lock` fails, even when your own rows pass.

## Sizing

`.venv/bin/cesprim sweep` sweeps the operating point of both thick-oxide
devices over the process corners and temperatures with ngspice and writes
the tables under `data/gmid/`, which are committed; `cesprim.sizing.gmid`
looks values up in them. `.venv/bin/cesprim size mixer` picks the mixer's
sizes from the tables and prints its predicted gain, THD, current and
headroom over the corners, with the loads' temperature coefficient applied.
It prints the committed sizing of `data/sizing/mixer.toml` beside that
table-based choice, because the refinement below moved the committed one
away from it, and the predicted figures are the table-based choice's;
`--simulate` also runs the schematic transient of the sizing and compares
the two, and `--refine` adjusts the sizing, within a limit of 60 runs, towards the
transient meeting the targets at the hot and cold corners. `--against VALUES` holds the gain predicted for
`data/sizing/mixer.toml` to the conversion gain in signoff's `values.csv` at all 30 points, and `make test` runs
it after the mixer's signoff. `doc/sizing.rst` describes the tables and the sizing, and
recomputes the reference paper's conversion gain.

## Mixer schematic

The mixer's sizes live in `data/sizing/mixer.toml`, which
`cesprim size mixer --refine --write data/sizing/mixer.toml` writes. After a
sizing change, retype the schematics and netlist them:

    .venv/bin/cesprim schematic     # xschem/gilbert_mixer.sch, .sym and xschem/tb_*.sch
    .venv/bin/cesprim netlist       # build/xschem/gilbert_mixer.spice and benches/*.sp

Then run one testbench over its corners, or the whole configuration:

    signoff sim signoff/gilbert_mixer.toml conversion --corner tt
    signoff run signoff/gilbert_mixer.toml

To open a sheet in xschem, start it from the `xschem` folder with
`--rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc`.

## Studies and hand checks

These scripts run outside CI and gate nothing. Run them from the project's
root after `make`. The user guide gives their results with the run that made
them.

| Script | What it does |
|---|---|
| `tools/hand_gm CORNER TEMP VDD` | The RF pair's transconductance on the schematic, and its strong-inversion hand figure |
| `tools/hand_cgate [CELL [PRIMITIVES_DIR [RUN_DIR]]]` | The RF pair's gate capacitance on the schematic against W·L·Cox and overlap from the kit's model card |
| `tools/hand_offset` | The Pelgrom figure of the RF pair's offset from the kit's mismatch parameters |
| `tools/hand_resistor`, `tools/hand_decap` | The mixer's load resistance and mismatch, and the 1 pF decap's capacitance, from the kit's model files |
| `tools/hand_mirror` | The sigma of the tail mirror's ratio from the kit's mismatch parameters (shares `tools/mismatch_inputs.sh` with `tools/hand_offset`) |
| `tools/hand_noise CORNER TEMP VDD` | The input-referred noise at 1 MHz by hand, with the RF pair's flicker term from the kit's card, against the noise testbench's figure and each device's share, within a factor of 1.3 |
| `make bench` | cesprim against Magic's own device generator, 20 thick-oxide NMOS devices each |
| `tools/offset_styles --samples 200` | The offset sigma of the three pair styles at the size of the RF pair in `benches/pair_offset.sp` |
| `tools/size_probe --seed N --count M` | M random transistors, pairs and mirrors, NMOS and PMOS, at sizes on the 5 nm grid up to the builder's bounds, through `signoff`'s DRC and LVS and the own layout checks |
| `cesprim review cdec` | The mixer's start-up at tt with CDEC at 0.25 pF, 1 pF and 2 pF, which must grow with CDEC as the gate line settles (design review R5) |
| `cesprim review mser` | The mixer's start-up with MSER at 2 um and at a quarter of that, at sf, -40 C, 3.0 V and tt, 27 C, 3.3 V (R2) |
| `cesprim review short-long` | Each mixer testbench's short form against its long form at tt, within 0.2 dB, 0.2 % THD, 1 mV and 20 ns (R6) |
| `cesprim review offset-hand` | The hand 3 sigma of the IF offset from the loads against `signoff`'s 30 samples, within a factor of 2 (R8) |

## Sign-off

`signoff/primitives.toml` covers every grid cell and the project's own
characterisation rows. `signoff/gilbert_mixer.toml` includes the locked
specification `signoff/gilbert_mixer.limits.toml`, which `make lock` copies
from the project's shared lock and which CI never copies. What is not met or
not built yet is listed in `signoff/pending`.
