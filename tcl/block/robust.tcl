# ==============================================================================
# robust.tcl   robust paths of dual-rail threshold networks
# ==============================================================================
#
#   tclsh tcl/block/robust.tcl ?-top MODULE? ?-lib VERILOG? ... NETWORK ...

set here [file dirname [file normalize [info script]]]
source [file join $here blif2v.tcl]

# The walk of a block of six input signals, 720 orders of 64 codes, took
# 24 s against 0.7 s for five, so a block of more than five input signals
# stops the check with an error.
namespace eval robust {
    variable source      ""
    variable most_inputs 5
    variable most_paths  8
    variable truth       [dict create]
}

proc robust::fail {line message} {
    variable source
    if {$line eq ""} {
        error "robust.tcl: $source: $message" {} ROBUST
    }
    error "robust.tcl: $source:$line: $message" {} ROBUST
}

# An error of a line in another file, such as a module of a -lib file
proc robust::fail_at {file line message} {
    variable source
    set source $file
    fail $line $message
}

# ==============================================================================
# BLIF
# ==============================================================================

# blif2v's messages name its own script, so they are passed on under ours.
proc robust::from_blif2v {command args} {
    variable source
    set blif2v::source $source
    if {[catch {blif2v::$command {*}$args} result]} {
        regsub {^blif2v\.tcl: } $result {} result
        error "robust.tcl: $result" {} ROBUST
    }
    return $result
}

proc robust::read_blif {path text} {
    # A .subckt without its tag has a pin where the tag belongs, which
    # blif2v's parser would take for a garbled tag.
    foreach entry [from_blif2v logical_lines $text] {
        lassign $entry line words
        if {[lindex $words 0] eq ".subckt" && [string first = [lindex $words 2]] >= 0} {
            fail $line "instance of [lindex $words 1] has no tag (.subckt MODEL TAG pin=net ...)"
        }
    }

    set modules {}
    foreach model [from_blif2v parse $text] {
        set instances {}
        foreach instance [dict get $model instances] {
            lassign $instance line target tag pins
            lappend instances [dict create line $line target $target tag $tag pins $pins]
        }
        lappend modules [dict create \
            name      [dict get $model model] \
            format    blif \
            file      $path \
            line      [dict get $model line] \
            inputs    [dict get $model inputs] \
            outputs   [dict get $model outputs] \
            lines     [dict get $model lines] \
            instances $instances]
    }
    return $modules
}

# ==============================================================================
# Verilog
# ==============================================================================

# Returns {TEXT LINE} pairs. Comments and compiler directives are blanked
# with their line breaks kept, so every token keeps its line number.
proc robust::verilog_tokens {text} {
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set comment [string range $text $first $last]
        set blank [string repeat \n [regexp -all \n $comment]]
        set text [string replace $text $first $last " $blank"]
    }
    if {[regexp -indices {/\*} $text span]} {
        set line [expr {[regexp -all \n [string range $text 0 [lindex $span 0]]] + 1}]
        fail $line "comment opened and never closed"
    }
    regsub -all {//[^\n]*} $text "" text
    regsub -all -line {^\s*`.*$} $text "" text

    set tokens {}
    set line 1
    set at 0
    foreach span [regexp -all -indices -inline {[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[A-Za-z0-9_]+|[0-9]+|\S} $text] {
        lassign $span first last
        incr line [regexp -all \n [string range $text $at $first]]
        set at [expr {$first + 1}]
        lappend tokens [list [string range $text $first $last] $line]
    }
    return $tokens
}

# Token reader over robust::tokens, which the parser shares
proc robust::peek {} {
    variable tokens
    variable position
    lindex $tokens $position 0
}

proc robust::here {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        return [lindex $tokens end 1]
    }
    lindex $tokens $position 1
}

proc robust::take {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        fail [lindex $tokens end 1] "file ends inside a statement"
    }
    set token [lindex $tokens $position 0]
    incr position
    return $token
}

proc robust::expect {text} {
    set line [here]
    set token [take]
    if {$token ne $text} {
        fail $line "expected '$text', found '$token'"
    }
}

proc robust::name {what} {
    set line [here]
    set token [take]
    if {[regexp {^[0-9]+'} $token]} {
        fail $line "constant $token as $what: tie a level through tiehl instead"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        fail $line "expected $what, found '$token'"
    }
    if {[blif2v::reserved_by $token] ne ""} {
        fail $line "expected $what, found the keyword '$token'"
    }
    return $token
}

proc robust::read_verilog {path text} {
    variable tokens
    variable position
    set tokens [verilog_tokens $text]
    set position 0
    set modules {}
    while {$position < [llength $tokens]} {
        lappend modules [verilog_module $path]
    }
    if {[llength $modules] == 0} {
        fail "" "no module"
    }
    return $modules
}

proc robust::verilog_module {path} {
    set line [here]
    expect module
    set module [dict create name [name "a module name"] format verilog file $path line $line \
                    inputs {} outputs {} lines {} instances {}]

    # header, with or without directions
    set header {}
    if {[peek] eq "("} {
        take
        set direction ""
        while {[peek] ne ")"} {
            if {[peek] in {input output}} {
                set direction [take]
                if {[peek] eq "wire"} {
                    take
                }
            }
            set port_line [here]
            set port [name "a port name"]
            lappend header $port
            if {$direction ne ""} {
                declare module $port_line $direction $port
            }
            if {[peek] eq ","} {
                take
            } elseif {[peek] ne ")"} {
                fail [here] "expected ',' or ')' in the port list, found '[peek]'"
            }
        }
        take
    }
    expect ";"

    set names [dict create]
    while {[peek] ne "endmodule"} {
        if {[peek] eq ""} {
            fail [dict get $module line] "module [dict get $module name] has no endmodule"
        }
        set line [here]
        set word [take]
        switch -- $word {
            input - output - wire {
                if {[peek] eq "wire"} {
                    take
                }
                if {[peek] eq "\["} {
                    fail $line "bus declaration: every rail is a net of its own"
                }
                while 1 {
                    set net_line [here]
                    set net [name "a net name"]
                    if {$word ne "wire"} {
                        if {$net ni $header} {
                            fail $net_line "$word $net is not in the port list of [dict get $module name]"
                        }
                        declare module $net_line $word $net
                    }
                    if {[peek] eq ";"} {
                        break
                    }
                    expect ","
                }
                take
            }
            default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $word] || [blif2v::reserved_by $word] ne ""} {
                    fail $line "'$word' starts no declaration or instance"
                }
                if {[peek] eq "#"} {
                    fail $line "parameters of $word are not read"
                }
                set instance [name "an instance name"]
                if {[dict exists $names $instance]} {
                    fail $line "instance $instance already on line [dict get $names $instance]"
                }
                dict set names $instance $line
                dict lappend module instances [dict create line $line target $word \
                    name $instance pins [connections $line $instance]]
            }
        }
    }
    take

    foreach port $header {
        if {![dict exists $module lines $port]} {
            fail [dict get $module line] "port $port of [dict get $module name] has no direction"
        }
    }
    return $module
}

proc robust::declare {module_name line direction port} {
    upvar 1 $module_name module
    if {[dict exists $module lines $port]} {
        fail $line "port $port already declared on line [dict get $module lines $port]"
    }
    dict set module lines $port $line
    dict lappend module ${direction}s $port
}

# Named connections only, so that a swapped pin can never pass unseen
proc robust::connections {line instance} {
    expect "("
    set pins [dict create]
    if {[peek] eq ")"} {
        take
        expect ";"
        return $pins
    }
    while 1 {
        set pin_line [here]
        if {[peek] ne "."} {
            fail $pin_line "connections of $instance are not by name (.pin(net))"
        }
        take
        set pin [name "a pin name"]
        if {[dict exists $pins $pin]} {
            fail $pin_line "pin $pin of $instance given twice"
        }
        expect "("
        if {[peek] eq ")"} {
            dict set pins $pin ""
        } else {
            dict set pins $pin [name "a net name"]
        }
        expect ")"
        if {[peek] eq ")"} {
            break
        }
        expect ","
    }
    take
    expect ";"
    return $pins
}

# ==============================================================================
# Hierarchy
# ==============================================================================

proc robust::read_file {path} {
    variable source
    set source $path
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "" "cannot read the file"
    }
    set text [read $channel]
    close $channel
    switch -- [file extension $path] {
        .blif   { return [read_blif $path $text] }
        .v      { return [read_verilog $path $text] }
        default { fail "" "neither BLIF (.blif) nor Verilog (.v)" }
    }
}

# Returns the modules by name, refusing a name defined twice
proc robust::collect {modules} {
    set result [dict create]
    foreach module $modules {
        set name [dict get $module name]
        if {[dict exists $result $name]} {
            set first [dict get $result $name]
            fail_at [dict get $module file] [dict get $module line] \
                "module $name already defined in [dict get $first file]:[dict get $first line]"
        }
        dict set result $name $module
    }
    return $result
}

# The module that -top names, or the one module of the network's own file
# that no module instantiates
proc robust::top_module {path own modules top} {
    variable source
    set source $path
    if {$top ne ""} {
        if {![dict exists $modules $top]} {
            fail "" "no module $top"
        }
        return $top
    }
    set used {}
    dict for {name module} $modules {
        foreach instance [dict get $module instances] {
            lappend used [dict get $instance target]
        }
    }
    set roots {}
    foreach name $own {
        if {$name ni $used} {
            lappend roots $name
        }
    }
    if {[llength $roots] == 0} {
        fail "" "every module is instantiated by another, so they form a loop; name the top with -top"
    }
    if {[llength $roots] != 1} {
        fail "" "modules [join $roots {, }] are instantiated by none; name the top with -top"
    }
    return [lindex $roots 0]
}

# Library cell of an instance's target, a module name, or skip for a cell
# without signal pins. BLIF may also give ATN_OPT's gMN[wW]xD models, whose
# drive does not change the function.
proc robust::resolve {module line target modules} {
    if {[dict exists $modules $target]} {
        return [list module $target]
    }
    if {$target in [cells::names]} {
        if {[cells::kind $target] in {tap fill}} {
            return [list skip $target]
        }
        return [list cell $target]
    }
    if {[dict get $module format] eq "blif"
            && [regexp {^(g[0-9]+(?:w[0-9]+)?)x[0-9]+$} $target -> family]} {
        foreach cell [cells::logic_cells] {
            if {[regexp {^(.*)x[0-9]+$} $cell -> cell_family] && $cell_family eq $family} {
                return [list cell $cell]
            }
        }
    }
    fail_at [dict get $module file] $line "unknown cell '$target'"
}

# Tag of a cell instance named u_TAG_NET, NET being the net on one of its
# outputs, or of a module instance named u_TAG
proc robust::verilog_tag {kind name outputs} {
    if {$kind eq "module"} {
        if {[regexp {^u_(.+)$} $name -> tag]} {
            return $tag
        }
        return ""
    }
    foreach net $outputs {
        set tail _$net
        if {$net ne "" && [string match u_?*$tail $name]} {
            return [string range $name 2 end-[string length $tail]]
        }
    }
    return ""
}

# Appends the cell instances of a module to the network's list, nets and
# tags of a submodule prefixed with its tag and a slash.
proc robust::flatten {modules name prefix ports path result_name} {
    upvar 1 $result_name result
    set module [dict get $modules $name]
    set file [dict get $module file]
    lappend path $name

    foreach instance [dict get $module instances] {
        set line [dict get $instance line]
        set pins [dict get $instance pins]
        lassign [resolve $module $line [dict get $instance target] $modules] kind target
        if {$kind eq "skip"} {
            continue
        }
        if {$kind eq "module"} {
            if {$target in $path} {
                fail_at $file $line "module $target instantiates itself: [join [concat $path $target] { -> }]"
            }
            set sub [dict get $modules $target]
            set inputs [dict get $sub inputs]
            set outputs [dict get $sub outputs]
        } else {
            set inputs [cells::inputs $target]
            set outputs [cells::outputs $target]
        }

        foreach pin [dict keys $pins] {
            if {$pin ni $inputs && $pin ni $outputs} {
                fail_at $file $line "$target has no pin '$pin' (pins [join [concat $inputs $outputs] {, }])"
            }
        }
        set required [concat $inputs $outputs]
        if {$kind eq "cell" && [cells::kind $target] eq "tie"} {
            set required {}
        }
        foreach pin $required {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                fail_at $file $line "pin $pin of $target is not connected"
            }
        }

        if {[dict get $module format] eq "blif"} {
            set tag [dict get $instance tag]
            dict set instance name u_$tag
            if {$kind eq "cell"} {
                dict set instance name u_${tag}_[dict get $pins [lindex $outputs 0]]
            }
        } else {
            set driven [lmap pin $outputs {expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}}]
            set tag [verilog_tag $kind [dict get $instance name] $driven]
            if {$tag eq ""} {
                set form [expr {$kind eq "module" ? "u_TAG" : "u_TAG_NET, NET on an output"}]
                fail_at $file $line "instance [dict get $instance name] has no tag ($form)"
            }
        }

        set mapped [dict create]
        dict for {pin net} $pins {
            if {$net eq ""} {
                continue
            }
            if {[dict exists $ports $net]} {
                dict set mapped $pin [dict get $ports $net]
            } else {
                dict set mapped $pin $prefix$net
            }
        }

        if {$kind eq "module"} {
            flatten $modules $target $prefix$tag/ $mapped $path result
            continue
        }
        lappend result [dict create file $file line $line cell $target tag $prefix$tag \
            name $prefix[dict get $instance name] pins $mapped]
    }
}

proc robust::network {path libraries top} {
    set own [read_file $path]
    set all $own
    foreach library $libraries {
        if {[file normalize $library] ne [file normalize $path]} {
            lappend all {*}[read_file $library]
        }
    }
    set modules [collect $all]
    set top [top_module $path [lmap module $own {dict get $module name}] $modules $top]
    set module [dict get $modules $top]

    set ports [dict create]
    foreach net [concat [dict get $module inputs] [dict get $module outputs]] {
        dict set ports $net $net
    }
    set instances {}
    flatten $modules $top "" $ports {} instances
    if {[llength $instances] == 0} {
        fail_at [dict get $module file] [dict get $module line] "module $top holds no cell"
    }
    return [dict create top $top file [dict get $module file] lines [dict get $module lines] \
                inputs [dict get $module inputs] outputs [dict get $module outputs] \
                instances $instances]
}

# ==============================================================================
# Blocks and signals
# ==============================================================================

proc robust::rail {net} {
    if {[regexp {^(.+)_([01])$} $net -> signal value]} {
        return [list $signal $value]
    }
    return {}
}

proc robust::done_tag {tag} {
    expr {"done" in [split $tag /]}
}

proc robust::instance {network index} {
    lindex [dict get $network instances] $index
}

proc robust::fail_instance {instance message} {
    fail_at [dict get $instance file] [dict get $instance line] $message
}

# Fails at the line that declares or drives a net
proc robust::fail_net {network net message} {
    set driver [dict get $network drivers $net]
    if {$driver eq "input"} {
        fail_at [dict get $network file] [dict get $network lines $net] $message
    }
    fail_instance [instance $network $driver] $message
}

proc robust::owner {network net} {
    set driver [dict get $network drivers $net]
    expr {$driver eq "input" ? "input" : [dict get [instance $network $driver] tag]}
}

proc robust::describe {owner} {
    expr {$owner eq "input" ? "the input ports" : "block $owner"}
}

proc robust::readers {network net} {
    set readers [dict get $network readers]
    expr {[dict exists $readers $net] ? [dict get $readers $net] : {}}
}

# Driver of every net, the instance's index or input, and its readers
proc robust::connect {network} {
    set drivers [dict create]
    set readers [dict create]
    foreach net [dict get $network inputs] {
        dict set drivers $net input
    }
    set index 0
    foreach instance [dict get $network instances] {
        set outputs [cells::outputs [dict get $instance cell]]
        dict for {pin net} [dict get $instance pins] {
            if {$pin ni $outputs} {
                dict lappend readers $net $index
                continue
            }
            if {[dict exists $drivers $net]} {
                set first [dict get $drivers $net]
                set by [expr {$first eq "input" ? "the input port" : [dict get [instance $network $first] name]}]
                fail_instance $instance "net $net driven twice: by [dict get $instance name] and by $by"
            }
            dict set drivers $net $index
        }
        incr index
    }

    dict for {net list} $readers {
        if {![dict exists $drivers $net]} {
            set instance [instance $network [lindex $list 0]]
            set what [expr {[rail $net] eq "" ? "net" : "rail"}]
            fail_instance $instance "$what $net read by [dict get $instance name] has no driver"
        }
    }
    foreach net [dict get $network outputs] {
        if {![dict exists $drivers $net]} {
            fail_at [dict get $network file] [dict get $network lines $net] "output $net has no driver"
        }
    }
    dict set network drivers $drivers
    dict set network readers $readers
    return $network
}

# Instances by tag, with the nets each block reads from outside and the nets
# it drives that leave it: to an output port, another block or nowhere
proc robust::group {network} {
    set blocks [dict create]
    set index 0
    foreach instance [dict get $network instances] {
        set tag [dict get $instance tag]
        if {![done_tag $tag] && [cells::kind [dict get $instance cell]] ni {threshold buffer}} {
            fail_instance $instance "[dict get $instance cell] [dict get $instance name] in block $tag:\
                an inverter or tie carries no rail, so it belongs to the completion detector (tag done)"
        }
        if {![dict exists $blocks $tag]} {
            dict set blocks $tag [dict create members {} input_nets {} output_nets {} \
                                      done [done_tag $tag] inputs {} outputs {}]
        }
        dict set blocks $tag members [linsert [dict get $blocks $tag members] end $index]
        incr index
    }

    dict for {tag record} $blocks {
        set inputs {}
        set outputs {}
        foreach index [dict get $record members] {
            set instance [instance $network $index]
            set cell_outputs [cells::outputs [dict get $instance cell]]
            dict for {pin net} [dict get $instance pins] {
                if {$pin ni $cell_outputs} {
                    if {[owner $network $net] ne $tag && $net ni $inputs} {
                        lappend inputs $net
                    }
                    continue
                }
                set leaves [expr {$net in [dict get $network outputs] || [readers $network $net] eq ""}]
                foreach reader [readers $network $net] {
                    if {[dict get [instance $network $reader] tag] ne $tag} {
                        set leaves 1
                    }
                }
                if {$leaves && $net ni $outputs} {
                    lappend outputs $net
                }
            }
        }
        dict set blocks $tag input_nets $inputs
        dict set blocks $tag output_nets $outputs
    }
    dict set network blocks $blocks
    return $network
}

# Dual-rail signals of the input ports and the data blocks, each with both
# rails from one driver, and the blocks that read each
proc robust::pair {network} {
    set signals [dict create]
    foreach net [dict get $network inputs] {
        set pair [rail $net]
        if {$pair ne "" && ![dict exists $signals [lindex $pair 0]]} {
            dict set signals [lindex $pair 0] $net
        }
    }
    dict for {tag record} [dict get $network blocks] {
        if {[dict get $record done]} {
            continue
        }
        set inputs {}
        foreach net [dict get $record input_nets] {
            set pair [rail $net]
            if {$pair eq ""} {
                fail_instance [reader_in $network $net $tag] "net $net read by block $tag is no rail (NAME_0, NAME_1)"
            }
            if {[owner $network $net] ne "input" && [done_tag [owner $network $net]]} {
                fail_instance [reader_in $network $net $tag] "block $tag reads $net from the completion detector"
            }
            if {[lindex $pair 0] ni $inputs} {
                lappend inputs [lindex $pair 0]
            }
        }
        set outputs {}
        foreach net [dict get $record output_nets] {
            set pair [rail $net]
            if {$pair eq ""} {
                fail_net $network $net "net $net leaves block $tag but is no rail (NAME_0, NAME_1)"
            }
            if {[lindex $pair 0] ni $outputs} {
                lappend outputs [lindex $pair 0]
            }
            if {![dict exists $signals [lindex $pair 0]]} {
                dict set signals [lindex $pair 0] $net
            }
        }
        dict set network blocks $tag inputs $inputs
        dict set network blocks $tag outputs $outputs
    }

    # both rails from one driver
    dict for {signal known} $signals {
        foreach value {0 1} {
            set net ${signal}_$value
            if {![dict exists $network drivers $net]} {
                fail_net $network $known "signal $signal has rail $known but no $net"
            }
            set owner [owner $network $net]
            if {$owner ne [owner $network $known]} {
                fail_net $network $net "rails of $signal come from [describe $owner]\
                    and [describe [owner $network $known]]"
            }
        }
    }

    # readers by block, the completion detector among them
    set read_by [dict create]
    foreach signal [dict keys $signals] {
        dict set read_by $signal {}
    }
    dict for {tag record} [dict get $network blocks] {
        foreach net [dict get $record input_nets] {
            set pair [rail $net]
            if {$pair eq "" || ![dict exists $read_by [lindex $pair 0]]} {
                continue
            }
            if {$tag ni [dict get $read_by [lindex $pair 0]]} {
                dict lappend read_by [lindex $pair 0] $tag
            }
        }
    }
    dict set network signals $read_by
    return $network
}

proc robust::reader_in {network net tag} {
    foreach index [readers $network $net] {
        set instance [instance $network $index]
        if {[dict get $instance tag] eq $tag} {
            return $instance
        }
    }
}

# ==============================================================================
# Sequence walk
# ==============================================================================

# Output of a cell for an input vector: 0, 1 or hold
proc robust::evaluate {cell vector} {
    variable truth
    if {![dict exists $truth $cell]} {
        dict set truth $cell [cells::truth_table $cell]
    }
    dict get $truth $cell $vector
}

# Cells of a block in the order their inputs settle
proc robust::ordered {network tag} {
    set instances [dict get $network instances]
    set members [dict get $network blocks $tag members]
    set drivers [dict get $network drivers]
    set placed {}
    set left $members
    while {[llength $left]} {
        set next {}
        foreach index $left {
            set instance [lindex $instances $index]
            set ready 1
            foreach pin [cells::inputs [dict get $instance cell]] {
                set driver [dict get $drivers [dict get $instance pins $pin]]
                if {$driver in $members && $driver ni $placed} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend placed $index
            } else {
                lappend next $index
            }
        }
        if {[llength $next] == [llength $left]} {
            fail_instance [lindex $instances [lindex $next 0]] \
                "block $tag holds a loop of cells, which the walk cannot order"
        }
        set left $next
    }
    lmap index $placed {
        set instance [lindex $instances $index]
        set cell [dict get $instance cell]
        list $cell [lmap pin [cells::inputs $cell] {dict get $instance pins $pin}] \
            [dict get $instance pins [cells::outputs $cell]]
    }
}

proc robust::settle {cells values} {
    foreach entry $cells {
        lassign $entry cell nets output
        set vector [join [lmap net $nets {dict get $values $net}] ""]
        set value [evaluate $cell $vector]
        if {$value ne "hold"} {
            dict set values $output $value
        }
    }
    return $values
}

proc robust::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

proc robust::factorial {n} {
    expr {$n <= 1 ? 1 : $n * [factorial [expr {$n - 1}]]}
}

# Walks every code, order of arrival and order of departure of the block's
# input signals from NULL. Returns the count of sequences and, per output
# rail that moved early, the sequences in which it rose before the last
# arrival and fell before the last departure.
proc robust::walk {network tag} {
    variable most_inputs
    set record [dict get $network blocks $tag]
    set instances [dict get $network instances]
    set first [lindex $instances [lindex [dict get $record members] 0]]
    set inputs [dict get $record inputs]
    set count [llength $inputs]
    if {$count > $most_inputs} {
        fail_instance $first "block $tag reads $count signals, more than the $most_inputs the walk takes"
    }
    set rails {}
    foreach signal [dict get $record outputs] {
        lappend rails ${signal}_0 ${signal}_1
    }
    set cells [ordered $network $tag]

    # Every cell of a data block is a positive threshold gate or a buffer, so
    # with every input NULL each cell is low again, and each sequence can
    # start from power-up.
    set null [dict create]
    foreach signal $inputs {
        dict set null ${signal}_0 0
        dict set null ${signal}_1 0
    }
    foreach entry $cells {
        dict set null [lindex $entry 2] 0
    }

    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    set orders [permutations $indices]
    set departures [dict create]
    set rises [dict create]
    set falls [dict create]
    set sequences 0
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set bits [lmap index $indices {expr {($code >> ($count - 1 - $index)) & 1}}]
        foreach order $orders {

            # arrivals
            set values $null
            set early {}
            set step 0
            foreach index $order {
                incr step
                dict set values [lindex $inputs $index]_[lindex $bits $index] 1
                set values [settle $cells $values]
                if {$step < $count} {
                    foreach net $rails {
                        if {[dict get $values $net] && $net ni $early} {
                            lappend early $net
                        }
                    }
                }
            }
            foreach signal [dict get $record outputs] {
                set pair [dict get $values ${signal}_0][dict get $values ${signal}_1]
                if {$pair ni {01 10}} {
                    set arrived [join [lmap index $order {
                        format %s=%s [lindex $inputs $index] [lindex $bits $index]}] ", "]
                    fail_instance $first "block $tag holds $signal at $pair (rails _0 _1) once $arrived have\
                        arrived, which is no code"
                }
            }
            foreach net $early {
                dict incr rises $net [factorial $count]
            }

            # departures, once per state the arrivals leave
            if {![dict exists $departures $values]} {
                set result {}
                foreach order $orders {
                    set after $values
                    set fallen {}
                    set step 0
                    foreach index $order {
                        incr step
                        dict set after [lindex $inputs $index]_[lindex $bits $index] 0
                        set after [settle $cells $after]
                        if {$step < $count} {
                            foreach net $rails {
                                if {[dict get $values $net] && ![dict get $after $net] && $net ni $fallen} {
                                    lappend fallen $net
                                }
                            }
                        }
                    }
                    lappend result $fallen
                }
                dict set departures $values $result
            }
            foreach fallen [dict get $departures $values] {
                foreach net $fallen {
                    dict incr falls $net
                }
                incr sequences
            }
        }
    }

    set early [dict create]
    foreach net $rails {
        set rise [expr {[dict exists $rises $net] ? [dict get $rises $net] : 0}]
        set fall [expr {[dict exists $falls $net] ? [dict get $falls $net] : 0}]
        if {$rise || $fall} {
            dict set early $net [list $rise $fall]
        }
    }
    list $sequences $early
}

# ==============================================================================
# Robust paths
# ==============================================================================

proc robust::robust_block {network tag} {
    set record [dict get $network blocks $tag]
    expr {[dict get $record done] || [dict get $record class] eq "robust"}
}

proc robust::output_signal {network signal} {
    expr {"${signal}_0" in [dict get $network outputs] || "${signal}_1" in [dict get $network outputs]}
}

proc robust::readers_of {network signal} {
    dict get $network signals $signal
}

# Robust path of every signal that has one, as a list of blocks, empty for
# an output; grown backwards from the outputs and the completion detector
proc robust::robust_paths {network} {
    set paths [dict create]
    foreach signal [dict keys [dict get $network signals]] {
        if {[output_signal $network $signal]} {
            dict set paths $signal {}
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach signal [dict keys [dict get $network signals]] {
            if {[dict exists $paths $signal]} {
                continue
            }
            foreach tag [readers_of $network $signal] {
                if {![robust_block $network $tag]} {
                    continue
                }
                set block [dict get $network blocks $tag]
                if {[dict get $block done]} {
                    dict set paths $signal [list $tag]
                    set grown 1
                    break
                }
                foreach next [dict get $block outputs] {
                    if {[dict exists $paths $next]} {
                        dict set paths $signal [concat [list $tag] [dict get $paths $next]]
                        set grown 1
                        break
                    }
                }
                if {[dict exists $paths $signal]} {
                    break
                }
            }
        }
    }
    return $paths
}

# Every path of blocks from a signal to an output, up to most_paths
proc robust::all_paths {network signal {seen {}}} {
    variable most_paths
    set result {}
    foreach tag [readers_of $network $signal] {
        if {$tag in $seen} {
            continue
        }
        set block [dict get $network blocks $tag]
        if {[dict get $block done]} {
            lappend result [list $tag]
            continue
        }
        foreach next [dict get $block outputs] {
            if {[output_signal $network $next]} {
                lappend result [list $tag]
            }
            foreach tail [all_paths $network $next [concat $seen $tag]] {
                lappend result [concat [list $tag] $tail]
            }
        }
        if {[llength $result] >= $most_paths} {
            return [lrange $result 0 $most_paths-1]
        }
    }
    return $result
}

proc robust::path_text {network path} {
    join [lmap tag $path {
        set block [dict get $network blocks $tag]
        if {[dict get $block done]} {
            set tag
        } else {
            format "%s (%s)" $tag [dict get $block class]
        }
    }] " -> "
}

# ==============================================================================
# Report
# ==============================================================================

proc robust::table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell [lrange $row 0 end-1] {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    foreach row $rows {
        set line "  "
        foreach cell $row width [concat $widths 0] {
            append line "  " [format %-*s $width $cell]
        }
        puts [string trimright $line]
    }
}

# Returns 1 when every signal has a robust path
proc robust::check {path libraries top} {
    set start [clock microseconds]
    set network [pair [group [connect [network $path $libraries $top]]]]

    # classes
    set rows [list {block class sequences inputs outputs "early rails"}]
    set eager 0
    dict for {tag record} [dict get $network blocks] {
        if {[dict get $record done]} {
            set inputs {}
            foreach net [dict get $record input_nets] {
                set pair [rail $net]
                set name [expr {$pair eq "" ? $net : [lindex $pair 0]}]
                if {$name ni $inputs} {
                    lappend inputs $name
                }
            }
            set outputs {}
            foreach net [dict get $record output_nets] {
                if {$net in [dict get $network outputs] || [dict exists $network readers $net]} {
                    lappend outputs $net
                }
            }
            lappend rows [list $tag done - [join $inputs] [join $outputs] "completion detector, robust"]
            dict set network blocks $tag class done
            continue
        }
        lassign [walk $network $tag] sequences early
        set class [expr {[dict size $early] ? "eager" : "robust"}]
        incr eager [expr {$class eq "eager"}]
        dict set network blocks $tag class $class
        set moves [join [lmap {net counts} $early {
            format "%s rose early in %d, fell early in %d" $net {*}$counts}] "; "]
        lappend rows [list $tag $class $sequences [join [dict get $record inputs]] \
                          [join [dict get $record outputs]] $moves]
    }

    # signals
    set paths [robust_paths $network]
    set orphans {}
    set signal_rows [list {signal "robust path"}]
    foreach signal [dict keys [dict get $network signals]] {
        if {[dict exists $paths $signal]} {
            set through [dict get $paths $signal]
            lappend signal_rows [list $signal [expr {[llength $through] ? [join $through " -> "] : "output"}]]
            continue
        }
        lappend orphans $signal
        set found [all_paths $network $signal]
        set text [expr {[llength $found] ? "none; paths: [join [lmap one $found {path_text $network $one}] {; }]" \
                                          : "none; reaches no output"}]
        lappend signal_rows [list $signal $text]
    }

    set seconds [format %.2f [expr {([clock microseconds] - $start) / 1e6}]]
    puts "robust.tcl: $path, top [dict get $network top]"
    table $rows
    table $signal_rows
    set blocks [dict size [dict get $network blocks]]
    set total [dict size [dict get $network signals]]
    if {[llength $orphans]} {
        puts "robust.tcl: $path: FAIL, [llength $orphans] of $total signals without a robust path:\
              [join $orphans {, }] (blocks $blocks, eager $eager, $seconds s)"
        return 0
    }
    puts "robust.tcl: $path: pass, $total signals each with a robust path (blocks $blocks, eager $eager,\
          $seconds s)"
    return 1
}

# ==============================================================================
# Command line
# ==============================================================================

proc robust::main {arguments} {
    set top ""
    set libraries {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            error "robust.tcl: $option takes a value" {} USAGE
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -top    { set top $value }
            -lib    { lappend libraries $value }
            default { error "robust.tcl: unknown option $option" {} USAGE }
        }
    }
    if {[llength $arguments] == 0} {
        error "usage: tclsh tcl/block/robust.tcl ?-top MODULE? ?-lib VERILOG? ... NETWORK ..." {} USAGE
    }

    # each network on its own, so one error does not hide the others
    set good 1
    foreach path $arguments {
        if {[catch {check $path $libraries $top} result options]} {
            if {[dict get $options -errorcode] ne "ROBUST"} {
                return -options $options $result
            }
            puts stderr $result
            set good 0
        } elseif {!$result} {
            set good 0
        }
    }
    return $good
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {robust::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    exit [expr {$result ? 0 : 1}]
}
