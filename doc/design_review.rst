Design review
=============

Findings D1 to D14 come from the plan's design review, held before any design work, and R2-1 and
R2-2 from a second reading of the plan and the specification. Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it now. A row whose test does not exist yet
names the part of the work that will bring it, and stands in ``signoff/pending``.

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
     - VDDH cells in a fixed column placed before the grid, VDDH stripes on Metal4, straps joined by
       ``add_sroute_connect`` or a Tcl step.
     - Not yet: the routed block is not built (``plan:block:routed``).
   * - D3
     - ccm-ls with one hv diode keeps about 1 V of gate drive on the first PMOS with A high, so its
       static VDDH current is far above 1 nA.
     - high
     - The study starts from a two-diode stack and reports both variants.
     - Not yet: the ccm-ls study comes with the second part of the central cells.
   * - D4
     - The MN7 fault cannot be caught by the static current, and a floating gate is resolved by gmin
       stepping.
     - high
     - Two faults: the tie left out of the layout (lvs) and the gate moved to the source (logic).
     - Not yet (``plan:fault:mn7_tie_cut_layout``, ``plan:fault:mn7_tie_cut_circuit``).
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
       The case of a raised Gat_b giving a wider clean cell is not run yet.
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
     - The template draws VDD NWell only as the band (``doc/template.rst``). The stacked test with
       lsdn_x1 comes with that cell.
   * - D9
     - An island 2.04 um from a side edge is only 1.66 um from the cell's own band if that band must
       be NW.a wide.
     - low
     - At a side edge either no NWell (island 2.04 um in) or an own band of NW.a (2.18 um).
     - ``signoff run``: drc and abutment of lsup_xc_x1, whose island keeps 2.04 um from its right
       edge, which carries no NWell.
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
       on 8 cores (drc 22 s, abutment 25 s, lvs 2 s, pex 2 s, run in parallel).
   * - D14
     - ThickGateOx held 0.42 um from each tap-strip side left 0.84 um against a mirrored copy,
       under TGO.e = 0.86 um.
     - medium
     - ThickGateOx keeps TGO.e / 2 (0.43 um) from the top, bottom and side edges.
     - ``signoff run``: abutment of lsup_xc_x1 in every flip. The stacked test with lsdn_x1 and
       lsup_ccm_x1 comes with those cells.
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
     - Not yet: the stress check and lsup_ccm_x1 are not built (``plan:stress:bootstrap``).
