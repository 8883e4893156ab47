# LEF as a router reads it (needs PDK_ROOT and openroad)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder lef]

source [file join $root layout lef_rewrite.tcl]

# Library cells, one layout file each, as the Makefile finds them
set cells [lsort [lmap f [glob -directory [file join $root layout] elr_*.tcl] {file rootname [file tail $f]}]]
set gates [lsearch -all -inline $cells elr_pfal_*]
set magic_case [file join $root tests cases lef_magic_xor2.lef]

proc tech_lef {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set tlef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    if {![file isfile $tlef]} { error "no technology LEF at $tlef" }
    return $tlef
}

# OpenROAD read of the LEF files, printing its database: {exit_status log_text}
# By hand: cd DIR && openroad -no_init -no_splash -exit read.tcl
proc openroad_read {dir lefs} {
    file mkdir $dir
    set script ""
    foreach lef [list [tech_lef] [file join $::root tech elr_site.lef] {*}$lefs] {
        append script [list read_lef $lef] \n
    }
    append script {
proc layer_names {boxes} {
    set names {}
    foreach box $boxes {
        set layer [$box getTechLayer]
        lappend names [expr {$layer eq "NULL" ? "via" : [$layer getName]}]
    }
    return [lsort -unique $names]
}
foreach lib [[ord::get_db] getLibs] {
    foreach site [$lib getSites] { puts "elr-site [$site getName]" }
    foreach master [$lib getMasters] {
        puts "elr-macro [$master getName]"
        foreach mterm [$master getMTerms] {
            set boxes {}
            foreach mpin [$mterm getMPins] { lappend boxes {*}[$mpin getGeometry] }
            puts "elr-pin [$master getName] [$mterm getName] [$mterm getSigType] [layer_names $boxes]"
        }
        puts "elr-obs [$master getName] [layer_names [$master getObstructions]]"
    }
}
puts elr-read-done
}
    write_text [file join $dir read.tcl] $script
    run_logged $dir openroad.log openroad -no_init -no_splash -exit read.tcl
}

# Problems of one OpenROAD read, none when all is well
proc read_problems {status log lefs} {
    set problems {}
    if {$status != 0} { lappend problems "exit status $status" }
    foreach line [split $log \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]} { lappend problems "line: $line" }
    }
    if {[lsearch -exact [split $log \n] elr-read-done] < 0} { lappend problems "no end marker" }
    foreach lef $lefs {
        if {[string first "LEF file: $lef, created 1 library cells" $log] < 0} {
            lappend problems "$lef not read as one library cell"
        }
        set macro [file rootname [file tail $lef]]
        if {[lsearch -exact [split $log \n] "elr-macro $macro"] < 0} { lappend problems "no macro $macro" }
    }
    if {[lsearch -exact [split $log \n] "elr-site elr_site"] < 0} { lappend problems "no site elr_site" }
    return $problems
}

# Problems of one gate's PHI: pin USE CLOCK on met2 alone, li1 and met1 in OBS
proc phi_problems {log macro} {
    set pin [lsearch -all -inline -glob [split $log \n] "elr-pin $macro PHI *"]
    set obs [lsearch -all -inline -glob [split $log \n] "elr-obs $macro *"]
    if {[llength $pin] != 1 || [llength $obs] != 1} {
        return [list "$macro: [llength $pin] PHI pin lines, [llength $obs] OBS lines"]
    }
    set problems {}
    set type [lindex $pin 0 3]
    set layers [lrange [lindex $pin 0] 4 end]
    if {$type ne "CLOCK"} { lappend problems "$macro: PHI is $type" }
    if {$layers ne "met2"} { lappend problems "$macro: PHI's PIN on $layers" }
    foreach layer {li1 met1} {
        if {$layer ni [lrange [lindex $obs 0] 2 end]} { lappend problems "$macro: no $layer in OBS" }
    }
    return $problems
}

# Copy of a LEF file, changed by a regsub that matches once
proc broken_lef {dir lef pattern replacement} {
    file mkdir $dir
    set text [read_text $lef]
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "[file tail $lef]: '$pattern' does not match"
    }
    set copy [file join $dir [file tail $lef]]
    write_text $copy $text
    return $copy
}

# Lines strictly between the markers first and last, trimmed
proc block_lines {text first last} {
    set lines [split $text \n]
    set trimmed [lmap l $lines {string trim $l}]
    set from [lsearch -exact $trimmed $first]
    if {$from < 0} { error "no '$first'" }
    set to [lsearch -exact -start $from $trimmed $last]
    if {$to < 0} { error "no '$last' after '$first'" }
    return [lrange $lines $from+1 $to-1]
}

# Geometry of lines, {layer RECT x1 y1 x2 y2} each, in order
proc geometry {lines} {
    set shapes {}
    set layer ""
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            LAYER   { set layer [lindex $words 1] }
            RECT    -
            POLYGON { lappend shapes [list $layer {*}$words] }
        }
    }
    return $shapes
}

proc pin_names {text} {
    lmap l [regexp -all -inline -line {^\s*PIN\s+\S+} $text] {lindex $l 1}
}

# --- OpenROAD reads the committed LEF ------------------------------------------

set lefs [lmap c $cells {file join $root lef $c.lef}]
lassign [openroad_read [file join $run openroad] $lefs] read_status read_log

test lef-files "each cell of layout/ has its committed LEF, and there are some: $cells" -body {
    list [expr {[llength $cells] > 0}] [lmap lef $lefs {if {[file isfile $lef]} continue; set lef}]
} -result {1 {}}

test openroad-reads-lef "OpenROAD reads the kit's technology LEF, tech/elr_site.lef and every lef/*.lef: no warning or error, each macro and elr_site in its database" -body {
    read_problems $read_status $read_log $lefs
} -result {}

test phi-pin-met2 "in each gate ($gates), PHI's PIN is USE CLOCK on met2 only, and li1 and met1 are in OBS" -body {
    set problems {}
    foreach macro $gates { lappend problems {*}[phi_problems $read_log $macro] }
    list [llength $gates] $problems
} -match glob -result {[1-9]* {}}

# --- broken copies: OpenROAD --------------------------------------------------------

test fault-nowire "a LEF copy with NOWIREEXTENSIONATPIN put back fails the read: OpenROAD warns on it" -body {
    set dir [file join $run fault-nowire]
    set lef [broken_lef $dir [file join $root lef elr_pfal_buf_1.lef] {^VERSION 5.7 ;$} "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;"]
    lassign [openroad_read $dir [list $lef]] status log
    set problems [read_problems $status $log [list $lef]]
    list [expr {[llength $problems] > 0}] [llength [lsearch -all -glob $problems *NOWIREEXTENSIONATPIN*]]
} -match glob -result {1 [1-9]*}

test fault-truncated "a LEF copy cut after its first 40 lines fails the read" -body {
    set dir [file join $run fault-truncated]
    file mkdir $dir
    set lef [file join $dir elr_pfal_buf_1.lef]
    write_text $lef [join [lrange [split [read_text [file join $root lef elr_pfal_buf_1.lef]] \n] 0 39] \n]
    lassign [openroad_read $dir [list $lef]] status log
    set problems [read_problems $status $log [list $lef]]
    list [expr {$status != 0}] [expr {"no macro elr_pfal_buf_1" in $problems}] [expr {"no end marker" in $problems}]
} -result {1 1 1}

test fault-missing-lef "a LEF file that is not there fails the read" -body {
    set dir [file join $run fault-missing-lef]
    set lef [file join $dir elr_pfal_buf_1.lef]
    lassign [openroad_read $dir [list $lef]] status log
    set problems [read_problems $status $log [list $lef]]
    list [expr {$status != 0}] [expr {[llength $problems] > 0}]
} -result {1 1}

test fault-phi-li1 "a LEF copy with li1 back in PHI's PIN fails the PHI check" -body {
    set dir [file join $run fault-phi-li1]
    set lef [broken_lef $dir [file join $root lef elr_pfal_buf_1.lef] {^(\s*)LAYER met2 ;$} \
        "\\1LAYER li1 ;\n\\1  RECT 0.220 1.715 0.390 2.045 ;\n\\1LAYER met2 ;"]
    lassign [openroad_read $dir [list $lef]] status log
    list [read_problems $status $log [list $lef]] [phi_problems $log elr_pfal_buf_1]
} -result {{} {{elr_pfal_buf_1: PHI's PIN on li1 met2}}}

test fault-phi-signal "a LEF copy with PHI as USE SIGNAL fails the PHI check" -body {
    set dir [file join $run fault-phi-signal]
    set lef [broken_lef $dir [file join $root lef elr_pfal_buf_1.lef] {USE CLOCK ;} "USE SIGNAL ;"]
    lassign [openroad_read $dir [list $lef]] status log
    phi_problems $log elr_pfal_buf_1
} -result {{elr_pfal_buf_1: PHI is SIGNAL}}

test fault-no-openroad "with no openroad on PATH the read stops with that message" -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $run fault-no-openroad]
    array unset ::auto_execs
    try {
        openroad_read [file join $run fault-no-openroad] $lefs
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
} -returnCodes error -result {openroad is not on PATH}

# --- elr::lef_rewrite on Magic's LEF --------------------------------------------------

test rewrite-moves-phi "rewriting Magic's xor2 LEF leaves PHI its met2 bar, adds exactly its li1 and met1 to OBS, and changes no other pin" -body {
    set before [read_text $magic_case]
    set after [elr::lef_rewrite_text $before PHI met2]
    set phi_before [geometry [block_lines $before "PIN PHI" "END PHI"]]
    set moved [lsearch -all -inline -not -index 0 $phi_before met2]
    set others [lmap p [pin_names $before] {
        if {$p eq "PHI"} continue
        expr {[block_lines $before "PIN $p" "END $p"] eq [block_lines $after "PIN $p" "END $p"]}
    }]
    list [lsort -unique [lmap s $moved {lindex $s 0}]] \
        [expr {[geometry [block_lines $after "PIN PHI" "END PHI"]] eq [lsearch -all -inline -index 0 $phi_before met2]}] \
        [expr {[geometry [block_lines $after OBS END]] eq [concat [geometry [block_lines $before OBS END]] $moved]}] \
        [expr {[pin_names $after] eq [pin_names $before]}] [lsort -unique $others] \
        [regexp NOWIREEXTENSIONATPIN $after] [expr {[lindex [split $after \n] 0] eq $elr::lef_header}]
} -result {{li1 met1} 1 1 1 1 0 1}

test rewrite-fixed-point "each committed lef/*.lef is the rewrite's own output: rewriting it changes nothing" -body {
    lmap lef $lefs {
        set text [read_text $lef]
        if {[elr::lef_rewrite_text $text PHI met2] eq $text} continue
        file tail $lef
    }
} -result {}

test rewrite-no-obs "a macro with no OBS gets one, before END of the macro, holding PHI's li1 and met1" -body {
    set text [read_text $magic_case]
    regsub {\n  OBS\n.*?\n  END\n} $text \n text
    set after [elr::lef_rewrite_text $text PHI met2]
    list [regexp {\n  OBS\n} $text] [lsort -unique [lmap s [geometry [block_lines $after OBS END]] {lindex $s 0}]] \
        [regexp {\n  END\nEND elr_pfal_xor2_1\n} $after]
} -result {0 {li1 met1} 1}

test rewrite-no-phi "a macro without PHI keeps its pins as written and only loses NOWIREEXTENSIONATPIN" -body {
    set text [string map {"PIN PHI" "PIN PHX" "END PHI" "END PHX"} [read_text $magic_case]]
    set after [elr::lef_rewrite_text $text PHI met2]
    list [expr {[block_lines $after "PIN PHX" "END PHX"] eq [block_lines $text "PIN PHX" "END PHX"]}] \
        [expr {[block_lines $after OBS END] eq [block_lines $text OBS END]}] [regexp NOWIREEXTENSIONATPIN $after]
} -result {1 1 0}

# Broken cases, each stopping the rewrite
foreach {name what pattern replacement message} {
    no-met2      "PHI with no met2"            {(\n\s*LAYER met2 ;\n\s*RECT 1.010 0.800 1.290 4.640 ;)(\n\s*END\n\s*END PHI)} {\2} {pin PHI has no geometry on met2}
    no-pin-end   "PHI with no END PHI"         {\n\s*END PHI\n} "\n" {pin PHI has no END PHI}
    garbled-port "a stray word in PHI's PORT"  {(\n\s*RECT 1.010 0.800 1.290 4.640 ;)} "\\1\n        RECTANGLE 1 2 3 4 ;" {pin PHI: 'RECTANGLE 1 2 3 4 ;' inside a PORT}
    truncated    "no END LIBRARY (cut short)"  {\nEND LIBRARY\n.*$} "\n" {no END LIBRARY}
    two-macros   "two MACRO statements"        {(\nMACRO elr_pfal_xor2_1\n)} "\\1MACRO other\n" {2 MACRO statements, expected one}
    port-no-end  "a PORT with no END"          {(\n\s*RECT 1.010 0.800 1.290 4.640 ;)\n\s*END\n} "\\1\n" {pin PHI: a PORT has no END}
} {
    test rewrite-fault-$name "the rewrite refuses $what" -body {
        set text [read_text $magic_case]
        if {[regsub -- $pattern $text $replacement text] != 1} { error "case $name: no match" }
        elr::lef_rewrite_text $text PHI met2
    } -returnCodes error -result $message
}

test rewrite-file-missing "the file rewrite names a missing file" -body {
    elr::lef_rewrite [file join $run no_such.lef] PHI met2
} -returnCodes error -match glob -result {*no_such.lef*}

test rewrite-file-empty "the file rewrite of an empty file fails, naming it" -body {
    set path [file join $run empty.lef]
    write_text $path ""
    elr::lef_rewrite $path PHI met2
} -returnCodes error -result "elramp lef: [file join $run empty.lef]: 0 MACRO statements, expected one"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
