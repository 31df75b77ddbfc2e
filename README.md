# STILT

STILT generates double-height level-shifter and isolation cells for the IHP SG13G2 process. Each cell
starts as a hand-written CDL subcircuit in `cells/`. The generator reads the rule table out of the
kit's KLayout DRC deck, places the devices into the double-height template with its own PCells
(library `STILT`), routes them on Metal1 and Metal2, and writes the GDS and LEF. The cells abut
sg13g2_stdcell and sit on two of its rows. No cell draws metal above Metal1 within M2.b of a rail,
so the platform's power grid may drop its rail via stacks anywhere on it, and nets that join the
two halves of a cell cross the VDD rail in GatPoly.

## Set-up

Two commands set up a fresh machine from a clone:

    make install library
    make test

`make library` builds every cell that the generator knows into `build/gds/` and its LEF into
`build/lef/`. `make test` runs the unit tests, the project's well check on every built cell, the
corner test of the extracted cells, the characterisation and the Liberty and Verilog views
(`make views`), six variants of the rule-table sweep, the pin-access check (`make pin-access`), the
routed block (`make block`) with its well check and timing (`make block-sta`), the rail-band check
of every built cell (`make rail-bands`), and then the sign-off, `signoff run signoff/stilt.toml`.

A build that cannot draw a cell exactly as its CDL, hint and rule table give it stops with one line,
`stilt: CELL: FILE[:LINE]: problem`, exit status 1, and leaves no layout of the cells asked for.

`make fidelity` raises every swept entry of the rule table on its own, rebuilds the central cells into
`build/fidelity/` and judges each variant with `signoff run signoff/stilt.toml --only drc,lvs,lef`,
whose `-D gds=FOLDER -D lef=FOLDER` select a variant's own layout and LEF. It writes its table into
`doc/rules.rst`, whose reference table comes from `python3 -m stilt.rules --table doc/rules.rst`.
Beside the table it lists the SHA-256 of every file that decides a verdict (the modules of the
generator, the LEF writer and the sweep, `cells/`, `rules/`, the sign-off configuration and the kit's
rule deck), and the unit tests fail while any of those files differs from its listed digest.

## Routed block

`block/` holds a 1.2 V counter of kit cells whose count enable comes in at 3.3 V through lsdn_x1 and
iso_and_x1 and whose four count bits leave at 3.3 V through two lsup_xc_x1 and two lsup_ccm_x1.
`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on it, with `WORK_HOME=build/block-work`,
copies the final database, GDS, netlist, SDC and SPEF to `build/block/`, and fails on a routing
violation, on PDN-0200 or PDN-0213, and on a VDDH strap that no Metal3 stripe covers. VDDH reaches
the cells through Metal3 stripes on the strap heights (`block/pdn.tcl`), and every layer from
Metal1 to Metal5 uses the 0.48 by 0.42 um grid of `block/tracks.tcl`. `signoff`'s routed check
judges the block's DRC and LVS. `make block-sta` times it with OpenSTA at both Liberty corners and
writes `block/timing.rst`.

`make pin-access` places every cell in R0, MX, MY and R180 on the block's rows, tracks and core
origin, runs the detailed router's pin access, and fails a cell whose signal pin has no access point.

The well check (`python3 -m stilt.wells`) holds NWell regions of different supplies NW.b1 apart,
with each well's supply traced from its taps. It stands in for the kit's NW.b1, which the kit's
deck never raises in a drawn cell because it joins the wells through the transistors' diffusion.

## Required tools

| tool | used for |
|---|---|
| the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`) | rule deck, models, standard cells |
| Python 3.11 with the `klayout` module | the generator and the view writers |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment and the model checks |
| ngspice, Magic, Netgen, KLayout | used by the characterisation, the benches and `signoff` |
| Icarus Verilog, Yosys, OpenSTA (`sta`) | the Verilog and Liberty view tests, the block's timing |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | the routed block and the pin-access check |

Only a run of `signoff run signoff/stilt.toml` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| folder | holds |
|---|---|
| `stilt/` | rule reader, CDL reader, PCells, template, placement, router, view writers, characterisation |
| `cells/` | CDL of each cell and its placement hint |
| `rules/` | project margins on the rule table |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `lef/` | committed LEF, compared with the rebuilt LEF by `signoff` |
| `lib/`, `verilog/` | committed Liberty at both corners and Verilog models, compared with the rebuilt ones by `signoff` |
| `doc/` | template, datasheets and the design review |
| `block/` | the routed block: RTL, ORFS configuration, power grid, tracks, constraints and its timing report |
| `klayout/` | a script that registers the STILT PCell library in the KLayout GUI |
| `tests/` | unit tests, the inputs written for them (`cases/`), files taken from elsewhere (`fixtures/`) and the planted faults (`faults/`) |

To use the PCells in the KLayout GUI, start it with `klayout -rm klayout/stilt_library.py`.
