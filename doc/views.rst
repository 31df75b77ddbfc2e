Liberty views and characterisation
==================================

Every drawn cell has timing and power views at the two Liberty corners of the library:

.. list-table::
   :header-rows: 1

   * - file
     - corner
     - models
     - VDD
     - VDDH
     - temperature
   * - ``lib/stilt_typ_1p2V_3p3V_25C.lib``
     - typical
     - tt
     - 1.20 V
     - 3.30 V
     - 25 C
   * - ``lib/stilt_slow_1p08V_3p0V_125C.lib``
     - slow
     - ss
     - 1.08 V
     - 3.00 V
     - 125 C

``make views`` characterises the cells (``python3 -m stilt.char.liberty``) into
``build/char/CORNER.json`` and writes the Liberty files (``python3 -m stilt.views.liberty``) and the
Verilog models (``python3 -m stilt.views.verilog``, see the Verilog models page) into ``build/lib``
and ``build/verilog``. The committed files in ``lib/`` and ``verilog/`` are copies of those, and
``signoff`` holds them equal through ``[[rebuilt]]``. The per-cell facts (function, the supply of each
pin, data and enable pins) are in ``cells/library.toml``.

Library contents
----------------

The files use the kit's units (1 ns, 1 pF, 1 V, 1 uA, 1 pW) and thresholds. ``voltage_map`` names
VDD, VDDH and VSS, and every cell has ``pg_pin`` groups for its own supply pins. Each signal pin
carries ``related_power_pin``, ``related_ground_pin`` and ``input_signal_level`` or
``output_signal_level``, and the output carries its ``function`` and a ``power_down_function`` that
names every power pin of the cell. lsdn_x1 has no VDDH pin, so its input A is related to VDD while
its ``input_signal_level`` is VDDH.

Level shifters carry ``is_level_shifter``, ``level_shifter_type`` (LH for lsup, HL for lsdn) and
``level_shifter_data_pin`` on A. Their ``input_voltage_range`` and ``output_voltage_range`` run from
the slow corner to the fast one, 1.08 to 1.32 V for VDD and 3.0 to 3.6 V for VDDH, in both files.
iso_and_x1 carries ``is_isolation_cell``, ``isolation_cell_enable_pin`` on EN and
``isolation_cell_data_pin`` on A.

Characterisation
----------------

Tables are measured with ngspice on the netlist that ``signoff extract`` writes
(``build/extracted/NAME.spice``), which is the netlist that ``signoff`` simulates again, with the
kit's ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` at the corner's process.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - grid
     - input slews 0.02, 0.1, 0.4 and 1.2 ns; loads 5, 50, 150 and 600 fF
   * - input edge
     - a straight ramp whose 20 % to 80 % time is the table's slew
   * - delay
     - 50 % of the input's own supply to 50 % of the output's own supply
   * - transition
     - 20 % to 80 % of the output's swing
   * - internal power
     - energy from each supply over the edge, less the leakage of the state after the edge over the
       same window, and less the load's C V dV on a rising output for the supply that charges it
   * - leakage
     - DC power from the cell's supply pins in every input state; the cell's figure is the mean of
       the states, as in the kit's Liberty
   * - input capacitance
     - charge into the pin over its swing, rising and falling, at 0.1 ns and 50 fF;
       ``capacitance`` is the larger of the two
   * - settling
     - each input level is held 50 ns, and a run fails if the output has not passed 10 % or 90 % of
       its swing before the next edge

Arcs come from the function. A side input is held at the level that lets the arc through (EN high
for A to X of iso_and_x1, and A high for EN to X). One transient per arc, slew and load gives both
edges, and one deck gives every leakage state, so a cell with one arc takes 17 simulations a corner
and iso_and_x1 takes 33. Each simulation is its own single-threaded ngspice process in a worker's
run folder under ``build/char/runs``, with a 600 s watchdog, and any failed run, missing measure or
unread value stops the characterisation with the cell, corner, arc and point.

Two kinds of value that look wrong are real and are kept:

- lsdn_x1's input is timed at half of VDDH, while its first stage switches near half of VDD, so at
  a 1.2 ns input slew and 5 fF its output rises 0.138 ns before the input reaches 50 % (typ). A
  delay is refused only if the output crosses before the input starts to move.
- Some VDD energies are slightly negative (-0.0003 pJ on a rising output of lsup_xc_x1, down to
  -0.001 pJ in lsdn_x1), because the input's driver pushes charge back into VDD through the gates
  it drives. The driver's own energy is not part of the cell's internal power.

The leakage counts only the cell's supply pins. ``signoff``'s arcs check counts every source,
input drivers included, so with both inputs high iso_and_x1 gives 123.4 pW here and 163.8 pW there
(typ), inside the check's factor of 1.35. Gate leakage through the inputs is the difference. A
supply current under 1 fA is kept as 0, because a supply with no device on it (VDD of lsup_ccm_x1)
reads about 1e-20 A of either sign, which is solver noise.

Figures
-------

Delays at 0.1 ns input slew and 50 fF, from ``build/char`` of the run of 2026-12-20 (``make
views``) on the cells whose nets cross the VDD rail in GatPoly:

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - typ rise (ns)
     - typ fall (ns)
     - slow rise (ns)
     - slow fall (ns)
     - input capacitance, typ (fF)
   * - iso_and_x1
     - A to X, EN high
     - 0.238
     - 0.203
     - 0.357
     - 0.309
     - 2.54 (A), 2.52 (EN)
   * - lsup_xc_x1
     - A to X
     - 0.754
     - 0.794
     - 1.575
     - 1.532
     - 6.21
   * - lsdn_x1
     - A to X
     - 0.575
     - 0.636
     - 0.925
     - 1.053
     - 2.38
   * - lsup_ccm_x1
     - A to X
     - 1.422
     - 1.438
     - 2.624
     - 2.784
     - 4.88

Against the cells with Metal2 jumpers across the VDD rail, lsup_xc_x1 and iso_and_x1 are within
2.3 % and lsdn_x1 is up to 4.4 % faster, but lsup_ccm_x1 is 11 % to 16 % slower. Its eight
crossings lie beside the VDDH island, so its inner nets gain about 1 fF each and X 3.5 fF in the
signoff netlist (n2 from 4.05 to 5.00 fF, n5 from 1.75 to 2.94 fF).

On this 8-core machine a corner takes 84 simulations and about 50 s with four workers, so both
corners take about 100 s. ``signoff``'s arcs check compares the tables with its own ngspice runs at
chosen grid points and bends; in that run every compared delay and slew of the four cells was within
its tolerance.

The characteriser's measures are checked against a hand calculation in
``tests/test_char_liberty.py``: a stand-in cell whose output is an ideal switch into an RC gives a
50 % delay of 0.693 RC, a 20 % to 80 % transition of 1.386 RC and its input capacitor's value.
