# OUTPUT ADMITTANCE
# Differential admittance of the two series R-L load branches.
proc load_admittance {resistance inductance frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set re [expr {2 * $resistance}]
    set im [expr {2 * $omega * $inductance}]
    set magnitude [expr {$re * $re + $im * $im}]
    list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]
}

proc output_misfit {rows frequency y22_re y22_im resistance inductance} {
    lassign [load_admittance $resistance $inductance $frequency] load_re load_im
    set conductance [expr {$y22_re - $load_re}]
    set capacitance [expr {($y22_im - $load_im) / (2 * acos(-1) * $frequency)}]
    set sum 0.0
    foreach row $rows {
        lassign $row f re im
        lassign [load_admittance $resistance $inductance $f] load_re load_im
        set omega [expr {2 * acos(-1) * $f}]
        set sum [expr {$sum + ($re - $conductance - $load_re) ** 2 + ($im - $omega * $capacitance - $load_im) ** 2}]
    }
    list $sum $conductance $capacitance
}

# Y22 as a floating G and C beside the series R-L of both load branches. G and
# C take Y22 exactly at the given frequency, and R and L (per side) are found
# on a narrowing grid against every row {frequency re im}.
# Returns {resistance inductance conductance capacitance}.
proc fit_output {rows frequency y22_re y22_im} {
    set best_resistance 20.0
    set best_inductance 1e-9
    set resistance_span 20.0
    set inductance_span 1e-9
    for {set pass 0} {$pass < 8} {incr pass} {
        set best Inf
        set centre_resistance $best_resistance
        set centre_inductance $best_inductance
        for {set i -10} {$i <= 10} {incr i} {
            set resistance [expr {$centre_resistance + $i * $resistance_span / 10.0}]
            if {$resistance < 0} continue
            for {set j -10} {$j <= 10} {incr j} {
                set inductance [expr {$centre_inductance + $j * $inductance_span / 10.0}]
                if {$inductance <= 0} continue
                set misfit [lindex [output_misfit $rows $frequency $y22_re $y22_im $resistance $inductance] 0]
                if {$misfit < $best} {
                    set best $misfit
                    set best_resistance $resistance
                    set best_inductance $inductance
                }
            }
        }
        set resistance_span [expr {$resistance_span / 4.0}]
        set inductance_span [expr {$inductance_span / 4.0}]
    }
    lassign [output_misfit $rows $frequency $y22_re $y22_im $best_resistance $best_inductance] - conductance capacitance
    list $best_resistance $best_inductance $conductance $capacitance
}

# INPUT NOISE
# For a source of impedance Zs, v^2 = en^2 + |Zs|^2 in^2 + 2 en^2 Re(Zs Ycor),
# where in = iu + Ycor en. The arguments are v^2 for a short, a resistance and
# an inductive reactance, and in^2 for an open input.
# Returns {en^2 iu^2 Gcor Bcor}.
proc noise_parameters {short resistive reactive open resistance reactance} {
    foreach value [list $short $resistive $reactive $open] {
        if {![is_number $value] || $value <= 0} {
            fail "noise density '$value' is not a positive number"
        }
    }
    set conductance [expr {($resistive - $short - $resistance ** 2 * $open) / (2 * $resistance * $short)}]
    set susceptance [expr {-($reactive - $short - $reactance ** 2 * $open) / (2 * $reactance * $short)}]
    set uncorrelated [expr {$open - ($conductance ** 2 + $susceptance ** 2) * $short}]
    if {$uncorrelated < 0} {
        fail "the noise correlation exceeds one (uncorrelated current $uncorrelated A^2/Hz)"
    }
    list $short $uncorrelated $conductance $susceptance
}

# INTERCEPT
# Input intercept from a two-tone run: each tone at tone_dbm, and the output
# amplitudes of the tones and of the third-order products.
proc intercept_dbm {tone_dbm fundamental product} {
    if {![is_number $fundamental] || ![is_number $product] || $fundamental <= 0} {
        fail "two-tone amplitudes '$fundamental' and '$product' are not usable"
    }
    if {$product <= 1e-6 * $fundamental} {
        fail "the third-order products are below the transient's resolution"
    }
    expr {$tone_dbm + 10 * log10($fundamental / $product)}
}

# Rise of the products in dB per dB of input between two levels.
proc product_slope {low high product_low product_high} {
    expr {20 * log10($product_high / $product_low) / ($high - $low)}
}

proc slope_is_cubic {slope} {
    expr {$slope >= 2.7 && $slope <= 3.3}
}

# The intercept holds only where the products rise 3 dB per dB of input, so
# it is read at the lower of two levels and the slope between them must lie
# within 3 +- 0.3. The levels may come in either order.
# Returns {iip3 slope}.
proc intercept_with_slope {levels fundamentals products} {
    if {[llength $levels] != 2 || [llength $fundamentals] != 2 || [llength $products] != 2} {
        fail "two levels, two fundamentals and two products are needed, not '$levels' '$fundamentals' '$products'"
    }
    foreach value [concat $levels $fundamentals $products] {
        if {![is_number $value]} {
            fail "two-tone figure '$value' is not a number"
        }
    }
    if {[lindex $levels 0] > [lindex $levels 1]} {
        set order {1 0}
    } else {
        set order {0 1}
    }
    lassign [lmap i $order {lindex $levels $i}] low high
    lassign [lmap i $order {lindex $fundamentals $i}] fundamental_low fundamental_high
    lassign [lmap i $order {lindex $products $i}] product_low product_high
    if {$high - $low < 1.0} {
        fail "the two tone levels $low and $high dBm are less than 1 dB apart"
    }
    set iip3 [intercept_dbm $low $fundamental_low $product_low]
    # Only for its checks: the upper level's amplitudes must be usable too.
    intercept_dbm $high $fundamental_high $product_high
    set slope [product_slope $low $high $product_low $product_high]
    if {![slope_is_cubic $slope]} {
        fail [format "the third-order products rise %.3f dB per dB between %g and %g dBm, outside 3 +- 0.3" $slope $low $high]
    }
    list $iip3 $slope
}

# CUBIC TERM
# In the cubic region each product is a phasor linear in the model's cubic
# term: P(a3) = P(0) + a3 (P(unit) - P(0)) / unit. The term is the real value
# that brings both products nearest the transistors' in least squares. Each
# argument lists the products as {re im} pairs.
proc fit_cubic {transistor zero unit_run unit} {
    if {[llength $transistor] != [llength $zero] || [llength $zero] != [llength $unit_run] || [llength $zero] == 0} {
        fail "the product lists '$transistor', '$zero' and '$unit_run' do not match"
    }
    set numerator 0.0
    set denominator 0.0
    foreach target $transistor base $zero step $unit_run {
        foreach value [concat $target $base $step] {
            if {![is_number $value]} {
                fail "product phasor '$value' is not a number"
            }
        }
        if {[llength $target] != 2 || [llength $base] != 2 || [llength $step] != 2} {
            fail "a product phasor is not a {re im} pair"
        }
        set d_re [expr {[lindex $step 0] - [lindex $base 0]}]
        set d_im [expr {[lindex $step 1] - [lindex $base 1]}]
        set r_re [expr {[lindex $target 0] - [lindex $base 0]}]
        set r_im [expr {[lindex $target 1] - [lindex $base 1]}]
        set numerator [expr {$numerator + $d_re * $r_re + $d_im * $r_im}]
        set denominator [expr {$denominator + $d_re * $d_re + $d_im * $d_im}]
    }
    if {$denominator <= 0} {
        fail "the model's products do not follow its cubic term"
    }
    expr {$unit * $numerator / $denominator}
}

# GAIN ROWS
# Rows are {frequency re im} of a complex voltage gain, as the model bench
# reads them from wrdata files.
proc row_at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) < 1e-6 * $frequency} {
            return $row
        }
    }
    fail "no data row at $frequency Hz"
}

proc row_gain_db {row} {
    if {[llength $row] != 3} {
        fail "gain row '$row' does not hold a frequency and a complex gain"
    }
    foreach value $row {
        if {![is_number $value]} {
            fail "gain row '$row': '$value' is not a number"
        }
    }
    set magnitude [expr {hypot([lindex $row 1], [lindex $row 2])}]
    if {$magnitude <= 0} {
        fail "gain row '$row' has no gain"
    }
    expr {20 * log10($magnitude)}
}

# Largest |model gain - transistor gain| in dB at the given frequencies.
proc band_gain_error {transistor_rows model_rows frequencies} {
    set worst 0.0
    foreach frequency $frequencies {
        set model [row_gain_db [row_at $model_rows $frequency]]
        set transistor [row_gain_db [row_at $transistor_rows $frequency]]
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    return $worst
}
