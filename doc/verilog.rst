Verilog models
==============

Each cell has a behavioural model in ``verilog/NAME.v``, written from ``cells/library.toml``, the
cell's CDL and the typical Liberty file:

.. code-block:: sh

   python3 -m stilt.views.verilog --cells cells/library.toml \
       --lib lib/stilt_typ_1p2V_3p3V_25C.lib -o verilog iso_and_x1 lsup_xc_x1 lsdn_x1 lsup_ccm_x1

The models follow the form of the kit's ``sg13g2_stdcell.v``. A model of ``iso_and_x1`` reads:

.. code-block:: verilog

   `timescale 1ns/10ps
   `celldefine
   module iso_and_x1 (A, EN, X
   `ifdef USE_POWER_PINS
   	, VDD, VSS
   `endif
   	);

   	input A, EN;
   	output X;
   `ifdef USE_POWER_PINS
   	inout VDD, VSS;
   `endif

   	and (X, A, EN);

   	// cell_rise, cell_fall of stilt_typ_1p2V_3p3V_25C at the second input slew and 0.05 pF
   	specify
   		(posedge A => (X : A)) = (RISE, FALL);
   		(negedge A => (X : A)) = (RISE, FALL);
   		(posedge EN => (X : EN)) = (RISE, FALL);
   		(negedge EN => (X : EN)) = (RISE, FALL);
   	endspecify

   endmodule
   `endcelldefine

Contents
--------

.. list-table::
   :header-rows: 1

   * - part
     - source
   * - port list
     - the ``.SUBCKT`` line of ``cells/NAME.cdl``, in its order
   * - port directions
     - ``*.PININFO`` of the CDL (``B`` becomes ``inout``), which must agree with ``inputs`` and
       ``outputs`` of ``cells/library.toml``
   * - function
     - ``function`` of ``cells/library.toml``, written as gate primitives (``buf``, ``and``,
       ``or``, ``not`` and their inverted forms) with ``int_fwire_N`` wires between them, as the
       kit does
   * - ``specify`` paths
     - one per timing arc of the output in the typical Liberty file, both input edges
   * - delays
     - ``cell_rise`` and ``cell_fall`` of that arc, at the grid point below

The function in the Liberty file must give the same truth table as ``cells/library.toml``, so a
Liberty file of an older cell list is refused.

Supply pins
-----------

The supply ports (``power`` and ``ground`` of ``cells/library.toml``, which are VDD, VDDH and VSS
where the cell has them) are declared only when ``USE_POWER_PINS`` is defined, in the same place
of the port list as in the CDL. Without the macro a model has its signal ports alone and fits a
netlist from synthesis. With it the model also takes the supply nets of a netlist written with
power connections. The supply ports are connections only. The model does not drive X to an
unknown value when a supply is off.

Delays
------

Every path carries the ``cell_rise`` and ``cell_fall`` entries of its arc at the second input
slew of the table's ``index_1`` and at the 0.05 pF (50 fF) load of its ``index_2``. The load is
found by value after the library's ``capacitive_load_unit``, and the delays are converted to ns
from its ``time_unit``. Because both indices are grid points of the table, each delay is one of
the table's own values and lies within its range. The number is written as the Liberty file gives
it. A simulator with the 10 ps precision of the ``timescale`` rounds it to 10 ps.

In ``(posedge A => (X : A)) = (RISE, FALL)`` the first value is the delay of a rising X and the
second that of a falling X, so both edges of an input carry the same pair, whatever the arc's
timing sense.

A path has no condition. The isolation AND has one arc from each input, which holds only while
the other input is high (its Liberty ``when``), and the kit's ``sg13g2_and2_1`` writes its
paths without conditions for the same function.

Limits of the reader
--------------------

The writer reads only what it needs out of the Liberty file: the units, the delay templates and,
for each cell, its pins, the output's ``function`` and its ``timing`` groups. It refuses:

* a cell with more than one output, or a function that names a pin which is not an input,
* a port that ``cells/library.toml`` and the CDL do not both list,
* a missing cell, pin, arc or ``cell_rise``/``cell_fall`` table,
* more than one arc from the same input, or an arc that is not combinational,
* a template whose ``variable_1`` is not ``input_net_transition`` or whose ``variable_2`` is not
  ``total_output_net_capacitance``,
* a table with fewer than two input slews, no 0.05 pF load, a shape that does not fill its
  indices, an index that is not ascending, a value that is not a finite number, or a negative
  delay at the chosen entry.

A refusal prints one line, ``stilt: verilog: FILE[:LINE]: problem``, exits with status 1 and
leaves no model of the cells asked for, including one from an earlier run.

Tests
-----

``tests/test_verilog_writer.py`` writes the models of a two-cell Liberty fixture with 4 by 4 tables
(``tests/cases/verilog/``). It compares a whole model, checks one delay against its table entry,
checks rise and fall with a cell that rises slower than it falls and one that falls slower, and
simulates an edge of each kind with Icarus Verilog (``-gspecify``). It reads the models with
``iverilog -g2005`` and Yosys, with and without ``USE_POWER_PINS``, and runs every refusal above.
