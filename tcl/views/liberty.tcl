# ==============================================================================
# liberty.tcl   Liberty reader and table queries
# ==============================================================================

# A group is a dict with these keys:
#   type        group type (library, cell, pin, timing, cell_rise, ...)
#   names       names in its parentheses, quotes removed
#   source      file and line that opened it, for messages
#   attributes  simple attributes, name to value
#   complex     complex attributes in file order, each {name arguments line}
#   groups      child groups in file order
# Values are kept as text, so queries convert and check numbers themselves.

namespace eval liberty {
    variable tokens {}
    variable index  0
    variable path   ""

    # A quoted string closed on its line, a lone quote that opens one
    # running on, a comment start, a backslash, punctuation, a word, and any
    # other character. A slash takes part in a word only when no star
    # follows it, so "a/*" ends the word before the comment.
    variable word_pattern  {^(?:[^\s{}():;,"\\/]|/[^*\s{}():;,"\\])+$}
    variable token_pattern {"(?:[^"\\]|\\.)*"|"|/\*|\\|[{}():;,]|(?:[^\s{}():;,"\\/]|/[^*\s{}():;,"\\])+|\S}
    variable string_pattern {\A"((?:[^"\\\n]|\\[ \t\r]*\n|\\.)*)"}
}

# ==============================================================================
# Errors
# ==============================================================================

proc liberty::fail {where message} {
    return -code error -errorcode {LIBERTY} "liberty: $where: $message"
}

proc liberty::describe {group} {
    set names [dict get $group names]
    if {[llength $names] == 0} {
        return "[dict get $group type] ()"
    }
    return "[dict get $group type] ([join $names {, }])"
}

proc liberty::fail_in {group message} {
    fail [dict get $group source] "[describe $group]: $message"
}

# ==============================================================================
# Tokens
# ==============================================================================

# Quoted text: a backslash before the line end continues the string, and
# any other backslash escapes the next character.
proc liberty::unquote {body} {
    regsub -all {\\[ \t\r]*\n[ \t]*} $body " " body
    regsub -all {\\(.)} $body {\1} body
    return $body
}

# Each token is {kind text line}, where kind is word, string or the
# punctuation character itself. Lines are scanned whole by one regexp each,
# because a loop over characters is slow in Tcl, and a string or comment
# that runs on pulls in the next lines and the scan resumes after it.
proc liberty::tokenize {text where} {
    variable token_pattern
    variable string_pattern
    variable word_pattern

    set tokens {}
    set lines [split $text \n]
    set count [llength $lines]
    set number 0
    set current [lindex $lines 0]
    while {$number < $count} {
        set line [expr {$number + 1}]
        set resumed 0
        foreach match [regexp -all -inline -indices $token_pattern $current] {
            lassign $match first last
            set piece [string range $current $first $last]
            switch -glob -- $piece {
                {"} {
                    while {![regexp -start $first -indices $string_pattern $current whole body]} {
                        if {![regexp {\\[ \t\r]*$} $current] || $number + 1 >= $count} {
                            fail $where:$line "string is not terminated on its line"
                        }
                        incr number
                        append current \n [lindex $lines $number]
                    }
                    lappend tokens [list string [unquote [string range $current {*}$body]] $line]
                    set current [string range $current [lindex $whole 1]+1 end]
                    set resumed 1
                    break
                }
                {/\*} {
                    set close [string first "*/" $current [expr {$first + 2}]]
                    while {$close < 0} {
                        incr number
                        if {$number >= $count} {
                            fail $where:$line "comment is not closed"
                        }
                        set current [lindex $lines $number]
                        set close [string first "*/" $current]
                    }
                    set current [string range $current $close+2 end]
                    set resumed 1
                    break
                }
                {\\} {
                    if {![regexp {^[ \t\r]*$} [string range $current $last+1 end]]} {
                        fail $where:$line "backslash not at the end of a line"
                    }
                }
                {"*} {
                    lappend tokens [list string [unquote [string range $piece 1 end-1]] $line]
                }
                {[\{\}():;,]} {
                    lappend tokens [list $piece $piece $line]
                }
                default {
                    if {[string length $piece] == 1 && ![regexp $word_pattern $piece]} {
                        fail $where:$line "unexpected character '$piece'"
                    }
                    lappend tokens [list word $piece $line]
                }
            }
        }
        if {!$resumed} {
            incr number
            set current [lindex $lines $number]
        }
    }
    return $tokens
}

# ==============================================================================
# Parser
# ==============================================================================

proc liberty::peek {} {
    variable tokens
    variable index
    lindex $tokens $index
}

proc liberty::next_token {} {
    variable tokens
    variable index
    set token [lindex $tokens $index]
    incr index
    return $token
}

proc liberty::at_end {} {
    variable tokens
    variable index
    expr {$index >= [llength $tokens]}
}

proc liberty::token_text {token} {
    if {[lindex $token 0] eq "string"} {
        return "\"[lindex $token 1]\""
    }
    lindex $token 1
}

proc liberty::last_line {} {
    variable tokens
    lindex $tokens end 2
}

# Demands a token of one of the kinds, naming what was expected
proc liberty::expect {kinds what} {
    variable path
    if {[at_end]} {
        fail $path:[last_line] "file ends where $what was expected"
    }
    set token [next_token]
    if {[lindex $token 0] ni $kinds} {
        fail $path:[lindex $token 2] "expected $what, found '[token_text $token]'"
    }
    return $token
}

# Arguments between parentheses, the opening one already read
proc liberty::arguments {} {
    set result {}
    if {[lindex [peek] 0] eq ")"} {
        next_token
        return $result
    }
    while 1 {
        lappend result [lindex [expect {word string} "a value"] 1]
        set token [expect {, )} "',' or ')'"]
        if {[lindex $token 0] eq ")"} {
            return $result
        }
    }
}

proc liberty::new_group {type names line} {
    variable path
    dict create type $type names $names source $path:$line \
        attributes {} complex {} groups {}
}

# Statements of a group up to its closing brace
proc liberty::body {group} {
    variable path
    set opened [dict get $group source]
    while 1 {
        if {[at_end]} {
            fail $opened "[describe $group] is not closed before the end of the file"
        }
        set token [next_token]
        lassign $token kind name line
        if {$kind eq "\}"} {
            return $group
        }
        if {$kind ne "word"} {
            fail $path:$line "expected an attribute or group, found '[token_text $token]'"
        }

        set token [expect {: (} "':' or '(' after '$name'"]
        if {[lindex $token 0] eq ":"} {
            set value [lindex [expect {word string} "a value for '$name'"] 1]
            expect {;} "';' after the value of '$name'"
            if {[dict exists $group attributes $name]} {
                fail $path:$line "attribute '$name' is given twice in [describe $group]"
            }
            dict set group attributes $name $value
            continue
        }

        set values [arguments]
        set token [expect [list \{ \;] "'\{' or ';' after '$name (...)'"]
        if {[lindex $token 0] eq ";"} {
            dict lappend group complex [list $name $values $line]
        } else {
            dict lappend group groups [body [new_group $name $values $line]]
        }
    }
}

# ==============================================================================
# Reading
# ==============================================================================

# The top group of the text, normally the library
proc liberty::parse {text {where <text>}} {
    variable tokens
    variable index
    variable path

    set path $where
    set tokens [tokenize $text $where]
    set index 0
    if {[at_end]} {
        fail $where:1 "no group in the file"
    }

    lassign [expect word "a group name"] kind type line
    expect ( "'(' after '$type'"
    set names [arguments]
    expect [list \{] "'\{' after '$type (...)'"
    set top [body [new_group $type $names $line]]

    if {![at_end]} {
        set token [peek]
        fail $where:[lindex $token 2] "'[token_text $token]' after the end of [describe $top]"
    }
    set tokens {}
    return $top
}

proc liberty::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail $path "no such readable file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    parse $text $path
}

# ==============================================================================
# Group queries
# ==============================================================================

proc liberty::children {group type} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend result $child
        }
    }
    return $result
}

# Exactly one child of the type, with the name among its names if given
proc liberty::child {group type {name ""}} {
    set found {}
    foreach child [children $group $type] {
        if {$name eq "" || $name in [dict get $child names]} {
            lappend found $child
        }
    }
    set label [expr {$name eq "" ? $type : "$type ($name)"}]
    if {[llength $found] == 0} {
        fail_in $group "no $label"
    }
    if {[llength $found] > 1} {
        fail_in $group "[llength $found] groups $label, expected one"
    }
    lindex $found 0
}

proc liberty::has_attribute {group name} {
    dict exists $group attributes $name
}

proc liberty::attribute {group name} {
    if {![has_attribute $group $name]} {
        fail_in $group "no attribute '$name'"
    }
    dict get $group attributes $name
}

proc liberty::check_number {group what text} {
    set text [string trim $text]
    if {![string is double -strict $text]} {
        fail_in $group "$what '$text' is not a number"
    }
    return $text
}

proc liberty::number {group name} {
    check_number $group "attribute '$name'" [attribute $group $name]
}

# Argument lists of every complex attribute of the name, in file order
proc liberty::complex {group name} {
    set result {}
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            lappend result [lindex $entry 1]
        }
    }
    if {[llength $result] == 0} {
        fail_in $group "no complex attribute '$name'"
    }
    return $result
}

proc liberty::has_complex {group name} {
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            return 1
        }
    }
    return 0
}

# ==============================================================================
# Library queries
# ==============================================================================

proc liberty::cell {library cell} {
    child $library cell $cell
}

proc liberty::pin {library cell pin} {
    child [liberty::cell $library $cell] pin $pin
}

proc liberty::area {library cell} {
    number [liberty::cell $library $cell] area
}

proc liberty::capacitance {library cell pin} {
    number [liberty::pin $library $cell $pin] capacitance
}

# Timing groups of an output pin whose related_pin names the input
proc liberty::timing_groups {library cell pin related} {
    set output [liberty::pin $library $cell $pin]
    set result {}
    foreach timing [children $output timing] {
        if {[has_attribute $timing related_pin]
            && $related in [split [attribute $timing related_pin]]} {
            lappend result $timing
        }
    }
    if {[llength $result] == 0} {
        fail_in $output "no timing group with related_pin '$related'"
    }
    return $result
}

# Template of a table by name, from any *_template group of the library
proc liberty::template {library name} {
    set found {}
    foreach group [dict get $library groups] {
        if {[string match *_template [dict get $group type]]
            && $name in [dict get $group names]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        fail_in $library "[llength $found] templates named '$name', expected one"
    }
    lindex $found 0
}

# One comma-separated list of numbers
proc liberty::numbers {group what text} {
    set result {}
    foreach item [split $text ,] {
        lappend result [check_number $group $what $item]
    }
    return $result
}

# An index from the table itself, else from its template
proc liberty::index {table template axis} {
    foreach group [list $table $template] {
        if {$group ne "" && [has_complex $group $axis]} {
            set entries [complex $group $axis]
            if {[llength $entries] != 1 || [llength [lindex $entries 0]] != 1} {
                fail_in $group "$axis must be given once, as one quoted list"
            }
            return [numbers $group $axis [lindex $entries 0 0]]
        }
    }
    return {}
}

# A lookup table such as cell_rise, as a dict: template, variable_1 and
# variable_2 (empty where the template has none), index_1 and index_2
# (empty for a 1-D or scalar table), and values as a list of rows, one row
# for each index_1 point, or a single row for a 1-D or scalar table.
proc liberty::table {library group type} {
    set table [child $group $type]
    set names [dict get $table names]
    if {[llength $names] != 1} {
        fail_in $table "expected one template name"
    }
    set name [lindex $names 0]

    set template ""
    set variables {}
    if {$name ne "scalar"} {
        set template [template $library $name]
        foreach key {variable_1 variable_2} {
            if {[has_attribute $template $key]} {
                lappend variables [attribute $template $key]
            } else {
                lappend variables ""
            }
        }
        if {[has_attribute $template variable_3] || [has_complex $table index_3]} {
            fail_in $table "tables of three variables are not read"
        }
    }

    set index_1 [index $table $template index_1]
    set index_2 [index $table $template index_2]
    if {[llength $index_1] == 0 && [llength $index_2] > 0} {
        fail_in $table "index_2 without index_1"
    }

    set rows {}
    foreach arguments [complex $table values] {
        foreach text $arguments {
            lappend rows [numbers $table values $text]
        }
    }

    if {[llength $index_2] > 0} {
        set row_count    [llength $index_1]
        set column_count [llength $index_2]
    } elseif {[llength $index_1] > 0} {
        set row_count    1
        set column_count [llength $index_1]
    } else {
        set row_count    1
        set column_count 1
    }
    if {[llength $rows] != $row_count} {
        fail_in $table "[llength $rows] rows of values for $row_count index points"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $column_count} {
            fail_in $table "row $number holds [llength $row] values for $column_count index points"
        }
    }

    dict create template $name \
        variable_1 [lindex $variables 0] variable_2 [lindex $variables 1] \
        index_1 $index_1 index_2 $index_2 values $rows source [dict get $table source]
}

# Each timing group of CELL/PIN/RELATED that holds a table of the type, as
# a dict: when and sense (empty where not given) and table. A split arc may
# carry a rise table in one group and a fall table in another, but at least
# one group must hold the type.
proc liberty::timing_tables {library cell pin related type} {
    set result {}
    foreach timing [timing_groups $library $cell $pin $related] {
        if {[llength [children $timing $type]] == 0} {
            continue
        }
        set when  [expr {[has_attribute $timing when] ? [attribute $timing when] : ""}]
        set sense [expr {[has_attribute $timing timing_sense] ? [attribute $timing timing_sense] : ""}]
        lappend result [dict create when $when sense $sense \
                            table [table $library $timing $type]]
    }
    if {[llength $result] == 0} {
        fail_in [liberty::pin $library $cell $pin] "no $type table in the timing groups with related_pin '$related'"
    }
    return $result
}

# The table of CELL/PIN/RELATED where exactly one timing group exists
proc liberty::timing_table {library cell pin related type} {
    set tables [timing_tables $library $cell $pin $related $type]
    if {[llength $tables] != 1} {
        fail_in [liberty::pin $library $cell $pin] \
            "[llength $tables] timing groups with related_pin '$related', expected one"
    }
    dict get [lindex $tables 0] table
}

# ==============================================================================
# Units
# ==============================================================================

# Femtofarads in one capacitive_load_unit of the library
proc liberty::femtofarads {library} {
    set where [dict get $library source]
    if {[catch {complex $library capacitive_load_unit} entries]
            || [llength $entries] != 1 || [llength [lindex $entries 0]] != 2} {
        fail $where "no single capacitive_load_unit (VALUE, UNIT)"
    }
    lassign [lindex $entries 0] multiplier unit
    set unit [string toupper $unit]
    set known {FF 1.0 PF 1000.0}
    if {![string is double -strict $multiplier] || $multiplier <= 0 || ![dict exists $known $unit]} {
        fail $where "capacitive_load_unit ($multiplier, $unit) is not known here"
    }
    expr {$multiplier * [dict get $known $unit]}
}

# Nanoseconds in one time_unit of the library
proc liberty::nanoseconds {library} {
    set unit [attribute $library time_unit]
    set known {1ps 0.001 10ps 0.01 100ps 0.1 1ns 1.0}
    if {![dict exists $known $unit]} {
        fail_in $library "time_unit '$unit' is not known here"
    }
    dict get $known $unit
}

# ==============================================================================
# Corners
# ==============================================================================

# Corner of a library named obthr12__CORNER_TEMPERATURE_VOLTAGE
proc liberty::corner {library} {
    set name [lindex [dict get $library names] 0]
    if {![regexp {^[a-z0-9]+__([a-z]+)_} $name -> corner]} {
        fail_in $library "library name '$name' names no corner"
    }
    return $corner
}

# The libraries of the paths as a dict from corner, each checked against
# the corner expected in its place
proc liberty::read_corners {paths corners} {
    set result [dict create]
    foreach path $paths expected $corners {
        set library [read $path]
        set corner [corner $library]
        if {$corner ne $expected} {
            fail $path "library of corner $corner where the $expected Liberty was expected"
        }
        dict set result $corner $library
    }
    return $result
}

# ==============================================================================
# Delay tables
# ==============================================================================

# Transition axis, load axis and whether the table is indexed [load]
# [transition], whatever the order of its template's variables
proc liberty::delay_axes {table} {
    set first  [dict get $table variable_1]
    set second [dict get $table variable_2]
    if {$first eq "input_net_transition" && $second eq "total_output_net_capacitance"} {
        return [list [dict get $table index_1] [dict get $table index_2] 0]
    }
    if {$first eq "total_output_net_capacitance" && $second eq "input_net_transition"} {
        return [list [dict get $table index_2] [dict get $table index_1] 1]
    }
    fail [dict get $table source] "table variables '$first' and '$second' are not input transition and load"
}
