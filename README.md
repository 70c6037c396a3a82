# lucidband-sizer

lucidband sizes, draws and signs off RF blocks on IHP SG13G2 for the receiver tiles of an RF platform. The first block is a two-stage differential cascode IF amplifier for 5 to 6 GHz. Each stage takes its input through source-to-gate transformer feedback, the devices are sg13_lv_nmos at 1.2 V, the input is 100 ohm differential, and a 6-bit current-steering DAC sets the bias current of both stages.

The sizer reads the specification in signoff/ifamp.limits.toml, characterises the kit's devices with ngspice, sizes the block, writes xschem schematics and klayout.db layouts, and hands them to `signoff`.

## Status

Four cells are built and pass drc, lvs and pex:

| Cell | Contents | Note |
|---|---|---|
| stage1_core | the stage 1 differential pair and its cascodes inside one substrate guard ring, sized from the gm/Id tables | doc/stage1_core.rst |
| xfmr1 | the stage 1 transformer, a tapped octagonal spiral read by the kit's deck as an inductor3, with our own lumped model and extraction | doc/xfmr1.rst |
| drain1 | the stage 1 drain spiral, a centre-tapped octagon, with its bench at three corners | doc/drain1.rst |
| stage1 | both stage 1 half circuits drawn whole: cascode columns, two transformers whose taps meet at one point, the drain spiral, MIMs and rppds of our own primitives, with its tap and drain routes in the extraction | doc/stage1.rst |

The stage 1 input, gain and stability are measured on the extracted stage1 cell (benches/yin.sp), and its input admittance is held to the sizer's general form of the source-gate transformer feedback (doc/sgtxfb.rst, doc/stage1_input.rst). The two-stage budget is closed by one search of the sizer's amplifier model over stage 2, the drain spirals and the coupling capacitors at the three corners, and an ngspice deck of the whole amplifier confirms it (doc/budget.rst). The lumped Lange coupler inductance of the next release's quadrature LO is in lucidband/lange.py with its testbench benches/lange.sp.

Every other part of the block, and every specification row it serves, stands in signoff/pending with its reason.

## Use

```
make          # size the core, build every view, sign off
make test     # unit tests, views, the guard-ring rule, then sign-off
```

`lucidband budget --confirm` prints the model's figures of the sized design beside the confirmation deck's, and `lucidband budget --speed N` times both on N candidates. `lucidband predict yin` holds the general form to a run of the yin bench, and `lucidband predict cm` takes the common-mode mu from a run of the cm bench; signoff runs them after each corner. `lucidband coupled` writes an extracted cell's spirals out as paths coupled by their mutual inductance, for benches that hold the coupling between spirals that no extraction for the sign-off can carry. `.ci/run` does what CI does: it makes a venv in .venv, installs the package and any missing Debian package, and calls `make test`. Other targets are `make tables` (device tables into build/tables), `make size` (design/ifamp.sizes.toml and design/ifamp.params.sp, about six minutes on one core with the transformer search, the runs that size the stage 1 MIMs and rppds, the stage1 cell drawn and extracted for its wiring and routes, and the budget search), `make views` (schematics, netlists, GDS and the own extraction of spiral cells into build/), `make xcheck` (each extraction against its schematic), `make rings` (the project's guard-ring rule on stage1_core and stage1) and `make signoff`.

## Sign-off

The project needs the machine's `signoff` command. `make signoff` runs `signoff run signoff/ifamp.toml` whole. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools and kit

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | device tables, benches |
| KLayout | 0.30 (Python module klayout) | layout, guard-ring rule, the kit's DRC |
| Magic | 8.3 | extraction, through signoff |
| xschem | 3.4 | schematics and their netlists |
| signoff | machine's own | sign-off |
| IHP SG13G2 | under $PDK_ROOT/ihp-sg13g2 | models, rules, symbols |

Python 3.11 with numpy, scipy, sympy, lcapy, jinja2, klayout, pytest and pytest-xdist, all served from PyPI. xschem needs $HOME/.xschem to exist.

## Layout of the repository

| Path | Contents |
|---|---|
| lucidband/ | the sizer package |
| design/ | generated sizing output and bench parameters |
| schematics/ | generated xschem schematics and symbols |
| symbols/ | own xschem symbols (inductor3) |
| models/ | the spiral model library for ngspice |
| benches/ | ngspice decks |
| signoff/ | configuration, the copied specification, pending list |
| tests/ | unit tests, tests/cases/ for own inputs, tests/faults/ for planted bugs |
| doc/ | design notes, review table, CI timing |
