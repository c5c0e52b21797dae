package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "no report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# TOOLS
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}

# ENVIRONMENT
# abc hangs where TERM is unset or dumb and TMPDIR is long.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} { set env(TERM) xterm }

# RUN
# The folder is emptied first so that a report left from an earlier run is never read.
set work [file normalize build/flow]
set config [file normalize flow/config.mk]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 \
        finish >& $log
}]} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow stopped, see $log"
}

# SLACK
set logs [file join $work logs ihp-sg13g2 msieve_ctrl base]
set reports [file join $work reports ihp-sg13g2 msieve_ctrl base]
set metrics [json::json2dict [read_text [file join $logs 6_report.json]]]
set slacks {}
foreach key {finish__timing__setup__ws finish__timing__hold__ws} {
    if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
        fail "6_report.json has no $key"
    }
    lappend slacks [dict get $metrics $key]
}
puts [format "setup slack %.3f ns, hold slack %.3f ns" {*}$slacks]

# ROUTING VIOLATIONS
# The router's report lists each violation left after its last iteration, and its
# metrics give the same count. Both must be there, and the larger is taken.
set listed [regexp -all {violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
set route [json::json2dict [read_text [file join $logs 5_2_route.json]]]
set key detailedroute__route__drc_errors
if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]} {
    fail "5_2_route.json has no $key"
}
set violations [expr {max($listed, [dict get $route $key])}]

puts [format "worst_slack_ns = %.3f" [tcl::mathfunc::min {*}$slacks]]
puts "violations = $violations"
