Sizing and the pull-up body tie
===============================

A PFAL gate's recovered output keeps a residual, because the hvt pull-up's body sits on VPWR and the pull-up turns off about 0.8 V above a low PC. When the next value flips the outputs, that residual holds the latch nMOS of the rising output on, and the evaluation tree must overpower it while PC ramps. The data-change figure (see "Characterisation, Liberty and Verilog", section Data change) measures how fast that works, and its limit is 10 ns at tt and ss. The sizing study measures how the device sizes and the body tie move that figure and what they cost.

The study's runs named below were made on the cells before their recovery devices, so that the residual they describe is the pull-up's threshold. The cells now carry a recovery nMOS from each output to PC, which takes the recovered rail down to an nMOS threshold and brings every cell to 8 ns or less at ss (see "Characterisation, Liberty and Verilog", section Data change). The sizes chosen here are the sizes drawn, and the study leaves the recovery devices as drawn in every variant.

Running the study
-----------------

``make sizing-study`` runs every dual-rail cell in every variant of benches/sizing_study.toml and writes build/sizing/study.json and the tables of doc/sizing_results.rst. It took 6 min 34 s on 8 cores at commit b12c734 and is not part of CI. Each variant sets the size of every device of a class:

.. list-table::
   :header-rows: 1

   * - class
     - devices
   * - tree
     - every nMOS of the two evaluation trees, so both rails of each input pair keep equal gate area
   * - latch
     - the two cross-coupled nMOS
   * - pull
     - the two hvt pull-ups

For each cell and variant the study draws the cell in both rows from the resized subcircuit and its committed placement, then measures it on the subcircuit and, where both rows draw it, on the row238 netlist that ``signoff extract`` writes in the variant's own folder. It gives:

- the data-change figure at tt and ss, by the data-change bench with 20 fF on each output;
- the residual left on the recovered rail at a 25 ns ramp;
- the energy drawn from PC and VPWR per cycle at a 25 ns phase, tt, 20 fF, as the mean of the cycles that repeat the output value and of those that flip it, every legal vector following every legal vector once (``umtuck.electrical.cycle_energy``);
- each input rail's pin capacitance at tt, as the mean over the input-load bench's points, which is what the Liberty gives;
- the sites in row238 and row272.

A variant with the bodies on PC keeps its layout and ties VPB to PC in the deck, through a 0 V source that reads the current leaving the bodies. The generator refuses a gate column whose nMOS and pMOS differ in length, because one poly line draws both, so a longer latch nMOS under a short pull-up is run on its subcircuit only.

Results
-------

The tables below come from ``make sizing-study`` at commit b12c734, and the figures quoted in this guide come from that run unless they name another. The schematic rows have no wire and no drain areas. They are given for the variants that the rows cannot draw, and the body current is given for the extracted cells only.

.. include:: sizing_results.rst

The figures that decide, on the extracted cells at ss:

.. list-table:: Shortest working ramp at ss on the extracted row238 cells (ns)
   :header-rows: 1

   * - variant
     - umt_pfal_buf_1
     - umt_pfal_and2_1
     - umt_pfal_mux2_1
   * - today (tree 0.52, latch 0.52, pull 0.55 um)
     - 11
     - 16
     - 18
   * - tree 0.65 um
     - 9
     - 13
     - 15
   * - latch 0.42 um
     - 12
     - 18
     - 20
   * - latch and pull-up L 0.2 um
     - 15
     - 25
     - 30
   * - pull 0.58 um
     - 11
     - 15
     - 18
   * - tree 0.65 and pull 0.58 um (drawn)
     - 9
     - 13
     - 15
   * - bodies on PC, today's sizes
     - 6
     - 7
     - 7
   * - bodies on PC, tree 0.65 and pull 0.58 um
     - 5
     - 6
     - 7

The sizing drawn
----------------

The cells now have their tree nMOS at 0.65 um and their pull-ups at 0.58 um, with the latch nMOS unchanged at 0.52 by 0.15 um. The tree is as wide as row272's n band allows (0.655 um), and the pull-up as wide as row238's p band allows (0.58 um). Both rows draw it in the same sites as before, because the widths grow into the diffusion bands and not across the row.

At ss the extracted buffer goes from 11 to 9 ns and passes its row, the and2 from 16 to 13 ns and the mux from 18 to 15 ns. The wider tree does the work, and the wider pull-up adds nothing to the ramp at ss, but it lowers the residual by 4 to 5 mV at ss (2 to 3 mV at tt) and the energy of a flipped value by 1.0 to 1.4 fJ, at no cost in sites. Against today's sizes, a repeated value costs 0.2 to 0.8 fJ more and a flipped value 1.4 to 1.9 fJ less, and every data rail carries 0.11 to 0.12 fF more (15 %), the mux's selects 0.22 fF more (9 %).

The other sizings lose:

- A narrower latch nMOS is 1 to 2 ns slower, though it lowers the energy of a flipped value.
- A longer latch nMOS gains 1 ns on today's subcircuits and nothing on top of the wider tree and pull-up, and only with the pull-up kept at 0.15 um, which a shared gate column cannot draw. With the pull-up at the same length, the extracted cells lose 4 to 12 ns.
- The 0.68 um tree that row238 allows gains 1 ns on the and2 and mux subcircuits at ss, but row272, the source row, cannot draw it, and the library keeps one subcircuit for both rows.

Sizing alone left the series-tree cells above 10 ns at ss.

The bodies on PC
----------------

With the pull-up bodies on PC, the pull-up has no body effect, so the recovered rail falls to 0.53 V at ss (0.62 V at tt) and every cell works from 5 to 7 ns at ss. A flipped value then costs about as much as a repeated one (9.7 against 8.8 fJ for the extracted buffer, against 34.5 and 12.4 fJ with the bodies on VPWR), which would also remove most of the data dependence that the spread report is to measure. The pin capacitances move by 0.01 fF or less.

The cost is a forward-biased junction. While a residual stands above a low PC, the pull-up's p+ drain sits above its n-well, and the junction conducts. The study reads the current that leaves the bodies in each wait, at the block's 25 ns phase and at a phase of the cell's own shortest ramp, on the extracted cells:

.. list-table:: Current out of the bodies of one cell, extracted, 20 fF, over the three cells and both sizings with the bodies on PC
   :header-rows: 1

   * - phase
     - peak while PC is low, tt
     - peak, ss
     - mean over the cycles, tt
     - mean, ss
   * - 25 ns
     - 0.12 to 0.36 uA
     - 0.74 to 1.02 uA
     - 5.5 to 6.1 nA
     - 33 to 37 nA
   * - the cell's shortest ramp (3 or 4 ns at tt, 5 to 7 ns at ss)
     - 5.5 to 8.6 uA
     - 4.3 to 6.0 uA
     - 129 to 215 nA
     - 166 to 245 nA

The current grows steeply as the phase shortens. The junction current flows to PC, so the energies above include it. ``make second-opinions`` holds the buffer's peak at ss and 25 ns to the DC current of its drain junction at the residual that the data-change bench leaves (0.744 against 0.813 uA, within 25 %).

The kit's latch-up rules on this machine are geometric. The Magic tech file checks LU.2 and LU.2.1 (n diffusion within 15 um of a p tap) and LU.3 (p diffusion within 15 um of an n tap), and the periphery rules ask that every n-well hold a contacted tap (nwell.4). None of them bounds the forward current of a junction or says whether an n-well may swing with a clock. A p+ drain that injects into its well is the emitter of the vertical pnp to the substrate, so this current needs a foundry's word before a row is drawn that way, and the study does not claim it is safe.

What a well on each phase would cost
------------------------------------

The pfal_ cells keep their VPB pin, so a row with one n-well per phase needs no change to the cells, but it changes the row and the block:

- Two n-wells on different nets must stand 1.27 um apart (nwell.2a), which is 3 sites of row238 at every place where the phase changes along a row. A floorplan with one phase per row avoids the gaps but constrains the placer.
- umt_tap_1 ties VPB to VPWR, so each phase needs a tap cell of its own that ties the well to its PC, within LU.3's 15 um of every p diffusion. The static cells (umt_inv_1 and the later umt_buf_2 and umt_tie_1) keep wells on VPWR.
- PC charges the well's junction to the substrate as well. At Magic's n-well area capacitance (0.12 fF/um2, which its tech file notes is not from the kit's extraction files) that is 0.51 fF for the buffer, 0.71 fF for the and2 and 1.10 fF for the mux, about 3 to 6 % of the 20 fF load.
- In the first block (block/first.v), the rows hold the static inverters and gates of all four phases. Regions by phase, or well gaps between them, would be new constraints in block/flow.tcl, and each PC net would reach its taps.

That change is for a later issue, since it alters the template, the tap cells and the flow.
