Level converters
================

lsup_x1 and lsdcvs_x1 carry a signal from the 1.2 V logic into the 3.3 V domain. Both take A on VDD and drive X on
VDDH, with X = A. Each starts with the same input inverter MP1/MN1 (sg13_lv on VDD), which turns A into its
complement on net ``a_b``. Every device after it is sg13_hv on VDDH. Node A (net ``na``) and node B (net ``nb``) are the
drains of the cross-coupled pull-ups MP2 and MP3, and node B drives the output inverter MP4/MN4. The instance names are
those of "A Voltage Level Converter Circuit Design with Low Power Consumption", whose proposed circuit is lsup_x1 and
whose conventional DCVS circuit is lsdcvs_x1. Both cells have the same input inverter, the same pull-ups and the same
output stage, and the same hv gate area on A and on ``a_b``, so that they can be compared as equals.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - Liberty related power
     - use
   * - A
     - input
     - VDD
     - data input from the 1.2 V domain, on Metal1 tracks 3 to 5 of the 1.2 V half
   * - X
     - output
     - VDDH
     - X = A in the 3.3 V domain, on Metal1 tracks 17 to 24 of the 3.3 V half
   * - VDD
     - supply
     -
     - 1.2 V, feeds MP1 only
   * - VDDH
     - supply
     -
     - 3.3 V, feeds MP2, MP3 and MP4 and biases the hv NWell
   * - VSS
     - ground
     -
     - both edge rails

The Liberty files mark both cells with ``is_level_shifter : true`` and ``level_shifter_type : LH``, give
``input_voltage_range (0.95, 1.32)`` and ``output_voltage_range (3, 3.6)``, and set ``level_shifter_data_pin`` on A.
Input thresholds are referred to VDD and output thresholds to VDDH, as the related power pins state. VDD must be on
whenever VDDH is. With VDD off neither pull-down is driven, node B floats, and the output stage draws static current
from VDDH with X between the rails, so these cells cannot serve a 1.2 V domain that is switched off.

Circuits
--------

lsdcvs_x1 is the DCVS converter. MN2 (gate ``a_b``) pulls node A to VSS, MN3 (gate A) pulls node B to VSS, and the
cross-coupled PMOS pull the other node up. A transition completes only once the pull-down has overcome a pull-up
that is still fully on.

.. list-table:: lsdcvs_x1
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - gate
     - drain
     - source
   * - MP1
     - sg13_lv_pmos
     - 1.14/0.13
     - A
     - a_b
     - VDD
   * - MN1
     - sg13_lv_nmos
     - 0.82/0.13
     - A
     - a_b
     - VSS
   * - MP2
     - sg13_hv_pmos
     - 0.30/1.00
     - nb
     - na
     - VDDH
   * - MP3
     - sg13_hv_pmos
     - 0.30/1.00
     - na
     - nb
     - VDDH
   * - MN2
     - sg13_hv_nmos
     - 3.84/0.45, 4 fingers
     - a_b
     - na
     - VSS
   * - MN3
     - sg13_hv_nmos
     - 3.84/0.45, 4 fingers
     - A
     - nb
     - VSS
   * - MP4
     - sg13_hv_pmos
     - 1.00/0.45
     - nb
     - X
     - VDDH
   * - MN4
     - sg13_hv_nmos
     - 0.50/0.45
     - nb
     - X
     - VSS

lsup_x1 keeps the input inverter, the pull-ups and the output stage and splits each pull-down into a direct path and
a path through a PMOS.

.. list-table:: lsup_x1
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - gate
     - drain
     - source
   * - MP1, MN1, MP2, MP3, MP4, MN4
     - as in lsdcvs_x1
     -
     -
     -
     -
   * - MN5
     - sg13_hv_nmos
     - 2.88/0.45, 3 fingers
     - a_b
     - na
     - VSS
   * - MN6
     - sg13_hv_nmos
     - 2.88/0.45, 3 fingers
     - A
     - nb
     - VSS
   * - MP5
     - sg13_hv_pmos
     - 0.30/0.45
     - a_b
     - na2
     - na
   * - MN2
     - sg13_hv_nmos
     - 0.66/0.45
     - a_b
     - na2
     - VSS
   * - MP6
     - sg13_hv_pmos
     - 0.30/0.45
     - A
     - nb2
     - nb
   * - MN3
     - sg13_hv_nmos
     - 0.66/0.45
     - A
     - nb2
     - VSS

Every hv PMOS has its body on VDDH. The hv gate area on A is 1.728 um2 in both cells (3.84 x 0.45 in lsdcvs_x1,
(2.88 + 0.66 + 0.30) x 0.45 in lsup_x1), as the OXIDE2 ANTENNAGATEAREA of each LEF states.

Reading of the paper
--------------------

Our copy of the paper has no figures, so lsup_x1 is rebuilt from the text of its extended abstract: the paragraph that
introduces Fig. 3 gives the gate signal of every device, and the operation paragraph after it says which devices
turn on and off on each input edge. Neither says where MP5 and MP6 connect their drain and source. Three readings
were weighed.

.. list-table::
   :header-rows: 1

   * - reading
     - MP5
     - MP6
     - outcome
   * - series path to a pull-down (built)
     - node A to na2, with MN2 from na2 to VSS
     - node B to nb2, with MN3 from nb2 to VSS
     - every on and off state that the operation paragraph names holds, and neither steady state leaves a path from
       VDDH to VSS
   * - PMOS from a node to the input domain
     - node A to a_b or to A
     - node B to A or to a_b
     - rejected: the PMOS conducts from VDDH into the VDD domain whenever its node is high
   * - boost from VDD
     - an NMOS from VDD to a node in place of a PMOS
     - likewise
     - rejected: the node rises to about VDD less an hv threshold, which barely weakens the cross-coupled pull-up

In the built reading, a falling A turns on MN2, MN5 and MP6, the three devices that the operation paragraph names
for that edge. Node A is discharged by MN5 and by MP5 in series with MN2, and MP6 joins node B to nb2 as MP3 pulls it
up, which gives three paths per edge. In either steady state the PMOS of the idle path
has VDD on its gate and 0 V on both terminals, so it is off, and the other has VDDH on both terminals.

At 3.3 V the reading behaves differently from the paper's 1.8 V and 0.8 V. MP5 and MP6 see 1.2 V on their gates, so
with their source near VDDH they still have about -2.1 V of gate drive and do not cut the pull-up during a transition.
Any advantage of lsup_x1 must come from its extra pull-down paths, and MP6 adds nb2 to the load of the rising node B.
Which converter is faster or spends less energy is measured by the convert bench (``doc/benches.rst``), and the
datasheet (``doc/datasheet.rst``) reports the outcome of the run that it names.

Sizing
------

The pull-down of a DCVS node has only VDD on its gate, while the pull-up that it fights has the full VDDH across its
gate. The ratio of the two currents is worst when VDD is low and VDDH high, with slow NMOS and fast PMOS (sf), and at
-40 C the hv NMOS threshold rises faster than the PMOS current falls. The sizes therefore aim at one condition set:
both converters must switch within 5 ns of each A edge (X past 90 % of VDDH after a rise and below 10 % after a
fall, 10 fF load) at sf and ss, -40 C and 125 C, and VDDH of 3.0 V and 3.6 V, down to VDD = 0.95 V (design review,
finding 10). The pull-ups were lengthened rather than narrowed below 0.30 um.

A sizing sweep found the lowest VDD of that condition set in steps of 25 mV (50 mV for the first row below). It ran on 2026-12-20 in ngspice with
the kit's sf and ss model sections on hand-written netlists of the two converters, before layout. Its decks are kept
in no file of the project. The flip_margin bench (``doc/benches.rst``) measures the same
figure on the extracted netlists in every ``signoff run``, with 30 mismatch samples at the worst condition, against
the binding limit of 0.95 V.

.. list-table:: lowest VDD of the sizing sweep, worst over the eight conditions
   :header-rows: 1

   * - pull-up L (um)
     - lsdcvs_x1, MN2 = MN3 (um)
     - V
     - lsup_x1, MN5 + MN2 + MP5 (um)
     - V
   * - 0.45
     - 4.0
     - 0.95
     -
     -
   * - 1.00
     - 2.88
     - 0.90
     - 1.92 + 0.66 + 0.30
     - 0.95
   * - 1.00
     - 3.84
     - 0.90
     - 2.88 + 0.66 + 0.30
     - 0.90
   * - 2.00
     - 2.88
     - 0.85
     - 1.92 + 0.66 + 0.30
     - 0.90

Pull-ups of 2.00 um keep the margin with smaller pull-downs, but node B then rises so slowly that lsup_x1's A-to-X
fall delay (50 % to 50 %, 10 fF) at the slow corner (ss, 125 C, 1.08 V, 3.0 V) reached 2.64 ns in the same sweep,
past the specification's 2.5 ns. Pull-ups of 1.00 um with 3.84 um of pull-down per side were chosen. With the layouts drawn, the same sweep
on the netlists that ``signoff extract`` writes gave 0.875 V for lsdcvs_x1 and 0.900 V for lsup_x1, both worst at
ss, -40 C. At ss, -40 C, VDDH 3.6 V and VDD 0.95 V, 30 mismatch samples (the kit's ``mos_ss_mismatch`` sections,
seeds 1 to 30) on the extracted netlists all switched, the slowest within 1.35 ns (lsdcvs_x1) and 1.99 ns
(lsup_x1).

The price of that margin is input capacitance and internal energy. The figures below are read from the Liberty
files that ``make characterise`` wrote at commit 15a863f, as committed, interpolated at 50 ps input slew and 10 fF
load. Energy is the sum of ``rise_power`` and ``fall_power`` of X from
each supply, which excludes the load's own charge.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - A cap (fF)
     - rise delay (ps)
     - fall delay (ps)
     - energy from VDD (fJ)
     - energy from VDDH (fJ)
   * - typ_1p20V_3p30V_25C
     - lsdcvs_x1
     - 13.63
     - 213.7
     - 801.9
     - 17.4
     - 261.1
   * - typ_1p20V_3p30V_25C
     - lsup_x1
     - 14.49
     - 252.1
     - 856.6
     - 18.7
     - 308.3
   * - slow_1p08V_3p00V_125C
     - lsdcvs_x1
     - 13.03
     - 389.5
     - 1368.9
     - 13.8
     - 219.7
   * - slow_1p08V_3p00V_125C
     - lsup_x1
     - 13.87
     - 483.0
     - 1485.7
     - 14.8
     - 261.4

Equal hv gate area did not give equal input capacitance. lsup_x1's A is 0.86 fF heavier at the typical corner, a difference
that was not analysed further. The convert bench prints both capacitances beside each comparison.

Layout
------

Both cells are drawn on the row template by ``cells/lsdcvs_x1/layout.py`` and ``cells/lsup_x1/layout.py``, which share
``scolt/converter.py`` for the input inverter, the poly that carries A and ``a_b`` up to the 3.3 V half, and the output
stage. lsdcvs_x1 is 18 sites wide (8.64 um) and lsup_x1 19 (9.12 um).

* The input inverter is inv_x1's drawing mirrored, at the left of the 1.2 V half. Pin A is its gate contact's bar on
  tracks 3 to 5, with three Via1 landings.
* ``a_b`` reaches its own poly contact left of the inverter, and that poly rises straight across the VDD and VDDH
  rails into the leftmost hv NMOS finger. A's gate poly rises across the VDD rail, runs right in the PWell gap between
  the two NWells and rises across the VDDH rail into the rightmost finger of its pull-down. No Metal1 crosses a rail,
  and the cells have no Metal2.
* The hv NMOS fingers of one input are joined by a poly bar between their diffusion and the upper VSS rail.
* The pull-ups are 0.30 um wide at the top of the hv PMOS zone. In lsdcvs_x1, node A and node B cross on tracks 20
  and 21 between the hv PMOS and NMOS. In lsup_x1, na2 and nb2 run straight between the rows on MP5/MN2's and
  MP6/MN3's shared poly columns, so the nodes cross elsewhere: node B runs from MP2's gate on a poly bar under the
  PMOS, and node A runs on Metal1 0.22 um above the VDDH rail (M1.e) to a tap of MP3's gate.
* MP4 and MN4 share one poly column. MN4, and MN2 and MN3 of lsup_x1, are narrower than the fingers beside them, so
  the diffusion steps down, and a column that they share with a wider finger is contacted only where both are wide.
* X is a bar on tracks 17 to 24 over the output drains, widened to the Metal2 track left of it. It has seven Via1
  landings, and the track next to MN4's gate contact has none.

The kit's DRC deck, LVS, the abutment array and the LEF checks of ``signoff run`` pass on both cells. A probe outside
CI placed four of each converter after inv_x1 stages on five rows in OpenROAD and routed them with no violation, with
3 access points on A and 7 on X in the orientations placed (lsdcvs_x1 in N and S, lsup_x1 in FN and FS).
