package require Tcl 8.6

# reads the part of TOML that signoff's limits files use: comments, [[array]]
# and [table] headers, and key = value with numbers, strings, booleans, inline
# tables and flat arrays
namespace eval ::bolsiz::limits {}

proc ::bolsiz::limits::fail {message} {
    return -code error -errorcode {BOLSIZ LIMITS} "limits: $message"
}

proc ::bolsiz::limits::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text] && ![string match -nocase *n* $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [items $body $where] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $item -> key rest]} {
                fail "$where: cannot read '$item' in an inline table"
            }
            dict set table $key [value $rest $where]
        }
        return $table
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set list {}
        foreach item [items $body $where] {
            lappend list [value $item $where]
        }
        return $list
    }
    fail "$where: cannot read the value '$text'"
}

# comma-separated items at the outer level of an inline table or array
proc ::bolsiz::limits::items {body where} {
    set items {}
    set depth 0
    set quoted 0
    set current ""
    foreach char [split $body ""] {
        if {$char eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {\{ \[}} {
            incr depth
        } elseif {!$quoted && $char in {\} \]}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            lappend items $current
            set current ""
            continue
        }
        append current $char
    }
    if {$quoted || $depth != 0} {
        fail "$where: unbalanced brackets or quotes"
    }
    if {[string trim $current] ne ""} {
        lappend items $current
    }
    return $items
}

# a dict with a list of tables under each [[array]] name and one table under
# each [table] name; keys before any header go under the empty name
proc ::bolsiz::limits::parse {text {source text}} {
    set result [dict create]
    set target {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\]$} $line -> name]} {
            dict lappend result $name [dict create]
            set target [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]$} $line -> name]} {
            if {[dict exists $result $name]} {
                fail "$where: table $name given twice"
            }
            dict set result $name [dict create]
            set target [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key rest]} {
            fail "$where: cannot read '$line'"
        }
        regsub {\s+#[^"]*$} $rest "" rest
        set parsed [value $rest $where]
        lassign $target kind name
        switch -- $kind {
            array {
                set tables [dict get $result $name]
                set last [lindex $tables end]
                if {[dict exists $last $key]} {
                    fail "$where: key $key given twice"
                }
                dict set last $key $parsed
                dict set result $name [lreplace $tables end end $last]
            }
            table {
                if {[dict exists $result $name $key]} {
                    fail "$where: key $key given twice"
                }
                dict set result $name $key $parsed
            }
            default {
                if {[dict exists $result "" $key]} {
                    fail "$where: key $key given twice"
                }
                dict set result "" $key $parsed
            }
        }
    }
    return $result
}

proc ::bolsiz::limits::load {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

# the [[spec]] row of that name, with min and max where given
proc ::bolsiz::limits::row {limits name} {
    if {![dict exists $limits spec]} {
        fail "no \[\[spec\]\] rows"
    }
    set found {}
    foreach row [dict get $limits spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            if {[llength $found]} {
                fail "row $name given twice"
            }
            set found $row
        }
    }
    if {![llength $found]} {
        fail "no row $name"
    }
    if {![dict exists $found min] && ![dict exists $found max]} {
        fail "row $name has no bound"
    }
    return $found
}

proc ::bolsiz::limits::bound {limits name side} {
    set row [row $limits $name]
    if {![dict exists $row $side]} {
        fail "row $name has no $side"
    }
    set value [dict get $row $side]
    if {![string is double -strict $value]} {
        fail "row $name: $side is not a number: $value"
    }
    return $value
}

proc ::bolsiz::limits::corners {limits} {
    if {![dict exists $limits corner]} {
        fail "no \[\[corner\]\] entries"
    }
    set names {}
    foreach corner [dict get $limits corner] {
        if {![dict exists $corner name]} {
            fail "a corner has no name"
        }
        lappend names [dict get $corner name]
    }
    return $names
}

package provide bolsiz::limits 1.0
