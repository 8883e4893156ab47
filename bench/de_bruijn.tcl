# Input orders of the correctness bench

namespace eval elr::de_bruijn {}

proc elr::de_bruijn::check_k {k} {
    if {![string is integer -strict $k] || $k < 1} {
        error "elr::de_bruijn: the number of combinations must be a whole number of at least 1, not '$k'"
    }
}

# Every ordered pair of k combinations once, in k*k+1 symbols
# Only a cycle in which an input changes can fail, so every change must be driven
# (architecture section 7.1). The Lyndon words of length 1 and 2 in order (0, 0 1, 0 2, ...,
# 1, 1 2, ...) give the cyclic sequence, and its first symbol again closes the last pair.
proc elr::de_bruijn::pairs {k} {
    check_k $k
    set seq {}
    for {set a 0} {$a < $k} {incr a} {
        lappend seq $a
        for {set b [expr {$a + 1}]} {$b < $k} {incr b} { lappend seq $a $b }
    }
    lappend seq [lindex $seq 0]
    return $seq
}

# Ordered pairs that seq never steps through
proc elr::de_bruijn::missing {seq k} {
    check_k $k
    set seen {}
    for {set n 1} {$n < [llength $seq]} {incr n} {
        dict set seen [lrange $seq $n-1 $n] 1
    }
    set missing {}
    for {set a 0} {$a < $k} {incr a} {
        for {set b 0} {$b < $k} {incr b} {
            if {![dict exists $seen [list $a $b]]} { lappend missing [list $a $b] }
        }
    }
    return $missing
}

# Every flip once, from combination 0
# truth lists each combination's outputs. The flips (ordered pairs whose outputs differ) are
# walked as an Euler circuit by Hierholzer's method. They form one circuit, because every
# combination of one output value flips to every combination of another.
proc elr::de_bruijn::flips {truth} {
    set k [llength $truth]
    check_k $k
    set next {}
    for {set a 0} {$a < $k} {incr a} {
        set targets {}
        for {set b 0} {$b < $k} {incr b} {
            if {[lindex $truth $a] ne [lindex $truth $b]} { lappend targets $b }
        }
        dict set next $a $targets
    }
    if {![llength [dict get $next 0]]} {
        error "elr::de_bruijn: no combination's outputs differ from combination 0's, so there is no flip to drive"
    }
    set stack {0}
    set circuit {}
    while {[llength $stack]} {
        set a [lindex $stack end]
        set targets [dict get $next $a]
        if {[llength $targets]} {
            dict set next $a [lrange $targets 1 end]
            lappend stack [lindex $targets 0]
        } else {
            lappend circuit $a
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}
