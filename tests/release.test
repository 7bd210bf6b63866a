package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts release.tcl]
source [file join $root tests cases release_table.tcl]

set release_scratch [makeDirectory release_cases]

# Four coarse and four fine windows keep the tables small. The fine ones
# start 4 ps before the instant past which the hold falls a period later.
set release::releases 4
set release::fine_releases 4
set release::report [open /dev/null w]
set boundary [expr {4.5 / 867.84e6}]

proc release_table {name args} {
    set path [file join $::release_scratch $name.dat]
    release_table::write $path {*}$args
    return [waveform::read_table $path]
}

proc fine_table {} {
    return [release_table fine -first [expr {$::boundary - 4e-12}] -phase_step 2e-12]
}

proc release_figures {name args} {
    return [release::analyse [release_table $name {*}$args] [fine_table]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# The hold falls 300 ps after a fall of clock_p, so it leads the rise by
# 276 ps, half a period less 300 ps.

test release-clean {every window starts, and the lead and lag are read} -body {
    set result [release_figures clean]
    list [dict get $result releases_read] [dict get $result failed_starts] \
        [near [dict get $result release_lead_min_ps] 276.1 2.0] [near [dict get $result release_lag_min_ps] 300.0 2.0]
} -result {8 0 1 1}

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

test release-not-straddled {fine releases that miss the decision point fail} -body {
    release::analyse [release_table coarse] [release_table away -first [expr {$::boundary + 100e-12}] -phase_step 2e-12]
} -returnCodes error -match glob -result "*do not straddle*"

test release-no-hold {a window whose hold never falls fails} -body {
    release::analyse [release_table no_hold -hold_delay 20e-9] [fine_table]
} -returnCodes error -match glob -result "*hold does not fall*"

close $release::report
cleanupTests
