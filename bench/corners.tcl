# Corners of the locked limits file

namespace eval elr::corners {}

if {[info commands ::elr::toml::blocks] eq ""} {
    source [file join [file dirname [file normalize [info script]]] toml_blocks.tcl]
}

# Corners by name, in file order
# vdd and temp are kept as written, so that a deck shows the file's own figures.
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

# Corner as an error names it
proc elr::corners::corner_label {corner start} {
    if {[dict exists $corner name]} {
        return "corner [dict get $corner name]"
    }
    return "the corner at line $start"
}

# One corner's process, vdd and temp
proc elr::corners::corner {name {path ""}} {
    set corners [table $path]
    if {![dict exists $corners $name]} {
        set path [elr::toml::limits_file $path elr::corners]
        error "elr::corners: $path has no corner $name (it has: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}
