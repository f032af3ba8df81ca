package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [makeDirectory rf_scripts_work]

# HELPERS
# Runs a script of the project and returns its exit code and output together.
proc run_script {script args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc simulate {deck folder} {
    global cases work
    set run [file join $work $folder]
    file mkdir $run
    file copy -force [file join $cases $deck] $run
    exec sh -c "cd '$run' && ngspice -b '$deck' > ngspice.log 2>&1"
    return $run
}

proc write_rows {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle $row
    }
    close $handle
    return $path
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# CLOSED-FORM PAD
# S-parameters of series Ra, shunt Rb, series Rc between ports of Z1 and Z2, from the ABCD matrix.
proc pad_stability {ra rb rc z1 z2} {
    set a [expr {1 + double($ra) / $rb}]
    set b [expr {$ra + $rc + double($ra) * $rc / $rb}]
    set c [expr {1.0 / $rb}]
    set d [expr {1 + double($rc) / $rb}]
    set denominator [expr {$a * $z2 + $b + $c * $z1 * $z2 + $d * $z1}]
    set s11 [expr {($a * $z2 + $b - $c * $z1 * $z2 - $d * $z1) / $denominator}]
    set s22 [expr {(-$a * $z2 + $b - $c * $z1 * $z2 + $d * $z1) / $denominator}]
    set s21 [expr {2 * sqrt($z1 * $z2) / $denominator}]
    set delta [expr {$s11 * $s22 - $s21 * $s21}]
    set mu [expr {(1 - $s11 ** 2) / (abs($s22 - $delta * $s11) + $s21 ** 2)}]
    set mu_prime [expr {(1 - $s22 ** 2) / (abs($s11 - $delta * $s22) + $s21 ** 2)}]
    return [list [expr {20 * log10(abs($s11))}] $mu $mu_prime]
}

# NOISE FIGURE
test nf-attenuator {a matched 6 dB pad at 290 K reads 6.02 dB, with the circuit at 85 C} -body {
    set run [simulate attenuator_noise.sp attenuator]
    set nf [figure [lindex [run_script nf.tcl [file join $run noise.dat]] 1] nf_max_db]
    close_to $nf [expr {20 * log10(10 ** (6 / 20.0))}] 0.01
} -result 1

test nf-worst-rising {the highest figure is taken at the upper band edge when noise rises} -body {
    set rows {}
    foreach f {24e9 25e9 26e9 27e9 28e9 29e9 30e9} {
        lappend rows "$f [expr {sqrt(4 * 1.380649e-23 * 290 * 50 * (1 + ($f - 24e9) / 1e9))}]"
    }
    set output [lindex [run_script nf.tcl [write_rows rising.dat $rows]] 1]
    close_to [figure $output nf_max_db] [expr {10 * log10(6.5)}] 1e-3
} -result 1

test nf-worst-falling {the highest figure is taken at the lower band edge when noise falls} -body {
    set rows {}
    foreach f {24e9 25e9 26e9 27e9 28e9 29e9 30e9} {
        lappend rows "$f [expr {sqrt(4 * 1.380649e-23 * 290 * 50 * (7 - ($f - 24e9) / 1e9))}]"
    }
    set output [lindex [run_script nf.tcl [write_rows falling.dat $rows]] 1]
    close_to [figure $output nf_max_db] [expr {10 * log10(6.75)}] 1e-3
} -result 1

test nf-missing {a missing file fails with a message} -body {
    run_script nf.tcl [file join $work absent.dat]
} -match glob -result {1 *no data file*}

test nf-garbled {a garbled line fails with its line number} -body {
    run_script nf.tcl [write_rows garbled.dat {"24e9 1e-9" "25e9 nan" "30e9 1e-9"}]
} -match glob -result {1 *line 2*not a number*}

test nf-short-band {data that stop inside the band fail} -body {
    run_script nf.tcl [write_rows short.dat {"24e9 1e-9" "27e9 1e-9"}]
} -match glob -result {1 *not the band*}

# S-PARAMETERS AND STABILITY
test sparam-pad-forward {the pad's S11, mu and mu' match the closed form} -body {
    set run [simulate pad_forward.sp forward]
    set output [lindex [run_script sparam.tcl [file join $run sparam.dat]] 1]
    lassign [pad_stability 10 100 20 50 100] s11 mu mu_prime
    list [close_to [figure $output s11_max_db] $s11 1e-3] \
        [close_to [figure $output mu_min] $mu 1e-4] \
        [close_to [figure $output mu_prime_min] $mu_prime 1e-4]
} -result {1 1 1}

test sparam-pad-reverse {with the ports swapped, mu and mu' swap} -body {
    set run [simulate pad_reverse.sp reverse]
    set output [lindex [run_script sparam.tcl [file join $run sparam.dat]] 1]
    lassign [pad_stability 10 100 20 50 100] s11 mu mu_prime
    list [close_to [figure $output mu_min] $mu_prime 1e-4] \
        [close_to [figure $output mu_prime_min] $mu 1e-4]
} -result {1 1}

test sparam-pad-values {the closed form gives distinct mu and mu' for this pad} -body {
    lassign [pad_stability 10 100 20 50 100] s11 mu mu_prime
    list [close_to $mu 1.82051 1e-4] [close_to $mu_prime 2.66667 1e-4]
} -result {1 1}

test sparam-worst-s11 {the highest S11 is found wherever it lies in the band} -body {
    set results {}
    foreach slope {1 -1} peak {0.225 0.2275} {
        set rows {}
        foreach f {0.1e9 10e9 24e9 25e9 26e9 27e9 28e9 29e9 30e9 100e9} {
            set s11 [expr {0.2 + $slope * 0.01 * ($f - 27e9) / 1e9}]
            lappend rows "$f $s11 0 $f 0.1 0 $f 0.01 0 $f 0.1 0"
        }
        set output [lindex [run_script sparam.tcl [write_rows s11_$slope.dat $rows]] 1]
        lappend results [close_to [figure $output s11_max_db] [expr {20 * log10($peak)}] 0.01]
    }
    set results
} -result {1 1}

test sparam-missing {a missing file fails with a message} -body {
    run_script sparam.tcl [file join $work absent.dat]
} -match glob -result {1 *no data file*}

test sparam-garbled {a row with a missing column fails} -body {
    run_script sparam.tcl [write_rows cut.dat {"1e9 0.1 0 1e9 0.5 0 1e9 0.5 0 1e9 0.1 0" "2e9 0.1 0 2e9 0.5 0 2e9 0.5 0 2e9 0.1"}]
} -match glob -result {1 *line 2 has 11 columns*}

test sparam-curves-pad {every row of the curves gives the pad's S11, mu and mu'} -body {
    set run [simulate pad_forward.sp curves]
    set curves [file join $work curves.dat]
    run_script sparam_curves.tcl [file join $run sparam.dat] $curves
    lassign [pad_stability 10 100 20 50 100] s11 mu mu_prime
    set handle [open $curves]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set misses 0
    foreach row $rows {
        lassign $row frequency row_s11 row_mu row_mu_prime
        if {![close_to $row_s11 $s11 1e-3] || ![close_to $row_mu $mu 1e-4] || ![close_to $row_mu_prime $mu_prime 1e-4]} {
            incr misses
        }
    }
    list [expr {[llength $rows] > 10}] $misses
} -result {1 0}

test sparam-curves-missing {a missing file fails and writes no curves} -body {
    set curves [file join $work absent_curves.dat]
    list [run_script sparam_curves.tcl [file join $work absent.dat] $curves] [file exists $curves]
} -match glob -result {{1 *no data file*} 0}

cleanupTests
