# Tests of the slice bench generator (needs iverilog and vvp)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder slice_bench]
source [file join $root bench gen_slice.tcl]
source [file join $root bench judge_correct.tcl]
set cases [file join $root tests cases slice_bench]
set phases [file join $root block mul2x2_port_phases.txt]
set model [file join $root cells elr_mul2x2.v]

# --- ports and phases ---

test ports-mul2x2 "the multiplier's model: four input pairs, four product pairs" -body {
    set ports [elr::slice::ports elr_mul2x2 $model]
    list [dict get $ports inputs] [dict get $ports outputs]
} -result {{a0 a1 b0 b1} {m0 m1 m2 m3}}

test ports-unpaired "a model whose input rails are not pairs is an error" -body {
    elr::slice::ports elr_mul2x2 [file join $cases unpaired.v]
} -returnCodes error -match glob -result {*inputs (a0 a1 a0_n a1_n) are not dual-rail pairs*}

test ports-no-phi4 "a model without PHI4 is an error" -body {
    elr::slice::ports elr_mul2x2 [file join $cases three_phases.v]
} -returnCodes error -match glob -result {*are not input pairs, PHI1..PHI4*}

test ports-no-model "a missing model is an error" -body {
    elr::slice::ports elr_mul2x2 [file join $cases none.v]
} -returnCodes error -match glob -result {elr::slice: no model *}

set ports [elr::slice::ports elr_mul2x2 $model]

test phases-mul2x2 "the block's port phases: inputs from PHI4, products on PHI2" -body {
    elr::slice::port_phases $phases $ports
} -result {input 4 output 2}

test phases-mixed "inputs declared on two phases are an error" -body {
    elr::slice::port_phases [file join $cases phases_mixed.txt] $ports
} -returnCodes error -match glob -result {*gives the inputs phases 3 4, not one}

test phases-missing "an output with no phase is an error" -body {
    elr::slice::port_phases [file join $cases phases_missing.txt] $ports
} -returnCodes error -match glob -result {*declares no phase of output m3_n}

test phases-garbled "a line that is not 'input|output NAME PHIk' is an error" -body {
    elr::slice::port_phases [file join $cases phases_garbled.txt] $ports
} -returnCodes error -match glob -result {*phases_garbled.txt:5: not 'input|output NAME PHIk'*}

# --- plan ---

test plan-mul2x2 "latency 2: drivers on PHI3 and PHI4, loads on PHI3, Hold from 17.5 ns, sources switch at 6 ns" -body {
    set plan [elr::slice::plan {input 4 output 2} 2 100]
    lmap key {driver1 driver2 load hold_start switch} {dict get $plan $key}
} -result {3 4 3 17.5 6.0}

foreach {case latency} {early 1 late 3} {
    test plan-$case "outputs judged one phase $case (latency $latency) are an error" -body {
        elr::slice::plan {input 4 output 2} $latency 100
    } -returnCodes error -match glob -result "*a latency of $latency put the outputs on PHI*, but they are declared on PHI2"
}

test plan-a-period-late "a latency a whole period longer reads the next vector's outputs, a period later" -body {
    dict get [elr::slice::plan {input 4 output 2} 6 100] hold_start
} -result 27.5

test plan-zero "a latency of 0 is an error" -body {
    elr::slice::plan {input 4 output 2} 0 100
} -returnCodes error -match glob -result {*at least 1, not '0'}

# --- the written bench, judged on a made-up waveform ---

# Ideal rails for an expected file: each output's due rail rises with PHI, holds, falls in
# Recovery; the other stays at 0 V.
proc ideal_wave {expected_path name} {
    set expected [elr::judge::read_expected $expected_path]
    set q [dict get $expected hold_ns]
    set period [dict get $expected period_ns]
    set start [dict get $expected hold_start_ns]
    set outputs [dict get $expected outputs]
    set vclk 1.8
    set lines [list "time [join [lmap o $outputs {string cat v($o) { } v(${o}_n)}] { }] v([dict get $expected phi])"]
    foreach row [dict get $expected rows] n [lsearch -all [dict get $expected rows] *] {
        set s [expr {$n * $period + $start}]
        foreach {offset phi rising} [list [expr {-$q}] 0 0 [expr {-$q + 0.1}] [expr {$vclk * 0.1 / $q}] 0 \
                0 $vclk [expr {$vclk * ($q - 0.1) / $q}] 0.1 $vclk $vclk $q $vclk $vclk \
                [expr {2 * $q}] 0 0 [expr {3 * $q}] 0 0] {
            set values {}
            foreach due [lrange $row 1 end] {
                lappend values {*}[expr {$due ? [list $rising 0] : [list 0 $rising]}]
            }
            lappend lines "[expr {($s + $offset) * 1e-9}] [join $values { }] $phi"
        }
    }
    set path [file join $::run $name.wave.txt]
    write_text $path [join $lines \n]\n
    return $path
}

proc written {name {seq ""}} {
    set dir [file join $::run $name]
    elr::slice::write $dir correct_mul2x2 elr_mul2x2 [dict create phases $::phases latency 2 seq $seq]
    return [file join $dir correct_mul2x2]
}

proc figures {base name} {
    set result [elr::judge::judge $base.expected.txt [ideal_wave $base.expected.txt $name] 1.8]
    lmap key {wrong pairs vectors} {dict get $result $key}
}

set full [written full]

test bench-full "the de Bruijn order: 257 cycles, 16 vectors, 256 pairs, nothing wrong on ideal rails" -body {
    figures $full full
} -result {0 256 16}

test bench-products "the expected products are A times B (vectors a0 a1 b0 b1, most significant first)" -body {
    set rows [dict get [elr::judge::read_expected $full.expected.txt] rows]
    set bad {}
    foreach row $rows {
        lassign $row c m0 m1 m2 m3
        set a [expr {(($c >> 2) & 1) * 2 + (($c >> 3) & 1)}]
        set b [expr {($c & 1) * 2 + (($c >> 1) & 1)}]
        if {$m0 + 2 * $m1 + 4 * $m2 + 8 * $m3 != $a * $b} { lappend bad $row }
    }
    set bad
} -result {}

test bench-vector-left-out "an order without vector 15 judges 15 vectors" -body {
    set seq [lsearch -all -inline -not -exact [elr::de_bruijn::pairs 16] 15]
    figures [written no15 $seq] no15
} -result {0 225 15}

test bench-cut-short "an order cut one step short judges 255 pairs" -body {
    figures [written short [lrange [elr::de_bruijn::pairs 16] 0 end-1]] short
} -result {0 255 16}

foreach {case shift} {early -2.5 late 2.5} {
    test bench-judged-$case "products judged one phase $case on the same rails fail" -body {
        set text [read_text $full.expected.txt]
        regsub -line {^hold_start_ns .*$} $text "hold_start_ns [expr {17.5 + $shift}]" text
        set path [file join $::run shifted_$case.expected.txt]
        write_text $path $text
        set wave [ideal_wave $full.expected.txt full_for_$case]
        expr {[catch {elr::judge::judge $path $wave 1.8} result] || [dict get $result wrong] > 0}
    } -result 1
}

test deck-drivers "the deck drives each input pair through PHI3 and PHI4 buffers and loads each product on PHI3" -body {
    set deck [read_text $full.spice]
    list [regexp -line {^Xa0_d1 a0 a0_n phi3 a0_d1 a0_d1_n vpwr vgnd elr_pfal_buf_1$} $deck] \
        [regexp -line {^Xa0_d2 a0_d1 a0_d1_n phi4 a0_d2 a0_d2_n vpwr vgnd elr_pfal_buf_1$} $deck] \
        [regexp -line {^Xm3_load m3 m3_n phi3 m3_load m3_load_n vpwr vgnd elr_pfal_buf_1$} $deck] \
        [regexp -line {^Xdut a0_d2 a0_d2_n a1_d2 a1_d2_n b0_d2 b0_d2_n b1_d2 b1_d2_n phi1 phi2 phi3 phi4 m0 m0_n m1 m1_n m2 m2_n m3 m3_n vpwr vgnd elr_mul2x2$} $deck]
} -result {1 1 1 1}

test deck-saves "the deck writes the products' rails and PHI2, as the expected file names them" -body {
    regexp -line -inline {^wrdata .*$} [read_text $full.spice]
} -result {{wrdata correct_mul2x2.wave.txt v(m0) v(m0_n) v(m1) v(m1_n) v(m2) v(m2_n) v(m3) v(m3_n) v(phi2)}}

test deck-no-corner "signoff's deck has no models, temperature or vdd of its own" -body {
    regexp -line {^\.(lib|temp|param|include)} [read_text $full.spice]
} -result 0

test write-no-latency "a bench without a latency is an error" -body {
    elr::slice::write [file join $::run none] correct_mul2x2 elr_mul2x2 [dict create phases $::phases]
} -returnCodes error -result {elr::slice: no latency given}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
