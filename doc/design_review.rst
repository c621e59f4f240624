Design review
=============

The plan was reviewed before design work began. Its findings are listed below with the fix that the design carries and
the test or run that covers each. Findings 11 to 16 came from the first ``signoff run`` of the drawn template,
findings 17 and 18 from a second reading of the plan, finding 19 from the planted errors of the characteriser, and
findings 20 and 21 from the review after the first landing, which routed a first chain of inv_x1, finding 22 from the
first build of the converters, and findings 23 to 25 from the review after the converters landed, finding 26 from the
converter benches, findings 27 to 29 from the build of dff_x1, finding 30 from two mutation draws after it, and
findings 31 and 32 from the review of the block's simulation after extraction, and finding 33 from the review of
the block bench on the netlists of ``signoff extract``. Finding 20 was reproduced here with the
first inv_x1's LEF in ``make chain``. Where the covering test or run does not exist yet, the row says so, and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - lv PMOS Activ at 2.06 um with pSD from 1.88 um encloses the gate by 0.18 um, and pSD.i needs 0.30 um.
     - high
     - pSD starts at 1.76 um.
     - ``signoff`` drc on inv_x1, whose PMOS fills its zone, and the pSD.i row of ``tests/test_template.py``.
   * - 2
     - hv PMOS Activ at 7.05 um leaves 0.27 um of ThickGateOx, and TGO.c needs 0.34 um. The kit's deck tests TGO.c
       only along the channel length.
     - high
     - hv PMOS at 7.12 to 8.12 um, hv NWell top at 8.74 um, hv NMOS from 9.36 um.
     - TGO.c rows of ``tests/test_template.py``, which reject ``tests/cases/template_tgo_027.toml``. ``signoff`` drc
       on an hv cell does not exist yet, because no hv device is drawn.
   * - 3
     - A 3.3 V pin on track 25 ends 0.12 um from the upper VSS rail, below M1.b.
     - medium
     - 3.3 V pins use tracks 17 to 24, and tracks 1, 8, 10, 14, 16 and 25 are unusable.
     - M1.b rows of ``tests/test_template.py``, with a template that allows track 25 as the failing case.
       ``signoff`` drc and lef on lsup_x1, lsdcvs_x1 and bufhv_x2 do not exist yet.
   * - 4
     - ``tapcell -distance 36`` on ScoltSite rows leaves 72 um between taps in inner rows, which breaks LU.a.
     - high
     - Taps at D = 18 um, or placed row by row (``doc/template.rst``, tap policy).
     - LU.a and LU.b of the routed DRC of the central block in ``signoff run``, which pass with tap_x1 at both ends
       and at most 36 um apart in each of its three rows, in the clean-clone CI runs at 97ebe54 and 795aa34
       (``doc/block.rst``).
   * - 5
     - A global rshunt raises lsup_x1's standby current from VDDH from 0.6 pA to 86 pA (1e12 ohm) or 86 nA
       (1e9 ohm).
     - high
     - No rshunt. The characteriser will write the same [spice] header as ``signoff``.
     - The lsup_mp2_gate_cut fault (finding 26), and the hand-written standby deck of ``make characterise``, which
       agrees with the convert bench (``doc/benches.rst``).
   * - 6
     - Setup, hold and pulse-width searches on 7 by 7 grids at two corners need 4 to 7 CPU hours.
     - high
     - Constraint tables of 3 by 3, searches of at most six steps, one ngspice session per table. CI prints each
       stage's wall time and fails a stage that takes more than twice its budget.
     - Stage timings of ``scripts/check``. In the clean-clone CI run at commit be85219, the five central cells with
       dff_x1 took 1098 transients and the characterisation stage 126 s against its budget of 480 s
       (``doc/characterisation.rst``).
   * - 7
     - ``signoff extract`` and ``signoff sim`` cannot resolve sg13g2_LevelUp from the kit's I/O library.
     - medium
     - kit_compare is a ``command`` bench with its own deck around the kit's I/O netlist, marked pre-layout.
     - kit_compare under ``signoff run`` at both corners (``doc/benches.rst``). Its sg13g2_LevelUp is pre-layout.
   * - 8
     - Every cell is 10.92 um tall, 2.89 times the kit's row, and block wires grow about 1.7 times.
     - low
     - The claim of kit-sized lv cells is dropped (``doc/template.rst``, height).
     - ``make block`` prints the central block's net capacitance by driving supply on every run (35.2 fF of wire on
       nine 1.2 V nets in the clean-clone CI run at 97ebe54, ``doc/block.rst``).
   * - 9
     - A dynamic master latch held its value through a 10 us pause with a capacitive disturbance.
     - high
     - The retention bench draws 1 nA DC from the labelled storage node with CK held and D opposed.
     - The row dff_x1_retention, met at both corners, and the dff_master_feedback_open fault, which it catches
       (``doc/flipflop.rst``).
   * - 10
     - A DCVS with a 1.0 um pull-down never switches at sf, -40 C, VDD 1.08 V, VDDH 3.6 V.
     - medium
     - A flip_margin bench with a binding limit of 0.95 V.
     - The rows lsup_flip_margin and lsdcvs_flip_margin, and the converter_weak_pulldown fault of
       ``signoff/central.toml``.
   * - 11
     - The lower substrate tie's pSD reaches 0.18 um above the row edge, and the flipped row's tie reaches as far
       below it. With the lv NMOS from 0.40 um, a tap in the flipped row sits 0.22 um from the gates above it, and
       pSD.j needs 0.30 um. ``signoff`` abutment reported 16 pSD.j errors.
     - high
     - lv NMOS Activ from 0.48 um, so it is at most 0.82 um wide.
     - ``signoff`` abutment of inv_x1 with tap_x1, and the pSD.j rows of ``tests/test_template.py``.
   * - 12
     - The same holds at the upper rail: an hv NMOS to 10.36 um is 0.38 um from the upper tie's pSD, and pSD.j1 needs
       0.40 um.
     - high
     - hv NMOS Activ from 9.36 to 10.34 um, at most 0.98 um wide.
     - The pSD.j1 rows of ``tests/test_template.py``. ``signoff`` abutment of an hv cell does not exist yet.
   * - 13
     - Substrate ties of taps in neighbouring rows share one band. Ties 0.42 um wide at an offset of one site stand
       0.06 um apart (Act.b), and tie pSD narrower than the tap leaves 0.24 um gaps (pSD.b).
     - high
     - Substrate tie Activ one site wide, tie pSD the full width of the tap.
     - ``signoff`` abutment of tap_x1 with itself in every flip.
   * - 14
     - An lv PMOS 0.11 um from its cell's side beside a tap without pSD has 0.11 um of pSD around it (pSD.c).
     - medium
     - Both pSD strips run the full width of every cell.
     - ``signoff`` drc of inv_x1 between taps.
   * - 15
     - A tap that ends a row has ThickGateOx only to its own side, 0.24 um from its upper substrate tie (TGO.a).
     - medium
     - The tap's ThickGateOx reaches 0.03 um past both its sides.
     - ``signoff`` drc of inv_x1 between taps, and abutment. Without the overhang both report TGO.a at the tap's
       upper substrate tie.
   * - 16
     - The plan draws nSD over the VDD and VDDH ties, but the SG13G2 Layout Rules (section 6.4, note 1) permit nSD
       drawing only within Rhigh resistors.
     - low
     - No nSD is drawn. The ties are Activ kept clear of pSD, which makes them N+.
     - ``signoff`` drc of tap_x1 in a row.
   * - 17
     - The block's Johnson counter has no set, reset or data input. A four-bit model of its loop, stepped from 0100
       in Python, runs through 1010, 1101, 0110, 1011, 0101, 0010, 1001 and back to 0100, and never meets the Johnson
       sequence. The same loop in Icarus Verilog, with no initial value, still reads xxxx after ten clocks.
     - high
     - The counter's first flip-flop takes its D through inv_x1 from a data input port, so that a known number of
       clocks loads a known state, and the block's test compares the outputs with the shifted pattern.
     - The central block is a shift register from port D through inv_x1, not a counter. ``make block`` simulates
       its routed netlist in Icarus Verilog and compares every output with the shifted pattern, and x before its
       bit is loaded (``tests/test_gate_sim.py`` plants crossed, early and uninverted bits). ``make block-sim`` runs
       the extracted block in ngspice at both corners and compares every output with the shifted pattern (row 32).
   * - 18
     - flip_margin covers process, temperature and VDDH but no mismatch, and the mismatch rows run only at the two
       signed-off corners, where contention is much weaker. A trim that puts the nominal minimum VDD at 0.95 V passes
       both, while about half the samples at the worst condition would not switch in time.
     - medium
     - flip_margin also runs 30 fixed-seed mismatch samples at its worst condition and reports the highest minimum VDD
       against the same 0.95 V limit.
     - The mismatch search of the flip_margin bench (``doc/benches.rst``), whose greater figure the rows
       lsup_flip_margin and lsdcvs_flip_margin judge.
   * - 19
     - The switch-cell test of the characteriser passed with every energy halved and with VDD's energy read from
       VDDH's current. ``pytest.approx`` adds an absolute tolerance of 1e-12 to its relative one, and energies,
       charges and capacitances in joules, coulombs and farads lie far below it.
     - high
     - The characteriser's tests compare with a relative tolerance only.
     - The faults ``char_energy_halved``, ``char_supplies_swapped`` and ``char_capacitance_sum`` of
       ``signoff/central.toml``, which now fail their tests.
   * - 20
     - A chain of 40 inv_x1 on five ScoltSite rows (kit tech LEF, ``tapcell -distance 18``,
       ``detailed_route -or_seed 42``) stopped at pin access with DRT-0073 for inv_x1/A in all four orientations.
       A was a 0.16 um bar 0.18 um from Y, and the 0.21 um Via1 pad on the Metal2 track at x = 0.48 um reached within
       0.155 um of Y (M1.b).
     - high
     - ``template.toml`` states the Via1 landing (cut on a Metal2 track and a pin track, the kit's enclosure, M1.b to
       every other shape), the LEF writer refuses a pin without one and a cell with Metal1 off the rails within
       0.09 um of a side, and inv_x1's drain and Y moved 0.03 um right, which gives A three landings. Every LEF
       carries ANTENNAGATEAREA and ANTENNADIFFAREA.
     - The LEF writer's tests (``tests/test_lef.py``, with the first inv_x1's pin at 0.155 um as a failing case),
       the faults ``lef_landing_space_halved``, ``lef_landing_notch_ignored`` and ``lef_side_keepout_halved``, and
       the CI stage ``chain``, which routes the chain with 0 violations and 3 access points on A in every
       orientation (``doc/block.rst``).
   * - 21
     - The review streamed the same chain and ran it through the kit's DRC deck, which gave LU.a, NW.b1, NW.c, pSD.c, TGO.e and TGO.f
       errors at the empty sites between placed cells, because no fill cell exists yet. No Metal1, Via1 or Metal2
       error was found.
     - medium
     - fill_1 and fill_4 come with the central block, and ``filler_placement`` must leave no empty site.
     - ``signoff`` routed DRC of the central block, with 45 fill_4 and 18 fill_1 in its empty sites, passed in the
       clean-clone CI runs at 97ebe54 and 795aa34. The chain stage does not run the kit's DRC.
   * - 22
     - With the converters, ``make central`` stopped at the antenna comparison. The LEF gave lsdcvs_x1's A an OXIDE2
       gate area of 0 um2 against 1.728 um2 in the extracted netlist, because the layout measure joined shapes only
       across layers, so a net drawn as several poly pieces counted just the piece under its label's contact. The
       same comparison first failed to read the netlist, whose ``ad=57f`` used a prefix that the reader did not know.
     - medium
     - Shapes of one layer are joined before nets are traced, and the netlist reader takes the femto prefix.
     - ``tests/test_antenna.py`` (a net in four poly and two Metal1 pieces, and one area in three spellings), the
       fault ``antenna_pieces_not_joined``, and the comparison of every LEF with its extracted netlist in
       ``make central``.
   * - 23
     - Twelve chains of inv_x1 into lsup_x1 and lsdcvs_x1 on four rows, powered by ``pdngen`` with ``-followpins``,
       had VDD drawn over the VSS rail at both row boundaries and no VDD or VDDH rail at all. pdngen, the router
       (0 violations) and the kit's DRC said nothing, and ``check_power_grid`` found 64 VDD and 64 VDDH pins
       unconnected.
     - high
     - ``-followpins`` is never used. The grid is Metal1 stripes at the rail heights with TopMetal1 straps and
       ``-skip_trim``, and the block flow fails on any pin that ``check_power_grid`` leaves unconnected on VSS, VDD or
       VDDH. The block's LVS is the final catch.
     - The central block's ``check_power_grid`` step, which stopped the flow (PSM-0069) in a trial run by hand on
       the flow of commit 97ebe54 with one VDD stripe set left out, and its routed LVS in ``signoff run``, which
       matched 194 devices in the clean-clone CI runs at 97ebe54 and 795aa34.
   * - 24
     - The converters' models were ``assign X = A``, so a floating A gave z on X in gate-level simulation where the
       cell drives an unknown level. yosys-abc filed both converters in the buffer class beside sg13g2_buf_1, because
       their Liberty had no ``dont_use``, and the Liberty had no ``std_cell_main_rail`` and no
       ``power_down_function``.
     - medium
     - A single-input function is modelled as a ``buf`` primitive. Converters are written with ``dont_use``, their
       VDDH ``pg_pin`` with ``std_cell_main_rail``, and every output with a ``power_down_function``
       (``doc/characterisation.rst``, power intent).
     - ``tests/test_models.py`` (every model with 0, 1, x and z on each input, in Icarus Verilog with and without
       ``-gspecify``), ``tests/test_abc.py`` (yosys-abc ``print_lib`` of the typical Liberty with the kit's), the
       unit tests of ``tests/test_libwrite.py``, and the faults ``verilog_buffer_as_assign`` and
       ``libwrite_level_shifter_usable``.
   * - 25
     - A random draw of 45 single-point mutants (seed 7331, at 6df10da) over the measuring and view-writing code left
       14 of 42 mutants that change behaviour alive, nine of them in ``main()`` functions that no test called.
     - medium
     - Each survivor has a unit test that fails on it, and the ``main()`` of ``characterise.py``, ``verilog.py`` and
       ``lef.py`` runs on the small cases. The draw is repeated at each review with a new seed, as a score.
     - The tests listed in ``doc/characterisation.rst`` (mutation draw), and the faults
       ``libwrite_fall_transition_as_rise`` and ``measure_infinite_accepted``.
   * - 26
     - The plan expected the cut MP2 gate of the lsup_mp2_gate_cut fault to converge without ``rshunt``. On the
       extracted lsup_x1 with the gate cut, ngspice's operating point stops with a singular matrix at ``mp2_gate``,
       and gmin and source stepping fail, so the fault's runs would crash, and a crash is no catch.
     - medium
     - The fault's patch gives ``mp2_gate`` alone a 1 Tohm path to VSS in the decks of the benches of the faulted
       copy. No deck of the design has ``rshunt`` or such a path.
     - The lsup_mp2_gate_cut fault, caught by the row lsup_static_vddh_low (32.6 uA from VDDH with A low at the
       typical corner in the clean-clone CI run at commit b88a9b5, ``doc/benches.rst``).
   * - 27
     - The first layout of dff_x1 (16 sites) held five Metal1 lines between device rows 1.84 um apart, so the
       clocked gates' poly was long and ``ck_b`` and ``ck_d`` ran beside each other. Each clock net carried about
       2.7 fF of wiring, and the clock energy rose from about 0.41 of sg13g2_dfrbp_1's on the schematic (a run kept
       in no file) to 0.695 (``signoff sim signoff/central.toml flop_clock`` on the layout of commit 476ce28).
     - medium
     - The cell was redrawn in 18 sites with the rows 0.78 um apart, each clock on a poly trunk outside the rows and
       no clock line beside the other clock or a storage net. The wiring fell to 1.70 fF and 1.49 fF.
     - The stretch row dff_x1_clock_energy_vs_kit, printed on every run (0.5155 at typ in the clean-clone CI run at be85219).
   * - 28
     - The LEF writer counted Via1 landings against Metal1 alone. dff_x1 is the first cell with Metal2, and one of
       D's two landings stood 0.025 um from D's own Metal2 jumper, which the LEF declares as obstruction, so a
       router could not use it.
     - low
     - A landing's pad must also keep M2.b (0.21 um) from the cell's own Metal2. D offers one landing.
     - ``tests/test_lef.py::test_pad_near_the_cells_own_metal2_lands_only_at_m2b`` and the fault
       ``lef_landing_metal2_space_ignored``.
   * - 29
     - CK's internal energy was written with the conditions ``!D`` and ``D`` alone. The CK to Q arc's energy also
       holds the clock's share, so a power report counted that share twice on every cycle in which Q switches.
     - low
     - The conditions are ``!D&!Q`` and ``D&Q``, the states in which the energy was measured.
     - ``tests/test_sequential.py::test_clock_energy_names_the_standing_output_and_data_energy_does_not``.
   * - 30
     - Two draws of 45 single-point mutants at commit 5862174 (seeds 5120 and 7331) left thirteen survivors that
       change behaviour. ``scolt/convert_check.py`` exited 0 on a failed comparison, ``scolt/chain_check.py`` let an
       access line of the wrong length through, and the flip-flop paths of ``characterise.py`` (``flop_plan``, the
       clock-arc, held, constraint and pulse decks, ``flop_collect``) ran in no unit test.
     - medium
     - The whole ``flop_plan`` runs on the ideal flip-flop on a three-slew grid, and ``flop_collect``'s figures are
       compared with hand values. One survivor, the clock-arc deck's declared load, is equivalent.
     - Twelve ``[[fault]]`` patches in ``signoff/central.toml``, each failing a named test
       (``doc/characterisation.rst``, "Mutation draw").
   * - 31
     - Magic with the kit's magicrc writes MOSFET lines without ``pre_layout=0``, so the kit's models add their own
       overlap and fringe capacitance to Magic's. In a trial, dff_x1 into lsup_x1 at the typical corner read CK to X
       fall 1325 ps against 1091 ps with the flag, and 22 % more VDDH charge, so the block would disagree with
       OpenSTA by about 21 % on a correct layout.
     - high
     - Every MOSFET line of the block's netlist carries ``pre_layout=0``, as the netlists of ``signoff extract`` do.
     - ``scolt/block_netlist.py`` and ``tests/test_block_netlist.py`` for the flat extraction that ``make block-sim``
       runs, and the row block_delay_vs_sta, which ``signoff run`` judges on the block composed from the netlists of
       ``signoff extract`` (``doc/block.rst``, "After extraction").
   * - 32
     - No cell has a reset or multiplexer, so a counter closed through inv_x1 cannot be loaded. A 6-bit ring of
       extracted dff_x1 started at 101000 (tt) and 001011 (ss), both on a 12-state loop outside the intended
       sequence, with three outputs switching per clock instead of one.
     - high
     - The block is a shift register fed from a data input port through inv_x1. A fixed pattern is shifted in, the
       outputs are compared after the register has filled, and energy is averaged over whole periods of the pattern.
     - The row block_sequence at both corners, judged by ``signoff run``, and the gate-level simulation of the
       routed block in ``make block``. The fault ``block_outputs_swapped`` must fail block_sequence.
   * - 33
     - A fault aimed at a specification row runs that row alone, so the block bench sees no cell layout fault that is
       not named against one of its rows. Under lsup_gates_swapped only the static-current row runs, and the plan's
       claim that the block's rows judge every layout fault did not hold.
     - low
     - The claim is dropped. ``block_outputs_swapped`` and the cell layout fault ``lsdcvs_output_from_node_a``
       (lsdcvs_x1 with X = !A in schematic and layout alike) are named against block_sequence.
     - Both faults in the faults check of ``signoff run signoff/central.toml``, each turning block_sequence from
       passing to failing.
