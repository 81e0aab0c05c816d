Row template
============

Every Otrank cell sits on our own site, ``ot_hv_site``, in rows of 12 Metal1 tracks. The row
numbers, and the rule values that they and the pin checks depend on, live in
``tech/ot_hv_template.toml``. ``otrank/template.py`` reads that file and refuses any value that
breaks the layout rule it names, so the layout scripts, the LEF writer and the tests all see
one checked set. The layout helpers keep only the sizes of their own contact drawing (Cont,
its GatPoly and Metal1 enclosures and the pSD around a substrate tie). This note gives the reasons behind the
numbers and the flip-flop sketch that fixed the row height.

Cross-section
-------------

From the bottom of a cell upwards:

- the VSS rail on Metal1, centred on the bottom edge;
- the NMOS band, where all N+ Activ of a logic cell lies;
- the NWell and pSD edge, one y value for both;
- the PMOS band, where all P+ Activ lies;
- the VDD rail, centred on the top edge.

ThickGateOx and DigiBnd cover the whole outline. NWell runs from its edge to the top edge and
pSD from its edge to the top edge, both across the full width, so abutted and flipped cells
merge them. A lone cell between taps is legal as well, because the side margin keeps every
Activ far enough from the cell sides for TGO.a, NW.c1 and pSD.c.

GatPoly keeps ``poly_edge_um`` (0.09 um, half of Gat.b) from every edge of the outline, so
poly under a shared rail or across an abutted side stays Gat.b apart from the poly of the
neighbouring cell. A cell may therefore run GatPoly under a rail, as long as it keeps that
distance from the edge. The layout helpers refuse a cell whose GatPoly comes closer.

The bands are set by the rules between the wells and the devices, all in their digital
values inside DigiBnd:

- pSD.j1 and pSD.i1 (0.40 um from a thick-oxide gate to the pSD edge) set both bands' inner
  ends, because a gate spans the full height of its Activ. They are tighter than NW.d1 and
  NW.c1.
- The PCells draw Metal1 over the full height of every source and drain, so M1.e (0.22 um to
  a rail wider than 0.3 um) sets the outer ends of both bands.

Many of the template's rules (TGO.a, TGO.c, TGO.e, NW.a, NW.c1, NW.d1, NW.e1, pSD.c, pSD.d,
pSD.i1, pSD.j1, LU.a and V1.c1) are checked only by the kit's maximal deck. signoff runs that
deck as well as the default one, and its drc extra log lists them, so every rule of the
template is checked on every cell. The template marks each rule with the lighter of the two
decks that checks it, and tests/test_template.py compares the marks with both decks.

Layout helpers
--------------

The cells are drawn by ``layout/row.py`` from the SG13_dev PCells (nmosHV, pmosHV, ntap1,
ptap1). The helpers refuse any L or W/ng that is off the 5 nm grid before the PCell is asked,
because the PCells round down without a warning. After placing, the cell is flattened and the
per-device NWell, pSD and ThickGateOx of the PCells are replaced by the row's own shapes.

- pmosHV draws NWell 0.62 um around its Activ (the analog NW.c1). Left in, it would reach
  below our NWell edge and into the NMOS band's spacing.
- ntap1 draws an nBuLay under every tie. We drop it, because buried layers of taps in
  neighbouring rows would break NBL.b, and a digital well needs none.
- The pin-purpose shapes of the PCells are dropped, since they mark device terminals and not
  cell ports. Ports get Metal1 pin shapes and labels from the cell script.

The tap cell has a substrate tie in the NMOS band and an NWell tie in the PMOS band. It has no
pSD band, because pSD over the NWell tie would make it P+, so the pSD band of a row stops at
each tap. A pSD island covers the substrate tie.

Pins
----

A signal pin is a vertical Metal1 bar at least as wide as a Via1 with its enclosure, crossing
at least two of the listed pin tracks. A track counts as crossed when the bar covers a Via1
on it with its Metal1 endcap enclosure (half of V1.a plus V1.c1, 0.145 um each way). Each bar
also holds a whole Via1 on a Metal2 track. Those tracks lie on the site edges, because the
kit's technology LEF gives Metal2 the site pitch and no offset, so the bar must cover one site
edge by ``pin_edge_cover_um`` on each side (half of V1.a plus V1.c, 0.105 um). The layout
helpers refuse a pin that breaks any of these rules. Routing runs on Metal2 and above.

Long bars block the horizontal Metal1 that a cell needs inside, so flip-flop pins should
cross ``pin_min_tracks`` and little more.

Tap distance
------------

OpenROAD's ``tapcell -distance`` places taps in a checkerboard whose interior rows get a tap
every two distances. The template keeps the latch-up distance of LU.a and LU.b apart from the
tapcell distance, which is a whole number of sites and leaves 2 um of the latch-up reach for
the tap and the cell beside it. The block flow gives ``tapcell`` the option ``-endcap_master
ot_hv_tap``, so that every row starts and ends on a tie.

The template also gives the tap's width in sites (``tap_sites``) and the x span of its two ties
(``tap_tie_um``), which the tap's layout script draws and the tap arithmetic reads. With a tap
pitch of 24 tap widths (34.56 um) in the rows between the first and the last, no point of a row
lies further than 16.89 um from a tie of its own row. The routed block note gives the
arithmetic and the check of the placed rows.

A tapless cell has a width limit of its own. signoff's drc check places each cell in a row of
tap, cell, filler, cell and tap, and the filler in the middle must stay within 20 um of a tie,
so a tapless cell may be about 40 sites (19.2 um) wide at most. ot_hv_dfrbp_sa_1 is 52 sites
wide and carries a substrate and an NWell tie of its own for that reason (its cell note).

Flip-flop sketch
----------------

Before the height was fixed, the device rows of a transmission-gate master-slave flip-flop
with asynchronous active-low reset were laid out on paper. The sketch follows the structure
of the kit's sg13g2_dfrbp_1 netlist (two internal clock inverters, 17 NMOS and 17 PMOS), with
hv sizes.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices (N + P)
     - NMOS W (um)
     - PMOS W (um)
     - Activ length of the N island (um)
   * - clock inverters CLK to CLKB to CLKP
     - 2 + 2
     - 0.60
     - 1.26
     - 1.96
   * - D input with reset
     - 2 + 2
     - 0.45
     - 0.60
     - 1.83
   * - master transmission gate and feedback with reset
     - 4 + 4
     - 0.45
     - 0.60
     - 3.36
   * - master inverter
     - 1 + 1
     - 0.60
     - 1.26
     - 1.13
   * - slave transmission gate
     - 1 + 1
     - 0.60
     - 1.26
     - 1.13
   * - slave feedback
     - 2 + 2
     - 0.45
     - 0.60
     - 1.83
   * - slave NAND with reset
     - 2 + 2
     - 0.45
     - 0.60
     - 1.83
   * - Q_N driver, Q inverter and driver
     - 3 + 3
     - 0.60
     - 1.26
     - 2.79

The island lengths use the PCell geometry: 1.13 um for one contacted nmosHV of L = 0.45 um,
0.83 um more for each device on a shared contacted diffusion, and 0.70 um more for each
series device on an uncontacted diffusion (L plus Gat.b1). With eight islands, seven Activ
gaps of Act.b and the two side margins, the cell comes to about 18 um, or 37 to 38 sites.

Vertically, the widest NMOS (0.60 um) fills half of the NMOS band and the widest PMOS
(1.26 um) fills 60 % of the PMOS band, so every device fits in one finger. Between the tops
of the NMOS sources and the bottoms of the PMOS sources, four pin tracks stay free for
horizontal Metal1: two for CLKP and CLKB, one for RESET_B, and one for local nets. The gate
contacts sit on the same tracks between those runs. The five signal pins (D, CLK, RESET_B, Q,
Q_N) each cross two of these tracks at the ends of their groups. This is the tightest part of
the sketch. Where Metal1 runs out, RESET_B can run in GatPoly along its three gates, and a
Metal2 jumper inside the cell goes into the LEF as an obstruction. A 13-track row was not
needed for this count of horizontal nets.

The drawn ot_hv_dfrbp_tg_1 came to 38 sites with 28 devices and Metal1 only. It moved the two
clocks from the channel into GatPoly under the rails, which left the channel to RESET_B and
the local nets. The cell note ot_hv_dfrbp_tg_1 (section Layout) describes it.

The maximal deck was run on the template while it was being fixed: three flipped rows of
taps, inverters and a test cell with devices at both band edges gave no violation, and the
same cell with its devices moved 0.05 um past the band ends gave pSD.i1 and pSD.j1 errors.
That run is not part of CI.
