lsup_xc_x1
==========

lsup_xc_x1 is a plain cross-coupled level-up shifter with X = A. Input A is in the VDD domain
(1.2 V) and output X swings between VSS and VDDH (3.3 V). It is the reference against which the
bootstrapped shifters are compared. It is 20 sites wide (9.60 by 7.56 um, 72.58 um2), one site
under its area target of 21 sites.

An lv inverter on VDD makes the complement ``ab`` of A. A and ``ab`` drive the gates of the hv
NMOS pair MN1 and MN2, which pull one side of the latch (``qb`` or ``q``) to VSS. The hv PMOS pair
MP1 and MP2 is cross-coupled on VDDH, so the other side rises to VDDH once its PMOS is turned on.
The output inverter MN3 and MP3 drives X from ``qb``. With A high, ``qb`` is low and X is at VDDH.
With A low, ``qb`` is at VDDH and X is at VSS. In either state no path from VDDH to VSS conducts,
so the cell draws only leakage.

The latch PMOS are made weak because an NMOS gated at VDD must overpower a PMOS that is fully on
with VDDH across it. The hardest case is the skew corner with slow NMOS and fast PMOS (sf), where
the NMOS gate is at 1.08 V and the PMOS sits on 3.6 V.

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
     - VDD
     - data in
   * - X
     - output
     - VDDH
     - data out, X = A
   * - VDD
     - supply
     -
     - input domain supply
   * - VDDH
     - supply
     -
     - output domain supply
   * - VSS
     - ground
     -
     - common ground

Devices
-------

The schematic is ``cells/lsup_xc_x1.cdl``. Widths are totals over the fingers.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source, bulk
     - W (um)
     - L (um)
     - fingers
   * - MN0
     - sg13_lv_nmos
     - ab, A, VSS, VSS
     - 0.30
     - 0.13
     - 1
   * - MP0
     - sg13_lv_pmos
     - ab, A, VDD, VDD
     - 0.45
     - 0.13
     - 1
   * - MN1
     - sg13_hv_nmos
     - qb, A, VSS, VSS
     - 1.90
     - 0.45
     - 1
   * - MN2
     - sg13_hv_nmos
     - q, ab, VSS, VSS
     - 1.90
     - 0.45
     - 1
   * - MP1
     - sg13_hv_pmos
     - qb, q, VDDH, VDDH
     - 0.30
     - 0.45
     - 1
   * - MP2
     - sg13_hv_pmos
     - q, qb, VDDH, VDDH
     - 0.30
     - 0.45
     - 1
   * - MN3
     - sg13_hv_nmos
     - X, qb, VSS, VSS
     - 0.80
     - 0.45
     - 1
   * - MP3
     - sg13_hv_pmos
     - X, qb, VDDH, VDDH
     - 0.95
     - 0.40
     - 1

The cell's layout puts the three hv PMOS in one diffusion row of the VDDH well island and the
three hv NMOS below it. The sweep was held to at most four fingers in each row, hv PMOS fingers of
at most 1.8 um and hv NMOS fingers of at most 2.4 um, lv devices of one finger, and sizes on the
5 nm grid. The template's own limits on finger widths are derived in ``doc/template.rst``.

Sizing
------

The sizes were chosen by sweeping the sizing testbench below over scratch copies of the
schematic at the four corners of the next section. The sweep itself is not kept. The limits at
50 fF are a delay of 0.75 ns at typ and 1.50 ns at slow on both edges, switching both ways at all
four corners, and a static VDDH current of at most 1 nA in both input states at typ. Among the
sizes on the sweep's grid that met every limit, the one with the smallest total device width was
taken that still leaves 10 % of each delay limit unused (0.675 ns at typ and 1.35 ns at slow),
because extraction will add wiring capacitance that this testbench does not see.

The latch PMOS are at the smallest width the hv models cover (0.30 um). Their length is 0.45 um
rather than the 0.40 um minimum, because the stronger 0.40 um devices slowed the rising edge at the
slow corner past the 10 % allowance. MN1 and MN2 are set by that same contention at slow and skew.
The output stage and the input inverter are the smallest that kept both edges inside the
allowance at typ. A narrower input inverter than 0.30 um and 0.45 um slowed the falling edge at typ
past it.

Figures
-------

These are schematic figures with no parasitics. They were printed by the testbench
``benches/lsup_xc_x1_sizing.sp`` on 2026-12-19 (ngspice 45), one run per corner. Delay is measured
from 50 % of A's swing to 50 % of X's swing with 100 ps input ramps (0 to 100 %), a 50 fF load and
a maximum time step of 10 ps. The static currents are DC operating points.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - VDDH (V)
     - temp (°C)
     - rise delay (ns)
     - fall delay (ns)
     - VDDH current, A low (A)
     - VDDH current, A high (A)
   * - typ_1p2V_3p3V_25C
     - tt
     - 1.20
     - 3.30
     - 25
     - 0.657
     - 0.671
     - 6.05e-13
     - 4.41e-13
   * - slow_1p08V_3p0V_125C
     - ss
     - 1.08
     - 3.00
     - 125
     - 1.330
     - 1.276
     - 4.62e-11
     - 3.25e-11
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.08
     - 3.60
     - -40
     - 1.212
     - 1.241
     - 4.43e-13
     - 1.17e-13
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.08
     - 3.60
     - -40
     - 0.686
     - 0.674
     - 2.09e-14
     - 1.80e-14

For comparison, the kit's sg13g2_LevelUp schematic measures 0.64 ns (rise) and 0.74 ns (fall) at
typ and 50 fF with 20 ps input edges (STILT architecture, section Targets).

Running the testbench
---------------------

The testbench prints ``name = value`` lines for one corner: ``ivddh_a_low`` and ``ivddh_a_high``
in A, and ``delay_rise`` and ``delay_fall`` in ns. The ``tplh`` and ``tphl`` lines printed by its
``meas`` commands hold the same delays in seconds, and ``x_high`` and ``x_low`` give X in V
0.1 ns before the end of each half period, which shows that the cell switched both ways. The corner is set by the process section of the
two ``.lib`` lines, by ``vdd`` and ``vddh`` on the ``.param`` line, and by ``.temp``. The deck in
``benches/`` is set for typ.

Because the kit's MOS models are subcircuits, the testbench includes ``lsup_xc_x1.spice``, a copy
of the CDL with its M lines written as X lines by ``stilt.char.corners.spice_from_cdl``. Each
corner was run from the repository root as follows, here for slow.

.. code-block:: sh

   run=build/lsup_xc_x1_sizing/slow
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   python3 -c 'import sys, stilt.char.corners as c; sys.stdout.write(c.spice_from_cdl(sys.stdin.read()))' \
       < cells/lsup_xc_x1.cdl > $run/lsup_xc_x1.spice
   sed -e 's/mos_tt/mos_ss/' -e 's/vdd=1.2 vddh=3.3 /vdd=1.08 vddh=3.00 /' -e 's/^\.temp 25$/.temp 125/' \
       benches/lsup_xc_x1_sizing.sp > $run/lsup_xc_x1_sizing.sp
   cd $run && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b lsup_xc_x1_sizing.sp

The other corners use the same commands with the values of the figures table (``mos_sf`` or
``mos_fs``, ``vdd=1.08 vddh=3.60`` and ``.temp -40`` for the skew corners). The typ run uses the
deck unchanged.

Corner test
-----------

The gating corner test ``python3 -m stilt.char.corners`` holds every output edge to reaching 90 %
(rising) or 10 % (falling) of the VDDH swing within 3.0 ns of A's 50 % crossing, and to staying
there to the end of its half period. It runs at 50 fF with 100 ps input ramps and is meant for
the extracted netlist. On the schematic it was run on 2026-12-19 as

.. code-block:: sh

   python3 -m stilt.char.corners cells/lsup_xc_x1.cdl --cell lsup_xc_x1 --run-dir build/lsup_xc_x1_corners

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
     - 0.729
     - 0.610
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.569
     - 1.441
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.142
     - 0.856
     - pass

``make corners`` runs the same test on ``build/extracted/lsup_xc_x1.spice``, the netlist that
``signoff extract`` writes from the 20-site layout. Its run on 2026-12-19 printed:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.748
     - 0.645
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.695
     - 1.554
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.201
     - 0.924
     - pass
