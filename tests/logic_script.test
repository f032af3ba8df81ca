package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory logic_script_work]

# STAND-IN TOOLS
# iverilog writes its -o file and vvp prints the file named in VVP_OUTPUT,
# each exiting with the status that the test sets.
set tools [file join $work bin]
file mkdir $tools
set handle [open [file join $tools iverilog] w]
puts $handle {#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then touch "$2"; fi
    shift
done
exit ${IVERILOG_STATUS:-0}}
close $handle
set handle [open [file join $tools vvp] w]
puts $handle {#!/bin/sh
cat "$VVP_OUTPUT"
exit ${VVP_STATUS:-0}}
close $handle
file attributes [file join $tools iverilog] -permissions 0755
file attributes [file join $tools vvp] -permissions 0755

# HELPERS
# Runs benches/logic.tcl on the stand-in tools with the given testbench output,
# and returns its exit code and output together.
proc run_bench {lines {vvp_status 0} {iverilog_status 0}} {
    global root work tools env
    set output_file [file join $work vvp.out]
    set handle [open $output_file w]
    puts $handle [join $lines \n]
    close $handle

    set settings [dict create PATH "$tools:$env(PATH)" SIGNOFF_DIR [file join $work run] \
        VVP_OUTPUT $output_file VVP_STATUS $vvp_status IVERILOG_STATUS $iverilog_status]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set status [catch {exec tclsh [file join $root benches logic.tcl] 2>@1} output options]
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }

    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

set good {
    "FAIL threshold 30.0: code 00101, expected 00110"
    "cal_sar_tb: checks = 1200, failures = 3, unknown_outputs = 5"
    "cal_sar_tb.sv:397: \$finish called at 821431000000 (1ps)"
}

# REPORT LINE
test logic-figures {the counts of the report line are printed under their own names} -body {
    lassign [run_bench $good] code output
    list $code [figure $output failures] [figure $output unknown_outputs]
} -result {0 3 5}

test logic-clean {a clean run prints zero for both} -body {
    lassign [run_bench {"cal_sar_tb: checks = 1200, failures = 0, unknown_outputs = 0"}] code output
    list $code [figure $output failures] [figure $output unknown_outputs]
} -result {0 0 0}

test logic-missing {a run without the report line fails} -body {
    lindex [run_bench [lrange $good 0 0]] 0
} -result 1

test logic-garbled {a report line with a word for a count fails} -body {
    lindex [run_bench {"cal_sar_tb: checks = 1200, failures = none, unknown_outputs = 0"}] 0
} -result 1

test logic-truncated {a report line cut short fails} -body {
    lindex [run_bench {"cal_sar_tb: checks = 1200, failures = 0"}] 0
} -result 1

test logic-twice {two report lines fail} -body {
    lindex [run_bench [list [lindex $good 1] [lindex $good 1]]] 0
} -result 1

test logic-no-checks {a testbench that checked nothing fails} -body {
    lindex [run_bench {"cal_sar_tb: checks = 0, failures = 0, unknown_outputs = 0"}] 0
} -result 1

# TOOLS
test logic-vvp-status {a simulation that exits non-zero fails even with a report line} -body {
    lindex [run_bench $good 1] 0
} -result 1

test logic-compile {a compile error fails} -body {
    lindex [run_bench $good 0 1] 0
} -result 1

cleanupTests
