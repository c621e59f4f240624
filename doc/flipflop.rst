Flip-flop dff_x1
================

dff_x1 is the library's 1.2 V register. Q takes the value of D at the rising edge of CK. It has no reset and no
inverted output. The cell is a static master-slave flip-flop built from transmission gates and clocked inverters,
with one local clock inverter pair, and it is sized for the least clock energy. Every device is an sg13_lv device on
VDD in the 1.2 V half of the row. The VDDH rail and the hv NWell pass through the cell unused.

Circuit
-------

The schematic is ``cells/dff_x1/dff_x1.sch``. CK drives only the first clock inverter, whose output ``ck_b`` drives
the second (``ck_d``) and half of the clocked gates. ``ck_d`` drives the other half.

.. list-table::
   :header-rows: 1

   * - devices
     - function
     - clocks
     - W (um), L = 0.13 um
   * - MP_CKB, MN_CKB
     - ``ck_b`` = !CK
     -
     - 0.30 / 0.30
   * - MP_CKD, MN_CKD
     - ``ck_d`` = !``ck_b``
     -
     - 0.30 / 0.30
   * - MP_TGM, MN_TGM
     - master transmission gate, D to ``master``
     - open while CK is low
     - 0.30 / 0.30
   * - MP_M, MN_M
     - master inverter, ``master`` to ``master_b``
     -
     - 0.45 / 0.30
   * - MP_MF1, MP_MF2, MN_MF2, MN_MF1
     - master feedback, a clocked inverter from ``master_b`` back to ``master``
     - drives while CK is high
     - 0.30 each
   * - MP_TGS, MN_TGS
     - slave transmission gate, ``master_b`` to ``slave``
     - open while CK is high
     - 0.30 / 0.30
   * - MP_S, MN_S
     - slave inverter, ``slave`` to ``slave_b``
     -
     - 0.30 / 0.30
   * - MP_SF1, MP_SF2, MN_SF2, MN_SF1
     - slave feedback, a clocked inverter from ``slave_b`` back to ``slave``
     - drives while CK is low
     - 0.30 each
   * - MP_Q, MN_Q
     - output inverter, ``slave`` to Q
     -
     - 1.14 / 0.82

Every clocked device is 0.30 um wide, the narrowest width that takes a contact on its diffusion without a dog-bone.
The clock pin therefore sees the gates of one 0.30/0.30 inverter, and the two local clock nets see four clocked
gates and at most one inverter gate each. The kit's sg13g2_dfrbp_1, by comparison, has clock inverters of
1.12/0.74 um and clocked devices of 0.42 um to 1.0 um, and its reset adds devices to both latches.

Both latches keep a static feedback loop, so a stored value survives any clock pause. While CK is low, the master
follows D and the slave holds. While CK is high, the master holds through its clocked inverter and the slave follows
``master_b``. Q is !``slave``, which equals the stored D. The output inverter separates the slave loop from the load
on Q.

The storage nets ``master`` and ``slave`` are the nodes that the clocked inverters drive. Both are labelled on Metal1
in the layout, so that the retention bench reaches them by name in the extracted netlist, also in a copy with a fault
planted.

Retention bench
---------------

The ``signoff`` logic check steps its vectors every few nanoseconds, and a master latch without its feedback passes
at that speed, so the static latches are proved by ``scolt/retention.py``, a ``command`` bench of
``signoff/central.toml``. The bench copies the extracted netlist into its own folder with ``master`` and ``slave``
added as the last ports of dff_x1, and refuses a netlist in which either net is no device terminal. For each stored
value (0 and 1) one transient runs as follows:

1. The value is stored by a rising CK edge, and D moves to the opposite level 2 ns later.
2. CK stays high for 10 us, which is the master's holding phase. From 2 us into the pause, 1 nA is drawn out of
   ``master`` if it holds a 1, or driven into it if it holds a 0, for 6 us (10 ns ramps).
3. CK falls and stays low for 10 us, and the slave's storage node ``slave`` is disturbed in the same way.

The maximum time step is 1 ns, and the corners of the PWL sources set breakpoints at every edge. A pause holds when Q
stays within 5 % of VDD of its rail from 20 ns after the pause begins to its end. ``retention.dff_x1_holds`` is 1
only when all four pauses hold, and the row dff_x1_retention requires 1 at both corners. The bench also prints, for
each pause, the greatest excursion of Q (``*_q_uv``) and of the storage node (``*_droop_uv``) from their rails. The
settings are in the ``[retention]`` table of ``characterisation.toml``.

Clock energy bench
------------------

``scolt/flop_clock.py`` measures the clock energy per cycle of dff_x1 and of the kit's sg13g2_dfrbp_1, with
RESET_B tied to VDD. Both netlists come from ``signoff extract``, which extracts the kit cell from the kit's layout
because the bench lists it among its cells. CK is a 100 MHz clock with 50 ps edges (20 % to 80 %), D is held at 0 or
at 1, and Q carries 10 fF. Three cycles run, and the last one is measured. Its clock energy is the sum of two parts:

* the energy drawn from VDD over one period, less leakage (the mean VDD current over the last 1 ns of each clock
  phase, applied to that half period)
* VDD times the charge that the clock source delivers from the start of its rising edge to the start of its falling
  edge, less its own steady current

``flop_clock.dff_x1_vs_kit`` is the greater of the two ratios (D at 0 and D at 1) of dff_x1's energy to the kit's.
The bench prints the ratio of the means as well. The settings are in the ``[flop_clock]`` table of
``characterisation.toml``.

The arithmetic was checked on ideal switch flip-flops (``tests/cases/flop_clock/switch_flops.spice``). Each has a
known capacitor on its clock pin, a capacitor that the clock switches, and a 100 nA leak. The bench's energy matches
C V^2 per cycle within 1 % in ``tests/test_flop_clock.py``, which fails on a factor of 2, on clock charge taken from
the falling edge and on leakage left in.
