Design review
=============

Findings D1 to D26 come from the plan's design review, D1 to D19 held before any design work and
D20 to D26 after a trial block with the first four cells, and R2-1 and R2-2 from a second reading
of the plan and the specification. R3-1 to R3-7 were found while the second part of the central
cells (lsdn_x1 and lsup_ccm_x1) was built. Those changes to the plan were then read by one fresh
helper who saw only the requirements, the plan and the list of changes, and R4-1 to R4-7 are its
findings. R5-1 to R5-9 were found while the generator was made to draw the CDL exactly with the
build's own rule table, and while the first rule-table sweep ran, and R5-10 to R5-12 while the
Liberty views were first characterised. R5-13 was found by reading the change again, and R6-1 and
R6-2 while the routed block was first built. D27 to D33 come from the plan's fourth review, of the
cells under the platform's power grid, and R7-1 to R7-5 were found while the rail crossings were
built and read again. R8-1 to R8-14 were found by a probe of the block, block-timing and pin-access
checks with wrong inputs and one-line changes to their code. R9-1 to R9-16 come from a reading of
the project's own checks with one-line changes in a scratch copy, from bad inputs tried on the
build, and from the first sweep judged in the kit's deck at the raised value. R10-1 was found by
comparing the lsup_ccm_x1 datasheet with the Liberty views and with runs of its testbench on the
current extracted cell. Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it now. A row whose test does not exist yet names the part of
the work that will bring it, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A flat 3.6 V stress limit fails the kit's own sg13g2_LevelUp, whose inner node dips to
       -0.51 V at typ with 100 ps edges.
     - high
     - Ratings bind settled voltages; excursions are reported with peak and duration.
     - Not yet: the stress check is not built (``plan:stress:check``).
   * - D2
     - pdngen cannot join the VDDH Metal3 strap (PDN-0112), and ORFS builds the grid before
       placement.
     - high
     - Withdrawn by D21: the fixed column is not needed, and the joins it named fail too.
     - See D21.
   * - D3
     - ccm-ls with one hv diode keeps about 1 V of gate drive on the first PMOS with A high, so its
       static VDDH current is far above 1 nA.
     - high
     - The study starts from a two-diode stack and reports both variants. The two-diode circuit did
       not switch without storage on ``n6`` (R3-2), so the cell is the one-diode circuit and its
       static current stays open. A reservoir variant meets it at a cost (R4-2).
     - ``doc/cells/lsup_ccm_x1.rst``, section Study of the variants: both variants at typ and
       slow from ``benches/lsup_ccm_x1_sizing.sp`` (runs of 2026-12-20). Open in
       ``plan:spec:static_vddh``.
   * - D4
     - The MN7 fault cannot be caught by the static current, and a floating gate is resolved by gmin
       stepping.
     - high
     - Two faults: the tie left out of the layout (lvs) and the gate moved to the source (logic).
     - Fault ``mn7_tie_cut_layout`` in ``signoff run`` (caught by lvs of lsup_ccm_x1, patch to the
       generator, see R3-7). The circuit fault waits for the cell's Verilog view
       (``plan:fault:mn7_tie_cut_circuit``).
   * - D5
     - The reader's 5 nm grid check stops on the untouched deck, because Act_d and Mn_d are areas.
     - high
     - Entries are typed as length, area or count, and areas are checked on the 5 nm by 5 nm grid.
     - ``tests/test_rules.py``: the installed deck reads cleanly, and Act_d and Mn_d are accepted as
       areas.
   * - D6
     - A margin that only raises an entry accepts Cnt_a = 0.165 (an exact entry) and a raised LU_b
       (a maximum).
     - medium
     - Each entry has a sense from its rule text; margins move only in the safe direction and never
       touch an exact entry.
     - ``tests/test_rules.py``: a raised Cnt_a, a raised LU_b and a lowered minimum stop the reader.
       Gat_b raised is one row of the rule-table sweep (``make fidelity``, table in
       ``doc/rules.rst``) and one of the six entries that CI runs (``make fidelity-six``).
   * - D7
     - A clamped cell with a floating input draws crowbar current (62 uA from VDD in the kit's
       LevelUp core at 0.6 V).
     - medium
     - lsup_en_x1's EN cuts the input stage; clamps get a static figure with A at half supply.
     - Not yet: the clamps' independent benches are not written (``plan:bench:independent``).
   * - D8
     - A VDDH island near the top edge sits 0.78 um from a VDD island of an lsdn cell mirrored in
       the row above.
     - medium
     - NWell on VDD never leaves the band's y range.
     - The template draws VDD NWell only as the band (``doc/template.rst``). The kit's NW.b1 cannot
       see the case (R3-1), so ``tests/test_wells.py`` stacks lsdn_x1, lsup_xc_x1, lsup_ccm_x1 and
       iso_and_x1 in two rows at every site offset in reach, R0 and MY, and runs the project's well
       check on each stack.
   * - D9
     - An island 2.04 um from a side edge is only 1.66 um from the cell's own band if that band must
       be NW.a wide.
     - low
     - At a side edge either no NWell (island 2.04 um in) or an own band of NW.a (2.18 um).
     - ``make wells`` on every built cell, and ``tests/test_wells.py`` with cells side by side (the
       kit's NW.b1 does not fire in a drawn cell, R3-1). lsup_xc_x1's island keeps 2.04 um from its
       right edge, which carries no NWell.
   * - D10
     - A 64.9 um2 target needs 17 sites; a cross-coupled shifter needs about 21.
     - high
     - Area targets derived from the template.
     - ``signoff run``: the goals check prints each cell's area against its locked bound.
   * - D11
     - The kit's own shifter misses 200 MHz at 600 fF, and a 0.64 ns fall target is below its
       schematic figure.
     - high
     - x1 cells are judged at 50 fF, lsup_ccm_x4 at 600 fF.
     - Not yet (``plan:spec:delay_x1``, ``plan:spec:toggle_rate``).
   * - D12
     - A 12-step toggle search on two netlists at two loads is about 27 minutes on 2 cores.
     - high
     - Search on the klayout-pex netlist only, one load per cell, 6 steps from a bracket.
     - Not yet: the search is not built (``plan:spec:toggle_rate``).
   * - D13
     - The sign-off stage budget is mostly spent before LVS, logic, arcs and abutment are counted.
     - medium
     - Budgets are counts times measured times, measured again once the first central cells pass a
       whole run.
     - ``.ci/run`` prints each stage's time; the first whole ``signoff run`` took 27 s of wall time
       on 8 cores (drc 22 s, abutment 25 s, lvs 2 s, pex 2 s, run in parallel). With four cells
       and four faults, the whole ``signoff run`` of ``.ci/run`` on a clean clone took 59 s of wall
       time on 8 cores on 2026-12-20 (drc 21 s, abutment 26 s, faults 31 s, lvs 1 s, pex 1 s), and
       the whole of ``.ci/run`` about 2.5 minutes.
   * - D14
     - ThickGateOx held 0.42 um from each tap-strip side left 0.84 um against a mirrored copy,
       under TGO.e = 0.86 um.
     - medium
     - ThickGateOx keeps TGO.e / 2 (0.43 um) from the top, bottom and side edges.
     - ``signoff run``: abutment of every drawn cell, which places cells side by side in every
       flip and above and below one another (a cell meets itself and a sample of the others).
   * - D15
     - At the deck's values the lv gate-contact line has no slack, so M1_b raised to 0.20 um cannot
       be placed and both central cells stop.
     - high
     - The lv rows sit where the kit's do (NMOS top 1.33 um, PMOS bottom 2.075 um, gate contacts
       at 1.70 um with 125 nm of room), the island tap lies on one strap track (4.62 um) and the
       strap's via stacks land on it, and the template derives with each swept entry raised.
     - ``tests/test_template.py`` (every swept entry raised, and M1_b just inside and just past
       the room between the lv rows); ``tests/test_raised_rules.py`` (M1_b + 5 nm, Cnt_f and
       Act_b raised, judged by ``signoff run --only drc,lvs``); the sweep in ``doc/rules.rst``.
   * - D16
     - Exact entries, maxima and the CDL-set gate lengths cannot be raised like spacings.
     - high
     - Three lists in ``doc/rules.rst``: swept, CDL-set and not movable entries.
     - ``doc/rules.rst``, generated by ``python3 -m stilt.rules --table``; the sweep; the CDL-set
       stops in ``tests/test_input_checks.py``; the reader's tests in ``tests/test_rules.py`` for
       the entries that are not movable.
   * - D17
     - Cnt_c raised to 0.08 um makes a 0.30 um wide device hold no contact, and the build stopped
       with a traceback.
     - medium
     - The build stops with a message naming the device and the entry.
     - ``tests/test_input_checks.py``: Cnt_c raised to 0.08 um stops lsup_xc_x1 at MN0's line,
       naming Cnt_a + 2 * Cnt_c, and so do w / ng under it, Gat_a, Gat_a3 and Gat_a4 raised by
       5 nm, and gate lengths off the grid or under their minimum.
   * - D18
     - hv NMOS above and below the VDD band in an HV-in column have a 0.36 um slot.
     - high
     - The HV-in column keeps the hv PMOS in the band under ThickGateOx and the hv NMOS in a
       band-free part beside it at full height. The hv PMOS sits in the band's lower half only.
     - ``signoff run``: drc, lvs, lef and abutment of lsdn_x1; ``tests/test_build.py`` (HV-in
       edges and slots). lsdn_x1 is 13 sites against its 8-site target
       (``stilt:goals:lsdn_x1.area_um2``).
   * - D19
     - A variant run with ``--only drc,lvs`` reads the committed LEF, so its width never changes.
     - high
     - Each variant selects its own GDS and LEF folder and runs ``--only drc,lvs,lef``.
     - ``stilt/fidelity.py`` passes ``-D gds`` and ``-D lef`` (``[vars]`` of
       ``signoff/stilt.toml``) and reads each width from the variant's own prBoundary; its
       tests are in ``tests/test_fidelity.py``.
   * - D20
     - Detailed routing stopped with DRT-0073 (no access point) on lsup_xc_x1/A, lsup_ccm_x1/A and
       lsdn_x1/X, because the LEF listed the same-net Metal2 jumper over each pad as OBS, and on
       iso_and_x1/A, where a Metal2 wire of net ``nx`` ran along the pad, so no Via1 fitted.
       ``signoff``'s lef check passed on all four.
     - high
     - The LEF writer puts into each pin every shape that touches it or that a via stack joins to
       it, and refuses two pins joined by metal. Where a routing leaves a signal pin with no Via1
       position clear of other nets' metal (Mn.b around a full via pad), the router keeps one for
       it and routes the cell again, and stops if it cannot. In iso_and_x1 this moves ``nx`` under
       the NMOS and round the right of the gate pads, and the other three cells keep their routing.
     - ``tests/test_lef.py`` (a jumper joined by a via is pin, the same jumper without the via is
       OBS, two pins joined stop the writer); ``tests/test_route.py`` (another net keeps Mn.b from
       the kept position, a pin with access keeps the plain routing, an obstacle at the limit and
       5 nm past it); ``make pin-access`` on every
       cell in four orientations, with ``tests/test_pinaccess.py``; the routed block.
   * - D21
     - D2's fixed column is not needed, and the joins it named fail: ``add_pdn_connect`` to a
       cell's Metal3 pin (PDN-0112), macro grids over row cells (PDN-1041, PDN-1050) and
       ``add_sroute_connect`` (no vias).
     - high
     - Metal3 VDDH stripes run along the double-height rows at the strap heights (4.62 um above an
       even row's bottom edge, 2.94 um above an odd one's), each covering its strap exactly, and
       are joined to TopMetal1. D2 is withdrawn.
     - ``block/pdn.tcl`` in ``make block``; ``signoff``'s routed LVS of the block.
   * - D22
     - Without ``-extend_to_core_ring`` pdngen trims each Metal3 stripe to its outermost TopMetal1
       via, and with the kit's 75.6 um TopMetal1 pitch it can drop every VDDH shape, with PDN-0200
       and PDN-0213 or with no message.
     - high
     - The stripes extend to the core ring, VDDH is in the ring, and ``make block`` fails on
       PDN-0200, PDN-0213 and a VDDH net without Metal3 shapes.
     - ``make block`` and ``tests/test_block.py``.
   * - D23
     - A locked row with both ``min = 0`` and ``max`` switches off ``signoff``'s check that a figure
       is printed in its unit, and a lone ``max`` lets a negative current pass.
     - high
     - Each energy and static-current figure has a lone-max row and a separate ``min = 0`` row.
     - The locked limits, which ``signoff lock`` compares. The benches that print the figures are
       not written yet (``stilt:spec:*``, ``plan:bench:independent``).
   * - D24
     - ``signoff`` keeps only each row's worst value and runs no bench that no row names, so the
       datasheet's other figures and per-corner values could never be re-measured.
     - high
     - ``stretch = true`` rows with no bound for every other datasheet figure at each corner, read
       back from ``spec/values.csv``.
     - Not yet: the datasheet benches and their comparison test are not built
       (``plan:bench:independent``, ``plan:views:datasheets``).
   * - D25
     - A tolerance wide enough for klayout-pex against Magic (5 to 15 %) passes swapped edges,
       because the kit's LevelUp differs by 14.8 % between rise and fall.
     - medium
     - Datasheet figures on the signoff netlist are held to the bench within about 2 %, and
       klayout-pex against Magic is a separate, printed comparison.
     - Not yet: the comparison test, with its swapped-edge case, comes with the datasheets
       (``plan:views:datasheets``).
   * - D26
     - A pin-access design on the kit's default tracks (Metal1 at 0.48 um, Metal2 at 0.42 um)
       tests one of 28 track phases, none of them the block's.
     - medium
     - The pin-access design sources the block's ``block/tracks.tcl`` and takes its die and core
       origin from ``block/config.mk``.
     - ``make pin-access`` and ``tests/test_pinaccess.py`` (a missing or garbled configuration
       stops it).
   * - D27
     - The platform's grid drops a Metal1-to-TopMetal1 via stack with a Metal2 pad on every rail
       under each TopMetal1 stripe. iso_and_x1, lsup_xc_x1 and lsup_ccm_x1 ran Metal2 across their
       VDD rail (1, 3 and 8 pieces), and lsup_ccm_x1 a bar inside the band of its lower VSS rail.
     - high
     - A band of the rail's half-width plus M2.b (0.43 um) on each side of every rail holds no
       Metal2 or Metal3, and no cell draws Metal4 or above. The router keeps Metal2 wires and via
       pads out of the bands, and nets that join the two halves cross the VDD rail in GatPoly.
       The block keeps the platform's VDD and VSS grid.
     - ``make rail-bands`` on every built cell in ``make test``, with ``tests/test_railbands.py``
       (5 nm inside, on the edge and 5 nm outside each rail's band, Metal3 inside, Metal5 at
       0.45 um, missing and garbled GDS); ``tests/test_route.py`` (band edges, GatPoly crossing);
       the routed block on the platform's grid.
   * - D28
     - With Mn_c1 raised from 0.05 to 0.06 um the build stopped at iso_and_x1's EN, while the sweep
       table, from a run before the router kept a Via1 position on each pin, still showed Mn_c1
       passing.
     - high
     - The router keeps the block router's Via1 footprint (D33) and widens the blocked column
       before it stops. The sweep table carries a digest of every file that decides a verdict,
       and a unit test fails while the checked-out files differ from it.
     - ``tests/test_raised_rules.py`` (Mn_c1 at 0.06 um: iso_and_x1 keeps 4 sites, drc and lvs
       pass); the full sweep in ``doc/rules.rst``; ``tests/test_sweep_digest.py``.
   * - D29
     - A TopMetal1 stripe drops stacks only on rails of its own net, so a cell under a VSS stripe
       never has its VDD rail judged, and the 1.84 um pad cannot cover lsup_ccm_x1's crossings.
     - high
     - Two instances of each drawn cell are fixed before the grid is drawn, one under a VDD stripe
       and one under a VSS stripe, and ``make block`` checks in the ODB that each has a stack's
       Via1 on its rails of the stripe's net. ``make rail-bands`` covers every other position.
     - ``make block`` with its ODB check, and ``tests/test_block.py``; the routed LVS.
   * - D30
     - A digest of the files that the build imports leaves out the LEF writer, the sweep, the
       signoff configuration and the deck files, so a LEF-writer change like D20's would leave a
       stale table unmarked.
     - high
     - The digest lists by name the modules that the build, the LEF writer and the sweep import,
       every file under ``cells/`` and ``rules/``, the signoff configuration and limits, and the
       deck's main file, JSON and extra deck.
     - ``tests/test_sweep_digest.py`` (an edit of the LEF writer and of a CDL fail, an unchanged
       tree passes, a table without or with a garbled digest fails).
   * - D31
     - In an HV-out column the island's n-tap and strap Metal1 sit just above the VDD rail, so no
       upper poly contact fits inside the tap's x range.
     - medium
     - The router's crossing check keeps the poly Gat.d from every diffusion (the island tap's
       included) and the pads M1.b from other Metal1, so HV-out crossings land beside the island
       tap. ``doc/template.rst`` gives the reason with its entries.
     - lsup_xc_x1 and lsup_ccm_x1 through ``signoff``'s drc and lvs; ``tests/test_crossings.py``;
       ``tests/test_route.py`` (Gat.d from diffusion and Gat.b from poly, just kept and 5 nm short).
   * - D32
     - One 0.43 um band for every metal passes a Metal5 shape 0.45 um from a rail's centre, 0.14 um
       from the stack's Metal5 pad.
     - low
     - The band applies to Metal2 and Metal3; any Metal4 or higher shape in a cell fails.
     - ``tests/test_railbands.py`` (Metal5 at 0.45 um).
   * - D33
     - With Mn_c1 at 0.06 um the router's square 0.31 um pad per pin needs 0.52 um between
       iso_and_x1's A and EN heads, which are 0.51 um apart, and a wider cell does not move them.
     - medium
     - Each pin keeps the block router's Via1 footprint (Metal2 Mn.a wide with M2.c1 endcaps along
       Metal2, its Metal1 pad in either direction, V1.b from other cuts), every node of its Metal1
       is tried, and only then is the column widened.
     - ``tests/test_route.py`` (the footprint, a pin just clear and 5 nm short);
       ``tests/test_raised_rules.py`` (Mn_c1 at 0.06 um, 4 sites); ``make pin-access``.
   * - R2-1
     - No pass condition covers the fast and skew corners, where a weak lv-driven NMOS must overpower
       a strong hv PMOS, so a shifter that sticks at skew sf could be released.
     - high
     - A gating test runs every extracted cell at fast_1p32V_3p6V_m40C and at the skew corner with
       sf and fs: each output edge must reach 10 % or 90 % of its swing within 3.0 ns at 50 fF and
       stay there.
     - ``make corners`` (``stilt/char/corners.py``) in ``make test``; its parser is unit-tested in
       ``tests/test_corners.py``. The stress part waits for the stress check (``plan:stress:check``).
   * - R2-2
     - A bootstrap node lifted past the rail by an edge stays there for a whole phase, which the
       250 ps excursion allowance would pass.
     - high
     - An excursion longer than a stated duration (near the kit shifter's 250 ps) counts as settled
       and is held to the rating; bootstrap nodes are not exempt.
     - Not yet: the stress check is not built (``plan:stress:bootstrap``).
   * - R3-1
     - The kit's KLayout deck, as ``signoff`` runs it, takes every n-type diffusion with its channel
       as one conductor, so the transistors join every well of a cell into one net. With
       lsup_xc_x1's island 1.795 um from its band, drc passed; with the NWell shapes alone, NW.b1
       fired.
     - high
     - The project's well check (``stilt/wells.py``) takes each well's net from its taps and holds
       wells of different supplies NW.b1 apart. It runs on every built cell (``make wells``) and on
       stacked rows. The planted fault ``island_below_nw_b1`` is caught by it, and the drc part stays
       open with a 'tool:' reason.
     - ``tests/test_wells.py``; fault ``island_below_nw_b1`` in ``signoff run``;
       ``plan:fault:island_below_nw_b1_drc``.
   * - R3-2
     - ccm-ls with two diodes and no storage on ``n6`` did not switch X low at typ, slow or sf: its
       inverter chain runs from ``n6``, which only the diodes feed, and ``n6`` fell from 2.31 V to
       1.42 V within 1.2 ns of the first edge at typ. With one diode it switches but draws 1.81 uA
       with A high.
     - high
     - The one-diode circuit is the cell and its misses stay open. A bound first given for them was
       withdrawn after R4-2.
     - ``doc/cells/lsup_ccm_x1.rst``; ``make corners`` on the extracted cell; ``plan:spec`` rows.
   * - R3-3
     - The router ended a wire on a same-net strip with an offset, which left two concave corners
       144 nm apart, under M1.a (0.16 um), in an hv-only probe cell.
     - medium
     - The build squares off one outer corner of each such neck (``fill_necks``).
     - ``tests/test_necks.py`` (just under and exactly at the width, other nets left alone); drc of
       lsup_ccm_x1.
   * - R3-4
     - ``python3 -m stilt.build`` left an older GDS in place when a later build of the same cell
       failed, so ``signoff`` could read a stale layout.
     - medium
     - The command removes the GDS of every cell it is asked for before it builds, and ``make gds``
       removes their LEF.
     - ``tests/test_build_command.py``.
   * - R3-5
     - The placement drew ng fingers and ignored m, although the CDL is taken exactly.
     - medium
     - m copies of ng fingers are drawn as m times ng fingers.
     - ``tests/test_build_command.py`` (m = 2 and ng = 2 placed as one device of four fingers).
   * - R3-6
     - ``signoff`` names a drc item CELL while it passes and CELL/RULE once it fails, so while other
       cells of the library fail drc (not drawn yet) the planted rule fault counts as not caught,
       also with ``fails = "drc:iso_and_x1"``.
     - medium
     - None in the design. The row stays open with a 'tool:' reason. With the library cut to the
       drawn cells the fault is caught by ``drc:iso_and_x1/Cnt.b``.
     - ``stilt:faults:rule_entry_lowered`` in ``signoff/pending``.
   * - R3-7
     - The plan plants MN7's cut tie in the placement hint, but the generator routes every net of
       the CDL, so no hint can leave a tie out.
     - low
     - The patch drops MN7's gate pads from the VDDH routing in the generator. The MNC contact
       fault is also a patch to the generator.
     - Faults ``mn7_tie_cut_layout`` and ``mnc_contact_removed`` in ``signoff run`` (lvs of
       lsup_ccm_x1).
   * - R4-1
     - The kit's deck is blind to NW.b1 across a side edge too: a cell with its island 1.90 um from
       its edge beside sg13g2_inv_1 (the kit's band 0.24 um inside the edge, 1.66 um from the
       island) passed the kit's DRC, and the well check ran on single cells and stacks only.
     - high
     - The well check runs on every drawn cell beside itself, beside each other drawn cell and beside
       sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbpq_1 in both kit rows. The routed block's GDS
       gets the same check when the block is built.
     - ``tests/test_wells.py``; ``plan:block:routed``.
   * - R4-2
     - The datasheet's bound on ccm-ls was false: its second condition named a PMOS on VDDH driven
       from ``n6`` that the circuit does not have. The two-diode circuit with a 30 by 2 um hv NMOS
       reservoir capacitor on ``n6`` switched at every corner and drew at most 0.30 nA with A high
       in the helper's simulation, and at most 0.29 nA in the committed testbench.
     - high
     - The bound is withdrawn, and the reservoir variant is measured with the committed testbench and
       listed in the study. The choice between it and the one-diode cell is open.
     - ``doc/cells/lsup_ccm_x1.rst``, section Study of the variants; ``plan:study:ccm_variant``.
   * - R4-3
     - A fault patch that stops the build would delete the cell's GDS and LEF, and the check that
       cannot run would fail, which could be taken for a catch.
     - medium
     - None in the design: ``signoff`` counts a crash as no catch. Each layout fault was also planted
       by hand in a copy, where lvs failed for the planted reason (an extra net holding MNC's
       source, and MN7's gate off VDDH).
     - Faults ``mnc_contact_removed`` and ``mn7_tie_cut_layout`` in ``signoff run``.
   * - R4-4
     - The lowered-rule fault had no stand-in check, and Cnt_b might be drawn wider than its minimum
       everywhere.
     - medium
     - A test builds the drawn cells from a patched copy and finds 28 contact pairs under Cnt.b,
       against none in the clean build.
     - ``tests/test_faults.py``; ``stilt:faults:rule_entry_lowered``.
   * - R4-5
     - Squaring off a neck could bring the fill closer than M1.b to another net.
     - low
     - A fill that breaks the spacing to another net is not drawn, and the other corner is tried.
     - ``tests/test_necks.py``.
   * - R4-6
     - D8 and D14 named a stacked DRC test that the project no longer runs, and the sign-off's
       sampled stacking relies on every cell keeping its ThickGateOx TGO.e / 2 from its edges.
     - low
     - D8 points at the well check on stacks, and a unit test holds every drawn cell's oxide inset.
     - ``tests/test_wells.py``; ``tests/test_build.py``.
   * - R4-7
     - The sizing testbench starts every run from the A-low operating point and runs one period, so
       a cell whose state depends on its history looks better than it is: the reservoir variant fell
       in 0.895 ns at typ in the testbench but in 1.419 ns once A had been high for long, and in
       3.06 ns when toggled at 1 MHz.
     - medium
     - The independent datasheet benches must measure each edge after a long-held state and under
       repeated toggling as well.
     - Not yet (``plan:bench:independent``).
   * - R5-1
     - The MOSChain PCell read the kit's default rule table, not the build's deck and margins, and
       KLayout only logs an error raised inside a PCell, so lsup_xc_x1 with Cnt_e = 0.3 um was
       written with 2 of its 8 transistors and Cnt_f = 0.15 um kept 110 nm contact-to-gate.
     - high
     - The build passes its deck and margins to every PCell and compares each PCell's shapes with
       the chain it placed; a difference stops the build.
     - ``tests/test_raised_rules.py`` (Cnt_f raised, judged by ``signoff run --only drc,lvs``;
       Cnt_e = 0.3 um now stops, naming Cnt_e).
   * - R5-2
     - A device with m = 2 on the shared lv gate-contact line put two gate contacts of one net
       95 nm apart (Cnt.b).
     - medium
     - Heads of one net closer than Gat.b are joined in poly and one of two contacts closer than
       Cnt.b is left out; heads of two nets that close stop the build naming both nets.
     - ``tests/test_raised_rules.py`` (MN2 of iso_and_x1 with m = 2, drc and lvs; MP0 with
       w = 1.68 um and ng = 2 stops naming A and EN).
   * - R5-3
     - With Act_b raised to 0.4 um the island's PMOS diffusions, each with its own pSD, left
       pSD gaps under pSD.b (lsup_xc_x1, lsup_ccm_x1).
     - medium
     - pSD is drawn across any gap under pSD.b between neighbouring diffusions of the island row.
     - ``tests/test_raised_rules.py`` (Act_b = 0.4 um); the sweep.
   * - R5-4
     - With M1_b = 0.20 um the router put grid lines on terminal centres that were off the 5 nm
       grid, and lsup_xc_x1 failed the deck's off-grid checks on Metal1, Metal2 and Via1.
     - medium
     - Terminal centres are snapped to the drawing grid before they become grid lines.
     - The sweep's M1_b row, which CI runs (``make fidelity-six``).
   * - R5-5
     - The router blocked grid nodes only for other nets, so two Via1 cuts of one net could come
       closer than V1.b; its file head claimed routes legal by construction.
     - medium
     - Every Via1 drawn or routed blocks the nodes within V1.a + V1.b of its centre for any
       further Via1, its own net included. The claim is removed.
     - ``tests/test_route.py`` (a cut 5 nm inside the limit and one at it).
   * - R5-6
     - With Cnt_b raised to 0.20 um or M1_d to 0.099 um2, a contact strip that no route joins
       (net1 of iso_and_x1) fell under M1.d and the build stopped.
     - medium
     - A piece of Metal1 or Metal2 short of its area is widened or lengthened where the spacing
       to other nets allows, before the area check.
     - The sweep's Cnt_b and M1_d rows; Cnt_b is one of the six that CI runs.
   * - R5-7
     - With M1_a raised to 0.18 um the contact strips stayed as wide as a contact (0.16 um), so no
       route could land on them.
     - medium
     - Contact strips and the island tap's Metal1 are at least M1.a wide.
     - The sweep's M1_a row.
   * - R5-8
     - With M1_d raised to 0.099 um2 the gate pads became 315 nm high, so pads and contacts
       centred on them fell off the 5 nm grid.
     - medium
     - Pad sides are even multiples of the grid.
     - The sweep's M1_d row.
   * - R5-9
     - With Mn_b raised to 0.235 um no Via1 fitted on the leftmost contact strip of iso_and_x1,
       because its Metal2 pad must keep half of Mn.b from the side edge, and the net could not
       be routed.
     - medium
     - The diffusion's margin from a side edge is the larger of half Act.b and the room that a
       Via1 on the end contact column needs for its Metal2 pad.
     - The sweep's Mn_b row.
   * - R5-10
     - lsdn_x1's input is timed at half of VDDH, but its first stage switches near half of VDD, so
       at a 1.2 ns input slew its output crosses 50 % before the input does (-0.138 ns at typ and
       5 fF), and the characteriser stopped on a negative delay.
     - medium
     - A delay may be negative down to half the input ramp, where the input starts to move; the
       Liberty writer accepts signed delays. ``signoff``'s arcs check found -138.1 ps in ngspice too.
     - ``tests/test_char_liberty.py`` (a delay just inside and just past half the ramp);
       ``signoff run``, arcs of lsdn_x1.
   * - R5-11
     - A rising input pushes charge back into VDD through the gates it drives, so some VDD
       energies are slightly negative (down to -0.001 pJ in lsdn_x1), and the Liberty writer
       refused them.
     - low
     - Internal power is written with its sign; the driver's energy is not the cell's.
     - ``tests/test_liberty_writer.py`` (a negative VDD energy is written).
   * - R5-12
     - Leakage is measured from the cell's supply pins, while ``signoff`` counts every source, so
       gate leakage through the inputs is missing: iso_and_x1 with A and EN high gives 123.4 pW
       against 163.8 pW in ``signoff`` (typ).
     - low
     - None yet; the figure is inside the arcs check's factor of 1.35 and the definition is stated
       in the Liberty views page. Counting the input drivers needs a supply to charge them to.
     - ``signoff run``, arcs leakage items of iso_and_x1.
   * - R5-13
     - The growth of a piece short of M1.d (R5-6) checked only the spacing to other nets, which does
       not see an overlap, so a wide step could lay the piece over another net; it could also run
       past half of M1.b from a side edge, where the neighbouring cell brings its own metal.
     - high
     - A grown piece must not touch another net and stays half the spacing inside the side edges.
     - ``tests/test_grow.py`` (a boxed-in piece is left for the area check, a piece at the edge
       grows inward only, and the area just over and just under M1.d).
   * - R6-1
     - The platform's power grid joins the Metal1 rails to TopMetal1 with via stacks inside the
       core, and pdngen does not see a row cell's OBS. iso_and_x1, lsup_xc_x1 and lsup_ccm_x1 run
       Metal2 across their VDD rail, so the first routed block's LVS found ``qb`` of both
       lsup_xc_x1 shorted to VDD through the Metal2 of a grid via, while the router reported no
       violation.
     - high
     - First the rails were fed from the ring at the core's sides. Replaced by D27 and D29: the
       cells keep their rail bands free and the block uses the platform's grid.
     - See D27 and D29.
   * - R6-2
     - A leakage state of lsup_ccm_x1, which has no device on VDD, read -3.5e-8 pW from VDD at the
       slow corner once its routing changed, and the Liberty writer refused it, although the value
       is solver noise of about 1e-20 A.
     - low
     - A supply current under 1 fA is kept as 0 by the characteriser. The writer's refusal of a
       negative leakage is unchanged.
     - ``tests/test_char_liberty.py`` (1 fA less and more than the floor, both signs).
   * - R7-1
     - With Act_b at 0.4 um or Cnt_f at 0.15 um, lsup_ccm_x1 stopped at n5 or n6 even after four
       sites of room, because nets routed earlier in name order took the crossing lanes it needed.
     - medium
     - A net that finds no path is routed first and the cell is routed again, once for each net,
       before any room is added.
     - ``tests/test_route.py`` (a net whose only lane another net takes); the full sweep.
   * - R7-2
     - With Cnt_f at 0.15 um iso_and_x1 grew to 5 sites, and its crossing left a piece of n-tap
       strip wider than Act.a but smaller than Act.d, which the kit's DRC flagged.
     - medium
     - A piece of n-tap strip narrower than Act.a or smaller than Act.d is removed.
     - ``tests/test_crossings.py`` (a piece 5 nm under and exactly at its least size);
       ``tests/test_raised_rules.py`` (Cnt_f at 0.15 um through drc and lvs).
   * - R7-3
     - With the crossings, lsup_xc_x1 fell in 0.885 ns at typ (0.792 ns with Metal2 jumpers), because
       q and qb, routed before X, walled X's pin in with Metal2, and the block router then left one
       short on the fixed lsup_xc_x1 under the VDD stripe in every iteration. lsup_ccm_x1 is still
       11 % to 16 % slower, because its eight crossings lie beside the VDDH island.
     - medium
     - The nets inside a cell are routed before those of its pins, and a pin position where the
       block router's Via2 fits is preferred. lsup_xc_x1 is back within 1.4 % and the block routes
       clean after one iteration. For lsup_ccm_x1 none yet: crossings through an opened island tap
       would shorten its nets.
     - The Liberty figures in ``doc/views.rst``; ``make block``; ``tests/test_route.py`` (a pin with
       and without room for a Via2); ``plan:spec:delay_x1`` in ``signoff/pending``.
   * - R7-4
     - The sweep digest covers the deck's main file, JSON and extra deck, but not the rule files
       that the main deck includes, whose rule texts set each entry's sense.
     - low
     - None yet. A kit update that changed only an included rule file would leave the table
       unmarked.
     - Not covered.
   * - R7-5
     - A crossing's poly was held to Gat.d from diffusion but not to Cnt.f from source and drain
       contacts. Gat.d plus Cnt.c (0.14 um) covers Cnt.f (0.11 um) at the deck's values, but not
       once Cnt_f is raised past 0.14 um.
     - medium
     - The crossing check keeps Cnt.f from every contact. No cell changed.
     - ``tests/test_route.py`` (Cnt_f at 0.20 um, a contact just kept and 5 nm short).
   * - R8-1
     - ``make block`` judged a 6_final.odb with every STILT instance deleted as a pass, after it
       printed that none of the four cells was used.
     - high
     - The cells to find come from the Makefile's ``CELLS``, and each one without an instance in
       the final database fails by name. A run that names no cell is an error.
     - ``tests/after_block/test_block_judge.py`` (every STILT instance deleted from a copy of the
       run's database); ``tests/test_block.py`` (one drawn cell without an instance).
   * - R8-2
     - ``make block`` passed a 6_final.gds of 0 bytes and one with every Metal3 shape removed,
       because it judged the straps only in the database.
     - high
     - The GDS is read with klayout.db, its one top cell must be ``stilt_block``, and the top
       cell's own Metal3 must cover each VDDH strap. The cells' own Metal3 does not count, because
       each strap is Metal3 itself.
     - ``tests/after_block/test_block_judge.py`` (empty GDS, GDS without Metal3);
       ``tests/test_block.py`` (another top cell, two top cells, a stripe 5 nm short at each end).
   * - R8-3
     - ``make block`` passed with 3_place.odb (18 instances, no routing) in place of 6_final.odb.
     - high
     - The block report lists each signal net with its terminals and wire, and the judge fails the
       database of another design, a signal net of two or more terminals without a wire, and a
       database without placed filler cells. A net that is routed but still open is left to the
       router's report and the routed LVS.
     - ``tests/after_block/test_block_judge.py`` (3_place.odb in place of the routed database);
       ``tests/test_block.py`` (a small DEF through ``block/report.tcl``).
   * - R8-4
     - ``make block`` passed a route log with ANT-0001 and ANT-0002 counts of 3, and a route log cut
       after an iteration's zero violation count, where only ORFS's exit status stood between the
       cut log and a pass. The final count was not tested against a zero count followed by a
       non-zero one.
     - high
     - The last iteration must be followed by DRT-0198, the last ANT-0001 and ANT-0002 lines must
       exist and report 0, and the final count is the last in the log.
     - ``tests/after_block/test_block_judge.py`` (antenna counts of 3, the log cut);
       ``tests/test_block.py`` (a zero count then a non-zero one, a missing or garbled antenna line).
   * - R8-5
     - With 6_final.spef missing, ``make block`` copied a foreign SPEF from under the work folder
       and passed.
     - high
     - Only the run's own 6_final.spef is copied, and a missing one fails.
     - ``tests/after_block/test_block_judge.py``; ``tests/test_block.py``.
   * - R8-6
     - With any one of the power grid check, the strap check or the copied-files check removed from
       the judge's main, with the x-extent test removed from the stripe cover, or with a VDDH pin's
       net no longer compared, every block test still passed.
     - medium
     - ``tests/test_block.py`` runs the judge's main once per judgement, with a stand-in for
       OpenROAD that returns a case report, and has cases of a stripe cut at x = 100 um over a strap
       from 95.04 to 106.56 um and of a VDDH pin on another net. Each of the six mutations of the
       issue, and the removal of each new check, was applied to a copy and made at least one test
       fail.
     - ``tests/test_block.py``.
   * - R8-7
     - ``make block-sta`` passed the small case with its lsup_xc_x1 replaced by sg13g2_buf_1, with
       no STILT cell timed.
     - high
     - A netlist without a STILT cell fails, and each cell of ``CELLS`` without an instance fails
       by name.
     - ``tests/test_blocksta.py`` (the small case with a kit buffer, one drawn cell missing in both
       orders).
   * - R8-8
     - With iso_and_x1's ``related_pin`` changed from ``EN`` to ``E`` in the STILT Liberty, OpenSTA
       warned, the four paths from ``iso_en`` left the table, and ``make block-sta`` passed.
     - high
     - Every line that OpenSTA prints while it reads a Liberty file or the netlist fails, and the
       warning is named.
     - ``tests/test_blocksta.py`` (the edited STILT Liberty, a warning in the kit's file, netlist
       and link warnings).
   * - R8-9
     - ``make block-sta`` passed with the slow STILT Liberty replaced by a copy of the typ file, and
       then with the kit's slow file replaced too.
     - high
     - After each read the script lists the libraries it added, and each file's library must be
       that of its corner. A missing or garbled ``library`` statement fails.
     - ``tests/test_blocksta.py`` (each file of the wrong corner at both corners, a name one
       letter short, four garbled statements). A file with its corner's name but another corner's
       tables still passes.
   * - R8-10
     - A worst slack of nan, INF or -INF from report_worst_slack passed the cross-check with the
       path report, which compared the two through ``abs()``.
     - medium
     - A slack that is not a finite number fails wherever it is read, and two slacks agree only
       when both are finite.
     - ``tests/test_blocksta.py`` (six spellings at both checks, the tolerance just kept and just
       exceeded in both directions).
   * - R8-11
     - ``make pin-access`` passed a LEF of SIZE 1.2 BY 7.56 (2.5 sites), because its reader checked
       only the height.
     - medium
     - A width that is not a whole number of sites, or is 0, fails with the width and the site's
       width.
     - ``tests/test_pinaccess.py`` (an OpenROAD run of the 2.5-site case; widths of 1441, 1439 and
       1200 nm judged).
   * - R8-12
     - With FLOW_HOME set but not exported by the Makefile, ``make pin-access`` outside CI read the
       kit's own tech LEF, whose TopMetal1 pitch (3.28 against 2.28 um), top via rules and Metal2
       wire extension (none against 0.10 um) differ from the platform's that the block uses.
     - medium
     - The Makefile exports FLOW_HOME and passes it to the check, which stops when it is unset or
       empty or holds no ihp-sg13g2 platform.
     - ``tests/test_pinaccess.py`` (FLOW_HOME unset, empty and without the platform; the LEF list of
       a run).
   * - R8-13
     - With ``pinaccess.tcl`` printing 1 in place of the count of preferred access points, every
       pin-access test passed, and a covered-pin LEF of CLASS BLOCK then passed in four
       orientations. Pins with access points that fit no access pattern together (DRT-0087) failed
       without a pin name.
     - high
     - The cell and its pins are taken from OpenROAD's database in place of the project's LEF
       reader, and a cell must be of class CORE on CoreSiteDH. Pins are joined one at a time, so a
       DRT-0087 is tied to the pin that brought it.
     - ``tests/test_pinaccess.py`` (OpenROAD runs of a CLASS BLOCK cell, whose pins have no
       preferred access point, and of a cell whose pin B fits no pattern with A). The mutation and
       the removal of each new check were applied to a copy and each made a test fail.
   * - R8-14
     - OpenDB reads a LEF with a PIN defined twice without a warning and keeps one pin of that
       name, so the pin-access check passes it, where the project's LEF reader failed it.
     - low
     - None yet. Comparing the database's pins with the cell's CDL ports would catch it.
     - ``tests/test_pinaccess.py`` (``test_pin_defined_twice_fails``, a listed miss marked as an
       expected failure).
   * - R9-1
     - The sweep's exit status and its stop on a base build that is not clean had no test, so ``return
       0`` or ``if False`` in their place passed every test. ``signoff``'s exit status was ignored, an
       old ``report.json`` could be judged, and no run had a time-out.
     - high
     - A variant needs ``signoff`` to exit 0 with PASS, OPEN or PARTIAL, or 1 with FAIL only on cells
       left out of the sweep. Old reports and lyrdb files are deleted before each run, and every tool
       run stops after 1800 s and fails the variant.
     - ``tests/test_fidelity.py`` (a failing variant, a failing base, a stale report, a hung stand-in
       with a small limit, a missing tool, a garbled or missing GDS in ``width_in_sites``).
   * - R9-2
     - The sweep judged each raised variant with ``signoff``'s drc, which runs the kit's deck at the
       kit's values, so an unraised layout passed as well. Of the 43 swept entries, the main deck reads
       16 from its JSON; the other 27 are stated in the extra deck's own text, so a JSON copy alone
       would not raise them.
     - high
     - Each variant is also run in a copy of the kit's deck folder with the entry raised: the JSON for
       the 16, and the extra deck's text where the rule is checked for the 27. Every report must state
       the raised value. NW_b1 is also judged by the well check at the raised value. CI runs only the
       entry's table for the 16.
     - ``tests/test_fidelity.py`` (real runs of unraised cells against a raised Cnt_b and Cnt_f, which
       fail; a deck copy that does not run; a missing, garbled or other deck's report; an entry the
       JSON lacks). ``make fidelity`` and ``make fidelity-six``.
   * - R9-3
     - With NW_e raised to 0.265 um the raised deck flagged NW.e at the left edge of iso_and_x1,
       lsup_xc_x1 and lsdn_x1. The band's n-tap strip runs to the side edge and its NWell reached past
       it by a fixed 0.24 um.
     - medium
     - The band's overhang past a side edge is the greater of 0.24 um and NW_e, and the island and hv
       NMOS keep their distances from a neighbour's band with the same overhang. The cells at the
       project's margins are unchanged (byte-identical GDS).
     - ``tests/test_template.py`` (``test_band_overhang_meets_nw_e``, NW_e at 0.24, 0.245 and 0.265
       um); the NW_e row of the sweep table in the rules document.
   * - R9-4
     - The raised decks of 13 entries (NW_d, TGO_c, TGO_e, pSD_b, pSD_j1, Act_a, Act_d, Cnt_e, V1_b,
       V1_c, V1_c1, Vn_b, Mn_b) also pass the unraised cells, so for them the sweep shows only that the
       raise breaks nothing.
     - low
     - None. The base layout already has the room at the raised value. The rules document lists them.
     - The CI-form runs on the build of commit 4964e91, recorded in the rules document, section Sweep.
   * - R9-5
     - The well check passed a GDS without NWell (a Metal1-only file, or a wrong layer map) and a cell
       with wells of one supply, and reversing its closest-pair comparison passed every test.
     - high
     - A file without NWell stops, and a p-type gate outside every NWell fails. A cell of one supply is
       reported as having nothing to space and counted in the last line.
     - ``tests/test_wells.py`` (``test_closest_of_two_pairs`` with the closer pair first and last,
       ``test_pmos_without_nwell_fails``, ``test_layout_without_nwell_fails``,
       ``test_pmos_at_the_well_edge`` at 0 and 5 nm). The reversed comparison was applied to a copy and
       failed four cases.
   * - R9-6
     - A NaN delay passed the corner check, which tested only ``delay < 0`` and ``delay > 3.0 ns``, and
       the 0 limit had no case on either side.
     - medium
     - A delay that is not finite fails.
     - ``tests/test_corners.py`` (``test_non_finite_measure``, ``test_crossing_before_the_input`` 0.1
       ps either side of the input's 50 % point on both edges).
   * - R9-7
     - Swapping the rise and fall input capacitance passed every test, because the probe's charge was
       equal on both edges, and the negative-unate deck was never checked.
     - medium
     - None needed in the code. Cases with unequal charge and a negative-unate arc were added.
     - ``tests/test_char_liberty.py`` (``test_unequal_charge_reaches_liberty`` in both orders,
       ``test_negative_unate_deck`` against a hand-written deck, one ngspice point per arc of an
       isolation OR stand-in).
   * - R9-8
     - A grid of zero or of a fraction of a nm and a maximum margin equal to the deck value had no
       case, and removing the grid check or turning ``>`` into ``>=`` passed.
     - low
     - Cases added. The grid message now says a positive whole number of nm.
     - ``tests/test_rules.py`` (``test_garbled_grid``, ``test_margin_equal_to_deck_maximum``).
   * - R9-9
     - Four error paths exited 1 with no test: an unknown cell and a missing ``.spiceinit`` in the
       corner check, unreadable rules in the well check, a missing or garbled GDS in the sweep's width
       reader.
     - low
     - One case each.
     - ``tests/test_corners.py``, ``tests/test_wells.py``, ``tests/test_fidelity.py``.
   * - R9-10
     - A subcircuit named like its file in another case, a second subcircuit beside the cell's and a
       port named ``EN#1`` built with exit 0, and then the LEF writer stopped.
     - medium
     - The build, the LEF writer and the Verilog writer read a cell's CDL through one reader, which
       takes only the file's own subcircuit, spelled as the file, with pin names the LEF takes.
     - ``tests/test_input_checks.py`` (``test_build_stops_where_the_lef_writer_would``, the build's
       line equal to the LEF writer's), ``tests/test_netlist.py``, ``tests/test_verilog_writer.py``.
   * - R9-11
     - A supply used by devices but missing from the port list built, passed LVS with four ports and
       got no pin in the LEF.
     - high
     - The build stops when a device uses a supply that is not a port, or when the template draws a
       rail or strap whose net is not a port.
     - ``tests/test_input_checks.py`` (``test_supply_missing_from_the_ports_stops`` for VDD and VDDH,
       ``test_every_drawn_rail_is_a_port``).
   * - R9-12
     - A failed build of several cells left the layouts of the cells built before the failing one,
       against the README.
     - medium
     - Nothing is written until every cell is built, and a failure removes the layouts of every cell
       asked for.
     - ``tests/test_build_command.py`` (``test_failed_build_removes_every_requested_layout`` and four
       more).
   * - R9-13
     - Two builds into one folder at once deleted each other's layouts (6 of 7 runs).
     - medium
     - Each run writes through a temporary name of its own and renames it. A failed build run beside a
       good one still removes the layouts, as promised; a build killed while writing can leave a hidden
       temporary file.
     - ``tests/test_build_command.py`` (``test_concurrent_builds_keep_each_others_layouts``, two
       rounds).
   * - R9-14
     - Three raised entries together stopped lsup_ccm_x1 with a route message that blamed a correct
       hint; a byte-order mark gave "outside any .SUBCKT"; TOML errors had no line; ``w=0.64`` was
       read as 0.64 m and blamed on the hint.
     - low
     - A stop under raised margins names the entries and whether they fail only together. A byte-order
       mark is taken in CDL, hint and margins files. Hint and margins TOML errors are given as
       FILE:LINE. A bare ``w`` or ``l`` of 1 mm or more stops at its CDL line. The cell list
       (``cells/library.toml``) still gives the line only inside its message.
     - ``tests/test_input_checks.py``, ``tests/test_netlist.py``, ``tests/test_rules.py``
       (``test_garbled_margins_name_their_line``).
   * - R9-15
     - The sweep digest listed three of the kit's deck files, while the raised copies also run the
       deck's per-table rule files.
     - low
     - The digest lists every file of the kit's DRC folder that a copy takes.
     - ``tests/test_sweep_digest.py`` (a removed ``5_16_metal1.drc`` is named).
   * - R9-16
     - ``make fidelity`` over every entry now runs a KLayout deck per variant beside ``signoff``;
       ``.ci/run`` did not check that ``klayout`` is installed.
     - low
     - ``.ci/run`` stops when ``klayout`` is missing, and a missing tool fails each variant.
     - ``tests/test_fidelity.py`` (``test_missing_tool_fails``).
   * - R10-1
     - The lsup_ccm_x1 datasheet quoted schematic delay and energy, and a static current swept at
       ff only with VDD at 1.32 V.
     - medium
     - Delays now from the extracted Liberty tables, energy marked schematic, more current at ff
       noted.
     - Documents only.
