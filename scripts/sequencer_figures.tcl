#!/usr/bin/env tclsh
# Figures of the sequencer bench and of its flow, from their logs and reports

namespace eval sequencer_figures {}

proc sequencer_figures::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The last "NAME = N" line of a log, a count
proc sequencer_figures::count {path name} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no $name in $path"
    }
    return $found
}

# Sum of one count over several logs
proc sequencer_figures::total {name paths} {
    if {[llength $paths] == 0} {
        error "no logs for $name"
    }
    set sum 0
    foreach path $paths {
        incr sum [count $path $name]
    }
    return $sum
}

# Markers in the detailed router's DRC report, which is empty when clean
proc sequencer_figures::drc_markers {path} {
    return [regexp -all -line {^violation type:} [read_text $path]]
}

# The router's own count, from the stage's metrics
proc sequencer_figures::route_metric {path} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} [read_text $path] -> value]} {
        error "no DRC count in $path"
    }
    return $value
}

# Nets that break the antenna rule, from the last check in the route log
proc sequencer_figures::antenna_nets {path} {
    set counts [regexp -all -inline -line {ANT-0002\] Found ([0-9]+) net violations} [read_text $path]]
    if {[llength $counts] == 0} {
        error "no antenna check in $path"
    }
    return [lindex $counts end]
}

proc sequencer_figures::route_violations {report metrics log} {
    set markers [drc_markers $report]
    set metric [route_metric $metrics]
    if {$markers != $metric} {
        error "the DRC report has $markers markers and the route metrics say $metric"
    }
    return [expr {$markers + [antenna_nets $log]}]
}

# Setup and hold slack from one corner's timing log. OpenSTA gives an infinite
# slack when no path is timed, which counts as missing.
proc sequencer_figures::slacks {path} {
    set text [read_text $path]
    set result [dict create]
    foreach name {setup_slack_ns hold_slack_ns} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]
            || !(abs($value) < 1e6)} {
            error "no $name in $path"
        }
        dict set result $name $value
    }
    return $result
}

# Worst of each slack over every corner's log
proc sequencer_figures::worst_slacks {paths} {
    if {[llength $paths] == 0} {
        error "no timing logs"
    }
    set worst [dict create]
    foreach path $paths {
        dict for {name value} [slacks $path] {
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    return $worst
}

# sequencer_figures.tcl bench BENCH_LOGS RESET_LOGS
# sequencer_figures.tcl flow DRC_REPORT ROUTE_METRICS ROUTE_LOG TIMING_LOG...
proc sequencer_figures::main {arguments} {
    set usage "usage: sequencer_figures.tcl bench {BENCH_LOG...} {RESET_LOG...} | flow DRC_REPORT ROUTE_METRICS ROUTE_LOG TIMING_LOG..."
    switch -- [lindex $arguments 0] {
        bench {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments - bench_logs reset_logs
            foreach path $bench_logs {
                puts "[file tail $path]: [count $path failures] failures"
            }
            foreach path $reset_logs {
                puts "[file tail $path]: [count $path unknown_outputs] unknown outputs"
            }
            puts "failures = [total failures $bench_logs]"
            puts "unknown_outputs = [total unknown_outputs $reset_logs]"
        }
        flow {
            if {[llength $arguments] < 5} {
                error $usage
            }
            lassign $arguments - report metrics log
            puts "route_violations = [route_violations $report $metrics $log]"
            dict for {name value} [worst_slacks [lrange $arguments 4 end]] {
                puts [format "%s = %.3f" $name $value]
            }
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {sequencer_figures::main $argv} message]} {
        puts stderr "sequencer_figures: $message"
        exit 1
    }
}
