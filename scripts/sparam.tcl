#!/usr/bin/env tclsh
source [file join [file dirname [info script]] rfdata.tcl]
source [file join [file dirname [info script]] twoport.tcl]

set options {from 24.25e9 to 29.5e9 stability_from 0.1e9 stability_to 100e9}
set path [data_path [parse_options $argv options] sparam.dat]

set frequencies {}
set s11_db {}
set mu {}
set mu_prime {}
foreach row [two_port_rows $path] {
    lassign $row frequency s11 stability stability_prime
    lappend frequencies $frequency
    lappend s11_db $s11
    lappend mu $stability
    lappend mu_prime $stability_prime
}

set low [dict get $options stability_from]
set high [dict get $options stability_to]
puts [format "s11_max_db = %.4f" [max_of [band_values $frequencies $s11_db [dict get $options from] [dict get $options to]]]]
puts [format "mu_min = %.5f" [min_of [band_values $frequencies $mu $low $high]]]
puts [format "mu_prime_min = %.5f" [min_of [band_values $frequencies $mu_prime $low $high]]]
