====================
obthr12 cell library
====================

1 Template
==========

Every obthr12 cell sits on a row of its own site, ``obthr12_site``, which is
12 met1 tracks high. The rows never abut sky130_fd_sc_hd rows. Cells are a
whole number of sites wide and may be flipped in x and in y. The table below
gives the figures that every cell shares, in um.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Row height, site width
     - 4.08, 0.46
   * - Abutment box
     - origin at the lower left, ``FIXED_BBOX`` in the layout, LEF ``SIZE``
   * - VGND, VPWR rails
     - met1, 0.48 wide, centred on y = 0 and y = 4.08, full cell width, with
       li1 below joined by mcon on every site
   * - n-well
     - from y = 1.90 to 4.27, and 0.19 past each cell side
   * - Implant and HVTP
     - nsdm from y = 0.19 to 1.90, psdm and hvtp from 1.90 to 3.89, full
       width, so that neighbours merge and rows 0.38 apart meet the spacing
       rules
   * - Signal pins
     - li1, each covering a full 0.17 square on an li1 track crossing
       (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), the tracks of the sky130hd
       technology LEF
   * - Pull-up, pull-down devices
     - ``sky130_fd_pr__pfet_01v8_hvt`` and ``sky130_fd_pr__nfet_01v8``,
       drawn as ``scpmoshvt`` and ``scnmos``, which give areaid.standardc
   * - Least width
     - NMOS 0.42 and PMOS 0.42, L 0.15 except the keeper limiters

The logic cells have no well taps. The ``tap`` cell ties the n-well to VPWR
and the p-well to VGND, and must be placed within 15 um of every device. The
cells without devices carry the ``MASKHINTS_STDCELL`` property, so that
areaid.standardc covers them too.

The specification starts NMOS widths at 0.36 um. The kit's models of
nfet_01v8 have no bin below 0.42 um, so nothing narrower can be simulated,
and the library starts at 0.42 um. The difference stands in
``signoff/pending`` as ``template:nmos_min_width``.

2 Cells
=======

Pins follow the naming of the ATN_OPT threshold library: inputs ``a``,
``b``, ``c``, output ``O``, supplies ``VPWR``, ``VGND``, ``VPB`` and
``VNB``. The cells drawn so far are listed below. Areas are the figure
``CELL.area_um2`` of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 12 40 10 14 10

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Devices
   * - g22x1
     - C-element, O rises when a and b are high and falls when both are low
     - 9
     - 16.891
     - 10
   * - g33x1
     - C-element of a, b and c
     - 11
     - 20.645
     - 12
   * - g12x1
     - OR2
     - 4
     - 7.507
     - 6
   * - g13x1
     - OR3
     - 5
     - 9.384
     - 8
   * - tap
     - well tap
     - 1
     - 1.877
     - 0
   * - fill1, fill2
     - filler
     - 1, 2
     - 1.877, 3.754
     - 0

3 C-element feedback
====================

The C-elements hold their state with static weak feedback. A series NMOS
stack of the inputs pulls the internal node Z low, a series PMOS stack pulls
it high, and an output inverter drives O from Z. An inverter from O back to
Z holds the state while the inputs disagree. Its two devices have the
minimum length and connect to Z. Each is in series with a long-channel
limiter at its rail end, whose gate is on the opposite rail, so the keeper
stays weaker than the stacks while O sees only two minimum gates and no
long channel hangs on Z. The sizes are given below, in um.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 14 14 14 16

   * - Cell
     - Set stack (nfet)
     - Reset stack (pfet hvt)
     - Output N, P
     - Keeper N, P
     - NMOS limiter
     - PMOS limiter
   * - g22x1
     - 2 x 0.42/0.15
     - 2 x 0.84/0.15
     - 0.42, 0.84
     - 0.42, 0.42
     - 0.42/1.78
     - 0.42/1.0
   * - g33x1
     - 3 x 0.42/0.15
     - 3 x 1.0/0.15
     - 0.42, 0.84
     - 0.42, 0.42
     - 0.42/2.0
     - 0.42/1.0

Output and keeper devices have L 0.15. The g22x1 NMOS limiter is the longest
that fits its nine sites. The OR gates g12x1 and g13x1 use the same output
inverter, with a 0.84 um PMOS, after a NOR of 0.42/0.15 devices.

The NMOS limiter opposes the PMOS reset stack, which is weakest at the sf
corner, where the kit's nfet_01v8 is fast and its pfet_01v8_hvt slow. The
PMOS limiter opposes the NMOS set stack, which is weakest at fs. The sizes
are set again at tt, ss, ff, sf and fs by the flip bench.
