# the model's fits against curves with known answers
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl fit.tcl]

proc dac_rows {codes top steps} {
    set rows {}
    set logs {}
    foreach code $codes {
        lappend rows [list 1.0 {*}[model::bits $code]]
        lappend logs [expr {log($top * [model::dac_ratio $code $steps] / [model::dac_ratio 31 $steps])}]
    }
    list $rows $logs
}

proc steps_of {solution} {
    lmap coefficient [lrange $solution 1 end] {format %.4f [expr {exp($coefficient)}]}
}

test fit-dac-exact "bit steps of an exact divider chain come back" -body {
    lassign [dac_rows {31 0 1 2 3 4 7 8 15 16 24} 90e6 {1.27 1.61 2.75 7.25 48.0}] rows logs
    steps_of [model::least_squares $rows $logs]
} -result {1.2700 1.6100 2.7500 7.2500 48.0000}

test fit-dac-top "the fit's code 31 is the curve's" -body {
    lassign [dac_rows {0 1 2 4 8 16 31} 90e6 {1.27 1.61 2.75 7.25 48.0}] rows logs
    set solution [model::least_squares $rows $logs]
    format %.4g [expr {exp([lindex $solution 0]) * [model::dac_ratio 31 [lmap c [lrange $solution 1 end] {expr {exp($c)}}]]}]
} -result 9e+07

test fit-dac-order "a doubled bit 3 is not read as bit 4" -body {
    lassign [dac_rows {31 0 1 2 4 8 16} 90e6 {1.27 1.61 2.75 14.5 48.0}] rows logs
    steps_of [model::least_squares $rows $logs]
} -result {1.2700 1.6100 2.7500 14.5000 48.0000}

test fit-dac-short "codes that leave a bit unfixed fail" -body {
    lassign [dac_rows {31 0 1 2 4 8} 90e6 {1.27 1.61 2.75 7.25 48.0}] rows logs
    model::least_squares [lrange $rows 0 end-1] [lrange $logs 0 end-1]
} -returnCodes error -match glob -result "least squares: the rows do not fix unknown*"

test fit-dac-ratio "ratio of code 5 is bit 0 times bit 2" -body {
    format %.4f [model::dac_ratio 5 {1.25 1.6 2.5 7.0 50.0}]
} -result 3.1250

test fit-line "a line with known slope and intercept" -body {
    lmap value [model::line {0 1 2 3} {1.0 3.0 5.0 7.0}] {format %.3f $value}
} -result {1.000 2.000}
