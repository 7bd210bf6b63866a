package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

set datasheet_cases [file join $root tests cases datasheet]
set datasheet_scratch [makeDirectory datasheet_cases]

proc case_text {name} {
    set channel [open [file join $::datasheet_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc put_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A project root laid out as signoff leaves it: the configuration in signoff/,
# the run's table, values and run folders under build/signoff/small/spec/
proc make_root {name} {
    set top [file join $::datasheet_scratch $name]
    file delete -force $top
    put_text [file join $top signoff small.toml] [case_text small.toml]
    put_text [file join $top signoff small.limits.toml] [case_text small.limits.toml]
    set spec [file join $top build signoff small spec]
    put_text [file join $spec table.md] [case_text table.md]
    put_text [file join $spec values.csv] [case_text values.csv]
    foreach {bench folders cells} {
        frontend {tt ss_cold ff_hot} cells_extracted.spice
        mismatch {tt_sample_1 tt_sample_2 ff_hot_sample_1 ff_hot_sample_2} cells_extracted.spice
        noise {tt ss_cold ff_hot} cells_schematic.spice
        s11 {ff_hot_vdd_1.62 ff_hot_vdd_1.98} cells_extracted.spice
    } {
        foreach folder $folders {
            put_text [file join $spec $bench $folder cells.spice] [case_text $cells]
        }
    }
    put_text [file join $top doc datasheet.md] [case_text datasheet.md]
    return $top
}

proc spec_file {top name} {
    return [file join $top build signoff small spec $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rewrites a file line by line: lines matching pattern are replaced by
# replacement, or dropped when it is empty
proc edit_lines {path pattern {replacement ""}} {
    set kept {}
    foreach line [split [read_text $path] \n] {
        if {[string match $pattern $line]} {
            if {$replacement ne ""} {
                lappend kept $replacement
            }
        } else {
            lappend kept $line
        }
    }
    put_text $path [join $kept \n]
}

proc swap {lines first second} {
    return [lreplace [lreplace $lines $first $first [lindex $lines $second]] \
        $second $second [lindex $lines $first]]
}

proc run_sheet {top} {
    datasheet::main [list -root $top -commit 1234abc -date 2026-01-02 \
        -doc [file join $top doc datasheet.md] small]
}

# The text between the markers
proc results_of {top} {
    set text [read_text [file join $top doc datasheet.md]]
    set begin [string first "<!-- results begin" $text]
    set begin [expr {[string first \n $text $begin] + 1}]
    set end [string first "<!-- results end -->" $text]
    return [string range $text $begin [expr {$end - 1}]]
}

test datasheet-known {a known run gives the known section} -body {
    set top [make_root known]
    run_sheet $top
    expr {[results_of $top] eq [case_text expected.md]}
} -result 1

test datasheet-outside {the text outside the markers is kept} -body {
    set top [make_root outside]
    run_sheet $top
    set text [read_text [file join $top doc datasheet.md]]
    list [string match "# small datasheet\n\nText above the results.\n\n<!-- results begin*" $text] \
        [string match "*<!-- results end -->\n\nText below the results.\n" $text] \
        [string match "*Old text*" $text]
} -result {1 1 0}

test datasheet-again {a second run gives the same document} -body {
    set top [make_root again]
    run_sheet $top
    set first [read_text [file join $top doc datasheet.md]]
    run_sheet $top
    expr {[read_text [file join $top doc datasheet.md]] eq $first}
} -result 1

test datasheet-swapped-corners {corners given in another order end in their own columns} -body {
    set top [make_root swapped]
    set values [spec_file $top values.csv]
    set lines [split [read_text $values] \n]
    set lines [swap [swap $lines 1 3] 9 12]
    put_text $values [join $lines \n]
    run_sheet $top
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 9] [lindex $lines 12] \
        [expr {[results_of $top] eq [case_text expected.md]}]
} -result {conv_gain,ff_hot,28.1868,dB,schematic conv_gain,tt,26.4591,dB,schematic {mismatch_gain,ff_hot sample 2,27.0133,dB,schematic} {mismatch_gain,tt sample 1,27.5742,dB,schematic} 1}

test datasheet-swapped-rows {rows of the table in another order keep their own values} -body {
    set top [make_root rows]
    set table [spec_file $top table.md]
    set lines [split [read_text $table] \n]
    set lines [swap $lines 2 3]
    put_text $table [join $lines \n]
    run_sheet $top
    set section [results_of $top]
    list [string match "*| Active power | 8.545 |  |  |*" $section] \
        [string match "*| Conversion gain at 437.31 MHz, -60 dBm | 26.46 | 23.83 | 28.19 |*" $section] \
        [expr {[string first "Active power" $section] < [string first "Conversion gain at" $section]}]
} -result {1 1 1}

test datasheet-schematic-source {a bench without an extracted cell is marked schematic} -body {
    set top [make_root schematic]
    foreach folder {tt ss_cold ff_hot} {
        put_text [file join [spec_file $top frontend] $folder cells.spice] [case_text cells_schematic.spice]
    }
    run_sheet $top
    string match "*| Conversion gain at 437.31 MHz, -60 dBm | 26.46 | 23.83 | 28.19 | at least 22 | dB | met | schematic |*" \
        [results_of $top]
} -result 1

test datasheet-layout-source {a bench of the extracted sampler alone is marked extracted layout} -body {
    set top [make_root layout]
    foreach folder {ff_hot_vdd_1.62 ff_hot_vdd_1.98} {
        set path [file join [spec_file $top s11] $folder cells.spice]
        edit_lines $path "* lnta"
        edit_lines $path ".subckt lnta*"
        edit_lines $path "R0 *"
        edit_lines $path ".ends lnta"
    }
    run_sheet $top
    string match "*| 13.28 to 21.50 | at least 20 | kohm | missed | extracted layout |*" [results_of $top]
} -result 1

test datasheet-model-source {the model's agreement row names the netlist it compares with} -body {
    set top [make_root model]
    edit_lines [spec_file $top table.md] "| Model conversion gain*" \
        "| Model conversion gain less transistor conversion gain, same corner | at least -1, at most 1 | 0.42 | dB | ss_cold | -0.12 | 0.42 | met |"
    set values [spec_file $top values.csv]
    put_text $values "[read_text $values]model_agreement,tt,-0.12,dB,schematic\nmodel_agreement,ss_cold,0.42,dB,schematic\nmodel_agreement,ff_hot,0.05,dB,schematic\n"
    foreach folder {tt ss_cold ff_hot} {
        put_text [file join [spec_file $top model] $folder cells.spice] [case_text cells_extracted.spice]
    }
    run_sheet $top
    string match "*| Model gain less transistor gain | -0.1200 | 0.4200 | 0.05000 | at least -1, at most 1 | dB | met | model against schematic, extracted sampler |*" \
        [results_of $top]
} -result 1

test datasheet-mixed-source {a bench whose runs use different netlists fails} -body {
    set top [make_root mixed]
    put_text [file join [spec_file $top frontend] ss_cold cells.spice] [case_text cells_schematic.spice]
    run_sheet $top
} -returnCodes error -match glob -result {*bench frontend mixes netlists*}

test datasheet-no-cells {a bench without run folders fails} -body {
    set top [make_root no_cells]
    file delete -force [spec_file $top noise]
    run_sheet $top
} -returnCodes error -match glob -result {*no run folder with cells.spice for bench noise*}

test datasheet-no-values {a missing values.csv fails} -body {
    set top [make_root no_values]
    file delete [spec_file $top values.csv]
    run_sheet $top
} -returnCodes error -match glob -result {*no spec/values.csv at *}

test datasheet-no-table {a missing table.md fails} -body {
    set top [make_root no_table]
    file delete [spec_file $top table.md]
    run_sheet $top
} -returnCodes error -match glob -result {*no spec/table.md at *}

test datasheet-no-config {a missing configuration fails} -body {
    set top [make_root no_config]
    file delete [file join $top signoff small.limits.toml]
    run_sheet $top
} -returnCodes error -match glob -result {*no configuration at *small.limits.toml}

test datasheet-no-markers {a document without its markers fails and is left as it was} -body {
    set top [make_root no_markers]
    set document [file join $top doc datasheet.md]
    edit_lines $document "<!-- results end -->"
    set before [read_text $document]
    list [catch {run_sheet $top} message] [string match "*needs exactly one*" $message] \
        [expr {[read_text $document] eq $before}]
} -result {1 1 1}

test datasheet-missing-row {a row of the configuration missing from the table fails} -body {
    set top [make_root missing_row]
    edit_lines [spec_file $top table.md] "| Active power*"
    edit_lines [spec_file $top values.csv] "active_power,*"
    run_sheet $top
} -returnCodes error -match glob -result {*row active_power of signoff/small.toml is missing}

test datasheet-missing-values {a measured row without values fails} -body {
    set top [make_root missing_values]
    edit_lines [spec_file $top values.csv] "noise_figure,*"
    run_sheet $top
} -returnCodes error -match glob -result {*no values for row noise_figure}

test datasheet-missing-corner {a row without a value at one of its corners fails} -body {
    set top [make_root missing_corner]
    edit_lines [spec_file $top values.csv] "conv_gain,ss_cold,*"
    run_sheet $top
} -returnCodes error -match glob -result {*row conv_gain has no value at ss_cold}

test datasheet-unknown-row {a table row that the configuration does not hold fails} -body {
    set top [make_root unknown_row]
    edit_lines [spec_file $top table.md] "| Active power*" \
        "| Active power at full speed | at most 15 | 8.545 | mW | tt | 8.545 | 8.545 | met on the schematic |"
    run_sheet $top
} -returnCodes error -match glob -result {*no row of signoff/small.toml reads "Active power at full speed"}

test datasheet-stray-values {values of a row that the table does not hold fail} -body {
    set top [make_root stray_values]
    set values [spec_file $top values.csv]
    put_text $values "[read_text $values]gain_spread,tt,3.1,dB,schematic\n"
    run_sheet $top
} -returnCodes error -match glob -result {*values for row gain_spread, which the table does not hold}

test datasheet-garbled-table {a table line with a cell missing fails} -body {
    set top [make_root garbled_table]
    edit_lines [spec_file $top table.md] "| DSB noise*" \
        "| DSB noise figure, an estimate from .noise plus kT/C | at most 10 | 8.0325 | dB | ss_cold | 7.7206 | met on the schematic (stretch) |"
    run_sheet $top
} -returnCodes error -match glob -result {*table.md:6: garbled line, 7 cells*}

test datasheet-garbled-status {an unknown status fails} -body {
    set top [make_root garbled_status]
    edit_lines [spec_file $top table.md] "| DSB noise*" \
        "| DSB noise figure, an estimate from .noise plus kT/C | at most 10 | 8.0325 | dB | ss_cold | 7.7206 | 8.0325 | passed |"
    run_sheet $top
} -returnCodes error -match glob -result {*table.md:6: unknown status "passed"}

test datasheet-garbled-value {a value that is not a number fails} -body {
    set top [make_root garbled_value]
    edit_lines [spec_file $top values.csv] "conv_gain,ss_cold,*" "conv_gain,ss_cold,23.8x,dB,schematic"
    run_sheet $top
} -returnCodes error -match glob -result {*values.csv:3: garbled line: conv_gain,ss_cold,23.8x,dB,schematic}

test datasheet-nan {a value of nan fails} -body {
    set top [make_root nan]
    edit_lines [spec_file $top values.csv] "noise_figure,tt,*" "noise_figure,tt,nan,dB,schematic"
    run_sheet $top
} -returnCodes error -match glob -result {*values.csv:6: garbled line: noise_figure,tt,nan,dB,schematic}

test datasheet-garbled-fields {a values line with a field missing fails} -body {
    set top [make_root garbled_fields]
    edit_lines [spec_file $top values.csv] "conv_gain,ss_cold,*" "conv_gain,ss_cold,23.8349,dB"
    run_sheet $top
} -returnCodes error -match glob -result {*values.csv:3: garbled line, 4 fields*}

test datasheet-garbled-header {a table that is not signoff's fails} -body {
    set top [make_root garbled_header]
    edit_lines [spec_file $top table.md] "| Row |*" "| Row | Limit | Value | Unit |"
    run_sheet $top
} -returnCodes error -match glob -result {*table.md:1: not signoff's table header*}

test datasheet-unit {a unit that differs between table and values fails} -body {
    set top [make_root unit]
    edit_lines [spec_file $top values.csv] "active_power,*" "active_power,tt,8545.02,uW,schematic"
    run_sheet $top
} -returnCodes error -match glob -result {*row active_power is in uW, the table says mW}

test datasheet-usage {the run's commit and date are required} -body {
    datasheet::main [list -root [make_root usage] small]
} -returnCodes error -match glob -result {*usage: datasheet.tcl*}

test datasheet-number {figures keep four significant digits} -body {
    lmap value {30.9 0.0051507 -0.3427 107.0439 35741.5464 0} {datasheet::number $value}
} -result {30.90 0.005151 -0.3427 107.0 35742 0}

# Spreads: greatest less least, across corners or across each corner's samples

test datasheet-spread-corners {a spread over corners is the greatest less the least} -body {
    datasheet::spreads conv_gain corners {tt 26.5 ss_cold 23.8 ff_hot 28.2} {tt ss_cold ff_hot}
} -match glob -result {{tt, ss_cold, ff_hot} 4.399999999999*}

test datasheet-spread-corners-order {the spread does not depend on the corners' order} -body {
    set first [lindex [datasheet::spreads conv_gain corners {tt 23.8 ss_cold 28.2 ff_hot 26.5} {tt ss_cold ff_hot}] 1]
    set second [lindex [datasheet::spreads conv_gain corners {tt 28.2 ss_cold 26.5 ff_hot 23.8} {tt ss_cold ff_hot}] 1]
    list [format %.4f $first] [format %.4f $second]
} -result {4.4000 4.4000}

test datasheet-spread-samples {each corner's samples give their own spread} -body {
    set result {}
    foreach {over value} [datasheet::spreads mismatch_gain samples \
            {tt {25.0 26.0 24.5} ff_hot {27.0 27.25}} {tt ss_cold ff_hot}] {
        lappend result $over [format %.3f $value]
    }
    set result
} -result {{3 samples at tt} 1.500 {2 samples at ff_hot} 0.250}

test datasheet-spread-one-sample {one sample gives no spread} -body {
    datasheet::spreads mismatch_gain samples {tt {25.0}} {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {*needs two, it has 1*}

test datasheet-spread-one-corner {one corner gives no spread over corners} -body {
    datasheet::spreads conv_gain corners {tt 26.5} {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {*needs two corners, it has 1*}

cleanupTests
