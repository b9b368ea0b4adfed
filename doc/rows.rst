Rows and cells as drawn
=======================

This guide gives the row templates and the cell structure that umtuck draws today. It follows "umtuck architecture", sections Row templates and Vertical budget of row238, and states where the drawn rows settle what the plan leaves open.

Vertical structure
------------------

Both rows put the poly-contact row on track 1.19 um. A gate pad is a 0.17 um licon with poly enclosure 0.05 um across and 0.08 um along the gate, and li1 enclosure 0.08 um across and none along it, so a pad blocks only its own track. The n diffusion starts 0.235 um above the cell's bottom edge and the p diffusion starts at the template's p line; both grow upward by the device's W.

.. list-table::
   :header-rows: 1

   * - figure
     - row238
     - row272
   * - height, site
     - 2.38 um, umt_row238 (0.46 um)
     - 2.72 um, unithd (0.46 um)
   * - met1 tracks
     - 7, pitch 0.34 um from 0.17 um
     - 8, pitch 0.34 um from 0.17 um
   * - nwell line
     - 1.385 um
     - 1.305 um (the kit's)
   * - nsdm top
     - 1.385 um
     - 1.015 um (the kit's)
   * - psdm bottom
     - 1.385 um
     - 1.385 um
   * - hvtp line
     - 1.385 um
     - 1.25 um (the kit's)
   * - n diffusion
     - 0.235 um to at most 0.915 um
     - 0.235 um to at most 0.89 um
   * - p diffusion
     - 1.565 um to at most 2.145 um
     - 1.565 um to at most 2.485 um
   * - widest nMOS, pMOS
     - 0.68 um, 0.58 um
     - 0.655 um, 0.92 um
   * - power clock pin
     - met1 on track 0.51 um, 1.87 um or both
     - met1 on track 0.51 um, 1.87 um or both
   * - power clock li1 run with the role pc (centre)
     - 2.13 um
     - 2.21 um
   * - VPWR tie (mcon centre)
     - 2.20 um, on a met1 tab
     - li1 rail with an mcon a site, as the kit's
   * - column grid
     - 0.005 um
     - 0.23 um

In row272 psdm starts at 1.385 um rather than the kit's 1.355 um, so that a contact on track 1.19 keeps licon.9, and each poly contact keeps 0.11 um from the cell's sides, so that the psdm of an abutting kit cell does too. Its p diffusion starts at 1.565 um, 0.055 um above what the rules allow, so that both rows place the p contacts alike.

Column grid
-----------

Both rows take their columns from the same rule-derived constraint graph. Two li1 shapes of one net in neighbouring columns are spaced there like shapes of two nets wherever they face each other beyond the run that joins them, because li.3 spaces the notch between them too. A recovery gate's pad beside its own output's full-height contact at the latch (in the mux and the ao21) is such a pair. Row272 rounds each column up to a 0.23 um grid, the half-site grid of the symbolic placement, and row238 rounds it up to the 0.005 um manufacturing grid. Drawn on the manufacturing grid, row272 takes the same number of sites as row238 for each cell measured below but umt_pfal_xor2_1, which takes one site less there (see Met1 lines and a climbing clock). The saving in sites therefore comes from the source grid, and row238 adds its lower height of 2.38 um against 2.72 um.

You can draw a row on another column grid without a template of its own, for example ``python -m umtuck.build --row row272 --grid 0.005 --out build/grid``. The grid must be a positive whole multiple of 0.005 um, and any other value stops the build with exit status 2. ``make draw`` draws every cell of row272 on the 0.005 um grid into build/grid/row272/gds, and ``make own-rules`` runs the project's rule script on them with the row272 template. These copies get no Magic views, no LEF and no signoff DRC or LVS. ``make area`` reads their widths from the boundary (235/4) of each GDS and prints them beside both rows. Its verdict still holds each row238 cell to the area of the same cell in row272.

The figures below come from the area step of ``make check`` in the fresh-clone run of ``.ci/run`` at commit ba98710, whose own-rules step found no violation in the grid copies.

.. list-table::
   :header-rows: 1

   * - cell
     - row272 sites
     - row272 on 0.005 um, sites
     - row238 sites
     - row272 area (um2)
     - row272 on 0.005 um, area (um2)
     - row238 area (um2)
   * - umt_pfal_buf_1
     - 12
     - 9
     - 9
     - 15.0144
     - 11.2608
     - 9.8532
   * - umt_pfal_and2_1
     - 16
     - 12
     - 12
     - 20.0192
     - 15.0144
     - 13.1376
   * - umt_pfal_mux2_1
     - 22
     - 16
     - 16
     - 27.5264
     - 20.0192
     - 17.5168
   * - umt_pfal_xor2_1
     - 23
     - 17
     - 18
     - 28.7776
     - 21.2704
     - 19.7064
   * - umt_pfal_ao21_1
     - 21
     - 17
     - 17
     - 26.2752
     - 21.2704
     - 18.6116
   * - umt_2n2n2p_buf_1
     - 10
     - 7
     - 7
     - 12.5120
     - 8.7584
     - 7.6636
   * - umt_ecrl_buf_1
     - 10
     - 7
     - 7
     - 12.5120
     - 8.7584
     - 7.6636
   * - umt_inv_1
     - 4
     - 3
     - 3
     - 5.0048
     - 3.7536
     - 3.2844
   * - umt_buf_2
     - 9
     - 7
     - 7
     - 11.2608
     - 8.7584
     - 7.6636
   * - umt_tie_1
     - 5
     - 4
     - 4
     - 6.2560
     - 5.0048
     - 4.3792
   * - umt_tap_1
     - 1
     - 1
     - 1
     - 1.2512
     - 1.2512
     - 1.0948
   * - umt_fill_1
     - 1
     - 1
     - 1
     - 1.2512
     - 1.2512
     - 1.0948

Each PFAL cell carries two more devices than the plan's count, its recovery nMOS (see "Characterisation, Liberty and Verilog", section Data change), and each takes a gate column and mostly a contact of the n row: the buffer and the and2 take 2 sites more in row238 than without them and the xor2 and the ao21 3 more, against ``python -m umtuck.build`` at commit 12898e7. The mux puts them in the diffusion breaks that it had beside its latch and keeps 16 sites in row238.

Supplies
--------

Every cell has the two 0.48 um met1 rails and an li1 VGND rail with one mcon a site. Row272 has an li1 VPWR rail of the same kind, so that its cells abut the kit's in rows flipped either way. Row238 has no li1 VPWR rail, because a cell whose power clock has the role pc puts the clock's li1 run just above the p diffusion, under the VPWR rail. In row238 that run (2.045 to 2.215 um) sits 0.33 um from the same run of the flipped row above, and a VPWR tie at 2.2 um keeps ct.2 from its own mirror and li.3 from that run. Of the dual-rail cells drawn now, only umt_pfal_xor2_1 has that run (see Met1 lines and a climbing clock). The comparison buffers have no PC contact in the n row, so their clock is a met1 pad on the pull-ups' shared contact. The buffer's strap, the and2's strap and the mux's top line join the pull-ups on met1, and their pull-up contacts' li1 ends at 2.115 um. The rail does not enclose a tie at 2.2 um, so the tie has a met1 tab down to 2.085 um. The tab keeps met1.spacing from a 0.14 um wire on track 1.87, but not from the met1 of a via there, so a via on track 1.87 must keep about 0.42 um in x from a tie. The tab is part of the VPWR pin in the LEF, so the router sees it.

The pMOS bodies are on VPB, and umt_tap_1 ties the nwell to VPWR through an n tap and the substrate to VGND through a p tap, each in an implant island that the template gives as bands. In row272 the bands keep implant.spacing from the kit's nsdm and psdm beside the tap. The tap cell's schematic has only VGND and VPWR, as a tap's well labels would share those nets and lose their LEF pins.

Routing inside a cell
---------------------

A net whose contacts and pads are not all in one column gets a horizontal li1 run on a track role of its placement: low (0.85 um), pad (1.19 um), high (1.53 um), pc, pc_strap or pc_climb. The clock role pc_top and the met1 roles below draw no li1 run. Every contact and pad of the net joins the run with a vertical li1 strip at its column. A diffusion contact stacks its licons clear of any other net's run that passes over it, and a run may pass no other net's li1 on its track. A gate pad stands upright (li1 0.17 um wide) unless another net's run passes it on the low or high track, when it lies flat along the pad row.

The power clock has met1 inside every cell that has one, and a select net of umt_pfal_mux2_1 has met1 too (see Runs on met1). The power clock's contacts in the n row carry an mcon on track 0.51 and join on a met1 line there, which is the PC pin, so their li1 stops below the low track and other nets' runs pass over them. With the role pc, the pull-ups' PC contacts join the li1 run above the p diffusion, and that run comes down to the met1 line once, at the PC contact that ends the n row. With the role pc_top the PC contacts at both ends of the n row climb in li1 only to an mcon on track 1.87, and a second met1 line there joins them and an mcon over every pull-up PC contact, with no li1 run above the p diffusion. With the role pc_strap, or where no PC contact ends the n row, the line is strapped to the pull-ups instead (below). A cell whose power clock reaches only the pull-ups (the ECRL and 2N-2N2P buffers) has no met1 line, and its first pull-up PC contact carries an mcon on track 1.87 under a met1 pad of 0.37 by 0.23 um, which is its pin. With the role pc_climb there is no line on track 0.51 either, and every PC contact of the n row climbs in li1 to the run above the p diffusion (see Met1 lines and a climbing clock).

The met1 line 0.395 to 0.625 um high keeps met1.spacing from a wire on track 0.85, but not from the met1 of a via there, so the router can put no via on track 0.85 along the line. Every other pin reaches track 1.19 or 1.53 as well.

umt_pfal_buf_1 places the latch in the middle of the n row on VGND, with the two pull-ups above it. Each tree device shares its PC contact with its output's recovery device, which ends the row on that output:

.. code-block:: text

   n:  Y  XMR1  PC  A  Y  XMN1  VGND  XMN2  Y_N  A_N  PC  XMR2  Y_N
   p:                  Y  XMP1  PC    XMP2  Y_N

Y runs on the low track out to its end contact, as Y_N does, and crosses the latch on the high track, so the two outputs need no poly jumper and each input pad has its output's run below it. Its power clock has the role pc_strap and joins the pull-ups through the strap at the latch. With a PC contact at the left row end and the role pc, the clock's li1 would climb there and run above the p diffusion only as far as the latch, over the half of the cell that holds A and Y. The planted fault ``buffer_clock_column`` draws the buffer that way, and the clock-charge row must fail on it (see "Output balance").

umt_pfal_and2_1 ends its n row on PC at both sides, with each recovery device beside its output's outer contact. A diffusion break parts the series tree's PC contact from the latch's Y contact, and the parallel tree puts a PC contact between its two Y_N contacts:

.. code-block:: text

   n:  PC  XMR1  Y  B  ~n1  A  PC | Y  XMN1  VGND  XMN2  Y_N  A_N  PC  B_N  Y_N  XMR2  PC
   p:                               Y  XMP1  PC    XMP2  Y_N

Each output so has a contact near a cell end and one at the latch, and both reach their outer contacts on the low track. The power clock joins its pull-ups through a strap, because with the role pc a li1 run from one row end would lie over one half only.

umt_pfal_ao21_1 has a node in each tree that joins three devices: n1 in the Y tree (A1 from PC, A2 to Y) and n2 in the Y_N tree (B1_N from PC, A1_N and A2_N to Y_N). Each of these nodes is contacted twice, once on each side of a diffusion break, and joins on the low track. The recovery devices end the row on PC at both sides, as in the and2.

.. code-block:: text

   n:  PC  XMR1  Y  A2  n1 | n1  A1  PC  B1  Y  XMN1  VGND  XMN2  Y_N  A1_N  n2  B1_N  PC | n2  A2_N  Y_N  XMR2  PC
   p:                                        Y  XMP1  PC    XMP2  Y_N

Each output so has a contact near a cell end and one at the latch, and both reach their outer contacts on the high track, over their tree's inner node. The two trees cannot be mirror images, because B1 joins Y to PC directly and no device of the Y_N tree touches both Y_N and PC. The Y tree's PC contact therefore faces the latch's Y column across B1's gate, and PC couples more to Y than to Y_N (see "Output balance"). The power clock joins its pull-ups through a strap, as in the and2. Placed with only n2 contacted twice and Y's outer run over a tree with an uncontacted n1, the cell gave 7.3 % on the whole-wire figure in row238, because n2's run lay under Y_N's alone.

Where the placement asks for it, or no PC contact ends the n row, the met1 line on track 0.51 is strapped up in met1 to an mcon on track 1.87 over the first pull-up PC contact. The strap is 0.29 um wide and reaches 1.985 um, which keeps met1.spacing from the VPWR rail. The pull-ups' li1 then stops at their licons, with no li1 run above the p diffusion. The strap closes every met1 track between the rails across its own width, and the router sees it as part of the PC pin.

The top line of pc_top is as tall as the line on track 0.51 (1.755 to 1.985 um), so the two lines are mirror images about the pad row, and in row238 it keeps 0.155 um from the VPWR rail, as the strap does. Both lines are the PC pin. A VPWR tie in row238 hangs a met1 tab 0.1 um above the top line, so a cell with a VPWR contact in its p row is refused the role pc_top, as is a cell whose n row does not end with a PC contact at both sides.

Runs in pieces
--------------

A net's run may change track at a column where its li1 already spans both tracks, such as an output's contact at the latch, which reaches from the n row to the p row. The placement then gives the net a list of runs, each with its role and its first and last place, for example ``Y = [["low", 0, 6], ["high", 6, 9]]``. Every place of the net must lie on one of its runs, and a run must end at a place of the net. The buffer, the and2 and the mux use this, so that each output reaches its outer contact on the low track and only the latch crossing uses the high track. The two outputs' outer contacts then rise equally far, which keeps their wire capacitance within 2.1 % in both rows (see "Output balance").

Runs on met1
------------

A cell whose li1 tracks are all cut can join a gate net on met1. Its placement gives the net the role met1_low, met1_pad, met1_high or met1_top, for met1 on track 0.85, 1.19, 1.53 or 1.87. Each gate pad of the net carries an mcon on the pad track under a met1 landing of 0.29 by 0.23 um, met1 rises (or, for met1_low, falls) from it to the run's track, and the run is a 0.14 um wire. A run on track 0.85 reaches down to 0.78 um and keeps 0.155 um from the power clock's line on track 0.51. Such a net has no li1 run and its pin is on met1. A run of these four roles joins gate pads only, and one that passes another net's met1 is refused. The role met1_bottom joins diffusion contacts instead (see Met1 lines and a climbing clock).

The router reaches an li1 pin through an mcon whose met1 landing (L1M1_PR, 0.29 by 0.23 um, or turned) keeps 0.14 um from every other met1 of the cell. Over an li1 pin on a track, the met1 above and below must so leave a gap of at least 0.51 um. ``make check`` runs ``umtuck.access`` on every cell LEF of both rows, which finds such landings on the met1 tracks and fails a cell whose li1 pin has none.

umt_pfal_mux2_1 needs this. Its Y tree sits left of the latch and its Y_N tree right of it, each a chain with PC contacts at both ends and its output in the middle, and each output's recovery device joins its tree's inner PC contact to the latch's contact of that output. An output's contact that rises across the other output's run must lie outside that run, and with one latch in the middle only this order keeps every such contact clear. Each select net then has a device in both trees, on both sides of the latch, and no li1 track is free across it. The Y_N tree repeats the Y tree in the same order rather than mirroring it, so S has its pads in columns 1 and 17 and S_N in columns 7 and 23, and the two runs are equally long. S joins its pads on the low track and S_N on the high track, so S's risers fall and S_N's rise, and neither passes the other's run. A strap at the latch would cut both select runs, so the power clock has the role pc_top. Its PC contacts at both row ends climb in li1 to the top line, which spans the cell and takes the pull-ups' PC contact. Each select run then lies 0.34 um from one of PC's two met1 lines, and the clock's met1 is a mirror image of itself about the pad row. The climbing columns at the cell ends also couple PC to the neighbouring cell's pins, which no figure of a single cell shows.

Over the latch S and S_N leave a met1 gap of 0.54 um, from 0.92 to 1.46 um, so Y and Y_N each take a via on track 1.19 there. An earlier drawing put S_N 0.23 um high on track 1.19 and left only 0.45 um gaps, and OpenROAD found no access point for Y or Y_N (review finding E1). No met1 track crosses the whole mux. Tracks 0.51 and 1.87 are closed by PC, track 0.85 by S from column 1 to 17 and track 1.53 by S_N from column 7 to 23, and the four select landings on track 1.19 cut that track too. Track 0.85 is open only right of S's last landing and track 1.53 only left of S_N's first, so every wire that crosses the mux must take met2 or above.

Met1 lines and a climbing clock
-------------------------------

umt_pfal_xor2_1 has the same latch and pull-ups as the buffer, and two trees of the same shape, each a chain of four devices with its PC contact in the middle and its output at both ends. Each output's recovery device ends the row on PC. Below, each tree device is shown by its gate net:

.. code-block:: text

   n:  PC  XMR1  Y  B_N  ~n1  A  PC  A_N  ~n2  B  Y  XMN1  VGND  XMN2  Y_N  B  ~n3  A  PC  A_N  ~n4  B_N  Y_N  XMR2  PC
   p:                                             Y  XMP1  PC    XMP2  Y_N

The latch shares its output contacts with the trees, so no diffusion break is needed. Each input has a gate in both trees, and the Y_N tree repeats the order of the Y tree, so that B's pads at places 9 and 15 have no other landing between them. The four inputs join their pads on met1: A on met1_low, B on met1_pad, A_N on met1_high and B_N on met1_top. B_N's risers at places 3 and 21 cross track 1.53 outside A_N's run, which spans places 7 to 19. Y and Y_N cross the latch in li1 as in the buffer, Y on the high track and Y_N on the low track, and each recovery gate reaches its output's outer contact on the low track.

The latch's output contacts are full-height li1 columns, so an output's outer contact cannot reach its latch contact in li1. The role met1_bottom joins n-row contacts on a met1 line on track 0.51, 0.23 um tall like the power clock's line there, and the line is the net's pin. Each contact carries an mcon on the line, and a contact that has no other run keeps its li1 below the low track, so other nets' met1 passes above it. The xor gives Y the runs ``[["low", 1, 2], ["met1_bottom", 2, 10], ["high", 10, 13]]`` and Y_N the runs ``[["low", 11, 14], ["met1_bottom", 14, 22], ["low", 22, 23]]``. A met1 line is refused if it takes a gate or a place that has no n-row contact of its net, if it overlaps another net's line, or if it overlaps the power clock's line on track 0.51.

Both lines close track 0.51, so the power clock has the role pc_climb. Every PC contact of the n row climbs in li1 to the clock's run (2.13 um in row238, 2.21 um in row272), which also takes the pull-up PC contact. A climb that would cross another net's li1 run is refused, as is a cell with no PC contact in row n or in row p. The pin is found as follows:

* Where the run lies on a met1 track that keeps met1.spacing from the rail and from a run on track 1.87, one met1 pad of 0.37 by 0.23 um sits on the run over the middle pull-up contact. In row272 that is track 2.21, so the pad lies over the latch, alike to both trees.
* Otherwise every climbing column gets such a pad on the first of the pad, high and low tracks that no met1 run passes there, and a column with none is refused. In row238 all four climbing columns get a pad on track 1.19. The two inner pads each lie between an A and an A_N landing, and the two outer ones beside a recovery gate, so both trees are equally wide.

The figures below come from the area step and from signoff's run of ``umtuck.electrical.balance`` on the extracted netlists in the fresh-clone run of ``.ci/run`` at commit ba98710. Row272 on the 0.005 um grid takes one site less than row238, because only row272's clock run lies on a free met1 track, so row238 pads every climbing column.

.. list-table::
   :header-rows: 1

   * - figure
     - row238
     - row272
   * - sites
     - 18
     - 23
   * - sites on the 0.005 um grid
     - 18
     - 17
   * - wire mismatch of Y and Y_N
     - 3.08 %
     - 3.03 %
   * - clock-charge mismatch
     - 0.68 %
     - 2.41 %
   * - PC to A and to A_N
     - 0.192 and 0.197 fF (2.53 %)
     - 0.107 and 0.113 fF (5.47 %)
   * - PC to B and to B_N
     - 0.018 and 0.207 fF (91.5 %)
     - 0.016 and 0.234 fF (93.4 %)

The B pair cannot be balanced in this placement. B_N's run on track 1.87 passes the two inner climbing columns and lies beside the clock's run and pin, while B's run on track 1.19 spans only the latch and meets no li1 or met1 of PC. The pad track is the only one whose run may lie between B's pads at places 9 and 15, and the top track the only one whose risers near the row ends can cross track 1.53 outside A_N's run.

Comparison buffers and static cells
-----------------------------------

umt_2n2n2p_buf_1 has no recovery devices. Its input devices end the n row on VGND, the cross-coupled nMOS share the VGND contact in the middle, and the pull-ups sit above them:

.. code-block:: text

   n:  VGND  A_N  Y  XMN1  VGND  XMN2  Y_N  A  VGND
   p:            Y  XMP1  PC    XMP2  Y_N

umt_ecrl_buf_1 is the same without its latch nMOS. Its pull-up columns have no n device, and its input devices end the row as in the 2N-2N2P buffer, so Y and Y_N are mirror images except where the latch crosses. An earlier placement put the input devices left of the pull-ups in columns of their own, which took the same 7 sites in row238 and gave 15.3 % on the whole-wire figure.

In both, PC reaches only the pull-ups, through their shared contact, and the latch crossing puts Y's run on the high track just under that contact while Y_N's runs on the low track. PC therefore couples 0.041 fF to Y against 0.018 fF to Y_N in row238, and the clock-charge figure misses 5 % in both cells and both rows (see "Output balance"). A PC contact at each row end would balance it, but each end column holds an input device, whose gate is not a latch net.

umt_buf_2 is an input inverter sized as umt_inv_1 and an output stage of two such inverters in parallel. The output devices end the row on both sides, and the input inverter sits in the middle:

.. code-block:: text

   n:  X  n1  VGND  A  n1 | VGND  n1  X
   p:  X  n1  VPWR  A  n1 | VPWR  n1  X

n1 rises from its contact to the high track to reach the left output gate and runs on the pad track to the right one, and X joins its two end columns on a met1 line on track 0.51 (the role met1_bottom), which with their li1 columns is the X pin. An output finger between the two gates of n1 would need n1 on met1 over it, which the router's met1 runs refuse on a net with a diffusion contact. The cell takes 7 sites in row238, against the 4 sites of sky130_fd_sc_hd__buf_2.

umt_tie_1 holds HI with a pMOS whose gate is LO and LO with an nMOS whose gate is HI. The two gates carry different nets, so the two devices take columns of their own, and the cell takes 4 sites in row238 against the 3 of sky130_fd_sc_hd__conb_1, which ties its outputs through two poly resistors.

.. list-table:: Devices and area per device, row238 and row272, beside the kit's cells in sky130_fd_sc_hd
   :header-rows: 1

   * - cell
     - devices
     - um2 per device, row238 and row272
     - kit cell
     - kit sites, devices, um2 per device
   * - umt_2n2n2p_buf_1
     - 6
     - 1.277 and 2.085
     - sky130_fd_sc_hd__buf_1
     - 3, 4, 0.938
   * - umt_ecrl_buf_1
     - 4
     - 1.916 and 3.128
     - sky130_fd_sc_hd__buf_1
     - 3, 4, 0.938
   * - umt_buf_2
     - 6
     - 1.277 and 1.877
     - sky130_fd_sc_hd__buf_2
     - 4, 6, 0.834
   * - umt_tie_1
     - 2
     - 2.190 and 3.128
     - sky130_fd_sc_hd__conb_1
     - 3, 2, 1.877

