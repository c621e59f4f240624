Converter benches
=================

Three benches measure lsup_x1 and lsdcvs_x1 on the netlists that ``signoff extract`` writes. Each is a Python
``command`` bench of ``signoff/central.toml``: ``signoff run`` calls it at each corner with the corner's model header
and the cells' extracted netlists, and at 30 seeds of the typical corner for the rows that ask for mismatch samples.
The bench writes its own ngspice decks around those two files, runs them one thread each, and prints its figures as
``name = value`` lines, which the specification rows of ``signoff/central.limits.toml`` judge. A bench that cannot
read a file or a wave, or whose ngspice run reports an error, exits with status 1, and ``signoff`` counts the run
as failed. The flip-flop's benches (retention and flop_clock) work the same way and are described in
``doc/flipflop.rst``. The block bench (``scolt/block_sim.py``) runs the routed central block, composed from the
cells' extracted netlists, and is described in ``doc/block.rst``, "After extraction".

Outside ``signoff``, each bench takes the configuration, a corner and the netlists on its command line:

.. code-block:: sh

   python3 scolt/convert.py --config signoff/central.toml --corner typ_1p20V_3p30V_25C \
       --netlist build/extracted/lsup_x1.spice build/extracted/lsdcvs_x1.spice lsup_x1 lsdcvs_x1

The stimulus, the pass mark of a flip and the conditions of the margin search are in ``characterisation.toml``
(tables ``[convert]`` and ``[flip_margin]``), beside the thresholds and transient options that the characteriser
uses.

convert
-------

``scolt/convert.py`` drives A of each converter with one rising and one falling ramp from 0 V to VDD (50 ps from
20 % to 80 %, 10 ns apart) into 10 fF on X, with a maximum time step of 10 ps. A DC operating point with A at 0 V
and one with A at VDD give the standby currents. Every figure is printed for both converters side by side, with
the prefix ``lsup_`` or ``lsdcvs_``.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``tplh_ps``, ``tphl_ps``
     - A at 50 % of VDD to X at 50 % of VDDH, rising and falling
   * - ``slew_rise_ps``, ``slew_fall_ps``
     - X from 20 % to 80 % of VDDH
   * - ``evdd_rise_fj``, ``evdd_fall_fj``, ``evddh_rise_fj``, ``evddh_fall_fj``
     - energy from each supply over the window of one edge, less the supply's current at the window's end times
       the window, so that leakage is not counted. The rising edge's VDDH energy holds the load's
       C V\ :sup:`2` (108.9 fJ at 3.3 V).
   * - ``energy_fj``
     - the four energies summed, for one input cycle
   * - ``cin_ff``
     - the charge that A's source delivers over VDD, the mean of both edges
   * - ``ivdd_low_na``, ``ivddh_low_na``, ``ivdd_high_na``, ``ivddh_high_na``
     - DC current from VDD and from VDDH with A at 0 V and at VDD, with the characteriser's leakage options. The
       current of A's own source is in neither.
   * - ``cin_lsup_over_lsdcvs``
     - lsup_x1's ``cin_ff`` over lsdcvs_x1's, the input condition of the comparison
   * - ``flips``
     - 1 when X passes 90 % of VDDH within 5 ns after A's rising middle crossing and 10 % of VDDH within 5 ns after
       its falling one, and both delays could be measured, otherwise 0

A delay or slew that cannot be measured, because X does not settle within 1 % of its rail inside the edge's
window, is printed as ``failed``, and its row then fails. The converters drive the same hv gate area from A
(1.728 um2), but their pin capacitance differs, so both ``cin_ff`` and their ratio are printed beside every
comparison. The comparison is therefore not made at equal input capacitance, and the pending row
``bench:convert_equal_input_capacitance`` records this with an expected failure of
``test_converters_have_equal_input_capacitance``, which reads the committed Liberty files.

kit_compare
-----------

``scolt/kit_compare.py`` runs the same transient on sg13g2_LevelUp from the kit's ``sg13g2_io.spi``, with its pins
``vdd``, ``iovdd``, ``vss``, ``i`` and ``o`` on VDD, VDDH, VSS, A and X, and on each converter. ``signoff extract``
and ``signoff sim`` cannot resolve a cell of the kit's I/O library, so the kit's converter is simulated from its
schematic netlist, without parasitics (design review, finding 7). Its input inverter (4.75 um and 2.75 um) and
output inverter (3.9 um and 1.9 um, L = 0.45 um) are wider than the converters' (1.14 um and 0.82 um, 1.0 um and
0.5 um), so the ratios compare cells of different drive at one load.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``kit_tplh_ps``, ``kit_tphl_ps``, ``kit_cin_ff``
     - as in convert, for sg13g2_LevelUp
   * - ``kit_evdd_fj``, ``kit_evddh_fj``, ``kit_energy_fj``
     - sg13g2_LevelUp's energy per input cycle from VDD, from VDDH and from both
   * - ``lsup_delay_vs_kit``, ``lsdcvs_delay_vs_kit``
     - the mean of a converter's two delays over the mean of sg13g2_LevelUp's
   * - ``lsup_energy_vs_kit``, ``lsdcvs_energy_vs_kit``
     - a converter's energy per input cycle from both supplies over sg13g2_LevelUp's
   * - ``lsup_cin_vs_kit``, ``lsdcvs_cin_vs_kit``
     - the ratio of the input capacitances

flip_margin
-----------

``scolt/flip_margin.py`` finds the lowest VDD at which each converter still flips, by the convert bench's mark, at
each of eight conditions: the kit's ``mos_sf`` and ``mos_ss`` sections for lv and hv devices, -40 C and 125 C,
and VDDH of 3.0 V and 3.6 V. The converters contend hardest when cold, with slow NMOS and fast PMOS, low VDD and high
VDDH, which neither signed-off corner reaches (design review, finding 10). The bench rewrites the corner's header
for every probe with the condition's sections, temperature and supplies, so the rest of it (options, includes)
stays that of the run.

The search starts with a probe at 1.32 V. If the converter does not flip there, the condition's figure is
``failed``. Otherwise six halvings of the range from 0.6 V to 1.32 V follow (11.25 mV), and the figure is the lowest
VDD that flipped. The search assumes that a converter that flips at one VDD also flips at every higher one. A
band of failures above the reported figure is never probed, and ``test_a_failing_band_above_the_figure_is_found``
is kept as an expected failure under the pending row ``bench:flip_margin_band`` to record it.

At each converter's worst condition, 30 mismatch samples follow (the ``mos_ss_mismatch`` or ``mos_sf_mismatch``
sections, seeds 1 to 30). Each sample is first tried at the greatest figure found so far, and only a sample that
does not flip there is searched over the range above it, so most samples cost one transient (design review,
finding 18).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``lsup_vdd_min_v``, ``lsdcvs_vdd_min_v``
     - the greater of the two figures below, judged by the rows ``lsup_flip_margin`` and ``lsdcvs_flip_margin``
       (at most 0.95 V)
   * - ``lsup_nominal_vdd_min_v``, ``lsdcvs_nominal_vdd_min_v``
     - the greatest figure over the eight conditions
   * - ``lsup_mismatch_vdd_min_v``, ``lsdcvs_mismatch_vdd_min_v``
     - the greatest figure over the samples at the worst condition
   * - ``lsup_sf_m40c_3p0v_vdd_min_v`` and the other conditions
     - the figure of one condition

Three conditions run at a time (``SCOLT_FLIP_WORKERS`` sets another count). ``signoff`` calls a command bench at
every corner, even one with ``no_corners``, so the search runs twice in a ``signoff run``, with the same result.

Checks of the benches
---------------------

``signoff`` runs the benches but does not simulate their figures again, so each kind of figure is compared with a
hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - where
   * - energy by supply and edge, standby current, input capacitance, delay
     - ``tests/cases/convert/switch_converter.spice``, a converter of ideal 10 kohm switches with 5 fF on A and
       resistors of 330 Mohm and 1.2 Gohm from VDDH and VDD: C V\ :sup:`2` within 1 %, V/R within 0.1 %, 5 fF
       within 1 %, and R C ln 2 within 2 %
     - ``tests/test_convert.py``
   * - delay, energy by supply and edge
     - the typical and slow Liberty entries of lsup_x1 at 50 ps and 10 fF (bilinear between grid points), with
       the load's C V\ :sup:`2` taken off the rising VDDH energy, within 2 % or 1 ps and 0.1 fJ
     - ``make characterise`` (``scolt/convert_check.py``, ``build/bench/convert_check.txt``)
   * - standby current by supply and input state
     - ``tests/cases/convert_check/lsup_x1_standby.sp``, a deck of two copies of lsup_x1 written by hand, one per
       input state, with no options, within 2 % or 1 fA
     - ``make characterise``
   * - exit status of ``scolt/convert_check.py``
     - ``tests/cases/convert_check/switch_shifter.spice``, ideal switches that draw charge from both supplies on
       both edges, characterised as lsup_x1 on the two by two grid. ``main()`` must exit 0 against that Liberty and 1
       once its rise delay table is scaled by 1.03, naming delay_rise alone
     - ``tests/test_convert.py``
   * - flip mark
     - waves with X passing its mark 4.99 ns and 5.01 ns after A, on each edge
     - ``tests/test_convert.py``
   * - lowest VDD
     - ``tests/cases/flip_margin/lshalf_x1.spice``, a stand-in that flips from VDD = 0.3 VDDH, within one step of
       0.9 V and 1.08 V
     - ``tests/test_flip_margin.py``
   * - ratios to the kit
     - hand-made figures in both orders
     - ``tests/test_convert.py``

In the clean-clone CI run at commit 11329ed, ``make characterise`` found the convert bench and the Liberty within
0.44 % on both delays at both corners, and within 0.4 % on every energy but lsup_x1's VDD energy of a rising edge
(-0.63 fJ against -0.61 fJ at the typical corner, inside the 0.1 fJ floor). The standby currents of the bench and of
the hand-written deck agreed within 0.01 %, so the leakage options do not move them.

A draw of 30 single-point mutants (seed 2029) over ``scolt/bench.py``, ``convert.py``, ``kit_compare.py``,
``flip_margin.py``, ``convert_check.py`` and ``datasheet.py``, made after commit 11329ed by a mutation script that the
project does not keep, left 8 alive. One (the index of ``sys.path.insert``) behaves like the original. Each of the
other seven now fails a test, as shown by applying it to a copy of the tree:

.. list-table::
   :header-rows: 1

   * - mutation
     - test that fails
   * - the flip levels read as half their percentage
     - ``test_settings_of_the_converter_benches``
   * - the load taken off the rising VDD energy in place of the VDDH one
     - ``test_check_takes_the_load_off_the_rising_vddh_energy_only``
   * - ``--config`` accepted with a corner but no netlist
     - ``test_main_with_a_configuration_but_no_netlist_fails``
   * - equal energy taken as a win for lsup_x1
     - ``test_equal_energy_is_no_win``
   * - a reference of 1 in place of 0 refused in the comparison
     - ``test_zero_reference_in_the_comparison_fails``
   * - short lines and blank lines wrapped too
     - ``test_wrapping_keeps_blank_lines_and_tables``
   * - the last of equal worst values named in place of the first
     - ``test_specification_names_the_first_of_equal_worst_values``

Planted errors in lsup_x1
-------------------------

Each fault below is a patch under ``tests/faults`` that changes lsup_x1's schematic and its layout generator
alike, so LVS passes on the faulted cell and the catch has to come from its behaviour. ``signoff run`` applies each
to a copy, rebuilds the netlist, layout and extraction of lsup_x1, and expects the named row or check to fail.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - expected catch
   * - ``lsup_gates_swapped``
     - MN2's gate takes A and MN3's takes ``a_b``, while MP5 and MP6 keep theirs. In the layout the drains na2 and
       nb2 cross between the rows, so the existing fingers become the swapped devices.
     - row lsup_static_vddh_high, and the ``arcs`` check's leakage (entry ``lsup_gates_swapped_leakage``)
   * - ``lsup_mp2_gate_cut``
     - MP2's gate is a net of its own, ``mp2_gate``, which nothing else joins (an xschem ``noconn`` symbol lets the
       schematic netlist it). The nb poly bar stops short of MP2's gate.
     - row lsup_static_vddh_low
   * - ``converter_weak_pulldown``
     - MN5 and MN6 shrink to one finger of 0.34 um each, so that with MN2 or MN3 (0.66 um) each node has 1.0 um of
       pull-down.
     - row lsup_flip_margin

With its gate open, the faulted cell has no DC operating point in ngspice (singular matrix at ``mp2_gate``), so the
``lsup_mp2_gate_cut`` patch also gives that net alone a 1 Tohm path to VSS in the benches' decks of the faulted copy
(design review, finding 26). The path holds MP2 on.

In the ``faults`` check of the clean-clone CI run at commit b88a9b5, the swapped gates drew 24.1 uA from VDDH with A
high at the typical corner (12.9 uA at the slow corner), the cut MP2 gate 32.6 uA with A low (17.5 uA), and the weak
pull-down left no lowest VDD at all, because the converter did not switch even at 1.32 V. The ``arcs`` check read
9.7e7 pW of leakage for the swapped gates with A low, against 42.4 pW in the Liberty.

Before the patches were listed, each faulted cell was simulated in ngspice decks written for the purpose, on the
cells of commit 512d719, which this change leaves as they were. These decks are kept in no file of the project. At
tt, 25 C, VDD 1.2 V and VDDH 3.3 V, the swapped gates also drew 29.4 uA from VDDH with A low, and X still followed A.
A transient with an initial condition on the open MP2 gate, between 0 V and 3.3 V, drew at least 5.7 uA in one input
state or the other, and X followed A. With the weak pull-down, the converter did not switch within 5 ns at sf or ss,
-40 C, VDDH 3.6 V and VDD 0.95 V, where the intact cell switched in 1.45 ns and 1.84 ns at ss, and it missed 5 ns at
the typical corner too, so the delay rows would catch it as well.

Run time
--------

In the clean-clone CI run at commit 11329ed on 8 cores, the ``spec`` check of ``signoff run`` took 142 s and the
``faults`` check 186 s, and the ``signoff-central`` stage 330 s against its budget of 720 s (41 s before the
benches). flip_margin dominates both: each of its runs takes about 112 transients for the eight conditions and
about 76 for the samples, and ``signoff`` runs it at both corners and again for the ``converter_weak_pulldown``
fault.
