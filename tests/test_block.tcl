# Cases of the block stages' arithmetic and parsing, and one small OpenROAD run
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder block]

# The stages source their files from the project's root; report.tcl stops after its
# procedures when OpenROAD is absent.
cd $root
source block/report.tcl

# Taps of the current block in database units: columns at 9200 and 13800, every column in
# the bottom and top rows, alternate ones between (tapcell's checkerboard).
set bases {1360 6800 12240 17680}
set row_height 5440
set taps {{9200 1360} {13800 1360} {13800 6800} {9200 12240} {9200 17680} {13800 17680}}
set columns {9200 {1360 12240 17680} 13800 {1360 6800 17680}}

# --- tap columns ---------------------------------------------------------------

test tap-columns-checkerboard "the block's taps give two columns and the rows each holds" -body {
    elr::blk::tap_columns $taps $bases
} -result $columns

test tap-columns-reversed "taps and rows listed top first give the same columns" -body {
    elr::blk::tap_columns [lreverse $taps] [lreverse $bases]
} -result $columns

test tap-columns-bottom-row "the columns come from the lowest row, first or last in the list" -body {
    set three {{9200 6800} {9200 1360} {13800 1360}}
    list [elr::blk::tap_columns $three {6800 1360}] [elr::blk::tap_columns $three {1360 6800}]
} -result {{9200 {1360 6800} 13800 1360} {9200 {1360 6800} 13800 1360}}

test tap-columns-one-dbu-off "a tap one database unit right of its column stops the stage" -body {
    elr::blk::tap_columns [lreplace $taps 2 2 {13801 6800}] $bases
} -returnCodes error -result {block: the tap at (13801, 6800) is off the columns 9200 13800}

test tap-columns-row-without-tap "a row with no tap stops the stage" -body {
    elr::blk::tap_columns [lreplace $taps 2 2] $bases
} -returnCodes error -result {block: the row at 6800 holds no tap}

test tap-columns-no-bottom-tap "no tap in the bottom row stops the stage" -body {
    elr::blk::tap_columns {{9200 6800}} {1360 6800}
} -returnCodes error -result {block: no tap in the bottom row (y = 1360)}

test tap-columns-off-row "a tap one database unit above its row's base stops the stage" -body {
    elr::blk::tap_columns [lreplace $taps 2 2 {13800 6801}] $bases
} -returnCodes error -result {block: the tap at (13800, 6801) is on no row base}

test tap-columns-um "corners in um stop the stage" -body {
    elr::blk::tap_columns {{9.2 1.36}} {1.36 6.8}
} -returnCodes error -result {block: '9.2' is not in database units}

test tap-columns-garbled-corner "a tap corner of three numbers stops the stage" -body {
    elr::blk::tap_columns {{9200 1360 0}} $bases
} -returnCodes error -result {block: tap corner '9200 1360 0' is not {x y}}

test tap-columns-no-rows "no rows stop the stage" -body {
    elr::blk::tap_columns $taps {}
} -returnCodes error -result {block: no rows}

# --- VGND stack edges ------------------------------------------------------------

test vgnd-edges-abutting-rows "a tap column in rows 0 and 1 gets one stack on the edge between them" -body {
    elr::blk::vgnd_stack_edges {1360 6800} $row_height
} -result {1360 6800 12240}

test vgnd-edges-reversed "rows listed top first give the same edges" -body {
    elr::blk::vgnd_stack_edges {6800 1360} $row_height
} -result {1360 6800 12240}

test vgnd-edges-apart "rows 0 and 2 share no edge: four stacks" -body {
    elr::blk::vgnd_stack_edges {1360 12240} $row_height
} -result {1360 6800 12240 17680}

# In um the shared edge is two values: 1.36 + 5.44 is 6.800000000000001.
test vgnd-edges-dbu "1.36 + 5.44 and 6.80 um are one edge in database units, two in um" -body {
    set um_edges [lsort -real -unique [list [expr {1.36 + 5.44}] 6.8]]
    set dbu_bases [lmap um {1.36 6.80} {expr {round($um * 1000)}}]
    list [llength $um_edges] [elr::blk::vgnd_stack_edges $dbu_bases [expr {round(5.44 * 1000)}]]
} -result {2 {1360 6800 12240}}

test vgnd-edges-um "row bases in um are refused" -body {
    elr::blk::vgnd_stack_edges {1.36 6.8} 5.44
} -returnCodes error -result {block: '1.36' is not in database units}

test vgnd-edges-height-one "a row height of one database unit still gives two edges" -body {
    elr::blk::vgnd_stack_edges {1360} 1
} -result {1360 1361}

test vgnd-edges-height-zero "a row height of zero stops the stage" -body {
    elr::blk::vgnd_stack_edges {1360} 0
} -returnCodes error -result {block: row height 0}

test vgnd-edges-no-rows "a column with no rows stops the stage" -body {
    elr::blk::vgnd_stack_edges {} $row_height
} -returnCodes error -result {block: a tap column with no rows}

test vgnd-stacks-block "the block's taps give one VGND stack per row edge and column: 5 and 5" -body {
    dict map {x held} [elr::blk::tap_columns $taps $bases] {elr::blk::vgnd_stack_edges $held $row_height}
} -result {9200 {1360 6800 12240 17680 23120} 13800 {1360 6800 12240 17680 23120}}

# --- signal wire length -------------------------------------------------------------

# report_wire_length's file as OpenROAD 26Q2 writes it (its header ends in a space).
set wire_header "tool net total_wl #pins "
set wire_lines {{drt: a0 13.06 3} {drt: a0_n 10.44 3} {drt: a1 28.79 3}}
proc wire_text {lines} { return [join [list $::wire_header {*}$lines] \n]\n }

test wire-length-sum "three nets add up" -body {
    lassign [elr::blk::signal_wire_length [wire_text $wire_lines]] nets total
    list $nets [format %.2f $total]
} -result {3 52.29}

test wire-length-garbled "a garbled length fails, naming the line" -body {
    elr::blk::signal_wire_length [wire_text [lreplace $wire_lines 1 1 {drt: a0_n 10.4x 3}]]
} -returnCodes error -result {block: wire length file: unparsed line 'drt: a0_n 10.4x 3'}

test wire-length-five-fields "a line of five fields fails" -body {
    elr::blk::signal_wire_length [wire_text [lreplace $wire_lines 1 1 {drt: a0_n 10.44 3 1}]]
} -returnCodes error -result {block: wire length file: unparsed line 'drt: a0_n 10.44 3 1'}

test wire-length-cut-line "a line cut short fails" -body {
    elr::blk::signal_wire_length [wire_text [list {*}$wire_lines {drt: m3}]]
} -returnCodes error -result {block: wire length file: unparsed line 'drt: m3'}

test wire-length-other-tool "a line from another tool than the detailed router fails" -body {
    elr::blk::signal_wire_length [wire_text [lreplace $wire_lines 0 0 {grt: a0 13.06 3}]]
} -returnCodes error -result {block: wire length file: unparsed line 'grt: a0 13.06 3'}

test wire-length-twice "a net listed twice fails" -body {
    elr::blk::signal_wire_length [wire_text [list {*}$wire_lines {drt: a0 1.00 3}]]
} -returnCodes error -result {block: wire length file: net a0 listed twice}

test wire-length-header "a file with another header fails" -body {
    elr::blk::signal_wire_length "net length\n[join $wire_lines \n]\n"
} -returnCodes error -result {block: wire length file: unexpected header 'net length'}

test wire-length-empty "an empty file fails" -body {
    elr::blk::signal_wire_length ""
} -returnCodes error -result {block: wire length file: unexpected header ''}

test wire-length-no-net "a file with the header only fails" -body {
    elr::blk::signal_wire_length [wire_text {}]
} -returnCodes error -result {block: wire length file: no net}

# --- utilisation -------------------------------------------------------------------

set fills {elr_fill_2 elr_fill_1}

test cell-area-fills-aside "fills are left out of the cell area, first or last in the list" -body {
    set cells {{elr_fill_2 0.92 5.44} {elr_pfal_and2_1 1.84 5.44} {elr_tap_2 0.92 5.44} {elr_fill_1 0.46 5.44}}
    list [format %.4f [elr::blk::working_cell_area $cells $fills]] \
        [format %.4f [elr::blk::working_cell_area [lreverse $cells] $fills]]
} -result {15.0144 15.0144}

test cell-area-block "the block's gates and taps give 112.608 um2" -body {
    set cells [concat [lrepeat 6 {elr_pfal_and2_1 1.84 5.44}] {{elr_pfal_xor2_1 2.76 5.44} {elr_pfal_buf_1 1.38 5.44}} \
        [lrepeat 6 {elr_tap_2 0.92 5.44}] [lrepeat 25 {elr_fill_2 0.92 5.44}] {{elr_fill_1 0.46 5.44}}]
    format %.3f [elr::blk::working_cell_area $cells $fills]
} -result 112.608

test cell-area-fills-only "fills alone fail: no cell to count" -body {
    elr::blk::working_cell_area {{elr_fill_2 0.92 5.44}} $fills
} -returnCodes error -result {block: no cell but fills}

test cell-area-zero-width "a cell of zero width fails" -body {
    elr::blk::working_cell_area {{elr_tap_2 0 5.44}} $fills
} -returnCodes error -result {block: cell 'elr_tap_2 0 5.44' has no size}

test cell-area-garbled "a garbled height fails" -body {
    elr::blk::working_cell_area {{elr_tap_2 0.92 5,44}} $fills
} -returnCodes error -result {block: cell 'elr_tap_2 0.92 5,44' has no size}

test cell-area-missing-field "a cell with no height fails" -body {
    elr::blk::working_cell_area {{elr_tap_2 0.92}} $fills
} -returnCodes error -result {block: cell 'elr_tap_2 0.92' is not {master width height}}

# --- phase bus tracks and stage counts in plain tclsh ----------------------------------

test bus-track-order "each phase gets its own track, PHI1 lowest" -body {
    expr {[lmap phase $elr::blk::phases {elr::blk::bus_track $phase}] eq [elr::tech phase_bus_tracks]
          && [lsort -real [elr::tech phase_bus_tracks]] eq [elr::tech phase_bus_tracks]}
} -result 1

test bus-track-no-phase "a PHI pin on a net that is no phase fails" -body {
    elr::blk::bus_track VPWR
} -returnCodes error -result {block: PHI pin on net 'VPWR', which is no phase}

test count-negative "a stage count of -1 is refused" -body {
    elr::blk::record_count router_violations -1
} -returnCodes error -result {block: router_violations count '-1' is not a count}

test count-garbled "a stage count that is no integer is refused" -body {
    elr::blk::record_count placement_violations 2.5
} -returnCodes error -result {block: placement_violations count '2.5' is not a count}

# --- the same procedures in OpenROAD, on a two-row design --------------------------------

# One run of tests/cases/block/two_rows.tcl (about 0.2 s); its case lines by name.
set wrapper [file join $run two_rows_run.tcl]
write_text $wrapper "cd [list $root]\nsource tests/cases/block/two_rows.tcl\n"
if {[catch {run_logged $run two_rows.log openroad -no_init -threads 1 -exit $wrapper} openroad]} {
    set openroad [list -1 $openroad]
}
set two_rows {}
foreach line [split [lindex $openroad 1] \n] {
    if {[regexp {^case (\S+) (.*)$} $line -> name rest]} { dict set two_rows $name $rest }
}
proc two_rows {name} {
    if {![dict exists $::two_rows $name]} { return "no case line $name" }
    return [dict get $::two_rows $name]
}

test two-rows-run "OpenROAD runs tests/cases/block/two_rows.tcl to its end" -body {
    lindex $openroad 0
} -result 0

test two-rows-supply-stacks "a tap column in rows 0 and 1 gets one VGND stack on their shared edge, VPWR one per row" -body {
    two_rows supply-stacks
} -result {0 {{{9430 1360} {9430 6800} {9430 12240}} {{9890 4080} {9890 9520}}}}

test two-rows-count-missing "a database with no router count fails the report" -body {
    two_rows count-missing
} -result {1 {block: the database holds no router_violations count}}

test two-rows-count-recorded "a count is kept in the database and a second one replaces it" -body {
    two_rows count-recorded
} -result {0 {3 0}}

test two-rows-placement-clean "gates and taps on their own sites give no placement failure" -body {
    two_rows placement-clean
} -result {0 0}

test two-rows-placement-overlap "two gates on the same sites give check_placement's count (the overlap and its padding)" -body {
    two_rows placement-overlap
} -result {0 2}

test two-rows-placement-no-rows "check_placement's other errors (no rows) stop the stage instead of giving a count" -body {
    two_rows placement-no-rows
} -result {1 DPL-0012}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
