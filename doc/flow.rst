.. ==========================================================================
.. flow.rst  Physical implementation of the controller
.. ==========================================================================

Controller layout
=================

The controller ``millrace_ctrl`` (``rtl/millrace_ctrl.sv``) is placed and
routed by the stock OpenROAD flow on the ihp-sg13g2 platform, with the
settings in ``flow/config.mk`` and the constraints in ``flow/constraint.sdc``.
``flow/run.tcl`` runs the flow into ``build/flow``, times the routed netlist
with OpenSTA at each corner and prints the figures. It runs with
``make flow`` and as the ``flow`` bench of ``signoff/millrace.toml``.


1 Floorplan
-----------

The block is square, with the platform's 17.5 um margin for the power rings.
Its figures after routing are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 253.8 um x 253.8 um
   * - Core
     - 218.4 um x 215.5 um (47,056 um²), 57 rows
   * - Target utilisation
     - 40 %, placement density 0.60
   * - Cells after synthesis
     - 1,299 (19,143 um²), 149 of them registers
   * - Cell area after routing
     - 20,468 um² (43 %)
   * - Clock tree
     - 41 buffers and 11 dummy loads on 149 sinks
   * - Signal routing
     - Metal2 to Metal5, 39,425 um of wire


2 Constraints
-------------

One clock drives every register. The constraints below hold at both
corners, and the same file is read by the flow and by OpenSTA.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock ``clk``
     - 10 ns (100 MHz)
   * - Uncertainty
     - 0.20 ns setup, 0.05 ns hold
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
   * - Input delay
     - 2.0 ns max, 0.5 ns min, from ``sg13g2_buf_4``
   * - Output delay
     - 2.0 ns max, 0.0 ns min, into 10 fF

The delays count from the ideal clock edge. Once the tree is built, the
flow reads the file again with ``::clock_tree_built`` set, so that the
clock is propagated before the setup and hold repair.


3 Flow settings
---------------

The flow repairs both corners at once. The settings that depart from the
platform's defaults are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C)
     - Liberty of the PDK's ``sg13g2_stdcell``
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - margin over the single-corner timing
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds clock nets too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - repair runs after the constraints are read with the built tree
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - shorter detailed routing
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decap cells
   * - ``NUM_CORES``
     - 2
     - the machine is shared

Every output of the flow goes under ``build/flow``, so the flow's own tree
is never written.


4 Figures
---------

Routing violations are the detailed router's last count, which must agree
with its report. Antenna violations are the nets that the last antenna check
after detailed routing reports. Slack comes from OpenSTA on ``6_final.v``
and ``6_final.spef`` with one corner's Liberty loaded at a time. Every
driver must carry parasitics, except the tree's dummy loads, whose outputs
are open. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations
     - 0
     - 0
   * - Antenna violations
     - 0
     - 0
   * - Setup slack, slow
     - 2.802 ns
     - at least 0
   * - Hold slack, slow
     - 0.190 ns
     - at least 0
   * - Setup slack, fast
     - 5.044 ns
     - at least 0
   * - Hold slack, fast
     - 0.066 ns
     - at least 0

The worst setup path at the slow corner runs from the calibration sample
register through the weight correction into ``w2_hi``. The flow's repair
found no setup or hold violation after the tree or after global routing.


5 Run
-----

The figures come from one run of ``signoff sim signoff/millrace.toml flow``
on the committed sources, after ``make rtl synth layout``. The bench took
4 min 28 s of wall time with about five other jobs on the eight cores. The
flow took 4.5 min of it (228 s summed over its steps), detailed routing
2.9 min on two threads, and the two OpenSTA runs about 1 s each. A later
run of ``make flow`` gave the same figures in 4 min 49 s.
