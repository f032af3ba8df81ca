package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory model_fit_work]

# HELPERS
# Runs a snippet with the fitting procedures loaded, so that fail exits a child
# and not the test process.
proc run_fit {snippet} {
    global root work
    set path [file join $work snippet.tcl]
    set handle [open $path w]
    puts $handle "source [file join $root scripts rfdata.tcl]"
    puts $handle "source [file join $root scripts modelfit.tcl]"
    puts $handle $snippet
    close $handle
    set status [catch {exec tclsh $path 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Noise densities of a chain with known en^2, iu^2 and Ycor, for a source of
# impedance Zs: en^2 |1 + Zs Ycor|^2 + |Zs|^2 iu^2.
proc chain_noise {en2 iu2 gc bc zs_re zs_im} {
    set re [expr {1 + $zs_re * $gc - $zs_im * $bc}]
    set im [expr {$zs_re * $bc + $zs_im * $gc}]
    expr {$en2 * ($re * $re + $im * $im) + ($zs_re * $zs_re + $zs_im * $zs_im) * $iu2}
}

# OUTPUT ADMITTANCE
test fit_output-known {R, L, G and C of a synthetic Y22 come back} -body {
    set rows {}
    foreach ghz {20 22 24 26 27 28 30 32 35} {
        set f [expr {$ghz * 1e9}]
        set omega [expr {2 * acos(-1) * $f}]
        set re [expr {2 * 10.0}]
        set im [expr {2 * $omega * 0.42e-9}]
        set magnitude [expr {$re * $re + $im * $im}]
        lappend rows [list $f [expr {1.5e-3 + $re / $magnitude}] [expr {$omega * 40e-15 - $im / $magnitude}]]
    }
    set y27 [lindex $rows 4]
    lassign [run_fit "puts \[fit_output {$rows} 27e9 [lindex $y27 1] [lindex $y27 2]\]"] code output
    lassign $output resistance inductance conductance capacitance
    list $code [near $resistance 10.0 0.01] [near $inductance 0.42e-9 0.01] \
        [near $conductance 1.5e-3 0.01] [near $capacitance 40e-15 0.01]
} -result {0 1 1 1 1}

# INPUT NOISE
# Both signs of the correlation, so a sign slip in either term fails.
foreach {name gc bc} {positive 2.5e-3 0.04 negative -2.5e-3 -0.04} {
    test noise_parameters-$name "en, iu and Ycor come back, $name correlation" -body {
        set en2 2e-19
        set iu2 3e-23
        set reactance 50.0
        set short [chain_noise $en2 $iu2 $gc $bc 0 0]
        set resistive [chain_noise $en2 $iu2 $gc $bc 50.0 0]
        set reactive [chain_noise $en2 $iu2 $gc $bc 0 $reactance]
        set open [expr {$iu2 + ($gc * $gc + $bc * $bc) * $en2}]
        lassign [run_fit "puts \[noise_parameters $short $resistive $reactive $open 50.0 $reactance\]"] code output
        lassign $output e i g b
        list $code [near $e $en2 1e-6] [near $i $iu2 1e-6] [near $g $gc 1e-6] [near $b $bc 1e-6]
    } -result {0 1 1 1 1}
}

test noise_parameters-excess {a correlation above one fails} -body {
    lassign [run_fit "puts \[noise_parameters 1e-19 4e-19 1e-19 1e-24 50.0 50.0\]"] code output
    list $code [string match "*correlation exceeds one*" $output]
} -result {1 1}

test noise_parameters-garbled {a missing density fails} -body {
    lassign [run_fit "puts \[noise_parameters 1e-19 nan 1e-19 1e-23 50.0 50.0\]"] code output
    list $code [string match "*not a positive number*" $output]
} -result {1 1}

# INTERCEPT
test intercept-known {products 40 dB down at -20 dBm put IIP3 at 0 dBm} -body {
    lassign [run_fit "puts \[intercept_dbm -20.0 1.0 0.01\]"] code output
    list $code [expr {abs($output) < 1e-9}]
} -result {0 1}

test intercept-factor {products 20 dB down put IIP3 at -10 dBm} -body {
    lassign [run_fit "puts \[intercept_dbm -20.0 1.0 0.1\]"] code output
    list $code [expr {abs($output + 10.0) < 1e-9}]
} -result {0 1}

test intercept-floor {products below the resolution fail} -body {
    lassign [run_fit "puts \[intercept_dbm -20.0 1.0 1e-9\]"] code output
    list $code [string match "*below the transient's resolution*" $output]
} -result {1 1}

# INTERCEPT WITH SLOPE
# A cubic source with IIP3 at 0 dBm: products 90 dB down at -45 dBm and 80 dB
# down at -40 dBm, 3 dB per dB. The lower level is read in either order.
foreach {name levels fundamentals products} {
    rising {-45.0 -40.0} {1.0 1.7782794} {3.1622777e-5 1.7782794e-4}
    falling {-40.0 -45.0} {1.7782794 1.0} {1.7782794e-4 3.1622777e-5}
} {
    test intercept_with_slope-$name "a cubic source's IIP3 and slope come back, levels $name" -body {
        lassign [run_fit "puts \[intercept_with_slope {$levels} {$fundamentals} {$products}\]"] code output
        lassign $output iip3 slope
        list $code [expr {abs($iip3) < 1e-4}] [expr {abs($slope - 3.0) < 1e-4}]
    } -result {0 1 1}
}

test intercept_with_slope-switched {products that rise 2 dB per dB fail} -body {
    lassign [run_fit "puts \[intercept_with_slope {-45.0 -40.0} {1.0 1.7782794} {3.1622777e-5 1.0e-4}\]"] code output
    list $code [string match "*rise 2.000 dB per dB*outside 3 +- 0.3*" $output]
} -result {1 1}

test intercept_with_slope-doubled {products that rise 6 dB per dB fail} -body {
    lassign [run_fit "puts \[intercept_with_slope {-45.0 -40.0} {1.0 1.7782794} {3.1622777e-5 1.0e-3}\]"] code output
    list $code [string match "*outside 3 +- 0.3*" $output]
} -result {1 1}

test intercept_with_slope-garbled {a missing product fails} -body {
    lassign [run_fit "puts \[intercept_with_slope {-45.0 -40.0} {1.0 1.7782794} {3.1622777e-5}\]"] code output
    list $code [string match "*two products are needed*" $output]
} -result {1 1}

test intercept_with_slope-level {a level that is not a number fails} -body {
    lassign [run_fit "puts \[intercept_with_slope {-45.0 x} {1.0 1.7782794} {3.1622777e-5 1.7782794e-4}\]"] code output
    list $code [string match "*'x' is not a number*" $output]
} -result {1 1}

# CUBIC TERM
# Products P(a3) = P(0) + a3 D with D per unit term. The transistors' products
# are made with a3 = -7.5 and with 2.5, so a factor of 2 or a sign slip fails.
proc product_case {a3} {
    set zero {{1.0e-4 -2.0e-4} {-3.0e-5 1.5e-4}}
    set step {{2.0e-6 1.0e-6} {-1.0e-6 3.0e-6}}
    set unit 100.0
    set target {}
    set unit_run {}
    foreach base $zero delta $step {
        lappend target [list [expr {[lindex $base 0] + $a3 * [lindex $delta 0]}] [expr {[lindex $base 1] + $a3 * [lindex $delta 1]}]]
        lappend unit_run [list [expr {[lindex $base 0] + $unit * [lindex $delta 0]}] [expr {[lindex $base 1] + $unit * [lindex $delta 1]}]]
    }
    list $target $zero $unit_run $unit
}

foreach a3 {-7.5 2.5} {
    test fit_cubic-$a3 "the cubic term $a3 comes back" -body {
        lassign [product_case $a3] target zero unit_run unit
        lassign [run_fit "puts \[fit_cubic {$target} {$zero} {$unit_run} $unit\]"] code output
        list $code [expr {abs($output - $a3) < 1e-9}]
    } -result {0 1}
}

test fit_cubic-flat {products that do not follow the term fail} -body {
    lassign [product_case 1.0] target zero unit_run unit
    lassign [run_fit "puts \[fit_cubic {$target} {$zero} {$zero} $unit\]"] code output
    list $code [string match "*do not follow its cubic term*" $output]
} -result {1 1}

test fit_cubic-garbled {a product that is not a pair fails} -body {
    lassign [product_case 1.0] target zero unit_run unit
    lassign [run_fit "puts \[fit_cubic {{1.0e-4} {2.0e-4 1.0e-4}} {$zero} {$unit_run} $unit\]"] code output
    list $code [string match "*not a {re im} pair*" $output]
} -result {1 1}

# BAND GAIN ERROR
# Transistor gain 10 (6 + j8) everywhere. The model is 0.5 dB high at one edge
# and 0.3 dB low at the other, in both orders, and 3 dB off at 27 GHz, which
# must not count.
proc gain_rows {offsets} {
    set rows {}
    foreach {ghz offset_db} $offsets {
        set scale [expr {10 ** ($offset_db / 20.0)}]
        lappend rows [list [expr {$ghz * 1e9}] [expr {6.0 * $scale}] [expr {8.0 * $scale}]]
    }
    return $rows
}
set transistor_rows [gain_rows {24.25 0 27 0 29.5 0}]

foreach {name lower upper} {high_low 0.5 -0.3 low_high -0.3 0.5 high_edge_low 0.3 -0.5} {
    test band_gain_error-$name "the larger edge error is taken, $name" -body {
        set model_rows [gain_rows [list 24.25 $lower 27 3.0 29.5 $upper]]
        lassign [run_fit "puts \[band_gain_error {$transistor_rows} {$model_rows} {24.25e9 29.5e9}\]"] code output
        list $code [expr {abs($output - 0.5) < 1e-9}]
    } -result {0 1}
}

test band_gain_error-missing {a band edge missing from the data fails} -body {
    set model_rows [gain_rows {24 0 27 0 29.5 0}]
    lassign [run_fit "puts \[band_gain_error {$transistor_rows} {$model_rows} {24.25e9 29.5e9}\]"] code output
    list $code [string match "*no data row at 24.25e9 Hz*" $output]
} -result {1 1}

test band_gain_error-garbled {a gain that is not a number fails} -body {
    set model_rows [list {24.25e9 6.0 8.0} {29.5e9 nan 8.0}]
    lassign [run_fit "puts \[band_gain_error {$transistor_rows} {$model_rows} {24.25e9 29.5e9}\]"] code output
    list $code [string match "*is not a number*" $output]
} -result {1 1}

test band_gain_error-zero {a zero gain fails} -body {
    set model_rows [list {24.25e9 6.0 8.0} {29.5e9 0.0 0.0}]
    lassign [run_fit "puts \[band_gain_error {$transistor_rows} {$model_rows} {24.25e9 29.5e9}\]"] code output
    list $code [string match "*has no gain*" $output]
} -result {1 1}

# BENCH
test model-no-run-folder {the model bench fails without a run folder} -body {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set status [catch {exec tclsh [file join $root benches model.tcl] 2>@1} output]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $status [string match "*is not set*" $output]
} -result {1 1}

cleanupTests
