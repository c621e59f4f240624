Inverter, buffer and tie cells
==============================

inv_x4 (Y = !A) and buf_x2 (X = A) drive the clock tree and heavy 1.2 V loads. Both are built from sg13_lv devices
with L = 0.13 um on VDD in the 1.2 V half of the row, and their input capacitance and internal energy count as much
as their delay, because a clock buffer switches every cycle. bufhv_x2 (X = A) is the 3.3 V receiver after a
converter, built from sg13_hv devices with L = 0.45 um on VDDH in the 3.3 V half. tiehilo_x1 (HI = 1, LO = 0) drives
constant inputs, so that no gate of the library is ever tied straight to a rail. Like every cell, each carries the
rail and the NWell of the half that it does not use.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - W (um)
     - width (um)
     - width goal (um)
   * - inv_x4
     - MN0, MP0, four fingers each
     - 4 x 0.82, 4 x 1.14
     - 2.88 (6 sites)
     - 2.88 (sg13g2_inv_4)
   * - buf_x2
     - MN0, MP0 (first stage)
     - 0.50, 0.74
     - 2.40 (5 sites)
     - 2.40 (sg13g2_buf_2)
   * -
     - MN1, MP1 (second stage), two fingers each
     - 2 x 0.82, 2 x 1.14
     -
     -
   * - bufhv_x2
     - MN0, MP0 (first stage)
     - 0.30, 0.60
     - 3.36 (7 sites)
     -
   * -
     - MN1, MP1 (second stage), two fingers each
     - 2 x 0.50, 2 x 1.00
     -
     -
   * - tiehilo_x1
     - MN0, MP0
     - 0.30, 0.30
     - 1.44 (3 sites)
     -

inv_x4 and buf_x2 meet their width goals. bufhv_x2 and tiehilo_x1 have none.

inv_x4
------

inv_x4 is four inv_x1 fingers folded onto one diffusion strip in each row, so its devices are inv_x1's at the full
widths of the template's NMOS and PMOS bands. The columns alternate source, drain, source from x = 0.48 um in steps of
0.51 um. The four gates are joined by a poly bar on track 4 in the gap between the rows, and A's contact sits left of
the first gate on the Metal2 track at x = 0.48 um. The first source column is contacted only on the rail side of each
row, so that A reaches tracks 3 to 5 and offers three Via1 landings. Y joins the two drain columns with a bar on
track 4 and offers eight landings.

buf_x2
------

The second stage is two inv_x1 fingers, like inv_x4's halves. The first stage sets the input capacitance, so it is
the least one at which the output slew at 10 fF stays within sg13g2_buf_2's, on both edges and at both corners.
The rising output slew follows the first stage's NMOS, which pulls ``a_b`` down, and the falling one its PMOS, so the
two widths were chosen apart. Each size below was drawn, extracted by ``signoff extract`` and characterised by
``scolt/characterise.py`` at both corners, and read at 50 ps and 10 fF beside the kit's Liberty, in trial runs that
were not kept:

.. list-table::
   :header-rows: 1

   * - MN0 / MP0 (um)
     - A cap typ (fF)
     - output slew typ, rise / fall (ps)
     - output slew slow, rise / fall (ps)
   * - 0.40 / 0.56
     - 1.86
     - 33.5 / 32.2
     - 52.8 / 51.2
   * - 0.45 / 0.70
     - 2.12
     - 32.4 / 29.1
     - 50.9 / 46.4
   * - 0.50 / 0.70
     - 2.21
     - 31.4 / 29.2
     - 49.2 / 46.5
   * - 0.50 / 0.74
     - 2.26
     - 31.5 / 28.5
     - 49.3 / 45.4
   * - 0.60 / 0.84
     - 2.56
     - 30.1 / 27.2
     - 47.0 / 43.4
   * - sg13g2_buf_2 (Liberty)
     - 2.62
     - 33.7 / 29.7
     - 51.1 / 46.5

0.45 / 0.70 meets the kit's slews by 0.2 ps (rise) and 0.1 ps (fall) at the slow corner, which is less than the 1 %
that the ``rebuilt`` check lets the Liberty move between builds. 0.50 / 0.74 keeps at least 1.1 ps (2 %) on every edge
at both corners and is the size drawn. A pre-layout deck, ``cells/buf_x2/sizing.sp``, runs a ladder of first stages
with the PMOS at 1.4 times the NMOS against the kit's schematic of sg13g2_buf_2. The kit's Liberty is 3 ps to 5 ps
slower than that schematic at this point, so the deck asks for a larger first stage (0.75 / 1.05 with 1.5 fF of margin
on ``a_b``) than the extracted cell needs against the Liberty that a user times with.

The first stage is narrower than the rows. Its NMOS and PMOS lie against the gap, and its gate stands the kit's
GatPoly spacing to Activ (Gat.d, 0.07 um) from the second stage's diffusion. The gate rises over its PMOS to A's
contact, Cnt.e (0.14 um) above the PMOS, and A's Metal1 runs from ``a_b``'s strap to the VDD rail, one M1.b from
each. MP0's drain is contacted only low enough to keep A's Via1 landing on track 7 at x = 1.92 um, which is A's only
landing. ``a_b`` crosses the gap on track 4 to the second stage's poly pad, which sits left of the shared source
column, clear of MN0's gate by Gat.b. X is the drain column on the Metal2 track at x = 0.96 um, with six landings.

bufhv_x2
--------

bufhv_x2 repeats buf_x2's arrangement in the 3.3 V half, with the hv PMOS against the VDDH rail and the hv NMOS
against the upper VSS rail. Its second stage is twice the converters' output stage (MP4 and MN4, 1.00 um and
0.50 um), so it drives twice their load with their edges. The first stage has 0.9 um of gate width against the
second stage's 3.0 um. A and X are related to VDDH, and their thresholds are referred to VDDH. The Liberty describes
a 3.3 V input only. What a 1.2 V level on A does (both first-stage devices on, and a static current from VDDH) is the
Fig. 1 bench's to show, not the cell's.

The gap between the hv rows is 1.24 um, wide enough for ``a_b`` on track 20 and A on track 21, so A's contact sits on
MN0's gate in the gap and A offers Via1 landings on the Metal2 tracks at x = 1.92 um and 2.40 um. X is widened left
to the track at x = 0.96 um and offers six landings on tracks 17 to 24.

tiehilo_x1
----------

MP0 drives HI from VDD with its gate on LO, and MN0 drives LO to VSS with its gate on HI, so every output is driven
through a transistor and no gate is on a rail. Each device is 0.30 um wide, the least that takes a contact, to keep
the leakage low. The loop holds only one state: with HI low and LO high both devices would be off, and the
subthreshold and junction leakage of MP0's drain pulls HI up and that of MN0's drain pulls LO down. Both gates turn
towards their own driver's column, MN0's on track 3 under HI and MP0's on track 6 over LO, so the two poly gates
never meet. HI offers five Via1 landings on the Metal2 track at x = 0.48 um and LO five on the track at x = 0.96 um.

The cell has no input, and ``signoff`` judges it as follows (items and notes of ``report.json`` from
``signoff run signoff/scolt.toml`` in the clean-clone CI run at commit 3d5a5a7). drc, abutment, lvs, pex, lef, original and rebuilt treat it
as every other cell. logic simulates its one input vector, the empty one, at both corners, and compares HI and LO
with the Liberty functions and with the Verilog model. liberty reads the two constant functions and finds no arc
missing. arcs notes that the cell has no Liberty arc and simulates nothing for it, so its leakage is compared with
no ngspice run of ``signoff``. The characteriser's figure comes from the same standby run as every other cell's, and
a unit test holds that run on a cell without inputs to the hand figures V/R of its resistors. The Verilog model has
no specify block.

Against the kit
---------------

The table is written by ``scolt/cell_table.py`` (``make library``) from the library's Liberty and LEF files and the
kit's ``sg13g2_stdcell`` Liberty and LEF, at 50 ps input slew and 10 fF load. The ``rebuilt`` check of
``signoff run signoff/scolt.toml`` compared it with a fresh build, and passed, in the clean-clone CI runs at commits
893e9d6 (inv_x4 and buf_x2) and 3d5a5a7 (bufhv_x2 and tiehilo_x1), whose ``arcs`` checks also passed on the cells
that each added, at both corners. Energy is ``rise_power`` plus
``fall_power`` of the output, which leaves out the load's own charge. The kit's tables come from its own
characterisation, whose netlists and definitions are not known here. The kit's widths are those of its nine-track
row, and every SCOLT cell is 10.92 um tall, so areas differ by 2.89 times at equal width.

.. include:: cell_table.rst

inv_x4 has 13 % more input capacitance than sg13g2_inv_4 (3.28 um and 4.56 um of gate against 2.96 um and
4.48 um), the same internal energy within 1 % at the typical corner, and a rising delay 3.2 ps (11 %) longer at 10 fF.
buf_x2 has 14 % less input capacitance and 13 % less internal energy than sg13g2_buf_2, and is faster on both edges.
The kit's standard cells have no 3.3 V buffer, so bufhv_x2 stands alone. At the typical corner it has 2.34 fF on A,
170 ps and 189 ps of delay and 116 fJ of internal energy from VDDH. tiehilo_x1 gives both constants in 1.44 um,
where sg13g2_tiehi and sg13g2_tielo take 1.92 um each, and leaks about a sixth of either at the typical corner.
