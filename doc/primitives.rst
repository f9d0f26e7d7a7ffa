Layout primitives
=================

1. Templates
------------

The compiler draws its periphery from five templates in
``geomat.layout.primitives``. Each takes its sizing and an arrangement of
fingers, and draws the devices with the kit's own rules and no PCell. The
following table gives the templates and their parameters.

.. list-table::
   :header-rows: 1

   * - Template
     - Parameters
     - Drawn as
   * - Multi-finger MOS
     - kind, W, L, fingers, both
     - fingers on one diffusion, sources and drains shared, gate contacts above
       the diffusion, or above and below it
   * - Current mirror
     - kind, W, L, ratio, fingers
     - finger pairs of the reference spread evenly among those of the output,
       one dummy at each end
   * - Differential pair
     - kind, W, L, fingers, style
     - finger pairs interdigitated (ABAB) or common centroid (ABBA), one dummy
       at each end
   * - Common-centroid array
     - kind, unit W/L, pattern
     - one row of finger pairs per pattern row, a dummy at each row end and a
       row of dummies above and below
   * - Guard ring
     - kind, enclosed box
     - a closed ring of tap, contacts, local interconnect and first metal

W is the width of one device, and fingers is the finger count of one device
(of the reference, for a mirror). Every block has a guard ring of the tie
that its bulk needs, a p+ ring for NMOS and an n+ ring in an n-well for PMOS.
Each net runs on its own track of the second metal, above the row for gates
and below it for sources and drains and for the lower gate contacts, and the tracks of one net are joined by
a line of the third metal on the left, where the net is labelled. Dummies
share the diffusion of the outermost source, and their gates and outer
diffusions are tied to the ring on the local layer.

2. Shape function and window
----------------------------

Each finger arrangement that realises a sizing gives one shape, the width and
height of the drawn cell with its ring and wells. A multi-finger MOS varies
its finger count and the number of rows it folds into. A mirror and a pair
vary the finger count in pairs and the rows. An array varies the fingers of
each unit and may be turned by a quarter. A guard ring has one shape, set by
its box. The template takes the smallest area whose aspect ratio satisfies
AR - Ear <= W/H <= AR + Ear, and among equal areas the least area loss, after
Design of Analog and Mixed-Signal Circuits with Physical Design and
Variability Considerations, section 2.3.1. Area loss is the area of the cell
that no diffusion, poly, tap or conductor covers. A window that holds no
shape is an error that names the template and the window.

The next table gives the window's pick for one sizing of each template at
AR = 1, 0.25 and 4 with Ear = 0.2. The sizings are an NMOS of 8/0.5 um, a
mirror of 4/0.5 um at 1:4, a pair of 8/0.5 um per device, an array of
4/0.5 um units in the pattern ABBA over BAAB, and a p+ ring around 4 x 4 um.
The arrangement of a MOS, mirror or pair is (fingers, rows), and that of an
array is (pattern, finger pairs per unit).

.. include:: primitive_shapes.rst

The width and height of a shape are those of the drawn cell's bounding box,
which ``signoff`` also reports as the cell's area. For prim_mos_n_nf4 the shape
function gives 26.80 um2 on SKY130 and 32.62 um2 on SG13G2, and the sign-off
run reports 26.801 and 32.615 um2. The area loss is checked against a hand
count on a drawn case in the unit tests.

The windows at AR = 4 hold no shape for several templates, because the ring
and the connector lines add a fixed margin that keeps a folded block from
growing wide enough.

Every arrangement of these sizings, and of a PMOS of 8/0.5 um, an NMOS of
8/0.5 um with gates contacted on both sides, an interdigitated PMOS pair and
an n+ ring around 6 x 3 um, is drawn by ``python -m geomat.layout.sweep`` and
judged by the DRC and LVS of ``signoff`` in ``make sweep``, which CI runs.
These are 110 cells on SKY130 and 154 on SG13G2, and all passed in the run
of the landing that added the sweep. The count differs between the kits
because SKY130 allows no finger narrower than 0.42 um.

3. Signed-off cells
-------------------

One cell of each template is drawn on both kits, listed in both sign-off
configurations, and judged by DRC, LVS and extraction in ``signoff run``. Its
schematic has one device line per drawn finger, dummies included with their
gate on the bulk, so LVS compares every finger. The following table gives the
cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Template and sizing
     - Arrangement
     - Ports
   * - prim_mos_n_nf4
     - NMOS, W 2 um, L 0.5 um, 4 fingers
     - 4 fingers in one row
     - D G S B
   * - prim_mos_p_nf4
     - PMOS, W 2 um, L 0.5 um, 4 fingers
     - 4 fingers in one row
     - D G S B
   * - prim_mos_n_nf4_2g
     - NMOS, W 2 um, L 0.5 um, 4 fingers, gates contacted on both sides
     - 4 fingers in one row
     - D G S B
   * - prim_mirror_1to4
     - NMOS mirror, W 1 um, L 0.5 um, 1:4, 2 fingers
     - 10 fingers and 2 dummies in one row
     - IN OUT S B
   * - prim_pair_cc
     - NMOS pair, W 2 um, L 0.5 um, 4 fingers, common centroid
     - ABBA, 8 fingers and 2 dummies
     - GA GB DA DB S B
   * - prim_cc_abba
     - NMOS array, unit W 1 um, L 0.5 um, pattern ABBA over BAAB
     - 2 rows of 8 fingers, end dummies and 2 dummy rows
     - GA GB DA DB S B
   * - prim_guard_p
     - p+ ring around 4 x 4 um, with one NMOS inside
     - one shape
     - D G S B
   * - prim_guard_n
     - n+ ring around 4 x 4 um in an n-well, with one PMOS inside
     - one shape
     - D G S B

A guard ring alone has no device, which LVS refuses, so each ring cell holds
one device whose bulk is the ring. All eight cells pass drc, lvs and pex on
both kits in the sign-off run of the landing that added them.
