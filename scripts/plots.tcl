#!/usr/bin/env tclsh
# Response and compression plots of the datasheet: model curves with the transistor points of a sign-off run

source [file join [file dirname [info script]] datasheet.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable passband_mhz 437.31
    variable notch_mhz 654.27
    variable weak_dbm -60
    variable strong_dbm -28
}

# A model CSV as a list of {x y}, with its header checked
proc plots::read_curve {path header} {
    set lines [split [string trimright [datasheet::read_file $path "model curve"] \n] \n]
    if {[lindex $lines 0] ne $header} {
        datasheet::fail "$path:1: expected the header $header, found [lindex $lines 0]"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 2 || ![datasheet::is_number [lindex $fields 0]]
                || ![datasheet::is_number [lindex $fields 1]]} {
            datasheet::fail "$path:$number: garbled line: $line"
        }
        lappend points $fields
    }
    if {[llength $points] < 2} {
        datasheet::fail "$path: a curve needs at least two points"
    }
    return $points
}

# The one value of a row at a corner
proc plots::corner_value {values row corner path} {
    if {![dict exists $values $row]} {
        datasheet::fail "$path: no values for row $row"
    }
    set found {}
    foreach item [dict get $values $row] {
        lassign $item where value
        if {$where eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        datasheet::fail "$path: row $row has [llength $found] values at $corner, one expected"
    }
    return [lindex $found 0]
}

# Transistor points by corner: {response {{f gain} ...} compression {{p gain} ...}}
proc plots::transistor_points {values_path} {
    variable corners
    variable passband_mhz
    variable notch_mhz
    variable weak_dbm
    variable strong_dbm
    set values [datasheet::read_values $values_path]
    set points {}
    foreach corner $corners {
        set gain [corner_value $values conv_gain $corner $values_path]
        set rejection [corner_value $values rejection $corner $values_path]
        set compression [corner_value $values compression $corner $values_path]
        dict set points $corner response [list [list $passband_mhz $gain] \
            [list $notch_mhz [expr {$gain - $rejection}]]]
        dict set points $corner compression [list [list $weak_dbm $gain] \
            [list $strong_dbm [expr {$gain + $compression}]]]
    }
    return $points
}

# The transistor points must lie inside the span of the model's curve
proc plots::check_span {curve points kind path} {
    set xs [lmap point $curve {lindex $point 0}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    dict for {corner sets} $points {
        foreach point [dict get $sets $kind] {
            set x [lindex $point 0]
            if {$x < $low || $x > $high} {
                datasheet::fail "$path: the curve spans $low to $high, and misses the transistor point at $x"
            }
        }
    }
}

proc plots::write_data {path points} {
    set channel [open $path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
}

proc plots::gnuplot_text {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# One PNG: the model curve, and each corner's transistor points
proc plots::draw {work output curve points kind xlabel title} {
    variable corners
    write_data [file join $work $kind-model.dat] $curve
    set commands [list \
        "set terminal pngcairo size 640,440 font 'sans,10' noenhanced" \
        "set output [gnuplot_text $output]" \
        "set datafile separator ' '" \
        "set title [gnuplot_text $title]" \
        "set xlabel [gnuplot_text $xlabel]" \
        "set ylabel 'gain (dB)'" \
        "set grid" \
        "set key below horizontal"]
    set plot [list "[gnuplot_text [file join $work $kind-model.dat]] using 1:2 with lines lw 2 lc rgb '#303030' title 'model'"]
    set styles {tt {7 #1f77b4} ss_cold {5 #2ca02c} ff_hot {9 #d62728}}
    foreach corner $corners {
        set data [file join $work $kind-$corner.dat]
        write_data $data [dict get $points $corner $kind]
        lassign [dict get $styles $corner] shape colour
        lappend plot "[gnuplot_text $data] using 1:2 with points pt $shape ps 1.5 lc rgb '$colour'\
            title [gnuplot_text "transistors, $corner"]"
    }
    lappend commands "plot [join $plot {, }]"
    set script [file join $work $kind.gp]
    set channel [open $script w]
    puts $channel [join $commands \n]
    close $channel

    file delete -force $output
    if {[catch {exec gnuplot $script 2>@1} message]} {
        datasheet::fail "gnuplot failed on $script: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        datasheet::fail "gnuplot wrote no $output"
    }
}

proc plots::main {arguments} {
    set usage "usage: plots.tcl -spec DIR -response CSV -compression CSV -run TEXT \[-out DIR\] \[-work DIR\]"
    array set option {-spec "" -response "" -compression "" -run "" -out doc -work build/plots}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key value]
        if {![info exists option($key)] || $value eq ""} {
            datasheet::fail $usage
        }
        set option($key) $value
    }
    foreach key {-spec -response -compression -run} {
        if {$option($key) eq ""} {
            datasheet::fail $usage
        }
    }
    if {$arguments ne {}} {
        datasheet::fail $usage
    }

    set response [read_curve $option(-response) frequency_mhz,gain_db]
    set compression [read_curve $option(-compression) power_dbm,gain_db]
    set points [transistor_points [file join $option(-spec) values.csv]]
    check_span $response $points response $option(-response)
    check_span $compression $points compression $option(-compression)
    set source [datasheet::bench_source $option(-spec) frontend]
    set origin "transistor points ($source) from $option(-run)"

    file mkdir $option(-work) $option(-out)
    draw $option(-work) [file join $option(-out) response.png] $response $points response \
        "frequency (MHz)" "Passband and notch\n$origin"
    draw $option(-work) [file join $option(-out) compression.png] $compression $points compression \
        "input power (dBm)" "Compression\n$origin"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
