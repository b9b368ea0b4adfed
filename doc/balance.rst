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

Each dual-rail cell has a ``[[bench]]`` in both signoff configurations that runs this command on its extracted netlist, and three ``[[spec]]`` rows (balance_NAME on wire_mismatch_pct, balance_clock_NAME and balance_inputs_NAME, where NAME is the cell's name without umt\_, such as pfal_buf_1). The netlist does not change with the corner, so the bench says so with ``no_corners``. A missing netlist, a net that no capacitor touches (Y, Y_N or PC), a netlist with no input pair P and P_N among its ports, a capacitor whose value does not read as a number, and any line that is neither a device, a capacitor nor a subcircuit line stop the command with exit status 2. A resistive extraction is refused this way, because its split nets would drop out of the sums.

You can run it by hand on an extracted cell::

    .venv/bin/python -m umtuck.electrical.balance --netlist build/row238/extracted/umt_pfal_buf_1.spice

Input load
----------

``umtuck.electrical.input_load`` measures each input rail's pin capacitance as the characteriser measures it for the Liberty, with the same deck and points. The cell is driven as in a pipeline. For every legal vector the rails that are high rise together while PC is low, and fall together while PC is high and the latch holds the vector's value, which ``.nodeset`` sets. Each high rail's charge over the swing is read on its own source, with 5 fF on each output. A rail's load at a vector is the mean of its rise and its fall, and its pin capacitance is the mean over the vectors that raise it, which is the Liberty's figure. The input transition is 15 ns, the power clock's in the block (0.6 of a 25 ns phase).

The figure compares each rail's pin capacitance with its complement rail's. Beside it the command gives the worst single case, a rail at one vector against its complement at the same vector with that pair flipped. That case shows how the load depends on the other inputs' data. In the mux it reaches 16.3 % on A0 and on A1 at tt in the run named under Results, against 3.4 % and 3.5 % between their means, because the data device's drain sits at the held output, high for one rail and low for the other. The spread report, not this figure, judges that dependence.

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
   * - load_P_case_mismatch_pct
     - the worst single case of pair P, which the line before it names
   * - load_mismatch_pct, load_difference_af
     - the worst pair by ratio and the largest difference of any pair

Each dual-rail cell has an ``input_load_NAME`` bench that runs at tt and ss in both configurations, and a spec row balance_load_NAME on load_mismatch_pct. A missing netlist, run folder or corner, a corner that is not in the locked limits or whose supply differs from ``$SIGNOFF_VDD``, a missing header, a static cell, an ngspice error and an input rail with no rise or fall at one of its vectors each stop the command with exit status 2. You can run it by hand::

    .venv/bin/python -m umtuck.electrical.input_load --netlist build/row238/extracted/umt_pfal_buf_1.spice \
      --corner tt --dir build/input_load

Results
-------

These figures come from signoff's runs of the balance command and the input-load command (at tt and ss) on the netlists of the fresh-clone run of ``.ci/run`` at commit ba98710, with the cells drawn as "Rows and cells as drawn" describes them. A figure over 5 % fails its spec row, and each such row stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1

   * - cell, row
     - whole wire
     - clock charge
     - inputs, worst pair
     - input load, worst pair, tt and ss
   * - umt_pfal_buf_1, row238
     - 0.31 %, 3.5 aF
     - 2.19 %, 25.0 aF
     - 0.18 % (A), 0.0 aF
     - 0.01 % and 0.01 % (A), 0.1 aF
   * - umt_pfal_and2_1, row238
     - 1.88 %, 23.2 aF
     - 1.68 %, 20.7 aF
     - 16.94 % (B), 1.7 aF
     - 4.96 % and 4.02 % (A), 44 aF
   * - umt_pfal_mux2_1, row238
     - 0.20 %, 2.5 aF
     - 1.81 %, 22.8 aF
     - 17.18 % (A0), 1.9 aF
     - 3.50 % and 3.46 % (A1), 30 aF
   * - umt_pfal_xor2_1, row238
     - 3.08 %, 54.6 aF
     - 0.68 %, 11.9 aF
     - 91.49 % (B), 189.1 aF
     - 30.46 % and 30.81 % (B), 918 aF
   * - umt_pfal_ao21_1, row238
     - 0.89 %, 12.4 aF
     - 5.22 %, 74.1 aF
     - 31.05 % (B1), 4.6 aF
     - 8.27 % and 8.61 % (A1), 75 aF
   * - umt_2n2n2p_buf_1, row238
     - 0.85 %, 5.9 aF
     - 5.53 %, 39.1 aF
     - 0 % (A), no coupling
     - 0.02 % and 0.02 % (A), 0.2 aF
   * - umt_ecrl_buf_1, row238
     - 0.35 %, 2.1 aF
     - 7.10 %, 43.4 aF
     - 0 % (A), no coupling
     - 0.02 % and 0.01 % (A), 0.1 aF
   * - umt_pfal_buf_1, row272
     - 0.71 %, 8.0 aF
     - 3.81 %, 43.7 aF
     - 3.55 % (A), 0.4 aF
     - 0.05 % and 0.06 % (A), 0.5 aF
   * - umt_pfal_and2_1, row272
     - 2.08 %, 26.4 aF
     - 2.31 %, 29.3 aF
     - 14.96 % (B), 1.3 aF
     - 4.59 % and 4.17 % (A), 40 aF
   * - umt_pfal_mux2_1, row272
     - 0.79 %, 10.3 aF
     - 2.22 %, 29.1 aF
     - 13.10 % (A0), 1.3 aF
     - 3.55 % and 3.52 % (A1), 31 aF
   * - umt_pfal_xor2_1, row272
     - 3.03 %, 56.4 aF
     - 2.41 %, 44.8 aF
     - 93.36 % (B), 218.5 aF
     - 27.26 % and 27.57 % (B), 798 aF
   * - umt_pfal_ao21_1, row272
     - 1.78 %, 25.3 aF
     - 6.23 %, 90.3 aF
     - 30.15 % (A1), 4.2 aF
     - 8.20 % and 8.56 % (A1), 74 aF
   * - umt_2n2n2p_buf_1, row272
     - 0.28 %, 1.9 aF
     - 7.76 %, 54.2 aF
     - 0 % (A), no coupling
     - 0.03 % and 0.03 % (A), 0.2 aF
   * - umt_ecrl_buf_1, row272
     - 0.83 %, 4.8 aF
     - 9.47 %, 57.5 aF
     - 0 % (A), no coupling
     - 0.03 % and 0.03 % (A), 0.3 aF

The comparison buffers have no capacitor between PC and their inputs, whose devices lie at the row ends on VGND, so their inputs figure is 0 %, which the command notes. Their clock-charge figures miss in both rows. PC reaches only the pull-ups, through their shared contact between the latch columns, and Y's crossing run on the high track lies just under that contact while Y_N's crossing run lies on the low track. PC so couples 40.5 aF to Y against 18.0 aF to Y_N in the row238 2N-2N2P buffer, and the difference counts twice in the figure. The ECRL buffer has the same couplings on less output wire, so its figure is larger.

The and2's input load lies near the limit in both rows (4.96 % in row238 and 4.59 % in row272, at tt), because A's device drives the series tree's inner node and A_N's drives Y_N, so their channels see different drains while the latch holds a value.

The pin capacitances behind the input-load figure, at tt in row238, are these. The wire-only part is the netlist's capacitance from the rail to every other net, and the worst case is a rail at one vector against its complement at the same other inputs.

.. list-table::
   :header-rows: 1

   * - cell, pair
     - pin capacitance (fF)
     - wire only (fF)
     - worst case (fF)
   * - umt_pfal_buf_1, A and A_N
     - 0.9147, 0.9148
     - 0.2404, 0.2405
     - the same
   * - umt_pfal_and2_1, A and A_N
     - 0.8413, 0.8852
     - 0.2275, 0.2388
     - 0.8090, 0.9099 at B=1
   * - umt_pfal_and2_1, B and B_N
     - 0.9170, 0.8962
     - 0.2456, 0.2482
     - 0.9978, 0.8713 at A=0
   * - umt_pfal_mux2_1, A0 and A0_N
     - 0.8675, 0.8384
     - 0.2469, 0.2258
     - 0.9962, 0.8342 at A1=0 S=1
   * - umt_pfal_mux2_1, A1 and A1_N
     - 0.8383, 0.8687
     - 0.2258, 0.2488
     - 0.8349, 0.9976 at A0=1 S=0
   * - umt_pfal_mux2_1, S and S_N
     - 2.7424, 2.7124
     - 1.5336, 1.5035
     - 2.7577, 2.6993 at A0=0 A1=0
   * - umt_pfal_xor2_1, A and A_N
     - 2.5286, 2.3474
     - 1.4755, 1.5009
     - 2.6369, 2.2403 at B=0
   * - umt_pfal_xor2_1, B and B_N
     - 2.0965, 3.0149
     - 1.0299, 1.9502
     - 2.0899, 3.2221 at A=1
   * - umt_2n2n2p_buf_1, A and A_N
     - 1.0268, 1.0266
     - 0.1979, 0.1977
     - the same
   * - umt_ecrl_buf_1, A and A_N
     - 1.0654, 1.0653
     - 0.1979, 0.1979
     - the same
   * - umt_pfal_ao21_1, A1 and A1_N
     - 0.8345, 0.9097
     - 0.2246, 0.2367
     - 0.7941, 1.0007 at A2=1 B1=1
   * - umt_pfal_ao21_1, A2 and A2_N
     - 0.8848, 0.9045
     - 0.2166, 0.2166
     - 0.9756, 0.8399 at A1=0 B1=0
   * - umt_pfal_ao21_1, B1 and B1_N
     - 0.8794, 0.8483
     - 0.2332, 0.2435
     - 0.9039, 0.8033 at A1=0 A2=0

The buffer joins its power clock to the pull-ups through the met1 strap at the latch (the role pc_strap), so that PC's met1 lies alike over both halves of the cell. The planted fault ``buffer_clock_column`` moves a PC contact to the left row end and gives the clock the li1 role, whose column and run above the p diffusion lie on the side of A and Y only, and the clock-charge row must fail on it (22.68 % in the run named under Results). The strap closes the met1 tracks across the middle of the cell, so Y keeps 58 and Y_N 21 via landings in row238, and 117 and 63 in row272.

The mux joins its power clock with the role pc_top. Its PC contacts at both row ends climb in li1 to a met1 line on track 1.87, which takes the pull-ups' contact, so that PC's met1 is a mirror image of itself about the pad row. The Y_N tree repeats the Y tree in the same order, so S joins columns 1 and 17 on the low track and S_N columns 7 and 23 on the high track. Each select run is then as long as the other and lies 0.34 um from one of PC's lines. PC couples 0.654 fF to S and 0.655 fF to S_N, and S has a pin capacitance of 2.742 fF against 2.712 fF on S_N at tt. An earlier drawing in this change, with mirrored trees, S on the top track and the clock's li1 run above the p diffusion climbing at both row ends, gave 47.9 % (inputs), 25.7 % (input load) and 5.08 % (clock charge) in row238. The mux takes 16 sites in row238 and 22 in row272.

The arrangements of the output runs that the tracks allow were each drawn and measured in both rows, with both assignments of the selects to the low and high tracks. The figures below are row238's (row272's in parentheses) and come from ``make extract``, the balance command and the input-load command at tt on copies of the placement outside CI, with the devices as they were before the sizing study (tree nMOS 0.52 um, pull-ups 0.55 um). Every arrangement took 16 sites in row238 and 21 in row272, kept a via landing on every li1 pin, and missed the inputs row on A0 or A1 (17.18 % or 17.27 % in row238, 12.80 % or 13.10 % in row272). Two more arrangements (Y high with Y_N low over the latch and high out to its tree, and Y high out to its tree and low over the latch with Y_N high) take 17 sites in row238 and 22 in row272, and were not measured.

.. list-table::
   :header-rows: 1

   * - Y, Y_N
     - S low, S_N high: whole wire, clock charge, input load
     - S high, S_N low: whole wire, clock charge, input load
   * - low out to the tree and high over the latch, low (as placed)
     - 0.06 % (0.66 %), 2.13 % (2.76 %), 4.11 % (4.33 %)
     - 0.27 % (0.31 %), 4.22 % (5.43 %), 4.07 % (4.27 %)
   * - low, high over the latch and low out to the tree
     - 0.19 % (0.35 %), 4.35 % (5.64 %), 4.07 % (4.27 %)
     - 0.15 % (0.70 %), 2.27 % (2.98 %), 4.11 % (4.33 %)
   * - high, low
     - 8.92 % (6.74 %), 5.22 % (2.63 %), 4.24 % (4.74 %)
     - 8.14 % (5.90 %), 4.45 % (1.82 %), 4.08 % (4.48 %)
   * - low, high
     - 8.07 % (5.86 %), 4.33 % (1.61 %), 4.08 % (4.47 %)
     - 8.85 % (6.71 %), 5.10 % (2.42 %), 4.24 % (4.73 %)
   * - low out to the tree and high over the latch, high out to the tree and low over the latch
     - 7.96 % (6.78 %), 10.21 % (9.48 %), 4.11 % (4.53 %)
     - 8.74 % (7.62 %), 10.90 % (10.18 %), 4.20 % (4.67 %)
   * - high out to the tree and low over the latch, low out to the tree and high over the latch
     - 8.81 % (7.65 %), 11.01 % (10.37 %), 4.20 % (4.68 %)
     - 8.03 % (6.82 %), 10.32 % (9.68 %), 4.11 % (4.53 %)

An output that runs out to its tree on the high track while its twin runs on the low track couples more to VPB and less to VGND than its twin (Y high and Y_N low, S high: 104 against 68 aF to VPB, 91 against 153 aF to VGND), and misses the whole-wire row. Only the arrangements with both outputs on the low track out to their trees meet the whole-wire row, and two of them meet the clock-charge row in both rows.

The mux now misses its inputs row on its data pairs, by 1.9 aF (A0) and 1.2 aF (A1) of about 10 aF. With the trees repeated, each output's run passes one data pad of its tree on its way to the latch (Y over A0, Y_N over A1_N), and that pad lies under the run, while the other pad of the tree (A1, A0_N) has no run over it. The pads with no run over them couple 10.5 and 11.1 aF to PC and the covered ones 9.2 and 9.3 aF. The covered pads also lie flat, but laying every data pad flat, tried outside CI, widened the miss to 25.3 % (A0). The mirrored trees had both rails of a pair alike and gave 0.0 %. The pad under a run also couples to that output, 21 to 23 aF more wire in row238, so the data pairs differ by 3.4 % to 3.6 % in input load, within the limit.

The and2 misses its input-load row on A in row238 at tt, by device more than by wire: A's wire is only 12 aF more than A_N's, and its pin capacitance is 41 aF less. A's device connects PC to the series tree's inner node, and A_N's connects PC to Y_N, so their channels see different drains while the latch holds a value. In row272 the same pair gives 4.90 %, within the limit.

The and2 and the mux reach their whole-wire figures through their placements (see "Rows and cells as drawn"). Each output has two n-row contacts, both outer contacts join the low track, and only the latch crossing uses the high track. Earlier placements of the same cells gave 24.9 % (and2, series tree sharing the latch's Y contact) and 9.3 % (mux, Y on the high track along its whole run).

Hand check
----------

The row238 buffer's figures were summed by hand from its extracted netlist. Y has eight capacitors: 36.62 (A), 21.35 (A_N), 139.86 (PC), 56.55 (VGND), 149.37 (VNB), 57.69 (VPB), 25.82 (VPWR) and 263.57 aF (Y_N), 750.83 aF in all. Y_N has 21.39, 37.36, 133.38, 96.00, 137.71, 50.44, 18.52 and 263.57 aF to the same nets, 758.37 aF in all. The whole-wire difference is 7.54 aF and the mismatch 0.99 %. For the clock charge, Y keeps 750.83 - 139.86 = 610.97 aF and gains PC's 133.38 aF to Y_N, 744.35 aF, and Y_N keeps 758.37 - 133.38 = 624.99 aF and gains 139.86 aF, 764.85 aF. The difference is 20.50 aF and the mismatch 2.68 %. PC couples 13.14 aF to A and 12.92 aF to A_N, 1.67 %. The command prints the same figures.

The input load of the buffer's A is compared with a hand sum in ``make second-opinions``. A gates one nfet of W 0.65 um and L 0.15 um between PC and Y. The kit's model bins for that length and widths of 0.42 to 1 um have toxe 4.148 nm, dlc 9.88 nm and cgso and cgdo of 0.245 fF/um each, so the channel holds 8.33 fF/um2 times 0.65 um times 0.130 um, 0.704 fF, and the overlaps 0.318 fF. A rises while PC is low, and the channel forms to 0 V. It falls while PC and Y are high, and the channel is off from the start. So half the figure's points count the channel, and the gate adds half of 0.704 fF plus 0.318 fF, 0.671 fF, to A's 0.200 fF of wire, 0.871 fF in all. The bench gave 0.873 fF at tt, 0.3 % above, and the step fails outside 30 %, which catches a factor of 2.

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
     - 11.3628
     - 11.3979
   * - PC couplings exchanged
     - 11.3730
     - 11.3877
   * - shift, simulated
     - +0.0102
     - -0.0102
   * - shift, from the figure
     - +0.0117
     - -0.0117

The ratio is 0.87 on both outputs. As extracted, the two outputs draw 0.035 fC (0.3 %) apart. With the li1 join of the clock that the buffer had before, the same run gave shifts of 0.1145 and -0.1142 fC against 0.1317 fC from the figure, and the outputs drew 0.234 fC apart. These numbers come from ``make clock-charge`` in the same run. The couplings now differ by only 6.5 aF, so the shift is small beside the charge, and a later join that brings them closer still can leave the step without a figure to compare.

The xor2 and the ao21
---------------------

The xor2 meets the whole-wire and clock-charge rows in both rows, because its trees have the same shape and its outputs join their outer contacts on met1 lines of the same length (see "Rows and cells as drawn", section Met1 lines and a climbing clock). Its inputs and input-load rows fail on the B pair by far more than any other cell. All four inputs cross the latch on met1, and the nesting of their runs puts B on the pad track over the latch only and B_N on the top track across the whole cell. B_N so carries 0.83 fF more wire than B, lies beside the clock's li1 run and crosses both of its climbing columns, which gives it 0.125 fF to PC against B's 0.018 fF in row238. Each input of the xor2 also carries about 2.1 to 2.9 fF of pin capacitance, against about 0.85 fF for an input of the and2, because every input run spans the latch. The A pair, whose runs are as long as each other, misses the input-load row too (7.25 % at tt in row238), while its inputs figure passes (2.03 %).

The ao21 meets the whole-wire row but misses the clock-charge row, by 5.84 % in row238 and 7.05 % in row272. B1 joins Y to PC directly, so the Y tree's PC contact faces the latch's Y column across B1's gate, and PC couples 0.154 fF to Y against 0.125 fF to Y_N in row238. The Y_N tree has no device between Y_N and PC that could mirror it. Two other placements, tried outside CI in row238, put B1 at the Y tree's outer end, so that PC's contact faced Y's outer contact instead, and gave 14.1 % (n1 not contacted) and 6.4 % (n1 contacted twice). Its input-load row fails on A1 (8.30 % at tt), for the reason the and2's A does: A1's device joins PC to the series node, while A1_N's joins n2 to Y_N, so their channels see different drains while the latch holds a value. The other two pairs pass (A2 2.06 %, B1 3.75 %).

Limits of the figures
---------------------

The 5 % wire row catches a Y_N route 0.68 um longer, the length that a jog of one li1 pitch out and back adds. The planted fault ``y_n_route_longer`` does this, and the faults check of signoff sees the buffer's row fail at 9.37 % in the run named under Results. It does not catch a route one pitch (0.34 um) longer, the planted fault ``y_n_route_one_pitch``, which leaves the buffer at 4.63 % and is a listed miss in ``signoff/pending``. Both patches were also applied to a copy of the project outside CI, with the devices as they were before the sizing study, and all three cells of row238 extracted: the longer route gave 9.90 %, 5.86 % and 8.47 % (buffer, and2, mux), and the one-pitch route 4.998 %, 2.62 % and 4.43 %.

The clock-charge row catches the buffer's old li1 join of the clock: the planted fault ``buffer_clock_column`` gives the buffer the role pc again, and the faults check of signoff sees balance_clock_pfal_buf_1 fail.

The inputs figure covers PC's own coupling to each input rail. A high input that falls while the gate holds also draws charge from PC through its coupling to the high output, whose pull-up keeps it at PC. In the mux, the select runs couple unequally to the outputs (S 70.2 aF to Y and 118.9 aF to Y_N, S_N 101.6 aF to Y and 48.8 aF to Y_N in row238), so that charge, summed over a vector's high inputs, runs from 57 to 172 aF over the eight vectors. The spread report, which simulates every vector after every vector, is where that is judged, and it is pending.

Apart from the input load, none of the figures holds device capacitance. None holds the charge of a changed value, the internal nodes of a tree, or a block's other power clocks. These are the spread report's and the block balance's, and both stand in ``signoff/pending``.
