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
``block`` before ``signoff run``, with a budget of 120 s. The fault ``block_power_grid_vdd_stripe_missing`` leaves the
VDD stripe set of the flipped rows out of ``block/flow.tcl``, and ``signoff``'s faults check requires ``make block`` to
stop on it with ``[ERROR PSM-0069] Check connectivity failed on VDD.``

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

The routed central block is simulated in ngspice after extraction, so that the register is seen to shift a pattern
through every converter with the wiring as routed, and every CK to output path is compared with OpenSTA. The block
bench runs under ``signoff run`` as the command bench ``block``, on the same cell netlists as every other row, and
the rows block_sequence and block_delay_vs_sta judge its figures at both corners. A flat extraction of the block's GDS
by Magic is the second simulation.

Composed deck
~~~~~~~~~~~~~

``scolt/block_deck.py`` builds the block's subcircuit from three sources:

.. list-table::
   :header-rows: 1

   * - source
     - file
     - what it gives
   * - routed netlist
     - ``build/block/central/central.v``, from ``write_verilog``
     - ports, wires and every instance with its named connections, taps and fill cells included
   * - cell netlists
     - ``$SIGNOFF_NETLIST``, the netlists of ``signoff extract`` (``pre_layout=0`` on every MOSFET)
     - the subcircuit of each cell, included in the deck as ``signoff`` hands it over and read only for its ports
   * - parasitics
     - ``build/block/central/central.spef``, from ``extract_parasitics``
     - each routed net's pins, capacitance to ground and coupling to other nets

Every node of a net is taken as one node, so the SPEF's resistances are read over and left out. The largest is
49.5 ohm in the SPEF of the clean-clone CI run at commit 3d5a058, which with the few femtofarads of a net gives well
under a picosecond. Each net's capacitances to ground
become one capacitor from the net to VSS. OpenROAD lists each coupling capacitance under both of its nets, and each
such pair becomes one capacitor between the two nets. The block's supplies are ideal sources, as in the cell benches.

The composition stops with an error when a net of the routed netlist is missing from the SPEF, when a SPEF net
matches no net of the netlist, when a net's pins differ between the two, when a net's capacitances do not add up to
its total, when a cell is missing from ``$SIGNOFF_NETLIST``, and when a cell port is on no net. The netlist reader
takes the scalar ports, wires and named connections that ``write_verilog`` writes and refuses buses, ``assign``
statements and constants. No SPEF reader was found among the Python packages that the project can install, so the
SPEF reader is the project's own and is held by ``tests/test_block_deck.py``.

The block bench
~~~~~~~~~~~~~~~

``scolt/block_sim.py`` writes one ngspice deck at a corner with the header of ``signoff`` (the kit's cornerMOSlv and
cornerMOShv sections, temperature and supplies), ``$SIGNOFF_NETLIST`` and the composed subcircuit, and runs it on one
thread. Its settings are ``[block]`` in ``characterisation.toml``. The clock period, D's delay after the clock edge,
the input transition and the output load come from the flow's ``constraints.txt``, so that ngspice and OpenSTA see
the same block.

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
  decay over nanoseconds, so the figure is an upper bound of the leakage.
* The delay from CK's middle crossing (50 % of VDD) to each output's (50 % of VDDH) is measured at every sampled edge
  at which the output changes. The greatest of each output and edge is compared with OpenSTA's arrival time at that
  output for that edge at the same corner, from the same flow run (``sta_PORT_EDGE_CORNER.rpt``).
  ``block.delay_error_pct`` is the greatest magnitude of the twelve differences, in percent of OpenSTA's figure.
* The energy is compared with OpenROAD's estimate of the same run: the total internal and switching power of
  ``report_power`` times the period, with the activity of the pattern. ``block.energy_over_openroad`` is ngspice's
  energy from both supplies over that estimate. It is printed, not judged.

``tran`` runs with a print step of 0.1 ns, which also bounds its internal step. In trial runs of a hand-written deck
like the bench's on the flat extraction of the routed block of commit 63bd381 at the typical corner (not kept), a
10 ps step with the characteriser's ``trtol=0.15`` gave energies within 0.2 % and CK to X0 delays within 2 ps of the
bench's settings, while the run took 200 s against 52 s. The composed deck at the typical corner with a 10 ps print
step (working tree of commit ccc64b2, not kept) gave 176.8 fJ from VDD and 642.8 fJ from VDDH, within 0.13 % of the
bench's figures below, and every CK to output delay within 0.9 ps, in 184 s.

The bench fails (exit 1) when ngspice fails or writes no readable waves, when a file of the flow is missing or holds
a line it cannot read, when the composition stops, and when the flow ran with another activity than the pattern's.
An output that never switches prints ``outputs_match = 0`` and its delay figures as ``failed``.

Flat extraction
~~~~~~~~~~~~~~~

``signoff extract`` takes only cells of the configuration's library and of the kit, so ``make block`` runs
``block/extract.tcl`` in Magic with the kit's ``ihp-sg13g2.magicrc`` on ``build/block/central/central.gds``. It uses
the extraction settings of the netlists that ``signoff extract`` writes for the cells: capacitance to ground and
between nets, no resistance, no capacitance threshold, and a flat netlist (``ext2spice hierarchy off``) in which the
nets inside a cell keep the cell's instance name, such as ``dff_x1_0/master``. Magic reports two warnings for each
cell on its own, a VSS label on two unconnected nodes, which are the cell's two VSS rails. The block joins them, and
Magic reports nothing for the top cell. ``scolt/block_netlist.py`` then gives every MOSFET line ``pre_layout=0``, as
the netlists of ``signoff extract`` carry it (design review, finding 31), and refuses a netlist with anything but the
kit's four MOSFETs and capacitors, a second subcircuit, a MOSFET that already sets ``pre_layout``, or no MOSFET
(``tests/test_block_netlist.py``).

The flat netlist sees coupling between neighbouring cells and between routed wires and the cells' inner nodes, which
the composed deck lacks. ``make block-sim`` runs the block bench on it at the typical corner
(``--flat``, outside ``signoff`` with the same header) and compares its energy per cycle from each supply and its
twelve CK to output delays with the figures of ``signoff``'s own run of the bench
(``build/signoff/central/spec/block/typ_1p20V_3p30V_25C/command.log``). A figure that differs by more than 5 % fails
the comparison unless ``signoff/pending`` lists it under ``block:flat:``. A listed figure still fails when it differs
by more than 10 % (``flat_listed_within_pct``), so that a listed miss cannot hide a factor of 2, when either side
printed it as failed, and when it comes within 5 %. The comparison refuses ``signoff`` figures older than the routed block's SPEF. CI runs it as the stage
``block-sim`` after ``signoff run``.

Sign-off
~~~~~~~~

``signoff/central.toml`` lists the bench as the command bench ``block`` with every central cell, so that
``$SIGNOFF_NETLIST`` holds each cell that the routed netlist places. ``signoff run`` judges block_sequence and
block_delay_vs_sta at both corners. Two faults are named against block_sequence, because a fault aimed at a spec row
runs that row alone (design review, finding 33):

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - build
   * - ``block_outputs_swapped``
     - X0 and X1 swapped in ``block/central.v``; the block still routes and passes DRC and LVS against its own netlist
     - ``make build/block/central/central.odb``
   * - ``lsdcvs_output_from_node_a``
     - lsdcvs_x1's output inverter takes its gate from node A in the schematic and the layout, so that LVS passes
       and X = !A with no static path
     - ``make -B build/extracted/lsdcvs_x1.spice``

The second reaches the bench only through ``$SIGNOFF_NETLIST``, since the routed block and its SPEF are unchanged.

Checks of the bench
~~~~~~~~~~~~~~~~~~~

``signoff`` simulates none of the bench's figures again, so ``tests/test_block_sim.py`` compares each kind with a hand
calculation:

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
   * - energy by supply, delay, composition
     - ``tests/cases/block_deck``, a routed netlist, SPEF and cells of ideal elements composed and run through the
       whole bench with a 5 ps step: 100 fF charged from VDD once a cycle (144 fJ) and X0 charged from VDDH through
       1 kohm on 0.25 of the cycles, with 40 fF to ground, 5 fF to CK and the 10 fF load (149.7 fJ), within 1 %;
       CK to X0 as 0.5 ns, 3.5 ps to the switch threshold and ln 2 of 55 ps (541.6 ps), within 2 ps. With X0's
       capacitance to ground doubled in the SPEF, 258.6 fJ and 569.3 ps. The coupling to CK counts once; twice
       would read 13.6 fJ more.
   * - energy by supply, leakage, delay of each edge, the difference from OpenSTA, the OpenROAD ratio, the sequence
     - ``tests/cases/block_sim/standin.spice``, a flat stand-in of ideal elements run through the whole bench with a
       20 ps step: 100 fF charged from VDD once a cycle (144 fJ) and 100 fF from VDDH at each of D's 0.25 rises a
       cycle (272.25 fJ), within 1 %; 1.2 Mohm and 3.3 Mohm from the supplies (1 uA each, whose 12 fJ and 33 fJ a
       cycle the energies leave out), within 0.1 %; X0 as D inverted and moved on by 8.5 ns on a matched line
       (500 ps after CK), within 1 ps, against hand-written OpenSTA reports of 550 ps and 450 ps (-9.1 % and
       +11.1 %); the same stand-in without the inversion (16 wrong samples) and with X0 held low (no delay)
   * - energy per cycle and leakage
     - a current of 100 nA and a known charge per cycle from each supply, within 2 % and 0.0001 %
   * - delay of each edge
     - an output that rises 0.4 ns and falls 0.7 ns after CK, within 1 ps, and one that moves 0.5 ns before CK,
       which has no delay
   * - greatest difference from OpenSTA
     - both edges in both orders, two outputs in both orders, and a missing delay
   * - samples
     - one wrong sample; levels at each threshold and 0.05 % of VDDH inside and outside it; outputs that settle
       9.0 ns and 9.7 ns after the clock edge, before and after the sample
   * - flat against composed
     - figures 5 % and 5.01 % above and below, a figure missing or failed on either side, each verdict with and
       without a pending row, and listed misses 9.99 % and 10.01 % above, 10.01 % below and a factor of 2 above

``tests/test_block_deck.py`` feeds the readers and the composition the cases that must stop them, one by one, and
a SPEF in femtofarads, a coupling listed under one net only, and escaped names and comments in the netlist, which
must read as the plain case. The tests also feed the bench missing and garbled ngspice output, constraints, path
reports, power reports (and one with no leakage, which is legitimate), settings, results and flat netlists without
the bench's ports, each of which must fail.

Results
~~~~~~~

Figures of the clean-clone CI run at commit 3d5a058. The block bench's figures are those of ``signoff run``
(``build/signoff/central/spec/block/CORNER/command.log``), the flat extraction's those of the stage ``block-sim``, and
OpenSTA's and OpenROAD's come from the flow run of the same CI run. The stage ``signoff-central`` took 452 s, of which
the spec check took 176 s and the faults check 274 s (51 of 51 faults caught). ``block-sim`` took 48 s.

=====================================  ===============  ===============
figure                                 typ              slow
=====================================  ===============  ===============
outputs correct (block_sequence)       1: 96 of 96      1: 96 of 96
energy per cycle from VDD              176.6 fJ         142.2 fJ
energy per cycle from VDDH             642.6 fJ         544.1 fJ
quiet current from VDD                 11.2 nA          19.2 nA
quiet current from VDDH                0.01 nA          19.7 nA
OpenROAD's estimate, both supplies     785.7 fJ         650.6 fJ
ngspice over OpenROAD                  1.043            1.055
block_delay_vs_sta (greatest)          2.40 %, X0 fall  2.14 %, X0 fall
bench wall time                        59.3 s           64.0 s
=====================================  ===============  ===============

CK to each output in ps, ngspice on the composed deck against OpenSTA's arrival time:

========  ====================  ====================  ====================  ====================
output    typ rise              typ fall              slow rise             slow fall
========  ====================  ====================  ====================  ====================
X0        587.1 / 589.9         1170.9 / 1199.6       1042.1 / 1036.5       1987.7 / 2031.1
X1        523.8 / 531.7         1093.5 / 1114.1       907.2 / 909.6         1832.0 / 1864.1
X2        568.4 / 571.8         1150.6 / 1175.2       1010.8 / 1006.6       1955.8 / 1992.6
X3        522.6 / 532.1         1093.2 / 1114.6       905.5 / 909.8         1830.8 / 1864.2
X4        574.7 / 579.2         1159.3 / 1187.4       1022.3 / 1018.6       1969.3 / 2011.3
X5        519.5 / 516.1         1096.0 / 1108.4       900.1 / 884.0         1834.1 / 1852.9
========  ====================  ====================  ====================  ====================

Both rows pass at both corners. OpenSTA times the same SPEF with the Liberty characterised on the same cell
netlists, and every falling output is 1.0 % to 2.4 % faster in ngspice than in OpenSTA, every rising one within
1.9 %. VDDH draws 78 % of the energy at the typical corner and 79 % at the slow one. OpenROAD's estimate lies 4 % to
5 % below ngspice's energy, close enough to rule out a factor of 2 in either.

The flat extraction against the composed deck at the typical corner, in the same CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - flat
     - composed
     - difference
   * - energy per cycle from VDD
     - 188.9 fJ
     - 176.6 fJ
     - +6.97 %
   * - energy per cycle from VDDH
     - 683.6 fJ
     - 642.6 fJ
     - +6.38 %
   * - CK to X0, rise / fall
     - 612.5 / 1227.4 ps
     - 587.1 / 1170.9 ps
     - +4.32 / +4.83 %
   * - CK to X1, rise / fall
     - 539.7 / 1160.4 ps
     - 523.8 / 1093.5 ps
     - +3.04 / +6.12 %
   * - CK to X2, rise / fall
     - 585.8 / 1179.6 ps
     - 568.4 / 1150.6 ps
     - +3.06 / +2.52 %
   * - CK to X3, rise / fall
     - 541.5 / 1120.2 ps
     - 522.6 / 1093.2 ps
     - +3.62 / +2.47 %
   * - CK to X4, rise / fall
     - 596.2 / 1204.1 ps
     - 574.7 / 1159.3 ps
     - +3.74 / +3.86 %
   * - CK to X5, rise / fall
     - 538.0 / 1165.7 ps
     - 519.5 / 1096.0 ps
     - +3.56 / +6.35 %

Every flat figure lies above the composed one. Four miss the 5 % bound: both energies, and CK to X1 and to X5
falling, both through lsdcvs_x1. They stand in ``signoff/pending`` under ``block:flat:``. In the flat netlist and
the cells' extracted netlists of the same CI run, each converter's a_b node holds 0.29 fF to 0.37 fF more in the flat
netlist, lsdcvs_x1's nodes A and B 0.03 fF to 0.12 fF more, and CK 2.75 fF more than the SPEF and the cells give it
together (18.69 fF against 15.94 fF). In trial runs of
the composed deck with the SPEF's capacitances scaled by 0 and by 2 (working tree of commit 955511c, not kept), the
energy moved by 6.4 fJ from VDD and 51.5 fJ from VDDH for each whole SPEF's worth of wiring. The flat extraction's
extra energy would take 1.9 (VDD) and 0.8 (VDDH) more of it, far more than the per-net totals differ, so most of the
difference lies in coupling that no single net's total shows. Where exactly is not known yet.

Chain
-----

``block/chain``, the first block, is a chain of 40 inv_x1 from input port A to output port Y, with 8 inv_x4 and 8
buf_x2 spread evenly among them in turn, followed by a shift register of 8 dff_x1 and 8 dff2_x1 from Y to output
port Q on clock port CK, in which each dff2_x1 takes two bits, bit 0 before bit 1. Beside it, 8 bufhv_x2 run in series from input port AH to output port XH, and 12 tiehilo_x1 each drive
output ports of their own (HI0 and LO0 to HI11 and LO11). It shows that every signal cell and tap_x1 place legally
on ScoltSite rows, that the router reaches every signal pin of inv_x1, inv_x4, buf_x2, bufhv_x2, tiehilo_x1, dff_x1
and dff2_x1 in all four orientations, and that the routed chain is free of the router's DRC violations. The chain is never
simulated, so the 3.3 V buffers and the tie cells are wired only as far as routing needs. Abutment in the kit's DRC is judged by ``signoff``, not by the chain.

``make chain`` writes the netlist (``scolt/chain_netlist.py``) and the template settings
(``scolt/block_template.py`` writes ``build/block/template.tcl`` from ``template.toml``), runs ``block/chain.tcl`` in
``openroad`` and judges the result with ``scolt/chain_check.py``. Everything is written under ``build/block/chain``.
CI runs it as the stage ``chain`` after ``make library``.

The chain is placed on nine rows of 100 sites, with ``global_placement``, ``detailed_placement`` and
``optimize_mirroring``. The rows give each cell R0 or MX, and ``optimize_mirroring`` flips only where it shortens the
wires, so a cell can end with one mirror image only in the rows of one kind. Where a cell has two or more instances
in one of the four orientations and none in its mirror image in rows of the same kind, one of them (the first by
name) is flipped in place, which keeps the placement legal. ``check_placement`` must pass afterwards. Spreading the
inv_x4 and buf_x2 stages through the chain puts each of them into rows of both kinds. On five rows of 110 sites the
placement stopped with DPL-0036, and with the stages at the end of the chain inv_x4 stood in one row. With 6
tiehilo_x1 every one stood in MX rows, and with 10 or 12 they took rows of both kinds. With the dff2_x1 added, six
rows of 120 sites stopped with DPL-0036, and other floors left a cell without an orientation: buf_x2 without S and
FS on eight rows of 120 sites, buf_x2 without FS on seven rows of 130 and bufhv_x2 without FN on eight rows of 110.
Seven rows of 140 sites and nine of 100 passed, and nine of 100 is used. The chain is
routed on Metal2 to Metal5 with ``global_route`` and ``detailed_route -or_seed 42``. No power grid is laid and no
fill cell is placed, so the kit's DRC is not run on the chain (design review, finding 21).

``scolt/chain_check.py`` fails the stage when the router's DRC report holds any violation, when the OpenROAD log holds
DRT-0073 or any other error, when a master with signal pins is not placed in all of N, FN, S and FS, when a signal pin
has no access point in one of them, and when the report, the log or the access-point dump is missing or holds a line
it cannot read.

``block/access.tcl`` writes the access-point dump after the design is saved. OpenROAD 26Q2 returns the access points
of a master pin only as bare pointers, so each pin access class is counted by clearing it and taking the difference
in the block's list of access points. A pin that has several classes in one orientation is counted by the least.

Figures of the stage ``chain`` (8 threads) in the clean-clone CI run at commit cb3ce8f, read from its printed line,
its ``openroad.log`` and its DEF. Two tiehilo_x1 were flipped in place. Runs of ``make chain`` with 2 threads and 8
threads in the working tree before commit 4551da9 also passed.

=========================  ===========================================================================================
figure                     value
=========================  ===========================================================================================
instances                  121 (40 inv_x1, 8 inv_x4, 8 buf_x2, 8 dff_x1, 8 dff2_x1, 8 bufhv_x2, 12 tiehilo_x1, 29 tap_x1), 9 rows
router violations          0
access points, inv_x1      A 3, Y 6, in each of N, FN, S and FS
access points, inv_x4      A 3, Y 8, in each of N, FN, S and FS
access points, buf_x2      A 3, X 6, in each of N, FN, S and FS
access points, bufhv_x2    A 3, X 6, in each of N, FN, S and FS
access points, tiehilo_x1  HI 5, LO 5, in each of N, FN, S and FS
access points, dff_x1      D 2, CK 4, Q 6, in each of N, FN, S and FS
access points, dff2_x1     D0 2, D1 2, CK 4, Q0 6, Q1 6, in each of N, FN, S and FS
wire                       1484 um of Metal2, 1271 um of Metal3, 422 um of Metal4
=========================  ===========================================================================================

The access points of inv_x1, inv_x4, tiehilo_x1 and of the outputs agree with the Via1 landings that the LEF writer
counts (three on A of inv_x1 and inv_x4, six on Y of inv_x1 and on X of buf_x2 and bufhv_x2, eight on Y of inv_x4,
five on HI and on LO, six on Q, Q0 and Q1). On D, D0, D1, CK, buf_x2's A and bufhv_x2's A the router finds two,
two, two, four, three and three access points where the LEF writer counts one, one, one, one, one and two landings. The LEF writer
counts only cuts on a Metal2 track and a template pin track, and the router's points were not compared with them one
by one. With the first inv_x1, whose A had no landing, ``detailed_route`` stopped with DRT-0073 for inv_x1/A in all
four orientations and the stage failed (design review, finding 20).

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
       edge a whole number of sites in. It stops unless it finds the rows and sites asked for, the first row starts a
       whole number of sites from the origin, every row starts on a whole multiple of the row height straight above
       the one below, and rows alternate between R0 and MX.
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
steps. A row moved off the row height by one track or by one database unit, moved right by one database unit or one
site, moved up by a whole row height, flipped the wrong way, a site short or long, or missing, and a row without its
tap at either end must stop the run. A tap gap of exactly the largest spacing
must pass, and one a site wider must stop the run.
