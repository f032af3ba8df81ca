#!/usr/bin/env tclsh
source [file join [file dirname [info script]] rfdata.tcl]
source [file join [file dirname [info script]] twoport.tcl]

if {[llength $argv] != 2} {
    fail "usage: sparam_curves.tcl SPARAM_DATA OUTPUT"
}
lassign $argv input output

set lines [list "# frequency_hz s11_db mu mu_prime"]
foreach row [two_port_rows $input] {
    lappend lines [format "%.6e %.4f %.5f %.5f" {*}$row]
}

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
