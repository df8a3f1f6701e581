package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches powerdown_total.tcl]

test figure-meas {a figure printed by print is read} -body {
    powerdown::figure "vin_ua = 2.9e-02\nanalog_ua = 3.6142e-02\n" analog_ua
} -result 3.6142e-02

test figure-missing {a log without the figure fails} -body {
    powerdown::figure "vin_ua = 0.03\n" analog_ua
} -returnCodes error -result {expected one line of analog_ua, found 0}

test figure-twice {two lines of the figure fail} -body {
    powerdown::figure "analog_ua = 0.03\nanalog_ua = 0.04\n" analog_ua
} -returnCodes error -result {expected one line of analog_ua, found 2}

test figure-garbled {a garbled value fails} -body {
    powerdown::figure "analog_ua = 0.0x3\n" analog_ua
} -returnCodes error -match glob -result {cannot read analog_ua*}

test figure-prefix {a longer name with the same start is not taken} -body {
    powerdown::figure "analog_ua_max = 9\nanalog_ua = 0.5\n" analog_ua
} -result 0.5

test total-sum {the shares add, in both orders} -body {
    list [powerdown::total 0.036 0.737] [powerdown::total 0.737 0.036]
} -result {0.773 0.773}

test total-negative {a negative share fails} -body {
    powerdown::total -0.1 0.737
} -returnCodes error -match glob -result {a share of the current is negative*}

cleanupTests
