# waveform measurements of the converter benches
package provide saicap::measure 1.0

namespace eval measure {
    namespace export read_table column mean ripple efficiency excursion settle window_margin crossing worst
}

# table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} { error "no waveform file $path" }
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} { close $handle; error "$path has no column names" }
    set rows {}
    set width [llength $names]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $width} { close $handle; error "$path: row of [llength $fields] fields, not $width" }
        foreach field $fields {
            if {![string is double -strict $field]} { close $handle; error "$path: '$field' is no number" }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} { error "$path holds fewer than two rows" }
    dict create names $names rows $rows
}

proc measure::column {table name} {
    set index [lsearch -exact [string tolower [dict get $table names]] [string tolower $name]]
    if {$index < 0} { error "no column $name in [dict get $table names]" }
    set values {}
    foreach row [dict get $table rows] { lappend values [lindex $row $index] }
    return $values
}

# samples inside [start, stop], with the ends interpolated
proc measure::window {times values start stop} {
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    if {$stop <= $start} { error "empty interval $start to $stop" }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "interval $start to $stop lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set t {}
    set v {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_time < $start && $time > $start} {
            lappend t $start
            lappend v [expr {$previous_value + ($value - $previous_value) * ($start - $previous_time) / ($time - $previous_time)}]
        }
        if {$previous_time ne "" && $previous_time < $stop && $time > $stop} {
            lappend t $stop
            lappend v [expr {$previous_value + ($value - $previous_value) * ($stop - $previous_time) / ($time - $previous_time)}]
        }
        if {$time >= $start && $time <= $stop} {
            lappend t $time
            lappend v $value
        }
        set previous_time $time
        set previous_value $value
    }
    list $t $v
}

# time-weighted mean, trapezoidal
proc measure::mean {times values start stop} {
    lassign [window $times $values $start $stop] t v
    set area 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $v $i] + [lindex $v $i-1]) * ([lindex $t $i] - [lindex $t $i-1])}]
    }
    expr {$area / ($stop - $start)}
}

proc measure::ripple {times values start stop} {
    lassign [window $times $values $start $stop] t v
    expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}
}

# load power over the sum of the powers drawn, in percent
proc measure::efficiency {load_power drawn_powers} {
    set total 0.0
    foreach power $drawn_powers {
        if {$power < 0} { error "a drawn power of $power W is negative: check the sign of its current" }
        set total [expr {$total + $power}]
    }
    if {$total <= 0} { error "no power is drawn" }
    if {$load_power < 0} { error "the load power $load_power W is negative" }
    expr {100.0 * $load_power / $total}
}

# largest distance from target, signed as it lies
proc measure::excursion {times values target start stop} {
    lassign [window $times $values $start $stop] t v
    set high [expr {[tcl::mathfunc::max {*}$v] - $target}]
    set low [expr {[tcl::mathfunc::min {*}$v] - $target}]
    expr {abs($high) >= abs($low) ? $high : $low}
}

# time from start until the value first lies inside [low, high]
proc measure::settle {times values low high start} {
    if {$high <= $low} { error "window $low to $high is empty" }
    foreach time $times value $values {
        if {$time >= $start && $value >= $low && $value <= $high} { return [expr {$time - $start}] }
    }
    error "the value never enters $low to $high after $start"
}

# least distance to either window edge; negative once outside
proc measure::window_margin {times values low high start stop} {
    lassign [window $times $values $start $stop] t v
    set least {}
    foreach value $v {
        set margin [expr {min($value - $low, $high - $value)}]
        if {$least eq "" || $margin < $least} { set least $margin }
    }
    return $least
}

# value of x where y first crosses level in the given direction (rise or fall)
proc measure::crossing {xs ys level direction} {
    if {$direction ni {rise fall}} { error "direction $direction is neither rise nor fall" }
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne ""} {
            set rising [expr {$previous_y < $level && $y >= $level}]
            set falling [expr {$previous_y > $level && $y <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$previous_x + ($x - $previous_x) * ($level - $previous_y) / ($y - $previous_y)}]
            }
        }
        set previous_x $x
        set previous_y $y
    }
    error "no $direction through $level"
}

# the entry farthest from zero, keeping its sign
proc measure::worst {values} {
    if {![llength $values]} { error "nothing to choose from" }
    set chosen [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($chosen)} { set chosen $value }
    }
    return $chosen
}
