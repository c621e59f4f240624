Blocks
======

Blocks are placed and routed by OpenROAD from structural netlists, so that every cell that a block lists is used as
drawn. The central block proves that the central cells abut, tap, power and route together, and its GDS is the
``routed`` item of ``signoff run signoff/central.toml``, which runs the kit's DRC (LU.a and LU.b included) and LVS on
it.

Central block
-------------

``block/central.v`` is a shift register of six dff_x1 bits on clock port CK. Data port D enters through inv_x1, so
bit 0 takes D inverted, and bit i holds the value that D had i + 1 clocks earlier, inverted. Each bit leaves through
a converter to a 3.3 V output port, lsup_x1 on the even bits and lsdcvs_x1 on the odd ones. The register is not
closed into a counter, because no cell can load one (design review, finding 17). CK fans out to the six flip-flops
with no clock tree, because the clock buffers (buf_x2, inv_x4) are not drawn yet, and the flow runs no
``clock_tree_synthesis``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - D
     - input
     - VDD
     - data into bit 0, through inv_x1
   * - CK
     - input
     - VDD
     - clock of every bit, rising edge
   * - X0 to X5
     - output
     - VDDH
     - bit i, inverted D of i + 1 clocks earlier
   * - VDD, VDDH, VSS
     - supply
     -
     - TopMetal1 straps of the power grid

``make block`` runs ``block/flow.tcl`` in ``openroad`` and writes everything under ``build/block/central``. The flow
reads the kit's ``sg13g2_tech.lef``, the project's LEF of the seven central cells and both Liberty corners, then:

#. builds three rows of 150 sites with the steps below, tap_x1 at both row ends and at most 36 um apart in each row,
   and places the signal pins on Metal2 and Metal3;
#. lays the power grid with ``pdngen -skip_trim``: Metal1 stripes 0.44 um wide on the rails, VSS at every row edge
   (pitch H = 10.92 um), and VDD and VDDH at two stripe sets each of pitch 2H, one per row orientation (offsets
   3.78 um and 2H - 3.78 um for VDD, 6.30 um and 2H - 6.30 um for VDDH, from the core's lower edge), joined through
   via stacks to TopMetal1 straps of 2.2 um, one per net every 30 um (``[grid]`` in ``template.toml``).
   ``set_voltage_domain`` lists VDDH as secondary power. ``-followpins`` is never used (design review, finding 23);
#. places with ``global_placement -density 0.6``, ``detailed_placement`` and ``optimize_mirroring``, fills every
   empty site with fill_4 and fill_1 (``filler_placement``), and requires ``check_placement`` to pass;
#. routes on Metal2 to Metal5 with ``global_route`` and ``detailed_route -or_seed 42``;
#. stops unless ``check_power_grid`` finds every instance connected on VSS, VDD and VDDH;
#. writes ODB, DEF and the routed Verilog netlist, and then extracts parasitics with the ORFS IHP SG13G2 rules
   (``extract_parasitics`` must follow ``write_def``, because it drops the router's Metal2 patches);
#. times the block with OpenSTA at both corners on the extracted parasitics and a propagated clock, with a 10 ns
   clock on CK, D arriving 2 ns after the clock edge, a 50 ps input transition on D and CK, no output delay and 10 fF
   on every output. Besides the worst paths (``sta_CORNER.rpt``) it reports one path to each output and edge
   (``sta_PORT_EDGE_CORNER.rpt``);
#. reports power at both corners (``power_CORNER.rpt``) with D's activity and share of time at 1 set to those of the
   block bench's pattern, which OpenSTA carries through inv_x1 and the bits to every output, and writes the
   constraints of the run to ``constraints.txt`` for the block bench.

GDS is streamed by ``$FLOW_HOME/util/def2stream.py``, run where it lies in KLayout with the kit's ``sg13g2.lyt`` and
``sg13g2.map``, from the DEF and the cells' GDS. Offsets, pitches, rail widths, the tap cell and spacing, the fill
cells and the straps come from ``template.toml`` through ``build/block/template.tcl``.

Two checks of the project's own follow the flow. ``scolt/block_nets.py`` sums the wire and total capacitance of the
signal nets from OpenSTA's ``report_net``, each under the supply of the pin that drives it (the Liberty's
``related_power_pin``, and VDD for the input ports), and takes the routed wire length from the router's log
(``nets.txt``). ``scolt/gate_sim.py`` simulates the routed Verilog netlist with the cells' models in Icarus Verilog
(``block/central_tb.v``). The testbench shifts 24 bits of a fixed 16-bit pattern in and samples the six outputs
1 ns before each falling clock edge. An output whose bit has been loaded must equal the inverted D of its clock, and
one not yet loaded must be x. The check fails on any mismatch and unless exactly 144 samples were taken.

``global_placement`` takes no seed, so ``make block`` runs the flow a second time on one thread
(``build/block/central/repeat``) and fails unless both runs write the same DEF. It also fails on any violation in
the router's DRC report (read by ``scolt/chain_check.py``). It reports timing but does not fail on a negative slack,
and ``signoff``'s routed check does not judge the block's timing either. CI runs ``make block`` as the stage
``block`` before ``signoff run``, with a budget of 120 s.

Results
~~~~~~~

Figures of the clean-clone CI run at commit 97ebe54 (8 threads), whose DEF, timing reports and net report are the same
as those of ``make block`` in the working tree of that commit. The repeat run came in with the next commit, and its
DEF was the same as the first run's.

=============================  ==================================================================================
figure                         value
=============================  ==================================================================================
die, core                      94.08 by 54.60 um, 72.00 by 32.76 um
instances                      91: 6 dff_x1, 3 lsup_x1, 3 lsdcvs_x1, 1 inv_x1, 15 tap_x1, 45 fill_4, 18 fill_1
placement utilisation          56.9 % (``global_placement``)
router violations              0
``check_power_grid``           every instance connected on VSS, VDD and VDDH
wire                           494 um (284 um of Metal2, 210 um of Metal3)
1.2 V nets (9)                 35.2 fF of wire, 156.4 fF in all with pins
3.3 V nets (6)                 20.1 fF of wire, 80.1 fF in all with pins and the 10 fF loads
gate-level simulation          144 samples, 0 mismatches
``signoff`` routed             DRC clean in the kit's KLayout deck, LVS 194 devices matched
repeat run on one thread       the same DEF
wall time                      7 s for the stage ``block`` without the repeat run, 17 s for the routed check
=============================  ==================================================================================

Wires make 35.2 fF of the 156.4 fF on the 1.2 V nets (22 %), 3.9 fF per net. Most of the rest is the converters'
inputs (13.6 fF on lsdcvs_x1's A and 14.5 fF on lsup_x1's in the typical Liberty of that commit).

Timing on the routed block, in ns, from OpenSTA in the clean-clone CI run at commit 2272e82, which gave D and CK
a 50 ps input transition (the run at 97ebe54 had none, and read 1.178 ns and 2.008 ns from CK to X0):

=========================================  ==========  ==========
path                                       typ         slow
=========================================  ==========  ==========
CK to X0 (lsup_x1), arrival                1.200       2.031
CK to X1 (lsdcvs_x1), arrival              1.114       1.864
worst setup slack, D to bit 0              7.933       7.895
worst setup slack to an output, X0         8.800       7.969
worst hold slack, bit 1 to bit 2           0.205       0.333
D to bit 0, hold slack                     1.981       1.966
=========================================  ==========  ==========

The CK to output paths through lsup_x1 are the longest at both corners, because its falling edge is its slow one.
Hold between neighbouring bits rests on the flip-flop's own clock to Q delay, since the clock has no tree and its
wire delays differ by picoseconds.

After extraction
----------------

The routed central block is also simulated in ngspice on a netlist extracted from its GDS, so that the register is
seen to shift a pattern through every converter with the wiring as drawn, and one path's delay is compared with
OpenSTA's.

Extraction
~~~~~~~~~~

``signoff extract`` takes only cells of the configuration's library and of the kit. For the routed block it stops
with ``central is not in library.cells and has no [[cell]] entry``, and listing the block as a ``[[cell]]`` would
make ``signoff run`` judge it as a library cell in every group. ``make block`` therefore runs ``block/extract.tcl``
in Magic with the kit's ``ihp-sg13g2.magicrc`` on ``build/block/central/central.gds``. It uses the extraction
settings of the netlists that ``signoff extract`` writes for the cells: capacitance to ground and between nets, no
resistance, no capacitance threshold, and a flat netlist (``ext2spice hierarchy off``) in which the nets inside a
cell keep the cell's instance name, such as ``dff_x1_0/master``. Magic reports two warnings for each cell on its own,
a VSS label on two unconnected nodes, which are the cell's two VSS rails. The block joins them, and Magic reports
nothing for the top cell.

``scolt/block_netlist.py`` then gives every MOSFET line ``pre_layout=0``, as the netlists of ``signoff extract``
carry it. Without it the kit's models add their own overlap and fringe capacitance to what Magic has extracted
(design review, finding 31). The rewrite refuses a netlist with anything but the kit's four MOSFETs and
capacitors, a second subcircuit, a MOSFET that already sets ``pre_layout``, or no MOSFET
(``tests/test_block_netlist.py``). The netlist, ``build/block/central/extracted/central.spice``, is never committed.

The block bench
~~~~~~~~~~~~~~~

``scolt/block_sim.py`` writes one ngspice deck around the extracted netlist at a corner, with the header of
``signoff`` (the kit's cornerMOSlv and cornerMOShv sections, temperature and supplies) and one thread. Its settings
are ``[block]`` in ``characterisation.toml``. The clock period, D's delay after the clock edge, the input transition
and the output load come from the flow's ``constraints.txt``, so that ngspice and OpenSTA see the same block.

* The 8-bit pattern 11010001 enters D one bit per clock at 100 MHz, changing 2 ns after each rising edge. Clock and
  data edges are straight ramps of 50 ps from 20 % to 80 %, and each output carries 10 fF.
* The register holds a bit of the pattern in every flip-flop after the sixth clock edge. From there on, each of the
  six outputs is sampled once per cycle, 9.5 ns after the rising edge, over two whole periods of the pattern
  (16 cycles, 96 samples, 21 clock edges in all). ``block.outputs_match`` is 1 only if every sample lies above 90 %
  of VDDH where the pattern says 1 and below 10 % where it says 0. Output i holds the inverse of the bit that D had
  i clocks before the cycle's edge.
* Energy per clock cycle is the charge drawn from VDD and from VDDH over the 16 sampled cycles, from 1 ns before the
  first sampled edge, times the supply's voltage, divided by 16. The mean current over the last 1 ns before each
  clock edge of those cycles is taken off as leakage. That current also holds the tails of the edges before it, which
  decay over nanoseconds, so the figure is an upper bound of the leakage. Its energy per cycle is at most 0.21 % of
  a supply's energy (VDDH at the slow corner) in the run below.
* The delay from CK's middle crossing (50 % of VDD) to X0's (50 % of VDDH) is measured at every sampled edge at which
  X0 changes, and the greatest of each edge, rising and falling, is compared with OpenSTA's arrival time at X0 for
  that edge at the same corner, from the same flow run (``sta_X0_rise_CORNER.rpt``, ``sta_X0_fall_CORNER.rpt``).
  ``block.delay_error_pct`` is the greater magnitude of the two differences, in percent of OpenSTA's figure. X0 is
  driven by lsup_x1 from bit 0.
* The energy is compared with OpenROAD's estimate of the same run: the total internal and switching power of
  ``report_power`` times the period. OpenSTA takes the internal energy from the Liberty and the switching energy from
  the wire and pin capacitance that OpenROAD extracts, with the activity of the pattern.
  ``block.energy_over_openroad`` is ngspice's energy from both supplies over that estimate. It is printed, not
  judged.

``tran`` runs with a print step of 0.1 ns, which also bounds its internal step, and ngspice's default truncation
error tolerance. In trial runs of a hand-written deck like the bench's on the routed block of commit 63bd381 at the
typical corner (not kept), a 10 ps step with the characteriser's ``trtol=0.15`` gave 189.36 fJ from VDD and
683.46 fJ from VDDH against 189.03 fJ and 683.62 fJ with the bench's settings, and CK to X0 delays within 2 ps,
while the run took 200 s against 52 s.

The bench fails (exit 1) when ngspice fails or writes no readable waves, when a file of the flow is missing or holds
a line it cannot read, and when the flow ran with another activity than the pattern's. An output that never switches
prints ``outputs_match = 0`` and the delay figures as ``failed``. The bench prints each figure without its own
name, as ``signoff`` reads a command bench's lines, and the rows name them with it (``block.outputs_match``).

Sign-off
~~~~~~~~

``signoff/central.toml`` lists the bench as the command bench ``block``, but ``signoff`` 1.6c gives it no value:
``the command of bench block never read $SIGNOFF_NETLIST, so its figures are not this circuit's``. That netlist holds
the library's cells, and the block bench simulates the block's own extraction. The rows block_sequence and
block_delay_vs_sta of ``signoff/central.limits.toml`` therefore stay in ``signoff/pending`` with reasons that start
with ``tool:``. ``make block-sim`` stands in: it runs the bench at both corners outside ``signoff`` with the same
header (``--config signoff/central.toml --corner CORNER``), writes ``build/block/central/sim/CORNER.txt``, and fails
unless each corner meets both rows' bounds as the locked file states them. A figure that is missing or printed as
``failed`` does not pass. CI runs it as the stage ``block-sim`` after ``block``, with a budget of 120 s.

The fault ``tests/faults/block_outputs_swapped.patch`` swaps X0 and X1 in ``block/central.v``. The block still
routes and passes DRC and LVS against its own netlist, and ``signoff``'s faults check requires ``make block-sim`` to
fail on it with ``FAIL block_sequence at typ_1p20V_3p30V_25C``.

Checks of the bench
~~~~~~~~~~~~~~~~~~~

``signoff`` simulates none of the bench's figures again, so ``tests/test_block_sim.py`` compares each kind with a hand
calculation:

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
   * - energy by supply, leakage, delay of each edge, the difference from OpenSTA, the OpenROAD ratio, the sequence
     - ``tests/cases/block_sim/standin.spice``, a stand-in of ideal elements run through the whole bench with a 20 ps
       step: 100 fF charged from VDD once a cycle (144 fJ) and 100 fF from VDDH at each of D's 0.25 rises a cycle
       (272.25 fJ), within 1 %; 1.2 Mohm and 3.3 Mohm from the supplies (1 uA each, whose 12 fJ and 33 fJ a cycle the
       energies leave out), within 0.1 %; X0 as D inverted and moved on by 8.5 ns on a matched line (500 ps after CK),
       within 1 ps, against hand-written OpenSTA reports of 550 ps and 450 ps (-9.1 % and +11.1 %); the same stand-in
       without the inversion (16 wrong samples) and with X0 held low (no delay)
   * - energy per cycle and leakage
     - a current of 100 nA and a known charge per cycle from each supply, within 2 % and 0.0001 %
   * - delay of each edge
     - an output that rises 0.4 ns and falls 0.7 ns after CK, within 1 ps, and one that moves 0.5 ns before CK,
       which has no delay
   * - greatest difference from OpenSTA
     - both edges in both orders, and a missing delay
   * - samples
     - one wrong sample; levels at each threshold and 0.05 % of VDDH inside and outside it; outputs that settle
       9.0 ns and 9.7 ns after the clock edge, before and after the sample

The tests also feed it missing and garbled ngspice output, constraints, path reports, power reports, settings,
results and block netlists without the bench's ports, each of which must fail, and judge results at and just past
each row's bound.

Results
~~~~~~~

Figures of ``make block-sim`` in the clean-clone CI run at commit 2272e82 (stage ``block-sim``: 59 s with both corners
run at once, against a budget of 120 s). OpenSTA's delays and OpenROAD's power come from the flow run of the same
CI run.

=====================================  ===============  ===============
figure                                 typ              slow
=====================================  ===============  ===============
outputs correct (block_sequence)       1: 96 of 96      1: 96 of 96
energy per cycle from VDD              188.9 fJ         151.5 fJ
energy per cycle from VDDH             683.6 fJ         572.2 fJ
quiet current from VDD                 13.7 nA          23.0 nA
quiet current from VDDH                0.04 nA          39.1 nA
OpenROAD's estimate, both supplies     785.7 fJ         650.6 fJ
ngspice over OpenROAD                  1.110            1.112
CK to X0 rising, ngspice               612.5 ps         1091.9 ps
CK to X0 rising, OpenSTA               589.9 ps         1036.5 ps
CK to X0 falling, ngspice              1227.2 ps        2091.4 ps
CK to X0 falling, OpenSTA              1199.6 ps        2031.1 ps
block_delay_vs_sta (greater edge)      3.83 %           5.35 %
bench wall time                        57.1 s           52.6 s
=====================================  ===============  ===============

Both rows pass at both corners in ``make block-sim``. ngspice is slower than OpenSTA on both edges at both corners, by
2.3 % to 5.3 %. The two differ in their parasitics (Magic's extraction of the whole GDS against OpenROAD's of the
routed wires) and in their cell models (ngspice runs the block's own devices, OpenSTA the Liberty tables of the
netlists of ``signoff extract``). VDDH draws 78 % of the energy at the typical corner and 79 % at the slow one.
OpenROAD's estimate lies 10 % below ngspice's energy at both corners, close enough to rule out a factor of 2 in
either. Of its 785.7 fJ at the typical corner, 263.5 fJ is the switching energy of the routed nets' capacitance and
522.2 fJ the cells' internal energy from the Liberty (215.9 fJ and 434.7 fJ at the slow corner). The switched
capacitance alone would fall short of ngspice's energy by a factor of 3.3 at both corners, so the estimate takes both
parts.

Chain
-----

``block/chain``, the first block, is a chain of 40 inv_x1 from input port A to output port Y, followed by a
shift register of 8 dff_x1 from Y to output port Q on clock port CK. It shows that inv_x1, dff_x1 and tap_x1 place
legally on ScoltSite rows, that the router reaches every signal pin of inv_x1 and dff_x1 in all four orientations,
and that the routed chain is free of the router's DRC violations. Abutment in the kit's DRC is judged by
``signoff``, not by the chain.

``make chain`` writes the netlist (``scolt/chain_netlist.py``) and the template settings
(``scolt/block_template.py`` writes ``build/block/template.tcl`` from ``template.toml``), runs ``block/chain.tcl`` in
``openroad`` and judges the result with ``scolt/chain_check.py``. Everything is written under ``build/block/chain``.
CI runs it as the stage ``chain`` after ``signoff run``.

The chain is placed on five rows of 110 sites, with ``global_placement``, ``detailed_placement`` and
``optimize_mirroring``, and ``check_placement`` must pass. It is routed on Metal2 to Metal5 with ``global_route``
and ``detailed_route -or_seed 42``. No power grid is laid and no fill cell is placed, so the kit's DRC is not run on
the chain (design review, finding 21).

``scolt/chain_check.py`` fails the stage when the router's DRC report holds any violation, when the OpenROAD log holds
DRT-0073 or any other error, when a master with signal pins is not placed in all of N, FN, S and FS, when a signal pin
has no access point in one of them, and when the report, the log or the access-point dump is missing or holds a line
it cannot read.

``block/access.tcl`` writes the access-point dump after the design is saved. OpenROAD 26Q2 returns the access points
of a master pin only as bare pointers, so each pin access class is counted by clearing it and taking the difference
in the block's list of access points. A pin that has several classes in one orientation is counted by the least.

Figures of ``make chain`` with 2 threads, run in the working tree of commit be85219, which added the shift register. The
first version of the chain (40 inv_x1 alone, 80 sites per row) gave the same access points for inv_x1 and took 2 s
in the CI stage.

=====================  ==================================
figure                 value
=====================  ==================================
instances              67 (40 inv_x1, 8 dff_x1, 19 tap_x1), 5 rows
router violations      0
access points, A       3 in each of N, FN, S and FS
access points, Y       6 in each of N, FN, S and FS
access points, D       2 in each of N, FN, S and FS
access points, CK      4 in each of N, FN, S and FS
access points, Q       6 in each of N, FN, S and FS
wire                   168 um of Metal2, 195 um of Metal3
wall time              4.8 s
=====================  ==================================

The access points of inv_x1 agree with the Via1 landings that the LEF writer counts (three on A, six on Y), and so
do those of dff_x1's Q (six). On D and CK the router finds two and four access points where the LEF writer counts
one landing each. The LEF writer counts only cuts on a Metal2 track and a template pin track, and the router's
points were not compared with them one by one. With the first
inv_x1, whose A had no landing, ``detailed_route`` stopped with DRT-0073 for inv_x1/A in all four orientations and
the stage failed (design review, finding 20).

Floorplan steps
---------------

The shared steps are Tcl procedures in ``block/floorplan.tcl``. Both blocks use them. They read the kit's ``sg13g2_tech.lef`` and take
every number from ``template.toml``.

.. list-table::
   :header-rows: 1

   * - procedure
     - what it does
   * - ``scolt_floorplan ROWS SITES``
     - ``initialize_floorplan`` on ScoltSite, with the core's lower edge one row height above the die's and its left
       edge a whole number of sites in. It stops unless every row starts on a whole multiple of the row height and
       rows alternate between R0 and MX.
   * - ``scolt_tracks``
     - Metal1 to Metal5 tracks at the Metal2 pitch across and the Metal1 track pitch up, from the origin, so that
       every Via1 landing of a cell (``doc/template.rst``) lies on a Metal2 track in every orientation.
   * - ``scolt_taps``
     - ``tapcell -distance`` with half the largest tap spacing, and tap_x1 as end cap. It stops unless every row
       has a tap at both ends and no two taps of a row are further apart than the largest spacing.
   * - ``scolt_supplies``
     - global connections of VDD, VDDH and VSS.

The checks at the end of ``scolt_floorplan`` and ``scolt_taps`` (``scolt_check_rows`` and ``scolt_check_taps``) are
run in OpenROAD by ``tests/test_floorplan.py`` on three rows of 150 sites that hold only the taps, edited after the
steps. A row moved off the row height by one track or by one database unit, flipped the wrong way, a site short or
long, or missing, and a row without its tap at either end must stop the run. A tap gap of exactly the largest spacing
must pass, and one a site wider must stop the run.
