Row template
============

Every ugant cell sits on one row template for IHP SG13G2, 12 Metal1 tracks tall. The numbers below are fixed: a cell that breaks one of them is redrawn, not the template. Each number names the SG13G2 layout rule behind it, by the rule names of the kit's DRC deck. Coordinates are in um, in the cell's own frame, with the origin at the bottom left corner of the cell boundary and VSS at the bottom.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Value
     - Reason
   * - Height
     - 5.04 (12 Metal1 tracks of 0.42)
     - Room for the NMOS-heavy ANT cells and their internal nodes in Metal1. Two rows flipped about a shared VSS rail give 5.04 of p-type region for the double-height isolated cell below.
   * - Site
     - ``ugant_site``, 0.48 by 5.04, CLASS CORE, SYMMETRY Y
     - The site width is the Metal2 pitch of the kit's technology LEF, so every cell width is a whole number of Metal2 tracks. lef/ugant_site.lef holds it.
   * - Cell symmetry
     - SYMMETRY X Y
     - Rows alternate R0 and MX and share rails.
   * - Rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), full cell width
     - Half of each rail lies in the row beyond, so flipped rows share rails. The rails are wider than 0.30, so M1.e asks 0.22 of any Metal1 that runs beside them for more than 1.0. Shorter runs, such as the end of a vertical pin, take M1.b (0.18).

Tracks
------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Layer
     - Tracks in the cell
     - Reason
   * - Metal1
     - horizontal, y = 0.42 j, j = 0 to 12
     - The pitch of the technology LEF. The rails lie on j = 0 and j = 12.
   * - Metal2
     - vertical, x = 0.24 + 0.48 k
     - One track down the middle of each site, never on a cell edge.
   * - Metal3
     - horizontal, y = 0.42 j
     - Block routing stops at Metal3.

A block must keep these tracks. Its core origin lies on a multiple of 0.48 in x and of 0.42 in y, and it runs ``make_tracks Metal2 -x_offset`` 0.24 past the core origin. The technology LEF's Metal2 offset of 0 would put every pin half a pitch off its track, and each off-track Via1 would then block two tracks.

Pins and access points
----------------------

Signal pins are Metal1 only, labelled on the metal, with no Metal2 or above anywhere in a cell, because the router owns those layers. An access point is a point whose x lies on a Metal2 track and whose y lies on a Metal1 track, where a Via1 cut with its Metal1 enclosure lies wholly inside the pin's Metal1. The cut is 0.19 square (V1.a). The enclosure is 0.05 on one axis (V1.c1) and 0.01 on the other (V1.c), either way round, so the cut and enclosure cover 0.29 by 0.21 or 0.21 by 0.29. These are the Metal1 shapes of the kit's Via1_XX and Via1_YY vias.

Every signal pin must hold at least two access points. The usual pin is a vertical strip at least 0.21 wide, centred on a Metal2 track, that spans two Metal1 tracks with 0.145 to spare beyond each, so at least 0.71 tall. Points on j = 1 and j = 11 never count in practice, because a pin must end 0.18 short of a rail (M1.b) and the enclosure would reach closer.

The project's access check (``make access``) counts the points of every signal pin in the library LEF and fails a pin with fewer than two.

Cell edges
----------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Layer
     - Keep-out from a left or right edge
     - Rule
   * - Metal1, up to 0.30 wide
     - 0.09
     - Half of M1.b (0.18), so abutted cells are clean. The rails are exempt.
   * - Metal1 wider than 0.30 over a run of more than 1.0 beside the edge
     - 0.11
     - Half of M1.e (0.22).
   * - GatPoly
     - 0.09
     - Half of Gat.b (0.18).
   * - Activ
     - 0.105
     - Half of Act.b (0.21). TAP's two tie strips are exempt, because they run the full cell width and merge with the strips of a TAP beside it.

Note that Magic draws pSD 0.18 around P+ Activ (pSD.c). Where a P+ Activ lies closer than 0.18 to a side edge, as in CKINV2 (0.145 from its right edge), the pSD reaches a little past the edge into the neighbour's band, which has the same layer there in every placement.

Wells, implant and device gap
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Value
     - Rules
   * - NWell
     - full width, y = 2.52 to 5.43
     - Mid-height lower edge. The top clears the NWell tie under the VDD rail (top at 5.19) by NW.e (0.24). Rows that share VDD merge their bands into one band 5.04 tall (NW.a, NW.b).
   * - pSD band
     - full width, y = 2.52 to 4.86
     - The top lies 0.03 below the NWell tie (pSD.d1). The band is written through the Magic property ``MASKHINTS_PSD``, so every cell carries the same band and pSD.a and pSD.b hold across abutment.
   * - NMOS Activ
     - y = 0.42 to 2.21
     - The top lies 0.31 below the NWell (NW.d) and 0.31 below the pSD band, which covers pSD.j (0.30) and pSD.d (0.18). The bottom lies 0.21 above the substrate tie (Act.b) and 0.18 above its pSD (pSD.d).
   * - NFET gate
     - y = 0.54 to 2.21, GatPoly end at or above 0.28
     - A gate lies 0.30 from the pSD of a TAP substrate tie in the row below, whose pSD reaches y = 0.24 (pSD.j), and its GatPoly end lies 0.07 from that tie's Activ (Gat.d). Only source and drain Activ may come down to 0.42. The abutment check of signoff, which places cells above and below TAP, found this on ANTN_BUF.
   * - PMOS Activ
     - y = 2.83 to 4.68
     - The bottom lies 0.31 inside the NWell (NW.c). The top lies 0.18 inside the pSD band (pSD.c) and 0.21 below the NWell tie (Act.b).
   * - PFET gate
     - y = 2.83 to 4.56
     - pSD.i asks 0.30 of pSD around the gate.

Magic warns on every load of a cell that carries ``MASKHINTS_PSD`` that the value count is not divisible by four, even for a property line that Magic wrote itself. The band is still written in full, as the GDS and the DRC runs show.

Ties and the tap policy
-----------------------

Cells carry no ties. TAP is one site wide and holds both ties, each as a full-width strip, so that TAPs placed side by side merge their strips.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Tie
     - Geometry
     - Rules
   * - Substrate tie (P+ Activ under VSS)
     - y = -0.21 to 0.21, full width, one Cont on the rail centre
     - Magic adds pSD 0.03 around it (pSD.c1). The pSD is 0.54 by 0.48, so one TAP alone meets pSD.k (0.25 um²).
   * - NWell tie (N+ Activ under VDD)
     - y = 4.89 to 5.19, full width, one Cont on the rail centre
     - Cnt.c (0.07) above and below the Cont. NW.e (0.24) sets the NWell top at 5.43.
   * - TAP's NWell
     - x = -0.24 to 0.72
     - At a row end the tie strip ends at TAP's outer edge, and NW.e asks 0.24 of NWell beyond it. Inside a row the extra NWell lies over the neighbour's own band.

OpenROAD places a TAP at both ends of every row and at most every 30 um between them. LU.a and LU.b allow 20 um from any Activ to its tie, so no Activ is more than about 15 um from a tie. A placement gap would split the NWell (NW.b, NW.b1), so every gap left after placement is filled with FILL. FILL is one site wide and holds the rails and the NWell and pSD bands, with no Activ and no device. The central block fills its gaps with TAP instead, because signoff checks it against the five central cells only.

The double-height isolated ANTN
-------------------------------

The switched-bulk ANTN of the next release needs an isolated p-well over nBuLay, closed by an NWell ring. It does not fit in one row. It is planned as a double-height cell centred on a shared VSS rail, where two flipped rows give a p-type region from y = -2.52 to 2.52 (cell frame centred on the shared rail, width W). The budget below shows it fits.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - Extent
     - Rules
   * - NWell ring, top and bottom
     - the rows' own NWell bands, \|y\| from 2.52
     - nmosi.d asks an unbroken NWell and nBuLay ring at least 0.62 wide.
   * - NWell ring, sides
     - x = 1.00 to 1.62 and W - 1.62 to W - 1.00, from y = -2.52 to 2.52
     - nmosi.d (0.62).
   * - Isolated Activ
     - x = 2.24 to W - 2.24, \|y\| up to 2.13
     - nmosi.b asks 1.24 of nBuLay around it (1.00 + 1.24 = 2.24). nmosi.c asks 0.39 from the NWell (2.52 - 0.39 = 2.13, and 1.62 + 0.39 = 2.01 inside 2.24).
   * - Drawn nBuLay
     - x = 1.00 to W - 1.00, \|y\| up to 3.62
     - nmosi.b needs \|y\| of 3.37 at least (2.13 + 1.24), and the ring overlap is then 0.85 (nmosi.d). NBL.e keeps any unrelated N+ Activ 1.0 away, so the cell holds 1.0 keep-out margins inside its left and right edges, and its substrate-biased NMOS lie at least 1.0 beside the nBuLay.
   * - Generated nBuLay
     - \|y\| from 3.52 to 6.56 in the band shared with the next row
     - The kit's deck generates nBuLay 1.0 inside every NWell band of 3 um or more. Two rows that share VDD make such a band (2.52 to 7.56), so the drawn nBuLay runs to 3.62 and overlaps the generated strip. Stopping at 3.37 would leave a 0.15 gap against NBL.b (1.50).

The isolated region is thus W - 4.48 wide and 4.26 tall. The budget is on paper only. A DRC trial with full rows above and below comes with the cell.

Trial of the template
---------------------

Before these numbers were fixed, CKINV2 and TAP were run through signoff's drc and abutment checks (``signoff run signoff/central.toml``). The abutment check places every pair of row cells in every flip, in both orders and with TAP beside TAP, in rows that share rails (10 side-by-side junctions in 6 rows), and runs the kit's KLayout deck on the array. The drc check places each cell between TAPs, so the latch-up rules LU.a and LU.b see the ties.

The first trial failed in TAP alone and led to two changes from the plan's proposal:

* NW.e at both ends of a row, where the NWell tie strip ended on the NWell edge. TAP's NWell now reaches 0.24 past each side.
* pSD.k for a single TAP, whose substrate tie was 0.30 tall and gave 0.19 um² of pSD. The tie is now 0.42 tall.

The proposed NWell (2.52 to 5.43) and pSD band (2.52 to 4.86) held unchanged. CI repeats both checks on every run.
