package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory spacing_work]
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so KLayout's Python cannot run"
}
exec $::env(PYTHON_EXE) [file join $root tests cases spacing_lines.py] $work

# Runs layout/spacing.py on one case and returns its exit code and output.
proc spacing {name} {
    global root work
    set status [catch {exec $::env(PYTHON_EXE) [file join $root layout spacing.py] [file join $work $name.gds] 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

# Markers that one rule reports for one case
proc count {output rule} {
    if {![regexp -line "^\\S+/$rule: (\\d+) " $output -> value]} {
        error "no $rule line in: $output"
    }
    return $value
}

test spacing-strap {0.7 um Metal1 lines 0.2 um apart along 1.555 um break M1.e} -body {
    lassign [spacing m1_strap] code output
    list $code [count $output M1.e] [regexp {at \(0\.100, 0\.777\), gap 0\.200 x 1\.555 um} $output]
} -result {1 1 1}

test spacing-at-rule {the same lines 0.22 um apart pass} -body {
    lassign [spacing m1_at_rule] code output
    list $code [count $output M1.e] [regexp {no marker} $output]
} -result {0 0 1}

test spacing-run {a run of 1.0 um is not more than 1.0 um} -body {
    lassign [spacing m1_run_1um] code output
    list $code [count $output M1.e]
} -result {0 0}

test spacing-narrow {two 0.3 um lines are not wider than 0.3 um} -body {
    lassign [spacing m1_narrow] code output
    list $code [count $output M1.e]
} -result {0 0}

test spacing-one-wide {one wide line is enough} -body {
    lassign [spacing m1_one_wide] code output
    list $code [count $output M1.e]
} -result {1 1}

test spacing-metal3 {Metal3 lines 0.23 um apart break M3.e, and no other metal's rule} -body {
    lassign [spacing m3_gap] code output
    list $code [count $output M3.e] [count $output M2.e] [count $output M4.e] [count $output M1.e]
} -result {1 1 0 0 0}

test spacing-metal5-plates {12 um Metal5 plates 0.5 um apart break M5.f} -body {
    lassign [spacing m5_plates] code output
    list $code [count $output M5.f] [count $output M5.e]
} -result {1 1 0}

test spacing-two-tops {a GDS with two top cells stops the check} -body {
    lassign [spacing two_tops] code output
    list [expr {$code != 0}] [regexp {has 2 top cells} $output]
} -result {1 1}

test spacing-missing {a missing GDS stops the check} -body {
    lassign [spacing absent] code output
    list [expr {$code != 0}] [regexp {no GDS} $output]
} -result {1 1}

test spacing-garbled {a file that is no GDS stops the check} -body {
    set path [file join $work garbled.gds]
    set handle [open $path w]
    puts $handle "not a GDS stream"
    close $handle
    lassign [spacing garbled] code output
    list [expr {$code != 0}] [regexp {garbled.gds cannot be read} $output]
} -result {1 1}

test spacing-no-metal {a GDS with no shape on Metal1 to Metal5 stops the check} -body {
    lassign [spacing topmetal_only] code output
    list [expr {$code != 0}] [regexp {has no shape on Metal1 to Metal5} $output]
} -result {1 1}

cleanupTests
