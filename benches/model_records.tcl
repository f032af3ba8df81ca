#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts rfdata.tcl]
source [file join [file dirname [info script]] .. scripts modelfit.tcl]
source [file join [file dirname [info script]] .. scripts modeldecks.tcl]

if {[llength $argv] != 2 || ![file isdirectory [file join [lindex $argv 0] spec model [lindex $argv 1]]]} {
    fail "usage: model_records.tcl OUT CORNER, with OUT the --out folder of a model run"
}
set out [file normalize [lindex $argv 0]]
set ::env(SPICE_USERINIT_DIR) [file join $out spice]
set band_frequencies {24.25e9 25.5e9 27e9 28.25e9 29.5e9}
set boltzmann 1.380649e-23

proc deck_head {folder title} {
    set card [read_text [file join $folder model.params]]
    return "$title\n.include [file join $folder header.spice]\n.include benches/bench_models.spice\n$card"
}

# Input power at 1 dB of compression, from a sweep in 1 dB steps with one deck
# a level. The model has no clipping, so the sweep ends at the first level whose
# run fails, and that level is recorded.
proc compression_point {folder frequency} {
    set reference {}
    set previous_dbm {}
    for {set dbm -30} {$dbm <= 10} {incr dbm} {
        set amplitude [tone_amplitude $dbm]
        set text "[deck_head $folder {pipcal-lna model record: compression}]
[model_fixture "vport emf 0 0 sin(0 $amplitude $frequency)"]
.control
tran 0.5p 5n
let output = v(rf_outp) - v(rf_outn)
[dft_lines fundamental $frequency]
let gain_db = 20 * log10(2 * fundamental / $amplitude)
let swing = vecmax(abs(output))
echo \"record_level \$&gain_db \$&swing\"
.endc
.end"
        set name compression_[expr {round($frequency / 1e7)}]
        if {[catch {run_ngspice $folder $name $text} log] || ![regexp {record_level (\S+) (\S+)} $log - gain swing]} {
            return "run stopped at $dbm dBm"
        }
        if {$reference eq {}} {
            set reference $gain
        }
        set drop [expr {$reference - $gain}]
        if {$drop >= 1.0 && $previous_dbm ne {}} {
            return [format "%.1f (swing %.2f V)" [expr {$previous_dbm + ($dbm - $previous_dbm) * (1.0 - $previous_drop) / ($drop - $previous_drop)}] $swing]
        }
        set previous_dbm $dbm
        set previous_drop $drop
    }
    return "above 10"
}

proc curve {path} {
    set result {}
    foreach row [read_rows $path 4] {
        lappend result [lindex $row 0] [expr {20 * log10(hypot([lindex $row 1], [lindex $row 3]))}]
    }
    return $result
}

proc noise_figure {path} {
    set result {}
    foreach row [read_rows $path 2] {
        lappend result [lindex $row 0] [expr {10 * log10([lindex $row 1] ** 2 / (4 * $::boltzmann * 290.0 * 50))}]
    }
    return $result
}

proc value_at {pairs frequency} {
    foreach {f value} $pairs {
        if {abs($f - $frequency) < 1e6} {
            return $value
        }
    }
    fail "no value at $frequency Hz"
}

# RECORDS
foreach folder [list [file join $out spec model [lindex $argv 1]]] {
    set corner [file tail $folder]
    set transistor_gain [curve [file join $folder gain.dat]]
    set model_gain [curve [file join $folder model_gain.dat]]
    set transistor_nf [noise_figure [file join $folder noise.dat]]
    set model_nf [noise_figure [file join $folder model_noise.dat]]

    puts "== $corner: gain and NF over 20-35 GHz, transistors (extracted core) against the model"
    puts [format "%6s %9s %9s %9s %9s" GHz gain_T gain_M NF_T NF_M]
    set gain_gap 0.0
    set nf_gap 0.0
    for {set ghz 20} {$ghz <= 35} {incr ghz} {
        set frequency [expr {$ghz * 1e9}]
        set gt [value_at $transistor_gain $frequency]
        set gm [value_at $model_gain $frequency]
        set nt [value_at $transistor_nf $frequency]
        set nm [value_at $model_nf $frequency]
        set gain_gap [expr {max($gain_gap, abs($gm - $gt))}]
        set nf_gap [expr {max($nf_gap, abs($nm - $nt))}]
        puts [format "%6d %9.2f %9.2f %9.2f %9.2f" $ghz $gt $gm $nt $nm]
    }
    puts [format "largest gap over 20-35 GHz: gain %.2f dB, NF %.2f dB" $gain_gap $nf_gap]

    puts "== $corner: model IIP3 at -45 dBm a tone, with its IM3 slope to -40 dBm, and input P1dB over the band"
    puts [format "%8s %10s %10s   %s" GHz IIP3_dBm slope P1dB_dBm]
    foreach frequency $band_frequencies {
        lassign [two_tone_levels $folder two_tone_[expr {round($frequency / 1e7)}] \
            [deck_head $folder {pipcal-lna model record: two tones}] $frequency] levels fundamentals products
        set iip3 [intercept_dbm [lindex $levels 0] [lindex $fundamentals 0] [lindex $products 0]]
        set slope [product_slope {*}$levels {*}$products]
        if {![slope_is_cubic $slope]} {
            set slope [format "%.2f (outside 3 +- 0.3)" $slope]
        } else {
            set slope [format %.2f $slope]
        }
        set p1db [compression_point $folder $frequency]
        puts [format "%8.2f %10.2f %10s   %s" [expr {$frequency / 1e9}] $iip3 $slope $p1db]
    }
}
