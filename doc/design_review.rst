Design review
=============

The plan had a design review before any design work, and each later change to the architecture gets one too. The tables below hold each finding with its failing case, its severity, the fix or the reason for none, and the test or run in this project that covers it. A part that is not built yet names the pending row that holds it. Findings R1 to R14 are those of "Design review of the architecture". The runs named here are ``make check`` (pytest, the own rule script, the area check, ``signoff extract`` and ``signoff run`` of both configurations) unless a row says otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - One shared line for nwell, hvtp and the implant split needs a band of 0.65 um (licon.14 + licon + licon.9 + diff/tap.8), not 0.60 um, and the kit's decks do not code licon.9.
     - breaks a requirement
     - Band of 0.65 um with the line 0.47 um above the n diffusion, licon.9 in the rule table, the own KLayout script for licon.9 and the shared line, and signoff reads the drawn GDS.
     - tests/test_template.py (a 0.60 um band and a line 0.005 um low both fail, 0.65 um passes); rules/own_rules.py on every drawn GDS of both rows and tests/test_own_rules.py; signoff drc on build/ROW/gds
   * - R2
     - A poly-contact pad off the track blocks two band tracks, and the buffer's latch needs two lanes where one is free.
     - blocks the mission
     - Pad row on track 1.19 um, pads and contacts are blockages, a run that meets another net's li1 on its track is refused.
     - tests/test_tracks.py (a run on the pad track past a foreign pad, two latch runs on one track, a run over a foreign strap: all refused); signoff drc and lvs on umt_pfal_buf_1
   * - R3
     - Y and Y_N drawn as full mirror images short where the latch crosses.
     - blocks the mission
     - Drawn otherwise than the plan: Y crosses on the high track and Y_N on the low track, both in li1, so the two are mirror images about the pad row with runs of equal length and need neither a poly crossing nor a dummy run.
     - signoff lvs on umt_pfal_buf_1, umt_pfal_and2_1 and umt_pfal_mux2_1 in both rows; tests/test_tracks.py (runs of equal length, split runs that meet at the latch's contact); the balance spec rows balance_pfal_* of both signoff configurations, which ``signoff run`` judges at tt and ss (0.80 %, 0.85 % and 0.55 % in row238)
   * - R4
     - With pipelined inputs the buffer repeats its old value at ramps of 4 ns and less at ss.
     - breaks a requirement
     - Data-change bench and spec row at tt and ss, with Liberty, energy and block ramps above its result.
     - the data-change spec rows data_change_pfal_* of ``signoff run signoff/umtuck.toml`` at tt and ss, with the ss rows listed misses on the pending list (11, 16 and 18 ns); tests/test_data_change.py keeps the buffer's source subcircuit just past its own edge at ss (9.2 ns fails, 9.3 ns works); the Liberty tables start at 0.6 times 1.25 times each cell's figure (tests/test_characterise.py)
   * - R5
     - Liberty with setup and no hold fails signoff's liberty check.
     - breaks a requirement
     - hold_rising on every input, measured by the project's constraint bench.
     - signoff liberty on lib/row238 at tt and ss; the constraint bench's tests in tests/test_constraints.py, with a case 30 % inside each measured setup and hold that fails; the setup of one input compared with a sweep in ``make second-opinions``
   * - R6
     - Tables indexed by the ramp time against 20/80 % thresholds are 39 % off.
     - breaks a requirement
     - Index by the 20 to 80 % transition and drive a ramp of index / 0.6.
     - signoff arcs on every delay and slew table of the four characterised cells at tt and ss
   * - R7
     - Views generated over the committed files make [[rebuilt]] compare a file with itself.
     - breaks a requirement
     - Views under build/ROW/, committed copies in lef/ROW/, [[rebuilt]] pairs each committed glob with its build glob.
     - signoff rebuilt; a run of ``signoff run signoff/umtuck.toml --only rebuilt`` with lef/row238/umt_inv_1.lef edited to SIZE 1.840 failed on that file
   * - R8
     - A swap of S and S_N in the mux's placement changes no connectivity, so the named fault would not be caught.
     - breaks a requirement
     - The fault is a patch to umtuck/draw.py, caught by lvs; vectors from both previous output states.
     - the fault mux_select_swap (tests/faults/mux_select_swap.patch, which exchanges the labels of the mux's S and S_N met1 runs), caught by lvs in the faults check of ``signoff run signoff/umtuck.toml``; the vectors from both previous output states are signoff/logic.toml, which signoff's logic check runs (tests/test_logic.py holds that every legal vector follows a low and a high Y)
   * - R9
     - The residual loss hides any 1/T term, so the hand check against 2RC/T CV^2 misses.
     - breaks a requirement
     - Energy split into residual floor, leakage and ramp excess, with a measured effective R.
     - not built: pending spec:energy
   * - R10
     - Pull-up bodies on VPWR raise the threshold and the energy floor.
     - costs a later redesign
     - VPB stays a pin of its own in every logic cell and the tap ties it to VPWR; the energy study measures both ties.
     - VPB pin in the LEF of every logic cell (signoff lef and lvs); the study is pending (spec:energy)
   * - R11
     - The wire-only balance ignores device capacitance of series against parallel trees.
     - costs a later redesign
     - Per-vector charge in the spread report; a dummy device is allowed in a source subcircuit.
     - The wire row is built: balance_pfal_* spec rows in both configurations, and tests/test_balance.py. The and2 and mux meet it by placement, with no dummy device. Device capacitance is not in that row, and the spread report that covers it is pending (spread).
   * - R12
     - The CI budget left out extraction, the block's simulation and installs.
     - breaks a requirement
     - Full budget with 10 minutes of margin; every step of ``make check`` prints its time.
     - .ci/run and ``make check`` step times, with the block's route as a step of its own
   * - R13
     - A 0.9 V power clock cannot evaluate with hvt pull-ups on VPWR bodies.
     - costs a later redesign
     - A separate cell set chosen by a study; a 0.9 V stretch row now.
     - not built: pending spec:data-change-0v9
   * - R14
     - 3.33 um is not a whole number of 0.34 um tracks.
     - costs a later redesign
     - Track pitch and offset per template; the loader rejects a height that is not whole pitches and tracks that are not symmetric.
     - tests/test_template.py (3.33 um on 0.34 um fails, on 0.37 um passes; asymmetric tracks fail)

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each was then run or checked in this project as its row says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The data-change row names no load, and the shortest working ramp grows with the load, so a cell that passes at 20 fF can fail at a load that Liberty offers.
     - breaks a requirement
     - Run the data-change bench with each output at its Liberty max_capacitance, name that load in the row, and start Liberty, energy and block ramps above the result.
     - The case holds. benches/data_change_load.sp, run at ss on the source subcircuit of umt_pfal_buf_1 with pipelined inputs, works from a 6 ns ramp at 20 fF (4 ns fails) and from 15 ns at 60 fF (10 ns fails), so a 60 fF load breaks the 10 ns limit. The pending row spec:data-change carries the load.
   * - S2
     - No test holds a cell's area to its source's, so a dense cell larger than its source passes every check.
     - breaks a requirement
     - umtuck/area.py compares the LEF areas of both rows in ``make check`` and fails on a larger dense cell that the pending list does not name (area:CELL).
     - tests/test_area.py (a cell one site over fails, equal passes, a listed miss that fits again fails); tests/test_cells.py (sites of both rows); the area step of ``make check``
   * - S3
     - Both rows extract to build/extracted/CELL.spice, so one row's netlist replaces the other's.
     - breaks a requirement
     - ``make extract`` runs each row's extraction in turn and moves its netlists to build/ROW/extracted/ before the next.
     - the extract step of ``make check``; the two rows' netlists of umt_pfal_buf_1 differ in their capacitors
   * - S4
     - Row272 has no track on which a gate contact keeps licon.9 from the kit's psdm at 1.355 um.
     - breaks a requirement
     - Row272 starts psdm at 1.385 um, keeps each poly contact 0.11 um from the cell's sides and starts the p diffusion at 1.565 um.
     - tests/test_template.py (row272 budget); signoff drc and abutment of signoff/umtuck_row272.toml, where each cell meets three kit cells

Review of the drawn rows
------------------------

The change described in "Rows and cells as drawn" had a design review of its own, by a reviewer who read only the specification, the plan and that guide and ran small KLayout and gdstk experiments. Findings C1 to C5 are the reviewer's. The first signoff runs of the change found A1 to A3 before the review. The fix of C1 and C2 had a review of its own, which found D1 and D2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Each PC contact of the n row joins the PC run with an li1 strip that crosses the low, pad and high tracks, so no other net's run can pass it. A parallel tree puts a PC contact between two contacts of one output: in umt_pfal_and2_1 either Y_N is cut off from the latch or split in two, and ao21, mux2 and xor2 have no legal order at all.
     - blocks the mission
     - The n-side PC contacts carry mcons and join on a met1 line on track 0.51, their li1 stops below the low track, and the li1 run joins the line once, at the PC contact that ends the n row.
     - tests/test_tracks.py (a trial umt_pfal_and2_1 in tests/cases plans, with the middle PC contact's li1 below the low track; a row with no PC contact at an end is refused); signoff drc, lvs and lef of umt_pfal_buf_1. The trial umt_pfal_and2_1 was drawn in both rows and the kit's KLayout deck found nothing, in a run of this change outside CI; it is not signed off until the cell is built.
   * - C2
     - In row238 the PC run lies under the VPWR rail, so a via onto it would short to VPWR. PC is reached only where its strips cross a free track, and a cell whose only PC contacts are pull-up sources (umt_ecrl_buf_1, umt_2n2n2p_buf_1) has one such place.
     - breaks a requirement
     - The met1 line of C1 is the PC pin, on track 0.51, its own track. A cell whose clock reaches only the pull-ups has a met1 pad on track 1.87 instead (D1).
     - tests/test_views.py (PC pin on met1 in the LEF); signoff lef
   * - C3
     - Row272 columns placed at plain 0.23 um steps short pads to strips and break poly.2 and npc.2.
     - breaks a requirement
     - None needed. Row272 columns are the constraint graph's positions rounded up to the 0.23 um grid, with the pad-to-strip (0.42 or 0.34 um) and pad-to-pad edges of row238, and npc is one band across the cell. The guide now says so.
     - signoff drc and lvs of signoff/umtuck_row272.toml; tests/test_compact.py (row272 columns on the grid)
   * - C4
     - The VPWR tie's met1 tab keeps met1.spacing from a wire on track 1.87, but a kit via there (met1 to 2.00 um) comes 0.085 um from it.
     - minor
     - The guide states the keep-out, and the tab is part of the VPWR pin in the LEF, so the router sees it.
     - signoff lef (all metal under a PIN or OBS); signoff routed on the first block ("The first block"), whose route and DRC pass
   * - C5
     - Y's run on the high track passes under the pull-ups' PC contact, so a narrow pMOS leaves no room for that contact. The guide's widest-pMOS figure does not show the least.
     - minor
     - The planner refuses the cell, naming the device's line in the subcircuit. With a 0.17 um strip over the contact the pull-ups need W of at least 0.53 um.
     - tests/test_tracks.py (W of 0.525 um refused, 0.53 um passes)
   * - A1
     - A VPWR tie centred 0.09 um below the row238 rail meets its own mirror in the flipped row above (ct.2, li.3).
     - breaks a requirement
     - Tie at 2.2 um on a met1 tab; the template loader checks the tie against its mirror, the mirrored PC run and track 1.87.
     - tests/test_template.py (a tie 0.005 um higher or 0.01 um lower fails); signoff abutment
   * - A2
     - A tap as wide as its licon plus diffusion enclosure sits 0.24 um from a neighbour's diffusion (difftap.3) and lacks licon.7.
     - breaks a requirement
     - The tap is as wide as its licon, with licon.7 along it, 0.145 um from the cell's sides.
     - signoff drc and abutment of both rows
   * - A3
     - Row272 cells beside kit cells: tie mcons off the kit's site grid break ct.2 against the kit's VPWR rail, and the tap's implant islands break nsdm.2 and psdm.1 against the kit's implants.
     - breaks a requirement
     - Row272 has an li1 VPWR rail with an mcon a site and the kit's nsdm line (1.015 um), and the template gives the tap's implant bands.
     - signoff abutment of signoff/umtuck_row272.toml, with three kit cells
   * - D1
     - The ECRL and 2N-2N2P buffers have no PC contact in the n row, so the met1 line of C1 does not exist for them and their only PC shape in row238 is the li1 run under the VPWR rail, the case of C2.
     - breaks a requirement
     - Where the n row has no PC contact, the first pull-up PC contact carries an mcon on track 1.87 under a 0.37 by 0.23 um met1 pad, which is the pin. That contact's li1 already reaches down past 1.785 um for C5.
     - tests/test_tracks.py (a trial umt_ecrl_buf_1 in tests/cases gets the pad, with met1.6 area and met1.spacing to the rail); tests/test_views.py (its LEF has PC on met1). The trial was drawn in both rows and the kit's KLayout deck found nothing, in a run of this change outside CI.
   * - D2
     - The clock's met1 line is 0.11 um from the met1 of a kit via on track 0.85, so the low track takes no via along the line, and the guide did not say so.
     - minor
     - The guide states the keep-out, the line is the PC pin in the LEF so the router sees it, and every other pin reaches track 1.19 or 1.53.
     - tests/test_tracks.py (each signal pin of umt_pfal_buf_1 reaches track 1.19, 1.53 or 1.87)

Review of the and2 and mux layouts
----------------------------------

The layouts of umt_pfal_and2_1 and umt_pfal_mux2_1, with met1 runs for the mux's select nets, runs in pieces and the clock strap ("Rows and cells as drawn"), had two reviews by reviewers who read only the specification, the plan and that guide, and ran the kit's DRC deck, Magic, OpenROAD and ngspice on copies of the built cells. The first (E) reviewed the cells while they changed under it, the second (F) the final drawing before the fix of E1. Findings that both made are listed once.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1, F1
     - Over the mux's latch the PC line, S_N (0.23 um high on track 1.19) and S left 0.45 um gaps in met1, and a via landing needs 0.51 um. OpenROAD stopped with DRT-0073, no access point for Y or Y_N, in both rows and every orientation.
     - blocks the mission
     - S_N runs on track 1.53 as a 0.14 um wire, with its landings on the pad track, so Y and Y_N take a via on track 1.19 over the latch.
     - the access step of ``make check`` (umtuck.access on every cell LEF of both rows) and tests/test_access.py, which keeps the earlier mux LEF in tests/fixtures as a case with no access; OpenROAD pin_access, run outside CI on four muxes and four and2s, one of each in R0, MY, MX and R180, in both rows, found an access point on every pin
   * - E2
     - The guide said that tracks 0.85 and 1.53 stay free across the mux, but S's risers cut track 1.53.
     - costs a later redesign
     - The guide now lists the tracks that each cell leaves to the router.
     - "Rows and cells as drawn", Runs on met1
   * - E3, F3
     - The mux's select pair loads its driver unequally: 1.82 fF of wire on S against 1.07 fF on S_N in row238 (41 %), most of it S's run 0.155 um below the VPWR rail. A buffer driving S and S_N would see its outputs' wire load differ by about 30 %. With S as a 0.14 um wire (after the fix of E1) it is 1.80 against 1.13 fF (37 %). No figure of the plan looks at an input pair's whole load.
     - breaks a requirement
     - The input-load figure now measures it, with a spec row of at most 5 % for every dual-rail cell. The nested select runs follow from the latch-centred order that the outputs need, and the mux still misses (26.9 % at tt in row238).
     - the spec rows balance_load_pfal_* (input_load benches at tt and ss); umtuck:spec:balance_load_pfal_mux2_1 on the pending list
   * - E4, F2
     - The clock-charge figure of the plan fails on the mux (10.7 % in row238, 10.3 % in row272, and 10.9 % and 10.7 % after the fix of E1), because the power clock's li1 run lies over Y's half of the latch only. The wire figure (0.55 %) does not see it.
     - breaks a requirement
     - The mux's clock climbs at both row ends to a met1 line on the top track (the role pc_top), so its met1 mirrors about the pad row, which gives 2.13 % in row238 and 2.76 % in row272. A li1 run over the whole cell, climbing at both ends, gave 5.08 % and 5.68 %.
     - the spec rows balance_clock_pfal_mux2_1 in both configurations; tests/test_tracks.py (the pc_top join and its refusals)
   * - E5, F5
     - The plan's input figure (PC's coupling to an input against its complement) fails on a few aF in every cell, for example A of the buffer (50.2 against 10.5 aF) and A0 of the mux (58 %).
     - costs a later redesign
     - Not in this change. The reviewers propose an absolute floor in aF beside the ratio.
     - pending row spec:balance-inputs
   * - F4
     - With pipelined inputs at ss (1.60 V, 100 C, 20 fF) the extracted and2 works from a 13 ns ramp (12 ns fails) and the mux from 14 ns (13 ns fails), past the 10 ns limit. The mux's schematic already fails at 10 ns.
     - costs a later redesign
     - Not in this change. The data-change bench and the sizing of the trees are their own issue.
     - pending row spec:data-change
   * - E6, F6
     - The guide described an earlier and2, said that every strap leaves tracks free and that both rows balance within 1 %, and the mux subcircuit's comment named a shared PC contact that the drawing does not have.
     - minor
     - Guide and comment corrected.
     - "Rows and cells as drawn"; cells/umt_pfal_mux2_1/umt_pfal_mux2_1.spice

Both reviews found nothing in these: the kit's KLayout deck on the cells and on abutted, flipped and mirrored rows of them in both rows, with kit cells beside them in row272; Magic's DRC (only the latch-up rules, with no tap in the test rows); the strap's enclosures and its spacing to the rail and to its mirror; a transient at tt of both cells in both rows, which evaluated every step right; the and2's pin access and a routed block of and2 cells. Neither found an arrangement of the mux that needs no met1.

Review of the first block
-------------------------

The first routed block ("The first block") had a review by a reviewer who read the specification, the plan and the block's files at the commit that first routed it, and ran the flow, signoff's routed check, OpenRCX and OpenROAD on a copy. Findings G1 to G8 are the reviewer's. G5 to G7 rest on runs outside CI, and G6 on reasoning from the plan, not on a simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - tapcell puts its first tap one distance (12.42 um) from a row's start, so a core of 12.42 um or less gets no tap. At utilizations of 0.70 and more the flow passed and signoff's routed check failed on nwell.4, LU.2, LU.3 and LVS.
     - breaks a requirement
     - umt_tap_1 is also the end cap of every row.
     - the block step of ``make check`` (16 taps, 12 of them row ends); a run of the flow at utilization 0.70 outside CI (core 12.42 um, 12 taps) passed signoff routed
   * - G2
     - write_verilog left out the supply pins, so the cell-set check could not see a tap or a cell whose VPWR or VPB was on a power clock.
     - minor
     - The flow writes the routed netlist with its supply pins, and the check holds VPWR and VPB to VPWR and VGND and VNB to VGND on every instance.
     - tests/test_block.py (a tap's VPWR on PC0 and a cell's VPB on PC1 fail, swapped supplies fail)
   * - G3
     - The model tests used only the true rails, so an inverter fed from the wrong input (inv_a from b) passed.
     - minor
     - The test evaluates the inverters and checks that every dual-rail input pair is complementary for every vector.
     - tests/test_block.py (with inv_a fed from b, in a run outside CI, the test failed)
   * - G4
     - The cell-set check refused a bus bit (``.A(k[0])``), which write_verilog writes for a bus port.
     - costs a later redesign
     - Bus declarations are read bit by bit and a connection may name a bit.
     - tests/test_block.py (tests/cases/block/bus.v)
   * - G5
     - The router does not keep a pair's rails alike. OpenRCX on the routed block gave ab 0.79 against ab_n 1.56 fF, m1 1.73 against m1_n 3.52 fF, and y 1.55 fF to PC3 where y_n has 0.14 fF.
     - costs a later redesign
     - None yet. The plan's block balance report is not built.
     - pending row block-balance
   * - G6
     - The model had both outputs at 0 while PC3 is low, but the rail that was high keeps a residual near 0.8 V because p3_mux's inputs fell during its hold. The model also had no sequence of vectors or input window.
     - costs a later redesign
     - The model leaves the high rail unjudged while PC3 is low, and ``sequence`` gives the outputs of one vector a cycle with the input window of phases 0 to 2 (phases 0 and 1 before K1).
     - tests/test_block.py (outputs and a two-vector sequence worked by hand); the block's simulation is pending (block-simulation)
   * - G7
     - The route's time moved from 13 s to 144 s with the utilization and the placement density, on one thread.
     - costs a later redesign
     - None needed for this block (under 30 s in CI). A larger block is timed before it goes into CI.
     - the block step time of ``make check``
   * - G8
     - A failed cell-set check left a new first.odb beside an old first.gds, which a later ``signoff run`` would judge as a pair.
     - minor
     - ``make block`` empties build/block before the flow.
     - the Makefile's block target

At the reviewed commit the reviewer also found these sound: the latch-up distance (12.02 um at worst against 15 um), the route at utilizations from 0.40 to 0.90, the flow's stop on a violation left by the router, the merged GDS (each master equal to its drawn GDS on every layer), and the netlist's phases.


Review of the balance figures
-----------------------------

The first cells' extracted netlists showed that the whole-wire figure misses the charge that the power clock supplies. "Design review of the architecture", section Review of the balance figures, records the findings below, and "umtuck architecture", section Balance and spread, now asks for three balance figures. The figures quoted here are those of ``umtuck.electrical.balance`` on the row238 netlists of ``make extract``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - A capacitor between PC and an output rises with the clock when that output rises, so PC charges it only while the output stays low. The buffer's whole wire is 0.726 against 0.720 fF (0.80 %), while the wire that PC charges is 0.652 against 0.793 fF (17.7 %), since PC couples 0.169 fF to Y and 0.096 fF to Y_N.
     - breaks a requirement
     - A second figure, the clock charge: each output's wire to every net but PC, plus PC's capacitance to its twin. It is held to 5 % at tt and ss, and a simulation with the two PC couplings exchanged gives its second opinion.
     - spec rows balance_clock_pfal_* in both configurations; tests/test_balance.py (5.05 % fails and 4.95 % passes with the whole wire equal, a larger coupling on Y and on Y_N both caught, a missing coupling read as 0 and said, no PC fails); ``make clock-charge`` (tests/test_clock_charge.py for its parts). The buffer and the mux miss the row in both configurations and stand in the pending list (umtuck:spec:balance_clock_pfal_buf_1 and _mux2_1, umtuck-row272 likewise).
   * - R16a
     - After a data change the twin falls from its residual of about 0.8 V while PC rises, so its capacitance to Y and to PC swings about 2.6 V. The static figures read the same for a changed and a repeated value.
     - costs a later redesign
     - The static figures stand for a repeated value only. The spread report simulates every legal vector after every legal vector.
     - not built: pending spread
   * - R16b
     - The high input falls to its residual while PC holds, so PC pays for its capacitance to that input. The buffer has 0.050 fF from PC to A and 0.010 fF to A_N.
     - breaks a requirement
     - A third figure compares PC's capacitance to each input with that to its complement rail, worst pair by ratio, held to 5 %.
     - spec rows balance_inputs_pfal_* in both configurations; tests/test_balance.py (5.05 % fails and 4.95 % passes, the worst pair and the largest difference picked in either order, an uncoupled pair and an uncoupled rail said, no pair fails). All three cells miss the row in both configurations and stand in the pending list.
   * - R16c
     - Internal nodes of a function tree rise to different voltages for two vectors that both raise Y, which a figure per output cannot see.
     - costs a later redesign
     - The spread report over every vector pair.
     - not built: pending spread
   * - R16d
     - In a block, a neighbour or a route couples an output to one of the other three power clocks, which moves against the cell's own clock, and a cell's extraction cannot see it.
     - costs a later redesign
     - The block's extraction is read for each dual-rail instance's coupling to the other clocks.
     - not built: pending block-balance, which holds the first block's figures from the review of that block (G5)
   * - R16e
     - A ratio alone can be diluted, since matched dummy wire on both outputs lowers it without changing the difference.
     - breaks a requirement
     - Each figure is printed as a ratio and as a difference in aF, and no dummy wire is added to an output only to lower a ratio. A dense cell whose spread is worse than its source's is a listed miss.
     - ``umtuck.electrical.balance`` prints ``wire_``, ``clock_`` and ``inputs_difference_af`` beside each mismatch (tests/test_balance.py); no cell has dummy wire. The spread comparison is pending (spread).


Review of the measured cells
----------------------------

"Design review of the architecture", section Review of the measured cells, records findings R17 to R24 from simulations of the extracted row238 cells and the first block. The table gives what covers each in this project today. The figures quoted are those of the data-change bench in ``make characterise`` (20 fF on each output).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - The recovered output keeps a residual, which a flipped value must overpower, so the series-tree cells need more than 10 ns at ss, and a flipped value costs about three times a repeated one.
     - breaks a requirement
     - Sizing chosen by a study with the data-change bench; the spread report splits repeated and flipped cycles.
     - the data-change spec rows data_change_pfal_* at tt and ss (4, 6 and 6 ns at tt; 9, 13 and 15 ns at ss after the sizing study, with the and2 and mux ss rows listed misses on the pending list); ``make sizing-study`` (doc/sizing.rst) with the energy of repeated and flipped values per variant; tests/test_cycle_energy.py and the second opinion of the energy per cycle; the spread report is pending (spread)
   * - R18
     - An input rail that carries more wire than its complement unbalances the gate that drives it, and no figure covers it.
     - breaks a requirement
     - A fourth balance figure on each input rail's load.
     - umtuck.electrical.input_load with the spec rows balance_load_pfal_* in both configurations; tests/test_balance.py and tests/test_input_load.py; the hand sum of ``make second-opinions``
   * - R19
     - The router gave a pair's rails and their couplings to other clocks very different loads in the first block.
     - costs a later redesign
     - The block's balance report.
     - not built: pending block-balance
   * - R20
     - The data-change figure had no single definition and no pass threshold.
     - breaks a requirement
     - The 0 to 100 % PC ramp of one phase, rails judged at 80 % and 20 % of the PC peak; the Liberty tables start at 0.6 times it or more; the block's phase lies inside them.
     - tests/test_data_change.py (the judge just past and just under 80 % and 20 %); tests/test_characterise.py (the first PC transition is 0.6 times 1.25 times the figure); tests/test_liberty.py (0.6 times the block's 25 ns phase lies inside every dual-rail table of lib/row238 at both corners)
   * - R21
     - Sizing alone does not bring the and2 under 10 ns at ss.
     - breaks a requirement
     - A study of sizing and the body tie; the ss rows stay listed misses until a drawn change meets them.
     - ``make sizing-study`` (doc/sizing.rst): on the extracted cells the best sizing that both rows draw gives 13 ns (and2) and 15 ns (mux) at ss, and the bodies on PC give 6 and 7 ns; the ss rows of the and2 and the mux stay on the pending list with both figures
   * - R22
     - Widening only the series devices loads one rail of each pair more than the other.
     - costs a later redesign
     - The input-load figure uses the characteriser's pin capacitance; sizing keeps equal gate area on both rails.
     - the sizing study sets every tree device of a variant to one size, so both rails of each pair keep equal gate area (tests/test_sizing.py); the input-load figure reads each rail's charge over swing by the characteriser's own points, and prints the wire-only part beside it; the and2 misses on A in row238 (5.30 % at tt with the 0.65 um tree), mostly by device, with its wire 12 aF apart, and stands on the pending list
   * - R23
     - Comparing a dense cell's whole deviation with its source's penalises compaction.
     - costs a later redesign
     - Compare within repeated cycles and within flipped cycles, with 0.005 as the tolerance.
     - not built: pending spread
   * - R24
     - The energy rows left the buffer's data pattern open.
     - breaks a requirement
     - The rows flip the buffer's input every cycle against buf_1's one rise and one fall a cycle.
     - not built: pending spec:energy

Review of the Liberty in use
----------------------------

"Design review of the architecture", section Review of the characterised cells and of the plan for the study, the spread and the proof, records R31 from an OpenSTA run of block/first.v set up as a user would set it. The figures quoted are those of ``make timing`` in the fresh-clone run at commit f560ae0, with the comparison buffers, umt_buf_2 and umt_tie_1 in the block ("Timing a four-phase block" in "Characterisation, Liberty and Verilog").

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R31
     - Every pin took the library's default_max_transition of 1.5 ns while a dual-rail output follows its PC ramp, so with a 15 ns clock transition all 18 PFAL outputs of the first block failed max slew by about 13.5 ns.
     - breaks a requirement
     - Every pin of a dual-rail cell carries a max_transition that its tables cover (PC and each input rail the last PC transition, each output the largest value of its rise_transition table), block/first.sdc sets the four power clocks, and the characterisation guide says how. Hold between dual-rail gates has no arc to time and stays pending (timing-hold-chain).
     - tests/test_timing.py runs block/timing.py on block/first.v and block/first.sdc at tt and ss and fails on any setup, hold, max-slew, max-capacitance or clock-pin violation (worst setup slack 11.34 ns at tt and 9.431 ns at ss, worst hold slack 28.827 and 26.06 ns, every PC pin 15 ns against 50 ns); a clock transition just past the PC pins' 50 ns, a load of 0.0201 pF on y against 0.02 pF, a missing Liberty and a garbled report all fail; tests/test_liberty.py holds each written limit to its tables, just inside and just past, and refuses a garbled or missing table

Review of the balanced clock joins
----------------------------------

The clock roles pc_strap (the buffer) and pc_ends (the mux, a li1 run above the p diffusion that climbs at both row ends) and the input-load figure had a review by a reviewer who read only the specification, the plan, "Rows and cells as drawn", "Output balance" and the cells as built, and ran the flow, the balance and input-load commands, Magic extractions of abutted cells and ``make block`` on a copy at commit 3af0655. Findings H1 to H9 are the reviewer's. Some of them were about the documents and the pending list at that commit, which were still being written. After the review the mux was placed again with the role pc_top and the role pc_ends was dropped, so H2 to H4 describe a drawing that no cell has now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The mux's input-load row failed with no pending row, so both configurations ended in SIGNOFF FAIL (26.86 % at tt, 27.07 % at ss in row238; 23.51 % and 23.70 % in row272). S's wire is 1.878 fF against 1.133 fF, 0.604 fF of it to VPWR.
     - blocks the mission
     - The mux was placed again: the Y_N tree repeats the Y tree, so the select runs are equally long, and S on the low track and S_N on the high track each lie one pitch from a PC line. S is now 2.459 fF against 2.431 fF on S_N, and the worst pair (A1) gives 4.11 % in row238 and 4.33 % in row272.
     - the spec rows balance_load_pfal_mux2_1 in both configurations
   * - H2
     - pc_ends does not bring the mux within 5 % (5.08 % in row238, 5.68 % in row272), because Y crosses the latch on the high track, nearer the run. A buffer drawn with pc_ends gave 9.44 % and 11.62 %. The guide said the run balances the halves.
     - breaks a requirement
     - The mux now has the role pc_top, whose two met1 lines mirror about the pad row: 2.13 % in row238 and 2.76 % in row272.
     - the spec rows balance_clock_pfal_mux2_1 in both configurations
   * - H3
     - pc_ends raises PC's coupling to S from 0.248 to 0.351 fF, since the run now lies over S's met1 along the whole cell; the inputs row's worst pair became S (47.94 %, 168 aF).
     - breaks a requirement
     - With pc_top, S on the low track and S_N on the high track each lie 0.34 um from one of PC's lines: 0.24 % on S. The data pairs now miss by 1.9 aF (A0, 17.18 %), because each output's run covers one data pad of its tree.
     - umtuck:spec:balance_inputs_pfal_mux2_1 on the pending list; "Output balance"
   * - H4
     - A buffer with one PC contact at a row end drew under pc_ends without a word and behaved as pc.
     - costs a later redesign
     - pc_ends was dropped. pc_top, which replaced it, is refused unless PC contacts end the n row at both ends.
     - tests/test_tracks.py::test_clock_top_role_needs_both_row_ends
   * - H5
     - The input-load points averaged six edges, two of which raised an input while PC was high, which a four-phase pipeline never does, and held the other pairs low. Driven as a pipeline, the and2's B pair is 6.8 % on average (12.6 % at its worst vector), where the figure gave 0.32 %.
     - breaks a requirement
     - The characteriser and the input-load figure now drive every legal vector as a pipeline does: the high rails rise together with PC low and fall together with PC high while the latch holds the value. The figure compares the means, which are the Liberty's, and prints the worst single vector beside them. Gating on the worst vector would fail the mux's A pairs at 14 % with equal wire, a dependence on the other inputs' data that the spread report judges.
     - tests/test_input_load.py (the points of the and2, the pairing of cases); tests/test_balance.py (means and worst case in either order); the and2 in row238 now misses at 5.25 % on A, and its B pair gives 2.04 % on average and 13.82 % at its worst vector
   * - H6
     - The mux's end climbs couple PC to an abutting cell's pins: 10.6 aF to A and 20.0 aF to Y of a buffer on its right, 0 aF with the left climb only.
     - costs a later redesign
     - None in the cell; a neighbour's clock is a block figure.
     - not built: pending block-balance
   * - H7
     - "Output balance" and "Rows and cells as drawn" quoted the figures of the earlier joins (the buffer at 17.73 %, the hand check at 168.98 aF, the clock-charge simulation at 11.5905 fC, y_n_route_longer at 8.36 %), and gave no input-load results.
     - minor
     - Both guides were rewritten from the new run.
     - the run that "Output balance" names
   * - H8
     - The one-pitch route fault now leaves the buffer at 4.998 % (printed 5.00), against the 3.25 % that the pending row gave.
     - minor
     - The row gives the new figure.
     - umtuck:faults:y_n_route_one_pitch on the pending list
   * - H9
     - A buffer with its pull-ups on VPWR under pc_strap was refused with a message about row n, although PC ends the n row at both ends.
     - minor
     - The message names the role.
     - tests/test_tracks.py::test_clock_role_without_a_pull_up_says_so

The reviewer found nothing in these: DRC, abutment, LVS and LEF of both rows; a gap scan of li1 and met1 over every pair and flip of the cells (0.29 um of li1 and 0.23 um of met1 at the tightest); the strap's 0.155 um to the VPWR rail; pc_strap refused on the mux, whose S run passes the strap; pin access (the buffer's Y_N keeps 2 landings, A and A_N 1 each) and a routed first block with no violation; the faults buffer_clock_column, y_n_route_longer, mux_select_swap and dropped_spacing_edge.

Review of the mux's second placement
------------------------------------

The mux's second placement (the Y_N tree repeating the Y tree, S on met1 on the low track, S_N on the high track) and the clock role pc_top had a review by a second reviewer, who had no part in them and read only the specification, the plan, "Rows and cells as drawn", "Output balance" and the cells as built. The reviewer ran the flow, the balance and input-load commands, ``make block`` and signoff's drc, lvs, abutment, lef and routed checks on a copy at commit 4e771bd. Findings I1 to I3 are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - A high input that falls while the gate holds draws charge from PC through its coupling to the high output. The mux's select runs couple unequally to the outputs (S 70.2 aF to Y and 118.9 aF to Y_N, S_N 101.6 aF to Y and 48.8 aF to Y_N in row238), so the sum over a vector's high inputs runs from 57.4 to 172.3 aF over the eight vectors (55 to 176 aF in row272; the and2 58 to 108 aF). The inputs row reports only PC's own coupling, 1.9 aF apart.
     - costs a later redesign
     - None in this change. "Output balance" now says what the inputs row leaves out. The charge of a falling input depends on the vector, which is the spread report's to simulate.
     - not built: pending spread
   * - I2
     - The guide and the row238 template gave the clock's li1 run above the p diffusion as the reason for the VPWR tie's height, but no dual-rail cell drawn now has that run; the and2 falls back to a strap, the buffer has one, and the mux has its top line.
     - minor
     - The guide and the template's comment say the run belongs to the role pc and that no drawn cell has it.
     - "Rows and cells as drawn", Supplies
   * - I3
     - The guide said that the router keeps track 1.19 across the mux, but the four select landings on track 1.19 cut it, so no met1 track crosses the cell.
     - minor
     - The guide says that every wire across the mux needs met2 or above, and where tracks 0.85 and 1.53 are open.
     - "Rows and cells as drawn", Runs on met1

The reviewer found nothing in these: drc, lvs, abutment, lef and routed of signoff; the top line's 0.155 um to the VPWR rail and a router via on it at exactly 0.14 um; neighbours' VPWR tabs at least 0.20 um in x from the line's ends; the flipped row above; pin access in both rows and the router's access to A1, A0_N, S, S_N and PC in the block; the refusals of pc_top; the fault mux_select_swap, still caught by lvs; and the balance and input-load figures, which it reproduced. It noted that PC couples 0.64 fF to each select, so S is a 2.46 fF pin against about 0.74 fF for a data pin, and each PC rise moves about 2.3 fC through these couplings, the same for either select value.


Review of the sizing study
--------------------------

The sizing study, the energy per cycle, the body tie on PC in simulation, the wider devices and the pipeline second opinion of the data-change figure had a review by a fresh reviewer, who read only the specification and the plan and then read and ran the change at commit c5b37d8 in a copy of its own (one cell at one corner at a time, with the study's trial output for the rest). Findings J1 to J8 are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - The second opinion's driven stage X2 read right from 5 ns against the bench's 9 ns at ss only because its driver X1 was failing and left both of X2's input rails part way up in X2's wait. In a chain of three extracted buffers at ss, the stage driven by a working stage fails from 5 to 8 ns and reads right from 9 ns, as the bench does (at 8 ns it ends evaluate at 0.23 and 1.08 V against the bench's 0.235 and 1.069 V). The listed miss, its Makefile case and its test rested on that.
     - costs a later redesign
     - The pipeline's figure is the shortest ramp at which both stages read right; the listed miss, the Makefile case and the second run are gone.
     - tests/test_second_data_change.py (the figure takes both stages in eight orders of X1, X2 and the bench; at ss X2 alone reads right at 5 ns while the pipeline's figure is the bench's 9 ns); ``make second-opinions``
   * - J2
     - The second-opinions target took any exit status 1 of the X2 run, a Python crash among them, as the listed disagreement and passed.
     - breaks a requirement
     - Gone with J1: the target runs the comparison once and fails on any non-zero status.
     - ``make second-opinions``
   * - J3
     - The body current was read at a 25 ns phase only, while bodies on PC are meant for 5 to 7 ns phases, and the current grows as the phase shortens (buffer at ss 0.94 uA peak at 25 ns, 2.70 uA at 10 ns and 4.08 uA at 7 ns).
     - costs a later redesign
     - The study reads the body current at the block's 25 ns phase and at a phase of each cell's own shortest ramp, at tt and ss, and the guide quotes the larger.
     - ``make sizing-study`` (doc/sizing.rst); tests/test_sizing.py (the table's two phases)
   * - J4
     - The body current had no second opinion, and the subcircuits' rows were wrong because the subcircuits give the drains no area (0.976 uA at tt and 0.066 uA at ss, against 0.296 and 0.938 uA extracted).
     - breaks a requirement
     - ``make second-opinions`` compares the peak with the DC current out of the bodies with Y held at the bench's residual, from a deck of its own; the study prints body currents of extracted cells only.
     - ``make second-opinions``; tests/test_second.py (the junction current grows with the residual); tests/test_cycle_energy.py (the peak is the greatest wait in either order)
   * - J5
     - The study took every ValueError of the generator as a refusal, so a crash in the generator read as "refused" and the variant went on to its subcircuit only.
     - costs a later redesign
     - The study takes only the generator's InputError (with its RoutingError) as a refusal.
     - tests/test_sizing.py (both refusals recorded, and a crash of the generator raised)
   * - J6
     - The study file took any positive W and L, so a 0.653 um tree was drawn with a diffusion edge off the 5 nm grid, and an L of 0.10 um was drawn.
     - minor
     - The study file refuses sizes off the 0.005 um grid and below 0.42 by 0.15 um, and the generator refuses a W or L off the manufacturing grid.
     - tests/test_sizing.py and tests/test_source.py (0.653 um refused, 0.655 um drawn; L 0.10 um refused)
   * - J7
     - The guide was not in the commit, named a run that had not made its tables, and rounded two ranges (the residual falls 2 to 3 mV at tt, and the buffer's flipped value gains 1.04 fJ).
     - minor
     - The guide names the run of ``make sizing-study`` that wrote its tables, and its ranges are read from them.
     - doc/sizing.rst
   * - J8
     - Nothing tested the generated tables, the study ran an ss energy deck for every variant and threw it away, and the Makefile ran the pipeline and the bench twice.
     - minor
     - A table test, the ss energy deck only for the body current, and one pipeline run.
     - tests/test_sizing.py (the tables name the run and each refusal)

The reviewer found nothing in these: the energy second opinion (12.614 against 12.633 fJ repeated, 33.12 against 33.13 fJ flipped), the committed tests of the affected parts, the guide's figures against the study's output apart from J7, equal gate area on both rails of each pair, row272's input-load row with the wider devices, and the refusal of a gate column of two lengths in either order. It also ran a 0.65 um latch nMOS on the and2 subcircuit at ss with the wider tree and pull-ups, which gave 11 ns as the 0.52 um latch does.

Review of the recovery devices
------------------------------

The data_change_range rows found the case below on the cells of commit 19ddd5a. The fix had a review by a reviewer who read only the specification and the plan and simulated the cells' netlists with the new devices, and its open findings stand on the pending list (data-change-cold, data-change-mismatch, data-change-fanout).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - At ss, 1.6 V, 25 C the recovered rail kept the hvt threshold, 0.92 V, above what the tree lifts; series-tree cells failed 25 ns.
     - breaks a requirement
     - Recovery nMOS, output to PC.
     - data_change_range rows; fault buffer_no_recovery

Review of the static-input window
---------------------------------

The finding below changed the first block's input window. It was found with a transistor run of the block outside the project's benches, which is not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - Static inputs changing early in phase 2 flip p0_and_cd in its recover, and p1_buf_cd, holding, is pulled over; OpenSTA met every hold.
     - breaks a requirement
     - Inputs change in phase 3 only.
     - block/first.sdc; pending block-simulation
