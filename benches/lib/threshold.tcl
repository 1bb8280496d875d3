# Decision threshold of the sense amplifier in its column, two columns of preset storage levels

namespace eval threshold {
    variable columns {xcol xcol2}
    variable level_rows {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # Targets of the fine runs, RBL - RBLD at SE in volts, the span that each previous decision
    # must cover on both sides, and the window around zero of the map's line. Each row's cell has
    # its own mismatch, which scatters the reads around their targets by a few tens of mV, so the
    # targets reach 42 mV either side of zero.
    variable step 0.006
    variable targets {}
    for {set index -7} {$index <= 7} {incr index} {
        lappend targets [expr {$step * $index}]
    }
    variable span 0.020
    variable window 0.200
}

# One run: row 0 holds the level first (a full '1' or '0'), is read first and places SE;
# rows 1 to 15 are then read without writeback in the order of order, each from its preset
# level. levels is a dict of column and its fifteen levels in volts. Returns a dict of
# column and its reads as {row difference decision}, in the order read, and the run's
# results under the key results.
proc threshold::levels_run {name first levels order context} {
    variable columns
    variable level_rows
    dict with context {}
    set operations {idle idle {look 0}}
    foreach row $order {
        lappend operations [list look $row]
    }
    set signals [column::schedule $operations]
    set starts [dict get $signals starts]

    set presets {}
    foreach column $columns {
        foreach row [concat 0 $level_rows] level [concat $first [dict get $levels $column]] {
            foreach node [macro::cell_nodes $netlist $row] {
                lappend presets "v($column.$node)=[format %.4f $level]"
            }
        }
    }

    set measures {}
    set reads {}
    foreach operation $operations start $starts index [lsearch -all $operations *] {
        lassign $operation kind row
        if {$kind ne "look"} {
            continue
        }
        foreach column $columns {
            set q [expr {$column eq "xcol" ? "q" : "${column}_q"}]
            set key ${column}_$index
            lappend measures \
                "meas tran rbl_$key find v($column.rbl) when v(sen)=$half rise=1 td=${start}n" \
                "meas tran rbld_$key find v($column.rbld) when v(sen)=$half rise=1 td=${start}n" \
                "meas tran q_$key find v($q) at=[expr {$start + [column::edge strobe]}]n"
            foreach result [list rbl_$key rbld_$key q_$key] {
                lappend measures "echo RESULT $result \$&$result"
            }
        }
        lappend reads [list $index $row]
    }

    set body [column::pair_body $signals $code $half [lindex $starts 2] 1 $measures [list ".ic [join $presets]"]]
    set results [bench::simulate $name {benches/vdum_ladder.spice} $body]

    set outcome [dict create results $results]
    foreach column $columns {
        set list {}
        foreach read $reads {
            lassign $read index row
            set key ${column}_$index
            set difference [expr {[bench::get $results rbl_$key] - [bench::get $results rbld_$key]}]
            lappend list [list $row $difference [measure::decision [bench::get $results q_$key] $vdd]]
        }
        dict set outcome $column $list
    }
    return $outcome
}

# Adds a run's reads to reads, per column, as {level difference previous decision}. Row 0's
# read only sets the previous decision of the first level read.
proc threshold::record {reads outcome levels} {
    variable columns
    foreach column $columns {
        set previous none
        foreach read [dict get $outcome $column] {
            lassign $read row difference decision
            if {$row != 0} {
                set level [lindex [dict get $levels $column] [expr {$row - 1}]]
                dict lappend reads $column [list $level $difference $previous $decision]
            }
            set previous $decision
        }
    }
    return $reads
}

# Levels for the targets from a line through every read so far, so each fine run is placed
# with the reads of the runs before it as well as the map's.
proc threshold::fitted_levels {reads} {
    variable columns
    variable targets
    variable window
    set levels [dict create]
    foreach column $columns {
        set map [lmap read [dict get $reads $column] {lrange $read 0 1}]
        dict set levels $column [measure::levels_for $map $targets $window]
    }
    return $levels
}

# The map and three fine runs at the corner. context is a dict of vdd, half, code and
# netlist. Returns a dict of column and its decision band (measure::decision_band), and the
# map run's results under the key map.
proc threshold::measure {prefix context} {
    variable columns
    variable level_rows
    variable span
    set vdd [dict get $context vdd]

    # map: fifteen levels from 0.2 to 0.9 of VDD, read upwards
    set map_levels {}
    foreach row $level_rows {
        lappend map_levels [expr {$vdd * (0.2 + 0.05 * ($row - 1))}]
    }
    set levels [dict create]
    foreach column $columns {
        dict set levels $column $map_levels
    }
    set outcome [levels_run ${prefix}_map $vdd $levels $level_rows $context]
    set reads [record [dict create] $outcome $levels]
    set result [dict create map [dict get $outcome results]]

    # Upwards after a '1' in row 0, downwards after a '0', and then alternating between the
    # lowest and highest remaining targets after a '1'. Going up or down, each read mostly
    # follows a decision of its own side; alternating, it follows one of the other side. So
    # each previous decision meets both sides of the flip.
    set descending [lreverse $level_rows]
    set alternating {}
    set low 0
    set high [expr {[llength $level_rows] - 1}]
    while {$low <= $high} {
        lappend alternating [lindex $level_rows $low]
        if {$high != $low} {
            lappend alternating [lindex $level_rows $high]
        }
        incr low
        incr high -1
    }
    foreach {name first order} [list \
        up $vdd $level_rows \
        down 0.0 $descending \
        across $vdd $alternating] {
        set levels [fitted_levels $reads]
        set reads [record $reads [levels_run ${prefix}_$name $first $levels $order $context] $levels]
    }

    foreach column $columns {
        set band_reads [lmap read [dict get $reads $column] {lrange $read 1 3}]
        dict set result $column [measure::decision_band $band_reads $span]
    }
    return $result
}
