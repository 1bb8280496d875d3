# Macro testbench: the whole ascgaincellbuffer driven through its pins

namespace eval macro {
    variable rows 16
    variable bits 16
    # Q is strobed before the write phase of a read cycle, ns after the rising edge
    variable strobe 9.5
}

# Operations, one clock cycle each:
#   idle
#   read ROW
#   write ROW DATA        WE alone
#   write_re ROW DATA     RE and WE together, which is a write
# DATA is a 16-bit integer, bit i on D[i].
proc macro::inputs {operations} {
    variable bits
    set levels [dict create]
    foreach name {a0 a1 a2 a3 re we} {
        dict set levels $name {}
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set levels d$bit {}
    }
    set last_data 0
    foreach operation $operations {
        lassign $operation kind row data
        set re 0
        set we 0
        switch -- $kind {
            idle { set row 0 }
            read { set re 1 }
            write { set we 1 }
            write_re { set re 1; set we 1 }
            default { error "unknown macro operation '$operation'" }
        }
        if {$row < 0 || $row > 15} {
            error "row $row is outside 0 to 15"
        }
        if {$kind in {write write_re}} {
            set last_data $data
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            dict lappend levels a$bit [expr {($row >> $bit) & 1}]
        }
        dict lappend levels re $re
        dict lappend levels we $we
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict lappend levels d$bit [expr {($last_data >> $bit) & 1}]
        }
    }
    return $levels
}

# The expected Q of every read, as a list of {cycle bit expected}, from a model of
# the array that the writes fill in.
proc macro::expected_reads {operations} {
    variable bits
    set memory [dict create]
    set checks {}
    set cycle 0
    foreach operation $operations {
        lassign $operation kind row data
        switch -- $kind {
            write - write_re { dict set memory $row $data }
            read {
                if {[dict exists $memory $row]} {
                    set word [dict get $memory $row]
                    for {set bit 0} {$bit < $bits} {incr bit} {
                        lappend checks [list $cycle $bit [expr {($word >> $bit) & 1}]]
                    }
                }
            }
        }
        incr cycle
    }
    return $checks
}

proc macro::netlist {operations code} {
    variable rows
    variable bits
    set levels [inputs $operations]
    set cycles [llength $operations]
    set lines {}

    # Supplies ramp up together in 15 ns from an all-zero start, because the operating
    # point of the whole macro takes longer to find than many cycles of transient.
    # The idle cycles that follow settle every latch.
    lappend lines "vdd vdd 0 pwl(0 0 15n \{vdd\})" "vwh vwh 0 pwl(0 0 15n \{vwh\})" "vbench vbench 0 pwl(0 0 15n \{vdd\})"
    lappend lines [vdum_source $code]

    # clock, 50% duty, through a kit buffer
    set high {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [sequence::edge_time $cycle]
        lappend high [list $rise [expr {$rise + 10.0}]]
    }
    lappend lines [sequence::driven_input clk $high sg13g2_buf_4]

    # registered inputs
    foreach name [dict keys $levels] {
        lappend lines [sequence::driven_input $name [sequence::data_intervals [dict get $levels $name]]]
    }
    lappend lines [sequence::se_source se $cycles]

    # macro and its output loads
    set pins [list clk a0 a1 a2 a3 re we]
    for {set bit 0} {$bit < $bits} {incr bit} { lappend pins d$bit }
    lappend pins se vdum
    for {set bit 0} {$bit < $bits} {incr bit} { lappend pins q$bit }
    lappend pins vwh vdd 0
    lappend lines "xtop [join $pins] ascgaincellbuffer"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "xqload$bit q${bit}_out q$bit vbench 0 sg13g2_buf_1"
        lappend lines "xqwire$bit q$bit 0 cparasitic c=10f"
    }
    return [join $lines \n]
}

# VDUM source with the inner plate of the macro's decoupling MIM
proc macro::vdum_source {code} {
    set instance [lindex [bench::vdum_decap] 0]
    return [bench::vdum_source $code [list xtop.$instance.1]]
}

# meas lines of VDUM at the rising edge of read cycle CYCLE, about 1 ns before RWLD rises, and
# at its SEN, and of column 0's RBLD at SEN, named by the cycle
proc macro::reference_measures {cycle half} {
    set start [sequence::edge_time $cycle]
    set lines {}
    lappend lines "meas tran vdum_before$cycle find v(vdum) at=${start}n"
    lappend lines "meas tran vdum_se$cycle find v(vdum) when v(xtop.sen)=$half rise=1 td=${start}n"
    lappend lines "meas tran rbld_se$cycle find v(xtop.xcol0.rbld) when v(xtop.sen)=$half rise=1 td=${start}n"
    foreach name [list vdum_before$cycle vdum_se$cycle rbld_se$cycle] {
        lappend lines "echo RESULT $name \$&$name"
    }
    return $lines
}

# SE placement on the read of row read_row in cycle read_cycle, with VDUM's pre-runs when a
# trim code is given
proc macro::place_se {read_cycle read_row half {code {}}} {
    return [bench::place_se xtop.rwl$read_row se [sequence::edge_time $read_cycle] $half 0.3 $code]
}

# The macro runs with the column benches' loose tolerances (bench::fast_options) and a
# 0.3 ns largest step. With 1 ns steps they ended the control block's RC write window
# 1.2 ns early, and 0.3 ns keeps it within 0.25 ns of a run at reltol=1e-3 and chgtol=1e-16.
# Tighter settings did not serve: at ngspice's defaults the run at ss_cold stopped with
# "timestep too small" in an input buffer, and with abstol=1e-10 and vntol=1e-5 at a
# VDUM ladder tap during the power-up ramp.
proc macro::tran {stop} {
    return [bench::tran $stop 0.3 uic]
}

proc macro::options {} {
    return [bench::fast_options]
}

# meas lines that sample every Q at the strobe of each read cycle
proc macro::strobe_measures {checks} {
    variable strobe
    set lines {}
    foreach check $checks {
        lassign $check cycle bit
        set time [expr {[sequence::edge_time $cycle] + $strobe}]
        lappend lines "meas tran q${cycle}_$bit find v(q$bit) at=${time}n"
        lappend lines "echo RESULT q${cycle}_$bit \$&q${cycle}_$bit"
    }
    return [join $lines \n]
}

proc macro::save_lines {extra} {
    variable bits
    set nodes [list v(se) v(clk) v(xtop.sen) v(xtop.xcol0.rbld) {*}[bench::vdum_saves]]
    for {set bit 0} {$bit < $bits} {incr bit} { lappend nodes v(q$bit) v(xtop.rwl$bit) }
    return ".save [join [concat $nodes $extra]]"
}

# Storage node of a cell in row ROW of every column, and the MIM's inner plate node behind
# the kit's series resistor, as {sn plate} below the column instance. The schematic keeps
# the cell instances; the extracted column is flat (xc0.sn becomes xc0_sn) and its MIM
# devices are numbered by Magic, so the plate is found from the MIM on that storage node.
proc macro::cell_nodes {netlist row} {
    set inside 0
    foreach line [split $netlist \n] {
        set words [split [string trim $line]]
        if {[string match -nocase ".subckt column *" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match -nocase ".ends*" $line]} {
            break
        }
        set instance [string tolower [lindex $words 0]]
        if {$instance eq "xc$row" && [string tolower [lindex $words end]] eq "gc3t_cell"} {
            return [list xc$row.sn xc$row.xcs.1]
        }
        if {[string tolower [lindex $words 1]] eq "xc${row}_sn" && [string tolower [lindex $words 3]] eq "cap_cmim"} {
            return [list xc${row}_sn $instance.1]
        }
    }
    error "the column netlist has no cell of row $row"
}
