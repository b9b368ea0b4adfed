The first block
===============

The first block is a small four-phase pipeline of the first cells, placed and routed by OpenROAD in rows of umt_row238. It shows that the dense cells abut, tap, take power and route in a real block, and signoff's routed check judges its GDS with DRC and LVS.

Netlist
-------

block/first.v is a structural netlist, so no synthesis step can move a gate to another phase. The inputs a, b, c, d and s are static, and umt_inv_1 gives each its complement rail. The select s drives its inverter and a phase-0 gate through umt_buf_2, and umt_tie_1 holds the pair mode and mode_n at 1 and 0. Each dual-rail gate sits in one phase, on the power clock of that phase, and takes both rails of each input from a gate of the phase before (or, in phase 0, from the static inputs and the tie). A signal that skips a phase passes a buffer: umt_pfal_buf_1, or the 2N-2N2P buffer (p1_buf_cd) or the ECRL buffer (p2_buf_s).

.. list-table::
   :header-rows: 1

   * - phase
     - power clock
     - gates
   * - static
     - none (VPWR)
     - inv_a, inv_b, inv_c, inv_d, inv_s (umt_inv_1), buf_s = s (umt_buf_2), tie_mode (umt_tie_1)
   * - 0
     - PC0
     - p0_and_ab = a & b, p0_and_cd = c & d, p0_and_s = s & mode (umt_pfal_and2_1)
   * - 1
     - PC1
     - p1_mux = s0 ? cd : ab (umt_pfal_mux2_1), p1_buf_cd (umt_2n2n2p_buf_1), p1_buf_s
   * - 2
     - PC2
     - p2_and = m1 & cd1, p2_buf_m, p2_buf_s (umt_ecrl_buf_1)
   * - 3
     - PC3
     - p3_mux = s2 ? m2 : q2 (the outputs y and y_n), p3_xor = q2 ^ m2 (umt_pfal_xor2_1, the outputs x and x_n), p3_ao = (m2 & !s2) | q2 (umt_pfal_ao21_1, the outputs f and f_n)

The block computes y = s ? (c & d) : (a & b & c & d), x = m1 & !(c & d) and f = m1 & (!s | (c & d)), where m1 = s ? (c & d) : (a & b). p3_ao takes !s2 as the pair s2_n and s2 swapped, which costs no gate. The tie keeps mode at 1, so s0 = s, and the and2 stands where a configurable block would take a mode bit. block/model.py gives, for each input vector, the rails that each phase evaluates and the outputs in each phase of the cycle, and ``sequence`` gives the outputs of a run that applies one vector a cycle. Run ``python block/model.py`` for the whole table.

.. list-table::
   :header-rows: 1

   * - phase
     - PC3
     - each output pair (y, x, f)
   * - 3
     - evaluates
     - the result of this cycle's inputs, judged at the end of the phase
   * - 0
     - holds
     - the same result
   * - 1
     - falls
     - not judged
   * - 2
     - low
     - the rail that was low reads 0; the rail that was high is not judged

In phase 2 the rail that was high keeps a residual, because the inputs of the phase-3 gates fell while PC3 held. A PFAL gate's recovery devices take it down to an nMOS threshold above PC (0.71 V for umt_pfal_mux2_1 at tt with 20 fF on each output and a 25 ns ramp, in a run of the data-change bench on the extracted cells of commit 0bbb189). The 2N-2N2P and ECRL buffers keep the pull-up's threshold whatever their inputs do, until an input of the next value pulls the rail down, so the same rule serves them. The static inputs must hold while PC0 evaluates, holds and recovers (phases 0 to 2) and may change in phase 3. Their result shows from phase 3 of the same cycle, and before PC3 first evaluates every output reads 0.

The tests run block/first.v on the committed Verilog models of ``verilog/row238`` with iverilog, with four power clocks 25 ns apart that start low, and apply every input vector in turn, one a cycle, each in phase 3 of the cycle before its own. Every output rail must equal the model in phases 3 and 0 of its cycle. The same bench with the xor2's A and A_N pins swapped must report x as wrong. The models carry the cells' functions but not their analogue behaviour, so this run checks the netlist and the views, not the transistors.

Flow
----

``make block`` runs block/flow.tcl in OpenROAD and then merges the cells' GDS into the routed DEF with block/merge.py (KLayout, through ``$PYTHON_EXE``). It reads the row's values from build/row238/row.tcl, which ``make draw`` writes from templates/row238.toml. The flow prints each step with its time, and the whole log is in build/block/flow.log.

.. list-table::
   :header-rows: 1

   * - step
     - what it does
   * - read
     - the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), the site LEF and the cell LEFs of build/row238/lef, and block/first.v
   * - floorplan
     - a core of whole rows and sites, close to square, sized for a utilization of 0.55, with one row height of margin for the pins; the technology LEF's tracks, with met1 on the template's pitch and offset (0.34 um from 0.17 um)
   * - taps
     - umt_tap_1 at both ends of every row and in a checkerboard at a distance of 12.62 um (below)
   * - power
     - VPWR and VGND rails on met1 (0.48 um, the template's width), two pairs of 1.6 um met4 straps joined to the rails, and the supply pins on the straps; VPB and VNB are joined to VPWR and VGND
   * - place
     - pins on met2 and met3 at the die's edge, global placement at a density of 0.75, legal placement
   * - route
     - global and detailed routing on met1 to met5; the flow stops if the detailed router leaves a violation
   * - antennas
     - OpenROAD's check_antennas against the ratios of the technology LEF; the flow stops on a violation
   * - fill
     - umt_fill_1 in every gap, because a one-site gap breaks the nwell spacing rule (nwell.2a, 1.27 um)
   * - write
     - build/block/first.odb, first.def and first.v
   * - cell set
     - ``python -m umtuck.cellset`` holds the routed netlist to block/first.v (below)
   * - merge
     - build/block/first.gds: the DEF's wires and vias with every master replaced by its drawn GDS from build/row238/gds. KLayout places a flipped instance by its macro's size, so the merge stops when a master has no LEF macro.

No step builds a clock tree, buffers a net or resizes a cell, because a CMOS buffer on a power clock or on one rail of a dual-rail pair would break the charge path. The four power clocks are routed as ordinary signal nets.

The template's tap spacing (15 um) is the kit's latch-up distance from any diffusion to a tap of its well (LU.2, LU.3). OpenROAD places taps in a checkerboard, so a point's nearest tap of its well can lie in the row above or below, which shares that well. The flow therefore gives tapcell a distance of one row height less than the spacing (15 - 2.38 = 12.62 um). tapcell puts its first tap one distance from the row's start, so a core of 12.42 um or less would get no tap at all. To avoid this, umt_tap_1 is also the end cap of every row. signoff's Magic DRC of the block reports LU.2 and LU.3, and in the review of this block a core without taps failed there.

Cell set
--------

umtuck.cellset reads the source netlist and the one that OpenROAD writes after routing (with its supply pins), and fails when

- a cell of the source is missing, has another master or has a signal pin on another net,
- an added instance is not umt_tap_1 or umt_fill_1, or an added one is connected to a signal net,
- a supply pin of any instance is on the wrong net (VPWR and VPB must be on VPWR, VGND and VNB on VGND),
- a port is missing or added, other than the supply ports VPWR and VGND,
- either netlist holds anything but declarations and instances connected by name.

A bus is read bit by bit, as ``k[0]``.

An inserted buffer therefore fails twice, once as an added instance and once as the sink pin that moved to its output.

Results
-------

These figures are from the block step of ``make check`` in the fresh-clone run of ``.ci/run`` at commit ba98710, on eight cores, with the PFAL cells' recovery devices drawn.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells of block/first.v
     - 19 (5 umt_inv_1, 1 umt_buf_2, 1 umt_tie_1, 4 umt_pfal_and2_1, 2 umt_pfal_mux2_1, 2 umt_pfal_buf_1, 1 umt_2n2n2p_buf_1, 1 umt_ecrl_buf_1, 1 umt_pfal_xor2_1, 1 umt_pfal_ao21_1)
   * - added by the flow
     - 21 umt_tap_1, 126 umt_fill_1
   * - rows, core
     - 8 rows, 18.40 by 19.04 um (350.3 um2)
   * - die
     - 23.92 by 23.80 um
   * - utilization
     - 0.541 of the netlist's cells (189.40 um2), 0.606 with the taps
   * - wire length
     - 587 um (met1 181, met2 298, met3 104)
   * - detailed router violations
     - 33 after the first pass, 0 after the fourth
   * - routing time, global and detailed
     - 7 s
   * - antenna violations
     - 0
   * - signoff routed
     - pass: every row cell as now drawn, lvs (138 devices match), drc in Magic and in the kit's KLayout deck

The route depends on how many via landings each cell leaves on its pins, which ``make access`` counts on every li1 pin. The outputs keep these in row238: umt_pfal_buf_1 Y 58 and Y_N 21, umt_pfal_and2_1 Y 50 and Y_N 3, umt_pfal_mux2_1 Y 35 and Y_N 35, umt_pfal_ao21_1 Y 577 and Y_N 530, umt_2n2n2p_buf_1 and umt_ecrl_buf_1 each Y 76 and Y_N 221, umt_tie_1 HI 70 and LO 71, umt_inv_1 Y 4. umt_buf_2's X is a met1 line on track 0.51 with its li1 columns, which ``make access`` does not count, and its A has 33. umt_pfal_xor2_1 has no li1 pin, so ``make access`` has nothing of it to count. The router reaches its met1 pins with a via from met2, as it does the mux's select pins. The buffer's and the and2's straps close met1 across the middle of each cell, and the and2's Y_N keeps only 3 landings. The mux's inputs A0_N and A1 have 1 each, as do the comparison buffers' inputs. In runs of ``make block`` outside CI, the same block needed 8 passes and 14 s with the earlier joins of both cells, and 9 passes and 24 s with the buffer's strap and the mux's clock as a li1 run above the p diffusion that climbed at both row ends.

In the review of this block, before the row-end taps were added, the route also finished with no violation for utilizations from 0.40 to 0.90 and placement densities from 0.60 to 0.95. Its time varied from 13 s to 144 s with the settings, on one thread, so the time of a larger block must be measured before it goes into CI.

What is not built yet
---------------------

The plan also simulates the extracted block at transistor level with four trapezoidal power clocks against the model, and reads the block's extraction for each dual-rail instance's coupling to the other three clocks. Neither is built, and both stand in signoff/pending (block-simulation, block-balance). ``signoff extract`` does not take the block, which is not a library cell, so the simulation needs its own extraction. The block is timed with OpenSTA on the committed Liberty (see "Timing a four-phase block" in "Characterisation, Liberty and Verilog").

The router does not keep the two rails of a pair alike. In the review of this block an extraction with OpenRCX (the kit's rule file, not signoff's extraction, so the figures are indicative) gave routed capacitances of 0.79 against 1.56 fF on ab and ab_n and 1.73 against 3.52 fF on m1 and m1_n, and y coupled 1.55 fF to PC3 where y_n coupled 0.14 fF. Such differences are larger than the 5 % balance of a cell, and the block-balance row holds them. With the review's coupling of y to PC3, a transistor run of the block evaluated y wrong at ss when y carried a light load (1 fF or less on each output rail), so such a difference can break the block's function, not only its balance. That run was made outside the project's benches and is not repeated here, and the block-balance and block-simulation rows keep it.
