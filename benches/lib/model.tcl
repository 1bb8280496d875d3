# Parameter extraction of the real-number model

namespace eval model {
    # hold points of the cell bench, us after the write: the fit takes 0, 20 and 40,
    # and the others check it
    variable holds {0 1 5 10 20 40}
    variable span 20
}

# Droop of a held level. The storage gate's tunnelling current grows exponentially with
# its voltage, so a held level falls as S(t) = S(0) - slope * ln(1 + t / knee), quickly at
# first and ever more slowly. The law is fitted on the holds 0, T and 2T: the ratio of the
# droops at 2T and at T is ln(1 + 2x) / ln(1 + x) with x = T / knee, which falls from 2 (a
# straight line, knee much longer than T) to 1 (all of the droop before T). A level that
# moves by less than 0.5 mV has no measurable leak. A rising level ('0') gives a negative
# slope. levels: dict of hold_us -> level. Returns {slope_v knee_us}.
proc model::droop_fit {levels span} {
    dict for {hold level} $levels {
        measure::number $level "level at $hold us"
    }
    set start [point $levels 0]
    set first [expr {$start - [point $levels $span]}]
    set both [expr {$start - [point $levels [expr {2 * $span}]]}]
    if {abs($first) < 0.0005} {
        return [list 0.0 1.0]
    }
    set ratio [expr {$both / $first}]
    set low 1e-3
    set high 1e6
    if {$ratio >= [ratio_at $low]} {
        set x $low
    } elseif {$ratio <= [ratio_at $high]} {
        set x $high
    } else {
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[ratio_at $middle] > $ratio} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set x [expr {sqrt($low * $high)}]
    }
    return [list [expr {$first / log(1.0 + $x)}] [expr {$span / $x}]]
}

proc model::ratio_at {x} {
    return [expr {log(1.0 + 2.0 * $x) / log(1.0 + $x)}]
}

proc model::droop_level {start slope knee hold} {
    return [expr {$start - $slope * log(1.0 + $hold / $knee)}]
}

proc model::has_point {levels hold} {
    foreach key [dict keys $levels] {
        if {abs($key - $hold) < 1e-9} {
            return 1
        }
    }
    return 0
}

proc model::point {levels hold} {
    dict for {key level} $levels {
        if {abs($key - $hold) < 1e-9} {
            return $level
        }
    }
    error "no level at $hold us"
}

# leak rate of a fitted level at the start of the hold, mV/us, positive for a falling level
proc model::leak_rate {slope knee} {
    return [expr {1000.0 * $slope / $knee}]
}

# largest distance between the fitted law and the simulated levels, V
proc model::fit_error {levels slope knee} {
    set start [point $levels 0]
    set worst 0.0
    dict for {hold level} $levels {
        set difference [expr {abs([droop_level $start $slope $knee $hold] - $level)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# Read points {storage_v rbl_v}, sorted by storage level. A point within 5 mV of
# the one below adds no shape and would make the interpolation steep, so it is dropped.
proc model::read_map {points} {
    set kept {}
    foreach point [lsort -real -index 0 $points] {
        if {[llength $point] != 2} {
            error "read point '$point' is not {storage_v rbl_v}"
        }
        lassign $point level line
        measure::number $level "storage level"
        measure::number $line "bit-line level"
        if {[llength $kept] > 0 && $level - [lindex $kept end 0] < 0.005} {
            continue
        }
        lappend kept [list $level $line]
    }
    if {[llength $kept] < 2} {
        error "fewer than two distinct read points"
    }
    return $kept
}

# Wire capacitance of one net of a subcircuit in a netlist, in farads: C elements of
# an extracted netlist and cparasitic instances of a schematic, either terminal on it.
proc model::net_capacitance {netlist subckt net} {
    set inside 0
    set total 0.0
    set net [string tolower $net]
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        set name [lindex $words 0]
        if {[string match c* $name] && [llength $words] >= 4} {
            if {$net in [lrange $words 1 2]} {
                set total [expr {$total + [spice_value [lindex $words 3]]}]
            }
        } elseif {[string match x* $name] && [lindex $words 3] eq "cparasitic"} {
            if {$net in [lrange $words 1 2] && [regexp {^c=(\S+)$} [lindex $words 4] -> value]} {
                set total [expr {$total + [spice_value $value]}]
            }
        }
    }
    return $total
}

# a SPICE number with an optional scale suffix
proc model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# model error against the transistors, percent of the transistors' figure, unsigned
proc model::error_pct {model transistors} {
    measure::number $model "model figure"
    measure::number $transistors "transistor figure"
    if {$transistors <= 0} {
        error "transistor figure $transistors is not positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# parameter file of the model
proc model::parameter_text {corner parameters points} {
    set lines [list "# ascgaincellbuffer model parameters at $corner, written by benches/model.tcl" "corner $corner"]
    foreach name {vdd_v vwh_v vdum_v t_rwl_ns se_after_rwl_ns t_se_sen_ns t_sense_one_ns t_sense_zero_ns
                  t_write_ns sn_one_v sn_zero_v one_slope_v one_knee_us zero_slope_v zero_knee_us rbld_v band_v} {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing"
        }
        lappend lines [format "%-16s %.6g" $name [measure::number [dict get $parameters $name] $name]]
    }
    foreach point $points {
        lappend lines [format "read_point %.6g %.6g" {*}$point]
    }
    return "[join $lines \n]\n"
}

# Parameters of a parameter file. Returns a dict, in which the read points, in the order of
# the file, go under read_point_N_storage and read_point_N_line.
proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "parameter file $path is missing"
    }
    set parameters [dict create]
    set channel [open $path r]
    set number 0
    set points 0
    while {[gets $channel line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lassign $words name value line
        if {$name eq "corner"} {
            continue
        }
        if {$name eq "read_point"} {
            if {[llength $words] != 3 || ![string is double -strict $value] || ![string is double -strict $line]} {
                close $channel
                error "$path line $number is garbled: [join $words]"
            }
            dict set parameters read_point_${points}_storage $value
            dict set parameters read_point_${points}_line $line
            incr points
            continue
        }
        if {[llength $words] != 2 || ![string is double -strict $value]} {
            close $channel
            error "$path line $number is garbled: $line"
        }
        dict set parameters $name $value
    }
    close $channel
    return $parameters
}

# Parameters that differ between two sets by more than 2% of the larger, with
# 5 mV or 5 ps below which a difference does not count. Returns their names.
proc model::drifted {fresh committed} {
    set names {}
    foreach name [lsort -unique [concat [dict keys $fresh] [dict keys $committed]]] {
        if {![dict exists $fresh $name] || ![dict exists $committed $name]} {
            lappend names $name
            continue
        }
        set a [dict get $fresh $name]
        set b [dict get $committed $name]
        set difference [expr {abs($a - $b)}]
        if {$difference > 0.005 && $difference > 0.02 * max(abs($a), abs($b))} {
            lappend names $name
        }
    }
    return $names
}
