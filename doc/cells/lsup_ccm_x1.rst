lsup_ccm_x1
===========

lsup_ccm_x1 is the bootstrapped level-up shifter ccm-ls, re-sized for SG13G2, with X = A. Input A
is in the VDD domain (1.2 V) and output X swings between VSS and VDDH (3.3 V). The cell uses one
diode (MN7) to lower the supply of its inverter chain. It switches both ways at every corner, but
it misses five targets of the library. With A high it draws 1.81 uA from VDDH at typ, 9.35 uA at
the skew corners, and more at ff with VDD at 1.08 V and VDDH at 3.6 V, against a limit of 1 nA. The
extracted cell's delay at 0.1 ns input slew and 50 fF is 1.422 ns (rise) and 1.438 ns (fall) at typ
and 2.624 ns and 2.784 ns at slow (Liberty views and characterisation, section Figures), against
0.75 ns and 1.50 ns. The schematic takes 1.524 pJ per cycle at typ, and the extracted cell takes
more, against 1.13 pJ. At 400 MHz it follows A only at the fast corner. A variant with a second
diode meets the static limit but does not switch X low at typ or slow, because nothing but the
diodes feeds ``n6``. The same variant with a reservoir capacitor on ``n6`` meets the static limit
(at most 0.29 nA) and switches at every corner, but its delay grows with the toggle rate and its
capacitor alone needs a longer row than the whole cell is allowed. The study below gives the
figures of all three variants.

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

Circuit
-------

Every device is an hv device, because every internal node can reach 2.3 V or more at some corner.
VDD is a port and a rail of the cell, but no device connects to it.

MN7, diode-connected from VDDH, makes a lowered supply ``n6``. Three inverters run from ``n6``.
MP1 and MN1 invert A to ``n1``, MP2 and MN2 invert ``n1`` to ``n2``, and MP3 and MN3 invert ``n2``
to ``n3``. Pass device MN6 (gate on VDDH) copies ``n3`` to ``n4``, the gate of the output
pull-down MN4. MNC is an NMOS capacitor from ``n4`` to ``n5``, the gate of the output pull-up MP4.
MN5 (gate ``n2``) pulls ``n5`` low, and MP5 (gate X) pulls it up to VDDH once X has fallen.

With A low, ``n1`` and ``n3`` are at ``n6``, ``n2`` is low, ``n4`` follows ``n3`` and holds MN4
on, X is low, MP5 holds ``n5`` at VDDH, and MP4 and MN5 are off. With A high, ``n1``, ``n3`` and
``n4`` are low, ``n2`` is at ``n6``, MN5 holds ``n5`` low, MP4 holds X at VDDH, and MP5 and MN4 are
off. The only conducting path from VDDH to VSS in either state is MP1 with A high. Its gate is at
VDD and its source at ``n6``, which one diode holds at 2.31 V at typ, so MP1 keeps 1.11 V of gate
drive and conducts the static current given below.

When A falls, ``n3`` and ``n4`` rise and MN4 starts to pull X down against MP4. The rise of
``n4`` also lifts ``n5`` through MNC, which weakens MP4. Once X has fallen below VDDH by a PMOS
threshold, MP5 pulls ``n5`` to VDDH, and that edge couples back through MNC into ``n4``, where
MN6 returns the charge to ``n3``. When A rises, ``n2`` rises, MN5 pulls ``n5`` down against MP5,
and the fall of ``n5`` pushes ``n4`` down through MNC, which turns MN4 off ahead of MP4 turning on.

Devices
-------

The devices are those of ``cells/lsup_ccm_x1.cdl``. Widths are totals over the fingers. Every hv
PMOS has its bulk on VDDH and every NMOS on VSS, as the template draws them.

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
     - n6, VDDH, VDDH, VSS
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

The NMOS row holds 10 fingers, each at most 1.5 um wide, and the PMOS row 5 fingers of at most
1.2 um.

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
it up, which gives the six stages. The cell has exactly the devices of the paper's tables.

Four connections had to be chosen, because the text does not fix them.

- MP2 and MP3 run from ``n6`` like MP1. In a literal reading only the first inverter is lowered
  and MP2 has its source on VDDH. Such an MP2 sees ``n1`` at only ``n6`` with A low and is off
  (250 nA) only for ``n6`` above 2.71 V at typ, while MP1 is off only below 2.19 V (threshold
  measurements in the study below), so no level of ``n6`` turns both off. This choice is the main
  departure from the text.
- MN6 is a pass device with its gate on VDDH, and MNC connects ``n4`` to ``n5``. A gate on ``n6``
  was also tried in the sizing sweeps of the two-diode variant. It passed a lower level to MN4, and
  X rose 0.55 ns later at typ (X did not fall with either gate).
- MN5's gate is ``n2``. The text allows A as well. In one sizing sweep point of the cell, A made
  the rising edge 0.14 ns faster at typ and 0.26 ns faster at slow, but 0.17 ns slower at sf, and
  left the fall alone, so the stage order of the text was kept.
- MP5's gate is X, not ``n2`` as a literal reading of "node 2 is low, MP3, and MP5 conduct" would
  suggest. With ``n2`` only at ``n6`` when A is high, an MP5 gated by ``n2`` would conduct
  against MN5 in that state. X is low whenever ``n2`` is low, so MP5 still conducts in the state
  the text describes.

The plan started from a second diode MN8 below MN7 (STILT architecture, section Circuits, and
Design review of the architecture, finding D3). That variant is kept for the study in
``benches/lsup_ccm_x1_two_diode.cdl``, with the same sizes and MN8 equal to MN7. The reservoir
variant of the study (``benches/lsup_ccm_x1_reservoir.cdl``) is that circuit with MCR added.

Figures
-------

These are schematic figures with no parasitics. They were printed by the testbench
``benches/lsup_ccm_x1_sizing.sp`` on ``cells/lsup_ccm_x1.cdl`` on 2026-12-20 (ngspice-45), one run
per corner. Delay is measured from 50 % of A's swing to 50 % of X's swing with 100 ps input ramps,
a 50 fF load and a maximum time step of 10 ps. Energy is the charge drawn from VDDH from 0.5 ns to
10.5 ns (one rising and one falling edge of A) times VDDH. The static currents are DC operating
points. VDD supplies no device, so its static current and energy print as zero at every corner and
are left out of the table.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
     - VDDH current, A low (A)
     - VDDH current, A high (A)
   * - typ_1p2V_3p3V_25C
     - tt
     - 1.034
     - 0.966
     - 1.524
     - 6.19e-13
     - 1.81e-06
   * - slow_1p08V_3p0V_125C
     - ss
     - 1.869
     - 1.829
     - 1.287
     - 5.19e-11
     - 5.36e-07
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

The same runs drive A at 400 MHz for 20 cycles and print the lowest high level and the highest low
level of X over the half periods, as fractions of VDDH. X must pass 90 % and 10 % in every half
period (STILT architecture, section Views and characterisation).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - lowest high level
     - highest low level
     - 400 MHz
   * - typ_1p2V_3p3V_25C
     - tt
     - 0.763
     - 0.086
     - fails
   * - slow_1p08V_3p0V_125C
     - ss
     - 0.039
     - 0.610
     - fails
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.992
     - 0.000
     - passes
   * - skew_1p08V_3p6V_m40C
     - sf
     - 0.611
     - 0.000
     - fails
   * - skew_1p08V_3p6V_m40C
     - fs
     - 0.789
     - 0.000
     - fails

Corner test
-----------

The gating corner test holds every output edge to reaching 90 % (rising) or 10 % (falling) of the
VDDH swing within 3.0 ns of A's 50 % crossing, and to staying there to the end of its half period.
It was run on 2026-12-20 as

.. code-block:: sh

   python3 -m stilt.char.corners cells/lsup_ccm_x1.cdl --cell lsup_ccm_x1 --run-dir build/lsup_ccm_x1_corners

and passed all 6 edges:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.926
     - 0.735
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.481
     - 0.921
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.399
     - 0.829
     - pass

Targets
-------

.. list-table::
   :header-rows: 1

   * - target
     - limit
     - lsup_ccm_x1
   * - delay at typ, both edges
     - 0.75 ns
     - 1.422 ns and 1.438 ns extracted, not met
   * - delay at slow, both edges
     - 1.50 ns
     - 2.624 ns and 2.784 ns extracted, not met
   * - energy per cycle at typ
     - 1.13 pJ
     - 1.524 pJ schematic, more extracted, not met
   * - static VDDH current, both states
     - 1 nA
     - 1.81 uA at typ and 9.35 uA at sf, more at ff with VDD at 1.08 V and VDDH at 3.6 V, not met
   * - toggle rate at 50 fF
     - 400 MHz
     - met at fast only
   * - switches both ways at every corner
     -
     - met

The static current is the subject of the study below. The delays miss because every path from A
to X passes through at least one PMOS whose source is on ``n6`` and whose bulk is on VDDH, and the
falling path passes through two (MP1 and MP3), each with its source about 1 V below its bulk. The
energy misses because MN4 pulls X down against MP4 until X has fallen far enough for MP5 to turn
MP4 off. No point of the sizing sweeps met the delay and energy limits.

Stress
------

The ratings are 3.6 V across any two terminals of an hv device, which is every device here. The
figures below were taken from the waveforms that the same runs write for one period
(``lsup_ccm_x1_period.txt``, one sample per time step), with the bulk counted as a terminal. The
project's stress check is not built yet, so they come from a scratch script and not from that
check. A half period counts as settled from the last moment any internal node or X was more than
5 % of VDDH away from its level at the end of that half period.

.. list-table::
   :header-rows: 1

   * - corner
     - highest settled voltage (V)
     - peak excursion (V)
     - time above 3.6 V per period (ns)
   * - typ
     - 3.30 (MNC)
     - 3.47 (MP5)
     - 0
   * - slow
     - 3.00 (MNC)
     - 3.16 (MP5)
     - 0
   * - fast
     - 3.60 (MNC)
     - 3.77 (MP5)
     - 6.15 (MP4 and MP5)
   * - sf
     - 3.60 (MNC)
     - 3.77 (MP5)
     - 5.81 (MP4 and MP5)
   * - fs
     - 3.60 (MNC)
     - 3.78 (MP5)
     - 5.83 (MP4 and MP5)

Settled voltages stay at or below VDDH. The excursions come from ``n5``, which dips to -0.18 V when
A falls (MN5's gate falls while ``n5`` floats until X has fallen) and rises up to 62 mV above VDDH
when MP5 pulls it up and MNC couples the rise of ``n4`` into it. Both decay slowly because ``n5``
is held only by the small MP5 or by MN5, so at the 3.6 V corners MP4 and MP5 spend more than half
of each period slightly above 3.6 V, although ``n5`` stays within the 5 % band of its final level.
At those corners seven more devices (MP2, MP3, MN4, MN5, MN6, MNC, and MP1 at fast) pass 3.6 V for
shorter times, by at most 0.10 V. The bootstrap node ``n4`` never rises above its static level
(2.77 V at typ), so it passes no rail, and its largest rise above ``n3`` comes after A rises,
while ``n4`` lags ``n3`` through MN6. The bootstrap adds little in this reconstruction.

Study of the variants
---------------------

Three variants were run with the same testbench on 2026-12-20 (ngspice-45), at typ and slow: the
cell as above, the two-diode variant (``benches/lsup_ccm_x1_two_diode.cdl``) and the reservoir
variant (``benches/lsup_ccm_x1_reservoir.cdl``). The reservoir variant is the two-diode variant
with one more device, MCR, an sg13_hv_nmos with its gate on ``n6`` and its drain, source and bulk
on VSS, 30 um wide in 13 fingers and 2 um long. Every other device keeps the cell's size, and MN8
equals MN7.

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - VDDH current, A low (A)
     - VDDH current, A high (A)
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
     - ``n6`` static, A low and high (V)
     - ``n6`` while switching (V)
     - lowest ``n6`` (V)
   * - one diode (cell)
     - typ
     - 6.19e-13
     - 1.81e-06
     - 1.034
     - 0.966
     - 1.524
     - 2.77, 2.31
     - 2.31 to 2.38
     - 2.08
   * - two diodes
     - typ
     - 5.64e-13
     - 7.91e-11
     - 1.797
     - \-
     - 1.067
     - 2.31, 1.97
     - 1.44 to 1.56
     - 1.41
   * - reservoir
     - typ
     - 5.64e-13
     - 7.94e-11
     - 0.798
     - 0.895
     - 1.276
     - 2.31, 1.97
     - 2.14 to 2.25
     - 2.14
   * - one diode (cell)
     - slow
     - 5.19e-11
     - 5.36e-07
     - 1.869
     - 1.829
     - 1.287
     - 2.51, 2.07
     - 2.07 to 2.08
     - 1.82
   * - two diodes
     - slow
     - 5.16e-11
     - 2.94e-10
     - 4.338
     - \-
     - 0.867
     - 2.36, 1.76
     - 1.26
     - 1.16
   * - reservoir
     - slow
     - 5.16e-11
     - 2.94e-10
     - 1.703
     - 1.181
     - 1.059
     - 2.36, 1.76
     - 2.12 to 2.23
     - 2.12

A dash marks an edge that did not reach 50 % of the swing within its 5 ns half period. The ``n6``
level while switching is taken 0.1 ns before the end of each half period, and the lowest level is
the minimum over the period. With two diodes X stays at 3.28 V (typ) and 3.00 V (slow) through the
A-low half, and at slow it reaches only 2.50 V by the end of the A-high half. The two-diode energy
is therefore not an energy per cycle and is listed only as printed. The two-diode variant fails
the 400 MHz check at both corners.

The testbench starts each variant at its A-low operating point, where ``n6`` is highest. For the
reservoir variant that is the most favourable state, and ``n6`` ends the period 0.17 V (typ) and
0.24 V (slow) below where it started. That charge came out of MCR and not from VDDH, so the
energy in the table leaves it out. Settled states and sustained toggling are given under
"Reservoir variant" below.

Threshold measurements
~~~~~~~~~~~~~~~~~~~~~~

The threshold magnitude of the hv PMOS was measured on 2026-12-20 (ngspice-45) with a DC sweep of
one sg13_hv_pmos (W = 1.0 um, L = 0.40 um, one finger, the size of MP1) in a scratch deck. The
bulk is on VDDH, the drain at 0 V, the source at a fixed voltage from 1.3 V to 2.6 V in steps of
0.1 V and at VDDH, and the gate is swept in 1 mV steps. The threshold is the source-gate voltage at
a drain current of 250 nA, that is 100 nA times W/L.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDH - VDD (V)
     - ``|VT|``, source on VDDH (V)
     - ``|VT|``, source at 2.0 V (V)
     - ``|VT|``, source at 2.4 V (V)
     - highest ``n6`` with MP1 off (V)
     - lowest ``n6`` with a literal MP2 off (V)
   * - typ
     - 2.10
     - 0.594
     - 1.054
     - 0.926
     - 2.19
     - 2.71
   * - slow
     - 1.92
     - 0.547
     - 0.949
     - 0.803
     - 2.02
     - 2.45
   * - fast
     - 2.28
     - 0.580
     - 1.095
     - 0.979
     - 2.32
     - 3.02
   * - sf
     - 2.52
     - 0.618
     - 1.140
     - 1.023
     - 2.17
     - 2.98
   * - fs
     - 2.52
     - 0.693
     - 1.231
     - 1.110
     - 2.24
     - 2.91

The highest ``n6`` with MP1 off (A high, gate at VDD) is where ``n6 - VDD`` meets MP1's threshold
at that source level, interpolated between the 0.1 V steps. The last column is ``VDDH - |VT|``
with the source on VDDH, and applies only to an MP2 of the literal reading, with its source on
VDDH and its gate on ``n1`` at the ``n6`` level (A low). The largest threshold in the sweep is
1.263 V (typ, source at 1.3 V). Taken at 1 nA of drain current, MP1 is off for ``n6`` up to
2.03 V at typ and 1.81 V at slow. At typ, the same sweep with L from 0.4 um to 10 um (100 nA times
W/L) raised the threshold from 1.054 V to 1.217 V with the source at 2.0 V and from 0.594 V to
0.695 V with the source on VDDH. The length sweep was run at typ only.

An earlier edition of this section added MP1's condition (off below the fifth column) to that of a
PMOS with its source on VDDH and its gate driven from ``n6`` (off above the last column), which
gave a bound of ``VDDH - VDD`` below the sum of the two thresholds. It concluded that no sizing of
a static ccm-ls circuit meets the 1 nA limit while switching. That conclusion is withdrawn. The
second condition applies to no device of the circuit as built,
because MP2 and MP3 run from ``n6``, MP4 is driven from ``n5``, which swings to VDDH, and MP5 from
X. Only MP1's condition remains, and with its bulk on VDDH its threshold rises from 0.594 V to
1.054 V (typ) as its source falls from VDDH to 2.0 V. Two diodes hold ``n6`` at 1.97 V (typ) and
1.76 V (slow) with A high, below the 1 nA levels above, and the two-diode variant draws 79 pA and
294 pA from VDDH in that state. A static ccm-ls circuit of this kind therefore can meet the limit,
and the two-diode variant fails on the charge it needs to switch, not on its static current.

Diode stacks
~~~~~~~~~~~~

A DC sweep of both stacks from VDDH into a source on ``n6`` (same date and simulator, MN7 and MN8
at their sizes in the CDL) gives the currents they can deliver.

.. list-table::
   :header-rows: 1

   * - corner
     - stack
     - ``n6`` at 1 nA (V)
     - ``n6`` at 1 uA (V)
     - current at ``n6`` = 2.0 V (A)
     - current at the lowest ``n6`` of the run (A)
   * - typ
     - one diode
     - 2.53
     - 2.33
     - 7.9e-05
     - 4.7e-05 (2.08 V)
   * - typ
     - two diodes
     - 1.84
     - 1.48
     - 4.0e-11
     - 2.6e-06 (1.41 V)
   * - slow
     - one diode
     - 2.29
     - 2.04
     - 2.3e-06
     - 2.1e-05 (1.82 V)
   * - slow
     - two diodes
     - 1.67
     - 1.20
     - 6.6e-12
     - 1.5e-06 (1.16 V)

One diode holds ``n6`` at 2.53 V with 1 nA flowing at typ, 0.5 V above what MP1 allows, and at
2.03 V it passes 66 uA. MP1 therefore settles where its own current equals the diode's, at 2.31 V
and 1.81 uA, which is the static current of the cell. Two diodes hold ``n6`` low enough, but they
deliver 40 pA at 2.0 V and reach 1 uA only at 1.48 V (typ).

Two diodes without storage
~~~~~~~~~~~~~~~~~~~~~~~~~~

``n6`` is fed only by the diodes. Its own capacitance is small, so the charge that the inverters
draw on each edge, to charge ``n1`` to ``n3`` and the gate of MN4 and through each stage while its
input passes mid-level, comes out of ``n6`` far faster than the stack can return it. In the
two-diode run at typ, ``n6`` falls from 2.31 V to 1.42 V within 1.2 ns of A rising. There the
stack delivers about 2 uA, against 79 pA at its static level of 1.97 V, and its current falls by a
decade for every 0.12 V that ``n6`` recovers. ``n6`` recovers only from 1.42 V to 1.56 V in the
remaining 3.7 ns of the A-high half and stays between 1.41 V and 1.46 V through the A-low half.
MP3, with its source at 1.44 V and 1.86 V below its bulk, has a threshold of about 1.22 V (the
sweep above), so its gate drive exceeds the threshold by only about 0.2 V. It charges ``n3`` and
``n4`` with the 1.7 uA that the stack delivers at that level, and ``n4`` reaches 0.68 V by the end
of the half period. That is too little for MN4 to pull X down against MP4, whose gate ``n5``
floats low. At slow ``n6`` sits at 1.26 V, ``n3`` does not rise at all, and MP3's threshold is
about 1.2 V. In the cell, one diode delivers 47 uA when ``n6`` dips to 2.08 V at typ, so ``n6`` is
back to 2.31 V to 2.38 V by the end of each half period.

Reservoir variant
~~~~~~~~~~~~~~~~~

MCR supplies the charge of each edge, so ``n6`` no longer depends on the diodes within an edge.
In the testbench period at typ it falls from 2.31 V to 2.14 V instead of to 1.41 V. The diodes
return the charge between edges at the currents above, so the level of ``n6`` at an edge, and the
delay with it, depend on how often A has toggled before. In the testbench runs MCR's gate sees at
most 2.57 V (peak of ``n6`` at fast), within the 3.6 V rating.

The testbench was run on the reservoir variant at all five corners on 2026-12-20 (ngspice-45).
Static currents are DC operating points, and the 400 MHz levels are fractions of VDDH.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDH current, A low (A)
     - VDDH current, A high (A)
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
     - lowest high level at 400 MHz
     - highest low level at 400 MHz
     - 400 MHz
   * - typ
     - 5.64e-13
     - 7.94e-11
     - 0.798
     - 0.895
     - 1.276
     - 0.914
     - 1.000
     - fails
   * - slow
     - 5.16e-11
     - 2.94e-10
     - 1.703
     - 1.181
     - 1.059
     - 0.077
     - 1.000
     - fails
   * - fast
     - 2.40e-12
     - 2.08e-10
     - 0.539
     - 0.596
     - 1.524
     - 0.995
     - 0.987
     - fails
   * - sf
     - 4.49e-13
     - 1.04e-10
     - 0.838
     - 0.841
     - 1.628
     - 0.953
     - 1.000
     - fails
   * - fs
     - 2.62e-14
     - 2.85e-10
     - 0.807
     - 0.736
     - 1.422
     - 0.924
     - 0.999
     - fails

The static VDDH current is at most 0.29 nA (slow, A high), within the 1 nA limit at every corner.
At 400 MHz X rises and then stays near VDDH at every corner. The corner test, run on 2026-12-20
(ngspice-45) as follows, passed all 6 edges.

.. code-block:: sh

   python3 -m stilt.char.corners benches/lsup_ccm_x1_reservoir.cdl --cell lsup_ccm_x1 \
       --run-dir /tmp/reservoir/corners


.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 0.807
     - 0.774
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.135
     - 1.088
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.185
     - 0.929
     - pass

The least favourable single edge is the fall after A has been high long enough for ``n6`` to
settle. A scratch copy of the testbench started from the A-high operating point, with A falling at
1 ns and rising at 6 ns and the same 10 ps step, gave these delays on 2026-12-20 (ngspice-45).

.. list-table::
   :header-rows: 1

   * - corner
     - ``n6`` as A falls (V)
     - fall delay (ns)
     - rise delay (ns)
     - lowest ``n6`` (V)
   * - typ
     - 1.97
     - 1.419
     - 0.910
     - 1.83
   * - slow
     - 1.76
     - 2.634
     - 1.580
     - 1.64
   * - fast
     - 2.16
     - 0.866
     - 0.589
     - 2.01
   * - sf
     - 1.99
     - 1.399
     - 0.885
     - 1.86
   * - fs
     - 2.08
     - 1.203
     - 0.870
     - 1.94

Under sustained toggling ``n6`` settles where the diodes return, on average, the charge drawn per
cycle. Scratch copies of the testbench drove A for 40 cycles at 10 MHz and at 1 MHz with a 20 ps
maximum step (2026-12-20, ngspice-45). The figures are those of the 40th cycle, and the 20th
cycle gave the same lowest ``n6`` and fall delay. The energy is the charge drawn from VDDH over
that cycle times VDDH, so it includes the recharge of MCR.

.. list-table::
   :header-rows: 1

   * - corner
     - rate
     - ``n6`` over the cycle (V)
     - rise delay (ns)
     - fall delay (ns)
     - energy per cycle (pJ)
   * - typ
     - 1 MHz
     - 1.61 to 1.69
     - 1.114
     - 3.061
     - 2.010
   * - typ
     - 10 MHz
     - 1.51 to 1.57
     - 1.461
     - 5.248
     - 2.543
   * - slow
     - 1 MHz
     - 1.41 to 1.48
     - 2.302
     - 8.358
     - 2.118
   * - slow
     - 10 MHz
     - 1.29 to 1.33
     - 5.573
     - 26.901
     - 4.044

X still switched both ways in every one of these runs, but every delay and energy here is worse
than the cell's testbench figures.
The reservoir also costs area. MCR's gate area is 60 um2, 69 % of the cell's 87.09 um2. The hv
NMOS row takes fingers of at most about 2.4 um, so MCR needs 13 fingers, and at roughly 0.8 um
plus L per finger it alone makes a row of about 36 um (some 76 sites), nearly three times the
27-site (12.96 um) target of the whole cell, before MN8 and the cell's own devices are added. A
longer L puts more gate into each finger, but 60 um2 in a 2.4 um row still needs 25 um. The
variant has not been drawn. MCR's 30 um was not optimised. With a 10 um MCR (5 fingers) the same
testbench gave fall delays of 1.169 ns (typ) and 1.571 ns (slow) in scratch runs on 2026-12-20
(ngspice-45), and the fall from the settled A-high state took 1.811 ns at sf.

The cell stays the one-diode circuit. Whether a reservoir variant should replace it is open: the
reservoir meets the static limit that the cell misses by three orders of magnitude, but it is
slower and takes more energy at every sustained rate run here, and its capacitor does not fit the
cell's target width.

Sizing
~~~~~~

The sizes come from random sweeps of scratch copies of the circuit at typ, 60 to 90 points a
sweep, over the ranges of the template (hv NMOS fingers up to 2.4 um, hv PMOS fingers up to
1.8 um). They were run for the first study on 2026-12-20, are not kept and were not re-run for
this datasheet, so their figures below are not from the testbench runs above.

No size in the sweeps made the two-diode variant switch X low at typ within 5 ns. Diodes of 6 um
instead of 3 um raised ``n6`` by about 0.05 V, and no point with diodes up to 12 um each switched,
which agrees with the stack currents above. One point with the bulks of MP1 to MP3 on ``n6``,
which the template cannot draw, switched at typ (fall delay 3.39 ns) but still not at slow.

The cell's sizes were taken as the best of its sweep for the larger of the two delays at typ
(1.05 ns in the sweep), among the points whose PMOS each fit in one finger. The best point of that
sweep was 0.96 ns with a larger MP3, MP4, MNC and MN7 and 1.83 pJ, so no size in the sweep reaches
the 0.75 ns limit or the 0.675 ns allowance that extraction needs. No size clearly better than the
cell's was found.

Comparison with lsup_xc_x1
--------------------------

lsup_xc_x1's testbench (``benches/lsup_xc_x1_sizing.sp`` on ``cells/lsup_xc_x1.cdl``, run on
2026-12-20 at typ and slow) measures 0.657 ns (rise) and 0.671 ns (fall) at typ, 1.330 ns and
1.276 ns at slow, and 0.61 pA (A low) and 0.44 pA (A high) from VDDH at typ. lsup_ccm_x1 is
0.38 ns and 0.30 ns slower at typ and 0.54 ns and 0.55 ns slower at slow, and draws 1.81 uA with
A high at typ. The two-diode variant matches lsup_xc_x1 on static current only (0.56 pA and 79 pA)
and does not switch. The reservoir variant draws the same static currents and switches, but its
fall after a settled A-high state takes 1.419 ns at typ and 2.634 ns at slow, and longer under
sustained toggling. ccm-ls needs no VDD-domain device, so it can be placed without an LV column,
but it has 13 hv devices against lsup_xc_x1's 6 hv and 2 lv devices, and its NMOS row alone holds
10 fingers. No ccm-ls variant is faster than lsup_xc_x1 in these runs, and none draws less static
current with A high. Its advantage in the paper, a single supply for a
near-threshold input, does not apply when VDD is a full rail and the supplies differ by 1.92 V to
2.52 V.

Layout
------

The cell is 24 sites wide (11.52 by 7.56 um, 87.09 um2), three sites under its area target of 27
sites. Its hint (``cells/lsup_ccm_x1.toml``) puts every device into one HV-out column. The NMOS
row holds three diffusions (MN1 and MN2, MN7 alone, MN6 to MNC) and sets the width. MN7 shares no
net with another NMOS, and the other NMOS leave four nets of odd degree, so no order of the row
gives fewer diffusions. The PMOS row (MP1, MP2, MP3, MP5, MP4) sits in the VDDH island.

``signoff extract`` gives 16.7 fF of wiring. The testbench was run on 2026-12-20 on
``build/extracted/lsup_ccm_x1.spice`` in place of the schematic, at typ and slow. The wiring
figure, the extracted column and the extracted corner-test times below were measured on the layout
before its nets crossed the VDD rail in GatPoly, and the current cell is slower (Liberty views and
characterisation, section Figures).

.. list-table::
   :header-rows: 1

   * - figure
     - typ, schematic
     - typ, extracted
     - slow, schematic
     - slow, extracted
   * - rise delay (ns)
     - 1.034
     - 1.354
     - 1.869
     - 2.545
   * - fall delay (ns)
     - 0.966
     - 1.270
     - 1.829
     - 2.440
   * - energy per cycle from VDDH (pJ)
     - 1.524
     - 1.732
     - 1.287
     - 1.471
   * - VDDH current, A low (A)
     - 6.19e-13
     - 4.49e-13
     - 5.19e-11
     - 5.18e-11
   * - VDDH current, A high (A)
     - 1.81e-6
     - 1.81e-6
     - 5.36e-7
     - 5.36e-7
   * - X at 400 MHz, worst high and low (share of VDDH)
     - 0.763, 0.086
     - 0.339, 0.521
     - 0.039, 0.610
     - 0.000, 0.112

``make corners`` ran the corner test on the extracted netlist on 2026-12-20, and every edge
passed.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - X rising to 90 % (ns)
     - X falling to 10 % (ns)
     - result
   * - fast_1p32V_3p6V_m40C
     - ff
     - 1.106
     - 0.912
     - pass
   * - skew_1p08V_3p6V_m40C
     - sf
     - 1.923
     - 1.152
     - pass
   * - skew_1p08V_3p6V_m40C
     - fs
     - 1.733
     - 1.050
     - pass

Running the testbench
---------------------

The testbench prints ``name = value`` lines for one corner: ``ivddh_a_low``, ``ivddh_a_high``,
``ivdd_a_low`` and ``ivdd_a_high`` in A, followed by each state's node voltages, ``delay_rise`` and
``delay_fall`` in ns, ``energy_vddh`` and ``energy_vdd`` in pJ per cycle, and for each of ``n1``
to ``n6`` and X its level 0.1 ns before the end of the A-high half (``a_high_*``) and of the
A-low half (``a_low_*``) with its maximum (``peak_*``) and minimum (``dip_*``). The last line gives
``toggle_high`` and ``toggle_low``, the worst levels of X at 400 MHz as fractions of VDDH. It also
writes the waveforms of the first period to ``lsup_ccm_x1_period.txt`` in its run folder. A delay
that cannot be measured is reported by ngspice as a failed ``meas`` and is missing from the
output. The corner is set by the process section of the two ``.lib`` lines, by ``vdd`` and
``vddh`` on the ``.param`` line, and by ``.temp``. The deck is set for typ.

The testbench includes ``lsup_ccm_x1.spice``, a copy of the CDL with its M lines written as X
lines. ``benches/lsup_ccm_x1_two_diode.cdl`` and ``benches/lsup_ccm_x1_reservoir.cdl`` name their
subcircuits ``lsup_ccm_x1`` as well, so the same deck runs any of the three. Each corner was run from a scratch folder as follows, here for slow.

.. code-block:: sh

   run=build/lsup_ccm_x1_sizing/slow
   mkdir -p $run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   python3 -c 'import sys, stilt.char.corners as c; sys.stdout.write(c.spice_from_cdl(sys.stdin.read()))' \
       < cells/lsup_ccm_x1.cdl > $run/lsup_ccm_x1.spice
   sed -e 's/mos_tt/mos_ss/' -e 's/vdd=1.2 vddh=3.3 /vdd=1.08 vddh=3.00 /' -e 's/^\.temp 25$/.temp 125/' \
       benches/lsup_ccm_x1_sizing.sp > $run/lsup_ccm_x1_sizing.sp
   cd $run && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b lsup_ccm_x1_sizing.sp

The other corners use ``mos_ff`` with ``vdd=1.32 vddh=3.60``, or ``mos_sf`` or ``mos_fs`` with
``vdd=1.08 vddh=3.60``, and ``.temp -40``. The two variants use their own CDL in place of the
cell's. The reservoir variant's runs used folders under ``/tmp/reservoir`` in place of
``build/lsup_ccm_x1_sizing``.

The settled-state runs of the reservoir variant used a scratch copy of the deck with the source
``vin a 0 dc {vdd} pulse({vdd} 0 1n 100p 100p 4.9n 10n)`` and only the transient. The sustained
runs used a pulse of the given period, ``tran 10p`` over 40 periods with a 20 ps maximum step, and
the delays and the integral of the VDDH current taken over the 40th period.

The threshold sweep of the study is a scratch deck of this form, run once per corner with the
corner's section, VDDH and temperature, and once per source voltage. The stack currents come from
the same kind of deck with MN7 (and MN8) from VDDH into a voltage source on ``n6``.

.. code-block:: text

   hv pmos threshold, typ
   .lib cornerMOShv.lib mos_tt
   .temp 25
   vs s 0 dc 2.0
   vb b 0 dc 3.3
   vg g 0 dc 0
   vd d 0 dc 0
   xm d g s b sg13_hv_pmos w=1u l=0.4u ng=1
   .control
   set num_threads=1
   dc vg 0 2.01 1m
   meas dc vg_th when i(vd)=250n
   meas dc vg_1n when i(vd)=1n
   .endc
   .end
