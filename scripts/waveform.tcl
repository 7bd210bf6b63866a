# Reading ngspice wrdata tables and sampling them

namespace eval waveform {
    namespace export read_table column crossings value_at tone_amplitude
}

# A table is a dict: names (list), rows (list of lists of doubles).
# ngspice writes it with wr_vecnames and wr_singlescale set, so the first
# line holds the vector names and every row starts with the time.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform: no readable table at $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "waveform: $path has no header line of vector names"
    }
    set rows {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "waveform: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "waveform: $path line $number holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} {
        error "waveform: $path holds fewer than two rows"
    }
    return [dict create names $names rows $rows]
}

proc waveform::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "waveform: no column $name (have [dict get $table names])"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Times where the signal crosses threshold, linearly interpolated.
# direction is rise or fall.
proc waveform::crossings {times values threshold direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $threshold && $value >= $threshold}]
        set falling [expr {$previous_value > $threshold && $value <= $threshold}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set fraction [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Linear interpolation at one instant; times must be ascending.
proc waveform::value_at {times values instant} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$instant < [lindex $times $low] || $instant > [lindex $times $high]} {
        error "waveform: instant $instant lies outside the table"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
}

# Amplitude of the component at frequency over [start, stop], by the
# trapezoid rule on the simulator's own (uneven) time points. The window
# should hold a whole number of periods.
proc waveform::tone_amplitude {times values frequency start stop} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {$value * sin($omega * $time)}]
        if {$previous ne ""} {
            lassign $previous previous_time previous_c previous_s
            set step [expr {$time - $previous_time}]
            set real [expr {$real + 0.5 * $step * ($c + $previous_c)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($s + $previous_s)}]
        }
        set previous [list $time $c $s]
    }
    if {$previous eq ""} {
        error "waveform: no points between $start and $stop"
    }
    return [expr {2.0 / ($stop - $start) * hypot($real, $imaginary)}]
}
