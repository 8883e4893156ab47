# Blocks of the locked limits file

namespace eval elr::toml {
    variable limits_path [file join [file dirname [file dirname [file normalize [info script]]]] \
        signoff elramp.limits.toml]
}

if {[info commands ::read_text] eq ""} {
    source [file join [file dirname [file normalize [info script]]] text_files.tcl]
}

# PATH, or the locked limits file when PATH is empty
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

# Blocks of one table ([[corner]], [[spec]]): {start_line {key {line value} ...}} each
# The file keeps to a small TOML subset: one 'key = value' a line, a value a quoted string
# without escapes or a bare word, and '#' comments. who starts each error message and what
# names a block in it ("corner", "spec row").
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
        # Anything after a value is a comment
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
