Characterisation
================

The timing and power views of every cell come from ngspice runs on the netlist that ``signoff extract`` writes
for it, so Liberty, the ``signoff`` re-simulation and the benches all see the same circuit. ``make characterise``
runs ``scolt/characterise.py`` on the extracted netlists of the central cells at both corners of
``signoff/central.toml`` and writes their Liberty to ``build/lib/central/scolt_CORNER.lib``, which
``signoff/central.toml`` judges. ``make library`` then characterises the other cells and writes the whole library
to ``build/lib/scolt_CORNER.lib``, taking the central cells' data from the first run
(``build/char/CORNER/CELL.json``, refused where it is older than the cell's extracted netlist or than
``characterisation.toml``, or was made on other table indices or at other supply voltages). ``scolt/verilog.py`` writes ``build/verilog/CELL.v`` from the typical Liberty of each run.
``make update-views`` copies the library's Liberty and every model into ``lib/`` and ``verilog/``, and the
``rebuilt`` check of ``signoff run signoff/scolt.toml`` compares the committed files with a fresh build (Liberty
figures within 1 %). One Liberty file per corner thus holds every cell, and ``signoff/central.toml`` judges a build
of the central cells alone, because ``signoff`` requires a configuration to list every cell of its Liberty.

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
       converter, which needs the ``[level_shifter]`` table and is written with ``dont_use``. A fill cell gives no
       role here, because it takes ``fill`` from ``[fill]`` in ``template.toml`` (``doc/template.rst``), and is
       written as a tap is and with ``is_filler_cell``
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
dissipated on the falling edge, so a rise and a fall together cost the table entries plus C V\ :sup:`2`.

The standby current of each supply in each state is kept beside the Liberty data in
``build/char/CORNER/CELL.json``, with the energy that each supply delivers per edge before the load is taken off.

Negative energy entries
-----------------------

The committed Liberty files hold negative VDD entries: inv_x1's ``fall_power`` in 37 of 49 entries at both corners,
and the converters' ``rise_power`` in 35 of 49 at the typical corner and 42 of 49 at the slow one, down to -0.7 fJ
and at input slews up to 600 ps. In each case A rises and turns off an lv PMOS of 1.14/0.13 um on VDD (inv_x1's
pull-up, or MP1 of the converters), and part of the charge that the input source puts on its gate leaves through the
PMOS source into VDD. The short-circuit current flows through the same terminal, and it outweighs the returned
charge only at the slowest input slews.

``scolt/returned_charge.py`` simulates one table point again with every terminal on VDD behind a zero-volt source of
its own, lets ngspice integrate the currents over the characteriser's window, and fails unless VDD times the total
lies within 2 % of the table entry and more than 2 % away from the entries that a swapped edge or a swapped supply
would give. ``make characterise`` runs it for inv_x1 and lsup_x1 at both corners, at 70 ps input slew and 1 fF,
and writes ``build/char/returned_charge.txt``. The clean-clone run of ``bash .ci/run`` at commit 926c50f gave the
figures below (charges in fC, positive when drawn from VDD).

.. list-table::
   :header-rows: 1

   * - cell, corner
     - entry (fJ)
     - simulated (fJ)
     - VDD charge
     - PMOS source
     - n-well
     - wiring to A
     - wiring to Y or a_b
     - swapped entries (fJ)
   * - inv_x1, typ
     - -0.658
     - -0.658
     - -0.548
     - -1.065
     - 0.483
     - -0.087
     - 0.121
     - rise VDD 4.07
   * - lsup_x1, typ
     - -0.673
     - -0.673
     - -0.561
     - -0.943
     - 0.482
     - -0.477
     - 0.374
     - fall VDD 19.3, rise VDDH 135.6
   * - inv_x1, slow
     - -0.406
     - -0.406
     - -0.376
     - -0.909
     - 0.503
     - -0.078
     - 0.109
     - rise VDD 3.24
   * - lsup_x1, slow
     - -0.380
     - -0.380
     - -0.352
     - -0.765
     - 0.502
     - -0.430
     - 0.337
     - fall VDD 15.0, rise VDDH 119.4

The PMOS source returns about 1 fC, of the 1.7 fC (typ) that A puts into the PMOS gate. The n-well draws about
0.5 fC from VDD at every slew, most likely to charge the drain junction as the drain (Y or a_b) falls. This part
was not split further. The wiring between A and VDD
matters little, since the wiring between VDD and the falling node takes back most of what it returns. Runs of the
same script on a clean clone of commit d3b95d3 at each of the seven input slews (``--slew-index 0`` to ``6``,
typical corner, 1 fF) moved only the source part (inv_x1 from -0.88 fC at 10 ps to +2.64 fC at 1.2 ns, lsup_x1 from
-0.72 fC to +1.61 fC), which is the short-circuit current growing with the slew. The same runs show the limit of a
relative tolerance near the sign change: inv_x1's entry at 300 ps is -0.012 fJ against -0.0137 fJ simulated, and the script fails there, so the
table point is chosen where the entry is clearly negative.

The second simulation uses the characteriser's time steps, so it confirms the window, the sign, the edge, the supply
and the table look-up, but not the time-step error. Run at the same commit with ``--settings`` pointing at a copy of
``characterisation.toml`` with ``max_step_ns = 0.001`` and ``reltol=1e-5``, it gave -0.6585 fJ for inv_x1 and
-0.6714 fJ for lsup_x1, within 0.11 % and 0.23 % of the table entries.

Flip-flops
----------

A flip-flop's ``cell.toml`` has an ``[ff]`` table in place of input functions. dff_x1 gives ``clocked_on = "CK"``,
``next_state = "D"`` and Q's function ``IQ``, the Liberty state variable. Its ``nets`` key gives the level of each
storage net in every state (``master = "!CK & D | CK & IQ"``, ``slave = "!IQ"``), which the characteriser sets as
node sets so that every run starts in a known stored state without clocking it in. ``scolt/cells.py`` refuses a
table with unknown keys, a clock that is no input, a next state that names the clock or is unreadable, a storage net
that the extracted netlist lacks, and an output function that names anything but IQ or IQN.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - grid
     - how it is found
   * - ``rising_edge`` CK to Q, delay, slew and energy
     - 7 by 7, CK slew by Q load
     - one run per load, both edges of Q, as for combinational arcs
   * - ``setup_rising``, ``hold_rising`` on D
     - 3 by 3, D slew by CK slew, rise and fall
     - bracketed search of 6 halvings
   * - ``min_pulse_width`` on CK, high and low
     - 3, CK slew
     - bracketed search of 6 halvings
   * - CK and D capacitance and internal energy
     - 7, own slew
     - the other input held at each level
   * - leakage
     - 8 states
     - operating point in every state of D, CK and the stored value

A constraint entry is the least time, between 50 % points, at which the flip-flop still works. It works when Q
reaches its new level no more than 10 % later than with ample time (CK to Q push-out) and ends within 10 % of its
rail, and when a second copy of the cell in the other stored state moves its Q by less than 10 % of the swing. Every
probe runs both copies side by side, so an entry is the worse of the two stored states. The search starts from a
bracket whose top must pass and whose bottom must fail, or the table fails, and halves it six times. The passing end
is written, so an entry errs on the safe side by at most one step (5.2 ps at 10 ps slews, 67 ps at 1.2 ns). All
probes of one table run in one ngspice session. A pulse-width table has one axis, because both edges of the pulse
are CK's own. Where a pulse whose edges meet at the rail already works, the entry is that pulse's ramp, as in the
kit's tables. The grid and limits are in the ``[constraints]`` table of ``characterisation.toml``.

The ``signoff`` arcs check simulates each constraint table at one grid point, and requires the cell to work at the
written value and to be disturbed 30 % short of it. The 10 % push-out criterion leaves the cell well disturbed at
that point. The other entries rest on the search itself, which ``tests/test_sequential.py`` runs on an ideal
flip-flop of ngspice switches and capacitors (``tests/cases/swff_x1``). Its setup follows from the master's RC
(2.582 RC for a rising D and 3.071 RC for a falling one), and the search must find it within one step, which fails on
a factor of 2 and on swapped edges.

The same test file runs every job that ``flop_plan`` makes for the ideal flip-flop, on a grid of three slews and three
loads (``tests/cases/characterisation_three_slews.toml``), so that the last entry of an axis differs from the second.
The decks are read back for their edges, levels, loads and run counts, and ``flop_collect`` turns the results into
figures that are known by hand:

.. list-table::
   :header-rows: 1

   * - figure
     - hand value
     - within
   * - CK and D capacitance
     - 1 fF, and 2 fF plus the master's 20 fF while CK is low
     - 2 %
   * - CK to Q delay, rise and fall
     - the slave's RC (100 ps) times ln(1.2/0.84) and ln(1.2/0.36), as Q turns where the slave passes 0.36 V
     - 2 %
   * - Q transition, rise and fall
     - the slave's RC times the logarithm between the slave levels at which Q passes 20 % and 80 %
     - 2 %
   * - internal energy of a rising Q
     - minus the load's C V\ :sup:`2`, because Q is an ideal source and VDD delivers nothing
     - 1 ppm
   * - high pulse width
     - 119.1 ps, where a falling slave left to its keeper (1 ns) still brings Q down within 10 % of its delay
     - one step of the search
   * - low pulse width
     - 3.071 times the master's RC, as for setup
     - one step of the search
   * - hold
     - above 0 and at most half of D's ramp, because the master shuts at the middle of the clock edge
     - one step of the search
   * - max_transition
     - the last table slew
     - exact

CK's internal energy is measured with D held, so Q stands at D's level, and its conditions are ``!D&!Q`` and ``D&Q``.
A power report therefore counts it only on cycles in which Q holds, and counts the ``rising_edge`` arc's energy, which
contains the clock's own share, on cycles in which Q switches. D's energy is measured with CK held at each level.

Flip-flops of several bits
~~~~~~~~~~~~~~~~~~~~~~~~~~

A flip-flop whose bits share one clock, such as dff2_x1, gives ``next_state`` as a table by state name
(``{ IQ0 = "D0", IQ1 = "D1" }``), and each output's function names its bit's state. The Liberty cell has one ``ff``
group per bit, ``ff (IQ0, IQN0)`` and ``ff (IQ1, IQN1)``, both clocked on CK. Each bit is characterised on its own:

.. list-table::
   :header-rows: 1

   * - Liberty group
     - runs
   * - ``rising_edge`` CK to Qk
     - bit k's data moves and is clocked in as for one bit, with the other bits' data and state at 0
   * - ``setup_rising``, ``hold_rising`` on Dk
     - as for one bit, with the other bits' data and state at 0 in both copies
   * - ``min_pulse_width`` on CK
     - every bit stores new data in both copies, and every output must reach its level in time
   * - CK internal energy
     - one run per combination of the data levels, each bit holding its own data, so that the conditions name every
       data pin and output (``D0&!D1&Q0&!Q1``)
   * - Dk capacitance and internal energy
     - CK held at each level, the other bits at 0, with the conditions ``!CK`` and ``CK``
   * - leakage
     - every state of the inputs and of the stored bits (32 for two bits)

The other bits stand still in these runs, so the arcs carry no energy of theirs. The cost is one set of constraint
searches and clock arcs per bit. ``tests/cases/swff2_x1`` is the two-bit form of the ideal flip-flop, with bit 1's
master RC half of bit 0's and its slave RC twice, so that a table taken from the wrong bit fails
``tests/test_sequential.py``. Its high pulse width follows bit 1's slave and its low one bit 0's master.

The Verilog model of a flip-flop is a UDP that takes D on a rising CK edge and gives x on any CK edge to or from x or
z and on a rising edge while D is x or z. A flip-flop of several bits has one instance of it per bit. Its specify block has the CK to Q path delays, ``$setup`` and ``$hold`` for
each D edge and ``$width`` for both CK levels, all from the typical Liberty at 50 ps. A negative limit is written
in ``$setuphold``, because ``$setup`` and ``$hold`` take no negative value. Icarus Verilog prints "Timing checks
are not supported" and does not run these checks, so no simulation in the tests exercises them. A test that expects
a setup violation to be reported is kept as an expected failure under the pending row ``char:verilog_timing_checks``.

Power intent
------------

The converters are written with ``dont_use : true``, because they are placed by netlist where a signal leaves the
1.2 V domain, and synthesis or a resizer must never take one for a buffer. Without it, yosys-abc files both in the
buffer class beside sg13g2_buf_1. Their VDDH ``pg_pin`` carries ``std_cell_main_rail : true``, since the output
stage and the row's placement belong to the 3.3 V domain. Every output carries a ``power_down_function`` that turns
true when any supply that the cell's devices touch is off or the ground is not at 0 V, in the Liberty boolean form
(``"!VDD + !VDDH + VSS"`` on the converters' X, ``"!VDD + VSS"`` on inv_x1's Y, which draws nothing from VDDH).

Verilog models
--------------

``scolt/verilog.py`` reads the typical Liberty with the liberty-parser package. Each output becomes a continuous
assignment of its Liberty function, and each arc a path delay whose rise and fall values are the ``cell_rise`` and
``cell_fall`` tables at 50 ps input slew and 10 fF load, interpolated bilinearly. An output whose function is a
single input, such as the converters' X, is a ``buf`` primitive instead, as in the kit's buffers, because an
assignment passes a floating input through as z where the cell drives an unknown level. A cell without pins, such
as tap_x1, gets an empty module.

``tests/test_models.py`` writes a testbench that holds every combination of 0, 1, x and z on the inputs of every
cell's model and compares each output with the level that the cell's function gives, x wherever a 0 or a 1 in place
of an unknown input would change it. It runs in Icarus Verilog with and without ``-gspecify``, on the committed
models and on models that ``scolt/verilog.py`` writes from the committed typical Liberty.

Tests and planted errors
------------------------

The unit tests in ``tests/test_measure.py``, ``tests/test_characterise.py``, ``tests/test_logic.py``,
``tests/test_libwrite.py`` and ``tests/test_verilog.py`` cover the measurement code with a case just inside and just
past each limit, both orders wherever a greatest value is picked, and missing or garbled ngspice output.
``tests/cases/switch_x1`` is a cell of ideal switches whose figures are known by hand: 10 fF on Y charged from VDD,
5 fF on a node charged from VDDH, 2 fF on A, and 1 Mohm and 3.3 Mohm from VDD and VDDH to VSS. It is characterised at
the typical corner on a two by two grid, and each edge's energy from each supply must lie within 2 % of
C V\ :sup:`2`, each standby current within 0.1 % of V/R, and the pin capacitance within 2 % of 2 fF.

Each planted error is a patch under ``tests/faults``, listed as a ``[[fault]]`` of ``signoff/common.toml``, which
``signoff/central.toml`` and ``signoff/scolt.toml`` both include, so that every ``signoff run`` applies it to a copy
and expects the named test to fail.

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
   * - ``verilog_buffer_as_assign``
     - a buffer's model written as an assignment again
     - ``test_every_model_drives_x_for_x_and_z_inputs`` on the written models
   * - ``libwrite_level_shifter_usable``
     - a level shifter written without ``dont_use``
     - ``test_written_level_shifter_is_not_usable``
   * - ``libwrite_fall_transition_as_rise``
     - the rise transition table written a second time in place of the fall one
     - ``test_each_table_is_written_under_its_own_name``
   * - ``measure_infinite_accepted``
     - a wave value that overflows to infinity (``1e999``) read as a number
     - ``test_garbled_waves_fail``
   * - ``char_standing_copy_ignored``
     - a constraint probe judged by the switching copy alone
     - ``test_a_probe_fails_when_either_copy_fails_in_either_order``
   * - ``measure_search_failing_end``
     - a bracketed search that returns the failing end of its last bracket
     - ``test_search_finds_a_limit_inside_its_bracket_on_the_passing_side``
   * - ``libwrite_constraint_edges_swapped``
     - rise and fall constraint tables written under each other's names
     - ``test_flip_flop_constraints_are_written_under_their_own_names``

``tests/test_abc.py`` reads the committed typical Liberty together with the kit's
``sg13g2_stdcell_typ_1p20V_25C.lib`` in yosys-abc (``read_lib``, then ``print_lib``). It fails when either converter
is filed in a gate class, and also when the output does not show both libraries read, sg13g2_buf_1, sg13g2_inv_1
and inv_x1 filed, and both converters skipped for ``dont_use``. A second case does the same with a converter and an
inverter written by ``scolt/libwrite.py``, which is what the ``libwrite_level_shifter_usable`` patch breaks.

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

Mutation draw
-------------

A random draw of 45 single-point mutants (seed 7331, at commit 6df10da) over ``scolt/measure.py``,
``characterise.py``, ``libwrite.py``, ``verilog.py``, ``access.py``, ``antenna.py``, ``lef.py``, ``chain_check.py``
and ``template.py`` left 14 of 42 mutants that change behaviour alive. Each now fails a named unit test, as shown
by applying each mutation to a copy of the tree and running that test file. Nine of them sat in a ``main()`` that no
test called, so the ``main()`` of ``characterise.py``, ``verilog.py`` and ``lef.py`` is now run on the small cases
(switch_x1 at both corners on the two by two grid, ``verilog_case.lib`` and the LEF probe drawing), with its exit
status on a missing configuration. ``characterise.py`` takes ``--settings`` and ``--root`` for this, and
``lef.py``'s ``main()`` returns an exit status instead of raising.

.. list-table::
   :header-rows: 1

   * - line at 6df10da
     - mutation
     - test that fails
   * - ``characterise.py:387``
     - ``time.monotonic() - started`` to ``+``
     - ``test_main_characterises_the_switch_cell_at_both_corners``
   * - ``characterise.py:369``
     - ``jobs += cell_jobs`` to ``-=``
     - ``test_main_characterises_the_switch_cell_at_both_corners``
   * - ``characterise.py:371``
     - arguments of ``run_jobs(jobs, args.workers, ...)`` swapped
     - ``test_main_characterises_the_switch_cell_at_both_corners``
   * - ``characterise.py:363``
     - ``build / "char"`` to ``*``
     - ``test_main_characterises_the_switch_cell_at_both_corners``
   * - ``characterise.py:360``
     - arguments of ``spice.Config(args.config, ROOT)`` swapped
     - ``test_main_characterises_the_switch_cell_at_both_corners``
   * - ``characterise.py:385``
     - ``return 1`` to ``return 0``
     - ``test_main_without_its_configuration_fails``
   * - ``characterise.py:220``
     - ``time.monotonic() - start`` to ``+``
     - ``test_main_characterises_the_switch_cell_at_both_corners`` and ``test_run_jobs_counts_the_ngspice_seconds``
   * - ``verilog.py:115``
     - ``typical[0]`` to ``typical[1]``
     - ``test_main_writes_one_model_per_cell``
   * - ``verilog.py:120``
     - ``Path(args.build) / "verilog"`` to ``*``
     - ``test_main_writes_one_model_per_cell``
   * - ``verilog.py:40``
     - ``library[name] is not None`` negated
     - ``test_main_writes_one_model_per_cell``
   * - ``verilog.py:34``
     - the guard for a missing ``capacitive_load_unit`` dropped
     - ``test_main_fails_on_a_missing_configuration_cell_or_unit``
   * - ``libwrite.py:75``
     - ``"fall_transition"`` to ``"rise_transition"``
     - ``test_each_table_is_written_under_its_own_name`` (fault ``libwrite_fall_transition_as_rise``)
   * - ``measure.py:36``
     - the non-finite guard of ``read_waves`` dropped
     - ``test_garbled_waves_fail`` with ``1e999`` (fault ``measure_infinite_accepted``)
   * - ``lef.py:163``
     - ``if args.cell`` negated
     - ``test_main_writes_the_cell_and_the_site``

The draw is a score, not a gate. A fresh draw with another seed at each review shows how far the tests reach.

Two further draws of 45 mutants at commit 5862174 (seed 5120 over fifteen modules, the benches and checks included,
and seed 7331 over nine older modules) left thirteen survivors that change behaviour. Twelve now fail a named test
and stand as ``[[fault]]`` patches in ``signoff/common.toml``, which ``signoff run`` applies to a copy on every run.
Six of them showed that the flip-flop paths of ``characterise.py`` ran in no unit test, which the tests of
``flop_plan`` and ``flop_collect`` above now cover.

.. list-table::
   :header-rows: 1

   * - line at 5862174
     - mutation
     - test that fails
     - fault
   * - ``convert_check.py:139``
     - ``main`` returns 0 when a pair disagrees
     - ``test_main_fails_when_a_liberty_delay_lies_past_the_tolerance``
     - ``convert_check_mismatch_exits_zero``
   * - ``chain_check.py:117``
     - the error on an access line of the wrong length becomes ``pass``
     - ``test_access_line_with_too_few_or_too_many_fields_fails``
     - ``chain_check_unparsed_access_line_passed``
   * - ``libwrite.py:125``
     - ``rise_capacitance`` multiplied by the unit
     - ``test_pin_capacitances_read_back_in_the_library_unit``
     - ``libwrite_rise_capacitance_times_unit``
   * - ``characterise.py:94``
     - a constraint ``settle_ns`` of 0 accepted
     - ``test_constraint_times_at_zero_fail_and_just_above_pass``
     - ``char_constraint_settle_zero_accepted``
   * - ``characterise.py:438``
     - the clock-arc deck raises CK before D
     - ``test_clock_arc_decks_move_data_before_each_clock_edge``
     - ``char_clock_arc_data_after_clock``
   * - ``characterise.py:514``
     - a held run moves its pin high to low first
     - ``test_held_decks_raise_the_moving_pin_first_and_hold_the_other``
     - ``char_held_pin_inverted``
   * - ``characterise.py:630``
     - the pulse-width probe starts the clock at ``2 - edge``
     - ``test_pulse_probe_starts_the_clock_at_the_level_that_the_pulse_leaves``
     - ``char_pulse_clock_start_off_rail``
   * - ``characterise.py:731``
     - ``flop_plan`` plans the rising constraint edge twice
     - ``test_flop_plan_makes_every_job_once``
     - ``char_constraint_edge_planned_twice``
   * - ``characterise.py:763``
     - ``supplies()`` given the corner and configuration swapped
     - ``test_collected_clock_arcs_follow_from_the_slave_rc``
     - ``char_flop_supplies_arguments_swapped``
   * - ``characterise.py:781``
     - ``max_transition`` taken from the second slew
     - ``test_collected_pin_capacitance_and_max_transition``
     - ``char_flop_max_transition_second_slew``
   * - ``characterise.py:784``
     - the pulse-width lookup indexes past ``EDGES``
     - ``test_collected_pulse_widths_follow_from_the_rc``
     - ``char_pulse_width_edge_past_edges``
   * - ``returned_charge.py:354``
     - the grid guard tests the load index on both axes
     - ``test_table_point_just_past_the_grid_fails``
     - ``returned_charge_grid_guard_load_axis``

The thirteenth, ``characterise.py:455``, declares the clock-arc deck's load capacitor at ``loads[1]`` instead of
``loads[0]``. It is equivalent, because every run of that deck alters the capacitor to its own load before its
transient, so the declared value never reaches a simulation. A run of ``clock_arc_job`` on the extracted dff_x1 of
commit 5862174, at the typical corner, the fourth slew and all seven loads, gave identical figures with and without
the mutation, so it has no test and no fault.

In the clean-clone CI run at commit 5687b3e, ``signoff run signoff/central.toml`` passed 41 of 41 faults, the twelve
above among them, in 223 s.

A further draw at commit 798c958 left five survivors that change behaviour. Two of them sat in code that no unit
test ran, the held side inputs of a cell with two inputs and the script entries of the command benches.
``tests/cases/swnand2_x1`` is a NAND of ideal switches whose A swings to VDD and whose B swings to VDDH, so a side
input held at the moving pin's rail leaves B's switches open. It is characterised at the typical corner on the two
by two grid, with every delay within 2 % of R C ln 2 (20 kohm falling and 10 kohm rising, onto 10 fF and the load)
and each pin capacitance within 2 % of its capacitor. The script entries of convert, kit_compare and flop_clock are
run with ``--config`` on their switch stand-ins, as flip_margin's already was. The retention entry runs in the
test's own process on waves written in place of ngspice's, because its full pauses took 22 s in a run on the
working tree of commit 939d834. Each survivor is planted by a patch under ``tests/faults``.

.. list-table::
   :header-rows: 1

   * - line at 798c958
     - mutation
     - test that fails
     - fault
   * - ``returned_charge.py:449``
     - the report given the supply and the output pin in each other's place
     - ``test_report_names_the_output_and_the_supply_in_their_places``
     - ``returned_charge_report_pin_supply_swapped``
   * - ``convert_check.py:11``
     - the delay floor doubled to 2 ps
     - ``test_comparison_just_inside_and_past_each_floor``
     - ``convert_check_delay_floor_doubled``
   * - ``characterise.py:153``
     - ``rails()`` of a held side input given the configuration and the pin swapped
     - ``test_held_side_input_stands_on_its_own_rail``
     - ``char_side_rails_arguments_swapped``
   * - ``convert.py:201``
     - the arguments of ``bench.main`` swapped in the script entry
     - ``test_convert_script_prints_the_switch_converter_figures``
     - ``convert_entry_arguments_swapped``
   * - ``block_sim.py:175``
     - a power report with a Total column of exactly 0 refused, though a block without leakage is legitimate
     - ``test_power_report_with_no_leakage_is_read``
     - ``block_sim_zero_leakage_refused``

Run time
--------

CI runs ``make characterise`` as a stage of its own, after the build and extraction. In the clean-clone run of
``bash .ci/run`` at commit d0c14bc on 8 cores, inv_x1 and tap_x1 at both corners took 18 ngspice jobs with 100
transients, 30.3 s of ngspice time (0.30 s per transient) and 7 s of wall time for the stage. In the clean-clone run
at commit 15a863f, which added lsdcvs_x1 and lsup_x1, the four cells took 54 jobs with 300 transients, 250.4 s of
ngspice time and 35 s of wall time. The converters' 200 transients therefore cost about 220 s, or 1.1 s each, over
three times the inverter's cost per transient. In the clean-clone run at commit 926c50f, the same characterisation
and the four runs of ``scolt/returned_charge.py`` took 49 s of wall time for the stage.

In the clean-clone run at commit be85219, which added dff_x1, the five cells took 90 jobs with 1098 transients,
800.7 s of ngspice time and 105 s of wall time in ``scolt/characterise.py``, and the stage took 126 s against its
budget of 480 s. dff_x1 alone added 36 jobs, 798 transients and about 550 s of ngspice time, against the
700 transients and 420 s estimated before it was built. On 2 workers the same work would take about 7 minutes.

In the clean-clone run at commit 893e9d6, which added inv_x4 and buf_x2, the central cells took 90 jobs with 1098
transients, 865.6 s of ngspice time and 112 s of wall time, and the stage 134 s. The stage ``build-library`` then
built, extracted and characterised the two new cells (36 jobs, 200 transients, 100.2 s of ngspice time, 14 s of wall
time, 0.50 s per transient) and wrote the library's Liberty from their data and the central run's, in 27 s against
its budget of 240 s. The stage ``signoff-scolt`` took 425 s against its budget of 1200 s.
In the clean-clone run at commit 3d5a5a7, which added bufhv_x2 and tiehilo_x1, the four cells past the central set
took 56 jobs with 300 transients, 194.9 s of ngspice time and 26 s of wall time, the stage ``build-library`` took
53 s, and the stage ``signoff-scolt`` 487 s.

In the clean-clone run at commit cb3ce8f, which added dff2_x1, the five cells past the central set took 122 jobs
with 1836 transients, 2411.2 s of ngspice time (1.31 s per transient) and 308 s of wall time. dff2_x1 thus costs
about 1536 transients and 2200 s of ngspice, four times dff_x1's time: twice the runs, each on a netlist twice as
large. The stage ``build-library`` took 341 s, over its budget of 240 s but within the 480 s at which it fails, and
the stage ``signoff-scolt`` 589 s. Most of dff2_x1's transients (576 of 762 at each corner) are the constraint
searches of its two data pins.
Their tables agree entry for entry at the typical corner, and at the slow corner two entries differ, by 5.2 ps and
36.2 ps. The plan lets the bits share one set of tables where the arcs check passes on both, which would take a large
part of this time off if the shared set held the greater entry of the two. That is not done yet.

Against the kit
---------------

inv_x1 is compared with sg13g2_inv_1, beside the other cells and their kit counterparts, in the table of
``doc/cells.rst``, which ``scolt/cell_table.py`` writes from the library's Liberty and LEF files and which the
``rebuilt`` check compares with a fresh build. When inv_x1's drain and Y moved 0.03 um right for pin access (design
review, finding 20), the extracted coupling between A and Y fell from 0.201 fF to 0.166 fF and the capacitance of A
by 2 %. inv_x1 is as fast as sg13g2_inv_1 with a fifth more input capacitance and about a sixth more internal energy,
and occupies 2.89 times its area because of the tall row.
