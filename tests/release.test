package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts release.tcl]
source [file join $root tests cases release_table.tcl]

set release_scratch [makeDirectory release_cases]

# Four coarse windows and eight single releases keep the tables small. The
# hold falls a period later for a release past boundary; the single
# releases lie 3 and 1 ps either side of it, then 12 and 4 fs.
set release::releases 4
set release::single_releases 8
set release::resolution_ps 0.01
set release::report [open /dev/null w]
set boundary [expr {4.5 / 867.84e6}]

proc release_table {name args} {
    set path [file join $::release_scratch $name.dat]
    release_table::write $path {*}$args
    return [waveform::read_table $path]
}

# Single-release tables at boundary plus each offset; the 0-based indices
# in stuck stop after their first pulse, and hold_delays maps indices to
# the hold's delay after the fall of clock_p (300 ps otherwise)
proc single_tables {offsets {stuck {}} {hold_delays {}}} {
    set tables {}
    set index 0
    foreach offset $offsets {
        set options [list -releases 1 -first [expr {$::boundary + $offset}]]
        if {$index in $stuck} {
            lappend options -stuck {0}
        }
        if {[dict exists $hold_delays $index]} {
            lappend options -hold_delay [dict get $hold_delays $index]
        }
        lappend tables [release_table single_$index {*}$options]
        incr index
    }
    return $tables
}

set near_offsets {-3e-12 -1e-12 1e-12 3e-12 -12e-15 -4e-15 4e-15 12e-15}

proc release_figures {name args} {
    return [release::analyse [release_table $name {*}$args] [single_tables $::near_offsets]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# The hold falls 300 ps after a fall of clock_p, so it leads the rise by
# 276 ps, half a period less 300 ps.

test release-clean {every window starts, and the lead, lag and sync_2's lateness are read} -body {
    set result [release_figures clean]
    list [dict get $result releases_read] [dict get $result failed_starts] \
        [near [dict get $result release_lead_min_ps] 276.1 2.0] [near [dict get $result release_lag_min_ps] 300.0 2.0] \
        [near [dict get $result sync_late_max_ps] 260.0 2.0]
} -result {12 0 1 1 1}

test release-stuck {a divider that stops after its first pulse is a failed start} -body {
    dict get [release_figures stuck -stuck {2}] failed_starts
} -result 1

test release-narrow {a runt first pulse is a failed start} -body {
    dict get [release_figures narrow -narrow {0 3}] failed_starts
} -result 2

test release-shifted {a first window on phase 1 is a failed start} -body {
    dict get [release_figures shifted -shifted {1}] failed_starts
} -result 1

test release-no-bank {a window without a bank edge is a failed start} -body {
    dict get [release_figures no_bank -no_bank {0}] failed_starts
} -result 1

test release-late {a hold that falls after the rise of clock_p has a negative lead} -body {
    set result [release_figures late -late {1}]
    near [dict get $result release_lead_min_ps] -30.0 2.0
} -result 1

test release-count {a table with another number of releases fails} -body {
    release_figures extra -extra_fall 1
} -returnCodes error -match glob -result "clear falls 5 times, the bench releases it 4 times"

test release-span {the span of the failed releases is read across the single releases} -body {
    set result [release::analyse [release_table coarse] [single_tables $::near_offsets {1 2}]]
    list [dict get $result failed_starts] [near [dict get $result failed_span_ps] 2.0 0.001] \
        [near [dict get $result decision_step_ps] 0.008 0.0001]
} -result {2 1 1}

test release-one-failed {one failed release has a span of 0} -body {
    dict get [release::analyse [release_table coarse] [single_tables $::near_offsets {3}]] failed_span_ps
} -result 0.0

test release-not-straddled {releases that miss the decision point fail} -body {
    release::analyse [release_table coarse] \
        [single_tables {100e-12 102e-12 104e-12 106e-12 200e-12 202e-12 204e-12 206e-12}]
} -returnCodes error -match glob -result "*decision point to 231.3 ps, not 0.01 ps"

test release-coarse-step {single releases no closer than 1 ps fail} -body {
    release::analyse [release_table coarse] \
        [single_tables {-3e-12 -1e-12 1e-12 3e-12 -1.5e-12 -0.5e-12 0.5e-12 1.5e-12}]
} -returnCodes error -match glob -result "*decision point to 1 ps, not 0.01 ps"

# An undecided flop makes the hold fall 300 and 600 ps later than usual in
# the two releases 12 and 4 fs before boundary, so that no step of the
# delay is a tap; the largest is the 552 ps into the next period, and the
# closest releases with a step are 8 fs apart.
test release-undecided {the decision point is found where the hold falls later in steps} -body {
    set result [release::analyse [release_table coarse] \
        [single_tables $::near_offsets {} {4 600e-12 5 900e-12}]]
    list [near [dict get $result decision_step_ps] 0.008 0.0001] [dict get $result failed_starts]
} -result {1 0}

test release-singles {a missing single release fails} -body {
    release::analyse [release_table coarse] [lrange [single_tables $::near_offsets] 0 end-1]
} -returnCodes error -result "7 single releases, the bench makes 8"

test release-single-late {a single release whose hold falls after the rise of clock_p has a negative lead} -body {
    set tables [single_tables $::near_offsets]
    lset tables 0 [release_table single_late -releases 1 -first [expr {$::boundary - 3e-12}] -late {0}]
    set result [release::analyse [release_table coarse] $tables]
    list [near [dict get $result release_lead_min_ps] -30.0 2.0] [near [dict get $result sync_late_max_ps] 566.0 2.0]
} -result {1 1}

test release-no-hold {a window whose hold never falls fails} -body {
    release::analyse [release_table no_hold -hold_delay 20e-9] [single_tables $::near_offsets]
} -returnCodes error -match glob -result "*hold does not fall*"

close $release::report
cleanupTests
