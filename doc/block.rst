Block flow
==========

Blocks are placed and routed by OpenROAD from structural netlists, so that every cell that a block lists is used as
drawn. The first block, ``block/chain``, is a chain of 40 inv_x1 from input port A to output port Y, followed by a
shift register of 8 dff_x1 from Y to output port Q on clock port CK. It shows that inv_x1, dff_x1 and tap_x1 place
legally on ScoltSite rows, that the router reaches every signal pin of inv_x1 and dff_x1 in all four orientations,
and that the routed chain is free of the router's DRC violations. Abutment in the kit's DRC is judged by
``signoff``, not by the chain. The central block will reuse its floorplan, track and tap steps.

``make chain`` writes the netlist (``scolt/chain_netlist.py``) and the template settings
(``scolt/block_template.py`` writes ``build/block/template.tcl`` from ``template.toml``), runs ``block/chain.tcl`` in
``openroad`` and judges the result with ``scolt/chain_check.py``. Everything is written under ``build/block/chain``.
CI runs it as the stage ``chain`` after ``signoff run``.

Steps
-----

The shared steps are Tcl procedures in ``block/floorplan.tcl``. They read the kit's ``sg13g2_tech.lef`` and take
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

The chain is placed on five rows of 110 sites, with ``global_placement``, ``detailed_placement`` and
``optimize_mirroring``, and ``check_placement`` must pass. It is routed on Metal2 to Metal5 with ``global_route``
and ``detailed_route -or_seed 42``. No power grid is laid and no fill cell is placed yet, so the empty sites between
cells would fail the kit's DRC (design review, finding 21), and the kit's DRC is not run on the chain.

Pass criteria
-------------

``scolt/chain_check.py`` fails the stage when the router's DRC report holds any violation, when the OpenROAD log holds
DRT-0073 or any other error, when a master with signal pins is not placed in all of N, FN, S and FS, when a signal pin
has no access point in one of them, and when the report, the log or the access-point dump is missing or holds a line
it cannot read.

``block/access.tcl`` writes the access-point dump after the design is saved. OpenROAD 26Q2 returns the access points
of a master pin only as bare pointers, so each pin access class is counted by clearing it and taking the difference
in the block's list of access points. A pin that has several classes in one orientation is counted by the least.

Results
-------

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
