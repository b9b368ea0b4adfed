Characterisation, Liberty and Verilog
=====================================

The dense library is characterised with the project's own ngspice runs on the netlists that ``signoff extract`` writes, at the two corners of the specification. Each cell at each corner is run by one ngspice process in a run folder of its own, with one thread. The process loads the kit's combined models once and runs every point with ``alterparam`` and ``reset``. The results go to Liberty, and the Verilog models take their specify delays from the typical Liberty.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply and PC peak
     - temperature
     - Liberty
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - lib/row238/umt_row238__tt_025C_1v80.lib
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - lib/row238/umt_row238__ss_100C_1v60.lib

The library is built for a supply and PC peak of 1.6 to 1.8 V and a temperature of 25 to 100 C, the span of the two corners, and is not for use below 25 C. There the PFAL cells lose their margin to the first block's 25 ns phase and then fail it, because the residual that a new value must overpower grows as the die cools. In runs of the data-change bench at 1.6 V on the extracted row238 cells of commit 0bbb189, each with a header of the point's models, temperature and supply and ``--ramps 10 15 20 25 30``, the mux2, xor2 and ao21 needed 25 ns at 0 C with the ss or fs models (they failed at 20 ns), and at -40 C every PFAL cell failed at 25 ns with either (the buffer with ss passed at 30 ns, and no other of these runs passed at any ramp). The 2N-2N2P and ECRL buffers passed at 10 ns in all of these runs, and at 1.8 V every dual-rail cell passed at 10 ns at ss and 0 C and at tt and -40 C.

The corners are read from the locked limits file, so the characteriser and the sign-off always agree on them. The models are the kit's ``libs.tech/combined`` sections, written out as their ``.include`` lines, because ngspice reads a ``.lib`` call about twenty times slower than the same files included directly.

Running it
----------

``make check`` runs these steps after ``make extract``:

.. list-table::
   :header-rows: 1

   * - step
     - command
     - writes
   * - characterise
     - ``make characterise``
     - build/row238/char/CELL.CORNER.json and the run folders under build/row238/char/runs
   * - Liberty and Verilog
     - ``make liberty verilog``
     - build/row238/lib/\*.lib, build/row238/verilog/CELL.v
   * - second opinions
     - ``make second-opinions``
     - build/second

``make views`` copies the Liberty and Verilog views to lib/row238 and verilog/row238 for commit, and signoff's rebuilt check compares the committed views with the ones just built. ``make logic-config`` writes signoff/logic.toml, the sign-off's ``legal`` and ``vectors`` of the dual-rail cells, from the cells' logic files. A test holds the committed file to what the command writes.

Each cell's logic is in cells/CELL/CELL.logic.toml. A dual-rail cell gives its kind, its clock and the function of Y over the true rails, and Y_N is always the complement. A static cell gives one function per output, and umt_tie_1 gives its two outputs the constants 1 and 0.

The ECRL and 2N-2N2P buffers also set ``residual = true``. No input of theirs joins an output to PC, so the rail that was high follows PC down only to the pull-up threshold and keeps that residual while PC is low, until an input of the next vector pulls it down. Their ``vectors`` therefore leave unjudged (``?``) the step after each PC pulse and the input change of a vector that repeats the output value. The steps with PC high and every input change that flips the output are judged as for the PFAL cells.

Dual-rail cells
---------------

Each PFAL gate is modelled as a register clocked by its power clock, because its outputs are valid only while PC is high.

.. list-table::
   :header-rows: 1

   * - Liberty
     - content
   * - ``ff ("IQ", "IQN")``
     - ``clocked_on : "PC"``, ``next_state`` the function of the true rails, ``clear`` and ``preset`` both ``!PC``, ``clear_preset_var1`` and ``_var2`` both L
   * - PC
     - ``clock : true``, the capacitance, the energy per rise and per fall, and max_transition
   * - each input rail
     - the capacitance, ``setup_rising`` with a rise_constraint and ``hold_rising`` with a fall_constraint, and max_transition
   * - Y, Y_N
     - function IQ and IQN, one ``rising_edge`` arc from PC with cell_rise and rise_transition, max_capacitance 0.02 pF, and max_transition

Both rails fall with PC, which the model carries through clear and preset, so the outputs have no fall arc. The Verilog model follows next_state while PC is low, holds it while PC is high, and gates both rails with PC. A flop on the rising edge would let the old value onto a rail for zero time as PC rises.

The tables are indexed by PC's 20 to 80 % transition and by the output load, and the characteriser drives a straight ramp of the index over 0.6. The first PC transition is 0.6 times the cell's data-change figure at that corner, times 1.25 for margin and rounded up to 0.5 ns, and the tables run to 50 ns in five steps. The loads are 0.5, 2, 5, 10 and 20 fF. A delay is measured on the second rise of PC. The first rise evaluates a vector that raises the other output, and the inputs change to the measured vector by a 0.1 ns edge as the wait begins, so both outputs start the measured rise at the low rail. The first rise alone is not used, because a half-charged node in a series tree made the first evaluation from the DC operating point up to 6 % slower than every later one. A second rise after the same vector is not used either, because an ECRL or 2N-2N2P output that stays high keeps its residual while PC is low and would not start at the low rail. Where several input vectors raise an output, the slowest is kept at each point, with the twin output unloaded.

The block's phase time is 25 ns, a PC transition of 15 ns, and a test holds it inside every dual-rail table at both corners.

Pin capacitance is charge over swing. A dual-rail cell's inputs are driven as in a pipeline: for every legal vector the high rails rise together while PC is low, and fall together while PC is high and the latch holds the vector's value, which ``.nodeset`` sets. Each rail's capacitance is the mean of its rises and falls over the vectors that raise it. A static cell's input is swept with the other inputs low.

PC's capacitance is its largest charge over swing, over its rise and hold, with the lightest table load on each output and the inputs held at the vector's static levels. It is read at the shortest table transition for every input vector, once after a cycle of the same vector and once after a cycle that raised the other output. An ECRL or 2N-2N2P latch draws a crowbar current from PC while it flips, and that charge grows as the ramp shortens, so the flipped rise at the fastest ramp sets the figure. The sign-off measures it on a flipped rise with a 0.08 ns edge and compares within a factor of 1.35. At tt the extracted 2N-2N2P buffer gives 7.17 fF against the sign-off's 6.13 fF, the ECRL buffer 4.82 against 4.44 fF and the PFAL buffer 7.59 against 7.48 fF, in the sign-off run of the fresh-clone run named under Results.

PC's energy is written as internal power of the PC pin over PC's transition, with the outputs unloaded and the inputs held at the vector's static levels, from the DC state with both outputs at 0 V: the rise power is the energy that PC delivers over its rise and hold, and the fall power is the energy that it takes back as it falls, which is negative. In a pipeline the inputs fall while the gate holds and the old output keeps its residual, so a gate there can draw more PC charge than these figures. Nor is the sum of the rise and fall power what a cycle dissipates: a PFAL gate in a pipeline can dissipate more, and a 2N-2N2P buffer that repeats its value less, because it does not charge its kept residual again. In runs of the cycle-energy bench (``umtuck.electrical.cycle_energy``) at tt with a 25 ns phase and 1 aF on each output, on the extracted cells of commit 0bbb189, a repeated cycle drew 3.08 fJ for umt_pfal_buf_1, 0.45 fJ for umt_2n2n2p_buf_1 and 0.66 fJ for umt_ecrl_buf_1, where the tt Liberty's rise and fall power, interpolated at a 15 ns transition, sum to 0.34, 1.18 and 0.65 fJ. Note that a power tool adds a net's switching energy on top of internal power, which overstates an adiabatic net. The energy study, with 20 fF loads and pipelined data, is a part of its own.

Leakage is the power that every source delivers at the DC operating point, for each input vector with PC low and with PC high. With PC high the latch has two stable states, so the outputs are set to the state's levels by ``.nodeset`` and read back, and a state that lands elsewhere stops the run.

Setup and hold
--------------

The sign-off does not simulate constraints of a cell that has ``vectors``, so the project's bench (``umtuck.electrical.constraints``) measures them. In a four-phase pipeline an input rail of a gate rises while the gate's PC is low, stays high through its evaluate and falls during its hold, while its complement rail stays low. The bench follows one rail P in that way.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - definition
   * - setup
     - setup_rising, rise_constraint
     - the latest time of P's 50 % rise before PC's 50 % rise at which the cell still evaluates right; a positive figure means that P must come first
   * - hold
     - hold_rising, fall_constraint
     - the earliest time of P's 50 % fall after PC's 50 % rise at which the output that P raised still reads right

The cell evaluates right when, at the end of PC's ramp and in the middle of the hold phase, the rail that should be high is at 80 % of the PC peak or more and its twin at 20 % or less. PC and P are straight ramps with the index as their 20 to 80 % transition, and both outputs carry 20 fF. Each probe starts at the end of the previous hold phase, with the cell holding the opposite value, and runs through recover, wait, evaluate and half the hold phase. So the twin enters evaluate with the residual that a pipeline leaves on it, and a late P must overcome it. Every state of the other pairs in which the output depends on P is measured, and the largest figure is kept.

Each figure is found by 12 steps of bisection inside a bracket set in ramps (setup from minus one to one ramp, hold from minus one to two), and two more probes above the figure must pass too. A probe above the figure that reads wrong starts the 12 steps again between it and the passing end, at most three times, because a cell can read right and wrong by turns near its edge, and the latest edge is the safe figure. The mux does so at tt with a 50 ns transition: in a sweep of A0's fall in 0.5 ns steps, with A1 and S low, on the extracted row238 mux of commit ba98710, A0 falling from 1.5 ns before to 1 ns after PC's mid-rise reads wrong, 2 to 3.5 ns before it reads right, and 4 ns before it or earlier wrong again. A bracket end that does not behave, a probe that ngspice did not print, and a probe that the Python judge reads otherwise than the deck, each stop the run. The one exception is a hold that still reads right at the failing end. An ECRL or 2N-2N2P latch that saw P during its wait can still evaluate right when P falls a ramp before PC rises, because P's device has pulled the twin down. Such a hold is given as the failing end (minus one ramp), which is an upper bound of the true figure and so the safe one. The 2N-2N2P buffer gives it at a 50 ns transition at tt. The time step is the ramp over 50. The Verilog models carry setup and hold in ``$setuphold``, which takes a negative limit where ``$setup`` and ``$hold`` do not.

Timing a four-phase block
-------------------------

A four-phase block is timed with one clock on each power clock port. Every clock has a period of four phases, its rising edge one phase after that of the clock before, and its falling edge two phases after its rising edge. An edge is the 50 % point of the PC ramp, so each phase starts half a phase before its own clock's edge. The clock transition is 0.6 times the phase, which is the 20 to 80 % transition of a straight ramp that takes one phase. block/first.sdc sets the first block's clocks for its 25 ns phase:

.. list-table:: Power clocks of the first block, period 100 ns, transition 15 ns
   :header-rows: 1

   * - clock
     - rising edge
     - falling edge
   * - PC0
     - 0 ns
     - 50 ns
   * - PC1
     - 25 ns
     - 75 ns
   * - PC2
     - 50 ns
     - 100 ns
   * - PC3
     - 75 ns
     - 125 ns

The static inputs may change only in phase 3, while the phase-0 gates that read them wait, so their input delay against PC2 runs from 12.5 to 37.5 ns. A gate still evaluates while its PC falls, so an input rail that rises in its gate's recover flips it, and a 2N-2N2P or ECRL gate that reads it and holds is pulled over, which no timing check sees.

Each output is read outside the block by a dual-rail gate on the phase after its driver's, and its output delay against that phase's clock is the reader's setup (5 ns) and minus its hold (25 ns). These are the largest of any dual-rail input in either library, and a test holds them there. The file finds the phase of each output's driver itself, so it still serves as gates and phases are added, and it stops with an error on an output that a static gate drives.

Every pin of a dual-rail cell carries a max_transition that its own tables cover. Static cells keep the library's 1.5 ns default.

.. list-table::
   :header-rows: 1

   * - pin
     - max_transition
     - umt_pfal_buf_1 at tt
   * - PC
     - the last PC transition of the tables
     - 50 ns
   * - each input rail
     - the last PC transition, because the constraint tables have no index of the rail's own transition and the bench drives the rail with the same ramp as PC at every point
     - 50 ns
   * - Y, Y_N
     - the largest value of its rise_transition table
     - 50.2341 and 50.2343 ns

OpenSTA checks no slew on a pin of an ideal clock, so the runner lists each PC pin with its clock's transition and holds it to the pin's max_transition itself. Note that max_transition bounds only the slow end. A phase shorter than a cell's data-change figure evaluates wrong, and no timing check can see it, so keep the phase at or above every cell's figure at ss, 1.6 V and 25 C in the table of section Results (16 ns for the xor2 and the ao21), which lies above the first transition of the ss tables.

OpenSTA times hold only where an input falls, which in this model is at the static inputs. The rails of a dual-rail gate fall with its PC through clear and preset, which carry no arc, so the hold of a gate on the gate of the phase before is not timed. The data-change bench judges that hold at every ramp it tries, but only for inputs that rise and fall in their pipelined phases, not for a rail that rises in its driver's recover, and the pending list holds the row timing-hold-chain.

``make timing`` runs block/timing.py on the committed Liberty of both corners with block/first.v and block/first.sdc. You can run it on your own block as ``.venv/bin/python block/timing.py --liberty LIB --netlist BLOCK.v --top TOP --sdc BLOCK.sdc``, with one ``--liberty`` a corner and further ``--sdc`` files read in the order given. For each corner it prints the worst setup and hold slack, the worst max-slew and max-capacitance pin and the clock pins' margin, and writes the paths and violators to build/timing/CORNER. It exits with 1 on any violation or unconstrained port, and with 2 when a file is missing, OpenSTA stops with an error, or a line of the report is not understood.

.. list-table:: The first block in ``make timing`` on the Liberty of the fresh-clone run at commit ba98710, with the static inputs' window of phase 3
   :header-rows: 1

   * - corner
     - worst setup slack
     - worst hold slack
     - least max-slew slack
     - largest load
   * - tt
     - 13.729 ns (b to p0_and_ab)
     - 50.209 ns (p3_ao to f)
     - 1.449 ns (buf_s/X, 0.051 ns against 1.5 ns)
     - 0.00479 pF against 0.02 pF (p2_buf_m/Y_N)
   * - ss
     - 12.173 ns (b to p0_and_ab)
     - 50.641 ns (p3_ao to f)
     - 1.422 ns (buf_s/X, 0.078 ns against 1.5 ns)
     - 0.00472 pF against 0.02 pF (p2_buf_m/Y_N)

Every PC pin sees 15 ns against its limit of 50 ns. The outputs carry no load of their own in block/first.sdc.

Data change
-----------

The data-change bench (``umtuck.electrical.data_change``) gives the shortest PC ramp, 0 to 100 % in one phase, at which every cycle reads right. The inputs are pipelined, as from the gate of the phase before: the rail that carries the cycle's value rises during the cell's wait, stays high through evaluate, falls to 0 V during hold and stays low through recover, while the other rail stays at 0 V. So the output that was high keeps a residual after recover, which the new value must overpower. Every legal vector is run after every legal vector, in a de Bruijn order after two settling cycles, and both rails are judged at the end of evaluate and in mid-hold at 80 % and 20 % of the PC peak, with 20 fF on each output, which is the outputs' max_capacitance in the Liberty. The ramps tried are 2 to 16 ns in 1 ns steps, then 18, 20, 25 and 30 ns. The figure is the shortest of them at which it and every longer one read right, and a cell whose longest ramp fails has no figure and fails the run. The bench is a sign-off bench with a spec row of at most 10 ns for each dual-rail cell at tt and ss, and the characteriser runs it first to start the tables. The row238 configuration also runs it at ss and 1.6 V at 25 and 60 C, where its row (data_change_range_NAME) holds each figure to the first block's 25 ns phase, because the residual grows as the die cools. Its ``--body PC`` option ties the pull-up bodies to PC in the deck, for the sizing study only (see "Sizing and the pull-up body tie").

Every PFAL cell has a recovery nMOS from each output to PC, with its gate on that output (XMR1 and XMR2). While PC falls, the output that was high follows it down through its pull-up and through this device, which conducts only while the output lies an nMOS threshold above PC. The residual is therefore an nMOS threshold with no body effect, not the hvt pull-up's threshold, whose body sits on VPWR. At ss and 1.6 V below 100 C the pull-up's threshold lies above the level to which a tree device whose gate sits at the 1.6 V input can raise the new rail, so without the recovery devices the cell would keep its old value. The device stays off while PC rises and holds, because the output then lies at or below PC.

A gate driven by another PFAL gate sees its old input fall to the driver's residual, not to 0 V, but a driver that reads right pulls that rail down in its own evaluate, which is the driven gate's wait. So the driven gate meets the same contest as in the bench, and the pipeline of the second opinion below gives the bench's figure.

Results
-------

The figures below come from the fresh-clone run of ``.ci/run`` at commit ba98710 (``make characterise`` on the row238 netlists of ``make extract``, 8 cores). The row238 data-change figures at tt and ss are the characteriser's, and the sign-off's own runs of the bench in both rows gave the same. The row272 figures and those at 25 and 60 C are the sign-off's runs of the bench.

.. list-table:: Shortest working ramp, 20 fF, and the first PC transition of the row238 tables
   :header-rows: 1

   * - cell
     - row238, tt and ss
     - row272, tt and ss
     - row238, ss and 1.6 V at 25 and 60 C
     - first transition, tt and ss
   * - umt_pfal_buf_1
     - 3 and 6 ns
     - 3 and 6 ns
     - 11 and 8 ns
     - 2.5 and 4.5 ns
   * - umt_pfal_and2_1
     - 3 and 8 ns
     - 3 and 8 ns
     - 14 and 10 ns
     - 2.5 and 6.0 ns
   * - umt_pfal_mux2_1
     - 4 and 8 ns
     - 4 and 8 ns
     - 15 and 11 ns
     - 3.0 and 6.0 ns
   * - umt_pfal_xor2_1
     - 4 and 8 ns
     - 4 and 8 ns
     - 16 and 11 ns
     - 3.0 and 6.0 ns
   * - umt_pfal_ao21_1
     - 4 and 8 ns
     - 4 and 8 ns
     - 16 and 11 ns
     - 3.0 and 6.0 ns
   * - umt_2n2n2p_buf_1
     - 4 and 5 ns
     - 4 and 5 ns
     - 7 and 6 ns
     - 3.0 and 4.0 ns
   * - umt_ecrl_buf_1
     - 3 and 5 ns
     - 3 and 5 ns
     - 7 and 6 ns
     - 2.5 and 4.0 ns

Every dual-rail cell meets the 10 ns limit at tt and ss in both rows, and the first block's 25 ns phase at ss and 1.6 V from 25 to 100 C. The series-tree cells (the and2, the mux, the xor2 and the ao21) need 2 to 5 ns more than the buffer at ss, where their two devices in series raise the new rail more slowly. The recovered rail keeps 0.70 V at tt, 0.68 V at ss and 0.74 V at ss and 25 C, at a 30 ns ramp. The planted fault ``buffer_no_recovery`` takes the buffer's recovery devices out, and the buffer's row at 25 C must fail on it. The planted fault ``buffer_narrow_tree`` narrows the buffer's tree devices to 0.52 um, which gives 7 ns at ss, inside the 10 ns row, so that fault stands on the pending list as a listed miss.

Comparison buffers
------------------

umt_2n2n2p_buf_1 and umt_ecrl_buf_1 are the 2N-2N2P and ECRL buffers of "TBAL: Tunnel FET-Based Adiabatic Logic for Energy-Efficient, Ultra-Low Voltage IoT Applications" (section II-D), drawn for the energy study's comparison of the families. Both have cross-coupled hvt pull-ups from PC. The 2N-2N2P buffer pulls each output to VGND through an input nMOS beside a cross-coupled nMOS, and the ECRL buffer through the input nMOS alone. Neither has a path from an input to PC, so both outputs can reach the low rail only through VGND.

Both are sized as the PFAL cells: the input nMOS at 0.65 um, the 2N-2N2P latch nMOS at 0.52 um and the pull-ups at 0.58 um. ``make sizing-buffers`` runs both through four of the sizing study's variants (doc/sizing_buffers.rst). On the extracted row238 cells no variant gives a shorter figure at ss than these sizes (5 ns). With the input nMOS at 0.52 um (variant ``pull``) the figures are the same, and row272 takes one site less (9 against 10), but the data-change figure, which decides the size, is no better, so the PFAL sizes stand. The narrower pull-ups of variant ``today`` give 6 ns at ss for both.

Their first energies come from the sizing study's meter (``umtuck.electrical.cycle_energy``), with every legal vector following every legal vector once after two settling cycles. Energy is drawn from PC and VPWR, with the returned energy counted against it, over each whole cycle.

.. list-table:: Energy per cycle, extracted row238 cells, 25 ns phase, tt, 20 fF on each output, from ``python -m umtuck.electrical.cycle_energy --netlists build/row238/extracted`` at commit ba98710
   :header-rows: 1

   * - cell
     - repeated value
     - flipped value
   * - umt_pfal_buf_1
     - 13.01 fJ
     - 13.68 fJ
   * - umt_pfal_and2_1
     - 14.17 fJ
     - 14.97 fJ
   * - umt_pfal_mux2_1
     - 19.06 fJ
     - 19.85 fJ
   * - umt_pfal_xor2_1
     - 17.62 fJ
     - 18.48 fJ
   * - umt_pfal_ao21_1
     - 15.56 fJ
     - 16.52 fJ
   * - umt_2n2n2p_buf_1
     - 4.69 fJ
     - 29.57 fJ
   * - umt_ecrl_buf_1
     - 4.26 fJ
     - 30.34 fJ

A repeated value costs the two comparison buffers about a third of the PFAL buffer's, and a flipped value more than twice as much, because the rail that they leave at the pull-up's threshold is pulled to VGND when the value flips. The PFAL cells take their recovered rail down to an nMOS threshold into PC, so a flipped value costs them 4 to 6 % more than a repeated one. The energy study compares the families over the phase time, beside sky130_fd_sc_hd__buf_1.

Static cells
------------

umt_inv_1 and umt_buf_2 are characterised on the kit's usual grid of input transitions and loads, with every input-to-output arc. umt_buf_2 is an inverter sized as umt_inv_1 followed by two such inverters in parallel. A single output device of twice the width fits neither row (nMOS at most 0.68 um, pMOS at most 0.58 um), and a device is never folded, so the cell has six devices where the kit's sky130_fd_sc_hd__buf_2 also has six. umt_tie_1 holds HI with a pMOS whose gate is LO and LO with an nMOS whose gate is HI. Its Liberty gives the functions 1 and 0, no arc and one leakage state with no ``when``.

Second opinions
---------------

``make second-opinions`` compares one figure of each kind with a second method and fails outside the stated share, which is tight enough to catch a factor of two or a swapped edge.

.. list-table::
   :header-rows: 1

   * - figure
     - second method
     - allowed
   * - umt_inv_1 fall delay and rise transition, middle of the table, tt
     - a deck of its own with a pulse input, read from ``wrdata`` by numpy
     - 10 %
   * - umt_pfal_buf_1 capacitance of A with PC low, tt
     - the AC capacitance at 19 biases across the swing, integrated over the swing
     - 10 %
   * - umt_pfal_buf_1 PC energy per rise and per fall, middle transition, tt
     - half PC's unloaded charge per rise times the peak, by hand
     - 25 %
   * - umt_pfal_buf_1 setup of A, middle transition, tt
     - a sweep of A's arrival in 0.25 ns steps after a whole simulated cycle, judged from ``wrdata``
     - one step and 10 %
   * - umt_pfal_buf_1 hold of A, middle transition, tt
     - a sweep of A's fall in 0.5 ns steps after a whole simulated cycle, judged from ``wrdata``
     - one step and 10 %
   * - umt_pfal_buf_1 input load of A, tt, as the input-load bench measures it
     - A's wire from the netlist plus its gate's channel and overlaps from the kit's model values, by hand
     - 30 %
   * - umt_pfal_buf_1 energy per repeated and per flipped cycle, 25 ns phase, 20 fF, tt
     - a deck of its own with its own data pattern, integrated by numpy from ``wrdata``
     - 10 %
   * - umt_pfal_buf_1 data-change figure, ss
     - a pipeline of two buffers on four-phase trapezoids (X1 driven by ideal rails, X2 by X1), judged from ``wrdata``, whose figure is the shortest ramp at which both stages read right
     - one ramp step and 25 %
   * - umt_pfal_buf_1 peak body current while PC is low, bodies on PC, 25 ns phase, ss
     - the DC current out of the bodies with Y held at the residual that the data-change bench leaves, from a deck of its own
     - 25 %

The energy meter of ``umtuck.electrical.cycle_energy`` is also held to the hand formula of a capacitor charged through a resistor by a ramp (tests/test_cycle_energy.py, within 1 %).

In the pipeline, X2 on its own reads right at ramps where X1 fails, because a failing X1 leaves both of its rails part way up in X2's wait and they drain X2's old output. A stage driven by a gate that works does not gain this, so the pipeline's figure is taken where both stages read right, and it is the bench's 6 ns at ss in the run named above.

What the sign-off checks
------------------------

signoff's logic, liberty and arcs checks judge the library. Its arcs check simulates each delay and slew table again and compares pin capacitance and leakage. It does not simulate the constraints of a cell that has ``vectors``, nor the energy of the PC pin, because no allowed sequence shows it. Both are the project's to check, and the constraint bench's tests and the second opinions above do so at one point each.

The source cells in row272 are not characterised, so their logic, liberty and arcs rows stay on the pending list. Their data-change rows are judged, on the row272 netlists.
