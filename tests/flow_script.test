package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory flow_script_work]

# STAND-IN FLOW
# make copies the route metrics and corner report named in ROUTE_METRICS and
# CORNER_REPORT into the flow's folders under WORK_HOME, and exits with
# MAKE_STATUS. An empty name leaves that file out.
set tools [file join $work bin]
file mkdir $tools
set handle [open [file join $tools make] w]
puts $handle {#!/bin/sh
for argument in "$@"; do
    case "$argument" in
        WORK_HOME=*) work_home="${argument#WORK_HOME=}" ;;
    esac
done
logs="$work_home/logs/ihp-sg13g2/cal_sar/base"
reports="$work_home/reports/ihp-sg13g2/cal_sar/base"
mkdir -p "$logs" "$reports"
if [ -n "$ROUTE_METRICS" ]; then cp "$ROUTE_METRICS" "$logs/5_2_route.json"; fi
if [ -n "$CORNER_REPORT" ]; then cp "$CORNER_REPORT" "$reports/6_corners.rpt"; fi
exit ${MAKE_STATUS:-0}}
close $handle
file attributes [file join $tools make] -permissions 0755

# HELPERS
proc write_lines {name lines} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Runs flow/flow.tcl on the stand-in flow and returns its exit code and output together.
proc run_flow {route corners {make_status 0}} {
    global root work tools env
    set settings [dict create PATH "$tools:$env(PATH)" SIGNOFF_DIR [file join $work run] \
        ROUTE_METRICS $route CORNER_REPORT $corners MAKE_STATUS $make_status]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set status [catch {exec tclsh [file join $root flow flow.tcl] 2>@1} output options]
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

proc figures {output} {
    list [figure $output route_violations] [figure $output setup_slack_ns] [figure $output hold_slack_ns]
}

set clean_route [write_lines clean.json {
    "{"
    "  \"detailedroute__route__drc_errors__iter:0\": 28,"
    "  \"detailedroute__route__drc_errors\": 0,"
    "  \"detailedroute__antenna__violating__nets\": 0"
    "}"
}]
set dirty_route [write_lines dirty.json {{{"detailedroute__route__drc_errors": 7}}}]

# WORST CORNER
test flow-worst-slow-first {setup is worst at slow and hold at fast, slow listed first} -body {
    set corners [write_lines slow_first.rpt {
        "slow setup 1599.0542" "slow hold 0.3807" "fast setup 1599.5600" "fast hold 0.0968"
    }]
    lassign [run_flow $clean_route $corners] code output
    list $code {*}[figures $output]
} -result {0 0 1599.0542 0.0968}

test flow-worst-fast-first {the same with fast listed first and the worst corners swapped} -body {
    set corners [write_lines fast_first.rpt {
        "fast setup 1599.0542" "fast hold 0.3807" "slow setup 1599.5600" "slow hold 0.0968"
    }]
    lassign [run_flow $clean_route $corners] code output
    list $code {*}[figures $output]
} -result {0 0 1599.0542 0.0968}

test flow-negative {a negative slack and route violations are passed on} -body {
    set corners [write_lines negative.rpt {
        "slow setup -0.2500" "slow hold 0.3807" "fast setup 12.0000" "fast hold -0.0150"
    }]
    lassign [run_flow $dirty_route $corners] code output
    list $code {*}[figures $output]
} -result {0 7 -0.2500 -0.0150}

# MISSING OR GARBLED
set good_corners [write_lines good.rpt {"slow setup 10.0" "slow hold 0.2" "fast setup 11.0" "fast hold 0.1"}]

test flow-stopped {a flow that stops fails} -body {
    lindex [run_flow $clean_route $good_corners 2] 0
} -result 1

test flow-no-route-metrics {missing route metrics fail} -body {
    lindex [run_flow "" $good_corners] 0
} -result 1

test flow-no-route-count {route metrics without the violation count fail} -body {
    lindex [run_flow [write_lines no_count.json {{{"detailedroute__antenna__violating__nets": 0}}}] $good_corners] 0
} -result 1

test flow-garbled-route-count {a violation count that is not a whole number fails} -body {
    lindex [run_flow [write_lines garbled.json {{{"detailedroute__route__drc_errors": "many"}}}] $good_corners] 0
} -result 1

test flow-broken-json {route metrics that are not JSON fail} -body {
    lindex [run_flow [write_lines broken.json [list "\{\"detailedroute__route__drc_errors\": 0"]] $good_corners] 0
} -result 1

test flow-no-corner-report {a missing corner report fails} -body {
    lindex [run_flow $clean_route ""] 0
} -result 1

test flow-one-corner {a report without the fast corner fails} -body {
    lindex [run_flow $clean_route [write_lines slow_only.rpt {"slow setup 10.0" "slow hold 0.2"}]] 0
} -result 1

test flow-no-hold {a report without hold at one corner fails} -body {
    lindex [run_flow $clean_route [write_lines no_hold.rpt {"slow setup 10.0" "slow hold 0.2" "fast setup 11.0"}]] 0
} -result 1

test flow-garbled-slack {a slack that is not a number fails} -body {
    lindex [run_flow $clean_route [write_lines garbled.rpt {"slow setup 10.0" "slow hold n/a" "fast setup 11.0" "fast hold 0.1"}]] 0
} -result 1

test flow-twice {a corner given twice fails} -body {
    lindex [run_flow $clean_route [write_lines twice.rpt {"slow setup 10.0" "slow hold 0.2" "fast setup 11.0" "fast hold 0.1" "fast hold 0.3"}]] 0
} -result 1

test flow-untimed {a slack of 1e30, where no path was timed, fails} -body {
    lindex [run_flow $clean_route [write_lines untimed.rpt {"slow setup 1e+30" "slow hold 0.2" "fast setup 11.0" "fast hold 0.1"}]] 0
} -result 1

cleanupTests
