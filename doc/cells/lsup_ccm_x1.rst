lsup_ccm_x1
===========

lsup_ccm_x1 is the bootstrapped level-up shifter ccm-ls, re-sized for SG13G2, with X = A. Input A
is in the VDD domain (1.2 V) and output X swings between VSS and VDDH (3.3 V). The schematic in
``cells/lsup_ccm_x1.cdl`` is the two-diode circuit that the plan starts from. X falls past 50 %
of its swing only at the fast and fs corners, so it is not yet a working cell. The one-diode variant in
``benches/lsup_ccm_x1_one_diode.cdl`` switches at every corner but draws up to 9.4 uA from VDDH
with A high. Neither variant meets the delay, energy or toggle-rate targets. The figures and the
reasons are given below.

Circuit
-------

Every device is an hv device, because every internal node can reach 2.3 V or more at some corner.
VDD is a port and a rail of the cell, but no device connects to it.

A diode stack from VDDH (MN7 on top, diode-connected, and MN8 below it) makes a lowered supply
``n6``. Three inverters run from ``n6``. MP1 and MN1 invert A to ``n1``, MP2 and MN2 invert ``n1``
to ``n2``, and MP3 and MN3 invert ``n2`` to ``n3``. Pass device MN6 (gate on VDDH) copies ``n3`` to
``n4``, the gate of the output pull-down MN4. MNC is an NMOS capacitor from ``n4`` to ``n5``, the
gate of the output pull-up MP4. MN5 (gate ``n2``) pulls ``n5`` low, and MP5 (gate X) pulls it up
to VDDH once X has fallen.

With A low, ``n1`` and ``n3`` are at ``n6``, ``n2`` is low, ``n4`` follows ``n3`` and holds MN4
on, X is low, MP5 holds ``n5`` at VDDH, and MP4 and MN5 are off. With A high, ``n1``, ``n3`` and
``n4`` are low, ``n2`` is at ``n6``, MN5 holds ``n5`` low, MP4 holds X at VDDH, and MP5 and MN4 are
off. Neither state has a conducting path from VDDH to VSS, apart from MP1, whose gate is at VDD
and whose source is at ``n6``. That is the static-current question of the plan. With two diodes
``n6`` sits about 2 V below VDDH, so MP1 is off. With one diode MP1 keeps about 1 V of gate drive
and conducts.

When A falls, ``n3`` and ``n4`` rise and MN4 starts to pull X down against MP4. The rise of
``n4`` also lifts ``n5`` through MNC, which weakens MP4. Once X has fallen below VDDH by a PMOS
threshold, MP5 pulls ``n5`` to VDDH, and that edge couples back through MNC into ``n4``, where
MN6 returns the charge to ``n3``. When A rises, ``n2`` rises, MN5
pulls ``n5`` down against MP5, and the fall of ``n5`` pushes ``n4`` down through MNC, which turns
MN4 off ahead of MP4 turning on.

Reconstruction from the paper
-----------------------------

The paper ("High Performance CMOS Level up Conversion for Systems with Low-Voltage Power Supply",
J.-C. García, J. A. Montiel-Nelson and S. Nooshabadi) is available as text without its figures.
The connection of every device was therefore reconstructed from the text and is not taken from
its schematic. The sentences it rests on are these.

- Section II: "we propose a 6-stage circuit ... The first inverter has a diode-connected
  transistor (MN7) for reducing the voltage at node 6 to Vddh-0.3V, and for minimizing the static
  power consumption when node in is in high logic level, where MN1 is on."
- Section II: "The principal stage is the fourth, which consists of MN6 and MNC. If node in is
  low, node 3 is high, and MNC is charged through MN6, MN4 is also turned on and the output, node
  out, is set to low."
- Section II: "In addition, in that case, node 2 is low, MP3, and MP5 conduct, whereas MN5 and
  MP4 are turned off. If a high logic level is applied at node in, node 1 and 3 are low, MN5
  conducts, and MP4 quickly turns on, so that output is pulled up."
- Tables I and III list MP1 to MP5, MN1 to MN7 and MNC, and no other device.

The reconstruction reads them as follows. MP1 and MN1 form the first inverter, with MP1's source
on node 6 below the diode MN7. Nodes 1, 2 and 3 are the outputs of three inverters in a chain
(MP1/MN1, MP2/MN2, MP3/MN3), which gives node 1 and node 3 the same sense and node 2 the
opposite, as the text states. MN6 and MNC make up the fourth stage, node 3 charges MNC through
MN6, and the charged node turns MN4 on. MN5 pulls down the gate of the pull-up MP4, and MP5 pulls
it up, which gives the six stages.

Four connections had to be chosen, because the text does not fix them.

- MP2 and MP3 run from ``n6`` like MP1. With a source on VDDH, MP2 would see ``n1`` at only ``n6``
  with A low and conduct about as much as MP1 does with one diode, so the static target could not
  be met. This choice is the main departure from a literal reading, in which only the first
  inverter is named as lowered.
- MN6 is a pass device with its gate on VDDH, and MNC connects ``n4`` to ``n5``. A gate on ``n6``
  was also simulated in the two-diode sweep. It passed a lower level to MN4, and X rose 0.55 ns
  later at typ (X did not fall with either gate).
- MN5's gate is ``n2``. The text allows A as well. In one sizing run of the one-diode variant A
  made the rising edge 0.14 ns faster at typ and 0.26 ns faster at slow, but 0.17 ns slower at
  sf, and left the fall alone, so the stage order of the text was kept.
- MP5's gate is X, not ``n2`` as a literal reading of "node 2 is low, MP3, and MP5 conduct" would
  suggest. With ``n2`` only at ``n6`` when A is high, an MP5 gated by ``n2`` would conduct
  against MN5 in that state. X is low whenever ``n2`` is low, so MP5 still conducts in the state
  the text describes.

The second diode MN8 is the plan's addition, placed below MN7 so that MN7 stays the upper,
diode-connected device.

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
     - input domain supply, no device connected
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

Widths are totals over the fingers. Every hv PMOS has its bulk on VDDH and every NMOS on VSS, as
the template draws them. The one-diode variant is the same list without MN8, with MN7's source on
``n6``.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source, bulk
     - W (um)
     - L (um)
     - fingers
   * - MN7
     - sg13_hv_nmos
     - n7, VDDH, VDDH, VSS
     - 3.00
     - 0.45
     - 2
   * - MN8
     - sg13_hv_nmos
     - n6, n7, n7, VSS
     - 3.00
     - 0.45
     - 2
   * - MP1
     - sg13_hv_pmos
     - n1, A, n6, VDDH
     - 1.00
     - 0.40
     - 1
   * - MN1
     - sg13_hv_nmos
     - n1, A, VSS, VSS
     - 0.60
     - 0.45
     - 1
   * - MP2
     - sg13_hv_pmos
     - n2, n1, n6, VDDH
     - 1.20
     - 0.40
     - 1
   * - MN2
     - sg13_hv_nmos
     - n2, n1, VSS, VSS
     - 0.30
     - 0.45
     - 1
   * - MP3
     - sg13_hv_pmos
     - n3, n2, n6, VDDH
     - 0.60
     - 0.40
     - 1
   * - MN3
     - sg13_hv_nmos
     - n3, n2, VSS, VSS
     - 0.30
     - 0.45
     - 1
   * - MN6
     - sg13_hv_nmos
     - n4, VDDH, n3, VSS
     - 0.60
     - 0.45
     - 1
   * - MNC
     - sg13_hv_nmos
     - n5, n4, n5, VSS
     - 0.50
     - 0.45
     - 1
   * - MN4
     - sg13_hv_nmos
     - X, n4, VSS, VSS
     - 3.00
     - 0.45
     - 2
   * - MN5
     - sg13_hv_nmos
     - n5, n2, VSS, VSS
     - 1.20
     - 0.45
     - 1
   * - MP5
     - sg13_hv_pmos
     - n5, X, VDDH, VDDH
     - 0.30
     - 1.00
     - 1
   * - MP4
     - sg13_hv_pmos
     - X, n5, VDDH, VDDH
     - 1.20
     - 0.40
     - 1

The NMOS row holds 12 fingers (10 in the one-diode variant), each at most 1.5 um wide, and the
PMOS row 5 fingers of at most 1.2 um.

Sizing
------

The sizes come from random sweeps of scratch copies of the circuit at typ, 60 to 90 points a
sweep, over the ranges of the template (hv NMOS fingers up to 2.4 um, hv PMOS fingers up to
1.8 um). The sweeps are not kept.

No size in the sweeps makes the two-diode circuit switch X low at typ within 5 ns. With the
bulk of every hv PMOS on VDDH, MP1, MP2 and MP3 run with their sources 1.7 to 2 V below their
bulk. Under that body bias a 1 um hv PMOS with its gate at 0 V and its source at 1.4 V gives
about 2 uA (29 uA with its bulk on its source), against 40 uA with its source at 2.0 V (DC
operating points of one device at tt and 27 °C). The two diodes drop about 1 V each at the current the three
inverters draw while switching, so ``n6`` falls from its static level of 2.0 to 2.3 V to 1.4 V
at typ and 1.25 V at slow once the cell has switched, and the chain from MP1 to MP3 no longer
raises ``n3`` within the half period. Diodes of 6 um instead of 3 um raised ``n6`` by about
0.05 V, and no point of the sweep with diodes up to 12 um each switched. One sweep point with the
bulks of MP1 to MP3 on ``n6``, which the template cannot draw, switched at typ (fall delay
3.39 ns) but still not at slow.

The one-diode variant switches at every corner, and its sizes were taken as the best of its
sweep for the larger of the two delays at typ (1.05 ns in the sweep), among the points whose
PMOS each fit in one finger. The best point of that sweep was 0.96 ns
with a larger MP3, MP4, MNC and MN7 and 1.83 pJ, so no size in the sweep reaches the 0.75 ns
limit or the 0.675 ns allowance that the extraction needs. The two-diode circuit keeps the same
sizes with MN8 equal to MN7.

Figures
-------

These are schematic figures with no parasitics. They were printed by the testbench
``benches/lsup_ccm_x1_sizing.sp`` on 2026-12-20 (ngspice-45), one run per corner and variant.
Delay is measured from 50 % of A's swing to 50 % of X's swing with 100 ps input ramps, a 50 fF
load and a maximum time step of 10 ps. Energy is the charge drawn from VDDH from 0.5 ns to
10.5 ns (one rising and one falling edge of A) times VDDH. The static currents are DC operating
points. VDD supplies no device, so its static current and energy print as zero at every corner
and are left out of the tables. A dash marks an edge that did not reach 50 % of the swing
within its 5 ns half period.

Two-diode circuit (``cells/lsup_ccm_x1.cdl``):

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
     - VDDH current, A low (A)
     - VDDH current, A high (A)
     - X at the end of the A-low half (V)
   * - typ_1p2V_3p3V_25C
     - tt
     - 1.797
     - \-
     - 1.067
     - 5.64e-13
     - 7.91e-11
     - 3.28
   * - slow_1p08V_3p0V_125C
     - ss
     - 4.338
     - \-
     - 0.867
     - 5.16e-11
     - 2.94e-10
     - 3.00
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.881
     - 2.581
     - 2.757
     - 2.40e-12
     - 2.08e-10
     - 0.00
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.472
     - \-
     - 1.668
     - 4.49e-13
     - 1.04e-10
     - 2.91
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.370
     - 4.526
     - 2.443
     - 2.63e-14
     - 2.85e-10
     - 0.80

The energy of a corner where X did not fall is not an energy per cycle and is listed only as
printed. At slow, X also reached only 2.50 V by the end of the A-high half.

Both variants at typ and slow, from the same runs:

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - VDDH current, A low (A)
     - VDDH current, A high (A)
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
     - ``n6`` while switching (V)
   * - two diodes
     - typ
     - 5.64e-13
     - 7.91e-11
     - 1.797
     - \-
     - 1.067
     - 1.44 to 1.56
   * - one diode
     - typ
     - 6.19e-13
     - 1.81e-06
     - 1.034
     - 0.966
     - 1.524
     - 2.31 to 2.38
   * - two diodes
     - slow
     - 5.16e-11
     - 2.94e-10
     - 4.338
     - \-
     - 0.867
     - 1.26
   * - one diode
     - slow
     - 5.19e-11
     - 5.36e-07
     - 1.869
     - 1.829
     - 1.287
     - 2.07 to 2.08

The ``n6`` column gives its level 0.1 ns before the end of each half period. The one-diode
variant at the other corners:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
     - VDDH current, A low (A)
     - VDDH current, A high (A)
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.658
     - 0.574
     - 1.889
     - 2.94e-12
     - 7.68e-06
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.185
     - 0.715
     - 1.944
     - 5.28e-13
     - 9.35e-06
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.020
     - 0.661
     - 1.777
     - 2.83e-14
     - 9.30e-06

The testbench also drives A at 400 MHz for 20 cycles and prints the worst high and low level of
X over the half periods, as fractions of VDDH. The two-diode circuit fails at every corner. The
one-diode variant reaches 0.76 and 0.09 at typ and 0.04 and 0.61 at slow, so it fails there as
well, and passes only at fast (0.99 and 0.00).

Targets
-------

.. list-table::
   :header-rows: 1

   * - target
     - limit
     - two diodes
     - one diode
   * - delay at typ, both edges
     - 0.75 ns
     - fall fails
     - 1.034 ns, not met
   * - delay at slow, both edges
     - 1.50 ns
     - fall fails
     - 1.869 ns, not met
   * - energy per cycle at typ
     - 1.13 pJ
     - no full cycle
     - 1.524 pJ, not met
   * - static VDDH current, both states
     - 1 nA
     - 0.29 nA at slow, met
     - 9.35 uA at sf, not met
   * - toggle rate at 50 fF
     - 400 MHz
     - not met
     - not met at typ and slow
   * - switches both ways at every corner
     -
     - not at typ, slow and sf
     - met

The delays miss for the same reason as the two-diode fall. Every path from A to X passes through
at least one PMOS whose source is on ``n6`` and whose bulk is on VDDH, and the falling path
passes through two (MP1 and MP3), each under about 0.9 V of body bias even with one diode. The
energy misses because MN4 pulls X down against MP4 until X has fallen far enough for MP5 to
turn MP4 off. No swept size met these three limits, so they remain open for both variants.

Stress
------

The ratings are 3.6 V across any two terminals of an hv device, which is every device here. The
figures were taken from the waveforms of the same runs (the testbench's first transient,
written out in a scratch copy), at every time step. A half period counts as settled from the last
moment any internal node or X was more than 5 % of VDDH away from its level at the end of that
half period. Internal node ``n7`` of the two-diode stack was not written out. It lies between
``n6`` and VDDH, so neither MN7 nor MN8 can see more than VDDH.

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - highest settled voltage (V)
     - peak excursion (V)
     - time above 3.6 V per period (ns)
   * - two diodes
     - typ
     - 3.37 (MP5, X not switched)
     - none
     - 0
   * - two diodes
     - slow
     - 3.00 (MP5)
     - none
     - 0
   * - two diodes
     - fast
     - 3.60 (MNC)
     - 3.81 (MP1)
     - 0.30 (MP1), 4.15 (MP5 at up to 3.75 V)
   * - two diodes
     - sf
     - 3.70 (MP5, X not switched)
     - 3.81 (MP1)
     - 0.49 (MP1), 5.26 (MP5)
   * - two diodes
     - fs
     - 3.60 (MP1)
     - 3.80 (MP1)
     - 0.43 (MP1), 4.69 (MP5)
   * - one diode
     - typ
     - 3.30 (MNC)
     - none
     - 0
   * - one diode
     - slow
     - 3.00 (MNC)
     - none
     - 0
   * - one diode
     - fast
     - 3.60 (MNC)
     - 3.77 (MP5)
     - 6.15 (MP5)
   * - one diode
     - sf
     - 3.60 (MNC)
     - 3.77 (MP5)
     - 5.81 (MP5)
   * - one diode
     - fs
     - 3.60 (MNC)
     - 3.78 (MP5)
     - 5.83 (MP5)

Where the circuit switches, the settled voltages stay at or below VDDH. The excursions come from
``n5``, which dips to -0.18 V when A falls (MN5's gate falls while ``n5`` floats until X has
fallen) and rises up to 62 mV above VDDH when MP5 pulls it up and MNC couples the rise of ``n4``
into it. Both decay slowly because ``n5`` is held only by the small MP5 or by MN5, so at the 3.6 V
corners MP5 spends more than half of each period slightly above 3.6 V, although ``n5`` stays
within the 5 % band of its final level. MP1 sees its 3.81 V between its bulk on VDDH and its drain
``n1``, which dips to -0.21 V just after A falls, for less than 0.5 ns. The bootstrap node ``n4``
never rises above its static level (2.77 V at typ in the one-diode variant), so it passes no
rail. In the typ, slow and fast runs of both variants, the largest rise of ``n4`` above ``n3``
(at most 0.80 V) came after A rose, while ``n4`` lagged ``n3`` through MN6, and never on the
falling edge, so the bootstrap adds little in this reconstruction.

Comparison with lsup_xc_x1
--------------------------

At typ, lsup_xc_x1's schematic measures 0.657 ns (rise) and 0.671 ns (fall) and draws 0.6 pA and
0.4 pA from VDDH. The two-diode ccm-ls matches it on static current only (0.56 pA and 79 pA) and
does not switch. The one-diode ccm-ls is about 0.3 to 0.4 ns slower at typ and 0.5 ns slower at
slow, and draws 1.8 uA with A high. ccm-ls needs no VDD-domain device, so it can be placed without an LV column, but
it has 14 hv devices against lsup_xc_x1's 6 hv and 2 lv devices. Its NMOS row alone holds 10 to 12
fingers. ccm-ls wins nowhere in these runs. Its advantage in the paper, a single supply for a
near-threshold input, does not apply when VDD is a full rail and the supplies differ by 2.1 to
2.5 V.

Running the testbench
---------------------

The testbench prints ``name = value`` lines for one corner: ``ivddh_a_low``, ``ivddh_a_high``,
``ivdd_a_low`` and ``ivdd_a_high`` in A, followed by each state's node voltages, ``delay_rise`` and
``delay_fall`` in ns, ``energy_vddh`` and ``energy_vdd`` in pJ per cycle, and for each of ``n1``
to ``n6`` and X its level 0.1 ns before the end of the A-high half (``a_high_*``) and of the
A-low half (``a_low_*``) with its maximum (``peak_*``) and minimum (``dip_*``). The last line gives
``toggle_high`` and ``toggle_low``, the worst levels of X at 400 MHz as fractions of VDDH. A delay
that cannot be measured is reported by ngspice as a failed ``meas`` and is missing from the
output. The corner is set by the process section of the two ``.lib`` lines, by ``vdd`` and
``vddh`` on the ``.param`` line, and by ``.temp``. The deck is set for typ.

The testbench includes ``lsup_ccm_x1.spice``, a copy of either variant's CDL with its M lines
written as X lines. Both files name their subcircuit ``lsup_ccm_x1``, so the same deck runs
either. Each corner was run from a scratch folder as follows, here for slow.

.. code-block:: sh

   run=/tmp/lsup_ccm_x1/slow
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   python3 -c 'import sys, stilt.char.corners as c; sys.stdout.write(c.spice_from_cdl(sys.stdin.read()))' \
       < cells/lsup_ccm_x1.cdl > $run/lsup_ccm_x1.spice
   sed -e 's/mos_tt/mos_ss/' -e 's/vdd=1.2 vddh=3.3 /vdd=1.08 vddh=3.00 /' -e 's/^\.temp 25$/.temp 125/' \
       benches/lsup_ccm_x1_sizing.sp > $run/lsup_ccm_x1_sizing.sp
   cd $run && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b lsup_ccm_x1_sizing.sp

The other corners use the values of the figures table (``mos_ff`` with ``vdd=1.32 vddh=3.60``,
``mos_sf`` or ``mos_fs`` with ``vdd=1.08 vddh=3.60``, and ``.temp -40``). The one-diode variant
uses ``benches/lsup_ccm_x1_one_diode.cdl`` in place of the cell's CDL.

Corner test
-----------

The gating corner test holds every output edge to reaching 90 % (rising) or 10 % (falling) of
the VDDH swing within 3.0 ns of A's 50 % crossing, and to staying there to the end of its half
period. On the two-diode schematic it was run on 2026-12-20 as

.. code-block:: sh

   python3 -m stilt.char.corners cells/lsup_ccm_x1.cdl --cell lsup_ccm_x1 --run-dir /tmp/ccm/corners

and failed, with 4 of 6 edges passing:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 1.151
     - 2.911
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.773
     - not reached
     - fail
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.750
     - 4.940
     - fail (fall later than 3.0 ns)

The same command on ``benches/lsup_ccm_x1_one_diode.cdl`` passed all 6 edges, the slowest being
the rising edge at sf (1.481 ns).
