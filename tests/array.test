package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array.tcl]
source [file join $root tests cases ideal_sampler.tcl]

# the array deck's two tone segments; the ideal sampler writes the top plates
# as v(xcore.top_...), which the bench names v(ia_p) and so on
set segments {
    {40e-9        437.31e6 -60 346.4174e-9}
    {346.4174e-9  654.27e6 -40 653.6303e-9}
}
set stop 653.6e-9
set prefix "v(xcore.top_"
set scratch [makeDirectory array_cases]

proc case {name args} {
    global scratch segments stop
    set path [file join $scratch $name.dat]
    if {![file exists $path]} {
        ideal_sampler::write $path $segments $stop {*}$args
    }
    return $path
}

proc figures {path} {
    return [array_bench::analyse [waveform::read_table $path] $::prefix]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# the same table with one column changed by a command prefix
proc altered {path column command} {
    set table [waveform::read_table $path]
    set index [lsearch -exact [dict get $table names] $column]
    set rows {}
    foreach row [dict get $table rows] {
        lset row $index [{*}$command [lindex $row $index]]
        lappend rows $row
    }
    dict set table rows $rows
    return $table
}

# Known answers from the design review: an ideal 8-tap sampler (Gm 25 mS,
# Cs 2.3 pF) gives 27.06 dB and rejects 654.27 MHz by 36.7 dB on the I/Q
# magnitude, 37.4 dB in the +3.39 MHz bin of I - jQ.

test array-gain {the ideal sampler's top plates give the formula's gain} -body {
    near [dict get [figures [case ideal]] gain_db] 27.06 0.1
} -result 1

test array-rejection {ideal rejection by I/Q magnitude is 36.7 dB} -body {
    near [dict get [figures [case ideal]] rejection_db] 36.7 0.2
} -result 1

test array-rejection-bin {ideal rejection in the bin is 37.4 dB} -body {
    near [dict get [figures [case ideal]] rejection_bin_db] 37.4 0.2
} -result 1

test array-half {halving the held signals costs 6.02 dB of gain and no rejection} -body {
    set full [figures [case ideal]]
    set half [figures [case half -scale 0.5]]
    list [near [expr {[dict get $full gain_db] - [dict get $half gain_db]}] 6.02 0.01] \
        [near [dict get $half rejection_db] 36.7 0.2]
} -result {1 1}

test array-conjugate {a conjugated Q reads the image in the bin} -body {
    expr {[dict get [figures [case conjugate -conjugate 1]] rejection_bin_db] < 3.0}
} -result 1

test array-swapped-bank {an inverted bank port reads each bank while it integrates} -body {
    set table [altered [case ideal] v(bank) {expr 1.8 -}]
    set result [array_bench::analyse $table $prefix]
    expr {abs([dict get $result gain_db] - 27.06) > 3.0}
} -result 1

test array-wrong-level {a pin at the wrong level is refused} -body {
    set path [file join $scratch wrong_level.dat]
    ideal_sampler::write $path {
        {40e-9        437.31e6 -60 346.4174e-9}
        {346.4174e-9  654.27e6 -50 653.6303e-9}
    } $stop
    figures $path
} -returnCodes error -match glob -result "*not the planned -40 dBm"

test array-no-plates {a table without the top plates fails} -body {
    array_bench::analyse [waveform::read_table [case ideal]] "v("
} -returnCodes error -match glob -result "*no column v(ia_p)*"

test array-short-run {a run that stops inside the second beat fails} -body {
    set path [file join $scratch short.dat]
    ideal_sampler::write $path $segments 645e-9
    figures $path
} -returnCodes error -match glob -result "*a beat needs 64"

test array-missing-table {a missing table fails} -body {
    array_bench::main [list [file join $scratch no_such.dat]]
} -returnCodes error -match glob -result "*no readable table*"

cleanupTests
