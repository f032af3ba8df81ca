#!/usr/bin/env tclsh
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set run [file join ihp-sg13g2 cal_sar base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# FLOW
# The run starts from an empty folder, so every step is built from the RTL.
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set config [file join $root flow config.mk]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work >& $log}]} {
    fail "the flow stopped, see $log"
}

# ROUTING
set route_metrics [file join $work logs $run 5_2_route.json]
if {[catch {json::json2dict [read_file $route_metrics]} metrics]} {
    fail "$route_metrics is not JSON: $metrics"
}
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "$route_metrics has no detailedroute__route__drc_errors"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is digit -strict $violations]} {
    fail "$route_metrics gives $violations route violations"
}

# SLACK
# The flow's final report step writes one line for each corner and check.
# A worst slack of 1e30 or more means that no path was timed.
set corner_report [file join $work reports $run 6_corners.rpt]
set slacks [dict create]
foreach line [split [string trim [read_file $corner_report]] \n] {
    if {![regexp {^(\S+) (setup|hold) (\S+)$} $line -> corner check value]
        || ![string is double -strict $value]} {
        fail "garbled line in $corner_report: $line"
    }
    if {[dict exists $slacks $corner $check]} {
        fail "$corner $check is given twice in $corner_report"
    }
    if {abs($value) >= 1e30} {
        fail "no $check path was timed at $corner"
    }
    dict set slacks $corner $check $value
}

set figures {}
foreach check {setup hold} {
    set worst ""
    foreach corner {slow fast} {
        if {![dict exists $slacks $corner $check]} {
            fail "no $corner $check slack in $corner_report"
        }
        set value [dict get $slacks $corner $check]
        lappend figures [format "%s_slack_%s_ns = %.4f" $check $corner $value]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    lappend figures [format "%s_slack_ns = %.4f" $check $worst]
}

puts [join $figures \n]
puts "route_violations = $violations"
