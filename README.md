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
routed block (`make block`) with the tests that edit copies of its outputs (`make block-cases`, the
folder `tests/after_block/`, which `make unit` leaves out), its well check and timing
(`make block-sta`), the rail-band check of every built cell (`make rail-bands`), and then the
sign-off, `signoff run signoff/stilt.toml`.

A build that cannot draw a cell exactly as its CDL, hint and rule table give it stops with one line,
`stilt: CELL: FILE[:LINE]: problem`, exit status 1, and leaves no layout of the cells asked for.
Nothing is written until every cell asked for is built, and each run writes its layouts under
temporary names of its own before it renames them, so two builds into one `--out` folder never
remove each other's layouts. When a build with `--margins` stops on a cell that builds with the
project's margins, the line is charged to the margins file, names the entries that it changes and
tells whether any of them alone stops the cell.

A cell's CDL holds its own subcircuit only, named exactly as the file, because the layout's top cell
takes the file's name and the LEF writer the subcircuit's. Every port is a name that LEF takes for a
pin (a letter or `_`, then letters, digits and `_[]<>.!`), and every supply that a device uses or
the template draws is a port. A `w` or `l` without a unit is in metres, as SPICE reads it, and one
of 1 mm or more stops the build as a missing unit. A UTF-8 byte-order mark at the start of a CDL or
hint is ignored, and a hint that is not valid TOML is reported with its line.

`make fidelity` raises every swept entry of the rule table on its own, rebuilds the central cells into
`build/fidelity/` and judges each variant twice. `signoff run signoff/stilt.toml --only drc,lvs,lef`,
whose `-D gds=FOLDER -D lef=FOLDER` select a variant's own layout and LEF, checks it at the kit's
values, and a copy of the kit's DRC deck that holds the raised value checks it at the raised one
(NW_b1 also with the well check at that value). A variant is clean only if it passes both. The sweep
writes its table into `doc/rules.rst`, whose reference table comes from
`python3 -m stilt.rules --table doc/rules.rst`.
Beside the table it lists the SHA-256 of every file that decides a verdict (the modules of the
generator, the LEF writer and the sweep, `cells/`, `rules/`, the sign-off configuration and the kit's
rule deck), and the unit tests fail while any of those files differs from its listed digest.

## Routed block

`block/` holds a 1.2 V counter of kit cells. Its count enable and its reset come in at 3.3 V, each
through lsdn_x1 and iso_and_x1, and its four count bits leave at 3.3 V through two lsup_xc_x1 and
two lsup_ccm_x1. While `iso_en` is low the count enable is held low and the counter is held in reset.

| port | direction | level | function |
|---|---|---|---|
| `clk` | input | 1.2 V | clock |
| `rst_n_h` | input | 3.3 V | asynchronous reset, active low |
| `iso_en` | input | 1.2 V | isolation, active low |
| `count_en_h` | input | 3.3 V | count enable |
| `count_h[3:0]` | output | 3.3 V | count |

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on it, with `WORK_HOME=build/block-work`,
and copies the final database, GDS, netlist, SDC and SPEF to `build/block/`. Every layer from Metal1
to Metal5 uses the 0.48 by 0.42 um grid of `block/tracks.tcl`. `signoff`'s routed check judges the
block's DRC and LVS. `make block-sta` times it with OpenSTA at both Liberty corners and writes
`block/timing.rst`.

### Power grid

VDD and VSS use the platform's grid (`block/pdn.tcl`). Every Metal1 rail is joined by a via stack to
each TopMetal1 stripe of its own net, and TopMetal2 stripes and the core ring lie above. The stack
puts five Via1 cuts and a Metal2 pad of 1.84 by 0.29 um on the rail, so a cell is safe at any x under
a stripe only if it draws no Metal2 or Metal3 within 0.43 um of a rail's centre line.

| stripes | layer | width (um) | centre lines in the core (um) |
|---|---|---|---|
| VSS, VDD | TopMetal1 | 2.2 | x = 39.52 (VSS), 77.32 (VDD), 115.12 (VSS) |
| VSS, VDD | TopMetal2 | 2.2 | y = 40.06 (VSS), 77.86 (VDD), 115.66 (VSS) |
| VDDH | TopMetal1 | 2.2 | x = 58.42, 96.22 |
| VDDH | Metal3 | 0.44 | 4.62 um above each R0 row's bottom edge, 2.94 um above each MX row's |

The VDDH straps of the cells lie on the Metal3 stripes, which are joined to the VDDH TopMetal1
stripes halfway between those of VDD and VSS. VDD, VSS and VDDH all reach the ring.

### Cells under the stripes

Two instances of each STILT cell are placed fixed before the grid is drawn, so that pdngen draws its
stacks over them: the first instance of each cell in `block/stilt_block.v` under the VDD stripe and
the second under the first VSS stripe. `python3 -m stilt.block.place` reads each cell's rail
crossings from its GDS (Metal2 in the VDD rail's band and GatPoly across the rail's centre line),
and chooses the site where the stack's pad covers the most crossings, then the most of their length.
Each cell gets one R0 instance in an even row and one MX instance in an odd row, from the fifth
double-height row up. `make block` writes the positions to `build/block-place/fixed_cells.tcl`
before it starts ORFS, whose post-floorplan hook (`block/fixed_cells.tcl`) places the instances
before `cut_rows` and pdngen run. The hook stops the flow if a position is off the site grid or in
an orientation that its row does not allow.

`make block` fails on any of these:

- a routing violation left after detailed routing, where the count is that of the last iteration
- a route log whose last iteration is not followed by DRT-0198 (complete detail routing), or whose
  last ANT-0001 or ANT-0002 line is missing or reports a violation
- PDN-0200 or PDN-0213 in the power grid log
- a result missing from the run's own results folder, the SPEF included
- a cell of `CELLS` without an instance in the final database
- a final database of another design, with a signal net of two or more terminals that has no wire,
  or without placed fill
- a VDDH strap that no Metal3 stripe covers in the final database, or a VDDH pin on another net
- a final GDS that KLayout cannot read, whose top cell is not `stilt_block`, or in which the
  top cell's own Metal3 does not cover each VDDH strap
- a fixed instance that is missing, moved or no longer fixed
- a rail of a fixed instance without a Via1 of the stripe's net, where the rails are VSS at the
  cell's bottom and top edges and VDD in its middle

The block's static IR drop at `PWR_NETS_VOLTAGES` is in ORFS's final report
(`build/block-work/logs/ihp-sg13g2/stilt_block/base/6_report.log`). In the `make block` run of
2026-12-20 on the cells with GatPoly rail crossings, the worst drop was 1.94 mV on VDD, 0.25 mV on
VDDH and 0.63 mV on VSS.

`make block-sta` fails on any of these, at either corner:

- a netlist without a STILT cell, or a cell of `CELLS` without an instance in it
- a line that OpenSTA prints while it reads a Liberty file or the netlist, a warning included
- a Liberty file whose library is not that of its corner (`stilt_CORNER` for STILT's file,
  `sg13g2_stdcell_typ_1p20V_25C` or `sg13g2_stdcell_slow_1p08V_125C` for the kit's)
- a cell that no Liberty file holds, a net without parasitics or an unconstrained path
- a negative slack, or a slack that is not a finite number

`make pin-access` places every cell in R0, MX, MY and R180 on the block's rows, tracks and core
origin and runs the detailed router's pin access. OpenROAD reads the platform's LEF under
`$FLOW_HOME`, as the block does, and the check stops if `FLOW_HOME` is not set. The cell and its pins
are taken from OpenROAD's database. A cell fails if its LEF does not read without an ODB warning, if
it is not of class CORE on `CoreSiteDH`, if its height is not the site's or its width not a whole
number of sites, or if a signal pin has no shape, no access point or no preferred access point. Pins
are added to each instance one at a time, so a pin whose access points fit no access pattern with
the pins before it (DRT-0087) fails by name.

The well check (`python3 -m stilt.wells`) holds NWell regions of different supplies NW.b1 apart,
with each well's supply traced from its taps. It stands in for the kit's NW.b1, which the kit's
deck never raises in a drawn cell because it joins the wells through the transistors' diffusion.
A p-type gate outside every NWell fails, and a file without NWell stops, because either means a
missing well or a wrong layer map. A cell whose wells are all on one supply has nothing to space
and is counted as such in the last line.

## Required tools

| tool | used for |
|---|---|
| the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`) | rule deck, models, standard cells |
| Python 3.11 with the `klayout` module | the generator and the view writers |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment and the model checks |
| ngspice, Magic, Netgen, KLayout (`klayout`) | the characterisation, the benches, the rule-table sweep's raised deck and `signoff` |
| Icarus Verilog, Yosys, OpenSTA (`sta`) | the Verilog and Liberty view tests, the block's timing |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | the routed block and the pin-access check |

Only a run of `signoff run signoff/stilt.toml` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| folder | holds |
|---|---|
| `stilt/` | rule reader, CDL reader, PCells, template, placement, router, view writers, characterisation |
| `stilt/block/` | the routed block's fixed placement, pin-access check, judge and timing |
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
