namespace eval model {}

# least-squares line through x and y: intercept and slope
proc model::line {xs ys} {
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    list [expr {($sy - $slope * $sx) / $n}] $slope
}

# least squares for y = sum of a_j x_j over rows of x: the normal equations by Gaussian elimination
proc model::least_squares {rows ys} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set a($i,$j) 0.0 }
    }
    foreach row $rows y $ys {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} { set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}] }
            set a($i,$n) [expr {$a($i,$n) + [lindex $row $i] * $y}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i $k} {$i < $n} {incr i} { if {abs($a($i,$k)) > abs($a($pivot,$k))} { set pivot $i } }
        if {abs($a($pivot,$k)) < 1e-12} { error "least squares: the rows do not fix unknown $k" }
        for {set j 0} {$j <= $n} {incr j} { lassign [list $a($k,$j) $a($pivot,$j)] a($pivot,$j) a($k,$j) }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}] }
        }
    }
    set solution {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - $a($i,$j) * [lindex $solution [expr {$j - $i - 1}]]}] }
        set solution [linsert $solution 0 [expr {$sum / $a($i,$i)}]]
    }
    return $solution
}

# the five bits of a code, and a DAC frequency relative to code 0 from the bits' steps
proc model::bits {code} {
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend bits [expr {($code >> $bit) & 1}] }
    return $bits
}

proc model::dac_ratio {code steps} {
    set ratio 1.0
    foreach on [bits $code] step $steps { if {$on} { set ratio [expr {$ratio * $step}] } }
    return $ratio
}
