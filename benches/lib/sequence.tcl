# Cycle sequences and the bench sources that play them

namespace eval sequence {
    # clock period and the first rising edge, ns
    variable period 20.0
    variable first_edge 20.0
    # input set-up before each rising edge, and the edge time of every bench source, ns
    # The inputs change 1 ns after the previous rising edge, as they would from upstream
    # registers, which also puts their edges among the clock edge's own.
    variable setup 19.0
    variable edge 0.1
}

proc sequence::edge_time {cycle} {
    variable period
    variable first_edge
    return [expr {$first_edge + $cycle * $period}]
}

# A PWL source text from a list of {start stop} intervals in ns during which
# the signal is high. Intervals must be sorted and apart by more than one edge.
proc sequence::pwl {intervals {high "\{vdd\}"}} {
    variable edge
    set points [list 0 0]
    set last -1.0
    foreach interval $intervals {
        lassign $interval start stop
        if {$start <= $last + $edge || $stop <= $start + $edge} {
            error "interval $interval overlaps or is too short"
        }
        lappend points [format %.4fn $start] 0 [format %.4fn [expr {$start + $edge}]] $high
        lappend points [format %.4fn $stop] $high [format %.4fn [expr {$stop + $edge}]] 0
        set last [expr {$stop + $edge}]
    }
    return "pwl([join $points { }])"
}

# Merge touching intervals, so a level that stays high across cycles has no dip.
proc sequence::merge {intervals} {
    variable edge
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        if {[llength $merged] == 0} {
            lappend merged $interval
            continue
        }
        lassign [lindex $merged end] start stop
        lassign $interval next_start next_stop
        if {$next_start <= $stop + 2 * $edge} {
            lset merged end [list $start [expr {max($stop, $next_stop)}]]
        } else {
            lappend merged $interval
        }
    }
    return $merged
}

# A level input from a list of segments {bit change}: the input holds each segment's bit from
# the previous segment's change (the first from start) to its own change, ns, and is low after
# the last. Changes must be in order and apart by more than two edges.
proc sequence::held_levels {start segments} {
    variable edge
    set intervals {}
    set from $start
    foreach segment $segments {
        if {[llength $segment] != 2} {
            error "segment '$segment' is not {bit change}"
        }
        lassign $segment bit change
        if {$bit ni {0 1}} {
            error "level '$bit' is not 0 or 1"
        }
        if {![string is double -strict $change]} {
            error "change time '$change' is not a number"
        }
        if {$change <= $from + 2 * $edge} {
            error "change at $change ns does not follow the one at $from ns"
        }
        if {$bit} {
            lappend intervals [list $from $change]
        }
        set from $change
    }
    return [merge $intervals]
}

# A data input that holds each cycle's bit from its set-up time to the next
# cycle's set-up time.
proc sequence::data_intervals {bits} {
    variable setup
    variable period
    set intervals {}
    set cycle 0
    foreach bit $bits {
        if {$bit} {
            set start [expr {[edge_time $cycle] - $setup}]
            lappend intervals [list $start [expr {$start + $period}]]
        }
        incr cycle
    }
    return [merge $intervals]
}

# A bench input: PWL source into a kit buffer powered from the bench supply,
# so the input has a real edge and a real source impedance.
proc sequence::driven_input {node intervals {buffer sg13g2_buf_1}} {
    return [join [list \
        "v${node}_src ${node}_src 0 [pwl $intervals]" \
        "x${node}_buf $node ${node}_src vbench 0 $buffer"] \n]
}

# The bench's sense-enable edge, once a cycle, placed by the parameter se_offset
# (ns after the rising clock edge). It falls with the clock, once Q is held by the
# sense amplifier's latch.
proc sequence::se_source {node cycles} {
    variable period
    set start [expr {[edge_time 0]}]
    return [join [list \
        "v${node}_src ${node}_src 0 pulse(0 \{vdd\} \{${start}n+se_offset*1n\} 0.1n 0.1n \{10n-se_offset*1n\} ${period}n $cycles)" \
        "x${node}_buf $node ${node}_src vbench 0 sg13g2_buf_4"] \n]
}
