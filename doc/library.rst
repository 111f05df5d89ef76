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
PMOS limiter opposes the NMOS set stack, which is weakest at fs.

A limiter placed next to Z puts its whole inverted channel on Z, and the
keeper then fights each transition for longer. With the limiter at the rail
end, the channel stays at the rail and the kn or kp node barely moves. In an
ngspice run of the extracted g22x1 at tt, with a 5 fF load, the step 1
sizes and one DATA-NULL-DATA cycle in which a moved before b, moving the
limiters from Z to the rails cut the energy drawn from VPWR from 73 fJ to
56 fJ a cycle, against 39 fJ with no keeper at all. That run edited the netlist of ``signoff extract`` by hand and
is not kept in the project.

The keeper is checked at every corner by two benches generated from the
cell table. ``benches/flip.sp`` flips O from each hold state through the
weakest set or reset path against the keeper, with 5 fF on O and 0.1 ns
ramps. ``benches/hold.sp`` holds each hold state for 100 us from either
output level. The figures of the last ``signoff run`` of
``signoff/keeper.toml`` and ``signoff/obthr12.toml`` are given below, with
the limits of 5 ns and 0.9 of the supply. The hold rows are locked at tt and
ss only.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - g22x1 set (ns)
     - 0.191
     - 0.302
     - 0.142
     - 0.191
     - 0.200
     - 5
   * - g22x1 reset (ns)
     - 0.331
     - 0.466
     - 0.291
     - 0.415
     - 0.286
     - 5
   * - g33x1 set (ns)
     - 0.234
     - 0.390
     - 0.167
     - 0.227
     - 0.258
     - 5
   * - g33x1 reset (ns)
     - 0.459
     - 0.638
     - 0.442
     - 0.610
     - 0.385
     - 5
   * - g22x1 hold1, hold0
     - 0.991, 0.993
     - 0.987, 0.989
     - not run
     - not run
     - not run
     - 0.9
   * - g33x1 hold1, hold0
     - 0.990, 0.991
     - 0.987, 0.987
     - not run
     - not run
     - not run
     - 0.9

The hold bench does not see a keeper that is cut from Z. Z then drifts too
little in 100 us to move O past the output inverter, and O stays above 0.99
of its rail at tt and ss. The fault is kept in ``tests/faults/`` and listed
as a miss in ``signoff/pending``. A keeper whose input is cut from O and tied
to VGND is caught, because the PMOS keeper then pulls Z up in the hold-1
states.

4 Characterisation
==================

Each corner is characterised by one ngspice process with one thread, which
reads the kit's combined models once (``libs.tech/combined``, section by
process) and the netlists that ``signoff extract`` writes. The circuits come
from the cell table in ``tcl/cells.tcl``. Every input edge that moves O is
an arc, once for every side state in which that input arrives last, and the
table holds the slowest side state at each grid point. A hold state is
reached from the rail that O keeps, so each arc starts from a real held
output. Every arc circuit has its own supply, and one transient of all of
them is run per grid point, with the input ramp and the load changed by
``alter``. The corners and grid are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Corners in CI
     - tt (1.80 V, 25 C), ss (1.60 V, 100 C), written to ``lib/``
   * - Other corners
     - ff (1.95 V, -40 C), sf and fs (1.80 V, 25 C), by ``make corners``
       into ``build/lib/`` only
   * - Input transition
     - 0.01 to 1.5 ns, 20 % to 80 %, seven points spaced on a log scale,
       driven as a straight ramp
   * - Load
     - 0.5 fF to 100 fF (200 fF for x2 cells), seven points on a log scale
   * - Thresholds
     - delay 50 % to 50 %, transition 20 % to 80 %
   * - Time step
     - at most 10 ps
   * - Simulator options
     - those of the decks of ``signoff``'s arcs check, and gmin 1e-15 S,
       which ``signoff/obthr12.toml`` sets for every simulation

Energy is the charge drawn from VPWR from the input edge to the end of the
window, less the leakage of the state before the edge, times the supply.
For an output rise the load's C V squared is taken off, so the sum of
``rise_power`` and ``fall_power`` is the energy of one cycle beyond what the
load draws. Input pins carry the energy of an edge that leaves O still, and
a capacitance of charge over swing. Leakage is given for every static state,
with O named in the condition of a hold state. The run fails on any error
line or unread line in the ngspice log, on a missing measurement and on an
output that has not settled within 2 % of its rail by the end of its window.

5 Timing and power
==================

The table below gives the figures of the committed Liberty files at one grid
point, input transition 0.0531 ns and load 7.07 fF. Delays and transitions
are the largest over the inputs. Energy is ``rise_power`` plus
``fall_power`` of O from input a, and leakage is ``cell_leakage_power``, the
mean over the static states.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 14 14 14 12 14

   * - Cell
     - Corner
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise transition (ps)
     - Fall transition (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - g22x1
     - tt
     - 208
     - 345
     - 132
     - 100
     - 44.5
     - 4.34
   * - g33x1
     - tt
     - 254
     - 472
     - 140
     - 116
     - 47.5
     - 4.23
   * - g12x1
     - tt
     - 140
     - 303
     - 106
     - 91
     - 18.3
     - 2.80
   * - g13x1
     - tt
     - 147
     - 468
     - 106
     - 118
     - 21.3
     - 2.49
   * - g22x1
     - ss
     - 328
     - 486
     - 188
     - 155
     - 33.3
     - 5.51
   * - g33x1
     - ss
     - 422
     - 656
     - 202
     - 177
     - 35.2
     - 6.16
   * - g12x1
     - ss
     - 205
     - 522
     - 148
     - 152
     - 14.8
     - 4.55
   * - g13x1
     - ss
     - 217
     - 833
     - 149
     - 199
     - 17.2
     - 4.80

Input capacitance is 1.8 to 2.2 fF at every input of the four cells. The
Verilog models in ``verilog/`` take their ``specify`` delays from the tt
Liberty at the middle grid point, and the cells with hysteresis are
user-defined primitives that hold O while the inputs disagree, as the
Liberty statetable does.
