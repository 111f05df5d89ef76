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
``b``, ``c``, ``d``, output ``O`` (``HI`` and ``LO`` for the tie), supplies
``VPWR``, ``VGND``, ``VPB`` and ``VNB``. The cells drawn so far are listed below. Areas are the figure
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
   * - g22x2
     - C-element of a and b with an output stage of twice the drive
     - 10
     - 18.768
     - 12
   * - g23x1
     - 2-of-3 gate with hysteresis, O rises when two of a, b and c are high
       and falls when all three are low
     - 13
     - 24.398
     - 14
   * - g24w2x1
     - 2-of-4 gate with hysteresis and a weighted 2, O rises when a is high
       or two of b, c and d are high and falls when all four are low
     - 16
     - 30.029
     - 16
   * - invx1
     - inverter
     - 3
     - 5.630
     - 2
   * - bufx2
     - buffer of twice the drive, an inverter into an output inverter of two
       fingers
     - 4
     - 7.507
     - 6
   * - tiehl
     - tie, HI at VPWR and LO at VGND, each driven by a transistor whose
       gate a diode-connected device of the other type holds
     - 3
     - 5.630
     - 4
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

3 Using obthr12
===============

A netlist of obthr12 cells is placed, routed, timed and simulated with the
open tools below. The files that each tool reads are listed first, then the
commands that the project's own flow and tests run, which a user's flow can
follow.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Tool
     - Files
   * - OpenROAD
     - ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``,
       ``lef/obthr12_site.lef``, ``lef/CELL.lef`` for every cell and
       ``lib/obthr12__tt_025C_1v80.lib``
   * - OpenSTA
     - ``lib/obthr12__tt_025C_1v80.lib`` or ``lib/obthr12__ss_100C_1v60.lib``,
       the routed netlist without taps and fillers, its SPEF and a VCD for
       power
   * - Yosys
     - ``verilog/obthr12__blackbox.v`` (ports only) or
       ``verilog/obthr12__blackbox_pp.v`` (with VPWR, VGND, VPB and VNB),
       and ``read_liberty -lib`` of a Liberty file
   * - Icarus Verilog
     - ``verilog/CELL.v``, one model a cell, with ``-gspecify`` for the
       Liberty delays and ``-DUSE_POWER_PINS`` for the supply pins
   * - ngspice
     - ``cdl/CELL.cdl`` or the netlist of ``signoff extract``, with the
       kit's ``libs.tech/combined/sky130.lib.spice``
   * - ATN_OPT, ABC (``yosys-abc``)
     - ``genlib/obthr12.genlib``, read with ``read_genlib``

3.1 Place and route
-------------------

``make block TOP=name NETLIST="file ..."`` runs the project's flow on a
Verilog netlist of library cells (section 7.3). A user's own OpenROAD
script needs the lines below, which ``tcl/block/pnr.tcl`` holds. The site
is the library's own, so the rows never hold sky130_fd_sc_hd cells, and the
tracks are those of the sky130hd technology LEF, on which the cells' pins
lie.

::

    initialize_floorplan -site obthr12_site -die_area ... -core_area ...
    make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
    tapcell -distance 6.44 -tapcell_master tap
    filler_placement {fill2 fill1}

``repair_design``, ``repair_timing`` and timing-driven placement insert
bufx2 where a net breaks a limit. A buffer on one branch of a fork delays
that branch alone, which the completion detection of a dual-rail block does
not allow for, so the project's flow runs none of them. A flow that does
should first keep the buffer out with ``set_dont_use bufx2``, after which
the resizer stops with "[ERROR RSZ-0022] no buffers found".

3.2 Timing
----------

A dual-rail block has no clock. ``make sta`` runs ``tcl/block/timing.tcl``
on each routed block at tt and ss, which times it in OpenSTA with the
constraints below and reports the latest arrival at every output in
``build/sta/BLOCK/CORNER/``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Value
   * - ``set_max_delay``
     - 50 ns from every data input to every output, a bound that no block
       of the project reaches, so that every output is constrained; the
       arrivals are the figures, and the slack is not judged
   * - ``set_input_transition``
     - 0.1 ns on every data input
   * - ``set_load``
     - input a of g22x1 on every output
   * - ``set_disable_timing``
     - the acknowledge input of a C-element wherever a block closes a loop
       (``-disable u_c/b``); the comparator and the flow's cases close none

The run fails when an output is reached from no data input, and when
OpenSTA cuts a loop that no ``-disable`` cuts, because OpenSTA picks the
place itself and says so only in ``report_disabled_edges``.

3.3 Power
---------

OpenSTA passes no switching activity through a statetable cell, so block
power is taken from a VCD of the block's own testbench and never from
default activities. ``read_vcd`` stops with "No clocks have been defined"
unless a clock exists, so a virtual clock comes first; its period does not
change the power.

::

    create_clock -name virtual -period 10
    read_vcd -scope icarus_bench/dut build/sta/cmp4_dr/exhaustive.vcd
    report_activity_annotation -report_unannotated
    report_power

The VCD is matched to pins by hierarchical name, and a pin that it does not
reach keeps zero activity without a warning. The run therefore fails when
``report_activity_annotation`` lists any pin other than a statetable's
internal node (``IQ``) and the supplies. The routed netlist and the SPEF
keep the hierarchical instance names (``u_x0/u_z_z_0``) that an Icarus VCD
of the source netlist holds. The comparator's VCD is written by
``tclsh tcl/block/icarus.tcl exhaustive -vcd FILE``, all 256 word pairs as
NULL, DATA, NULL.

3.4 Synthesis and simulation
----------------------------

Yosys reads no user-defined primitive, so it links a netlist against the
black boxes (``read_verilog verilog/obthr12__blackbox.v``, then
``hierarchy -check -top TOP``). Their ports follow the CDL order, so a
netlist should connect cells by name. ``write_spice`` of a netlist read
with ``obthr12__blackbox_pp.v`` lists each instance's nets in the CDL order.

In Icarus the models of ``verilog/`` hold state as the cells do. At power-up
O is x and stays x until the inputs of the cell agree, because no cell has
a reset: a C-element leaves x at its first set or reset, an OR gate at its
first input high or all inputs low. A testbench starts every input at
NULL to bring the whole block to a known state.

3.5 Mapping with the GENLIB
---------------------------

``genlib/obthr12.genlib`` describes the nine logic cells in the SIS GENLIB
format that ATN_OPT reads for its ``thr.lib`` (the ATN_OPT toolset document,
"Cell Library (2): How to Extend and Update"). ``tcl/views/genlib.tcl``
writes it from ``tcl/cells.tcl``, the LEF and the tt Liberty. A cell with
hysteresis is written by its set function, as that document's digression
on sequential threshold cells models g22 by AND2: g22x1 is ``O=a*b;``,
g23x1 ``O=a*b+a*c+b*c;`` and g24w2x1 ``O=a+b*c+b*d+c*d;``. The tie, the tap
and the fillers have no gate.

Area is the LEF area in um2. Each input has a PIN line::

   PIN name phase input_load max_load rise_block rise_fanout fall_block fall_fanout

with the Liberty pin capacitance as input load and the largest load of the
Liberty axis as maximum load, both in fF. Rise and fall are the output's
edges. Block delay is the Liberty delay at the reference input transition
of 0.1224740 ns (the middle point of the axis, as for the Verilog specify
delays), extrapolated linearly to zero load through the two smallest loads
of the cell's axis (0.5 and 1.2091 fF at drive 1, 0.5 and 1.3572 fF at
drive 2), and fanout delay is the slope between them in ns/fF. The header
of the file states the same.

``make check-genlib`` (``tcl/views/check_genlib.tcl``, run by ``make
check``) judges the built file from the Liberty tables and LEF files alone:
each function over its whole truth table against the Liberty function or
the statetable's set function, each phase against the function's
unateness, each area against the LEF SIZE, and each load and delay against
the figure recomputed from the tables, which must round to the printed
digits. The faults ``genlib_g22_or2`` (g22x1 written as ``O=a+b;``) and
``genlib_rise_fall_swap`` (cell_rise and cell_fall read the other way
round) of ``signoff/obthr12.toml`` patch the writer in a copy and must fail
that check. ``yosys-abc`` reads the file and maps a small dual-rail netlist
with it (``tests/test_genlib.py``)::

   yosys-abc -c "read_genlib genlib/obthr12.genlib; read_blif NETLIST.blif; strash; map; write_blif MAPPED.blif"

One figure was compared with a direct ngspice run of the extracted g22x1 at
tt (``test_genlib_delay_against_direct_ngspice``): from input a at the
reference transition and the smallest load, 0.5 fF, the GENLIB gives 0.17451
ns rise and 0.23018 ns fall, and ngspice 0.17439 ns and 0.23008 ns.

4 C-element feedback
====================

The C-elements hold their state with static weak feedback. A series NMOS
stack of the inputs pulls the internal node Z low, a series PMOS stack pulls
it high, and an output inverter drives O from Z. An inverter from O back to
Z holds the state while the inputs disagree. Its two devices have the
minimum length and connect to Z. Each is in series with a long-channel
limiter at its rail end, whose gate is on the opposite rail, so the keeper
stays weaker than the stacks at the five corners of section 5, and against
the reset stack also at 1.6 V and -40 C (below), while O sees only two
minimum gates and no long channel hangs on Z. The sizes are given below, in
um.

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
     - 2 x 1.2/0.15
     - 0.42, 0.84
     - 0.42, 0.42
     - 0.42/1.78
     - 0.42/1.0
   * - g33x1
     - 3 x 0.42/0.15
     - 3 x 1.62/0.15
     - 0.42, 0.84
     - 0.42, 0.42
     - 0.42/2.0
     - 0.42/1.0
   * - g22x2
     - 2 x 0.42/0.15
     - 2 x 1.2/0.15
     - 2 x 0.42, 2 x 0.84
     - 0.42, 0.42
     - 0.42/1.78
     - 0.42/1.0
   * - g23x1
     - a(b + c) + bc, 5 x 0.42/0.15
     - 3 x 1.52/0.15
     - 0.42, 0.84
     - 0.42, 0.42
     - 0.42/1.84
     - 0.42/1.0
   * - g24w2x1
     - a + b(c + d) + cd, 6 x 0.42/0.15
     - 4 x 1.5/0.15
     - 0.42, 0.84
     - 0.42, 0.42
     - 0.42/2.83
     - 0.42/1.0

Output and keeper devices have L 0.15. g22x2 is g22x1 with its output
inverter drawn as two fingers. The OR gates g12x1 and g13x1 use the same
output inverter, with a 0.84 um PMOS, after a NOR of 0.42/0.15 devices.

The NMOS limiter opposes the PMOS reset stack, and the PMOS limiter the NMOS
set stack. Of the five corners the reset is weakest at sf, where the kit's
nfet_01v8 is fast and its pfet_01v8_hvt slow, and the set at fs. The reset
is weaker still where a low supply meets the cold end. At -40 C the hvt
threshold rises, and at 1.6 V little overdrive is left to a series stack,
so its current falls far more than that of the keeper's regular-threshold
NMOS. The reset stacks and NMOS limiters are therefore sized for every
reset to flip at 1.6 V and -40 C at tt, ss and ff, and over 30 mismatch
samples at ss.

The cell height bounds a stack's width. Its diffusion must lie 0.18 um
inside the n-well, which starts 1.9 um above the bottom edge, and 0.18 um
inside the hvtp implant, which stops 0.19 um below the top edge to keep the
implant spacing to the mirrored row above. This leaves at most 1.63 um, less
where the gate contacts of the stack, which sit below it 0.235 um from its
diffusion, need more than one row. g22x1 and g22x2 have a 1.2 um stack
against the 1.78 um NMOS limiter that fits nine sites, and g33x1 a 1.62 um
stack against a 2.0 um limiter. The contacts of the three stack gates of
g23x1 take two rows, which leaves 1.52 um for its stack, and 13 sites hold a
1.84 um limiter. In g24w2x1 the contacts of the four stack gates take three
rows, so its stack is 1.5 um wide and its limiter 2.83 um long, in 16 sites.
With every device nominal, every cell still resets at ss, -40 C and 1.45 V,
the slowest being g23x1 in 3.9 ns (``signoff sim signoff/keeper.toml flip
--corner ss --at temp=-40 --at vdd=1.45``).

A limiter placed next to Z puts its whole inverted channel on Z, and the
keeper then fights each transition for longer. With the limiter at the rail
end, the channel stays at the rail and the kn or kp node barely moves. In an
ngspice run of the extracted g22x1 at tt, with a 5 fF load, the step 1
sizes and one DATA-NULL-DATA cycle in which a moved before b, moving the
limiters from Z to the rails cut the energy drawn from VPWR from 73 fJ to
56 fJ a cycle, against 39 fJ with no keeper at all. That run edited the netlist of ``signoff extract`` by hand and
is not kept in the project.

The keeper is checked by two benches generated from the cell table.
``benches/flip.sp`` flips O from each hold state through the weakest set or
reset path against the keeper, with 5 fF on O and 0.1 ns ramps, at tt, ss,
ff, sf and fs, and its reset cases again at tt, ss and ff at 1.6 V and
-40 C (the ``*_reset_cold`` rows of ``signoff/keeper.toml``).
``benches/hold.sp`` moves each instance from all inputs high
or all inputs low into one hold state and runs two transients at tt and ss.
The first records the worst O over 100 us. The second runs to 1000 s, with
steps that start at picoseconds and grow, and its end value is the DC hold
level, which a stored node with no keeper also reaches. Each hold figure is
the worst share of the held level over the hold states and both runs.

The DC level is taken from a settling transient and not from ``.dc`` or
``.op``. ``signoff`` runs the kit's models in ngspice's HSPICE compatibility
mode, in which every ``.dc`` point is solved from fresh junction voltages.
When that solve fails, ngspice falls back to gmin stepping, which releases
the held state. A ``.dc`` sweep from the set or reset state did so at every
point in 7 of 30 mismatch samples at ss and landed hold0 at O = vdd. A
transient step starts from the previous step and is retried shorter when it
fails to converge, so the state is kept.

Every configuration runs ngspice with ``method=gear`` and ``gmin=1e-15``, as
the characteriser does. With the default trapezoidal method, the 1 us steps
of the 100 us hold rang until the floating stack nodes flipped g33x1 in 3 of
30 samples at ss. The hold and flip rows also run over 30 mismatch samples
(the ``*_mismatch`` rows), in which every sample must hold and flip, and
the reset cases at ss, 1.6 V and -40 C run over 30 samples too. The
figures below come from ``signoff run`` of ``signoff/keeper.toml`` and
``signoff/obthr12.toml`` on this commit (nominal, and the worst of 30
samples), with the limits of 5 ns and 0.9 of the supply. The hold rows are
locked at tt and ss only. The slowest flip at each of the five corners is
a g24w2x1 reset, whose four-high PMOS stack pulls Z up against the keeper.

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
     - 0.196
     - 0.312
     - 0.147
     - 0.196
     - 0.206
     - 5
   * - g22x1 reset (ns)
     - 0.243
     - 0.350
     - 0.203
     - 0.274
     - 0.225
     - 5
   * - g33x1 set (ns)
     - 0.247
     - 0.415
     - 0.175
     - 0.238
     - 0.270
     - 5
   * - g33x1 reset (ns)
     - 0.297
     - 0.429
     - 0.248
     - 0.332
     - 0.276
     - 5
   * - g22x2 set (ns)
     - 0.181
     - 0.298
     - 0.129
     - 0.171
     - 0.199
     - 5
   * - g22x2 reset (ns)
     - 0.247
     - 0.353
     - 0.208
     - 0.282
     - 0.223
     - 5
   * - g23x1 set (ns)
     - 0.240
     - 0.396
     - 0.173
     - 0.231
     - 0.263
     - 5
   * - g23x1 reset (ns)
     - 0.332
     - 0.480
     - 0.280
     - 0.380
     - 0.303
     - 5
   * - g24w2x1 set (ns)
     - 0.252
     - 0.420
     - 0.179
     - 0.240
     - 0.278
     - 5
   * - g24w2x1 reset (ns)
     - 0.476
     - 0.697
     - 0.392
     - 0.548
     - 0.428
     - 5
   * - slowest flip, 30 samples (ns)
     - 0.508
     - 0.751
     - 0.420
     - 0.590
     - 0.458
     - 5
   * - g22x1 hold1, hold0
     - 0.991, 0.994
     - 0.987, 0.990
     - not run
     - not run
     - not run
     - 0.9
   * - g33x1 hold1, hold0
     - 0.991, 0.992
     - 0.988, 0.987
     - not run
     - not run
     - not run
     - 0.9
   * - g22x2 hold1, hold0
     - 0.995, 0.996
     - 0.993, 0.994
     - not run
     - not run
     - not run
     - 0.9
   * - g23x1 hold1, hold0
     - 0.993, 0.996
     - 0.990, 0.994
     - not run
     - not run
     - not run
     - 0.9
   * - g24w2x1 hold1, hold0
     - 0.990, 0.994
     - 0.988, 0.991
     - not run
     - not run
     - not run
     - 0.9
   * - worst hold, 30 samples
     - 0.990
     - 0.986
     - not run
     - not run
     - not run
     - 0.9

The reset cases at 1.6 V and -40 C, from the same run of
``signoff/keeper.toml``, are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - g22x1 reset (ns)
     - 0.410
     - 0.553
     - 0.325
     - 5
   * - g33x1 reset (ns)
     - 0.510
     - 0.687
     - 0.431
     - 5
   * - g22x2 reset (ns)
     - 0.442
     - 0.605
     - 0.348
     - 5
   * - g23x1 reset (ns)
     - 0.639
     - 0.902
     - 0.522
     - 5
   * - g24w2x1 reset (ns)
     - 0.894
     - 1.241
     - 0.728
     - 5
   * - slowest reset, 30 samples (ns)
     - not run
     - 1.507
     - not run
     - 5

The worst figure of the 100 us transient is the coupling dip at the input
move, and the DC level of a good cell is the full rail (1.000 of the held
level at tt and ss). A g22x1 whose keeper is cut from Z
(``tests/faults/g22x1_keeper_removed.patch``) holds 0.991 to 0.999 of its
level through the 100 us transient, but at DC its Z settles at a level set
by the inputs alone. O then keeps only 0.001 of the held low level at tt and
0.000 of the held high level at ss, so the fault fails ``g22x1_hold0`` at tt
and ``g22x1_hold1`` at ss. A keeper whose input is cut from O and tied to
VGND fails ``g22x1_hold1``, because the PMOS keeper then pulls Z up in the
hold-1 states.

5 Characterisation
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

The cells are meant to work from 1.6 to 1.95 V and from -40 to 100 C at tt,
ss and ff. The skewed corners sf and fs are characterised and checked at
1.8 V and 25 C only. At sf and -40 C no row holds the reset of the cells
with hysteresis. A run of the flip bench made for the reset repair
(``signoff sim signoff/keeper.toml flip --corner sf --at temp=-40 --at
vdd=1.8``, and again at 1.6 V) found every reset flipping there with every
device nominal, but it was not run over mismatch and is not part of CI.

Energy is the charge drawn from VPWR from the input edge to the end of the
window, less the leakage of the state before the edge, times the supply.
For an output rise the load's C V squared is taken off, so the sum of
``rise_power`` and ``fall_power`` is the energy of one cycle beyond what the
load draws. Input pins carry the energy of an edge that leaves O still, and
a capacitance of charge over swing. Leakage is given for every static state,
with O named in the condition of a hold state. The run fails on any error
line or unread line in the ngspice log, on a missing measurement and on an
output that has not settled within 2 % of its rail by the end of its window.

Leakage is read at the end of a transient of 1000 s in steps of at most
1 s. Each static state is reached as an arc starts, from the rail that O
keeps, so a held state is never solved from a guess. An operating point
with ``.nodeset`` was used before, and at ff (1.95 V, -40 C) ngspice reached
it only by gmin stepping, which released the held O of g22x1 at inputs 01.
This transient runs with ngspice's own tolerances for charge, truncation
error and current, because with the arcs' tighter ones its step at the
input move fell below the minimum at ff. Every output of every static state
must end within a tenth of the supply of the level that its circuit set,
else the run fails. Notes of gmin stepping are read only in the log of the
static states, where that check follows.

The tie has no arc. Its Liberty cell gives HI and LO as the constant
functions 1 and 0, with the leakage of its one static state, which is
simulated with each output on its own node. ngspice writes its measures
line-buffered into the log, because a block-buffered measure line was once
cut in two by the model warnings that it writes unbuffered.

The nine logic cells and the tie take 162 circuits a corner. On 8 cores,
with tt and ss side by side, the CI run of commit 068ff1e took 1063 s at tt
and 1163 s at ss. With the seven threshold cells alone a 2-core CI run took
851 s and 934 s.

6 Timing and power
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
     - 214
     - 257
     - 132
     - 87
     - 43.2
     - 4.32
   * - g33x1
     - tt
     - 268
     - 309
     - 141
     - 95
     - 45.2
     - 4.14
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
     - 340
     - 371
     - 188
     - 139
     - 33.0
     - 5.83
   * - g33x1
     - ss
     - 451
     - 446
     - 204
     - 151
     - 34.7
     - 6.78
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

Input capacitance is 1.8 to 2.9 fF at every input of the four cells. The
Verilog models in ``verilog/`` take their ``specify`` delays from the tt
Liberty at the middle grid point, and the cells with hysteresis are
user-defined primitives that hold O while the inputs disagree, as the
Liberty statetable does.

6.1 Energy beside the kit
-------------------------

Each logic cell is set beside the cell or pair of cells of
sky130_fd_sc_hd that a user would place instead (architecture section
2.3), extracted by ``signoff extract`` the same way (Magic, C only) and
simulated in the same ngspice run. ``benches/dnd.sp``, which
``tcl/bench/decks.tcl`` writes from the cell table, drives every circuit
through NULL, DATA, NULL and DATA with 0.1 ns ramps and loads of 5 fF and
20 fF. DATA raises the cell's first smallest set of inputs that sets it (a
and b of g22x1, a of g12x1 and of g24w2x1), and the other inputs stay low.
Each circuit has its own supply source, and its energy is the charge drawn
from it over one cycle, from 0.2 ns before the first DATA edge to 0.2 ns
before the second, times the supply, less the leakage of each state over
its phase of 4 ns. The delays run from the 50 % point of the input to that
of the output. ``signoff run signoff/obthr12.toml`` runs the bench at tt and
ss, and a goal for each cell with a peer bounds its energy at 1.0 times the
peer's, at both loads and both corners. g22x1 and g22x2 miss it and stand in
``signoff/pending``.

The table below gives the tt figures of the bench and the areas of the two
LEF files. The figures come from the signoff run recorded in
``doc/cells/dnd.csv`` (``make record`` after a run), which the datasheets
read too.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 16 16 26

   * - Cell
     - Peer
     - Area (um2), ratio
     - Energy 5 fF (fJ), ratio
     - Energy 20 fF (fJ), ratio
     - Rise / fall delay 20 fF (ps), peer's
   * - g12x1
     - or2_1
     - 7.51 against 6.26, 1.20
     - 34.18 against 37.18, 0.919
     - 83.32 against 86.52, 0.963
     - 250.8 / 364.6 against 229.1 / 335.6
   * - g13x1
     - or3_1
     - 9.38 against 6.26, 1.50
     - 37.35 against 40.15, 0.930
     - 86.5 against 89.49, 0.967
     - 259.8 / 539.5 against 237.3 / 517
   * - g22x1
     - maj3_1, X fed back to C
     - 16.89 against 10.01, 1.69
     - 57.89 against 56.15, 1.031
     - 111 against 105.9, 1.048
     - 339.8 / 342.9 against 326.6 / 472.4
   * - g22x2
     - maj3_1, X fed back to C
     - 18.77 against 10.01, 1.88
     - 65.23 against 56.15, 1.162
     - 117.7 against 105.9, 1.112
     - 260.9 / 312.4 against 326.6 / 472.4
   * - g33x1
     - two maj3_1 with feedback
     - 20.64 against 20.02, 1.03
     - 61.38 against 103.9, 0.591
     - 114.8 against 153.6, 0.748
     - 409.3 / 389.8 against 519 / 844
   * - g23x1
     - no kit cell
     - 24.40
     - 63.86
     - 118
     - 367 / 432.4
   * - g24w2x1
     - no kit cell
     - 30.03
     - 75.42
     - 128.3
     - 333.8 / 589.5
   * - invx1
     - inv_1
     - 5.63 against 3.75, 1.50
     - 21.17 against 22.01, 0.962
     - 70.25 against 71.28, 0.986
     - 242.2 / 118.1 against 192.4 / 95.34
   * - bufx2
     - buf_2
     - 7.51 against 5.00, 1.50
     - 40.87 against 45.12, 0.906
     - 90.67 against 95.27, 0.952
     - 169.9 / 212.6 against 163.7 / 176.3

At ss the ratios of energy are 0.58 to 0.98 for the cells that meet the
goal, 0.9995 and 1.019 for g22x1 and 1.129 and 1.087 for g22x2 (5 fF and
20 fF). The delays at 20 fF lie within 1.3 times the peer's at tt, the
slowest against its peer being invx1 (1.26 for rise). In area, g22x1 and g22x2
are 1.69 and 1.87 times maj3_1, over the 1.5 that architecture section 2.3
sets, because 1.78 um is the longest NMOS limiter that fits nine sites. The energy is checked
a second way for invx1, whose cycle energy lies within 35 % of C V squared
of its load and the extracted wiring of O (``tests/test_dnd.py``).

7 Blocks
========

Dual-rail blocks are built from ATN_OPT netlists and routed on the
library's own rows by OpenROAD, so that every cell is shown to abut, take
taps and fillers, and route in a real block before more cells are drawn.

7.1 XOR block
-------------

``tests/fixtures/xor_delay_run.blif`` is the relaxed dual-rail XOR that
ATN_OPT prints in its delay run (Example Run #1c of "A CAD Toolset for the
Synthesis and Optimization of Asynchronous Threshold Networks").
``tcl/block/blif2v.tcl`` turns it into ``block/xor_dr.v`` and
``block/xor_dr.cdl``. Each ATN_OPT model maps to the library cell of the
same function whose drive is nearest, the stronger on a tie, among the
cells of ``signoff/obthr12.toml``. Instances are named ``u_TAG_NET`` after
ATN_OPT's block tag and the output net, and the CDL ties the wells to the
rails as the block's taps do. The mapping is given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - ATN_OPT model
     - Cell
     - Instances
   * - g12x1
     - g12x1
     - 1 (eager false rail of block ``and1``)
   * - g22x3
     - g22x2, the strongest g22 drawn
     - 9
   * - g13x0
     - g13x1
     - 2

The XOR block is also placed and routed on its own (``build/block/xor_dr/``,
five rows and a core of 17.94 by 20.40 um, 56.9 % filled by cells and taps)
and signed off by ``signoff/xor_dr.toml``: drc, lvs and pex of the routed
layout against ``block/xor_dr.cdl``, and the DATA-NULL-DATA bench
``benches/xor_dnd.sp`` at tt, ss and ff. The bench reads its vectors and
the expected code of each phase from ``build/xor_dnd/phases.sp``, which
``tcl/bench/phases.tcl`` writes after running ``tests/cases/xor_dnd.vec`` on
``block/xor_dr.v`` and the cells' Verilog models in Icarus. The vectors
take the block from NULL through 16 cycles, each code of (i1, i2) with
both orders of arrival and both orders of departure of the two inputs, one
input moving a phase. Phases last 8 ns with 0.1 ns ramps, and each output
drives one g22x1 input. The block is relaxed only inside: neither output
rises before both inputs have arrived, and the code is held until both
have left.

The bench prints ``wrong_codes``, the phases whose sampled code differs
from Icarus's, and ``worst_level``, the largest distance of a sample from
its nearer rail as a share of the supply. The locked rows bound them at 0
and 0.1. Each phase's samples (``z_0_pK``, ``z_1_pK``) and each output
event's latency from the middle of the last input's ramp to half the
supply (``latency_z_0_pK``) are printed in the run's log
(``build/signoff/xor_dr/spec/dnd/CORNER/run.log``), because
``spec/values.csv`` holds only the figures of rows. The table below gives
the figures of ``signoff run signoff/xor_dr.toml`` on this commit, with the
latencies taken as the worst over the four cycles of each code.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt (1.8 V, 25 C)
     - ss (1.6 V, 100 C)
     - ff (1.95 V, -40 C)
   * - wrong_codes
     - 0
     - 0
     - 0
   * - worst_level
     - 7.6e-9
     - 3.8e-8
     - 6.4e-9
   * - code 00, z_0 DATA / NULL (ps)
     - 524 / 914
     - 866 / 1456
     - 371 / 667
   * - code 01, z_1 DATA / NULL (ps)
     - 545 / 1028
     - 877 / 1760
     - 380 / 731
   * - code 10, z_1 DATA / NULL (ps)
     - 671 / 1364
     - 1139 / 2412
     - 482 / 1031
   * - code 11, z_0 DATA / NULL (ps)
     - 547 / 982
     - 896 / 1534
     - 378 / 711

Code 10 is the slowest, because z_1 then rises and falls through four
levels (``and2_c0``, ``and2_0``, ``z_c2``, ``z_1``). NULL takes 1.7 to 2.1
times as long as DATA, because a C-element resets through its two-high PMOS
stack and the OR cells fall through their NOR's series PMOS.

7.2 Comparator
--------------

``block/cmp4_dr.v`` compares two 4-bit dual-rail words a and b with four
XOR blocks, x_i = a_i XOR b_i, so rail x_i_0 is high when the bits are
equal. It uses every cell of the library. Its signals are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Signal
     - Function
     - Cells
   * - x0 to x3
     - a_i XOR b_i, dual rail
     - XOR block, four times
   * - y_1, y_0
     - C3(x0_0, x1_0, x2_0), and x0_1 + x1_1 + x2_1 (eager)
     - g33x1, g13x1
   * - eq_1, eq_0
     - C(y_1, x3_0), and y_0 + x3_1 (eager), each port through a buffer
     - g22x1, g12x1, two bufx2
   * - v1, v3, vy
     - OR of the two rails of x1, x3 and y
     - g12x1
   * - veq
     - OR of the buffered eq ports
     - g12x1
   * - t01
     - C(x0_0 + x0_1, v1), as a 2-of-3 gate, because the two rails of x0
       are never high together
     - g23x1
   * - t23
     - C(x2_0 + x2_1, v3), as g24w2x1 with input a tied low
     - g24w2x1, tiehl
   * - tv
     - C(vy, veq)
     - g22x1
   * - done
     - C3(t01, t23, tv), through a buffer
     - g33x1, bufx2
   * - ko
     - NOT done, the request for the next token
     - invx1

y has a validity vy of its own, which done acknowledges. Without it a y_1
that is slow to reset stays high into the next DATA, and a word pair that
differs in bit 3 alone then gives eq_1 and eq_0 together. veq reads the
buffered eq ports, so done rises only once the ports are valid and falls only
once they have left. With veq on the rails before the buffers
(``tests/cases/cmp4_dr_unbuffered_veq.v``) the buffers are an
unacknowledged fork, and the random Icarus run fails it. The tag ``done``
marks the completion detector. The first comparator, built from the central
cells alone with done = C(C3(v0, v1, v2), C3(v3, vy, veq)), is kept as
``tests/cases/cmp4_dr_first.v`` and still passes both Icarus runs.

7.3 Placement and routing
-------------------------

``tcl/block/route.tcl`` places, routes and streams any netlist of library
cells. It runs ``tcl/block/pnr.tcl`` in OpenROAD and then
``tcl/magic/stream.tcl`` in Magic, which writes the GDS from the DEF and the
cells' own layouts. It checks both logs, fails on an error, an unknown
warning or a routing violation left after the last iteration, and moves the
database, DEF, netlist, SPEF, GDS and a short report into
``build/block/TOP/`` only when both runs are clean, with a second netlist
without taps and fillers for OpenSTA (``6_final_timing.v``). ``make block
TOP=name NETLIST="file ..."`` runs it on a user's netlist. The tt Liberty is
read before the netlist, so the cells have timing in OpenROAD. No block has
a clock and nothing is timing driven, so it moves no cell: the comparator's
DEF was the same with and without it. The settings are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - Technology
     - the kit's ``sky130_fd_sc_hd__nom.tlef``, ``lef/obthr12_site.lef`` and
       the built cell LEFs, with the tracks of the sky130hd technology LEF
   * - Floorplan
     - a square core in whole rows, sized for cells and taps to fill 60 %
       of it, 4.08 um from the die edge; every row at least the widest cell
       and two taps wide, and longer than one tap distance, because
       ``tapcell`` puts the first tap of a row that far in; pins on met2 and
       met3 placed after global placement
   * - Taps
     - ``tapcell`` with a pitch of three g22x1 widths and one tap, 12.88 um,
       in a checkerboard (every tap position in the first and last rows),
       so every cell edge lies within 12.88 um of a tap in its own row,
       inside the kit's 15 um; the flow stops when a row holds no tap
   * - Placement density
     - the share of the core that cells and taps fill after ``tapcell``,
       plus 0.1 for the placer's pin padding; a density above 1 is refused
   * - Power
     - met1 rails of 0.48 um along the rows, met4 straps of 1.6 um at half
       the core width, at most 27.14 um and at least 3.8 um, which keeps
       the straps 0.3 um apart
   * - Fill
     - ``fill2`` first, ``fill1`` in odd gaps
   * - Routing
     - met1 to met4, detailed router seed 1, two threads
   * - Parasitics
     - OpenRCX with the kit's ``rules.openrcx.sky130A.nom.calibre``

OpenROAD names the instances of a hierarchical netlist with '/' between
levels (``u_x0/u_z_z_0``). Magic keeps '/' as its own divider, warns once
for every such instance and falls silent after the hundredth warning, which
would hide any later one. ``pnr.tcl`` therefore writes a second DEF for
Magic with '_' in place of '/', and stops if a name collides. The routed
netlist and the SPEF keep the hierarchical names that a VCD of the netlist
holds.

The routed comparator is described below, from
``build/block/cmp4_dr/report.txt`` of ``make routed`` on this commit. The
flow is deterministic.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Cells
     - 65 (36 g22x2, 2 g22x1, 2 g33x1, 9 g12x1, 9 g13x1, 1 g23x1, 1 g24w2x1,
       3 bufx2, 1 invx1, 1 tiehl)
   * - Taps and fillers
     - 36 tap, 179 fill2, 38 fill1
   * - Core
     - 44.16 x 40.80 um, 1801.7 um2, 10 rows
   * - Utilisation and placement density
     - 58.8 % (cells and taps), 0.6875
   * - Wire length
     - 895 um
   * - Run time on 8 cores
     - 7.8 s OpenROAD, 0.9 s Magic

``signoff run`` judges the routed GDS in its routed check: every cell as
drawn is used, Magic and KLayout find no DRC violation, and LVS matches
every device. ``make pictures`` draws the block with KLayout into
``build/pictures/cmp4_dr.png``.

The flow's own cases in ``tests/cases/`` are routed by ``make cases`` and
judged by ``signoff/blocks.toml`` (kind analog): DRC, LVS against the CDL
that ``tcl/block/blif2v.tcl`` writes from each BLIF netlist, and a NULL
bench (``tests/cases/blocks_null.sp``) in which every output of the
extracted block must lie within 0.1 of the supply from VGND with every
input low. They are listed below with the figures of their reports.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 12 12 14

   * - Block
     - Netlist
     - Logic cells, taps
     - Cells and taps fill
     - Density
     - OpenROAD
   * - block_one
     - one g22x1
     - 1, 2
     - 36.7 %
     - 0.4667
     - 1.8 s
   * - block_three
     - dual-rail AND3 with validity
     - 3, 2
     - 55.0 %
     - 0.6500
     - 3.8 s
   * - block_small
     - dual-rail full adder with done
     - 19, 12
     - 58.0 %
     - 0.6795
     - 5.0 s
   * - block_array
     - 10-bit ripple-carry adder of ten full-adder submodules
     - 160, 81
     - 59.4 %
     - 0.6940
     - 18.9 s

7.4 Timing and power of the routed blocks
-----------------------------------------

``make sta`` times every routed block at tt and ss with the constraints of
section 3.2, on its own SPEF from OpenRCX at nominal RC, and takes the
comparator's power from the VCD of its exhaustive Icarus run (section 3.3).
The latest arrival of each block and the comparator's power are given
below, from ``build/sta/BLOCK/CORNER/summary.txt`` of ``make sta`` on this
commit.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Block
     - Output
     - tt (ns)
     - ss (ns)
   * - cmp4_dr
     - done, ko
     - 3.234, 3.303
     - 5.429, 5.534
   * - cmp4_dr
     - eq_0, eq_1
     - 2.326, 1.691
     - 3.984, 2.661
   * - block_one
     - z
     - 0.249
     - 0.348
   * - block_three
     - valid
     - 0.759
     - 1.340
   * - block_small
     - done
     - 1.543
     - 2.583
   * - block_array
     - s9_1, at the end of the carry chain
     - 11.002
     - 18.710

The comparator drew 260.7 uW at tt and 202.8 uW at ss over its VCD, which
holds 256 DATA-NULL cycles in 1.423 us, so one cycle takes about 1.45 pJ at
tt and 1.13 pJ at ss. The VCD annotates 224 pins, and the 44 that it
leaves are the two supplies and the internal node IQ of each of the 42
cells with hysteresis. A path is reckoned a second way in ``tests/test_sta.py``: each
cell delay on the path to done, read from the Liberty tables at the slew and
load that OpenSTA reports, lies within 1 % of OpenSTA's, and their sum
within 0.5 % of the arrival.

7.5 Own checks of the comparator
--------------------------------

Two checks of the project's own run in ``make check``. Their figures are
those of the runs listed.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - What it runs
     - Result
   * - ``make check-icarus``, exhaustive
     - ``tcl/block/icarus.tcl`` with the cells' Verilog models and their own
       delays: all 256 word pairs as NULL, DATA, NULL; eq equals a == b when
       done rises, done falls after NULL, and ko follows done within the
       bound and only ever moves to its complement
     - 256 of 256 pairs right
   * - ``make check-icarus``, random
     - every output event of every cell instance draws its own delay of 10
       to 1000 ps, in event order, from a table that the seed fixes; 200
       seeds of 150 DATA-NULL cycles with random words, input orders and
       gaps; eq never on both rails, eq right when done rises, every net of
       the comparator low when done falls (but ko and the tie's HI), ko as
       in the exhaustive run
     - 0 failures. With veq before the eq buffers
       (``tests/cases/cmp4_dr_unbuffered_veq.v``) 132 of the 200 seeds
       fail. The first comparator without vy
       (``tests/cases/cmp4_dr_novy.v``) failed 43 of 200 seeds, and the
       first comparator (``tests/cases/cmp4_dr_first.v``) passes
   * - ``make check-loads``
     - ``tcl/block/loads.tcl``: wire capacitance from the SPEF plus the
       Liberty capacitance of every input on the net, and one g22x1 input
       outside each output port, against the driver's load axis
     - 1.90 to 7.77 fF at tt, 1.86 to 7.64 fF at ss, inside 0.5 to 100 fF
       (drive 1) and 0.5 to 200 fF (g22x2 and bufx2); the tie's LO has no
       axis and is not judged

Each cell output passes through a delay stage of the testbench, which
schedules every change after the next delay of its row as a transport delay,
so no later change cancels it and a pulse is never swallowed. In two runs of
1000 seeds from 20261221 made for this change, the comparator without vy
failed 57 seeds with one rise and one fall delay fixed for each instance
over a whole seed, and 204 with a delay drawn for every event. The
comparator with vy passed all 1000. Every failure leaves y_1 high when done falls, on a word pair that
differs only in bit 3.

7.6 Robust and eager blocks
---------------------------

ATN_OPT expands each two-input single-rail gate into a dual-rail block of
threshold cells (the ATN_OPT toolset document, Example Run #1c). A robust
block raises no output rail before both inputs hold a code and lowers none
before both are NULL. An eager block may raise one rail on a single input.
``tcl/blocks.tcl`` states every block once, each output rail as the cell
that drives it from input rails or from nested cells. The table below
gives the blocks, where a nested cell is written inside its driver.

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 30

   * - Block
     - Rail
     - Robust
     - Eager
   * - AND2
     - z_1
     - g22x1 (a_1, b_1)
     - g22x1 (a_1, b_1)
   * - AND2
     - z_0
     - g13x1 of g22x1 (a_0, b_0), (a_0, b_1), (a_1, b_0)
     - g12x1 (a_0, b_0), the eager rail
   * - OR2
     - z_1
     - g13x1 of g22x1 (a_1, b_1), (a_1, b_0), (a_0, b_1)
     - g12x1 (a_1, b_1), the eager rail
   * - OR2
     - z_0
     - g22x1 (a_0, b_0)
     - g22x1 (a_0, b_0)
   * - XOR2
     - z_0, z_1
     - g12x1 of two g22x1, the two codes of that value
     - none, because every output code of an XOR depends on both inputs

``tclsh tcl/blocks.tcl blif BLOCK FILE`` writes a block in ATN_OPT's BLIF
form, with the gate (``and2``, ``or2``, ``xor2``) as the tag of every
instance, and ``tcl/block/blif2v.tcl`` turns it into ``block/dr/BLOCK.v``
and ``block/dr/BLOCK.cdl`` with instances named ``u_TAG_NET``. The table
refuses an unknown cell, a rail driven twice and an input rail that does
not exist, with the line. The blocks ``and1``, ``and2`` and ``z`` of the
delay run's XOR equal ``and2_eager``, ``and2_robust`` and ``or2_robust``
once their inputs are assigned, ``and1`` taking its second input
inverted (``tests/test_blocks.py``).

``make check-blocks`` (``tcl/block/check_blocks.tcl``) runs each block in
Icarus on the cells' models with their specify delays. From NULL, each of
the four codes arrives in both orders and leaves in both orders, 16
sequences a block, and each phase settles for 10 ns. The output code must
be right, a robust block's rails must move only after the last arrival and
the last departure, and an eager block's eager rail must rise early in at
least one sequence. In a run of the committed netlists all five blocks
pass. z_0 of ``and2_eager`` rose early in the 8 sequences whose first
input to arrive is 0, and z_1 of ``or2_eager`` in the 8 whose first input
is 1. The run takes 0.2 s.

7.7 Energy and latency of the blocks
------------------------------------

``benches/blocks.sp``, which ``tcl/bench/block_deck.tcl`` writes from the
block table, drives the five blocks of section 7.6 side by side on the
cells of ``signoff extract``, each on its own supply, at tt and ss. After
2 ns of NULL every code of (a, b) arrives twice, first with a leading b by
1 ns and then the other way, with 0.1 ns ramps. DATA is held for 3 ns after
the second arrival, the inputs leave in the order they came, and NULL
lasts 3 ns after the second departure. Each output rail is loaded by input
a of a g22x1. The energy is the charge drawn from the block's supply over
the eight cycles, less the leakage of each state, times the supply, per
cycle. The DATA and NULL latencies run from the 50 % point of the last
input to that of the rail that holds the code, the worst of the eight
cycles. The early latency of an eager block runs from the first input to
the eager rail, in the cycle where the first input alone decides the gate
(a = 0 first for AND2, a = 1 first for OR2). A miss is a code rail below
90 % of the supply at the end of DATA or above 10 % at the end of NULL, or
a resting rail above 10 % at any time of its cycle, and a spec row bounds
the misses of every block at 0.

The table below gives the figures of ``signoff run signoff/obthr12.toml``
on this commit.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 14 14 14 10

   * - Block
     - Corner
     - Energy (fJ)
     - DATA (ps)
     - NULL (ps)
     - Early (ps)
     - Misses
   * - and2_robust
     - tt
     - 66.7
     - 280
     - 612
     - -
     - 0
   * - and2_robust
     - ss
     - 51.9
     - 454
     - 1031
     - -
     - 0
   * - and2_eager
     - tt
     - 30.3
     - 170
     - 250
     - 93
     - 0
   * - and2_eager
     - ss
     - 24.1
     - 274
     - 436
     - 139
     - 0
   * - or2_robust
     - tt
     - 66.7
     - 280
     - 612
     - -
     - 0
   * - or2_robust
     - ss
     - 51.9
     - 454
     - 1031
     - -
     - 0
   * - or2_eager
     - tt
     - 30.4
     - 170
     - 250
     - 93
     - 0
   * - or2_eager
     - ss
     - 24.2
     - 274
     - 436
     - 139
     - 0
   * - xor2_robust
     - tt
     - 71.2
     - 273
     - 467
     - -
     - 0
   * - xor2_robust
     - ss
     - 55.6
     - 441
     - 759
     - -
     - 0

The eager block of AND2 and of OR2 drew 0.45 to 0.47 times the energy of
the robust one and reached its code in 0.60 to 0.61 times the DATA latency,
at tt and ss, within the goals of 1.0. The robust AND2 and OR2 are four g22x1
and a g13x1 against one g22x1 and one g12x1, and their slowest rail passes
two cells. The figures were checked once by hand for ``and2_eager`` at tt
(``tests/test_block_bench.py``): the Liberty's arc and input-pin energies
at 0.06 ns and one g22x1 input of load, and C V squared of that load for
every output rise, give 32.1 fJ a cycle against the bench's 30.3 fJ.

7.8 Robust paths
----------------

Eager blocks keep a network delay-insensitive only while every signal has
at least one path of robust blocks to a primary output (the ATN_OPT toolset
document, on relaxation). ``tcl/block/robust.tcl`` checks that condition on
a network in ATN_OPT's BLIF or in the project's Verilog, where the tag of
each instance (``u_TAG_NET``) names the gate it belongs to. Instances tagged
``done`` form the completion detector, whose outputs count as primary
outputs. A buffer passes a rail inside its block, and an inverter or a tie
is allowed only in the completion detector.

Each block is classified by the same walk as ``make check-blocks``, on the
cells' functions of ``tcl/cells.tcl`` with the state of every C-element
carried along. From NULL, the inputs arrive one at a time in every order
with every code and leave in every order, and a rail that rises before the
last arrival or falls before the last departure makes the block eager. A
static table of codes cannot do this, because with one input NULL a
C-element's output depends on its history. The checker then walks the
block graph and lists every primary input and internal signal with no
path of robust blocks to an output, with the blocks on its paths. It exits
non-zero on such a signal, and on an unknown cell, an instance with no tag,
a rail with no driver and a garbled line, with the file and line. A block
that reads more than five signals is refused, because the walk of six
took 24 s.

``make check-robust`` runs it on the delay run's XOR as BLIF and as
``block/xor_dr.v``, on the comparator ``block/cmp4_dr.v`` and on the three
robust blocks of ``block/dr``. Every network passes. In the comparator,
``and1`` of each XOR, ``y`` and ``eq`` are eager, and y keeps its robust
path through the completion detector. The comparator without vy
(``tests/cases/cmp4_dr_novy.v``) fails on y, whose only paths lead through
the eager eq. An eager block alone has no robust path, so ``and2_eager``
and ``or2_eager`` fail on their own, as ``tests/test_robust.py`` checks.
The orphan cases of ``tests/cases/robust_*`` fail as they must, and so
does the delay run's XOR with ``and2`` relaxed too, whose only robust path
one eager block cuts. The checker does not judge isochronic forks inside a
block, so the comparator whose veq reads the eq rails before their buffers
(``tests/cases/cmp4_dr_unbuffered_veq.v``) passes it. The random Icarus run
of section 7.5 catches that one.
