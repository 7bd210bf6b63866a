# I/Q figures of the sampled front end: gain, rejection, compression

source [file join [file dirname [info script]] waveform.tcl]

namespace eval iq {
    # Timing of the product
    variable lo_hz 433.92e6
    variable tap_s [expr {1.0 / (4.0 * 433.92e6)}]
    variable window_s [expr {8.0 / (4.0 * 433.92e6)}]
    variable samples_per_beat 64

    # The outputs of a bank are valid from its bank edge until the hold ends,
    # one tap later. They are read 0.35 ns after the edge.
    variable read_delay_s 0.35e-9
}

# Sampling instants from the bank port: a falling edge times bank A, a rising
# edge bank B. Returns a list of {time bank} in time order.
proc iq::read_instants {times bank_values} {
    variable read_delay_s
    set low [tcl::mathfunc::min {*}$bank_values]
    set high [tcl::mathfunc::max {*}$bank_values]
    if {$high - $low < 0.5} {
        error "iq: the bank port does not toggle (swing [expr {$high - $low}] V)"
    }
    set threshold [expr {0.5 * ($low + $high)}]
    set instants {}
    foreach edge [waveform::crossings $times $bank_values $threshold fall] {
        lappend instants [list [expr {$edge + $read_delay_s}] a]
    }
    foreach edge [waveform::crossings $times $bank_values $threshold rise] {
        lappend instants [list [expr {$edge + $read_delay_s}] b]
    }
    return [lsort -real -index 0 $instants]
}

# The read instants of one beat: the first samples_per_beat at or after start
proc iq::beat_instants {instants start} {
    variable samples_per_beat
    set chosen {}
    foreach instant $instants {
        if {[lindex $instant 0] >= $start} {
            lappend chosen $instant
        }
        if {[llength $chosen] == $samples_per_beat} break
    }
    if {[llength $chosen] < $samples_per_beat} {
        error "iq: only [llength $chosen] samples after [format %.4g $start] s, a beat needs $samples_per_beat"
    }
    return $chosen
}

# Complex samples of one beat: the first samples_per_beat instants at or after
# start. prefix names the columns, for example "v(out_" or "v(xcore.t".
# Each output's mean over the beat is removed before I and Q are formed.
proc iq::beat_samples {table instants start prefix} {
    set times [waveform::column $table time]
    set chosen [beat_instants $instants $start]
    foreach bank {a b} {
        foreach signal {i q} {
            foreach side {p n} {
                set name "${prefix}${signal}${bank}_${side})"
                set column($bank,$signal,$side) [waveform::column $table $name]
            }
        }
    }
    foreach instant $chosen {
        lassign $instant time bank
        foreach signal {i q} {
            foreach side {p n} {
                lappend held($bank,$signal,$side) [waveform::value_at $times $column($bank,$signal,$side) $time]
            }
        }
    }
    foreach key [array names held] {
        set values $held($key)
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set centred {}
        foreach value $values {
            lappend centred [expr {$value - $mean}]
        }
        set held($key) $centred
    }
    set result {}
    foreach bank {a b} {
        set position($bank) 0
    }
    foreach instant $chosen {
        lassign $instant time bank
        set index $position($bank)
        set i [expr {[lindex $held($bank,i,p) $index] - [lindex $held($bank,i,n) $index]}]
        set q [expr {[lindex $held($bank,q,p) $index] - [lindex $held($bank,q,n) $index]}]
        lappend result [list $time $i $q]
        incr position($bank)
    }
    return $result
}

# RMS of the I/Q magnitude, the figure that gain and rejection are read from
proc iq::magnitude_rms {samples} {
    set sum 0.0
    foreach sample $samples {
        lassign $sample time i q
        set sum [expr {$sum + $i * $i + $q * $q}]
    }
    return [expr {sqrt($sum / [llength $samples])}]
}

# Amplitude of the +1 bin of I - jQ (Q samples a quarter period after I, so a
# tone above the LO appears at a positive frequency of I - jQ)
proc iq::positive_bin {samples} {
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        lassign $sample time i q
        set phase [expr {-2.0 * acos(-1) * $index / $count}]
        # (i - jq) * exp(j phase)
        set real [expr {$real + $i * cos($phase) + $q * sin($phase)}]
        set imaginary [expr {$imaginary + $i * sin($phase) - $q * cos($phase)}]
        incr index
    }
    return [expr {hypot($real, $imaginary) / $count}]
}

proc iq::db {ratio} {
    if {$ratio <= 0} {
        error "iq: ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Lowest headroom of the outputs held by the bank being read: each output less
# its own sink's Vdsat. vdsat maps an output column to its Vdsat column.
# Returns {value name}.
proc iq::headroom {table instants outputs vdsat} {
    set times [waveform::column $table time]
    dict for {bank names} $outputs {
        foreach name $names {
            set column($name) [waveform::column $table $name]
            set limit_column($name) [waveform::column $table [dict get $vdsat $name]]
        }
    }
    set lowest {}
    foreach instant $instants {
        lassign $instant time bank
        if {![dict exists $outputs $bank]} {
            error "iq: no outputs named for bank $bank"
        }
        foreach name [dict get $outputs $bank] {
            set value [waveform::value_at $times $column($name) $time]
            set limit [waveform::value_at $times $limit_column($name) $time]
            set margin [expr {$value - $limit}]
            if {$lowest eq "" || $margin < [lindex $lowest 0]} {
                set lowest [list $margin $name]
            }
        }
    }
    return $lowest
}

# Drift of the held common mode over a beat: at each instant the mean of the
# four nodes held by the bank being read, and per bank its highest less its
# lowest. Returns the larger bank's drift and the mean common mode.
proc iq::common_mode_drift {table instants outputs} {
    set times [waveform::column $table time]
    dict for {bank names} $outputs {
        foreach name $names {
            set column($name) [waveform::column $table $name]
        }
    }
    foreach instant $instants {
        lassign $instant time bank
        if {![dict exists $outputs $bank]} {
            error "iq: no outputs named for bank $bank"
        }
        set sum 0.0
        foreach name [dict get $outputs $bank] {
            set sum [expr {$sum + [waveform::value_at $times $column($name) $time]}]
        }
        lappend levels($bank) [expr {$sum / [llength [dict get $outputs $bank]]}]
    }
    set drift 0.0
    set all {}
    foreach bank [array names levels] {
        set spread [expr {[tcl::mathfunc::max {*}$levels($bank)] - [tcl::mathfunc::min {*}$levels($bank)]}]
        set drift [expr {max($drift, $spread)}]
        lappend all {*}$levels($bank)
    }
    if {[llength $all] == 0} {
        error "iq: no read instants for the common mode"
    }
    return [list $drift [expr {[tcl::mathop::+ {*}$all] / double([llength $all])}]]
}
