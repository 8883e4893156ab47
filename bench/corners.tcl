# The corners of the locked specification: the [[corner]] blocks of
# signoff/elramp.limits.toml, each with name, process, vdd and temp.
#   elr::corners::table ?PATH?        -> dict: name -> {process P vdd V temp T}, file order
#   elr::corners::corner NAME ?PATH?  -> {process P vdd V temp T} of one corner
# vdd and temp come back as written, so a deck shows the file's own figures.
# A file this reader cannot read as written is a Tcl error, never a guess.

namespace eval elr::corners {}

if {[info commands ::elr::toml::blocks] eq ""} {
    source [file join [file dirname [file normalize [info script]]] toml_blocks.tcl]
}

proc elr::corners::table {{path ""}} {
    set path [elr::toml::limits_file $path elr::corners]
    set blocks [elr::toml::blocks $path corner elr::corners {corner}]
    set corners {}
    foreach block $blocks {
        lassign $block start fields
        set corner {}
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "elr::corners: $path: [corner_label $corner $start] has no $key"
            }
            lassign [dict get $fields $key] number value
            if {$key in {name process}} {
                if {![regexp {^"([^"]+)"$} $value - value]} {
                    error "elr::corners: $path:$number: $key = $value is not a quoted name"
                }
            } elseif {![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
                error "elr::corners: $path:$number: [corner_label $corner $start]: $key = $value is not a number"
            }
            dict set corner $key $value
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "elr::corners: $path:$start: a second corner $name"
        }
        dict set corners $name [dict remove $corner name]
    }
    return $corners
}

# How an error names a corner: by name once it is read, else by its line.
proc elr::corners::corner_label {corner start} {
    if {[dict exists $corner name]} {
        return "corner [dict get $corner name]"
    }
    return "the corner at line $start"
}

proc elr::corners::corner {name {path ""}} {
    set corners [table $path]
    if {![dict exists $corners $name]} {
        set path [elr::toml::limits_file $path elr::corners]
        error "elr::corners: $path has no corner $name (it has: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}
