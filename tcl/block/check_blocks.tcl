# ==============================================================================
# check_blocks.tcl   dual-rail blocks against their table in Icarus
# ==============================================================================
#
#   tclsh tcl/block/check_blocks.tcl OUTDIR NETLIST ... MODEL ...

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] blocks.tcl]

# The cells' specify delays stay below 0.7 ns and a rail of a block passes
# two cells at most, so each phase gets 10 ns. An edge later than 5 ns into
# a phase fails the block, so that a slow block is never taken as settled.
namespace eval check_blocks {
    variable bench     check_blocks_bench
    variable settle_ps 10000
    variable quiet_ps  5000
    variable ports     {a_0 a_1 b_0 b_1 z_0 z_1}
    variable phases    {power-up "first arrival" "second arrival" "first departure" "second departure"}
}

proc check_blocks::fail {message} {
    error "check_blocks.tcl: $message" {} CHECK_BLOCKS
}

# ==============================================================================
# Sources
# ==============================================================================

proc check_blocks::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

# Returns {blocks models}: blocks as NAME -> {path cells {INSTANCE CELL ...}},
# models as CELL -> path. A file with `celldefine is a cell model.
proc check_blocks::load {files} {
    variable ports
    set blocks [dict create]
    set models [dict create]
    foreach path $files {
        set text [read_text $path]
        set modules [regexp -all -inline {\mmodule\s+([A-Za-z_]\w*)} $text]
        if {[llength $modules] == 0} {
            fail "$path: no module"
        }

        if {[string first `celldefine $text] >= 0} {
            foreach {match cell} $modules {
                if {[dict exists $models $cell]} {
                    fail "$path: cell $cell has a model in [dict get $models $cell] already"
                }
                dict set models $cell $path
            }
            continue
        }

        if {[llength $modules] != 2} {
            fail "$path: a block netlist holds one module, not [expr {[llength $modules] / 2}]"
        }
        set block [lindex $modules 1]
        if {$block ni [blocks::names]} {
            set absent [blocks::absent]
            if {[dict exists $absent $block]} {
                fail "$path: $block has no netlist in the blocks table: [dict get $absent $block]"
            }
            fail "$path: module $block is no block of the table ([join [blocks::names] {, }])"
        }
        if {[dict exists $blocks $block]} {
            fail "$path: block $block is given in [dict get $blocks $block path] already"
        }
        if {![regexp {\mmodule\s+\w+\s*\(([^()]*)\)} $text -> list]} {
            fail "$path: no port list of module $block"
        }
        set found [lsort [lmap port [split $list ,] {string trim $port}]]
        if {$found ne [lsort $ports]} {
            fail "$path: $block has ports [join $found {, }], not [join $ports {, }]"
        }

        set instances {}
        foreach {match cell instance} [regexp -all -inline -line \
                {^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(} $text] {
            if {$cell in {module input output wire}} {
                continue
            }
            lappend instances $instance $cell
        }
        if {[llength $instances] == 0} {
            fail "$path: $block holds no cell"
        }
        dict set blocks $block [dict create path $path cells $instances]
    }
    if {[dict size $blocks] == 0} {
        fail "no block netlist among [join $files]"
    }

    dict for {block record} $blocks {
        dict for {instance cell} [dict get $record cells] {
            set where "instance $instance of $block in [dict get $record path]"
            if {[catch {cells::kind $cell}]} {
                fail "unknown cell $cell, $where: no cell of tcl/cells.tcl"
            }
            if {![dict exists $models $cell]} {
                fail "no model of cell $cell, $where"
            }
        }
    }
    return [list $blocks $models]
}

# ==============================================================================
# Sequences
# ==============================================================================

# Each sequence as {a b arrival departure}, an order being ab or ba
proc check_blocks::sequences {} {
    set result {}
    foreach code {00 01 10 11} {
        lassign [split $code ""] a b
        foreach arrival {ab ba} {
            foreach departure {ab ba} {
                lappend result [list $a $b $arrival $departure]
            }
        }
    }
    return $result
}

proc check_blocks::label {sequence} {
    lassign $sequence a b arrival departure
    return "$a$b in $arrival out $departure"
}

# ==============================================================================
# Testbench
# ==============================================================================

proc check_blocks::bench_text {block netlist sequences} {
    variable bench
    variable settle_ps
    set rule [string repeat = 78]
    set lines [list \
        "// $rule" \
        "// bench.v   sequences of $block for tcl/block/check_blocks.tcl" \
        "// $rule" \
        "// Generated by tcl/block/check_blocks.tcl from $netlist; do not edit." \
        "" \
        "`timescale 1ps / 1ps" \
        "" \
        "module $bench;" \
        "    localparam settle = $settle_ps;"]
    lappend lines {*}[split [string trimright {
    reg     a_0, a_1, b_0, b_1;
    wire    z_0, z_1;
    integer serial, phase;
    time    start;

    BLOCK dut (.a_0(a_0), .a_1(a_1), .b_0(b_0), .b_1(b_1), .z_0(z_0), .z_1(z_1));

    // edges
    always @(z_0)
        $display("edge %0d %0d z_0 %b %0d", serial, phase, z_0, $time - start);

    always @(z_1)
        $display("edge %0d %0d z_1 %b %0d", serial, phase, z_1, $time - start);

    // one rail of a word
    task drive;
        input word, rail, level;
        begin
            case ({word, rail})
                2'b00: a_0 = level;
                2'b01: a_1 = level;
                2'b10: b_0 = level;
                2'b11: b_1 = level;
            endcase
        end
    endtask

    task step;
        input integer stage;
        input word, rail, level;
        begin
            phase = stage;
            start = $time;
            drive(word, rail, level);
            #(settle);
        end
    endtask

    // word 0 is a, word 1 is b
    task run;
        input integer number;
        input a, b, first_in, first_out;
        reg   first_bit, second_bit;
        begin
            serial = number;
            $display("sequence %0d %b%b %s %s", number, a, b,
                     first_in ? "ba" : "ab", first_out ? "ba" : "ab");
            first_bit = first_in ? b : a;
            second_bit = first_in ? a : b;
            step(1, first_in, first_bit, 1'b1);
            step(2, !first_in, second_bit, 1'b1);
            $display("data %0d %b %b", number, z_0, z_1);
            first_bit = first_out ? b : a;
            second_bit = first_out ? a : b;
            step(3, first_out, first_bit, 1'b0);
            step(4, !first_out, second_bit, 1'b0);
            $display("null %0d %b %b", number, z_0, z_1);
        end
    endtask

    initial begin
        serial = 0;
        phase = 0;
        start = 0;
        {a_0, a_1, b_0, b_1} = 4'b0000;
        #(settle);
        $display("null 0 %b %b", z_0, z_1);
}] \n]
    set lines [lmap line $lines {string map [list BLOCK $block] $line}]

    set number 0
    foreach sequence $sequences {
        lassign $sequence a b arrival departure
        incr number
        lappend lines [format "        run(%d, 1'b%d, 1'b%d, 1'b%d, 1'b%d);" $number $a $b \
                           [expr {$arrival eq "ba"}] [expr {$departure eq "ba"}]]
    }
    lappend lines \
        "        \$display(\"end %0d\", $number);" \
        "        \$finish(0);" \
        "    end" \
        "endmodule"
    return [join $lines \n]\n
}

# ==============================================================================
# Runs
# ==============================================================================

proc check_blocks::write_file {path text} {
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc check_blocks::simulate {outdir block netlist model_files sequences} {
    variable bench
    set folder [file join $outdir $block]
    file mkdir $folder
    set bench_path [file join $folder bench.v]
    set program [file join $folder bench.vvp]
    set log [file join $folder run.log]
    write_file $bench_path [bench_text $block $netlist $sequences]
    file delete $program $log

    if {[catch {exec iverilog -g2012 -gspecify -s $bench -o $program \
                    $bench_path $netlist {*}$model_files 2>@1} output]
            || [string trim $output] ne ""} {
        set compile_log [file join $folder compile.log]
        write_file $compile_log $output\n
        fail "iverilog failed on $block ($netlist), see $compile_log:\n[join [lrange [split $output \n] 0 4] \n]"
    }
    set status [catch {exec vvp -n $program 2>@1} output]
    write_file $log $output\n
    if {$status} {
        fail "vvp failed on $block, see $log:\n[join [lrange [split $output \n] end-4 end] \n]"
    }
    return [list $log $output]
}

# ==============================================================================
# Judgement
# ==============================================================================

# Returns {misses early}: misses as {LABEL TEXT} pairs, LABEL empty for the
# block as a whole; early as the labels where an eager rail rose early.
proc check_blocks::judge {block log output sequences} {
    variable quiet_ps
    variable phases

    # log
    set edges [dict create]
    set samples [dict create]
    set announced 0
    set ended 0
    foreach line [split [string trimright $output \n] \n] {
        if {$ended} {
            fail "$log: output after the end: $line"
        }
        if {[regexp {^edge (\d+) ([0-4]) (z_[01]) ([01xz]) (\d+)$} $line -> number phase rail value delay]} {
            if {$number != $announced} {
                fail "$log: edge of sequence $number during sequence $announced: $line"
            }
            dict lappend edges $number [list $phase $rail $value $delay]
        } elseif {[regexp {^sequence (\d+) ([01])([01]) (ab|ba) (ab|ba)$} $line -> number a b arrival departure]} {
            if {$number != $announced + 1 || $number > [llength $sequences]
                    || [list $a $b $arrival $departure] ne [lindex $sequences $number-1]} {
                fail "$log: sequence out of order: $line"
            }
            set announced $number
        } elseif {[regexp {^(data|null) (\d+) ([01xz]) ([01xz])$} $line -> kind number z_0 z_1]} {
            if {$number != $announced || [dict exists $samples $number $kind]} {
                fail "$log: $kind sample out of order: $line"
            }
            dict set samples $number $kind [list $z_0 $z_1]
        } elseif {[regexp {^end (\d+)$} $line -> count]} {
            if {$count != [llength $sequences] || $announced != $count} {
                fail "$log: run ended after sequence $announced of [llength $sequences]"
            }
            set ended 1
        } else {
            fail "$log: unparsed line: $line"
        }
    }
    if {!$ended} {
        fail "$log: run ended before all [llength $sequences] sequences, in sequence $announced"
    }

    set misses {}
    set early {}
    if {![dict exists $samples 0 null] || [dict get $samples 0 null] ne {0 0}} {
        lappend misses "" "outputs not NULL at power-up with every input NULL"
    }
    set eager_rails [blocks::eager_rails $block]
    set number 0
    foreach sequence $sequences {
        incr number
        set label [label $sequence]
        lassign $sequence a b
        set value [blocks::value $block $a $b]
        set want [expr {$value ? {0 1} : {1 0}}]

        # codes
        foreach kind {data null} expected [list $want {0 0}] {
            if {![dict exists $samples $number $kind]} {
                fail "$log: no $kind sample in sequence $number"
            }
            set found [dict get $samples $number $kind]
            if {$found ne $expected} {
                set when [expr {$kind eq "data" ? "both arrivals" : "both departures"}]
                lappend misses $label "z_0 z_1 = [join $found ""] after $when, not [join $expected ""]"
            }
        }

        # edges
        # Only an eager rail may move before the last input; the other rail
        # of an eager block is held to the robust order like any robust rail.
        set moves [dict create z_0 {} z_1 {}]
        foreach edge [expr {[dict exists $edges $number] ? [dict get $edges $number] : {}}] {
            lassign $edge phase rail level delay
            set during [lindex $phases $phase]
            if {$delay > $quiet_ps} {
                lappend misses $label "$rail went to $level $delay ps into the $during, past $quiet_ps ps"
            }
            if {$level ni {0 1}} {
                lappend misses $label "$rail went to $level on the $during"
                continue
            }
            dict lappend moves $rail [list $phase $level]
        }
        dict for {rail found} $moves {
            set expected {}
            if {$rail eq "z_$value"} {
                set expected {{2 1} {4 0}}
                if {$rail in $eager_rails && [llength $found] == 2} {
                    lassign $found rise fall
                    if {[lindex $rise 0] in {1 2} && [lindex $fall 0] in {3 4}} {
                        set expected $found
                    }
                }
            }
            if {$rail in $eager_rails && [lindex $found 0] eq {1 1}} {
                lappend early $label
            }
            if {$found eq $expected} {
                continue
            }
            set text [join [lmap move $found {
                lassign $move phase level
                format "%s on the %s" [expr {$level ? "rose" : "fell"}] [lindex $phases $phase]
            }] ", "]
            if {$found eq ""} {
                set text "never moved"
            }
            if {$rail eq "z_$value"} {
                set after "should rise on the second arrival and fall on the second departure"
                if {$rail in $eager_rails} {
                    set after "should rise on an arrival and fall on a departure"
                }
            } else {
                set after "should stay low"
            }
            lappend misses $label "$rail $text; it $after"
        }
    }

    if {[llength $eager_rails] && [llength $early] == 0} {
        lappend misses "" "eager rail [join $eager_rails { and }] rose early in none of\
                           the [llength $sequences] sequences"
    }
    return [list $misses $early]
}

# ==============================================================================
# Command line
# ==============================================================================

proc check_blocks::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh tcl/block/check_blocks.tcl OUTDIR NETLIST ... MODEL ..." {} USAGE
    }
    set files [lassign $arguments outdir]
    lassign [load $files] blocks models
    set model_files [lsort -unique [dict values $models]]
    set sequences [sequences]

    file mkdir $outdir
    set good 1
    foreach block [blocks::names] {
        if {![dict exists $blocks $block]} {
            continue
        }
        set netlist [dict get $blocks $block path]
        lassign [simulate $outdir $block $netlist $model_files $sequences] log output
        lassign [judge $block $log $output $sequences] misses early

        set style [blocks::style $block]
        set line "check_blocks.tcl: $block $style [llength $sequences] sequences"
        append line [expr {[llength $misses] ? " FAIL" : " pass"}]
        if {$style eq "eager"} {
            append line ", [join [blocks::eager_rails $block] { and }] early in\
                          [llength $early]: [join $early {; }]"
        }
        puts $line
        foreach {label text} $misses {
            if {$label eq ""} {
                puts "check_blocks.tcl: $block: $text"
            } else {
                puts "check_blocks.tcl: $block: $label: $text"
            }
        }
        if {[llength $misses]} {
            set good 0
        }
    }
    return $good
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check_blocks::main $argv} result options]} {
        puts stderr $result
        exit 1
    }
    exit [expr {$result ? 0 : 1}]
}
