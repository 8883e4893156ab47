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

# Every ordered triple of k combinations once, in k*k*k+2 symbols
# A history of two changes can leave charge on a tree's inner nodes that a third meets, so
# the chain bench drives every triple. The Lyndon words whose length divides 3, in order
# (Fredricksen, Kessler and Maiorana), give the cyclic sequence; its first two symbols again
# close the last two triples.
proc elr::de_bruijn::triples {k} {
    check_k $k
    set seq [lyndon_words $k 3 1 1 {0 0 0 0}]
    foreach i {0 1} { lappend seq [lindex $seq [expr {$i % ($k ** 3)}]] }
    return $seq
}

# The FKM recursion: word a holds a[0] = 0 and a[1..t-1]; p is the period of its prefix.
# Returns the symbols of every Lyndon word of length dividing n that extends the prefix.
proc elr::de_bruijn::lyndon_words {k n t p a} {
    if {$t > $n} {
        if {$n % $p == 0} { return [lrange $a 1 $p] }
        return {}
    }
    set from [lindex $a [expr {$t - $p}]]
    lset a $t $from
    set seq [lyndon_words $k $n [expr {$t + 1}] $p $a]
    for {set j [expr {$from + 1}]} {$j < $k} {incr j} {
        lset a $t $j
        lappend seq {*}[lyndon_words $k $n [expr {$t + 1}] $t $a]
    }
    return $seq
}

# Ordered pairs that seq never steps through
proc elr::de_bruijn::missing {seq k} {
    return [missing_runs $seq $k 2]
}

# Runs of length combinations (pairs 2, triples 3) that seq never steps through
proc elr::de_bruijn::missing_runs {seq k length} {
    check_k $k
    set seen {}
    for {set n [expr {$length - 1}]} {$n < [llength $seq]} {incr n} {
        dict set seen [lrange $seq [expr {$n - $length + 1}] $n] 1
    }
    set missing {}
    set total [expr {$k ** $length}]
    for {set i 0} {$i < $total} {incr i} {
        set run {}
        for {set place [expr {$length - 1}]} {$place >= 0} {incr place -1} {
            lappend run [expr {$i / $k ** $place % $k}]
        }
        if {![dict exists $seen $run]} { lappend missing $run }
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
