#!/usr/bin/env tclsh
# CPU time of the ngspice process that runs this script through `shell`

namespace eval cpu_time {
    # user plus system time is in clock ticks, 100 a second on Linux
    variable ticks_per_second 100
}

# {command parent_pid cpu_seconds} of one process, from its /proc stat line
proc cpu_time::read_stat {text} {
    variable ticks_per_second
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} {
        error "cpu_time: unreadable stat line '$text'"
    }
    set command [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "cpu_time: no CPU ticks in the stat line of $command"
    }
    return [list $command [lindex $fields 1] [expr {($user + $system) / double($ticks_per_second)}]]
}

# ngspice runs `shell` commands through sh, so the simulator is found by
# walking up the parents rather than taking the first one
proc cpu_time::simulator_seconds {{pid {}}} {
    if {$pid eq ""} {
        set pid [pid]
    }
    for {set depth 0} {$depth < 4} {incr depth} {
        set channel [open /proc/$pid/stat r]
        set text [read $channel]
        close $channel
        lassign [read_stat $text] command parent seconds
        if {$command eq "ngspice"} {
            return $seconds
        }
        set pid $parent
    }
    error "cpu_time: no ngspice process above [pid]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cpu_time::simulator_seconds} seconds]} {
        puts stderr $seconds
        exit 1
    }
    puts [format "cpu_s = %.1f" $seconds]
}
