# FILES
proc read_text {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# NGSPICE
# Writes NAME.sp into the folder, runs it there and returns its log. A run that
# stops or logs an error raises a Tcl error, which the caller reports.
proc run_ngspice {folder name text} {
    write_text [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice stopped on $name.sp ($message), see $log"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*\maborted\M|.*\mtimestep too small\M)} $line]} {
            error "$name.sp: $line"
        }
    }
    return $text
}

# MODEL FIXTURE
# Port, balun, model and mixer load, as in the RF benches. The card names the
# model lna_model.
proc model_fixture {sources} {
    return "$sources
rport emf pin 50
xbalun pin 0 rf_inp rf_inn 0 balun
nlna rf_inp rf_inn rf_outp rf_outn 0 lna_model
xmixer rf_outp rf_outn 0 mixer_load
.save v(emf) v(rf_outp) v(rf_outn)"
}

# Amplitude of one frequency of the differential output over 1 to 5 ns, a
# whole number of periods for every frequency on a 0.25 GHz grid.
proc dft_lines {name frequency} {
    return "let ${name}_cos = output * cos(2 * pi * $frequency * time)
let ${name}_sin = output * sin(2 * pi * $frequency * time)
meas tran ${name}_c integ ${name}_cos from=1n to=5n
meas tran ${name}_s integ ${name}_sin from=1n to=5n
let $name = sqrt(${name}_c^2 + ${name}_s^2) / 2n"
}

proc tone_amplitude {dbm} {
    expr {sqrt(8 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}
}

# TWO TONES
# The model about a centre frequency on the 0.25 GHz grid, with two tones
# 1 GHz apart at -45 dBm each, where the mixer's input pair is still in its
# cubic region, and at -40 dBm for the products' slope. head holds the title,
# the includes and the model card. Returns the tone and worse product
# amplitudes at both levels, as {levels fundamentals products}.
proc two_tone_levels {folder name head frequency} {
    set lower [expr {$frequency - 0.5e9}]
    set upper [expr {$frequency + 0.5e9}]
    set levels {-45.0 -40.0}
    set fundamentals {}
    set products {}
    foreach tone_dbm $levels {
        set amplitude [tone_amplitude $tone_dbm]
        set text "$head
[model_fixture "vtone1 emf tone 0 sin(0 $amplitude $lower)\nvtone2 tone 0 0 sin(0 $amplitude $upper)"]
.control
tran 0.5p 5n 0 0.5p
let output = v(rf_outp) - v(rf_outn)
[dft_lines lower $lower]
[dft_lines upper $upper]
[dft_lines lower_im3 [expr {2 * $lower - $upper}]]
[dft_lines upper_im3 [expr {2 * $upper - $lower}]]
echo \"two_tone \$&lower \$&upper \$&lower_im3 \$&upper_im3\"
.endc
.end
"
        if {[catch {run_ngspice $folder $name $text} log]} {
            fail $log
        }
        if {![regexp {two_tone (\S+) (\S+) (\S+) (\S+)} $log - a b c d]} {
            fail "$folder/$name.sp printed no two-tone result"
        }
        lappend fundamentals [expr {($a + $b) / 2}]
        lappend products [expr {max($c, $d)}]
    }
    list $levels $fundamentals $products
}
