# Skordel

Skordel is a cell library for IHP SG13G2 whose storage cells survive single-event upsets, and the test chip
that measures how well they do it. It is meant for detector read-out teams that keep pixel and global
configuration in latches. The storage cells are DICE latches and flip-flops with separated sensitive node
pairs and guard rings, drawn on a 5.04 um template (doc/template.rst) for sg13_lv devices at 1.2 V.

| cell | function | state |
|---|---|---|
| skordel_dicelatch_1 | DICE latch, transparent while LOAD is high | drawn, 36 sites; DRC, LVS and LEF clean; upset bench, pair check and delay bench against sg13g2_dlhq_1 at tt and ss (doc/skordel_dicelatch_1.rst, doc/seu_study.rst) |
| skordel_dicelatchiso_1 | the same DICE latch with MP1 and MP2 in one NWell and MP3 and MP4 in another | drawn, 38 sites; DRC, LVS and LEF clean; upset bench and pair check with its wells at tt and ss (doc/skordel_dicelatchiso_1.rst) |
| skordel_dicelatch2_1 | two DICE latches sharing LOAD, interleaved so that each bit's sensitive pairs have the other bit's devices between their halves | drawn, 73 sites; DRC, LVS and LEF clean; upset bench over four written states and pair check at tt and ss (doc/skordel_dicelatch2_1.rst) |
| skordel_dff_1 | plain rising-edge flip-flop, the unhardened reference and the chain's shift bit | drawn, 16 sites; DRC, LVS, LEF and abutment clean, logic check at tt and ss; upset bench with node critical charge at both CLK levels; no Liberty yet (doc/skordel_dff_1.rst) |
| skordel_diceff_1 | rising-edge flip-flop whose master and slave are DICE latches | drawn, 74 sites; DRC, LVS, LEF and logic clean; pair check and upset bench at both CLK levels at tt and ss; one strike on its clock or inner net still flips it (design review Z5, Z6); no Liberty yet (doc/skordel_diceff_1.rst) |
| skordel_tap_1 | well and substrate tie, row end | drawn |
| skordel_fill_1 | filler | drawn |

The sampler block (flow/sampler) places and routes every row cell with OpenROAD, and signoff's routed
check runs the kit's DRC and LVS on it. Every other cell, block and figure of the requirements is listed
in signoff/pending until it exists.

## Build and test

On a fresh machine, from the top of the repository:

    make          # builds the library: Python environment, GDS, LEF, extracted netlists, Liberty, sampler block
    make test     # runs the project's tests, then signoff on every configuration

`make` creates `.venv` from requirements.txt. Generated views go to build/. `make views` copies the rebuilt
LEF and Liberty files into lef/ and lib/, where they are committed, and rewrites the specify blocks of the
Verilog models from the typical Liberty. `make study` rewrites doc/seu_study.rst, `make comparison`
doc/kit_comparison.rst and `make pinaccess` reports/pin_access.txt, and `PYTHONPATH=. .venv/bin/python tools/latch_variants.py` compares the latch's
schematic variants (cells/skordel_dicelatch_1/variants); none of them runs in CI. CI runs `.ci/run`, which
installs the system packages, prints signoff/pending and calls `make test`.

## Tools

| tool | use |
|---|---|
| PDKMaster | technology object from which skordel/template.py reads the kit rules |
| c4m-pdk-ihpsg13g2 | SG13G2 for PDKMaster (rules, GDS layer numbers) and flexcell's canvas for sg13_lv devices |
| c4m-flexcell | its canvas gives the template five dimensions derived from the kit rules: tie Activ width, NMOS Activ clearance below the NWell edge, PMOS Activ enclosure above it, pSD enclosure of PMOS Activ and the Metal1 width that lands a Via1 |
| pdkmaster-io-klayout | imported by c4m-pdk-ihpsg13g2 when it loads; no project code calls it, and it is pinned to keep the environment repeatable |
| klayout (Python module) | writes and reads GDS for the generators, the LEF writer, the pair check and the sampler merge |
| IHP SG13G2 PDK under $PDK_ROOT | rules, device models, KLayout DRC and LVS decks |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Magic, Netgen, KLayout, ngspice 45 | run by signoff for extraction, LVS, DRC and simulation; ngspice also by the upset bench and the characteriser (skordel/characterise, doc/characterisation.rst) |
| OpenROAD | places and routes the sampler block (flow/sampler) and reports the router's pin access |
| pytest | tests of the project's own code |

The cells are not placed with flexcell. Its cells bring each signal pin out as a vertical Metal1 column
0.21 um wide, which cannot hold a Via1 centred on a Metal2 track, and no horizontal bar fits beside it, so
they fail our pin rule (a Via1 on each of two Metal2 tracks). Flexcell also draws its rails inside the
cell, whereas ours straddle the top and bottom edges. Every cell with signal pins is therefore placed by
our own generator (skordel/layout), which takes from the canvas only the five dimensions above. Flexcell's
cell height, placement grid, rails and well edge are not used. The template reads the five dimensions from
private attributes of the canvas, so requirements.txt pins flexcell and tests/test_template.py holds the
numbers. Every package that the requirements name is served by the registries, so none is replaced.

## Sign-off

signoff/skordel.toml configures the cells; it includes signoff/skordel.limits.toml, the locked part of the
specification, which is never edited. `signoff run signoff/skordel.toml` judges DRC, LVS, extraction, LEF,
abutment, originality against the kit's cells, the models and the specification rows. A run that fails
only on rows of signoff/pending ends SIGNOFF OPEN; nothing is released while the list holds a row.
