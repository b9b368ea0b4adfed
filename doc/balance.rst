Output balance
==============

A dual-rail cell draws the same charge from its power clock whatever its data only if Y and Y_N carry the same capacitance. The balance check reads the netlist that ``signoff extract`` writes for a dual-rail cell and sums, for each output, every capacitor between that output and another net. The mismatch is the difference over the larger. It covers wire capacitance only, because device junctions and gates are in the transistor models, not in the capacitors of the netlist.

Running the check
-----------------

``umtuck.balance`` prints four figures for one netlist, which it takes from ``--netlist`` or from ``$SIGNOFF_NETLIST``:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - wire_output_ff
     - capacitance of Y to every other net, in fF
   * - wire_twin_ff
     - the same for Y_N
   * - wire_difference_af
     - the absolute difference, in aF
   * - wire_mismatch_pct
     - the difference over the larger, in percent

Each dual-rail cell has a ``[[bench]]`` in both signoff configurations that runs this command on its extracted netlist, and a ``[[spec]]`` row that holds wire_mismatch_pct to at most 5 % at tt and ss. The netlist does not change with the corner, so the bench says so with ``no_corners``. A missing netlist, a net that no capacitor touches, a capacitor whose value does not read as a number, and any line that is neither a device, a capacitor nor a subcircuit line stop the command with exit status 2. A resistive extraction is refused this way, because its split nets would drop out of the sums.

You can run it by hand on an extracted cell::

    .venv/bin/python -m umtuck.balance --netlist build/row238/extracted/umt_pfal_buf_1.spice

Results
-------

These figures come from ``make extract`` and the balance command on the layouts of this change.

.. list-table::
   :header-rows: 1

   * - cell
     - row238 Y, Y_N (fF)
     - row238 mismatch
     - row272 Y, Y_N (fF)
     - row272 mismatch
   * - umt_pfal_buf_1
     - 0.7255, 0.7197
     - 0.80 %
     - 0.7001, 0.7146
     - 2.04 %
   * - umt_pfal_and2_1
     - 1.0002, 0.9918
     - 0.85 %
     - 1.0220, 1.0101
     - 1.16 %
   * - umt_pfal_mux2_1
     - 1.0534, 1.0476
     - 0.55 %
     - 1.0956, 1.0960
     - 0.03 %

The and2 and the mux reach these figures through their placements (see "Rows and cells as drawn"). Each output has two n-row contacts, both outer contacts join the low track, and only the latch crossing uses the high track. Earlier placements of the same cells gave 24.9 % (and2, series tree sharing the latch's Y contact) and 9.3 % (mux, Y on the high track along its whole run).

Hand check
----------

The row238 buffer's figure was summed by hand from its extracted netlist. Y has eight capacitors: 36.62 (A), 21.35 (A_N), 168.98 (PC), 56.53 (VGND), 106.72 (VNB), 50.40 (VPB), 21.76 (VPWR) and 263.16 aF (Y_N), 725.52 aF in all. Y_N has 21.39, 37.36, 95.79, 96.00, 138.12, 50.12, 17.77 and 263.16 aF to the same nets, 719.71 aF in all. The difference is 5.81 aF and the mismatch 0.80 %, as the command prints.

Limits of the figure
--------------------

The 5 % row catches a Y_N route 0.68 um longer, the length that a jog of one li1 pitch out and back adds. The planted fault ``y_n_route_longer`` does this, and the faults check of signoff sees the buffer's row fail at 8.36 %. It does not catch a route one pitch (0.34 um) longer, the planted fault ``y_n_route_one_pitch``, which leaves the buffer at 3.25 % and is a listed miss in ``signoff/pending``. Both patches were also applied to a copy of the project outside CI and all three cells of row238 extracted: the longer route gave 8.36 %, 5.86 % and 7.51 % (buffer, and2, mux), and the one-pitch route 3.25 %, 2.62 % and 3.60 %.

The figure does not count the charge that the power clock supplies through its own coupling to an output, nor device capacitance, nor the load that an input pair puts on the gate driving it. The first is the clock-charge figure of "umtuck architecture, Balance and spread", which the same netlists put at 17.7 % for the buffer, 3.2 % for the and2 and 10.9 % for the mux in row238. The second is the spread report. Neither is built yet, and both stand in ``signoff/pending``. The third is finding E3 of the design review.
