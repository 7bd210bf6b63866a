package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cpu_time.tcl]
source [file join $root scripts cpu_report.tcl]

set cpu_scratch [makeDirectory cpu_cases]

# a signoff folder with one run of each kind
proc cpu_runs {name runs} {
    set folder [file join $::cpu_scratch $name]
    file delete -force $folder
    foreach {path log} $runs {
        file mkdir [file join $folder $path]
        set deck [file join $folder $path run.sp]
        makeFile "* deck\n.end\n" run.sp [file join $folder $path]
        if {$log ne "none"} {
            makeFile $log run.log [file join $folder $path]
            file mtime [file join $folder $path run.log] [expr {[file mtime $deck] + 7}]
        }
    }
    return $folder
}

test cpu-stat {user and system ticks are read past a command name with spaces} -body {
    cpu_time::read_stat "4242 (ngspice x) S 4200 4242 4200 0 -1 4194304 100 0 0 0 1234 56 0 0 20 0 1 0 900 1000 200"
} -result {{ngspice x} 4200 12.9}

test cpu-stat-garbled {a stat line without ticks fails} -body {
    cpu_time::read_stat "4242 (ngspice) S 4200"
} -returnCodes error -match glob -result "*no CPU ticks*"

test cpu-this-process {outside ngspice no simulator is found above this process} -body {
    cpu_time::simulator_seconds
} -returnCodes error -match glob -result "*no ngspice process*"

test cpu-report-sum {printed CPU times are summed, the last figure of a log counting} -body {
    set folder [cpu_runs sum {
        spec/frontend/tt "gain_db = 23\ncpu_s = 100.5\n"
        spec/wakeup/tt "cpu_s = 1.0\ncpu_s = 200.0\nwakeup_us = 0.7\n"
    }]
    set output [exec tclsh [file join $::root scripts cpu_report.tcl] $folder]
    string match "*300.5  total of 2 runs*" $output
} -result 1

test cpu-report-load {the machine's load and core count stand beside the total} -body {
    set folder [cpu_runs load {spec/frontend/tt "cpu_s = 60.0\n"}]
    set output [exec tclsh [file join $::root scripts cpu_report.tcl] $folder]
    regexp {60\.0  total of 1 runs \(1\.0 minutes\); load [0-9.]+ [0-9.]+ [0-9.]+ \(1, 5, 15 min\) on [0-9]+ cores} $output
} -result 1

test cpu-load-known {load averages and cores are read from the kernel's files} -body {
    set loadavg [makeFile "3.52 2.10 0.75 4/321 12345\n" loadavg $::cpu_scratch]
    set cpuinfo [makeFile "processor\t: 0\nmodel name\t: x\n\nprocessor\t: 1\nmodel name\t: x\n\nprocessor\t: 2\n\n" cpuinfo $::cpu_scratch]
    cpu_report::machine_load $loadavg $cpuinfo
} -result {3.52 2.10 0.75 3}

test cpu-load-missing {an unreadable load fails rather than reading zero} -body {
    cpu_report::machine_load [file join $::cpu_scratch no_loadavg] /proc/cpuinfo
} -returnCodes error -match glob -result "*no machine load*"

test cpu-load-garbled {a load line without three averages fails} -body {
    set loadavg [makeFile "3.52 busy\n" loadavg_bad $::cpu_scratch]
    cpu_report::machine_load $loadavg /proc/cpuinfo
} -returnCodes error -match glob -result "*not three load averages"

test cpu-load-no-cores {a processor list without entries fails} -body {
    set loadavg [makeFile "0.10 0.20 0.30 1/100 5\n" loadavg_ok $::cpu_scratch]
    set cpuinfo [makeFile "model name\t: x\n" cpuinfo_empty $::cpu_scratch]
    cpu_report::machine_load $loadavg $cpuinfo
} -returnCodes error -match glob -result "*names no processor"

test cpu-report-wall {a deck that prints no CPU time counts its wall time} -body {
    set folder [cpu_runs wall {spec/s11/tt "s11_max_db = -20\n"}]
    lindex [cpu_report::run_seconds [file join $folder spec/s11/tt]] 1
} -result wall

test cpu-report-no-log {a run without its log fails} -body {
    set folder [cpu_runs nolog {spec/frontend/tt none}]
    cpu_report::main [list $folder]
} -returnCodes error -match glob -result "*has no run.log"

test cpu-report-nothing {a folder without runs fails} -body {
    cpu_report::main [list [makeDirectory empty_signoff $::cpu_scratch]]
} -returnCodes error -match glob -result "*no simulation runs*"

cleanupTests
