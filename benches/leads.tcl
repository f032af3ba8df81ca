#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts rfdata.tcl]
source [file join [file dirname [info script]] .. scripts modeldecks.tcl]

if {[llength $argv] != 5} {
    fail "usage: leads.tcl OUT CORNER EMITTER_OHM BASE_OHM COLLECTOR_OHM, with OUT the --out folder of a noise run"
}
lassign $argv out corner emitter base collector
foreach value [list $emitter $base $collector] {
    if {![is_number $value] || $value <= 0} {
        fail "lead resistance '$value' is not a positive number"
    }
}
set out [file normalize $out]
set source [file join $out spec noise $corner]
set folder [file join $out leads $corner]
set ::env(SPICE_USERINIT_DIR) [file join $out spice]

# LEADS INTO THE EXTRACTED CORE
# Each side's sixteen emitters, bases and collectors move onto inner nodes, and
# one resistor a side joins each inner node to its bus. Equal currents in the
# eight devices of a side make that resistor the bus's lumped equivalent.
file delete -force $folder
file mkdir [file dirname $folder]
file copy $source $folder
set cells [file join $folder cells.spice]
set lines {}
set inside 0
set moved 0
foreach line [split [read_text $cells] \n] {
    if {[string match ".subckt lna_core *" $line]} {
        set inside 1
    }
    if {$inside && [regexp {^(\S+)\s+(rf_out[pn])\s+(base_[pn])\s+(rf_in[pn])\s+(\S+\s+npn13g2.*)$} $line -> name c b e rest]} {
        set line "$name ${c}_lead ${b}_lead ${e}_lead $rest"
        incr moved
    }
    if {$inside && [string match ".ends*" $line]} {
        foreach side {p n} {
            lappend lines "rlead_e$side rf_in$side rf_in${side}_lead $emitter"
            lappend lines "rlead_b$side base_$side base_${side}_lead $base"
            lappend lines "rlead_c$side rf_out$side rf_out${side}_lead $collector"
        }
        set inside 0
    }
    lappend lines $line
}
if {$moved != 16} {
    fail "$cells: $moved pair devices found in lna_core, not 16"
}
write_text $cells [join $lines \n]

# NOISE WITH THE LEADS
file delete [file join $folder noise.dat]
if {[catch {run_ngspice $folder leads [read_text [file join $folder run.sp]]} message]} {
    fail $message
}
puts "leads: emitter $emitter ohm, base $base ohm, collector $collector ohm a side at $corner"
set ::env(SIGNOFF_DIR) $folder
puts [exec tclsh [file join [file dirname [info script]] .. scripts nf.tcl]]
