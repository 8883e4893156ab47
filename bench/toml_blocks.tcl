# The array-of-tables blocks of one kind ([[corner]], [[spec]]) in the locked limits file,
# in the small TOML subset that file is written in: one 'key = value' a line, values a
# quoted string with no escapes or a bare word, '#' comments. Used by bench/corners.tcl,
# which reads the corners only; no project file reads a locked figure to judge one.
#   elr::toml::limits_file PATH WHO        -> PATH, or the project's signoff/elramp.limits.toml
#                                             when PATH is empty; an error if there is no file
#   elr::toml::blocks PATH TABLE WHO WHAT -> list of {start_line {key {line value} ...}}
# WHO starts each error message, WHAT names a block in it ("corner", "spec row"). A line
# of a wanted block that is not 'key = value', or a key given twice, is an error.

namespace eval elr::toml {
    variable limits_path [file join [file dirname [file dirname [file normalize [info script]]]] \
        signoff elramp.limits.toml]
}

if {[info commands ::read_text] eq ""} {
    source [file join [file dirname [file normalize [info script]]] text_files.tcl]
}

proc elr::toml::limits_file {path who} {
    variable limits_path
    if {$path eq ""} {
        set path $limits_path
    }
    if {![file isfile $path]} {
        error "$who: no file $path"
    }
    return $path
}

proc elr::toml::blocks {path table who what} {
    set blocks {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[$table\]\]"}]
            if {$inside} {
                lappend blocks [list $number {}]
            }
            continue
        }
        if {!$inside} continue
        # Anything after a value is a comment.
        if {![regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*("[^"]*"|[^\s#"]+)\s*(#.*)?$} $line - key value]} {
            error "$who: $path:$number: not a line 'key = value': $line"
        }
        lassign [lindex $blocks end] start fields
        if {[dict exists $fields $key]} {
            error "$who: $path:$number: $key given twice in one $what"
        }
        dict set fields $key [list $number $value]
        lset blocks end [list $start $fields]
    }
    return $blocks
}
