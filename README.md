# Skordel

Skordel is a cell library for IHP SG13G2 whose storage cells survive single-event upsets, and the test chip
that measures how well they do it. It is meant for detector read-out teams that keep pixel and global
configuration in latches. The storage cells are DICE latches and flip-flops with separated sensitive node
pairs and guard rings, drawn on a 5.04 um template (doc/template.rst) for sg13_lv devices at 1.2 V.

| cell | function | state |
|---|---|---|
| skordel_dicelatch_1 | DICE latch, transparent while LOAD is high | drawn; DRC, LVS and LEF clean; upset bench and pair check at tt and ss (doc/seu_study.rst) |
| skordel_tap_1 | well and substrate tie, row end | drawn |
| skordel_fill_1 | filler | drawn |

The sampler block (flow/sampler) places and routes every row cell with OpenROAD, and signoff's routed
check runs the kit's DRC and LVS on it. Every other cell, block and figure of the requirements is listed
in signoff/pending until it exists.

## Build and test

On a fresh machine, from the top of the repository:

    make          # builds the library: Python environment, GDS, LEF, extracted netlists, sampler block
    make test     # runs the project's tests, then signoff on every configuration

`make` creates `.venv` from requirements.txt. Generated views go to build/. `make views` copies the rebuilt
LEF files into lef/, where they are committed. `make study` rewrites doc/seu_study.rst and `make pinaccess`
reports/pin_access.txt; neither runs in CI. CI runs `.ci/run`, which installs the system packages,
prints signoff/pending and calls `make test`.

## Tools

| tool | use |
|---|---|
| Python 3 with PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2, pdkmaster-io-klayout, klayout | layout generators and LEF writer (pinned in requirements.txt) |
| IHP SG13G2 PDK under $PDK_ROOT | rules, device models, KLayout DRC and LVS decks |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Magic, Netgen, KLayout, ngspice 45 | run by signoff for extraction, LVS, DRC and simulation; ngspice also by the upset bench |
| OpenROAD | places and routes the sampler block (flow/sampler) and reports the router's pin access |
| pytest | tests of the project's own code |

Every package named in the requirements is served by the registries, so none is replaced.

## Sign-off

signoff/skordel.toml configures the cells; it includes signoff/skordel.limits.toml, the locked part of the
specification, which is never edited. `signoff run signoff/skordel.toml` judges DRC, LVS, extraction, LEF,
abutment, originality against the kit's cells, the models and the specification rows. A run that fails
only on rows of signoff/pending ends SIGNOFF OPEN; nothing is released while the list holds a row.
