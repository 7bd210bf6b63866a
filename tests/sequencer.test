package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequencer_figures.tcl]

set sequencer_scratch [makeDirectory sequencer_cases]

proc case_file {name text} {
    set path [file join $::sequencer_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc timing_log {name setup hold} {
    case_file $name "corner x\nworst slack max 9.9\nsetup_slack_ns = $setup\nhold_slack_ns = $hold\n"
}

# Bench counts

test sequencer-count {the last count line of a log is read} -body {
    sequencer_figures::count [case_file bench.log "normal wake-ups: 12\nfailures = 3\nfailures = 7\n"] failures
} -result 7

test sequencer-total {counts add up over the logs} -body {
    set first [case_file reset_a.log "unknown_outputs = 2\n"]
    set second [case_file reset_b.log "samples: 175\nunknown_outputs = 5\n"]
    sequencer_figures::total unknown_outputs [list $first $second]
} -result 7

test sequencer-count-missing {a log without the count fails} -body {
    sequencer_figures::count [case_file crashed.log "VCD warning\n"] failures
} -returnCodes error -match glob -result {no failures in *}

test sequencer-count-garbled {a count that is not a whole number fails} -body {
    sequencer_figures::count [case_file garbled.log "failures = x\n"] failures
} -returnCodes error -match glob -result {no failures in *}

test sequencer-count-unreadable {a missing log fails} -body {
    sequencer_figures::count [file join $sequencer_scratch absent.log] failures
} -returnCodes error -match glob -result {cannot read *}

# Route violations

set route_log [case_file route.log \
    "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0002\] Found 1 net violations.\n"]

test sequencer-drc-markers {markers and antenna nets add up} -body {
    set report [case_file drc.rpt [string repeat "violation type: Short\n\tsrcs: net1 net2\n" 2]]
    set metrics [case_file metrics.json "{\"detailedroute__route__drc_errors__iter:0\": 30,\n\"detailedroute__route__drc_errors\": 2}"]
    sequencer_figures::route_violations $report $metrics $route_log
} -result 3

test sequencer-drc-clean {an empty report with a zero count is clean} -body {
    set report [case_file clean.rpt ""]
    set metrics [case_file clean.json "{\"detailedroute__route__drc_errors\": 0}"]
    set log [case_file clean.log "\[INFO ANT-0002\] Found 0 net violations.\n"]
    sequencer_figures::route_violations $report $metrics $log
} -result 0

test sequencer-drc-disagree {a report that disagrees with the route metrics fails} -body {
    set report [case_file short.rpt ""]
    set metrics [case_file short.json "{\"detailedroute__route__drc_errors\": 4}"]
    sequencer_figures::route_violations $report $metrics $route_log
} -returnCodes error -match glob -result {*0 markers and the route metrics say 4}

test sequencer-drc-missing {a missing DRC report fails} -body {
    set metrics [case_file zero.json "{\"detailedroute__route__drc_errors\": 0}"]
    sequencer_figures::route_violations [file join $sequencer_scratch none.rpt] $metrics $route_log
} -returnCodes error -match glob -result {cannot read *}

test sequencer-antenna-missing {a route log without the antenna check fails} -body {
    sequencer_figures::antenna_nets [case_file no_antenna.log "\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {no antenna check in *}

# Slacks

test sequencer-worst-slack {the worst of each slack is taken, corners in either order} -body {
    set slow [timing_log slow.log 16.296 0.614]
    set fast [timing_log fast.log 17.867 0.208]
    list [sequencer_figures::worst_slacks [list $slow $fast]] \
        [sequencer_figures::worst_slacks [list $fast $slow]]
} -result {{setup_slack_ns 16.296 hold_slack_ns 0.208} {setup_slack_ns 16.296 hold_slack_ns 0.208}}

test sequencer-negative-slack {a negative slack is the worst} -body {
    set first [timing_log negative_a.log -0.5 2.0]
    set second [timing_log negative_b.log 3.0 -0.01]
    sequencer_figures::worst_slacks [list $first $second]
} -result {setup_slack_ns -0.5 hold_slack_ns -0.01}

test sequencer-slack-missing {a timing log without its hold slack fails} -body {
    set log [case_file no_hold.log "setup_slack_ns = 1.0\n"]
    sequencer_figures::worst_slacks [list [timing_log good.log 1.0 1.0] $log]
} -returnCodes error -match glob -result {no hold_slack_ns in *}

test sequencer-slack-garbled {a slack that is not a number fails} -body {
    sequencer_figures::slacks [timing_log nan.log 1.0 INF]
} -returnCodes error -match glob -result {no hold_slack_ns in *}

cleanupTests
