lsdn_x1
=======

lsdn_x1 is a level-down shifter with X = A. Input A swings between VSS and VDDH (3.3 V) and
output X swings between VSS and VDD (1.2 V). The cell runs from VDD and VSS only and has no VDDH
pin. It is 13 sites wide (6.24 by 7.56 um, 47.17 um2), five sites over its area target of 8 sites.

A drives the gates of an hv inverter (MN0 and MP0) on VDD, whose output ``ab`` is the complement
of A at VDD level. An lv inverter (MN1 and MP1) on VDD restores the edge and drives X. With A at
VDDH, MN0 is on and MP0 has a gate 2.1 V above its source, so ``ab`` is low and X is at VDD. With
A low, MP0 pulls ``ab`` to VDD and X is at VSS. Neither state has a conducting path from VDD to
VSS, so the cell draws only leakage.

MP0 is the slow device, because its gate drive is VDD alone (1.08 V at the slow and skew
corners) and its threshold is that of a thick-oxide device. It sets the falling edge of X.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - A
     - input
     - VDDH
     - data in
   * - X
     - output
     - VDD
     - data out, X = A
   * - VDD
     - supply
     -
     - output domain supply
   * - VSS
     - ground
     -
     - common ground

A may be driven up to VDDH while VDD is at its own level, because it reaches only hv gates.

Devices
-------

The schematic is ``cells/lsdn_x1.cdl``.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source, bulk
     - W (um)
     - L (um)
     - fingers
   * - MN0
     - sg13_hv_nmos
     - ab, A, VSS, VSS
     - 0.30
     - 0.45
     - 1
   * - MP0
     - sg13_hv_pmos
     - ab, A, VDD, VDD
     - 0.70
     - 0.40
     - 1
   * - MN1
     - sg13_lv_nmos
     - X, ab, VSS, VSS
     - 0.30
     - 0.13
     - 1
   * - MP1
     - sg13_lv_pmos
     - X, ab, VDD, VDD
     - 0.30
     - 0.13
     - 1

The layout has an LV column with MN1 below the VDD band and MP1 in its lower row, and an HV-in
column to its right. MP0 sits in the VDD band under ThickGateOx, and MN0 sits in the band-free
part of the column. The HV-in column and its slot limits (hv PMOS fingers of at most 0.83 um and
hv NMOS fingers of at most 2.15 um at the deck's values) are described in ``doc/template.rst``.
The cell's width is set by the column's well clearances, not by the device widths, so a wider
MP0 costs no area.

Sizing
------

The limits at 50 fF are a delay of 0.75 ns at typ and 1.50 ns at slow on both edges after
extraction, switching both ways at all five corner runs below, and a static VDD current of at
most 1 nA in both input states at typ. The sizing testbench ``benches/lsdn_x1_sizing.sp`` was
swept over scratch copies of the schematic with widths on a 0.05 um grid. The sweep itself is not
kept.

The generator draws no diffusion narrower than one contact with its enclosures (0.30 um), so
every device started at 0.30 um, the smallest drawable width. With all four devices at 0.30 um
the schematic kept 10 % of each delay limit unused (0.548 and 0.659 ns at typ, 0.884 and
1.149 ns at slow). The extracted netlist of that layout missed the limits on the falling edge
(0.924 ns at typ and 1.676 ns at slow, same testbench), because about 1.4 fF of wiring on ``ab``
outweighs the lv gates that it drives. MP0 was then widened. Widths were tried by changing MP0 in that
extracted netlist, where 0.60 um left exactly 10 % at typ (0.675 ns on the falling edge) and
0.70 um left more. The layout was rebuilt with 0.70 um and extracted again, which gave the second
table of the next section. The lv inverter stays at the minimum, because the 50 fF load is driven within the limit
and a wider lv gate only loads ``ab`` further.

Figures
-------

These are schematic figures with no parasitics. They were printed by the testbench
``benches/lsdn_x1_sizing.sp`` on 2026-12-20 (ngspice 45), one run per corner. Delay is measured
from 50 % of A's swing (VDDH / 2) to 50 % of X's swing (VDD / 2) with 100 ps input ramps (0 to
100 %), a 50 fF load and a maximum time step of 10 ps. The static currents are DC operating
points.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - VDDH (V)
     - temp (°C)
     - rise delay (ns)
     - fall delay (ns)
     - VDD current, A low (A)
     - VDD current, A high (A)
   * - typ_1p2V_3p3V_25C
     - tt
     - 1.20
     - 3.30
     - 25
     - 0.554
     - 0.520
     - 1.86e-11
     - 8.67e-12
   * - slow_1p08V_3p0V_125C
     - ss
     - 1.08
     - 3.00
     - 125
     - 0.891
     - 0.862
     - 1.01e-10
     - 3.76e-11
   * - fast_1p32V_3p6V_m40C
     - ff
     - 1.32
     - 3.60
     - -40
     - 0.345
     - 0.336
     - 3.26e-11
     - 1.25e-11
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.08
     - 3.60
     - -40
     - 0.573
     - 0.691
     - 2.74e-12
     - 2.84e-12
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.08
     - 3.60
     - -40
     - 0.744
     - 0.694
     - 3.15e-12
     - 1.40e-12

On the same day the testbench was run with ``build/extracted/lsdn_x1.spice`` (written by
``signoff extract`` from the 13-site layout) in place of the CDL copy, which gave the delays
below. These are the figures held against the limits.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - rise delay (ns)
     - fall delay (ns)
   * - typ_1p2V_3p3V_25C
     - tt
     - 0.574
     - 0.632
   * - slow_1p08V_3p0V_125C
     - ss
     - 0.920
     - 1.070
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.360
     - 0.394
   * - skew_1p08V_3p6V_m40C
     - sf
     - 0.592
     - 0.838
   * - skew_1p08V_3p6V_m40C
     - fs
     - 0.764
     - 0.906

Running the testbench
---------------------

The testbench prints ``name = value`` lines for one corner: ``ivdd_a_low`` and ``ivdd_a_high``
in A, and ``delay_rise`` and ``delay_fall`` in ns. The ``tplh`` and ``tphl`` lines hold the same
delays in seconds, and ``x_high`` and ``x_low`` give X in V 0.1 ns before the end of each half
period, which shows that the cell switched both ways. A source on node ``vddh`` sets A's swing and
the 50 % level of A, and is connected to nothing else. The corner is set by the process section
of the two ``.lib`` lines, by ``vdd`` and ``vddh`` on the ``.param`` line, and by ``.temp``. The
deck in ``benches/`` is set for typ.

The testbench includes ``lsdn_x1.spice``, a copy of the CDL with its M lines written as X lines
by ``stilt.char.corners.spice_from_cdl``. Each corner was run from the repository root as
follows, here for slow, with ``run`` set to an empty scratch folder.

.. code-block:: sh

   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   python3 -c 'import sys, stilt.char.corners as c; sys.stdout.write(c.spice_from_cdl(sys.stdin.read()))' \
       < cells/lsdn_x1.cdl > $run/lsdn_x1.spice
   sed -e 's/mos_tt/mos_ss/' -e 's/vdd=1.2 vddh=3.3 /vdd=1.08 vddh=3.00 /' -e 's/^\.temp 25$/.temp 125/' \
       benches/lsdn_x1_sizing.sp > $run/lsdn_x1_sizing.sp
   cd $run && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b lsdn_x1_sizing.sp

The other corners use the same commands with the values of the figures table (``mos_ff`` with
``vdd=1.32 vddh=3.60`` and ``.temp -40`` for fast, ``mos_sf`` or ``mos_fs`` with
``vdd=1.08 vddh=3.60`` and ``.temp -40`` for the skew corners). The typ run uses the deck
unchanged. For the extracted figures, ``lsdn_x1.spice`` was made the same way from
``build/extracted/lsdn_x1.spice``.

Corner test
-----------

The gating corner test ``python3 -m stilt.char.corners`` holds every output edge to reaching 90 %
(rising) or 10 % (falling) of the VDD swing within 3.0 ns of A's 50 % crossing, and to staying
there to the end of its half period. A swings to VDDH of the corner. It runs at 50 fF with 100 ps
input ramps. On the schematic it was run on 2026-12-20 as

.. code-block:: sh

   python3 -m stilt.char.corners cells/lsdn_x1.cdl --cell lsdn_x1 --run-dir $run

and printed the times below.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.753
     - 0.561
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.219
     - 1.130
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.573
     - 1.052
     - pass

``make corners`` runs the same test on ``build/extracted/lsdn_x1.spice``, the netlist that
``signoff extract`` writes from the 13-site layout. Its run on 2026-12-20 printed:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.772
     - 0.621
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.243
     - 1.282
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.600
     - 1.269
     - pass
