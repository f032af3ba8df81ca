#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
set image [file join $work cal_sar_tb.vvp]
set log [file join $work cal_sar_tb.log]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# COMPILE
file delete -force $image $log
set sources [list [file join $root rtl cal_sar.sv] [file join $root benches cal_sar_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed: $output"
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}

# SIMULATE
if {[catch {exec vvp -n $image >& $log}]} {
    fail "vvp failed, see $log"
}

# REPORT
set handle [open $log]
set lines [split [read $handle] \n]
close $handle

foreach line $lines {
    if {[string match "FAIL *" $line] || [string match "UNKNOWN *" $line]} {
        puts stderr $line
    }
}

set reports [lsearch -all -inline -glob $lines "cal_sar_tb: *"]
if {[llength $reports] != 1} {
    fail "expected one report line in $log, found [llength $reports]"
}
set pattern {^cal_sar_tb: checks = ([0-9]+), failures = ([0-9]+), unknown_outputs = ([0-9]+)$}
if {![regexp $pattern [lindex $reports 0] -> checks failures unknown_outputs]} {
    fail "garbled report line: [lindex $reports 0]"
}
if {$checks == 0} {
    fail "the testbench made no checks"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
