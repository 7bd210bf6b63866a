package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]

set plots_cases [file join $root tests cases plots]
set plots_scratch [makeDirectory plots_cases]

proc plots_case {name} {
    return [file join $::plots_cases $name]
}

# A copy of a case file with its lines rewritten by a map
proc plots_copy {name target {lines {}}} {
    set channel [open [plots_case $name] r]
    set text [read $channel]
    close $channel
    if {$lines ne {}} {
        set text [join $lines \n]\n
    }
    set path [file join $::plots_scratch $target]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rounded {points} {
    lmap point $points {lmap value $point {format %.4f $value}}
}

test plots-points {transistor points are the gain, the gain less rejection and the gain plus compression} -body {
    set points [plots::transistor_points [plots_case values.csv]]
    list [rounded [dict get $points tt response]] [rounded [dict get $points ss_cold compression]] \
        [rounded [dict get $points ff_hot response]]
} -result {{{437.3100 26.4591} {654.2700 -4.2856}} {{-60.0000 23.8349} {-28.0000 23.3199}} {{437.3100 28.1868} {654.2700 -1.5390}}}

test plots-swapped {corners in another order keep their own points} -body {
    set path [plots_copy values.csv swapped.csv {
        row,where,value,unit,netlist
        compression,ff_hot,-0.4422,dB,schematic
        conv_gain,ff_hot,28.1868,dB,schematic
        rejection,ss_cold,31.1511,dB,schematic
        conv_gain,ss_cold,23.8349,dB,schematic
        compression,tt,-0.3427,dB,schematic
        rejection,ff_hot,29.7258,dB,schematic
        conv_gain,tt,26.4591,dB,schematic
        compression,ss_cold,-0.515,dB,schematic
        rejection,tt,30.7447,dB,schematic
    }]
    expr {[plots::transistor_points $path] eq [plots::transistor_points [plots_case values.csv]]}
} -result 1

test plots-missing-row {a run without its rejection row fails} -body {
    plots::transistor_points [plots_copy values.csv no_rejection.csv {
        row,where,value,unit,netlist
        conv_gain,tt,26.4591,dB,schematic
        conv_gain,ss_cold,23.8349,dB,schematic
        conv_gain,ff_hot,28.1868,dB,schematic
        compression,tt,-0.3427,dB,schematic
        compression,ss_cold,-0.515,dB,schematic
        compression,ff_hot,-0.4422,dB,schematic
    }]
} -returnCodes error -match glob -result {*no values for row rejection}

test plots-missing-corner {a row without a value at a corner fails} -body {
    plots::transistor_points [plots_copy values.csv no_corner.csv {
        row,where,value,unit,netlist
        conv_gain,tt,26.4591,dB,schematic
        conv_gain,ff_hot,28.1868,dB,schematic
        rejection,tt,30.7447,dB,schematic
        rejection,ss_cold,31.1511,dB,schematic
        rejection,ff_hot,29.7258,dB,schematic
        compression,tt,-0.3427,dB,schematic
        compression,ss_cold,-0.515,dB,schematic
        compression,ff_hot,-0.4422,dB,schematic
    }]
} -returnCodes error -match glob -result {*row conv_gain has 0 values at ss_cold, one expected}

test plots-curve {a model curve is read as its points} -body {
    plots::read_curve [plots_case response.csv] frequency_mhz,gain_db
} -result {{400 25.1} {433.92 26.5} {650.88 -30.2}}

test plots-curve-header {a model curve with another header fails} -body {
    plots::read_curve [plots_case compression.csv] frequency_mhz,gain_db
} -returnCodes error -match glob -result {*compression.csv:1: expected the header frequency_mhz,gain_db*}

test plots-curve-garbled {a garbled line of a model curve fails} -body {
    plots::read_curve [plots_copy response.csv garbled.csv {
        frequency_mhz,gain_db
        400,25.1
        433.92,nan
    }] frequency_mhz,gain_db
} -returnCodes error -match glob -result {*garbled.csv:3: garbled line: 433.92,nan}

test plots-curve-missing {a missing model curve fails} -body {
    plots::read_curve [file join $plots_scratch none.csv] power_dbm,gain_db
} -returnCodes error -match glob -result {*no model curve at *none.csv}

test plots-span {a model curve that stops short of a transistor point fails} -body {
    set points [plots::transistor_points [plots_case values.csv]]
    set curve [plots::read_curve [plots_case response.csv] frequency_mhz,gain_db]
    plots::check_span $curve $points response response.csv
} -returnCodes error -match glob -result {*spans 400 to 650.88, and misses the transistor point at 654.27}

test plots-span-covered {a model curve over the transistor points passes} -body {
    set points [plots::transistor_points [plots_case values.csv]]
    set curve [plots::read_curve [plots_case compression.csv] power_dbm,gain_db]
    plots::check_span $curve $points compression compression.csv
} -result {}

test plots-usage {the run must be named} -body {
    plots::main [list -spec . -response [plots_case response.csv] -compression [plots_case compression.csv]]
} -returnCodes error -match glob -result {*usage: plots.tcl*}

cleanupTests
