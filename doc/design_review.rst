=====================
obthr12 design review
=====================

1 Review
========

The obthr12 architecture and the obthr12 specification were handed to
reviewers who had no part in writing the architecture. They tried to break
the design by working concrete cases through it and by small ngspice runs of
their own on the kit's models. Each finding below comes with the case that
fails. The architecture was then corrected. A later change to the
architecture goes through the same kind of review before design work on it
starts.

2 Findings
==========

The findings, their failing cases and where each is covered are listed in
the table below. R14 to R18 come from a second review, of the plan as
changed after step 1, R19 from an event simulation of the full comparator,
and R20 to R22 from a third review, after step 3. P1 was
found while the architecture was written, and P2 and P3 by probes of the
landed cells. They are kept here with the rest. A covering test that belongs
to a later step stands as a row in ``signoff/pending`` until that step adds
it, and CI prints the list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - ``make check`` ran only the main configuration, so the locked XOR rows
       never ran in CI. Per-phase codes were to be read from report.json,
       which holds only the worst value of each spec row.
     - ``make check`` runs every configuration in ``signoff/``. Icarus
       writes the expected code of each phase before the bench runs
       (``build/xor_dnd/phases.sp``), and the bench compares it
       (``dnd.wrong_codes``). signoff writes only the figures of rows to
       spec/values.csv, so the bench prints each phase's samples into the
       run's log. ``tests/test_phases.py`` compares the samples of a short
       run of the same bench with that run's waveform.
     - ``signoff/xor_dr.toml`` with ``benches/xor_dnd.sp`` in ``make check``,
       and its fault ``xor_dnd_outputs_reversed`` (step 4)
   * - R2
     - high
     - ``blif2v.tcl`` named each instance after its output net, so instance
       z_0 clashed with port z_0. iverilog stops with "'z_0' has already
       been declared" and Yosys with "Cannot add cell".
     - Instances are named ``u_`` followed by the output net, in the Verilog
       and the CDL alike.
     - ``tests/test_blif2v.py`` compiles the comparator netlist in Icarus
       and Yosys, and shows both refusing an instance named after its port
       (step 3)
   * - R3
     - high
     - Generators wrote to the committed paths. A ``[[rebuilt]]`` pair then
       either compared a file with itself, which ``signoff`` refuses, or
       named a file that nothing wrote, and CI replaced a stale committed
       LEF before any check read it.
     - Generators write only under build/. ``make views`` copies into the
       committed folders, and ``[[rebuilt]]`` pairs each committed view with
       its built twin.
     - LEF from step 1 (``lef/*.lef`` against ``build/lef/*.lef``), Liberty
       and Verilog in step 2, GENLIB in step 6
   * - R4
     - medium
     - The step 3 comparator is built from the XOR, whose netlist was due
       only in step 4. The load axis followed the routed block's net loads,
       so routing had to come before characterisation.
     - ``blif2v.tcl`` and the XOR fixture move to step 3. The load axis is
       fixed at 0.5 to 100 fF (200 fF for x2 cells).
     - ``make check-loads`` runs ``tcl/block/loads.tcl`` on the routed
       comparator at tt and ss (step 3), and again with the x2 axis in
       step 5
   * - R5
     - high
     - The skewed corners were swapped. At sf the nfet_01v8 is fast (214 uA
       against 185 uA at tt) and the pfet_01v8_hvt slow (41.6 uA against
       55.5 uA), so a four-high PMOS reset stack against a 0.42/4 um NMOS
       keeper flips in 1.9 ns at fs and never at sf. CI ran neither corner.
     - Section 2.2 of the architecture is corrected. The flip bench runs in
       CI at tt, ss, ff, sf and fs from ``signoff/keeper.toml``, with locked
       rows of at most 5 ns.
     - ``benches/flip.sp`` with ``signoff/keeper.toml`` (step 2)
   * - R6
     - high
     - A minimum-width keeper needs L of 3 to 6 um to lose at every corner,
       which hangs 21 to 42 fF of gate on O. Such a g22x1 drew 107 fJ a cycle
       against 25 fJ for g12x1 and 29.6 fJ for the kit's or2_1, and a 3 to
       6 um gate does not fit in 5 sites.
     - The keeper is a minimum-length inverter with a series long-channel
       limiter whose gate is on a rail (46 fJ for the same g22x1). Step 1
       draws limiters of 0.42/1.5 um (NMOS) and 0.42/1.0 um (PMOS) in g22x1,
       and 0.42/2.0 um and 0.42/1.0 um in g33x1. Site targets are set again
       after sizing.
     - ``benches/flip.sp`` and ``benches/hold.sp`` (step 2), energy rows of
       ``benches/dnd.sp`` (step 6). Step 2 moved the limiters to the rail
       ends (S1) and drew the g22x1 NMOS limiter 0.42/1.78 um.
   * - R7
     - high
     - The stage budgets added up to 64 min on 8 cores, over the 60 min
       limit. No time step was set (about 42 min a corner at 1 ps), and a
       2-core machine was not planned for.
     - Maximum time step of 10 ps, within 1.4 ps of a 1 ps run. CI must
       finish in 45 min on 2 cores.
     - ``.ci/run`` prints the wall time of each stage from step 1, and each
       landing is compared with the budget
   * - R8
     - medium
     - The ss model section refuses pfet_01v8_hvt at W 0.42 um with L of
       0.5, 7, 8, 10, 15 or 20 um ("Pclm is not positive"). A limiter length
       picked at sf with margin could void every ss run.
     - Every W and L of a CDL must run an operating point at tt, ss, ff, sf
       and fs. A limiter may be split into series segments whose sizes pass.
     - ``tcl/char/sizes.tcl`` with ``tests/test_sizes.py`` (step 1)
   * - R9
     - medium
     - The ff, sf and fs Liberty files were committed but never rebuilt in
       CI, so their ``[[rebuilt]]`` pairs failed or the three views went
       unchecked.
     - ``make corners`` writes ff, sf and fs only under build/. Only the tt
       and ss Liberty files are committed.
     - ``make corners`` (step 6), tt and ss Liberty in ``[[rebuilt]]`` from
       step 2
   * - R10
     - high
     - g24w2x1 with a four-high 0.42 um PMOS reset stack deadlocks at sf
       against a 4 or 5 um keeper (O still at 1.80 V after 200 ns, Z stuck at
       0.40 V against a 0.67 V trip point) and needs about 5.5 um. At ss
       ngspice aborts on a 0.42 um pfet_01v8_hvt with L of 6.6 um or more,
       and one such device ends the whole corner's process.
     - The keeper ratio is set by the reset stack width as well as the
       limiter (a 1.0 um reset PMOS let a 2.5 um limiter flip at sf). Step 1
       draws reset PMOS of 0.84 um in g22x1 and 1.0 um in g33x1. The size
       test runs before characterisation.
     - Size test (step 1), ``benches/flip.sp`` at five corners (step 2).
       g24w2x1 (step 5) has a 4 x 1.5/0.15 um reset stack against a
       0.42/1.45 um limiter, and its flip rows in ``signoff/keeper.toml``
       run at all five corners, nominal and over 30 mismatch samples
   * - R11
     - high
     - The hold rows passed with no keeper at all. A g22x1 with its keeper
       removed from Z held 1.00 of the supply for 1 us at tt, ss, ff and sf.
       The 100 us hold that replaced it passed the same cell too, with 0.992
       to 0.997 of the level at all five corners, because the worst figure
       of the transient is the coupling dip at the input move, and the
       stored node does not drift past the output inverter's trip point in
       100 us. The drift past 10 % at ss that the first fix relied on was
       an estimate and was wrong.
     - Each hold state also gets a DC hold level, read at the end of a
       settling transient to 1000 s (R22). With the keeper cut, Z settles at
       a level set by the inputs alone, and O lost the held low state at tt
       (0.006 of its level) and the held high state at ss (0.000). The good
       g22x1 holds 1.000 at both.
     - ``[[fault]]`` entries ``g22x1_keeper_removed_hold0`` and
       ``g22x1_keeper_removed_hold1`` in ``signoff/obthr12.toml``, and
       ``test_no_keeper_fails_hold`` in ``tests/test_benches.py``
   * - R12
     - high
     - The planned feedback-cut patch left the keeper gate on a net of its
       own. ngspice found no DC solution ("singular matrix"), the node
       settled at 0.79 V and only hold0 failed, so a ``[[fault]]`` entry
       naming hold1 was not caught.
     - The cut keeper gate is tied to VGND, which fails hold1 at tt and ss.
       Each row that a fault fails is its own ``[[fault]]`` entry.
     - ``[[fault]]`` entry ``g22x1_feedback_cut_circuit`` on
       ``g22x1_hold1`` (step 2). The layout cut,
       ``tests/faults/g22x1_feedback_cut_layout.patch``, is judged by lvs
       from step 1.
   * - R13
     - high
     - "Inputs disagree" took in vectors that set the gate (a = b = 1 in
       g23x1, a = 1 alone in g24w2x1), so a correct cell failed its locked
       hold0 row.
     - A hold state has a weighted sum of at least 1 and below the
       threshold, derived from ``tcl/cells.tcl``. A vector that sets the
       gate is refused, with a test.
     - ``benches/hold.sp`` and its vector test for the central cells
       (step 2), and for g23x1 and g24w2x1 with their locked hold rows
       (step 5)
   * - R14
     - high
     - The comparator of the first plan was not delay-insensitive. y_1 =
       C3(x0_0, x1_0, x2_0) reached no output but eq_1, so a y_1 slow to
       reset after DATA x = 0001 and NULL stayed 1, and the next DATA x =
       1000 with x3 first gave eq_1 = 1 for a differing pair and then eq_1
       and eq_0 together. An event simulation with random gate delays
       failed 237 of 300 seeds.
     - y gets its own validity vy = g12(y_0, y_1), which done acknowledges.
       done is C(C3(v0, v1, v2), C3(v3, vy, veq)) in step 3 and C3(t01,
       t23, C(vy, veq)) in step 5. The same simulation passed 300 of 300
       seeds.
     - ``make check-icarus`` checks every internal net low when done falls
       over 200 seeds, and ``tests/test_icarus.py`` shows the tree without
       vy failing it (step 3). The robust-path checker on the comparator,
       with the same case, comes in step 8.
   * - R15
     - high
     - A checker that classifies blocks from the nine static input codes
       cannot hold a C-element's state. With the hold taken as 0 every
       robust block falls while an input is valid, and with it unknown
       every block rises while an input is NULL, so all three blocks of the
       delay-run XOR came out eager.
     - Blocks are classified by a walk over every arrival and departure
       order that carries each C-element's state.
     - The checker passes the delay-run XOR (step 8)
   * - R16
     - medium
     - An eager block alone has no robust path, and the comparator's
       completion tree is no dual-rail block, so a checker run on each
       block netlist would fail CI with nothing wrong.
     - The checker runs on networks. Instance names carry the block tag
       (``u_TAG_NET``), and the tag ``done`` marks the completion detector,
       whose output counts as a primary output.
     - Tags written by ``blif2v.tcl`` and used in ``block/cmp4_dr.v``
       (step 3), the checker (step 8)
   * - R17
     - medium
     - Magic loaded a .mag with a format error, wrote a LEF anyway and
       exited 0. A recipe that fails after writing its target leaves a file
       that the next make takes as up to date and ``make views`` copies
       into lef/.
     - Each generator checks its tool's log and renames its view into
       place only on success. The Makefile sets ``.DELETE_ON_ERROR``,
       exports PDK_ROOT and stops when ``$PDK_ROOT/sky130A``, a layout or a
       schematic of a listed cell is missing. The cell list is read by
       ``tcl/config.tcl``.
     - ``tests/test_build.py`` (truncated layout, wrong and unset
       PDK_ROOT, forms of the cell list, missing layout, unknown device
       model), ``tests/test_config.py``, the hint and kit cases of
       ``tests/test_template.py``
   * - R18
     - low
     - Two sections of the architecture gave different energies for the
       same cells (g12x1 25 against 32.6 fJ), one from a schematic-level
       planning study and one from extracted netlists.
     - One table of measured figures with its set-up, in architecture
       section 2.3.
     - None needed
   * - R19
     - high
     - The full comparator took veq from the unbuffered eq rails and built
       v0 and v2, which nothing read. With a fresh delay for every event,
       183 of 300 seeds failed: the buffered done rose before an eq port
       was valid, or an eq port was still high when done fell. With v0 and
       v2 built, 238 of 300 failed.
     - veq reads the buffered eq ports, v0 and v2 are not built, and every
       output buffer and validity gate feeds done.
     - ``make check-icarus`` on ``block/cmp4_dr.v`` (exhaustive and random
       runs with a delay for every event), and
       ``tests/cases/cmp4_dr_unbuffered_veq.v``, which the random run must
       fail (step 5, part 2)
   * - R20
     - medium
     - The block flow took a fixed placement density (utilisation plus
       0.1) and a core from the cells alone. Blocks of one and three cells
       stopped at PDN-0108, with met4 straps 0.335 um apart the wrong way
       and 0.24 um apart against the 0.30 um rule. The three-cell core
       rounded down to 30.0 um2 for 33.8 um2 of cells (GPL-0301). A one-cell
       block routed with no tap, because ``tapcell`` puts the first tap of
       a row one tap distance from its start. A 19-cell block needed 0.7018
       after its ten taps and the placer's pin padding, over the fixed 0.70
       (GPL-0302).
     - ``tcl/block/pnr.tcl`` sizes the core from the cells and the taps
       that ``tapcell`` will add, in whole rows, each row at least the
       widest cell and two taps wide and longer than one tap distance. The
       placement density is what cells and taps fill after ``tapcell``
       plus 0.1, and a density above 1 is refused. A row without a tap
       stops the flow. The met4 strap pitch is never below 3.8 um.
     - ``tests/test_route.py`` on ``tests/cases/block_one.blif``,
       ``block_three``, ``block_small`` (19 cells) and ``block_array`` (160
       cells in ten submodules), routed by ``make cases`` and signed off by
       ``signoff/blocks.toml``; the patches
       ``tests/faults/pnr_rows_without_taps.patch`` and
       ``route_density_above_one.patch``
   * - R21
     - medium
     - ``read_vcd`` on the clockless comparator stopped with "No clocks
       have been defined". With its instances renamed for Magic, 62 of 257
       pins were annotated and power read 23.8 uW against 219 uW, with no
       warning.
     - ``tcl/block/sta.tcl`` makes a virtual clock before ``read_vcd``.
       Only the DEF that Magic reads loses the hierarchy separator, so the
       routed netlist and the SPEF keep the names of the VCD. The power run
       fails when ``report_activity_annotation -report_unannotated`` lists
       any pin other than a statetable's internal node and the supplies.
     - ``test_vcd_of_other_names_fails`` and
       ``test_comparator_reports_arrivals_and_power`` in
       ``tests/test_sta.py``; ``make sta``
   * - R22
     - low
     - A DC hold with ``.nodeset`` holds every state while the first Newton
       solve converges, but under gmin stepping (forced by ``.option
       noopiter``) all eight hold0 instances of a good cell landed at
       O = vdd, and ``signoff sim`` printed the figure with only a note.
       The ``.dc`` sweep planned as a continuation is none under
       ``signoff``: in the HSPICE compatibility mode in which it runs the
       kit's models, ngspice solves every ``.dc`` point from fresh junction
       voltages. At ss, 7 of 30 mismatch samples then fell back to gmin
       stepping at every point and landed hold0 at O = vdd.
     - The DC hold level is read at the end of a second transient, to
       1000 s, with steps that start at picoseconds and grow. Every step
       starts from the one before, and a step that fails to converge is
       retried shorter, so the held state is never released. Its levels
       for a cell with no keeper equal those of an operating point within
       1 % of the supply, and for the keeper-removed g22x1 the ``.dc``
       levels of ngspice's default mode (1.7884 and 1.7973 V at tt).
     - ``test_forced_gmin_stepping_keeps_the_hold`` and
       ``test_no_keeper_fails_hold`` in ``tests/test_benches.py``; the
       ``*_mismatch`` hold rows of ``signoff/obthr12.toml``, 30 samples at
       tt and ss
   * - P1
     - high
     - The specification starts NMOS widths at 0.36 um, but the kit's
       combined models have no nfet_01v8 bin below W = 0.42 um, and ngspice
       stops on a 0.36 um device with "could not find a valid modelname".
     - NMOS widths start at 0.42 um. The departure from the specification
       is kept as a pending row until the kit gains a model.
     - Row ``template:nmos_min_width`` in ``signoff/pending`` and the size
       test (step 1)
   * - P2
     - high
     - The hold bench passed g22x1 with its keeper cut from Z at all five
       corners, with 0.992 to 0.997 of the level over 100 us. At DC the same
       cell lost one held state at every corner.
     - A DC hold level for each hold state (R11, R22), and ``[[fault]]``
       entries for the keeper-removed patch on each hold row that it fails.
     - ``g22x1_keeper_removed_hold0`` (fails at tt) and
       ``g22x1_keeper_removed_hold1`` (fails at ss)
   * - P3
     - medium
     - With 30 mismatch samples, 3 of g33x1_hold0 at ss lost their state by
       trapezoidal ringing: 1 us steps, O and Z alternating by 0.09 mV a
       step, and the floating stack nodes swinging up to 1.76 V. Each held
       0.9877 with ``method=gear``. ``signoff/keeper.toml`` ran at
       ngspice's default gmin.
     - Every configuration gives ngspice ``method=gear`` and ``gmin=1e-15``,
       as the characteriser does. The hold and flip rows run again with
       ``samples = 30``, and every sample must hold and flip.
     - ``[spice]`` of ``signoff/obthr12.toml`` and ``signoff/keeper.toml``;
       their ``*_mismatch`` rows at tt and ss (hold) and at five corners
       (flip)

3 Found during the work
======================

The findings below were made while the steps were built, each with the run
that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The step 1 keeper had its long limiter between Z and the keeper
       device, so the limiter's inverted channel loaded Z. The extracted
       g22x1 drew 73 fJ a DATA-NULL-DATA cycle at tt with 5 fF, against
       56 fJ for the kit's maj3_1 with feedback, and longer limiters made it
       worse (117 fJ at 8 and 6 um).
     - Each limiter sits at its rail end, so its channel stays at the rail.
       The same netlist then drew 56 fJ. The output PMOS of all four central
       cells grew to 0.84 um, which brought the 20 fF rise delay of g12x1
       and g13x1 from about 1.9 to 1.1 times the kit's or2_1 and or3_1.
     - ``benches/flip.sp`` at five corners (step 2), energy rows of
       ``benches/dnd.sp`` (step 6). The runs edited the extracted netlist
       by hand and are not kept in the project.
   * - S2
     - high
     - At 1.6 V and -40 C the keeper NMOS beat the hvt reset stack. g23x1,
       g24w2x1 and g33x1 never reset, g22x1 and g22x2 not in all mismatch
       samples.
     - Wider stacks, longer limiters in g23x1, g24w2x1.
     - ``*_reset_cold`` rows, ``signoff/keeper.toml``
   * - S3
     - medium
     - Section 5 listed only corners, so 1.6 to 1.95 V and -40 to 100 C
       read as the range at sf and fs, run at 1.8 V, 25 C alone.
     - Range and sf, fs limits stated.
     - none needed

4 Checked and found sound
=========================

The following parts of the architecture were worked through and need no
change:

- The relaxed dual-rail XOR netlist of the ATN_OPT delay run gives XOR for
  all four input codes, with one g12, nine g22 and two g13.
- The comparator logic holds for eq, the validity signals, t01 as a 2-of-3
  gate and t23 as g24w2x1 with input a tied low.
- A project configuration can add ``lib`` to a corner fixed by a locked
  limits file.
- OpenSTA reads a C-element written as a Liberty statetable, and
  ``yosys-abc`` reads the GENLIB format.
