Double-height template
======================

Every STILT cell is two rows of sg13g2_stdcell high and a whole number of 0.48 um sites wide
(site ``CoreSiteDH``, 0.48 by 7.56 um, symmetric in X and Y). The lower row is drawn as a kit row,
and the upper row is its mirror image about the VDD rail at y = 3.78 um, so a flipped cell keeps its
rails. A cell must start on a row whose bottom rail is VSS.

The fixed numbers below come from the kit's rows. Every other edge is computed by
``stilt/template.py`` and ``stilt/place.py`` from the rule table that ``stilt/rules.py`` reads out
of the kit's DRC deck, so a margin in ``rules/margins.toml`` moves it. The values in the tables are
those of the installed deck with no margins.

Fixed frame
-----------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - VSS rails
     - Metal1, 0.44 um wide, centred on y = 0 and y = 7.56 um, full width
   * - VDD rail
     - Metal1, 0.44 um wide, centred on y = 3.78 um, full width
   * - VDD band
     - NWell from y = 1.75 to 5.81 um, reaching 0.24 um past a side edge that it meets
   * - p-tap strips
     - Activ 0.30 um high under each VSS rail, full width, in pSD, one contact per site
   * - n-tap strip
     - Activ 0.30 um high under the VDD rail over the LV column, one contact per site, opened where
       a rail crossing passes
   * - VDDH strap
     - Metal3, 0.44 um wide, full width, on one track for every cell (y = 4.62 um at the deck's values)
   * - cell boundary
     - prBoundary (189/4) over the whole cell, as the kit's cells draw it
   * - lv rows
     - NMOS diffusion at most up to 1.33 um and PMOS diffusion from 2.075 um, where sg13g2_inv_1 has them

Derived vertical edges
----------------------

Heights are given for the lower row; the upper row mirrors them about y = 3.78 um.

.. list-table::
   :header-rows: 1

   * - edge
     - value (um)
     - set by
   * - tap strip half height
     - 0.15
     - Cnt.a, Cnt.c
   * - pSD over the p-tap strip
     - 0.18
     - pSD.c1
   * - lowest lv NMOS diffusion
     - 0.48
     - pSD.j from the p-tap's pSD, Act.b from the p-tap strip
   * - highest lv NMOS diffusion
     - 1.33
     - the kit's row, or lower if NW.d from the band or pSD.j from the band's pSD needs it
   * - lowest lv PMOS diffusion
     - 2.075
     - the kit's row, or higher if NW.c inside the band needs it
   * - highest lv PMOS diffusion
     - 3.30
     - pSD.i below the pSD edge, which keeps pSD.d1 from the n-tap, and Act.b from the n-tap strip
   * - pSD of the PMOS rows
     - 1.775 to 3.60
     - pSD.i, pSD.d1
   * - centre of the shared lv gate contacts
     - 1.70
     - midway in the room that Cnt.e, M1.b and the pad's M1.d leave between the lv rows
   * - ThickGateOx inset from the top and bottom edges
     - 0.43
     - TGO.e / 2 (design review D14), and TGO.b from the p-tap strips
   * - lowest hv NMOS diffusion
     - 0.77
     - TGO.c inside the oxide, pSD.j1 from the p-tap's pSD, Act.b from the p-tap strip
   * - highest hv NMOS gate pad
     - 3.38
     - M1.b below the VDD rail
   * - top of a VDDH island
     - 7.17
     - NW.f from the upper p-tap strip
   * - highest hv PMOS diffusion
     - 6.55
     - NW.c1 inside the island, Act.b from the upper p-tap strip
   * - VDDH strap track and island n-tap strip
     - 4.62 (centre of both)
     - the lowest multiple of 0.42 um at which the strap's Metal1 via pad on the tap keeps M1.b from
       the VDD rail
   * - highest hv NMOS diffusion under an island
     - 3.23
     - NW.d1 + NW.e1 below the island's n-tap
   * - lowest hv PMOS diffusion
     - 5.20
     - pSD.d1 + pSD.i1 from the n-tap, and at least Act.b
   * - highest hv PMOS diffusion in an HV-in band
     - 3.20
     - pSD.i1 below the band's pSD edge (3.60); M1.b from the drain strips to the VDD rail allows 3.40
   * - lowest hv PMOS diffusion in an HV-in band
     - 2.37
     - NW.c1 inside the band
   * - contact centres of a rail crossing
     - 3.25 and 4.31
     - M1.b from the VDD rail to a pad of Cnt.a plus M1.c1 on each side

Derived horizontal edges
------------------------

.. list-table::
   :header-rows: 1

   * - edge
     - value (um)
     - set by
   * - diffusion from a side edge
     - 0.11
     - Act.b / 2, rounded up to 10 nm
   * - pSD past a side edge
     - 0.07
     - pSD.c less the diffusion margin, and at least pSD.c1
   * - VDD band past the last lv PMOS
     - 0.31
     - NW.c
   * - island from the cell's own band
     - 1.80
     - NW.b1
   * - island from a side edge with no NWell
     - 2.04
     - NW.b1 plus the kit's 0.24 um band overhang (design review D9)
   * - island from a side edge that carries its own band
     - 2.18
     - NW.b1 from a band of NW.a (design review D9); no cell uses this yet
   * - hv PMOS diffusion inside the island
     - 0.62
     - NW.c1
   * - hv NMOS diffusion from the cell's own band
     - 0.62
     - NW.d1
   * - hv NMOS diffusion from a side edge with no NWell
     - 0.86
     - NW.d1 plus the kit's band overhang
   * - ThickGateOx past the hv diffusions
     - 0.27
     - TGO.a; it keeps TGO.b from thin-oxide Activ
   * - ThickGateOx from a side edge
     - 0.43
     - TGO.e / 2, because a mirrored neighbour brings its own oxide that close
   * - ThickGateOx of an HV-in column from the LV column's diffusion and n-tap strip
     - 0.27
     - TGO.b
   * - VDD band past the hv PMOS of an HV-in column
     - 0.62
     - NW.c1

HV-in column
------------

An HV-in column holds the input stage of a level-down shifter and is placed to the right of an LV
column. Its left part continues the LV column's VDD band under ThickGateOx, with the hv PMOS
hanging from the band's pSD edge below the VDD rail like an lv PMOS of the lower row. The n-tap
strip ends at the LV column, so the band is tapped there, and the band's pSD in both rows ends
pSD.c past the hv PMOS diffusion. To the right of the band the
column is free of NWell at full height, and the hv NMOS sits there on the lower row's hv NMOS
edges (0.77 um base, gate pad at most 3.38 um). The oxide covers the whole column from TGO.b past
the LV column to 0.43 um from the right edge. The right side edge carries no NWell, so the hv
NMOS keeps NW.d1 plus the band overhang (0.86 um) from it, and this edge sets the cell's width.
At the deck's values the hv PMOS slot is 0.83 um high, and the widest hv NMOS finger is 2.15 um.

A placement hint names the column ``kind = "hv_in"`` with the slots ``p`` (hv PMOS, bulk on VDD)
and ``n`` (hv NMOS, bulk on VSS). The build stops, naming the hint or CDL file and the device, on
an unknown slot, a device of the wrong model for its slot, a finger wider than its slot, or a bulk
other than the supply of the well or substrate under the slot.

Devices
-------

A device row is a chain of gates on one diffusion, drawn by the ``MOSChain`` PCell of the STILT
library. Source and drain regions are Cnt.c + Cnt.a + Cnt.f wide at the ends and Cnt.f + Cnt.a +
Cnt.f between gates, so every region has a contact column. Where neighbouring gates differ in width
the diffusion steps Act.c away from the wider gate. Each gate has its own contact on the side away
from the row's base edge, placed so that its Metal1 pad keeps M1.b from the source and drain strips.
In an lv column the NMOS and PMOS rows of one row put their gate contacts on one line (y = 1.70 um).
Heads of one net that come closer than Gat.b are joined in poly, and where two of their contacts
come closer than Cnt.b one of them is left out, because the joined head carries the other. Heads of
two nets closer than Gat.b or M1.b stop the build, which names both devices and nets.

Sources on the supply beside a row (VSS for NMOS rows, VDD for lv PMOS rows, VDDH for the island)
are tied to it by straight Metal1. The island's n-tap lies on the strap track, and a Via1 and Via2
stack on its Metal1 under each VDDH tie joins it to the strap, so no device moves the track and
shifters placed side by side share one strap. At the deck's values the island holds hv PMOS fingers
up to 1.35 um (5.20 to 6.55 um). All other nets are routed by ``stilt/route.py`` on Metal1 and
Metal2, and every Via1 it draws keeps V1.b from every other Via1, those of its own net included.
No route enters a rail band, so a net with terminals in both halves of the cell crosses the VDD rail
in GatPoly (see Rail crossings below).

Every device is drawn by the PCell with the build's own rule table (deck and margins), and the
build compares each PCell's shapes with the chain it placed, so a PCell that fails inside KLayout
stops the build instead of leaving devices out. The cell can grow wider but never taller. A raised
entry that the frame cannot honour stops the build with a message that names the entry.

Rail bands
----------

In a block the power grid joins every Metal1 rail to each TopMetal1 stripe of the rail's net
through a via stack centred on the rail, at whatever x the stripe crosses a placed cell. The stack
carries a Metal2 pad of 1.84 by 0.29 um and a Metal5 pad of 1.46 by 0.62 um. A cell must therefore
keep a band along each of its three rails free of Metal2 and Metal3 over its whole width. The band
reaches the rail's half-width plus M2.b (entry ``Mn_b`` of the rule table) from the rail's centre
line on each side, 0.43 um at the deck's values, so a margin on ``Mn_b`` widens it.

No cell draws Metal4 or above anywhere, because the band is too narrow to keep Metal5 spacing from
the stack's Metal5 pad. ``make rail-bands`` (``python3 -m stilt.railbands``) checks each built
cell against both rules, with every datatype of Metal2 to TopMetal2, pins included. A shape that
meets a band's edge from outside passes, and any overlap of positive area fails. Each failure is
reported with the cell, the layer, the rail and the shape's x range. The bands lie on the
template's rail heights, so a layout fails unless it has exactly one top cell and its prBoundary
spans y = 0 to 7.56 um. A layout that cannot be read fails too.

Rail crossings
--------------

A net that has terminals in both halves of a cell crosses the VDD rail in GatPoly. A crossing is a
vertical poly strip Gat.a wide between two poly heads, each with one contact and a Metal1 pad of
Cnt.a plus M1.c1 on every side. The pads sit at 3.25 and 4.31 um, so each keeps M1.b from the rail.
The router treats a crossing as one step between these two lines and may place it at any x where
the poly keeps Gat.d from every diffusion, Gat.b from every other poly and Cnt.f from source and
drain contacts, the contacts keep Cnt.e from diffusion and Cnt.b from other contacts, and the pads
keep M1.b from Metal1 of other nets.

.. list-table::
   :header-rows: 1

   * - column
     - where a crossing goes
   * - LV
     - beside the lv PMOS rows, through a gap in the n-tap strip. The gap keeps Gat.d from the
       strip, so it is at least Gat.a plus twice Gat.d (0.27 um) wide. A piece of strip left
       narrower than Act.a or smaller than Act.d is removed, and every piece left gets one contact
       per site where a contact fits.
   * - HV-in
     - anywhere clear of the devices, because the column has no n-tap strip
   * - HV-out
     - outside the island tap's x range: in the NW.b1 gap beside the island, or past the tap's
       end. Inside that range the upper pad would come within M1.b of the tap's Metal1 (4.465 um)
       and the head within Gat.d of its diffusion (4.47 um).

Pins
----

Each signal pin keeps one position on its Metal1 where the block router's Via1 fits: its cut keeps
V1.b from every other Via1, its Metal2 pad (Mn.a wide, V1.a plus two M2.c1 endcaps long along
Metal2, 0.20 by 0.29 um at the deck's values) keeps Mn.b from Metal2 of other nets and stays out of
the rail bands, and its Metal1 pad (V1.a plus V1.c across and V1.c1 along) keeps M1.b from Metal1
of other nets in at least one direction. A position where the block router's Via2 fits over that
Via1 is preferred (its Metal3 pad, V1.a plus two M3.c1 endcaps along Metal3 and Mn.a across,
keeps M3.b from the VDDH strap and stays out of the rail bands), because the router can then leave
the pin on Metal3 above the cell's Metal2. Every node on the pin's Metal1 is tried, the middle of
its largest piece first. A pin that a routing leaves without such a position gets one kept for it,
and the cell is routed again.

The nets inside the cell are routed before the nets of its pins, so that a pin's route lies outside
them and is not walled in by their Metal2.

Room
----

A net with no path, or a pin with no free position after routing, gets one site of room in the
column that holds it, and the cell is placed and routed again. The room goes to the right of the
LV column's rows, which widens its band, or to the right edge of an HV column. Before widening,
the router routes the failing net first, once for each net, and then tries the nets in the order
of their names, with the nets of the pins among them. After four sites of room the build
stops, naming the cell, the net or pin, and the hint file.
