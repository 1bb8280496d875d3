# Measurements of the benches: bit checks, margins, access, retention and trim

namespace eval measure {}

proc measure::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# A read is correct when Q sits within 10% of the expected rail at the strobe.
proc measure::read_correct {q expected vdd} {
    number $q "Q sample"
    number $vdd "supply"
    if {$vdd <= 0} {
        error "supply $vdd is not positive"
    }
    if {$expected ni {0 1}} {
        error "expected bit '$expected' is not 0 or 1"
    }
    if {$expected} {
        return [expr {$q >= 0.9 * $vdd}]
    }
    return [expr {$q <= 0.1 * $vdd}]
}

# samples: list of {q expected}
proc measure::count_correct {samples vdd} {
    if {[llength $samples] == 0} {
        error "no read samples"
    }
    set correct 0
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "read sample '$sample' is not {q expected}"
        }
        incr correct [read_correct {*}$sample $vdd]
    }
    return $correct
}

# Worst bit-line margins in volts, from lists of {rbl rbld} at SE. A '1' needs RBL above
# RBLD, a '0' needs it below.
proc measure::worst_one {ones} {
    if {[llength $ones] == 0} {
        error "no '1' reads"
    }
    set worst Inf
    foreach pair $ones {
        if {[llength $pair] != 2} {
            error "read '$pair' is not {rbl rbld}"
        }
        lassign $pair rbl rbld
        set worst [expr {min($worst, [number $rbl RBL] - [number $rbld RBLD])}]
    }
    return $worst
}

proc measure::worst_zero {zeros} {
    if {[llength $zeros] == 0} {
        error "no '0' reads"
    }
    set worst Inf
    foreach pair $zeros {
        if {[llength $pair] != 2} {
            error "read '$pair' is not {rbl rbld}"
        }
        lassign $pair rbl rbld
        set worst [expr {min($worst, [number $rbld RBLD] - [number $rbl RBL])}]
    }
    return $worst
}

proc measure::worst_margin {ones zeros} {
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "margin needs reads of both data values"
    }
    return [expr {min([worst_one $ones], [worst_zero $zeros])}]
}

# Access time in ns from RWL 50% to Q 50%. reads: list of {t_rwl t_q changed};
# only reads where Q changed count, and the slowest is returned.
proc measure::access {reads} {
    set worst ""
    foreach read $reads {
        if {[llength $read] != 3} {
            error "access sample '$read' is not {t_rwl t_q changed}"
        }
        lassign $read t_rwl t_q changed
        if {!$changed} {
            continue
        }
        set delay [expr {[number $t_q "Q time"] - [number $t_rwl "RWL time"]}]
        if {$delay <= 0} {
            error "Q moved before RWL: $delay ns"
        }
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
        }
    }
    if {$worst eq ""} {
        error "no read changed Q, so access was not measured"
    }
    return $worst
}

# Retention from a hold sweep. points: list of {hold_us all_correct} in any order.
# Returns {retention_us ended_without_failure}: the longest hold before the first
# failing one, 0 when the shortest hold already fails.
proc measure::retention {points} {
    if {[llength $points] == 0} {
        error "no retention points"
    }
    set last 0
    foreach point [lsort -real -index 0 $points] {
        if {[llength $point] != 2} {
            error "retention point '$point' is not {hold_us all_correct}"
        }
        lassign $point hold correct
        number $hold "hold time"
        if {$correct ni {0 1}} {
            error "retention point $hold us has verdict '$correct'"
        }
        if {!$correct} {
            return [list $last 0]
        }
        set last $hold
    }
    return [list $last 1]
}

# Hold points of a retention sweep in us: from first, each at most ratio times the one
# before, rounded down, until one lies past last.
proc measure::hold_points {first last ratio} {
    number $first "first hold"
    number $last "last hold"
    number $ratio "hold ratio"
    if {$first <= 0 || $last < $first || $ratio <= 1} {
        error "hold points need 0 < first <= last and a ratio above 1"
    }
    set points [list $first]
    set hold $first
    while {$hold <= $last} {
        set next [expr {int(floor($hold * $ratio))}]
        if {$next <= $hold} {
            error "hold points from $first us do not grow by a ratio of $ratio"
        }
        lappend points $next
        set hold $next
    }
    return $points
}

# Edges of a retention sweep. points: list of {hold_us all_correct} in any order.
# Returns {last_pass first_fail later_passes}: the last passing hold before the first
# failing one (0 when the first fails, the last hold when none fails), the first failing
# hold ("" when none fails), and how many holds pass after it.
proc measure::sweep_edges {points} {
    lassign [retention $points] last_pass
    set first_fail ""
    set later 0
    foreach point [lsort -real -index 0 $points] {
        lassign $point hold correct
        if {$first_fail eq "" && !$correct} {
            set first_fail $hold
        } elseif {$first_fail ne "" && $correct} {
            incr later
        }
    }
    return [list $last_pass $first_fail $later]
}

# Holds strictly between a passing and a failing one, step us apart from the passing one
proc measure::refine_points {last_pass first_fail step} {
    number $last_pass "last passing hold"
    number $first_fail "first failing hold"
    number $step "step"
    if {$step <= 0} {
        error "step $step is not positive"
    }
    if {$first_fail <= $last_pass} {
        error "first failing hold $first_fail us is not after the last passing $last_pass us"
    }
    set points {}
    for {set count 1} {$last_pass + $count * $step < $first_fail - 1e-9} {incr count} {
        lappend points [format %g [expr {$last_pass + $count * $step}]]
    }
    return $points
}

# Trim choice. margins: dict code -> {margin_zero margin_one} in volts, where margin_one
# is that of a '1' read after its hold. The chosen code maximises the worse of the '0'
# margin and the '1' margin less reserve (volts); a tie goes to the lower code. Returns
# the code and that worse margin.
proc measure::trim_choice {margins {reserve 0.0}} {
    number $reserve "'1' reserve"
    if {$reserve < 0} {
        error "the '1' reserve $reserve is negative"
    }
    if {[dict size $margins] == 0} {
        error "no trim codes were simulated"
    }
    set best ""
    set best_margin -Inf
    foreach code [dict keys $margins] {
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "trim code '$code' is not one of 0 to 7"
        }
    }
    foreach code [lsort -integer [dict keys $margins]] {
        set pair [dict get $margins $code]
        if {[llength $pair] != 2} {
            error "trim code $code has margins '$pair'"
        }
        lassign $pair zero one
        set worse [expr {min([number $zero "'0' margin"], [number $one "'1' margin"] - $reserve)}]
        if {$worse > $best_margin} {
            set best $code
            set best_margin $worse
        }
    }
    return [list $best $best_margin]
}

# A storage node holds a freshly written level when a '1' sits at least at
# VDD - 0.15 V and a '0' at most at 0.1 V.
proc measure::level_fresh {level expected vdd} {
    number $level "storage level"
    number $vdd "supply"
    if {$expected ni {0 1}} {
        error "expected bit '$expected' is not 0 or 1"
    }
    if {$expected} {
        return [expr {$level >= $vdd - 0.15}]
    }
    return [expr {$level <= 0.1}]
}

# The lowest '1' and the highest '0' among storage levels, from a list of {level expected}
proc measure::level_extremes {levels} {
    set lowest_one Inf
    set highest_zero -Inf
    foreach sample $levels {
        if {[llength $sample] != 2} {
            error "storage sample '$sample' is not {level expected}"
        }
        lassign $sample level expected
        number $level "storage level"
        switch -- $expected {
            1 { set lowest_one [expr {min($lowest_one, $level)}] }
            0 { set highest_zero [expr {max($highest_zero, $level)}] }
            default { error "expected bit '$expected' is not 0 or 1" }
        }
    }
    if {$lowest_one == Inf || $highest_zero == -Inf} {
        error "storage levels need both data values"
    }
    return [list $lowest_one $highest_zero]
}

# VDUM's distance from its settled level, in volts and signed: the tap current flowing into
# VDUM still charges it, so VDUM lies below its settled level by that current times the tap's
# source resistance.
proc measure::settle_distance {current resistance} {
    number $current "tap current"
    number $resistance "tap source resistance"
    if {$resistance <= 0} {
        error "tap source resistance $resistance is not positive"
    }
    return [expr {-$current * $resistance}]
}

# The largest rise of VDUM from before a read to its SE, from a list of {before at_se}
proc measure::largest_kick {reads} {
    if {[llength $reads] == 0} {
        error "no VDUM samples"
    }
    set largest -Inf
    foreach read $reads {
        if {[llength $read] != 2} {
            error "VDUM sample '$read' is not {before at_se}"
        }
        lassign $read before at_se
        number $before "VDUM before the read"
        number $at_se "VDUM at SE"
        set largest [expr {max($largest, $at_se - $before)}]
    }
    return $largest
}

# lowest, mean and highest of a list of levels
proc measure::spread {levels} {
    if {[llength $levels] == 0} {
        error "no levels"
    }
    set sum 0.0
    foreach level $levels {
        number $level "level"
        set sum [expr {$sum + $level}]
    }
    set sorted [lsort -real $levels]
    return [list [lindex $sorted 0] [expr {$sum / [llength $levels]}] [lindex $sorted end]]
}

# Decision of a read from Q at the strobe: 1 or 0 within 10% of a rail, otherwise none
proc measure::decision {q vdd} {
    if {[read_correct $q 1 $vdd]} {
        return 1
    }
    if {[read_correct $q 0 $vdd]} {
        return 0
    }
    return none
}

# Decision band of a sense amplifier in its column, from reads {difference previous decision}
# with the difference RBL - RBLD at SE in volts and previous and decision each 1, 0 or none.
# The band is the smallest width w such that every read above +w read '1' and every read
# below -w read '0': the largest difference that failed to read '1' and the largest negative
# difference that failed to read '0'. A read with no decision fails both ways. Reads are
# grouped by the previous decision, and each group must hold a read at or beyond
# -span and one at or beyond +span, or the ladder says nothing about the band there.
# Returns a dict of band (volts, at least 0), and per group g (0 and 1) below_g, the largest
# difference that did not read '1', and above_g, the smallest difference that did not read '0'.
proc measure::decision_band {reads span} {
    number $span "span"
    if {[llength $reads] == 0} {
        error "no threshold reads"
    }
    set result [dict create band 0.0]
    foreach group {0 1} {
        set lowest($group) Inf
        set highest($group) -Inf
        dict set result below_$group -Inf
        dict set result above_$group Inf
    }
    foreach read $reads {
        if {[llength $read] != 3} {
            error "threshold read '$read' is not {difference previous decision}"
        }
        lassign $read difference previous decision
        number $difference "bit-line difference"
        if {$previous ni {0 1 none} || $decision ni {0 1 none}} {
            error "threshold read '$read' has a decision other than 0, 1 or none"
        }
        if {$previous eq "none"} {
            set groups {0 1}
        } else {
            set groups [list $previous]
        }
        foreach group $groups {
            set lowest($group) [expr {min($lowest($group), $difference)}]
            set highest($group) [expr {max($highest($group), $difference)}]
            if {$decision ne "1"} {
                dict set result below_$group [expr {max([dict get $result below_$group], $difference)}]
            }
            if {$decision ne "0"} {
                dict set result above_$group [expr {min([dict get $result above_$group], $difference)}]
            }
        }
        set band [dict get $result band]
        if {$decision ne "1"} {
            set band [expr {max($band, $difference)}]
        }
        if {$decision ne "0"} {
            set band [expr {max($band, -$difference)}]
        }
        dict set result band $band
    }
    foreach group {0 1} {
        if {$lowest($group) > -$span || $highest($group) < $span} {
            error "the reads after a '$group' span [format %.1f [expr {1000 * $lowest($group)}]] to [format %.1f [expr {1000 * $highest($group)}]] mV, not -[expr {1000 * $span}] to +[expr {1000 * $span}] mV"
        }
    }
    return $result
}

# Storage levels that should give the target differences, from a map of {level difference}
# points read on different rows. Each row's cell has its own mismatch, which scatters the
# points by a few tens of mV, so a straight line is fitted by least squares to the points
# within window of zero difference, and each target's level is read off that line. Fewer
# than three such points, or a line that does not rise, is an error.
proc measure::levels_for {map targets window} {
    number $window "window"
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach point $map {
        if {[llength $point] != 2} {
            error "map point '$point' is not {level difference}"
        }
        lassign $point level difference
        number $level "storage level"
        number $difference "bit-line difference"
        if {abs($difference) > $window} {
            continue
        }
        incr count
        set sum_x [expr {$sum_x + $level}]
        set sum_y [expr {$sum_y + $difference}]
        set sum_xx [expr {$sum_xx + $level * $level}]
        set sum_xy [expr {$sum_xy + $level * $difference}]
    }
    if {$count < 3} {
        error "$count map points lie within [expr {1000 * $window}] mV of zero, not three"
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread <= 0} {
        error "the map points within the window share one level"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    if {$slope <= 0} {
        error "the map does not rise with the storage level"
    }
    set offset [expr {($sum_y - $slope * $sum_x) / $count}]
    set levels {}
    foreach target $targets {
        number $target "target difference"
        lappend levels [expr {($target - $offset) / $slope}]
    }
    return $levels
}

# Placement of input edges around the rising clock edge, at the pins. Each edge is
# {side clock input}: side is setup for an input that arrives before the edge and hold for one
# that leaves after it, clock and input are the 50% times of CLK and of the input, ns. The
# placement is clock - input for a setup edge and input - clock for a hold edge. The result is
# {setup largest hold largest misplaced count}: the largest placement of each side, which is
# the loosest the case gave, and the edges placed beyond their limit or more than slack inside it.
# Both sides must have edges.
proc measure::window_placement {edges setup hold slack} {
    number $setup "setup limit"
    number $hold "hold limit"
    number $slack "slack"
    set largest [dict create setup -Inf hold -Inf]
    set limits [dict create setup $setup hold $hold]
    set misplaced 0
    foreach edge $edges {
        if {[llength $edge] != 3} {
            error "edge '$edge' is not {side clock input}"
        }
        lassign $edge side clock input
        if {$side ni {setup hold}} {
            error "edge side '$side' is not setup or hold"
        }
        number $clock "clock time"
        number $input "input time"
        set placed [expr {$side eq "setup" ? $clock - $input : $input - $clock}]
        set limit [dict get $limits $side]
        if {$placed > $limit || $placed < $limit - $slack} {
            incr misplaced
        }
        dict set largest $side [expr {max([dict get $largest $side], $placed)}]
    }
    foreach side {setup hold} {
        if {[dict get $largest $side] == -Inf} {
            error "no $side edge"
        }
    }
    return [list setup [dict get $largest setup] hold [dict get $largest hold] misplaced $misplaced]
}
