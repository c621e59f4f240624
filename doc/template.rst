Row template
============

Every SCOLT cell is drawn on one tall row that carries a 1.2 V half and a 3.3 V half between two VSS rails. The
1.2 V half sits on the lower VSS rail and holds the sg13_lv devices, whose NWell is tied to VDD. The 3.3 V half sits on
the upper VSS rail and holds the sg13_hv devices under ThickGateOx, whose NWell is tied to VDDH. The row is 26 Metal1
tracks tall and its site, ``ScoltSite``, is one Metal2 pitch wide. Rows are flipped alternately, so a 1.2 V half
always meets a 1.2 V half across a shared VSS rail and a 3.3 V half meets a 3.3 V half. No NWell crosses a row edge.

Every number of the template lives in ``template.toml``. The layout generators, the LEF writer and the block scripts
read it, and no other source repeats a number of it.

Cross-section
-------------

The table below is written from ``template.toml`` by ``scolt/template_doc.py`` (``make update-views``), and
``signoff run`` compares it with a fresh copy. Heights are measured from the row's lower edge. Every shape that is not
marked as tap_x1's runs the full width of every cell, fill cells included, so that wells, implants and ThickGateOx
are continuous along a row.

.. include:: template_table.rst

Shapes on the rails continue into the flipped neighbour row, which is why the substrate ties and their pSD are
centred on the row edges. ThickGateOx reaches one track past the upper edge so that it encloses the upper substrate
tie (TGO.a) in a cell that has no flipped neighbour. Where a neighbour exists the two ThickGateOx regions merge.

No nSD is drawn. The SG13G2 Layout Rules (section 6.4, Rhigh, note 1) permit nSD drawing only within Rhigh
resistors, and N+ Activ is every Activ outside pSD (section 4.2). The VDD and VDDH ties are therefore plain Activ
kept clear of pSD.

Height
------

The 1.2 V half keeps the kit's nine-track proportions, so an lv gate and its drains are as short and as lightly loaded
as in the kit's own cells. The 3.3 V half is set by the hv devices and by the two NWell potentials:

* NW.b1 needs 1.80 um of PWell between the VDD and VDDH NWells.
* The hv NWell holds the VDDH tie (NW.e) and the hv PMOS, which needs 0.62 um of NWell around it (NW.c1).
* ThickGateOx must stay 0.27 um from the VDDH tie (TGO.b) and reach 0.34 um past every hv gate across its width
  (TGO.c).
* The hv NMOS must stay 0.62 um from the hv NWell (NW.d1), and its gates 0.40 um from the pSD of the upper substrate
  tie (pSD.j1), including the tie of the flipped row.
* hv devices are up to about 1.0 um wide per finger.

Every cell therefore occupies 2.89 times the kit's row height. The kit's deck tests TGO.c only along the channel
length, so ``tests/test_template.py`` holds the template to TGO.c across the gate width as well, together with every
other vertical rule that the table names. ``tests/cases/template_tgo_027.toml`` is a deliberately wrong template with
ThickGateOx 0.27 um below the hv PMOS, and the test requires that it is rejected.

Pin tracks
----------

Signal pins are vertical Metal1 bars that cover at least one usable track. A router reaches a pin through a Via1
landing, which is a Via1 cut centred on a Metal2 track and on a usable pin track, inside the pin. Metal2 tracks lie at
whole multiples of the Metal2 pitch from the cell's origin, and every flip keeps them there because cells are whole
sites wide. The cut's Metal1 pad takes the kit's Via1 enclosure, narrow on two opposite sides and wide on the other
two, either upright or lying. A landing counts only if its pad keeps M1.b from every other Metal1 shape of the cell,
leaves no notch narrower than M1.b in the pin's own metal, and stays half of M1.b inside the cell's sides. The
same pad on Metal2 must keep M2.b (0.21 um) from the cell's own Metal2, which the LEF declares as obstruction. Every cell
keeps its Metal1 off the rails half of M1.b inside its sides as well, so that a pad keeps M1.b from an abutting cell's
pads and shapes. A pad on a track beside a rail would stand closer than M1.b to the rail, so those tracks are
unusable.

=============  ==============
region         usable tracks
=============  ==============
1.2 V half     2 to 7
gap            11 to 13
3.3 V half     17 to 24
=============  ==============

The pitch, cut and enclosure live in ``template.toml`` under ``[pins]``. The LEF writer (``scolt/lef.py``) refuses a
cell with a signal pin that offers no landing, naming the cell and the pin, and a cell with Metal1 off the rails
within half of M1.b of a side. It prints the number of landings of each pin. An input should offer two landings where
the cell has room. inv_x1 offers three on A (tracks 3 to 5) and six on Y (tracks 2 to 7). The first inv_x1 had none on
A, because its Y stood 0.18 um from A and the pad on the Metal2 track reached within 0.155 um of Y (finding 20 of
``doc/design_review.rst``). The converters offer three on A and seven on X. dff_x1 is the first cell with Metal2 (two
short jumpers), and one of D's two Metal1 landings stands 0.025 um from D's own jumper, so D offers one landing (track
3).

A cell never draws Metal1 across the VDD or VDDH rail. A signal that must cross a rail crosses it on GatPoly or on a
Metal2 jumper that the LEF declares as an obstruction. Both converters cross on GatPoly (``doc/converters.rst``).

Antenna data
------------

Each LEF carries the antenna areas that OpenROAD's antenna check reads, in the form of the kit's own cell LEF.
ANTENNAGATEAREA is the gate area that a signal pin reaches through Metal1, Cont and GatPoly, under ``ANTENNAMODEL
OXIDE1`` for thin-oxide gates and ``OXIDE2`` for gates under ThickGateOx. ANTENNADIFFAREA is the source and drain area
that the pin reaches through Cont. ``scolt/antenna.py`` measures both on the layout, and the LEF writer refuses an
input that reaches neither a gate nor a diffusion (dff_x1's D reaches only the diffusion of its transmission gate) and
an output that reaches no diffusion. ``make central`` then compares every signal pin's areas with the w, l, ad and as
values of the netlist that ``signoff extract`` writes, and fails on a difference of more than 1 %.

The figures of inv_x1 below were written by ``make central`` into ``lef/inv_x1.lef`` and
``build/extracted/inv_x1.spice``. The kit's sg13g2_inv_1 is given for comparison.

=====  ===============  =======  ==========================================  ====================  ============
pin    area             LEF      hand calculation                            extracted netlist     sg13g2_inv_1
=====  ===============  =======  ==========================================  ====================  ============
A      gate (OXIDE1)    0.2548   (0.82 + 1.14) x 0.13 = 0.2548               w l: 0.1066 + 0.1482  0.2418
Y      diffusion        0.8232   (0.82 + 1.14) x (1.00 - 0.58) = 0.8232      ad: 0.3444 + 0.4788   0.6324
=====  ===============  =======  ==========================================  ====================  ============

Areas are in um2. The drain reaches from the gate's edge at x = 0.58 um to the Activ edge at x = 1.00 um, across the
NMOS (0.82 um) and PMOS (1.14 um) widths.

Tap policy
----------

Row cells carry no well or substrate ties. ``tap_x1`` (two sites) holds all four: substrate ties under both VSS rails,
a VDD tie in the lv NWell and a VDDH tie in the hv NWell. Because no well crosses a row edge, each row is tapped on its
own. The block places ``tap_x1`` at both ends of every row and at most 36 um apart within each row, which keeps every
device within the 20 um of LU.a and LU.b. OpenROAD's ``tapcell -distance D`` staggers taps as if neighbouring rows
shared their wells, which leaves gaps of 2D in inner rows, so it is called with D = 18 um or the taps are placed row by
row.

The substrate ties sit on the shared VSS rails, so a tap in one row meets any tap of the flipped row at some whole
number of sites. Their Activ is one site wide, which leaves either an overlap or at least one site of space at every
offset (Act.b), and their pSD runs the full width of the tap. The well ties keep 0.27 um from the tap's sides so that
a tap that ends a row meets NW.e on its own. For the same reason the tap's ThickGateOx reaches past both its sides
(TGO.a around the upper substrate tie).

``signoff`` places every row cell between taps for its DRC, and abuts every pair of cells in every flip, so the tap
policy is judged on each cell. Within a block, LU.a and LU.b of the routed DRC are the final check.

Fill cells
----------

``fill_1`` and ``fill_4`` (one and four sites) hold only the row frame: the three Metal1 rails, both NWells, both pSD
strips and ThickGateOx, each across the cell's full width. An empty site between two cells would break the NWell,
pSD and ThickGateOx strips (NW.b, TGO.e), so a block fills every empty site with them (``[fill]`` in
``template.toml``, widest first). Their LEF class is CORE SPACER and their Liberty marks them ``is_filler_cell``,
``dont_use`` and ``dont_touch``.

``[fill]`` is the only list of fill cells. The LEF writer and the block's ``filler_placement`` read it, and the
characteriser gives the role ``fill`` to exactly the cells in it. A ``cell.toml`` that states ``role = "fill"``, or
gives a listed cell another role, stops the characteriser.
