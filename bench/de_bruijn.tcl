# Input orders in which every ordered pair of k input combinations follows once
# (architecture section 7.1: only cycles where a bit changes fail, so every change is driven).
#   elr::de_bruijn::pairs K         -> K*K+1 symbols 0..K-1; (s[n-1], s[n]) for n = 1..K*K
#                                      is each ordered pair exactly once, repeats included
#   elr::de_bruijn::missing SEQ K   -> the ordered pairs {a b} that SEQ never steps through
# A K that is not a whole number of at least 1 is an error.

namespace eval elr::de_bruijn {}

proc elr::de_bruijn::check_k {k} {
    if {![string is integer -strict $k] || $k < 1} {
        error "elr::de_bruijn: the number of combinations must be a whole number of at least 1, not '$k'"
    }
}

# The cyclic sequence is the Lyndon words of length 1 and 2 in order (0, 0 1, 0 2, ...,
# 1, 1 2, ...); its first symbol again makes it linear, closing the last pair.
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
