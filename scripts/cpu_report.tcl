#!/usr/bin/env tclsh
# CPU time of every simulation run under a signoff run's folder

namespace eval cpu_report {}

# Every folder under root that holds a deck (run.sp), sorted
proc cpu_report::run_folders {root} {
    set found {}
    foreach entry [glob -nocomplain -directory $root -types d *] {
        if {[file exists [file join $entry run.sp]]} {
            lappend found $entry
        }
        lappend found {*}[run_folders $entry]
    }
    return [lsort $found]
}

# {seconds kind} of one run: the cpu_s line that the deck prints, or for a
# deck without one, the time from its deck's writing to its log's last line
proc cpu_report::run_seconds {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "cpu_report: [file join $folder run.sp] has no run.log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set seconds {}
    foreach {line value} [regexp -all -inline -line {^cpu_s\s*=\s*(\S+)\s*$} $text] {
        set seconds $value
    }
    if {$seconds ne ""} {
        if {![string is double -strict $seconds]} {
            error "cpu_report: $log prints cpu_s = '$seconds', not a number"
        }
        return [list $seconds cpu]
    }
    return [list [expr {[file mtime $log] - [file mtime [file join $folder run.sp]]}] wall]
}

# {one five fifteen cores}: the load averages and the core count now, since a
# run's CPU time grows on a loaded machine
proc cpu_report::machine_load {{loadavg /proc/loadavg} {cpuinfo /proc/cpuinfo}} {
    if {[catch {open $loadavg r} channel]} {
        error "cpu_report: no machine load: $channel"
    }
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} $text]
    set averages [lrange $fields 0 2]
    if {[llength $averages] < 3} {
        error "cpu_report: $loadavg holds '[string trim $text]', not three load averages"
    }
    foreach value $averages {
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
            error "cpu_report: $loadavg holds '[string trim $text]', not three load averages"
        }
    }
    if {[catch {open $cpuinfo r} channel]} {
        error "cpu_report: no core count: $channel"
    }
    set cores [regexp -all -line {^processor\s*:} [read $channel]]
    close $channel
    if {$cores == 0} {
        error "cpu_report: $cpuinfo names no processor"
    }
    return [list {*}$averages $cores]
}

proc cpu_report::main {roots} {
    if {[llength $roots] == 0} {
        error "usage: cpu_report.tcl FOLDER ..."
    }
    set total 0.0
    set count 0
    foreach root $roots {
        foreach folder [run_folders $root] {
            lassign [run_seconds $folder] seconds kind
            puts [format "%8.1f  %-4s  %s" $seconds $kind [string range $folder [string length $root]+1 end]]
            set total [expr {$total + $seconds}]
            incr count
        }
    }
    if {$count == 0} {
        error "cpu_report: no simulation runs under [join $roots {, }]"
    }
    lassign [machine_load] one five fifteen cores
    puts [format "%8.1f  total of %d runs (%.1f minutes); load %s %s %s (1, 5, 15 min) on %d cores" \
        $total $count [expr {$total / 60.0}] $one $five $fifteen $cores]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cpu_report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
