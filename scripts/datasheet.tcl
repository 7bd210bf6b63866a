#!/usr/bin/env tclsh
# Results section of doc/datasheet.md, written from a sign-off run

namespace eval datasheet {
    variable begin_marker "<!-- results begin: written by scripts/datasheet.tcl, do not edit -->"
    variable end_marker "<!-- results end -->"
    variable table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable values_header "row,where,value,unit,netlist"

    # Short names for the datasheet. A row without one is shown by its about text.
    variable labels {
        conv_gain "Conversion gain at 437.31 MHz, -60 dBm"
        rejection "Rejection of 654.27 MHz"
        rejection_mismatch "Rejection of 654.27 MHz, mismatch samples"
        s11 "Worst S11, 420 to 450 MHz"
        compression "Gain at -28 dBm less gain at -60 dBm"
        wakeup "Wake-up, pd falling to ready with bias settled"
        pd_current "Supply current in power-down, clocks running"
        active_power "Active power"
        active_power_corners "Active power, every corner"
        function_gain_typical "Passband gain, whole front end at typical"
        function_notch_typical "Notch rejection, whole front end at typical"
        startup "Bias start-up after a slow supply ramp"
        stability "Smallest phase margin, vcm buffer and LNTA loop"
        model_agreement "Model gain less transistor gain"
        sequencer_bench "Sequencer bench failures"
        sequencer_reset "Sequencer outputs unknown after reset"
        flow_setup_slack "Sequencer setup slack, 5% derate"
        flow_hold_slack "Sequencer hold slack, 5% derate"
        flow_violations "Sequencer routing and DRC violations"
        noise_figure "DSB noise figure, estimate from .noise plus kT/C"
        iip3 "IIP3, tones at 440 and 445 MHz"
        gain_shortfall "Gain formula less transistor gain"
        readout_headroom "Readout headroom at -28 dBm"
        core_area "Area of the drawn sampler"
        sampler_dc "DC current into the sampler after ready"
        bank_lead "Lead of a bank edge over its hold end"
        readout_headroom_beats "Least output margin over its sink's Vdsat, every beat"
        held_cm_drift "Held common-mode drift over a beat"
        mismatch_headroom "Least output margin, mismatch samples"
        mismatch_gain "Conversion gain, mismatch samples"
        mismatch_cm_drift "Held common-mode drift, mismatch samples"
        phase_gap "Least gap between integration phases"
        wakeup_final "Shift of the wake-up final values over the last two spans"
        wakeup_held_cm "Held common mode at ready less its final value"
        lnta_gm "LNTA short-circuit Gm"
        lnta_rout "LNTA output resistance at 108.48 MHz"
        lnta_iout_headroom "Least Vds over Vdsat on iout (MC, ML2)"
        s11_crossings "Worst S11, 1.62 to 1.98 V, -40 to 125 C"
        stability_crossings "Smallest phase margin, 1.62 to 1.98 V, -40 to 125 C"
        startup_crossings "Bias start-up, 1.62 to 1.98 V, -40 to 125 C"
        lnta_rout_crossings "LNTA output resistance at 1.62 V"
        lnta_iout_headroom_crossings "Least Vds over Vdsat on iout at 1.62 V"
        array_rejection "Rejection of 654.27 MHz, sampler alone"
    }

    # Benches whose figures come from no SPICE netlist
    variable bench_sources {
        sequencer "RTL"
        flow "routed layout"
    }

    # Rows of the model bench that compare the model with the transistors
    variable comparison_rows {model_agreement}

    # Rows whose spread is a design aim: across the corners, or across the
    # mismatch samples at each corner
    variable spread_rows {
        conv_gain corners
        mismatch_gain samples
    }
}

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET} "datasheet: $message"
}

# Tcl takes nan and inf as doubles, which no figure may be
proc datasheet::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc datasheet::read_file {path what} {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Configuration

# The [[corner]] names and [[spec]] rows of a signoff configuration and the
# files it includes, in file order. Paths are relative to the project root.
# Each row is a dict of name, figure, about, corners, stretch and origin
# (own or included).
proc datasheet::read_config {root path {origin own}} {
    set text [read_file [file join $root $path] "configuration"]
    set corners {}
    set rows {}
    set benches {}
    set block ""
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> header]} {
            if {$block eq "spec"} {
                lappend rows [finish_row $current $path]
            }
            set block $header
            set current [dict create origin $origin corners {} stretch 0 line $number]
            continue
        }

        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$block eq "" && $key eq "include"} {
            set included [string_value $value $path $number]
            lassign [read_config $root $included included] more_corners more_rows more_benches
            lappend corners {*}$more_corners
            lappend rows {*}$more_rows
            lappend benches {*}$more_benches
        } elseif {$block eq "corner" && $key eq "name"} {
            lappend corners [string_value $value $path $number]
        } elseif {$block eq "bench" && $key eq "name"} {
            lappend benches [string_value $value $path $number]
        } elseif {$block eq "spec"} {
            switch -- $key {
                name - figure - about {
                    dict set current $key [string_value $value $path $number]
                }
                corners {
                    dict set current corners [regexp -all -inline {[^\s\[\]",]+} $value]
                }
                stretch {
                    dict set current stretch [string match true* $value]
                }
            }
        }
    }
    if {$block eq "spec"} {
        lappend rows [finish_row $current $path]
    }
    return [list $corners $rows $benches]
}

proc datasheet::string_value {value path number} {
    if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value -> text]} {
        fail "$path:$number: expected a quoted string, found $value"
    }
    return [string map {\\" \" \\\\ \\} $text]
}

proc datasheet::finish_row {row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            fail "$path:[dict get $row line]: a \[\[spec\]\] row has no $key"
        }
    }
    if {![dict exists $row about]} {
        dict set row about [dict get $row name]
    }
    return $row
}

# Signoff's table and values

# Rows of spec/table.md as a list of dicts: about, limit, unit, status, stretch
proc datasheet::read_table {path} {
    variable table_header
    set lines [split [string trimright [read_file $path "spec/table.md"] \n] \n]
    if {[lindex $lines 0] ne $table_header} {
        fail "$path:1: not signoff's table header: [lindex $lines 0]"
    }
    if {![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        fail "$path:2: garbled separator line"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split_cells $line]
        if {[llength $cells] != 8} {
            fail "$path:$number: garbled line, [llength $cells] cells: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![regexp {^(met|missed|measured|not measured)( on the [a-z ]+)?( \(stretch\))?$} $status -> state - stretch]} {
            fail "$path:$number: unknown status \"$status\""
        }
        lappend rows [dict create about $about limit $limit unit $unit \
            state $state stretch [expr {$stretch ne ""}] line $number]
    }
    if {$rows eq {}} {
        fail "$path: the table has no rows"
    }
    return $rows
}

proc datasheet::split_cells {line} {
    if {![regexp {^\| (.*) \|$} $line -> inner]} {
        return {}
    }
    set cells {}
    foreach cell [split [string map [list " | " \x1f] $inner] \x1f] {
        lappend cells [string trim $cell]
    }
    return $cells
}

# values.csv as a dict: row name to a list of {where value unit}
proc datasheet::read_values {path} {
    variable values_header
    set lines [split [string trimright [read_file $path "spec/values.csv"] \n] \n]
    if {[lindex $lines 0] ne $values_header} {
        fail "$path:1: not signoff's values header: [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path:$number: garbled line, [llength $fields] fields: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![is_number $value]} {
            fail "$path:$number: garbled line: $line"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# Source of a bench's figures, from the cells.spice of every one of its run
# folders. signoff calls a netlist "schematic" even when a cell in it is
# extracted, so the cell headers are read instead.
proc datasheet::bench_source {spec_dir bench} {
    variable bench_sources
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    set files [lsort [glob -nocomplain -directory [file join $spec_dir $bench] -- */cells.spice]]
    if {$files eq {}} {
        fail "no run folder with cells.spice for bench $bench under $spec_dir"
    }
    set found {}
    foreach path $files {
        set extracted {}
        set drawn 0
        set other 0
        set previous ""
        foreach line [split [read_file $path "cells.spice"] \n] {
            if {[string match -nocase ".subckt *" $line]} {
                if {[regexp {^\* (\S+), extracted by Magic$} $previous -> cell]} {
                    lappend extracted $cell
                } else {
                    incr other
                }
            }
            set previous $line
        }
        if {$extracted eq {} && $other == 0} {
            fail "$path: no subcircuit in the netlist"
        }
        if {$extracted eq {}} {
            set source "schematic"
        } elseif {$other == 0} {
            set source "extracted layout"
        } else {
            set source "schematic, extracted [join [lsort $extracted] {, }]"
        }
        dict lappend found $source $path
    }
    if {[dict size $found] > 1} {
        fail "bench $bench mixes netlists across its runs: [dict keys $found]"
    }
    return [lindex [dict keys $found] 0]
}

proc datasheet::row_source {spec_dir row benches} {
    variable comparison_rows
    set figure [dict get $row figure]
    if {![regexp {^([^.]+)\.(.+)$} $figure -> bench quantity]} {
        fail "row [dict get $row name]: figure $figure names no bench"
    }
    if {$bench eq "model"} {
        if {[dict get $row name] in $comparison_rows} {
            return "model against [bench_source $spec_dir model]"
        }
        return "model"
    }
    if {$bench ni $benches && [regexp {^(area_um2|width_um|height_um)$} $quantity]} {
        return "drawn layout"
    }
    return [bench_source $spec_dir $bench]
}

# Formatting

proc datasheet::number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    if {$value == 0} {
        return 0
    }
    set text [format %#.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return [string trimright $text .]
}

proc datasheet::span {numbers} {
    set least [tcl::mathfunc::min {*}$numbers]
    set greatest [tcl::mathfunc::max {*}$numbers]
    if {[number $least] eq [number $greatest]} {
        return [number $least]
    }
    return "[number $least] to [number $greatest]"
}

# {over spread} pairs of one row: the greatest less the least value, across
# every corner or across the samples of each corner
proc datasheet::spreads {row_name mode by_corner columns} {
    set result {}
    switch -- $mode {
        corners {
            set all {}
            set over {}
            foreach corner $columns {
                if {[dict exists $by_corner $corner]} {
                    lappend all {*}[dict get $by_corner $corner]
                    lappend over $corner
                }
            }
            if {[llength $over] < 2} {
                fail "row $row_name: a spread over corners needs two corners, it has [llength $over]"
            }
            lappend result [join $over ", "] \
                [expr {[tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]}]
        }
        samples {
            foreach corner $columns {
                if {![dict exists $by_corner $corner]} continue
                set samples [dict get $by_corner $corner]
                if {[llength $samples] < 2} {
                    fail "row $row_name: a spread over samples at $corner needs two, it has [llength $samples]"
                }
                lappend result "[llength $samples] samples at $corner" \
                    [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
            }
        }
        default {
            fail "row $row_name: unknown spread $mode"
        }
    }
    return $result
}

proc datasheet::label {row} {
    variable labels
    if {[dict exists $labels [dict get $row name]]} {
        return [dict get $labels [dict get $row name]]
    }
    return [dict get $row about]
}

# One configuration's rows, joined with its table and values. Returns a list
# of dicts, one a row, in table order, each with its group, label, cells by
# corner (or a single value when the row has no corner), limit, unit, status
# and source.
proc datasheet::collect {root name columns} {
    set config [file join signoff $name.toml]
    set spec_dir [file join $root build signoff $name spec]
    lassign [read_config $root $config] corners config_rows benches
    foreach corner $corners {
        if {$corner ni $columns} {
            fail "$config: corner $corner has no column in the datasheet"
        }
    }

    set table_path [file join $spec_dir table.md]
    set table_rows [read_table $table_path]
    set values_path [file join $spec_dir values.csv]
    set values [read_values $values_path]

    # every configured row must be in the table, and nothing else
    set by_about {}
    foreach row $config_rows {
        dict set by_about [dict get $row about] $row
    }
    set seen {}
    set result {}
    foreach entry $table_rows {
        set about [dict get $entry about]
        if {![dict exists $by_about $about]} {
            fail "$table_path:[dict get $entry line]: no row of $config reads \"$about\""
        }
        set row [dict get $by_about $about]
        set row_name [dict get $row name]
        lappend seen $row_name
        lappend result [join_row $row $entry $values $corners $columns $spec_dir $benches $values_path]
    }
    foreach row $config_rows {
        if {[dict get $row name] ni $seen} {
            fail "$table_path: row [dict get $row name] of $config is missing"
        }
    }
    foreach row_name [dict keys $values] {
        if {$row_name ni $seen} {
            fail "$values_path: values for row $row_name, which the table does not hold"
        }
    }
    return $result
}

proc datasheet::join_row {row entry values corners columns spec_dir benches values_path} {
    set row_name [dict get $row name]
    set state [dict get $entry state]
    set status $state
    if {[dict get $entry stretch] || [dict get $row stretch]} {
        append status " (stretch)"
    }
    set group [expr {[dict get $row origin] eq "own" ? "own" : "specification"}]
    set result [dict create name $row_name group $group label [label $row] \
        limit [dict get $entry limit] unit [dict get $entry unit] status $status source ""]

    set entries {}
    if {[dict exists $values $row_name]} {
        set entries [dict get $values $row_name]
    }
    if {$state eq "not measured"} {
        if {$entries ne {}} {
            fail "$values_path: row $row_name is not measured in the table but has values"
        }
        dict set result cells {}
        return $result
    }
    if {$entries eq {}} {
        fail "$values_path: no values for row $row_name"
    }

    # group the values by corner, the first word of where
    set by_corner {}
    set free {}
    foreach item $entries {
        lassign $item where value unit
        if {$unit ne [dict get $entry unit]} {
            fail "$values_path: row $row_name is in $unit, the table says [dict get $entry unit]"
        }
        set corner [lindex [split $where] 0]
        if {$corner in $columns} {
            dict lappend by_corner $corner $value
        } else {
            lappend free $value
        }
    }
    if {$free ne {} && $by_corner ne {}} {
        fail "$values_path: row $row_name mixes corners with other places"
    }
    if {$free ne {}} {
        dict set result value [span $free]
    } else {
        set expected [dict get $row corners]
        if {$expected eq {}} {
            set expected $corners
        }
        set cells {}
        foreach corner $expected {
            if {![dict exists $by_corner $corner]} {
                fail "$values_path: row $row_name has no value at $corner"
            }
        }
        foreach corner $columns {
            if {[dict exists $by_corner $corner]} {
                dict set cells $corner [span [dict get $by_corner $corner]]
            }
        }
        dict set result cells $cells

        variable spread_rows
        if {[dict exists $spread_rows $row_name]} {
            dict set result spreads \
                [spreads $row_name [dict get $spread_rows $row_name] $by_corner $columns]
        }
    }
    dict set result source [row_source $spec_dir $row $benches]
    return $result
}

# Section text

proc datasheet::section {rows_by_config columns commit date} {
    set lines {""}
    lappend lines "This section is written by scripts/datasheet.tcl from signoff's spec/table.md\
        and spec/values.csv of the sign-off run of commit $commit ($date). Every figure in it\
        comes from that run. Edit the script, never the tables."
    set corner_free {}
    foreach {config rows} $rows_by_config {
        foreach group {specification own} {
            set chosen {}
            foreach row $rows {
                if {[dict get $row group] ne $group} continue
                if {[dict exists $row value]} {
                    lappend corner_free $config $row
                } else {
                    lappend chosen $row
                }
            }
            if {$chosen eq {}} continue
            lappend lines "" "### [expr {$group eq "own" ? "Rows of the project" : "Rows of the specification"}], $config" ""
            lappend lines "| Row | [join $columns { | }] | Limit | Unit | Status | Source |"
            lappend lines "|---|[string repeat ---| [llength $columns]]---|---|---|---|"
            foreach row $chosen {
                set cells {}
                # not through expr, which would turn 0.1500 into 0.15
                foreach corner $columns {
                    if {[dict exists $row cells $corner]} {
                        lappend cells [dict get $row cells $corner]
                    } else {
                        lappend cells ""
                    }
                }
                lappend lines "| [dict get $row label] | [join $cells { | }] | [dict get $row limit]\
                    | [dict get $row unit] | [dict get $row status] | [dict get $row source] |"
            }
        }
    }
    if {$corner_free ne {}} {
        lappend lines "" "### Figures without a corner" ""
        lappend lines "| Row | Value | Limit | Unit | Status | Source |"
        lappend lines "|---|---|---|---|---|---|"
        foreach {config row} $corner_free {
            lappend lines "| [dict get $row label] | [dict get $row value] | [dict get $row limit]\
                | [dict get $row unit] | [dict get $row status] | [dict get $row source] |"
        }
    }
    set spread_lines {}
    foreach {config rows} $rows_by_config {
        foreach row $rows {
            if {![dict exists $row spreads]} continue
            foreach {over value} [dict get $row spreads] {
                lappend spread_lines "| [dict get $row label] | $over | [number $value]\
                    | [dict get $row unit] |"
            }
        }
    }
    if {$spread_lines ne {}} {
        lappend lines "" "### Spreads" ""
        lappend lines "The greatest value less the least, from the same rows."
        lappend lines "" "| Row | Over | Spread | Unit |" "|---|---|---|---|"
        lappend lines {*}$spread_lines
    }
    lappend lines ""
    return [join $lines \n]
}

# Replaces the text between the two marker lines of the document
proc datasheet::rewrite {document text} {
    variable begin_marker
    variable end_marker
    set lines [split [read_file $document "datasheet"] \n]
    set begin [lsearch -all -exact $lines $begin_marker]
    set end [lsearch -all -exact $lines $end_marker]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end <= $begin} {
        fail "$document: needs exactly one \"$begin_marker\" line followed by one \"$end_marker\" line"
    }
    set updated [concat [lrange $lines 0 $begin] [list $text] [lrange $lines $end end]]
    set temporary $document.new
    set channel [open $temporary w]
    puts -nonewline $channel [join $updated \n]
    close $channel
    file rename -force $temporary $document
}

proc datasheet::main {arguments} {
    set usage "usage: datasheet.tcl -commit COMMIT -date DATE \[-root DIR\] \[-doc FILE\] CONFIG..."
    array set option {-root . -doc doc/datasheet.md -commit "" -date ""}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key value]
        if {![info exists option($key)] || $value eq ""} {
            fail $usage
        }
        set option($key) $value
    }
    if {$option(-commit) eq "" || $option(-date) eq "" || $arguments eq {}} {
        fail $usage
    }
    set columns {tt ss_cold ff_hot}
    set rows_by_config {}
    foreach name $arguments {
        lappend rows_by_config $name [collect $option(-root) $name $columns]
    }
    rewrite $option(-doc) [section $rows_by_config $columns $option(-commit) $option(-date)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
