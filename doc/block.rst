Routed block
============

The block, ``ot_hv_config_bank``, is an eight-bit 3.3 V configuration register that is loaded
serially and cleared by an asynchronous active-low reset. Its netlist,
``block/ot_hv_config_bank.v``, instantiates our cells directly, without synthesis. The block
shows that the library places and routes in a real flow and that every row cell passes the
kit's DRC and LVS next to its neighbours. Each issue that draws a row cell adds that cell to this block.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - shift clock, rising edge
   * - reset_b
     - input
     - asynchronous reset of every bit, active low
   * - serial_in
     - input
     - data into bit 0, through two inverters
   * - config_bits[7:0]
     - output
     - Q of each bit
   * - serial_out
     - output
     - bit 7 three clocks later, through ot_hv_dfrbp_sa_1 and two ot_hv_dfrbp_hl_1, to chain a
       second bank
   * - VDD, VSS
     - supply
     - Metal4 straps, pins to the die edge

Bit n + 1 takes Q_N of bit n through one inverter, so both outputs of every flip-flop are used
and the data path holds inverters between the stages.

Flow
----

``make block`` runs ``block/flow.tcl`` in OpenROAD, merges the cell GDS into the routed DEF with
``block/merge.py`` and measures the taps of the placed rows with ``python3 -m otrank.taps``. The
flow reads the kit's technology LEF, our site and cell LEFs from ``build/lef`` and our Liberty
at tt and ss from ``build/lib``. The row numbers come from the template, which
``python3 -m otrank.block template`` writes as Tcl.

1. Floorplan of 6 rows of 250 sites (120.00 um by 30.24 um). The core starts 10 sites and 12
   Metal1 pitches from the die origin, so every pin of every cell lies under a Metal2 track.
2. Our own tracks for Metal1 to Metal5, on the site edges in x and the Metal1 pitch in y. The
   kit's Metal2 pitch of 0.42 um would put Via1s off the site edges.
3. ``tapcell`` with the template's tapcell distance (17.76 um) and ot_hv_tap as tap and endcap.
4. bit_0 is placed against the left endcap of the second row, where the first tap of the row
   is furthest away, and held there.
5. Power: followpins on the Metal1 rails, Metal4 straps of 1.92 um every 28.8 um, and vias from
   Metal1 to Metal4. The straps are the supply pins.
6. Pins on Metal2 and Metal3, global placement at a target density of 0.6, detailed placement.
7. Global and detailed routing on Metal2 to Metal5. The flow stops if detailed routing leaves
   a violation.
8. ot_hv_fill_1 in every gap, then odb, DEF and Verilog under ``build/block``.

KLayout reads the DEF with the kit's stream map (``sg13g2.map``), which puts pins on datatype
2 and their labels on datatype 25, and takes each cell from its GDS in ``build/gds``. The merge
fails when a placed cell has no GDS.

The six rows are set by the taps. The first and last rows get a tap every 17.28 um, and the
15.84 um between two taps there is narrower than a flip-flop (18.24 um). Every flip-flop
therefore sits in the four rows between, which hold a tap every 34.56 um and room for three
flip-flops each.

Latch-up
--------

OpenROAD's tap pattern is reproduced in ``otrank/taps.py``. The tap pitch is a whole number of
tap widths, one tapcell distance in the first and last rows and two elsewhere, and the rows
between alternate their start so that neighbouring rows form a checkerboard. Counting only the
ties of a cell's own row, the largest distance from any point of a row to a tie is half the
widest gap between two ties, which for the template is (34.56 - 0.78) / 2 = 16.89 um against
20 um in LU.a and LU.b. A tapcell distance of 20.64 um (43 sites) still holds at 19.77 um, and
one site more gives 20.49 um. ``make block`` measures every row of the routed DEF in the same
way and fails above the latch-up distance. A tap counts in a row only when it lies wholly
inside the row, and a tap that lies in no row fails the check. tests/test_taps.py checks the
pattern against OpenROAD's own ``tapcell`` on two empty floorplans.

Results
-------

Run of ``make block`` on the tree of 000d624, on this machine (OpenROAD with two threads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 129.60 um by 40.32 um
   * - core
     - 120.00 um by 30.24 um, 6 rows of 250 sites
   * - cells
     - 8 ot_hv_dfrbp_tg_1, 1 ot_hv_dfrbp_sa_1, 2 ot_hv_dfrbp_hl_1, 9 ot_hv_inv_1, 36 ot_hv_tap
       (12 endcaps and 24 taps), 906 ot_hv_fill_1
   * - utilisation
     - 32.4 % by the logic cells (1175.7 um2), 39.6 % with the taps
   * - routing
     - 1656 um of global route, 175 vias, no violation after detailed routing
   * - largest distance to a tie
     - 16.89 um in the four middle rows, 8.25 um in the first and last
   * - worst setup slack
     - 17.38 ns at tt and 17.06 ns at ss, on a 20 ns clock
   * - worst hold slack
     - 0.09 ns at tt and 0.11 ns at ss (into serial_latch_1), with hold read from the Liberty's
       clock-slew tables (``make block`` on the tree of fcc70bb)

The timing uses the parasitics that OpenROAD estimates from the global route, with the clock
propagated over its routed net, since the library has no clock buffer yet. The flow writes the
min-path report of every endpoint at tt and ss to ``build/block/hold_tt.rpt`` and
``hold_ss.rpt``, and ``python3 -m otrank.block hold`` fails ``make block`` on a negative slack
in any path group, on a missing report or on a line that it cannot read. The flow runs no
``repair_timing``, so it inserts no hold buffer, and the cell counts above hold no buffer. The
serial output passes the sense-amplifier register and then two hybrid latches with Q wired
straight to D, the shift chain of design review finding 15, and those endpoints hold with
0.09 ns (serial_latch_1 at tt) to 0.20 ns (serial_latch_0 at ss). The setup paths are reported
in ``build/block/flow.log`` and do not gate the flow. signoff's routed check judges DRC
(default and maximal decks) and LVS of the merged GDS. Antennas and density are not checked.
