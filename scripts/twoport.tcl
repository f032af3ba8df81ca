# COMPLEX ARITHMETIC
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}
proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# S-PARAMETERS
# wrdata writes S11 S21 S12 S22, each as frequency, real and imaginary part.
# Returns frequency, S11 in dB, mu and mu' for every row.
proc two_port_rows {path} {
    set result {}
    foreach row [read_rows $path 12] {
        lassign $row f11 r11 i11 f21 r21 i21 f12 r12 i12 f22 r22 i22
        if {$f21 != $f11 || $f12 != $f11 || $f22 != $f11} {
            fail "$path: the four parameters disagree on the frequency at $f11 Hz"
        }
        set s11 [list $r11 $i11]
        set s21 [list $r21 $i21]
        set s12 [list $r12 $i12]
        set s22 [list $r22 $i22]
        set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
        set feedback [cabs [cmul $s12 $s21]]
        set magnitude11 [cabs $s11]
        set magnitude22 [cabs $s22]
        if {$magnitude11 == 0} {
            fail "$path: S11 is zero at $f11 Hz"
        }
        set mu [expr {(1 - $magnitude11 ** 2) / ([cabs [csub $s22 [cmul $delta [conj $s11]]]] + $feedback)}]
        set mu_prime [expr {(1 - $magnitude22 ** 2) / ([cabs [csub $s11 [cmul $delta [conj $s22]]]] + $feedback)}]
        lappend result [list $f11 [expr {20 * log10($magnitude11)}] $mu $mu_prime]
    }
    return $result
}
