# ==============================================================================
# icarus.tcl   Icarus runs of the dual-rail comparator
# ==============================================================================

# Random delays and gaps are drawn in units of 10 ps, so 1 to 100 units
# spans the cells' own delays of 0.15 to 0.5 ns. Each bit of b differs from
# a with a chance of 1/4, which makes equal words and words that differ in
# bit 3 alone common. A cell output switches at most twice a cycle in a
# working comparator, and its row of delays has room for a third event.
namespace eval icarus {
    variable top          cmp4_dr
    variable bench        icarus_bench
    variable cycles       150
    variable least_seeds  50
    variable unit_ps      10
    variable delay_units  {1 100}
    variable cycle_events 3
    variable gap_units    {0 100}
    variable flip_chance  0.25
    variable probe_rise   100
    variable probe_fall   37

    variable run ""

    # Set when the comparator has the request output ko, the complement of
    # done, which the bench then awaits after each edge of done.
    variable request 0
}

proc icarus::fail {message} {
    error "icarus.tcl: $message" {} ICARUS
}

proc icarus::usage {} {
    error [join {
        "usage: tclsh tcl/block/icarus.tcl exhaustive ?-vcd FILE? OUTDIR VERILOG..."
        "       tclsh tcl/block/icarus.tcl random ?-seeds N? OUTDIR VERILOG..."} \n] {} USAGE
}

# ------------------------------------------------------------------------------
# Expected result
# ------------------------------------------------------------------------------

proc icarus::expected_eq {a b} {
    expr {$a == $b}
}

# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------

proc icarus::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Comments become blanks of the same length, so offsets and line numbers
# still hold.
proc icarus::blank_comments {path text} {
    set start 0
    while {[regexp -indices -start $start {//[^\n]*|/\*} $text found]} {
        lassign $found first last
        if {[string range $text $first [expr {$first + 1}]] eq "/*"} {
            set last [string first */ $text [expr {$first + 2}]]
            if {$last < 0} {
                fail "$path:[line_of $text $first]: comment is not closed"
            }
            incr last
        }
        set comment [string range $text $first $last]
        set text [string replace $text $first $last [regsub -all {[^\n]} $comment " "]]
        set start [expr {$last + 1}]
    }
    return $text
}

proc icarus::line_of {text offset} {
    expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}
}

proc icarus::plain_names {path line list} {
    set names {}
    foreach name [split $list ,] {
        set name [string trim $name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            fail "$path:$line: '$name' is not a plain net name"
        }
        lappend names $name
    }
    return $names
}

# Structural modules of one file as a dict NAME -> {ports inputs outputs
# wires instances}, each instance {type name {formal net ...} line}.
proc icarus::parse_netlist {path text modules} {
    set text [blank_comments $path $text]
    set known [dict size $modules]
    set position 0
    set module ""
    set length [string length $text]

    while 1 {
        regexp -start $position -indices {\A\s*} $text space
        set position [expr {[lindex $space 1] + 1}]
        if {$position >= $length} {
            break
        }
        set line [line_of $text $position]

        if {[regexp -start $position {\A`timescale[^\n]*} $text directive]} {
            incr position [string length $directive]
            continue
        }
        if {[regexp -start $position {\Aendmodule\M} $text]} {
            if {$module eq ""} {
                fail "$path:$line: endmodule with no module"
            }
            dict set modules $module $body
            set module ""
            incr position 9
            continue
        }

        set end [string first ";" $text $position]
        if {$end < 0} {
            fail "$path:$line: statement with no ';': [first_words $text $position]"
        }
        set statement [string trim [string range $text $position [expr {$end - 1}]]]
        set position [expr {$end + 1}]
        regsub -all {\s+} $statement " " statement

        if {[regexp {^module ([A-Za-z_][A-Za-z0-9_]*) ?\(([^()]*)\)$} $statement -> name ports]} {
            if {$module ne ""} {
                fail "$path:$line: module $name inside module $module"
            }
            if {[dict exists $modules $name]} {
                fail "$path:$line: module $name is defined twice"
            }
            set module $name
            set body [dict create ports [plain_names $path $line $ports] \
                          inputs {} outputs {} wires {} instances {} names {}]
            continue
        }
        if {$module eq ""} {
            fail "$path:$line: statement outside a module: $statement"
        }
        if {[regexp {^(input|output|wire) (.+)$} $statement -> kind list]} {
            foreach net [plain_names $path $line $list] {
                if {$net in [concat [dict get $body inputs] [dict get $body outputs] [dict get $body wires]]} {
                    fail "$path:$line: $net is declared twice in $module"
                }
                if {$kind ne "wire" && $net ni [dict get $body ports]} {
                    fail "$path:$line: $kind $net is not a port of $module"
                }
                if {$kind eq "wire" && $net in [dict get $body ports]} {
                    fail "$path:$line: port $net of $module is declared as a wire"
                }
                dict lappend body ${kind}s $net
            }
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) ([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $statement -> type name list]} {
            if {$name in [dict get $body names]} {
                fail "$path:$line: instance $name is given twice in $module"
            }
            set connections {}
            foreach pair [split $list ,] {
                if {![regexp {^\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)\s*$} $pair -> formal net]} {
                    fail "$path:$line: '[string trim $pair]' is not a connection .PIN(NET)"
                }
                if {[dict exists $connections $formal]} {
                    fail "$path:$line: pin $formal of $name is connected twice"
                }
                dict set connections $formal $net
            }
            dict lappend body names $name
            dict lappend body instances [list $type $name $connections $line]
            continue
        }
        fail "$path:$line: not a structural statement: [string range $statement 0 79]"
    }
    if {$module ne ""} {
        fail "$path: module $module has no endmodule"
    }
    set defined [lrange [dict keys $modules] $known end]
    if {[llength $defined] == 0} {
        fail "$path: no module in a netlist file"
    }

    # every net read or driven is declared
    foreach name $defined {
        set body [dict get $modules $name]
        foreach port [dict get $body ports] {
            if {$port ni [concat [dict get $body inputs] [dict get $body outputs]]} {
                fail "$path: port $port of $name is neither input nor output"
            }
        }
        set declared [concat [dict get $body ports] [dict get $body wires]]
        foreach instance [dict get $body instances] {
            lassign $instance type instance_name connections line
            dict for {formal net} $connections {
                if {$net ni $declared} {
                    fail "$path:$line: net $net of $instance_name is not declared in $name"
                }
            }
        }
    }
    return $modules
}

proc icarus::first_words {text position} {
    string range [lindex [split [string range $text $position end] \n] 0] 0 59
}

# Cell models of one file as a dict NAME -> {paths {{FROM TO} ...} outputs
# largest}, outputs being the pins that a path ends on and largest the
# longest delay of its specify block in ns.
proc icarus::parse_models {path text cells} {
    set text [blank_comments $path $text]
    set found 0
    foreach {match name} [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_]*)} $text] {
        set start [string first $match $text]
        set end [string first endmodule $text $start]
        if {$end < 0} {
            fail "$path: module $name has no endmodule"
        }
        set body [string range $text $start $end]
        set paths {}
        set outputs {}
        set largest 0.0
        foreach {all from to delays} [regexp -all -inline \
                {\(\s*([A-Za-z_]\w*)\s*=>\s*([A-Za-z_]\w*)\s*\)\s*=\s*\(([^)]*)\)} $body] {
            lappend paths [list $from $to]
            if {$to ni $outputs} {
                lappend outputs $to
            }
            foreach delay [split $delays ,] {
                set delay [string trim $delay]
                if {![string is double -strict $delay]} {
                    fail "$path: delay '$delay' of $name is not a number"
                }
                set largest [expr {max($largest, $delay)}]
            }
        }
        if {[dict exists $cells $name]} {
            fail "$path: cell $name has a second model"
        }
        set inputs {}
        foreach {all pin} [regexp -all -inline {\minput\s+([A-Za-z_]\w*)\s*;} $body] {
            if {$pin ni {VPWR VGND VPB VNB}} {
                lappend inputs $pin
            }
        }
        dict set cells $name [dict create paths $paths outputs $outputs largest $largest \
                                  inputs $inputs]
        incr found
    }
    if {$found == 0} {
        fail "$path: no module in a cell model file"
    }
    return $cells
}

# A file that holds `celldefine is a cell model, any other a netlist.
# Returns {modules cells model_files}.
proc icarus::load {files} {
    set modules [dict create]
    set cells [dict create]
    set model_files {}
    foreach path $files {
        set text [read_text $path]
        if {[string first `celldefine $text] >= 0} {
            set cells [parse_models $path $text $cells]
            lappend model_files $path
        } else {
            set modules [parse_netlist $path $text $modules]
        }
    }
    foreach name [dict keys $modules] {
        if {[dict exists $cells $name]} {
            fail "$name is both a netlist and a cell model"
        }
    }
    return [list $modules $cells $model_files]
}

# ------------------------------------------------------------------------------
# Flattened design
# ------------------------------------------------------------------------------

# Returns {instances nets}: instances as {PATH CELL} pairs and nets as the
# paths of the top's wires and outputs and of every wire below.
proc icarus::flatten {modules cells} {
    variable top
    if {![dict exists $modules $top]} {
        fail "no module $top in the netlists"
    }
    set body [dict get $modules $top]
    set nets [concat [dict get $body wires] [dict get $body outputs]]
    set instances {}
    set constants {}
    walk $modules $cells $top "" instances constants {}
    if {[llength $instances] == 0} {
        fail "$top holds no cell"
    }

    # The tie's HI is high for good, so the nets of cells without inputs are
    # left out of the nets that must be low when done falls.
    set nets [lmap net $nets {expr {$net in $constants ? [continue] : $net}}]
    return [list $instances $nets]
}

proc icarus::walk {modules cells module prefix instances_name constants_name above} {
    upvar 1 $instances_name instances $constants_name constants
    upvar 1 nets nets
    if {$module in $above} {
        fail "module $module contains itself"
    }
    foreach instance [dict get $modules $module instances] {
        lassign $instance type name connections
        set path $prefix$name
        if {[dict exists $cells $type]} {
            lappend instances [list $path $type]
            if {[llength [dict get $cells $type inputs]] == 0} {
                foreach net [dict values $connections] {
                    lappend constants $prefix$net
                }
            }
        } elseif {[dict exists $modules $type]} {
            foreach wire [dict get $modules $type wires] {
                lappend nets $path.$wire
            }
            walk $modules $cells $type $path. instances constants [concat $above $module]
        } else {
            fail "no model of $type, instance $path"
        }
    }
}

# Input rails in the order of the bench's rails vector
proc icarus::rails {} {
    set rails {}
    foreach word {a b} {
        foreach bit {0 1 2 3} {
            foreach rail {0 1} {
                lappend rails $word${bit}_$rail
            }
        }
    }
    return $rails
}

# ------------------------------------------------------------------------------
# Delay stages
# ------------------------------------------------------------------------------

# Cell outputs in the order of the flattened design, as PATH.PIN. Each is a
# row of the delay table and has a delay stage of its own.
proc icarus::delay_rows {modules cells module prefix} {
    set rows {}
    foreach instance [dict get $modules $module instances] {
        lassign $instance type name connections
        if {[dict exists $cells $type]} {
            foreach pin [dict get $cells $type outputs] {
                if {[dict exists $connections $pin]} {
                    lappend rows $prefix$name.$pin
                }
            }
        } else {
            lappend rows {*}[delay_rows $modules $cells $type $prefix$name.]
        }
    }
    return $rows
}

proc icarus::stride {} {
    variable cycle_events
    variable cycles
    expr {$cycle_events * $cycles + 1}
}

# The netlists again, with every cell output on a net of its own and a
# delay stage from there to the net that the netlist gives it. A module's
# parameter row is the table row of its first stage.
proc icarus::delayed_netlist {modules cells sources} {
    set lines [list \
        "// Generated by tcl/block/icarus.tcl from the netlists below; do not edit."]
    foreach source $sources {
        lappend lines "//   $source"
    }
    lappend lines "" "`timescale 1ps / 1ps"

    dict for {module body} $modules {
        set taken [concat [dict get $body ports] [dict get $body wires] [dict get $body names]]
        set statements {}
        set stage_wires {}
        set offset 0
        foreach instance [dict get $body instances] {
            lassign $instance type name connections
            if {![dict exists $cells $type]} {
                lappend statements "$type #(.row(row + $offset)) $name ([connection_text $connections]);"
                incr offset [llength [delay_rows $modules $cells $type ""]]
                continue
            }
            set stages {}
            foreach pin [dict get $cells $type outputs] {
                if {![dict exists $connections $pin]} {
                    continue
                }
                set own ${name}_$pin
                foreach new [list $own ${own}_delay] {
                    if {$new in $taken} {
                        fail "$module: $new, wanted for the delay of $name, is already a name"
                    }
                    lappend taken $new
                }
                lappend stages "icarus_delay #(.row(row + $offset)) ${own}_delay\
                                (.i($own), .o([dict get $connections $pin]));"
                lappend stage_wires $own
                dict set connections $pin $own
                incr offset
            }
            lappend statements "$type $name ([connection_text $connections]);" {*}$stages
        }

        lappend lines "" "module $module ([join [dict get $body ports] {, }]);" \
            "    parameter row = 0;" ""
        foreach {kind names} [list input [dict get $body inputs] output [dict get $body outputs] \
                                  wire [dict get $body wires] wire $stage_wires] {
            if {[llength $names]} {
                lappend lines "    [format %-6s $kind] [join $names {, }];"
            }
        }
        lappend lines ""
        foreach statement $statements {
            lappend lines "    $statement"
        }
        lappend lines "endmodule"
    }
    return [join $lines \n]\n
}

proc icarus::connection_text {connections} {
    set pairs {}
    dict for {formal net} $connections {
        lappend pairs .$formal\($net\)
    }
    join $pairs {, }
}

proc icarus::check_ports {modules} {
    variable top
    variable request
    set body [dict get $modules $top]
    set inputs [lsort [dict get $body inputs]]
    set outputs [lsort [dict get $body outputs]]
    if {$inputs ne [lsort [rails]] || $outputs ni {{done eq_0 eq_1} {done eq_0 eq_1 ko}}} {
        fail "$top has inputs [join $inputs {, }] and outputs [join $outputs {, }],\
              not a0_0 to b3_1 and eq_0, eq_1, done with or without ko"
    }
    set request [expr {"ko" in $outputs}]
}

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

# With rows, the bench reads a delay table for the stages of the delayed
# netlist and holds the stage module.
proc icarus::bench_text {nets sources rows} {
    variable top
    variable bench
    variable request
    set rule [string repeat = 78]
    set lines [list \
        "// $rule" \
        "// bench.v   testbench of $top for the Icarus runs" \
        "// $rule" \
        "// Generated by tcl/block/icarus.tcl; do not edit. Sources:"]
    foreach source $sources {
        lappend lines "//   $source"
    }
    lappend lines \
        "" \
        "`timescale 1ps / 1ps" \
        "" \
        "module $bench;" \
        "    reg  \[15:0\] rails;" \
        "    wire        eq_0, eq_1, done[expr {$request ? ", ko" : ""}];" \
        "" \
        "    $top dut ("
    set index 0
    foreach rail [rails] {
        lappend lines "        .$rail\(rails\[$index\]\),"
        incr index
    }
    lappend lines "        .eq_0(eq_0), .eq_1(eq_1), .done(done)[expr {$request ? ", .ko(ko)" : ""}]" "    );"
    if {[llength $rows]} {
        lappend lines "" "    reg     \[11:0\] delays \[0:[expr {[llength $rows] * [stride] - 1}]\];"
    }
    lappend lines {*}[split [string trimright {
    reg     [8*4096-1:0] stimulus_file, delays_file, vcd_file, header;
    integer stimulus, bound, cycles, cycle, phase, step, rail, gap, count;
    time    last;

    // phase 0 DATA arriving, 1 awaiting done, 2 NULL arriving, 3 awaiting no done
    always @(eq_0 or eq_1)
        if (eq_0 === 1'b1 && eq_1 === 1'b1)
            $display("both %0d %0d", cycle, $time);

    always @(done)
        if (!(phase == 1 && done === 1'b1) && !(phase == 3 && done === 1'b0))
            $display("done %0d %b %0d", cycle, done, phase);

    task await_done;
        input value;
        begin
            fork : race
                begin wait (done === value); disable race; end
                begin #(bound + 1); disable race; end
            join
            if (done !== value || $time - last > bound) begin
                $display("timeout %0d %0d", cycle, phase);
                $finish(0);
            end
        end
    endtask

    task stop;
        input [8*80-1:0] reason;
        begin
            $display("error %0s", reason);
            $finish(0);
        end
    endtask
}] \n] ""

    # ko must follow done within the bound, and may only ever move to the
    # complement of done. A miss is reported and the run goes on.
    if {$request} {
        lappend lines {*}[split [string trimright {
    always @(ko)
        if (ko !== ~done)
            $display("koedge %0d %b %b %0d", cycle, ko, done, phase);

    task await_ko;
        input value;
        begin
            fork : follow
                begin wait (ko === value); disable follow; end
                begin #(bound + 1); disable follow; end
            join
            if (ko !== value)
                $display("ko %0d %b %0d", cycle, ko, phase);
        end
    endtask
}] \n] ""
    }

    # ko is high whenever done is low, and await_ko judges it.
    lappend lines "    task report_high;" "        begin"
    foreach net $nets {
        if {$request && $net eq "ko"} {
            continue
        }
        lappend lines "            if (dut.$net !== 1'b0) \$write(\" $net=%b\", dut.$net);"
    }
    lappend lines "        end" "    endtask"

    lappend lines {*}[split [string trimright {
    // The phase changes 1 ps after each edge of done, so the monitor above
    // never sees an edge and the next phase in the same time step.
    initial begin
        phase = 3;
        cycle = 0;
        if (!$value$plusargs("stimulus=%s", stimulus_file)) stop("no +stimulus");
        if (!$value$plusargs("bound=%d", bound)) stop("no +bound");
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end}] \n]

    # The rails leave x 1 ps late, so that every stage already waits on its
    # input when the first event comes.
    if {[llength $rows]} {
        lappend lines {*}[split [string trimright {
        if (!$value$plusargs("delays=%s", delays_file)) stop("no +delays");
        $readmemh(delays_file, delays);
        $display("delays read");
        #1;}] \n]
    }

    lappend lines {*}[split [string trimright {
        rails = 16'b0;
        stimulus = $fopen(stimulus_file, "r");
        if (stimulus == 0) stop("cannot open the stimulus");
        count = $fgets(header, stimulus);
        if ($fscanf(stimulus, "%d", cycles) != 1) stop("no cycle count");

        last = $time;
        await_done(0);
        $write("null 0 %0d", $time - last);
        report_high;
        $write("\n");
        @KO1@
        #1;

        for (cycle = 1; cycle <= cycles; cycle = cycle + 1) begin
            phase = 0;
            for (step = 0; step < 16; step = step + 1) begin
                if ($fscanf(stimulus, "%d %d", rail, gap) != 2) stop("stimulus ends early");
                if (step == 8) begin
                    phase = 1;
                    last = $time;
                    await_done(1);
                    $display("data %0d %0d %b %b", cycle, $time - last, eq_1, eq_0);
                    @KO0@
                    #1;
                    phase = 2;
                end
                #(gap);
                rails[rail] = step < 8;
            end
            phase = 3;
            last = $time;
            await_done(0);
            $write("null %0d %0d", cycle, $time - last);
            report_high;
            $write("\n");
            @KO1@
            #1;
        end
        $display("end %0d", cycles);
        $finish(0);
    end
endmodule
}] \n]
    if {[llength $rows]} {
        lappend lines {*}[stage_text]
    }

    # Lines of the ko check drop out where the comparator has no ko.
    set text [join $lines \n]\n
    if {$request} {
        set text [string map {@KO0@ "await_ko(0);" @KO1@ "await_ko(1);"} $text]
    } else {
        regsub -all {\n *@KO[01]@} $text "" text
    }
    return $text
}

# Every change of a cell's own output goes out after the next delay of its
# row, as a nonblocking assignment of its own, so no later change cancels it
# (transport, not inertial). An inertial delay would swallow any pulse
# shorter than the delay drawn for it, up to 1 ns, where a wire of any delay
# passes it, and a hazard must reach the fan-out to be seen. An event that
# would land at or before the one scheduled last lands one unit after it,
# which keeps the events in order and every pulse at least 10 ps wide.
proc icarus::stage_text {} {
    variable bench
    variable unit_ps
    set text [string map [list BENCH $bench STRIDE [stride] UNIT $unit_ps] {
module icarus_delay (i, o);
    parameter row = 0;
    input   i;
    output  o;
    reg     o, scheduled;
    reg     [11:0] entry;
    integer events;
    time    delay, land;

    initial begin
        scheduled = 1'bx;
        events = 0;
        land = 0;
    end

    always @(i)
        if (i !== scheduled) begin
            entry = events < STRIDE ? BENCH.delays[row * STRIDE + events] : 12'bx;
            if (^entry === 1'bx) begin
                $display("error no delay for event %0d of row %0d", events, row);
                $finish(0);
            end
            delay = entry * UNIT;
            if ($time + delay <= land)
                delay = land + UNIT - $time;
            land = $time + delay;
            scheduled = i;
            events = events + 1;
            o <= #(delay) i;
        end
endmodule}]
    split $text \n
}

proc icarus::write_file {path text} {
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc icarus::compile {outdir bench_text options files} {
    variable bench
    set bench_path [file join $outdir bench.v]
    set program [file join $outdir bench.vvp]
    write_file $bench_path $bench_text
    file delete $program
    if {[catch {exec iverilog {*}$options -s $bench -o $program $bench_path {*}$files 2>@1} output]
            || [string trim $output] ne ""} {
        write_file [file join $outdir compile.log] $output\n
        fail "iverilog failed on [join $files]:\n$output"
    }
    return $program
}

# ------------------------------------------------------------------------------
# Stimulus and delays
# ------------------------------------------------------------------------------

# Rails raised by a word pair, as indices into the bench's rails vector
proc icarus::data_rails {a b} {
    set rails [rails]
    set result {}
    foreach word {a b} value [list $a $b] {
        foreach bit {0 1 2 3} {
            lappend result [lsearch $rails $word${bit}_[expr {($value >> $bit) & 1}]]
        }
    }
    return $result
}

proc icarus::draw {low high} {
    expr {$low + int(rand() * ($high - $low + 1))}
}

proc icarus::shuffle {list} {
    for {set index [expr {[llength $list] - 1}]} {$index > 0} {incr index -1} {
        set other [expr {int(rand() * ($index + 1))}]
        set item [lindex $list $index]
        lset list $index [lindex $list $other]
        lset list $other $item
    }
    return $list
}

# Cycles as {a b data_events null_events}, events as {RAIL GAP_PS} pairs
proc icarus::write_stimulus {path title cycles} {
    set lines [list "// Generated by tcl/block/icarus.tcl, $title; do not edit." [llength $cycles]]
    foreach cycle $cycles {
        lassign $cycle a b data null
        lappend lines [join [concat $data $null]]
    }
    write_file $path [join $lines \n]\n
}

proc icarus::together {rails} {
    set events {}
    foreach rail $rails {
        lappend events $rail 0
    }
    return $events
}

proc icarus::scattered {rails} {
    variable gap_units
    variable unit_ps
    set events {}
    foreach rail [shuffle $rails] {
        lappend events $rail [expr {[draw {*}$gap_units] * $unit_ps}]
    }
    return $events
}

# Each row starts at its own address, so a short row leaves the entries
# past its end unknown, and a stage that reaches them stops the run.
proc icarus::write_delays {path title rows table} {
    variable unit_ps
    set lines [list \
        "// Generated by tcl/block/icarus.tcl, $title; do not edit." \
        "// One row a cell output, its delays in event order, hexadecimal units of $unit_ps ps."]
    set stride [stride]
    set index 0
    foreach row $rows entries $table {
        set hex [format [string repeat "%x " [llength $entries]] {*}$entries]
        lappend lines "// $row" "@[format %x [expr {$index * $stride}]] [string trimright $hex]"
        incr index
    }
    write_file $path [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Simulation and judgement
# ------------------------------------------------------------------------------

proc icarus::simulate {program log arguments} {
    set status [catch {exec vvp -n $program {*}$arguments 2>@1} output]
    write_file $log $output\n
    if {$status} {
        fail "vvp failed, see $log:\n[lrange [split $output \n] end-4 end]"
    }
    return $output
}

proc icarus::word {value} {
    format %04b $value
}

# Reads one log against its cycles. Returns {failures latencies}: failures
# as {CYCLE TEXT} pairs, latencies as {CYCLE data|null PS} triples. Stops
# with an error on a line that is not the bench's and on a log that ends
# before its last cycle without a reason.
proc icarus::judge {log_path output cycles bound delayed {vcd ""}} {
    set failures {}
    set latencies {}
    set next_null 0
    set next_data 1
    set ended 0
    set seen_table 0
    set count [llength $cycles]

    foreach line [split [string trimright $output \n] \n] {
        if {$ended} {
            fail "$log_path: output after the end: $line"
        }
        if {$vcd ne "" && $line eq "VCD info: dumpfile $vcd opened for output."} {
            continue
        }
        if {$line eq "delays read"} {
            set seen_table 1
        } elseif {[regexp {^null (\d+) (\d+)((?: [A-Za-z_][A-Za-z0-9_.]*=[01xz])*)$} $line -> cycle latency high]} {
            if {$cycle != $next_null} {
                fail "$log_path: NULL of cycle $cycle out of order: $line"
            }
            incr next_null
            lappend latencies $cycle null $latency
            if {$high ne ""} {
                lappend failures $cycle "high when done fell:$high"
            }
        } elseif {[regexp {^data (\d+) (\d+) ([01xz]) ([01xz])$} $line -> cycle latency eq_1 eq_0]} {
            if {$cycle != $next_data || $cycle > $count} {
                fail "$log_path: DATA of cycle $cycle out of order: $line"
            }
            incr next_data
            lappend latencies $cycle data $latency
            lassign [lindex $cycles [expr {$cycle - 1}]] a b
            set want_1 [expected_eq $a $b]
            set want_0 [expr {!$want_1}]
            if {$eq_1 ne $want_1 || $eq_0 ne $want_0} {
                lappend failures $cycle "eq_1=$eq_1 eq_0=$eq_0 when done rose,\
                    expected eq_1=$want_1 eq_0=$want_0"
            }
        } elseif {[regexp {^koedge (\d+) ([01xz]) ([01xz]) ([0-3])$} $line -> cycle value done phase]} {
            lappend failures $cycle "ko went to $value while done was $done"
        } elseif {[regexp {^ko (\d+) ([01xz]) ([0-3])$} $line -> cycle value phase]} {
            set want [expr {$phase == 1 ? 0 : 1}]
            lappend failures $cycle "ko stayed $value, not $want, for $bound ps after done moved"
        } elseif {[regexp {^both (\d+) (\d+)$} $line -> cycle time]} {
            lappend failures $cycle "eq_1 and eq_0 both high at $time ps"
        } elseif {[regexp {^done (\d+) ([01xz]) ([0-3])$} $line -> cycle value phase]} {
            set during [lindex {
                "while DATA arrived" "while done was awaited"
                "while NULL arrived" "while the fall of done was awaited"} $phase]
            lappend failures $cycle "done went to $value $during"
        } elseif {[regexp {^timeout (\d+) ([13])$} $line -> cycle phase]} {
            set edge [expr {$phase == 1 ? "rise" : "fall"}]
            set after [expr {$phase == 1 ? "DATA" : "NULL"}]
            lappend failures $cycle "done did not $edge within $bound ps of the last $after input,\
                the run stops here"
            set ended 1
        } elseif {[regexp {^end (\d+)$} $line -> last]} {
            if {$last != $count || $next_data != $count + 1 || $next_null != $count + 1} {
                fail "$log_path: run ended after cycle $last of $count"
            }
            set ended 1
        } elseif {[regexp {^error (.*)$} $line -> reason]} {
            fail "$log_path: the bench stopped: $reason"
        } else {
            fail "$log_path: unrecognised simulator output: $line"
        }
    }
    if {!$ended} {
        fail "$log_path: run ended before all $count cycles, at cycle [expr {$next_null - 1}]"
    }
    if {$seen_table != $delayed} {
        fail "$log_path: delay table [expr {$delayed ? "expected but not reported" : "reported but not asked for"}]"
    }
    return [list $failures $latencies]
}

proc icarus::report {label cycles failures} {
    variable run
    foreach {cycle text} $failures {
        if {$cycle == 0} {
            puts "icarus.tcl: $run: ${label}start: $text"
            continue
        }
        lassign [lindex $cycles [expr {$cycle - 1}]] a b
        puts "icarus.tcl: $run: ${label}cycle $cycle a=[word $a] b=[word $b]: $text"
    }
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# With a VCD file, every net of the design is dumped there for OpenSTA.
proc icarus::exhaustive {outdir instances cells program {vcd ""}} {
    set cycles {}
    for {set a 0} {$a < 16} {incr a} {
        for {set b 0} {$b < 16} {incr b} {
            set rails [data_rails $a $b]
            lappend cycles [list $a $b [together $rails] [together $rails]]
        }
    }
    set stimulus [file join $outdir exhaustive.stim]
    write_stimulus $stimulus "every word pair at once" $cycles

    # The bound is the longest cell delay once for every cell.
    set largest 0.0
    foreach instance $instances {
        set largest [expr {max($largest, [dict get $cells [lindex $instance 1] largest])}]
    }
    set bound [expr {int(ceil([llength $instances] * $largest * 1000))}]

    set log [file join $outdir exhaustive.log]
    set arguments [list +stimulus=$stimulus +bound=$bound]
    if {$vcd ne ""} {
        file mkdir [file dirname $vcd]
        file delete $vcd
        lappend arguments +vcd=$vcd
    }
    set output [simulate $program $log $arguments]
    lassign [judge $log $output $cycles $bound 0 $vcd] failures latencies
    report "" $cycles $failures

    set right 0
    foreach {cycle wave latency} $latencies {
        if {$cycle > 0 && $wave eq "null" && ![dict exists $failures $cycle]} {
            incr right
        }
    }
    puts "icarus.tcl: exhaustive: $right of [llength $cycles] pairs right"
    return [expr {[llength $failures] == 0}]
}

proc icarus::random_cycles {count} {
    variable flip_chance
    set cycles {}
    for {set index 0} {$index < $count} {incr index} {
        set a [draw 0 15]
        set b $a
        foreach bit {0 1 2 3} {
            if {rand() < $flip_chance} {
                set b [expr {$b ^ (1 << $bit)}]
            }
        }
        set rails [data_rails $a $b]
        lappend cycles [list $a $b [scattered $rails] [scattered $rails]]
    }
    return $cycles
}

# Every rise of a cell output at one delay and every fall at another,
# inputs together: each wave of a dual-rail block is monotonic, so done must
# follow its inputs by a whole number of rise delays after DATA and of fall
# delays after NULL. Each output on the way to done starts low and
# alternates, so its odd events rise and its even ones, the first included,
# fall. A table read out of event order, or stages that pass events on
# without their delay, break the count.
proc icarus::probe {outdir rows program bound} {
    variable probe_rise
    variable probe_fall
    variable unit_ps
    set entries {}
    for {set event 0} {$event < [stride]} {incr event} {
        lappend entries [expr {$event % 2 ? $probe_rise : $probe_fall}]
    }
    set table [lrepeat [llength $rows] $entries]
    set delays [file join $outdir probe.dly]
    write_delays $delays "every rise at $probe_rise and every fall at $probe_fall units" $rows $table

    set cycles {}
    foreach {a b} {0 0 5 10 15 15 9 1} {
        set rails [data_rails $a $b]
        lappend cycles [list $a $b [together $rails] [together $rails]]
    }
    set stimulus [file join $outdir probe.stim]
    write_stimulus $stimulus "delay probe" $cycles
    set log [file join $outdir probe.log]
    set output [simulate $program $log [list +stimulus=$stimulus +bound=$bound +delays=$delays]]
    lassign [judge $log $output $cycles $bound 1] failures latencies
    report "probe " $cycles $failures
    if {[llength $failures]} {
        return 0
    }

    set good 1
    foreach {cycle wave latency} $latencies {
        if {$cycle == 0} {
            continue
        }
        set step [expr {($wave eq "data" ? $probe_rise : $probe_fall) * $unit_ps}]
        if {$latency == 0 || $latency % $step != 0} {
            puts "icarus.tcl: random: table delays did not take: done followed the\
                  $wave of probe cycle $cycle after $latency ps, not a multiple of $step ps"
            set good 0
        }
    }
    return $good
}

# Every cell output draws a fresh delay for each of its events.
proc icarus::random {outdir rows instances program seeds} {
    variable cycles
    variable delay_units
    variable unit_ps
    set bound [expr {[llength $instances] * [lindex $delay_units 1] * $unit_ps}]
    set good [probe $outdir $rows $program $bound]

    set events [lrepeat [stride] 0]
    lassign $delay_units low high
    set span [expr {$high - $low + 1}]
    set failed_seeds 0
    set failure_count 0
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        expr {srand($seed)}
        set table {}
        foreach row $rows {
            lappend table [lmap event $events {expr {$low + int(rand() * $span)}}]
        }
        set seed_cycles [random_cycles $cycles]

        set name [format seed_%03d $seed]
        set delays [file join $outdir $name.dly]
        set stimulus [file join $outdir $name.stim]
        write_delays $delays "seed $seed" $rows $table
        write_stimulus $stimulus "seed $seed" $seed_cycles
        set log [file join $outdir $name.log]
        set output [simulate $program $log [list +stimulus=$stimulus +bound=$bound +delays=$delays]]
        lassign [judge $log $output $seed_cycles $bound 1] failures
        report "seed $seed " $seed_cycles $failures
        if {[llength $failures]} {
            incr failed_seeds
            incr failure_count [expr {[llength $failures] / 2}]
        }
    }

    set summary "icarus.tcl: random: $seeds seeds x $cycles cycles, $failure_count failures"
    if {$failed_seeds} {
        append summary ", $failed_seeds of $seeds seeds failed"
    }
    puts $summary
    return [expr {$good && $failed_seeds == 0}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc icarus::main {argv} {
    variable top
    variable run
    variable least_seeds
    set run [lindex $argv 0]
    set argv [lrange $argv 1 end]
    if {$run ni {exhaustive random}} {
        usage
    }
    set seeds $least_seeds
    set vcd ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {$run eq "exhaustive" && $option eq "-vcd" && $value ne ""} {
            set vcd $value
            continue
        }
        if {$run ne "random" || $option ne "-seeds"} {
            usage
        }
        if {![regexp {^[0-9]+$} $value] || $value < $least_seeds} {
            error "icarus.tcl: -seeds takes a whole number of at least $least_seeds, not '$value'" {} USAGE
        }
        set seeds $value
    }
    if {[llength $argv] < 2} {
        usage
    }
    set files [lassign $argv outdir]

    lassign [load $files] modules cells model_files
    lassign [flatten $modules $cells] instances nets
    check_ports $modules
    foreach instance $instances {
        lassign $instance path cell
        # A tie has no input, so its constant outputs take no delay.
        if {$run eq "random" && [llength [dict get $cells $cell paths]] == 0
                && [llength [dict get $cells $cell inputs]] > 0} {
            fail "cell $cell of $path has no specify path to take a delay"
        }
    }

    file mkdir $outdir
    if {$run eq "exhaustive"} {
        set program [compile $outdir [bench_text $nets $files {}] -gspecify $files]
        return [exhaustive $outdir $instances $cells $program $vcd]
    }

    # The random run leaves the specify blocks out, so each cell switches
    # after its stage's delay alone.
    set rows [delay_rows $modules $cells $top ""]
    set netlist [file join $outdir delayed.v]
    set sources {}
    foreach path $files {
        if {$path ni $model_files} {
            lappend sources $path
        }
    }
    write_file $netlist [delayed_netlist $modules $cells $sources]
    set program [compile $outdir [bench_text $nets $files $rows] {} [list $netlist {*}$model_files]]
    return [random $outdir $rows $instances $program $seeds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {icarus::main $argv} result options]} {
        puts stderr $result
        exit [expr {[dict get $options -errorcode] eq "USAGE" ? 2 : 1}]
    }
    exit [expr {$result ? 0 : 1}]
}
