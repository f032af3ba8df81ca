#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts rfdata.tcl]
source [file join [file dirname [info script]] .. scripts modelfit.tcl]
source [file join [file dirname [info script]] .. scripts modeldecks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set, so there is no run folder"
    }
}
set run $::env(SIGNOFF_DIR)
set f0 27e9
set omega0 [expr {2 * acos(-1) * $f0}]

# DECKS
# Every deck runs in the run folder. Its includes resolve through the
# source path that signoff's start-up file gives ngspice.
proc run_deck {name title lines template {outputs {}}} {
    foreach output $outputs {
        file delete [file join $::run $output]
    }
    set deck [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    lappend deck {*}$lines [read_text benches/model/$template]
    if {[catch {run_ngspice $::run $name "[join $deck \n]\n"} message]} {
        fail $message
    }
}

proc read_words {path key count} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set words [regexp -all -inline {\S+} [read_text $path]]
    if {[lindex $words 0] ne $key || [llength $words] != $count + 1} {
        fail "$path does not hold '$key' and $count numbers"
    }
    set values [lrange $words 1 end]
    foreach value $values {
        if {![is_number $value]} {
            fail "$path: '$value' is not a number"
        }
    }
    return $values
}

# Columns of a wrdata file without the repeated frequency columns.
proc read_columns {path count} {
    set result {}
    foreach row [read_rows $path [expr {2 * $count}]] {
        set values [list [lindex $row 0]]
        for {set i 1} {$i < 2 * $count} {incr i 2} {
            lappend values [lindex $row $i]
        }
        lappend result $values
    }
    return $result
}

# A two-tone phasor line holds cos and sin for 25.5, 26.5, 27.5 and 28.5 GHz.
# The products are the first and last pairs.
proc products {phasors} {
    list [lrange $phasors 0 1] [lrange $phasors 6 7]
}

proc magnitude {phasors index} {
    expr {hypot([lindex $phasors [expr {2 * $index}]], [lindex $phasors [expr {2 * $index + 1}]])}
}

proc fundamental {phasors} {
    expr {([magnitude $phasors 1] + [magnitude $phasors 2]) / 2}
}

proc worse_product {phasors} {
    expr {max([magnitude $phasors 0], [magnitude $phasors 3])}
}

# The cubic term is fitted with two tones at fit_dbm, where the mixer's input
# pair is still in its cubic region, and the products' slope is taken up to
# slope_dbm.
set fit_dbm -45.0
set slope_dbm -40.0

set transistor_lines {
    ".include spice/lna_analog.spice"
    ".include benches/bench_models.spice"
    ".include benches/rf_fixture.spice"
}
set model_lines [list ".include benches/bench_models.spice"]

# TRANSISTOR BLOCK RUNS
# Each amplifier is trimmed in its own deck. Four copies in one deck lost
# their operating point where the pair saturates.
run_deck transistor_gain "pipcal-lna model extraction: gain and noise in the fixture" \
    $transistor_lines transistor_gain.spice {bias.txt gain.dat noise.dat}
run_deck transistor_admittance "pipcal-lna model extraction: admittances" \
    $transistor_lines transistor_admittance.spice {forward.dat reverse.dat}
run_deck transistor_noise_series "pipcal-lna model extraction: input noise from a voltage source" \
    $transistor_lines transistor_noise_series.spice {noise_short.dat noise_resistive.dat noise_reactive.dat}
run_deck transistor_noise_open "pipcal-lna model extraction: input noise from a current source" \
    $transistor_lines transistor_noise_open.spice noise_open.dat
run_deck transistor_tone "pipcal-lna model extraction: two tones in the cubic region" \
    [list {*}$transistor_lines ".param tone_dbm=$fit_dbm"] transistor_tone.spice tone.txt

set output_bias [lindex [read_words [file join $run bias.txt] output_bias 1] 0]
set gain_rows [read_columns [file join $run gain.dat] 2]
set forward [read_columns [file join $run forward.dat] 4]
set reverse [read_columns [file join $run reverse.dat] 4]
lassign [row_at $forward $f0] - y11_re y11_im y21_re y21_im
lassign [row_at $reverse $f0] - y12_re y12_im y22_re y22_im
set transistor_gain_db [row_gain_db [row_at $gain_rows $f0]]

foreach condition {short resistive reactive open} {
    set rows [read_rows [file join $run noise_$condition.dat] 2]
    set noise($condition) [expr {[lindex $rows 0 1] ** 2}]
}
set transistor_phasors [read_words [file join $run tone.txt] tone 8]

# OUTPUT ADMITTANCE
set output_rows {}
foreach row $reverse {
    lappend output_rows [list [lindex $row 0] [lindex $row 3] [lindex $row 4]]
}
lassign [fit_output $output_rows $f0 $y22_re $y22_im] best_resistance best_inductance output_conductance output_capacitance

# INPUT NOISE
# The series element of the noise deck is 50 ohm, then 0.29473 nH.
lassign [noise_parameters $noise(short) $noise(resistive) $noise(reactive) $noise(open) 50.0 [expr {$omega0 * 0.29473e-9}]] \
    noise_voltage noise_current correlation_conductance correlation_susceptance

# MODEL CARD
proc model_card {cubic} {
    global y11_re y11_im y12_re y12_im y21_re y21_im omega0
    global output_conductance output_capacitance best_resistance best_inductance output_bias
    global noise_voltage noise_current correlation_conductance correlation_susceptance
    set parameters [list \
        input_conductance $y11_re input_capacitance [expr {$y11_im / $omega0}] \
        reverse_conductance $y12_re reverse_capacitance [expr {$y12_im / $omega0}] \
        transconductance $y21_re transcapacitance [expr {$y21_im / $omega0}] cubic $cubic \
        output_conductance $output_conductance output_capacitance $output_capacitance \
        load_resistance $best_resistance load_inductance $best_inductance output_bias $output_bias \
        noise_voltage $noise_voltage noise_current $noise_current \
        correlation_conductance $correlation_conductance \
        correlation_capacitance [expr {$correlation_susceptance / $omega0}]]
    set card ".model lna_model pipcal_lna"
    foreach {name value} $parameters {
        append card "\n+ $name=[format %.6g $value]"
    }
    return $card
}

# THIRD-ORDER TERM
# The mixer's input pair is in both runs, so its own products are not counted
# twice. A unit term of 100 /V^2 moves the products by about as much as the
# pair does, well above the transient's resolution and still in the cubic
# region.
proc model_phasors {cubic tone_dbm} {
    run_deck model_tone "pipcal-lna model: two tones at $tone_dbm dBm" \
        [list {*}$::model_lines ".param tone_dbm=$tone_dbm" [model_card $cubic]] model_tone.spice tone.txt
    read_words [file join $::run tone.txt] tone 8
}

set cubic_unit 100.0
set cubic [fit_cubic [products $transistor_phasors] [products [model_phasors 0.0 $fit_dbm]] \
    [products [model_phasors $cubic_unit $fit_dbm]] $cubic_unit]
set card [model_card $cubic]
write_text [file join $run model.params] "$card\n"

# MODEL RUNS
run_deck model_small "pipcal-lna model: gain and noise" [list {*}$model_lines $card] model_small.spice {model_gain.dat model_noise.dat}

# INTERCEPT
set fit_phasors [model_phasors $cubic $fit_dbm]
set slope_phasors [model_phasors $cubic $slope_dbm]
lassign [intercept_with_slope [list $fit_dbm $slope_dbm] \
    [list [fundamental $fit_phasors] [fundamental $slope_phasors]] \
    [list [worse_product $fit_phasors] [worse_product $slope_phasors]]] iip3 im3_slope
if {[worse_product $transistor_phasors] <= 0} {
    fail "the transistors' two-tone run gave no third-order products"
}
# The fit is judged by the gap of the fitted model's worse product to the
# transistors' at fit_dbm (row model_im3).
set im3_fit_error [expr {abs(20 * log10([worse_product $fit_phasors] / [worse_product $transistor_phasors]))}]

set model_rows [read_columns [file join $run model_gain.dat] 2]
set model_gain_db [row_gain_db [row_at $model_rows $f0]]

# BAND EDGES
# The admittances are taken at 27 GHz, so the model is compared with the
# transistors at both band edges as well.
set band_gain_error [band_gain_error $gain_rows $model_rows {24.25e9 29.5e9}]

# FIGURES
puts [format "output_bias_v = %.4f" $output_bias]
puts [format "transistor_gain_db = %.4f" $transistor_gain_db]
puts [format "model_gain_db = %.4f" $model_gain_db]
puts [format "gain_error_db = %.4f" [expr {abs($model_gain_db - $transistor_gain_db)}]]
puts [format "band_gain_error_db = %.4f" $band_gain_error]
puts [format "cubic_per_v2 = %.4g" $cubic]
puts [format "im3_fit_error_db = %.3f" $im3_fit_error]
puts [format "im3_slope = %.3f" $im3_slope]
puts [format "iip3_dbm = %.3f" $iip3]
