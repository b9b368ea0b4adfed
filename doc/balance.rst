Output balance
==============

A dual-rail cell draws the same charge from its power clock whatever its data only if both rails present the same capacitance to it. The balance check reads the netlist that ``signoff extract`` writes for a dual-rail cell and gives three figures, each as the difference over the larger and as an absolute difference in aF. A fourth figure, the input load, is simulated on the same netlist. Each is held to at most 5 % at tt and ss. The first three cover wire capacitance only, because device junctions and gates are in the transistor models, not in the capacitors of the netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - Y side
     - Y_N side
   * - whole wire
     - every capacitor between Y and another net
     - the same for Y_N
   * - clock charge
     - Y's wire to every net but PC, plus PC to Y_N
     - Y_N's wire to every net but PC, plus PC to Y
   * - inputs
     - PC to each true input rail (A, B, A0, A1, S)
     - PC to its complement rail (A_N, B_N, A0_N, A1_N, S_N)
   * - input load
     - pin capacitance of each true input rail, gate and wire
     - pin capacitance of its complement rail

The clock-charge figure is the wire that PC charges when that output rises with the twin held low. A capacitor between PC and the rising output moves with the clock and takes no charge, while the one between PC and the twin does. The inputs figure covers the high input, which falls to its residual while PC holds and draws charge from PC through their coupling. A cell with several input pairs is judged by its worst pair. The input load covers the gate that drives the pair, because an input pair is the output pair of the gate before it, and a rail that loads it more unbalances that gate in every block. These figures hold for a repeated value. A changed value, internal tree nodes and the other power clocks of a block are the spread report's and the block's, and both are pending.

Running the check
-----------------

``umtuck.electrical.balance`` takes the netlist from ``--netlist`` or from ``$SIGNOFF_NETLIST`` and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - wire_output_ff, wire_twin_ff
     - whole wire capacitance of Y and of Y_N, in fF
   * - pc_output_ff, pc_twin_ff
     - PC's capacitance to Y and to Y_N
   * - clock_output_ff, clock_twin_ff
     - the wire that PC charges when Y rises and when Y_N rises
   * - input_P_pc_ff, input_P_N_pc_ff
     - PC's capacitance to each rail of the input pair P
   * - input_P_mismatch_pct, input_P_difference_af
     - the figure of pair P
   * - WHAT_difference_af, WHAT_mismatch_pct
     - the difference in aF and the mismatch in percent, for wire, clock and inputs

inputs_mismatch_pct is that of the worst pair by ratio, and inputs_difference_af the largest difference of any pair, and the command names both pairs. A net pair with no capacitor between them counts as 0 fF, and the command prints a note that says so. An input pair with no coupling to PC on either rail counts as balanced, with a note.

Each dual-rail cell has a ``[[bench]]`` in both signoff configurations that runs this command on its extracted netlist, and three ``[[spec]]`` rows (balance_pfal_CELL on wire_mismatch_pct, balance_clock_pfal_CELL and balance_inputs_pfal_CELL). The netlist does not change with the corner, so the bench says so with ``no_corners``. A missing netlist, a net that no capacitor touches (Y, Y_N or PC), a netlist with no input pair P and P_N among its ports, a capacitor whose value does not read as a number, and any line that is neither a device, a capacitor nor a subcircuit line stop the command with exit status 2. A resistive extraction is refused this way, because its split nets would drop out of the sums.

You can run it by hand on an extracted cell::

    .venv/bin/python -m umtuck.electrical.balance --netlist build/row238/extracted/umt_pfal_buf_1.spice

Input load
----------

``umtuck.electrical.input_load`` measures each input rail's pin capacitance as the characteriser measures it for the Liberty, with the same deck and points: the charge that the rail's source delivers over a rising and a falling ramp, over the swing, with 5 fF on each output and the other rails low. It takes the mean of three states, PC low and PC high with each of the two latch states held by ``.nodeset``. Both latch states count because a rail whose device opposes the held state draws more charge than its complement rail does. An unset operating point would put both rails in one state, which gave the row238 buffer 2.7 % at tt and 11.9 % at ss with equal wire. The input transition is 15 ns, the power clock's in the block (0.6 of a 25 ns phase).

The command reads ``$SIGNOFF_NETLIST``, ``$SIGNOFF_HEADER`` and ``$SIGNOFF_CORNER``, runs ngspice with one thread in ``$SIGNOFF_DIR``, and prints for each input pair P:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - load_P_ff, load_P_N_ff
     - pin capacitance of each rail, in fF
   * - load_P_wire_ff, load_P_N_wire_ff, load_P_wire_difference_af
     - the wire-only part of each rail, from the netlist's capacitors, and its difference
   * - load_P_mismatch_pct, load_P_difference_af
     - the figure of pair P
   * - load_mismatch_pct, load_difference_af
     - the worst pair by ratio and the largest difference of any pair

Each dual-rail cell has an ``input_load_pfal_CELL`` bench that runs at tt and ss in both configurations, and a spec row balance_load_pfal_CELL on load_mismatch_pct. A missing netlist, run folder or corner, a corner that is not in the locked limits or whose supply differs from ``$SIGNOFF_VDD``, a missing header, a static cell, an ngspice error and an input rail with no capacitance each stop the command with exit status 2. You can run it by hand::

    .venv/bin/python -m umtuck.electrical.input_load --netlist build/row238/extracted/umt_pfal_buf_1.spice \
      --corner tt --dir build/input_load

Results
-------

These figures come from ``make extract`` and the balance command in the fresh-clone run of ``.ci/run`` at commit 0982fd5, with the cells drawn as "Rows and cells as drawn" describes them. A figure over 5 % fails its spec row, and each such row stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1

   * - cell, row
     - whole wire Y, Y_N (fF)
     - mismatch
     - clock charge Y, Y_N (fF)
     - mismatch
     - inputs, worst pair (fF)
     - mismatch
   * - umt_pfal_buf_1, row238
     - 0.7255, 0.7197
     - 0.80 %, 5.8 aF
     - 0.6523, 0.7929
     - 17.73 %, 140.6 aF
     - A 0.0502, A_N 0.0105
     - 79.12 %, 39.7 aF
   * - umt_pfal_and2_1, row238
     - 1.0002, 0.9918
     - 0.85 %, 8.5 aF
     - 1.0122, 0.9798
     - 3.19 %, 32.3 aF
     - A 0.0063, A_N 0.0110
     - 42.45 %, 4.7 aF
   * - umt_pfal_mux2_1, row238
     - 1.0534, 1.0476
     - 0.55 %, 5.8 aF
     - 0.9899, 1.1111
     - 10.92 %, 121.3 aF
     - A0 0.0176, A0_N 0.0073
     - 58.41 %, 10.3 aF
   * - umt_pfal_buf_1, row272
     - 0.7001, 0.7146
     - 2.04 %, 14.6 aF
     - 0.6398, 0.7749
     - 17.43 %, 135.1 aF
     - A 0.0404, A_N 0.0104
     - 74.33 %, 30.0 aF
   * - umt_pfal_and2_1, row272
     - 1.0220, 1.0101
     - 1.16 %, 11.9 aF
     - 1.0372, 0.9949
     - 4.08 %, 42.3 aF
     - A 0.0057, A_N 0.0104
     - 45.16 %, 4.7 aF
   * - umt_pfal_mux2_1, row272
     - 1.0956, 1.0960
     - 0.03 %, 0.3 aF
     - 1.0339, 1.1577
     - 10.70 %, 123.8 aF
     - A0 0.0163, A0_N 0.0069
     - 57.46 %, 9.4 aF

The mux's largest input difference is on S, not on its worst pair by ratio: PC couples 0.248 fF to S and 0.168 fF to S_N in row238 (80 aF), and 0.291 against 0.194 fF in row272 (97 aF), because S runs on met1 on the top track beside the power clock.

The buffer misses the clock-charge and inputs rows because of where its power clock joins the pull-ups, not because of its output tracks. Its left n-row PC contact climbs in li1 to the PC run above the p diffusion, and that run ends at the latch's pull-up, so the climbing column and the run lie on the side of A and Y only. A Magic extraction outside CI, with PC cut into labelled pieces, put 57.0 aF of the column and 70.0 aF of the run on Y against 18.3 aF on Y_N, and 36.6 aF of the column on A, whose gate pad stands 0.17 um from it. A copy of the buffer with PC joined by the met1 strap of the and2 instead gave 2.68 % (clock charge) and 1.67 % (inputs) in row238 and 3.96 % and 3.91 % in row272, at the same sites and clean in DRC and LVS. It is not drawn yet. The strap closes the met1 tracks across the middle of the cell, so Y keeps 49 and Y_N 2 via landings in row238, against 219 and 35 now. The mux has the same one-sided run, and its S runs on met1 just under it. None of the joins tried on a copy brought the mux within 5 %.

The and2 and the mux reach their whole-wire figures through their placements (see "Rows and cells as drawn"). Each output has two n-row contacts, both outer contacts join the low track, and only the latch crossing uses the high track. Earlier placements of the same cells gave 24.9 % (and2, series tree sharing the latch's Y contact) and 9.3 % (mux, Y on the high track along its whole run).

Hand check
----------

The row238 buffer's figures were summed by hand from its extracted netlist. Y has eight capacitors: 36.62 (A), 21.35 (A_N), 168.98 (PC), 56.53 (VGND), 106.72 (VNB), 50.40 (VPB), 21.76 (VPWR) and 263.16 aF (Y_N), 725.52 aF in all. Y_N has 21.39, 37.36, 95.79, 96.00, 138.12, 50.12, 17.77 and 263.16 aF to the same nets, 719.71 aF in all. The whole-wire difference is 5.81 aF and the mismatch 0.80 %. For the clock charge, Y keeps 725.52 - 168.98 = 556.54 aF and gains PC's 95.79 aF to Y_N, 652.33 aF, and Y_N keeps 719.71 - 95.79 = 623.92 aF and gains 168.98 aF, 792.90 aF. The difference is 140.57 aF and the mismatch 17.73 %. PC couples 50.19 aF to A and 10.48 aF to A_N, 79.1 %. The command prints the same figures.

Second opinion
--------------

``make clock-charge`` (``umtuck.electrical.clock_charge``) checks the clock-charge figure against a transistor-level simulation of the extracted row238 buffer at tt, 1.8 V, 25 C, with the kit's combined models. One ngspice run holds four copies of the cell, each with its own trapezoidal PC (25 ns phases), its input rails held, and 1 fF on each output. Two copies are the netlist as extracted and two have the capacitances from PC to Y and from PC to Y_N exchanged. In each pair one copy raises Y and the other Y_N. The charge that each PC supplies over the rise and hold of the second cycle is the figure.

Exchanging the couplings moves the charge of a Y rise by (C(PC,Y) - C(PC,Y_N)) times 1.8 V, and that of a Y_N rise by the opposite amount. The command fails when a measured shift has the other sign or lies outside a factor of 2 of this.

.. list-table::
   :header-rows: 1

   * - copy
     - charge per rise, Y rises (fC)
     - charge per rise, Y_N rises (fC)
   * - as extracted
     - 11.5905
     - 11.8244
   * - PC couplings exchanged
     - 11.7050
     - 11.7102
   * - shift, simulated
     - +0.1145
     - -0.1142
   * - shift, from the figure
     - +0.1317
     - -0.1317

The ratio is 0.87 on both outputs. As extracted, the two outputs draw 0.234 fC (2.0 %) apart, and with the couplings exchanged 0.005 fC apart. The figure's own difference, 140.6 aF at 1.8 V, is 0.253 fC, so device capacitance adds little to this buffer's difference when its data repeats. These numbers come from ``make clock-charge`` in the same run.

Limits of the figures
---------------------

The 5 % wire row catches a Y_N route 0.68 um longer, the length that a jog of one li1 pitch out and back adds. The planted fault ``y_n_route_longer`` does this, and the faults check of signoff sees the buffer's row fail at 8.36 %. It does not catch a route one pitch (0.34 um) longer, the planted fault ``y_n_route_one_pitch``, which leaves the buffer at 3.25 % and is a listed miss in ``signoff/pending``. Both patches were also applied to a copy of the project outside CI and all three cells of row238 extracted: the longer route gave 8.36 %, 5.86 % and 7.51 % (buffer, and2, mux), and the one-pitch route 3.25 %, 2.62 % and 3.60 %. Both faults name only the wire row, since the buffer's clock-charge row fails without them.

None of the figures holds device capacitance, the charge of a changed value, the internal nodes of a tree, or a block's other power clocks. These are the spread report's and the block balance's, and both stand in ``signoff/pending``. Nor do they cover the load that an input pair puts on the gate driving it, which is finding E3 of the design review. The mux's S pair is 37 % apart on that count (miss:mux-select-load).
