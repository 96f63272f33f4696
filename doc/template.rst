Cell template
=============

Every row cell of dual-latch is double-height. It sits on two sg13g2_stdcell rows,
the lower one in R0 and the upper one mirrored, so that both outer rails are VSS and
the shared middle rail is VDD. The edges below were measured from the kit's
sg13g2_inv_1 layout, and the unit test ``tests/test_template.py`` reads that layout
at test time and compares them again. Wells, implants and tie strips therefore merge
across every abutment with a kit cell beside, above or below a dual-latch cell.

The numbers live in ``src/dual_latch/template.py``.

.. list-table:: Template
   :header-rows: 1

   * - Item
     - Value
     - Why
   * - Height
     - 7.56 um (two rows of 3.78 um)
     - Two kit rows, so that a cell spans one VSS-VDD-VSS pair
   * - Site
     - ``DLSite``, CLASS CORE, 0.48 um by 7.56 um, SYMMETRY X Y
     - The kit's CoreSite is 0.48 um wide, so cells stay on the kit's placement grid
   * - Width
     - a whole number of sites
     - As the kit's cells
   * - VSS rails
     - Metal1, 0.44 um wide, centred on y = 0 and y = 7.56, full width
     - The kit's rail width and position
   * - VDD rail
     - Metal1, 0.44 um wide, centred on y = 3.78, full width
     - Shared with both kit rows
   * - Substrate ties
     - Activ strip 0.30 um high under each VSS rail in pSD (y -0.18 to 0.18 and
       7.38 to 7.74), one 0.16 um contact centred in each site
     - The kit's tie contacts sit at x = 0.24 + 0.48 k, so the contacts of cells
       above and below coincide instead of merging into bars
   * - NWell ties
     - Activ strip 0.30 um high under the VDD rail, outside pSD, one contact a site
     - As the substrate ties
   * - NWell
     - one well from y = 1.75 to 5.81, 0.24 um past both side edges
     - The kit's well edge and overhang, mirrored for the upper row
   * - PMOS pSD
     - y = 1.76 to 3.60 and 3.96 to 5.80, 0.07 um past both side edges
     - The kit's implant edges
   * - Pins
     - Metal1, each over at least two crossings of the 0.42 um horizontal and
       0.48 um vertical track grids
     - The router reaches a pin from either direction
   * - Boundary
     - prBoundary (189/4) equal to the cell's size
     - As the kit's cells

The cells tie their own wells and substrate, as the kit's cells do, so a block
needs no tap cells.

Devices and wiring
------------------

``dl gen`` draws each transistor with the kit's Magic generators (``sg13_lv_nmos``
and ``sg13_lv_pmos``) and the tie strips as Magic substrate contacts (``psc`` and
``nsc``). It keeps the generators' Activ, GatPoly, Cont and Metal1 and takes wells
and implants from the template, because the generators' own pSD reaches past the
tie strip. The kit's PCells and cells are not used.

A row holds one NMOS and one PMOS per column, at a column pitch of 1.08 um. Five
horizontal Metal1 tracks run between the NMOS and the PMOS of each row, at
y = 1.05, 1.43, 1.81, 2.19 and 2.57 um in the lower row and mirrored in the upper
row. Gates reach their track in GatPoly with one contact. Where a column's NMOS and
PMOS gates are on different nets, the NMOS net's track lies at least two tracks
below the PMOS net's, so the two poly stubs keep their spacing. Metal2 runs only
vertically. It joins a column's NMOS and PMOS drains, jogs a net between tracks and
crosses the VDD rail between the rows.

The placement keeps these distances, which the kit's DRC deck sets:

.. list-table:: Device placement
   :header-rows: 1

   * - Edge
     - Rule
     - Value
   * - NMOS gate bottom
     - 0.30 um from the substrate tie's pSD (pSD.j)
     - y = 0.48 um or more
   * - PMOS gate top
     - enclosed by pSD by 0.30 um (pSD.i)
     - y = 3.30 um or less
   * - Gate contact to Activ
     - 0.14 um (Cnt.e)
     - sets the first and last track
   * - Metal1 to the rails
     - 0.18 um (M1.b)
     - sets the landing pads of drains
