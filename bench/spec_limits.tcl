# The limits of the locked specification: the [[spec]] rows of
# signoff/elramp.limits.toml, each with a quoted name and figure.
#   elr::spec::rows ?PATH?          -> dict: name -> {figure F ?max {LINE M}? ?min {LINE M}?},
#                                      file order
#   elr::spec::max FIGURE ?PATH?    -> the max of the one row whose figure is FIGURE
# Limits come back as written. A file this reader cannot read as written, no row or two
# rows for FIGURE, a row with no max or a max that is not a number is a Tcl error,
# never a guess. bench/toml_blocks.tcl reads the blocks.

namespace eval elr::spec {}

if {[info commands ::elr::toml::blocks] eq ""} {
    source [file join [file dirname [file normalize [info script]]] toml_blocks.tcl]
}

proc elr::spec::rows {{path ""}} {
    set path [elr::toml::limits_file $path elr::spec]
    set blocks [elr::toml::blocks $path spec elr::spec {spec row}]
    set rows {}
    foreach block $blocks {
        lassign $block start fields
        set row {}
        foreach key {name figure} {
            if {![dict exists $fields $key]} {
                error "elr::spec: $path: the spec row at line $start has no $key"
            }
            lassign [dict get $fields $key] number value
            if {![regexp {^"([^"]+)"$} $value - value]} {
                error "elr::spec: $path:$number: $key = $value is not a quoted name"
            }
            dict set row $key $value
        }
        # A limit is checked where it is asked for, so a row's error names the figure asked.
        foreach key {max min} {
            if {[dict exists $fields $key]} {
                dict set row $key [dict get $fields $key]
            }
        }
        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            error "elr::spec: $path:$start: a second spec row $name"
        }
        dict set rows $name [dict remove $row name]
    }
    return $rows
}

proc elr::spec::max {figure {path ""}} {
    set rows [rows $path]
    set path [elr::toml::limits_file $path elr::spec]
    set found [dict filter $rows script {name row} {expr {[dict get $row figure] eq $figure}}]
    if {[dict size $found] == 0} {
        error "elr::spec: $path has no spec row for $figure"
    }
    if {[dict size $found] > 1} {
        error "elr::spec: $path has more than one spec row for $figure: [join [dict keys $found] {, }]"
    }
    lassign $found name row
    if {![dict exists $row max]} {
        error "elr::spec: $path: spec row $name ($figure) has no max"
    }
    lassign [dict get $row max] number value
    if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "elr::spec: $path:$number: spec row $name ($figure): max = $value is not a number"
    }
    return $value
}
