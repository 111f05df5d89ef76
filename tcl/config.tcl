# ==============================================================================
# config.tcl   cell list of a sign-off configuration
# ==============================================================================

namespace eval config {}

# ------------------------------------------------------------------------------
# Lexer
# ------------------------------------------------------------------------------

# Splits TOML text into {kind text line} tokens of the kinds newline, punct
# ([ ] [[ ]] { } = , .), string, bare and a closing eof. Comments are
# dropped. Raises
# "LINE: reason" on text that cannot start a token.
proc config::tokens {text} {
    set tokens {}
    set line 1
    set index 0
    set length [string length $text]
    set at_line_start 1

    while {$index < $length} {
        set char [string index $text $index]

        # blanks and comments
        if {$char eq " " || $char eq "\t" || $char eq "\r"} {
            incr index
            continue
        }
        if {$char eq "#"} {
            set end [string first \n $text $index]
            set index [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$char eq "\n"} {
            lappend tokens [list newline \n $line]
            incr line
            incr index
            set at_line_start 1
            continue
        }

        # Table headers are the only place for [[ and ]], because a nested
        # array value can open with two brackets too.
        set pair [string range $text $index [expr {$index + 1}]]
        if {$at_line_start && $pair eq "\[\["} {
            lappend tokens [list punct {[[} $line]
            incr index 2
            set at_line_start 0
            continue
        }
        set at_line_start 0
        if {$pair eq "\]\]" && [config::in_header $tokens]} {
            lappend tokens [list punct {]]} $line]
            incr index 2
            continue
        }
        if {[string first $char {[]{}=,.}] >= 0} {
            lappend tokens [list punct $char $line]
            incr index
            continue
        }

        # strings
        if {$char eq "\"" || $char eq "'"} {
            lassign [config::string_token $text $index $line] value index lines
            lappend tokens [list string $value $line]
            incr line $lines
            continue
        }

        # Keys, numbers, booleans and dates. A bare word keeps its dots, so that a
        # float stays whole, and a key is split at them.
        if {[regexp -start $index {\A[A-Za-z0-9_+:-]+(?:\.[A-Za-z0-9_+:-]+)*} $text word]} {
            lappend tokens [list bare $word $line]
            incr index [string length $word]
            continue
        }
        error "$line: unexpected character '$char'"
    }
    lappend tokens [list newline \n $line] [list eof "" $line]
    return $tokens
}

# Whether the last tokens opened a [[ header that is not closed yet
proc config::in_header {tokens} {
    for {set position [expr {[llength $tokens] - 1}]} {$position >= 0} {incr position -1} {
        lassign [lindex $tokens $position] kind text
        if {$kind eq "newline"} {
            return 0
        }
        if {$kind eq "punct" && $text eq {[[}} {
            return 1
        }
    }
    return 0
}

# Reads the string that starts at INDEX and returns {value next lines}
proc config::string_token {text index line} {
    set quote [string index $text $index]
    set triple [string repeat $quote 3]

    # multi-line strings
    if {[string range $text $index [expr {$index + 2}]] eq $triple} {
        set end [string first $triple $text [expr {$index + 3}]]
        if {$end < 0} {
            error "$line: multi-line string is not closed"
        }
        set value [string range $text [expr {$index + 3}] [expr {$end - 1}]]
        set lines [regexp -all \n $value]
        return [list $value [expr {$end + 3}] $lines]
    }

    # one-line strings, with the escapes of a basic string
    set value ""
    set position [expr {$index + 1}]
    while 1 {
        set char [string index $text $position]
        if {$char eq "" || $char eq "\n"} {
            error "$line: string is not closed on its line"
        }
        if {$char eq $quote} {
            return [list $value [expr {$position + 1}] 0]
        }
        if {$char eq "\\" && $quote eq "\""} {
            set next [string index $text [expr {$position + 1}]]
            switch -- $next {
                \" - \\ { append value $next }
                n       { append value \n }
                t       { append value \t }
                default { error "$line: escape '\\$next' is not read here" }
            }
            incr position 2
            continue
        }
        append value $char
        incr position
    }
}

# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

# A small recursive reader over a token list held in the caller's variables
# tokens and position. Values come back as {kind data}: {string S},
# {bare W}, {array {VALUE ...}} or {table {KEY VALUE ...}}.

proc config::peek {} {
    upvar 1 tokens tokens position position
    return [lindex $tokens $position]
}

proc config::take {} {
    upvar 1 tokens tokens position position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc config::expect {text what} {
    upvar 1 tokens tokens position position
    lassign [lindex $tokens $position] kind found line
    if {$kind ne "punct" || $found ne $text} {
        error "$line: expected $what, found [config::describe $kind $found]"
    }
    incr position
}

proc config::describe {kind text} {
    switch -- $kind {
        newline { return "end of line" }
        eof     { return "end of file" }
        string  { return "string \"$text\"" }
        default { return "'$text'" }
    }
}

proc config::skip_newlines {} {
    upvar 1 tokens tokens position position
    while {[lindex $tokens $position 0] eq "newline"} {
        incr position
    }
}

# KEY (.KEY)* as a list of parts
proc config::key {} {
    upvar 1 tokens tokens position position
    set parts {}
    while 1 {
        lassign [lindex $tokens $position] kind text line
        if {$kind ni {bare string}} {
            error "$line: expected a key, found [config::describe $kind $text]"
        }
        if {$kind eq "bare"} {
            lappend parts {*}[split $text .]
        } else {
            lappend parts $text
        }
        incr position
        lassign [lindex $tokens $position] kind text
        if {$kind ne "punct" || $text ne "."} {
            return $parts
        }
        incr position
    }
}

proc config::value {} {
    upvar 1 tokens tokens position position
    lassign [lindex $tokens $position] kind text line
    switch -- $kind {
        string {
            incr position
            return [list string $text]
        }
        bare {
            incr position
            return [list bare $text]
        }
    }
    if {$text eq "\[" || $text eq "\[\["} {
        return [config::array_value]
    }
    if {$text eq "\{"} {
        return [config::inline_table]
    }
    error "$line: expected a value, found [config::describe $kind $text]"
}

# Arrays may run over lines and end in a comma. A [[ token is taken apart
# because a nested array can open with it.
proc config::array_value {} {
    upvar 1 tokens tokens position position
    lassign [lindex $tokens $position] kind text line
    if {$text eq "\[\["} {
        lset tokens $position [list punct "\[" $line]
        set tokens [linsert $tokens [expr {$position + 1}] [list punct "\[" $line]]
    }
    incr position

    set items {}
    while 1 {
        config::skip_newlines
        config::split_closing
        lassign [lindex $tokens $position] kind text
        if {$kind eq "punct" && $text eq "\]"} {
            incr position
            return [list array $items]
        }
        lappend items [config::value]
        config::skip_newlines
        config::split_closing
        lassign [lindex $tokens $position] kind text line
        if {$kind eq "punct" && $text eq ","} {
            incr position
            continue
        }
        if {$kind eq "punct" && $text eq "\]"} {
            continue
        }
        error "$line: expected ',' or '\]' in an array, found [config::describe $kind $text]"
    }
}

# A ]] that the lexer took for the end of a header closes two arrays
proc config::split_closing {} {
    upvar 1 tokens tokens position position
    lassign [lindex $tokens $position] kind text line
    if {$kind eq "punct" && $text eq "\]\]"} {
        lset tokens $position [list punct "\]" $line]
        set tokens [linsert $tokens $position [list punct "\]" $line]]
    }
}

proc config::inline_table {} {
    upvar 1 tokens tokens position position
    incr position
    set pairs {}
    lassign [lindex $tokens $position] kind text
    if {$kind eq "punct" && $text eq "\}"} {
        incr position
        return [list table $pairs]
    }
    while 1 {
        set key [config::key]
        config::expect = "'=' after a key"
        lappend pairs $key [config::value]
        lassign [config::take] kind text line
        if {$kind eq "punct" && $text eq "\}"} {
            return [list table $pairs]
        }
        if {$kind ne "punct" || $text ne ","} {
            error "$line: expected ',' or '\}' in an inline table, found [config::describe $kind $text]"
        }
    }
}

# Adds {PATH VALUE LINE} to the list, with the pairs of an inline table as
# entries of their own
proc config::flatten {list_name path value line} {
    upvar 1 $list_name entries
    lassign $value kind data
    if {$kind ne "table"} {
        lappend entries [list $path $value $line]
        return
    }
    foreach {key inner} $data {
        config::flatten entries [concat $path $key] $inner $line
    }
}

# Every key=value of the document as {PATH VALUE LINE}, with PATH the full
# dotted key. Entries of a [[table]] get the index of their element.
proc config::entries {text} {
    set tokens [config::tokens $text]
    set position 0
    set entries {}
    set table {}
    array set elements {}

    while 1 {
        config::skip_newlines
        if {[lindex $tokens $position 0] eq "eof"} {
            return $entries
        }
        lassign [lindex $tokens $position] kind text line

        if {$kind eq "punct" && $text eq "\["} {
            incr position
            set table [config::key]
            config::expect "\]" "'\]' closing a table header"
        } elseif {$kind eq "punct" && $text eq "\[\["} {
            incr position
            set name [join [config::key] .]
            config::expect "\]\]" "'\]\]' closing a table header"
            if {![info exists elements($name)]} {
                set elements($name) -1
            }
            incr elements($name)
            set table [list $name $elements($name)]
        } else {
            set key [config::key]
            config::expect = "'=' after a key"
            set value [config::value]
            config::flatten entries [concat $table $key] $value $line
        }

        lassign [lindex $tokens $position] kind text line
        if {$kind ne "newline"} {
            error "$line: expected end of line, found [config::describe $kind $text]"
        }
    }
}

# ------------------------------------------------------------------------------
# Cell list
# ------------------------------------------------------------------------------

# The cells of [library] in PATH, in their order. Raises "PATH:LINE: reason"
# on anything that is not a list of cell names.
proc config::cells {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$path: cannot read the configuration"
    }
    set text [read $channel]
    close $channel

    if {[catch {config::entries $text} entries]} {
        error "$path:$entries"
    }

    set found {}
    foreach entry $entries {
        lassign $entry key value line
        if {$key eq {library cells}} {
            lappend found $value $line
        }
    }
    if {[llength $found] == 0} {
        error "$path: no cells list in \[library\]"
    }
    if {[llength $found] > 2} {
        error "$path:[lindex $found 3]: cells of \[library\] given twice"
    }
    lassign $found value line

    lassign $value kind items
    if {$kind ne "array"} {
        error "$path:$line: cells of \[library\] is not an array"
    }
    set cells {}
    foreach item $items {
        lassign $item kind name
        if {$kind ne "string"} {
            error "$path:$line: '$name' in the cells list is not a quoted string"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$path:$line: '$name' in the cells list is not a cell name"
        }
        if {$name in $cells} {
            error "$path:$line: cell $name is listed twice"
        }
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "$path:$line: the cells list is empty"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "cells"} {
        puts stderr "usage: tclsh config.tcl cells CONFIG.toml"
        exit 2
    }
    if {[catch {config::cells [lindex $argv 1]} result]} {
        puts stderr "config.tcl: $result"
        exit 1
    }
    puts [join $result " "]
}
