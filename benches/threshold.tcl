# Decision threshold of the sense amplifier in its column: reads of preset storage levels
# around the reference, two columns, after either previous decision
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column macro} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code
set netlist [bench::read_file [bench::setting NETLIST]]
set columns {xcol xcol2}
set level_rows {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# Targets of the fine runs, RBL - RBLD at SE in volts, the span that each previous decision
# must cover on both sides, and the window around zero of the map's line. Each row's cell has
# its own mismatch, which scatters the reads around their targets by a few tens of mV, so the
# targets reach 42 mV either side of zero.
set targets {}
for {set step -7} {$step <= 7} {incr step} {
    lappend targets [expr {0.006 * $step}]
}
set span 0.020
set window 0.200

# One run: row 0 holds the level first (a full '1' or '0'), is read first and places SE;
# rows 1 to 15 are then read without writeback in the order of order, each from its preset
# level. levels is a dict of column and its fifteen levels in volts. Returns a dict of
# column and its reads as {row difference decision}, in the order read.
proc levels_run {name first levels order} {
    global vdd half code netlist columns
    set operations {idle idle {look 0}}
    foreach row $order {
        lappend operations [list look $row]
    }
    set signals [column::schedule $operations]
    set starts [dict get $signals starts]

    set presets {}
    foreach column $columns {
        foreach row [concat 0 $::level_rows] level [concat $first [dict get $levels $column]] {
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
    if {$name eq "threshold_map"} {
        bench::settle_figure $results
    }

    set outcome [dict create]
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

# Every read of every run, per column, as {level difference previous decision}. Row 0's read
# only sets the previous decision of the first level read.
set reads [dict create]
proc record {outcome levels} {
    global reads columns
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
}

# Levels for the targets from a line through every read so far, so each fine run is placed
# with the reads of the runs before it as well as the map's.
proc fitted_levels {} {
    global reads columns targets window
    set levels [dict create]
    foreach column $columns {
        set map [lmap read [dict get $reads $column] {lrange $read 0 1}]
        dict set levels $column [measure::levels_for $map $targets $window]
    }
    return $levels
}

proc band_reads {column} {
    global reads
    return [lmap read [dict get $reads $column] {lrange $read 1 3}]
}

# map: fifteen levels from 0.2 to 0.9 of VDD, read upwards
set map_levels {}
foreach row $level_rows {
    lappend map_levels [expr {$vdd * (0.2 + 0.05 * ($row - 1))}]
}
set levels [dict create]
foreach column $columns {
    dict set levels $column $map_levels
}
record [levels_run threshold_map $vdd $levels $level_rows] $levels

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
    threshold_up $vdd $level_rows \
    threshold_down 0.0 $descending \
    threshold_across $vdd $alternating] {
    set levels [fitted_levels]
    record [levels_run $name $first $levels $order] $levels
}

proc millivolts {volts} {
    return [format %.1f [expr {1000.0 * $volts}]]
}

set band 0.0
foreach column $columns {
    set result [measure::decision_band [band_reads $column] $span]
    set band [expr {max($band, [dict get $result band])}]
    foreach group {0 1} {
        bench::figure ${column}_after_${group}_below_mv [millivolts [dict get $result below_$group]]
        bench::figure ${column}_after_${group}_above_mv [millivolts [dict get $result above_$group]]
    }
}
bench::figure threshold_mv [millivolts $band]
bench::figure vdum_code $code
