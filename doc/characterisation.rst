Characterisation
================

The timing and power views of every cell come from ngspice runs on the netlist that ``signoff extract`` writes
for it, so Liberty, the ``signoff`` re-simulation and the benches all see the same circuit. ``make characterise``
runs ``scolt/characterise.py`` on the extracted netlists of the central cells at both corners of
``signoff/central.toml``, writes ``build/lib/scolt_CORNER.lib``, and then ``scolt/verilog.py`` writes
``build/verilog/CELL.v`` from the typical Liberty. ``make update-views`` copies both into ``lib/`` and
``verilog/``, and the ``rebuilt`` check of ``signoff run`` compares the committed files with a fresh build
(Liberty figures within 1 %).

Each deck starts with the same lines that ``signoff`` puts before a cell: the kit's corner sections for lv and hv
MOS, resistors, capacitors, bipolars and diodes, ``.option seed=1``, ``.temp``, ``.param vdd`` and the corner's own
parameters (``vddh``). No ``rshunt`` is set (design review, finding 5). Supplies follow the configuration: VDD is the
corner's ``vdd``, VSS is 0 V, and ``bias`` gives VDDH.

Cell description
----------------

Besides its schematic and layout, each cell has ``cells/CELL/cell.toml``:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``footprint``
     - Liberty ``cell_footprint``
   * - ``role``
     - ``tap`` marks a cell with no logic, written with ``dont_touch`` and ``dont_use``. ``level_shifter`` marks a
       converter, which needs the ``[level_shifter]`` table
   * - ``[outputs.PIN] function``
     - the Liberty function of each output, in the inputs of the schematic
   * - ``related_power``
     - the supply of an input (under ``[inputs.PIN]``) or output, VDD when absent. The converters' X names VDDH, so
       its thresholds, slews and load energy are taken on VDDH
   * - ``[level_shifter]``
     - ``type`` (LH or HL), ``input_volts`` and ``output_volts`` (each [low, high]), written as
       ``level_shifter_type``, ``input_voltage_range`` and ``output_voltage_range``. Every input of the cell is
       written with ``level_shifter_data_pin : true``

Pin directions come from the ``*.PININFO`` line of the xschem netlist, port order from the extracted netlist, and
the area from the LEF. A supply is listed in the energy and leakage tables only where a device or resistor of the
extracted netlist touches it, so inv_x1 has no VDDH tables although VDDH passes through it.

Runs
----

Every job is one ngspice process with ``set num_threads=1`` in a folder of its own under ``build/char/runs``, and as
many jobs run at once as ``nproc`` gives. A failed job, an error line in its log, a missing or garbled wave file, or a
measurement outside its limits fails the whole run, after every job has ended.

.. list-table::
   :header-rows: 1

   * - job
     - runs
   * - edge job, one per arc, side state and input slew
     - seven transients in one session, one per load; the input rises once and falls once with a straight ramp
   * - capacitance job, one per input and side state
     - one transient at 50 ps input slew with the first load on every output
   * - leakage job, one per cell
     - one DC operating point per input vector, at ``gmin`` 1e-15

The maximum time step is 10 ps. Each edge is followed by 2 ns plus 60 ns per pF of the heaviest load before the next
edge or the end of the run. An edge is measured in a window from 0.1 ns before its ramp to 0.1 ns before the next
ramp, and the window is accepted only where the signal stands within 1 % of its swing of the rail that it leaves at
the window's start and of the rail that it reaches at its end, and crosses each threshold exactly once.

Definitions
-----------

Thresholds are 50 % of each pin's own rail for delays and 20 % and 80 % for slews, with the rails taken from the
pin's ``related_power_pin`` and ``related_ground_pin``. Index grids and these limits are in
``characterisation.toml``.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``cell_rise``, ``cell_fall``
     - input crossing 50 % to output crossing 50 %, the slowest over the side states that let the input move the
       output
   * - ``rise_transition``, ``fall_transition``
     - output 20 % to 80 %, the greatest over the side states
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge delivered by the input's source over the edge's window divided by the swing, the greatest over the
       side states; ``capacitance`` is their mean
   * - ``rise_power``, ``fall_power`` (per ``related_pg_pin``)
     - energy delivered by that supply over the window of the output edge, less its standing current; on a rising
       output edge the load's C V\ :sup:`2` is taken off the energy of the output's related supply
   * - ``leakage_power`` (per state and ``related_pg_pin``)
     - volts times current of that supply at the DC operating point, plus the power that inputs of that supply's
       domain deliver into the cell (gate leakage); ``cell_leakage_power`` is the mean over the states
   * - ``max_transition``, ``max_capacitance``
     - the last input slew and the last load of the grids

The energy tables keep the split between the edges that the supplies see. A rising output takes the load's
C V\ :sup:`2` from its supply, half of which is dissipated in the pull-up and half stored, and the stored half is
dissipated on the falling edge, so a rise and a fall together cost the table entries plus C V\ :sup:`2`. The
``fall_power`` of inv_x1 is slightly negative at fast input slews, because the rising input pushes charge back
into VDD through the PMOS gate overlap.

The standby current of each supply in each state is kept beside the Liberty data in
``build/char/CORNER/CELL.json``, with the energy that each supply delivers per edge before the load is taken off.

Verilog models
--------------

``scolt/verilog.py`` reads the typical Liberty with the liberty-parser package. Each output becomes a continuous
assignment of its Liberty function, and each arc a path delay whose rise and fall values are the ``cell_rise`` and
``cell_fall`` tables at 50 ps input slew and 10 fF load, interpolated bilinearly. A cell without pins, such as
tap_x1, gets an empty module.

Tests and planted errors
------------------------

The unit tests in ``tests/test_measure.py``, ``tests/test_characterise.py``, ``tests/test_logic.py``,
``tests/test_libwrite.py`` and ``tests/test_verilog.py`` cover the measurement code with a case just inside and just
past each limit, both orders wherever a greatest value is picked, and missing or garbled ngspice output.
``tests/cases/switch_x1`` is a cell of ideal switches whose figures are known by hand: 10 fF on Y charged from VDD,
5 fF on a node charged from VDDH, 2 fF on A, and 1 Mohm and 3.3 Mohm from VDD and VDDH to VSS. It is characterised at
the typical corner on a two by two grid, and each edge's energy from each supply must lie within 2 % of
C V\ :sup:`2`, each standby current within 0.1 % of V/R, and the pin capacitance within 2 % of 2 fF.

Each planted error is a patch under ``tests/faults``, listed as a ``[[fault]]`` of ``signoff/central.toml``, so that
every ``signoff run`` applies it to a copy and expects the named test to fail.

.. list-table::
   :header-rows: 1

   * - patch
     - error
     - test that fails
   * - ``char_energy_halved``
     - energy taken as half of volts times charge
     - ``test_switch_cell_energy_by_supply_and_edge``
   * - ``char_supplies_swapped``
     - every supply's energy read from one supply's current
     - ``test_switch_cell_energy_by_supply_and_edge``
   * - ``char_load_on_falling_edge``
     - the load's C V\ :sup:`2` taken off the falling edge
     - ``test_switch_cell_energy_by_supply_and_edge``
   * - ``char_first_side_state``
     - delay of the first side state instead of the slowest
     - ``test_arc_tables_take_the_slowest_side_state_in_either_order``
   * - ``char_settle_limit_doubled``
     - an edge may end twice as far from its rail
     - ``test_transition_just_inside_and_past_the_settle_limit``
   * - ``char_garbled_row_skipped``
     - an unreadable wave file row passed over
     - ``test_garbled_waves_fail``
   * - ``char_standby_at_vdd``
     - every supply's standby power taken at VDD
     - ``test_switch_cell_standby_current_by_supply``
   * - ``char_capacitance_sum``
     - pin capacitance as the sum of rise and fall
     - ``test_input_capacitance_is_the_greatest_over_side_states``
   * - ``verilog_edges_swapped``
     - fall delay written before rise delay
     - ``test_delays_are_interpolated_at_the_point``

Delays, slews, pin capacitance, leakage per state and the sum of each pin's rise and fall energy are simulated again
by the ``arcs`` check of ``signoff``. The split of energy and leakage between the supplies is not, and rests on the
switch cell.

Energy is the trapezoid sum of the supply current at the time points that ngspice reports, so a current that rises
and falls within one time step is undercounted. The switch cell with 100 ohm switches (edges of about 1 ps) reads
1 % to 9 % low on the two by two grid of ``test_switch_cell_with_picosecond_edges_energy``, and that test is kept
as an expected failure under the pending row ``char:energy_fast_edges``. The MOS
currents of inv_x1 are resolved by the simulator's own step control. In the ``signoff run`` of the clean-clone CI
run at commit d0c14bc, the ``arcs`` check, which samples runs of its own, gave 3.786 fJ and 3.302 fJ for rise plus
fall energy of inv_x1 at 10 ps and 1 fF, against 3.786 fJ and 3.303 fJ in the tables.

Run time
--------

CI runs ``make characterise`` as a stage of its own, after the build and extraction. In the clean-clone run of
``bash .ci/run`` at commit d0c14bc on 8 cores, inv_x1 and tap_x1 at both corners took 18 ngspice jobs with 100
transients, 30.3 s of ngspice time (0.30 s per transient) and 7 s of wall time for the stage. In the clean-clone run
at commit 15a863f, which added lsdcvs_x1 and lsup_x1, the four cells took 54 jobs with 300 transients, 250.4 s of
ngspice time and 35 s of wall time. The converters' 200 transients therefore cost about 220 s, or 1.1 s each, over
three times the inverter's cost per transient.

For dff_x1, the last cell of the central set, the estimate is about 700 transients (CK to Q tables for both edges of
Q, four 3 by 3 setup and hold tables and two pulse-width rows of searches of six steps, at two corners) at twice the
inverter's cost per transient, or about 420 s. The central set then comes to about 670 s of ngspice time: about 90 s
of wall time on 8 workers and about 6 minutes on 2, within the 10-minute budget of the build and characterisation
stage.

Against the kit
---------------

The figures below are read from ``lib/scolt_typ_1p20V_3p30V_25C.lib`` and ``lib/scolt_slow_1p08V_3p00V_125C.lib`` as
written by ``make characterise`` after inv_x1's drain and Y moved 0.03 um right for pin access (design review,
finding 20), and from the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``, with
the tables interpolated at 50 ps input slew and 10 fF load. The move lowered the extracted coupling between A and Y
from 0.201 fF to 0.166 fF and the capacitance of A by 2 %. Energy is ``rise_power`` plus ``fall_power`` of Y.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - area (um2)
     - A cap (fF)
     - rise delay (ps)
     - fall delay (ps)
     - energy (fJ)
     - leakage (pW)
   * - typ
     - inv_x1
     - 15.72
     - 3.39
     - 58.5
     - 49.7
     - 3.82
     - 61.6
   * - typ
     - sg13g2_inv_1
     - 5.44
     - 2.87
     - 57.9
     - 53.0
     - 3.32
     - 63.0
   * - slow
     - inv_x1
     - 15.72
     - 3.26
     - 80.9
     - 68.8
     - 3.30
     - 317
   * - slow
     - sg13g2_inv_1
     - 5.44
     - 2.70
     - 82.1
     - 76.4
     - 2.79
     - 307

inv_x1 is as fast as sg13g2_inv_1 with a fifth more input capacitance and about a sixth more internal energy, and
occupies 2.89 times its area because of the tall row. Note that the kit's tables come from its own characterisation,
whose netlists and definitions are not known here.
