# Column testbench: one column with its row drivers, driven as the control block drives it

namespace eval column {
    variable rows 16
    # Phase edges after each cycle's start, ns, as the control block makes them (control_timing
    # over the five corners). The read select takes its latest corner (ss_cold) and the write
    # window its narrowest (fs_hot), so that every corner's column run reads and writes no more
    # easily than the macro does. The read select falls a fixed time after the SE pin, its
    # earliest over the corners (ff_hot), so the amplifier gets no more time than in the macro.
    # PRE returns at the early end of its range after WSEL (ff_hot), nearest the closing word line.
    variable control {
        rsel_rise 1.76  rsel_after_se 0.93  wsel_rise 11.8  wsel_width 3.45  pre_after_wsel 0.70
    }
    variable phase
    set phase [dict create \
        pre_fall 0.7 \
        rsel_rise [dict get $control rsel_rise] \
        rsel_after_se [dict get $control rsel_after_se] \
        wsel_rise [dict get $control wsel_rise] \
        se_fall 10.0 \
        strobe 9.5]
    dict set phase wsel_fall [expr {[dict get $control wsel_rise] + [dict get $control wsel_width]}]
    dict set phase pre_rise [expr {[dict get $phase wsel_fall] + [dict get $control pre_after_wsel]}]
    # first cycle start and period, ns
    variable start 20.0
    variable period 20.0
}

proc column::edge {name} {
    variable phase
    return [dict get $phase $name]
}

# Operations, each one cycle unless said otherwise:
#   idle
#   read ROW            read with writeback
#   look ROW            read without writeback
#   write {ROWS} BIT    write BIT into the listed rows with one word-line pulse
#   park BIT            set DL to BIT, no word line, so WBL takes BIT once WB is low
#   hold NS             an idle stretch of NS nanoseconds
# Returns a dict with the start time of every operation and the high intervals
# of every bench-driven signal.
proc column::schedule {operations} {
    variable rows
    variable start
    variable period
    set time $start
    set signals [dict create]
    foreach name {pre_low wb dl sen rseld} {
        dict set signals $name {}
    }
    for {set row 0} {$row < $rows} {incr row} {
        dict set signals rsel$row {}
        dict set signals wsel$row {}
    }
    set starts {}
    foreach operation $operations {
        lappend starts $time
        set kind [lindex $operation 0]
        set length $period
        switch -- $kind {
            idle {}
            read - look {
                set row [lindex $operation 1]
                dict lappend signals pre_low [list [expr {$time + [edge pre_fall]}] [expr {$time + [edge pre_rise]}]]
                set rsel [list [expr {$time + [edge rsel_rise]}] "SE$time+[edge rsel_after_se]"]
                dict lappend signals rsel$row $rsel
                dict lappend signals rseld $rsel
                dict lappend signals sen [list "SE$time" [expr {$time + [edge se_fall]}]]
                dict lappend signals wb [list $time [expr {$time + $period}]]
                if {$kind eq "read"} {
                    dict lappend signals wsel$row [list [expr {$time + [edge wsel_rise]}] [expr {$time + [edge wsel_fall]}]]
                }
            }
            write {
                lassign $operation - targets bit
                if {$bit} {
                    dict lappend signals dl [list [expr {$time - 3.0}] [expr {$time + $period - 3.0}]]
                }
                foreach row $targets {
                    dict lappend signals wsel$row [list [expr {$time + [edge wsel_rise]}] [expr {$time + [edge wsel_fall]}]]
                }
            }
            park {
                set bit [lindex $operation 1]
                if {$bit} {
                    dict lappend signals dl [list [expr {$time - 3.0}] [expr {$time + $period - 3.0}]]
                }
            }
            hold {
                set length [lindex $operation 1]
            }
            default {
                error "unknown column operation '$operation'"
            }
        }
        set time [expr {$time + $length}]
    }
    dict set signals end $time
    dict set signals starts $starts
    return $signals
}

# PWL text for a list of intervals. An edge written SE<t> is the sense edge of the cycle that
# starts at t, placed by the parameter se_offset, and SE<t>+<d> lies d ns after it.
proc column::pwl {intervals} {
    set points {0 0}
    foreach interval [lsort -real -index 2 [lmap interval $intervals {concat $interval [edge_key [lindex $interval 0]]}]] {
        lassign $interval rise fall
        lappend points {*}[edge_points $rise 0 "\{vdd\}"] {*}[edge_points $fall "\{vdd\}" 0]
    }
    return "pwl([join $points { }])"
}

# an edge's two PWL points, from level from to level to in 0.1 ns
proc column::edge_points {edge from to} {
    if {[regexp {^SE([0-9.]+)(?:\+([0-9.]+))?$} $edge -> cycle delay]} {
        if {$delay eq ""} {
            set delay 0
        }
        return [list "\{${cycle}n+se_offset*1n+${delay}n\}" $from "\{${cycle}n+se_offset*1n+[expr {$delay + 0.1}]n\}" $to]
    }
    return [list [format %.4fn $edge] $from [format %.4fn [expr {$edge + 0.1}]] $to]
}

# time of an edge for ordering, with SE taken 7 ns into its cycle
proc column::edge_key {edge} {
    if {[regexp {^SE([0-9.]+)} $edge -> cycle]} {
        return [expr {$cycle + 7.0}]
    }
    return $edge
}

# The bench netlist around one column, or two for the benches that hold or read
# both data values at once. Rows carry the wire and the gates of the columns
# not simulated, lumped as one load cell (m of 15 or 14) whose storage node is
# empty, so they draw no read current.
# Row selects come from PWL sources behind 2 kOhm, about a kit gate's output
# resistance, which saves 33 buffers in every run.
proc column::netlist {signals {columns {xcol}} {active all}} {
    variable rows
    set lines {}
    set others [expr {16 - [llength $columns]}]

    # Row wire of the columns not simulated, from the extracted column (2.6 fF of RWL, 2.0 fF
    # of WWL and 2.0 fF of RWLD a column), plus the 2 fF driver stub that the macro estimates.
    set rwl_wire [format %.1ff [expr {2.0 + 2.6 * $others}]]
    set wwl_wire [format %.1ff [expr {2.0 + 2.0 * $others}]]
    set rwld_wire [format %.1ff [expr {2.0 + 2.0 * $others}]]

    # Supplies ramp up in 15 ns from an all-zero start, as in the macro benches: with the
    # write devices off, a storage node has no DC path and the operating point fails at -40 C.
    set ramp "pwl(0 0 15n \{vdd\})"
    lappend lines "vdd vdd 0 $ramp" "vwh vwh 0 pwl(0 0 15n \{vwh\})" "vbench vbench 0 $ramp"

    # row drivers and row loads
    # Rows that a bench never selects are held low through 1 kOhm, about an idle
    # driver's pull-down, to save their drivers' devices.
    for {set row 0} {$row < $rows} {incr row} {
        if {$active ne "all" && $row ni $active} {
            lappend lines "rrwlidle${row} rwl$row 0 1k"
            lappend lines "rwwlidle${row} wwl$row 0 1k"
            lappend lines "xrwlwire${row} rwl$row 0 cparasitic c=$rwl_wire"
            lappend lines "xwwlwire${row} wwl$row 0 cparasitic c=$wwl_wire"
            continue
        }
        lappend lines "vrsel${row} rsel${row}_src 0 [pwl [dict get $signals rsel$row]]"
        lappend lines "rrsel${row} rsel${row}_src rsel$row 2k"
        lappend lines "xrwl${row} rsel$row rwl$row vdd 0 rwl_driver"
        lappend lines "vwsel${row} wsel${row}_src 0 [pwl [sequence::merge [dict get $signals wsel$row]]]"
        lappend lines "rwsel${row} wsel${row}_src wsel$row 2k"
        lappend lines "xwwl${row} wsel$row wwl$row vdd vwh 0 wwl_driver"
        lappend lines "xrwlwire${row} rwl$row 0 cparasitic c=$rwl_wire"
        lappend lines "xwwlwire${row} wwl$row 0 cparasitic c=$wwl_wire"
        lappend lines "xrowload${row} wwl$row 0 rwl$row 0 0 gc3t_cell m=$others"
    }
    lappend lines "vrseld rseld_src 0 [pwl [dict get $signals rseld]]"
    lappend lines "rrseld rseld_src rseld 2k"
    lappend lines "xrwld rseld rwld vdd 0 rwl_driver"
    lappend lines "xrwldwire rwld 0 cparasitic c=$rwld_wire"

    # Reference lines of the columns not simulated, lumped as one set of m = others: their
    # reference cells on RWLD and VDUM, and an RBLD with its predischarge, idle read devices,
    # amplifier input and wire, so the reference cells lift VDUM as the macro's do. Their RBL
    # stays predischarged. Wire from the extracted column: 21.8 fF of RBLD, 21.7 fF of RBL,
    # 1.2 fF of VDUM and 4.0 fF of SEN.
    lappend lines "xrefload rwld vdum rbld_load 0 gc3t_dummy m=$others"
    lappend lines "xrefidle 0 0 rbld_load 0 sg13_lv_nmos w=0.5u l=0.3u m=[expr {15 * $others}]"
    lappend lines "xrefpre pre rbl_load rbld_load 0 predischarge m=$others"
    lappend lines "xrefsense sen rbl_load rbld_load refsense_q vdd 0 gc_sense_amp m=$others"
    lappend lines "xrbldwire rbld_load 0 cparasitic c=[format %.1ff [expr {21.8 * $others}]]"
    lappend lines "xrblwire rbl_load 0 cparasitic c=[format %.1ff [expr {21.7 * $others}]]"
    lappend lines "xvdumwire vdum 0 cparasitic c=[format %.1ff [expr {1.2 * $others}]]"
    lappend lines "xsenwire sen 0 cparasitic c=[format %.1ff [expr {4.0 * $others}]]"

    # the macro's own VDUM decoupling
    lassign [bench::vdum_decap] instance parameters
    lappend lines "$instance vdum 0 cap_cmim $parameters"

    # column controls, buffered as in the control block
    lappend lines "vpre pre_n_src 0 [pwl [sequence::merge [dict get $signals pre_low]]]"
    lappend lines "xprebuf pre pre_n_src vbench 0 sg13g2_inv_4"
    lappend lines "vwb wb_src 0 [pwl [sequence::merge [dict get $signals wb]]]"
    lappend lines "xwbbuf wb wb_src vbench 0 sg13g2_buf_4"

    # SE pin through the control's sense gate and driver, gated by the read as RE gates it
    lappend lines "vse se_src 0 [pwl [dict get $signals sen]]"
    lappend lines "xsebuf se se_src vbench 0 sg13g2_buf_4"
    lappend lines "xsense_gate sense_gated se wb vdd 0 sg13g2_and2_1"
    lappend lines "xsense_drive sen sense_gated vdd 0 sg13g2_buf_4"
    lappend lines "vdl dl_src 0 [pwl [sequence::merge [dict get $signals dl]]]"
    lappend lines "xdlbuf dl dl_src vbench 0 sg13g2_buf_1"

    # columns, each Q loaded by an output buffer and its wire
    set rwl_ports {}
    set wwl_ports {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend rwl_ports rwl$row
        lappend wwl_ports wwl$row
    }
    foreach instance $columns {
        set q ${instance}_q
        if {$instance eq "xcol"} {
            set q q
        }
        lappend lines "$instance [join $rwl_ports] [join $wwl_ports] rwld pre sen wb [column::data_node $instance] $q vdum vdd 0 column"
        lappend lines "x${instance}_qload ${q}_out $q vbench 0 sg13g2_buf_1"
        lappend lines "x${instance}_qwire $q 0 cparasitic c=10f"
    }
    return [join $lines \n]
}

# A second column can take its own write data, named dl_INSTANCE.
proc column::data_node {instance} {
    if {$instance eq "xcol"} {
        return dl
    }
    return dl_$instance
}

# SE placement on the first read of row first_read_row, at the SE pin as in the macro, with
# VDUM's pre-runs when a trim code is given
proc column::place_se {first_read_start first_read_row half {code {}}} {
    return [bench::place_se rwl$first_read_row se $first_read_start $half 1 $code]
}

# VDUM source with the inner plate of the macro's decoupling MIM
proc column::vdum_source {code} {
    set instance [lindex [bench::vdum_decap] 0]
    return [bench::vdum_source $code [list $instance.1]]
}

# Deck body of the benches that read two columns at once: xcol takes DL and xcol2 its
# inverse, so every read gives one '1' and one '0'. SE is placed on the read of row 0
# that starts at first_read, where VDUM's distance from its settled level is measured too.
# Extra lines, such as initial conditions, go in after the netlist.
proc column::pair_body {signals code half first_read largest measures {extra {}}} {
    return [join [list \
        ".param se_offset=6" \
        [bench::fast_options] \
        [vdum_source $code] \
        [netlist $signals {xcol xcol2}] \
        "xdl2buf dl_xcol2 dl_src vbench 0 sg13g2_inv_1" \
        {*}$extra \
        ".save v(rwl0) v(se) v(sen) v(q) v(xcol2_q) v(xcol.rbl) v(xcol.rbld) v(xcol2.rbl) v(xcol2.rbld) [bench::vdum_saves]" \
        ".control" \
        [place_se $first_read 0 $half $code] \
        [bench::tran [dict get $signals end] $largest uic] \
        {*}$measures \
        {*}[bench::vdum_current_at first_read_tap $first_read] \
        "rusage time tranpoints traniter" \
        ".endc"] \n]
}
