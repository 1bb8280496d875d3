# Control block timing with its row drivers, at three duty cycles and after a clock stop, and its
# commands with A, RE, WE and D changing at the setup and hold limits of the input window
set here [file dirname [file normalize [info script]]]
foreach library {bench sequence macro measure} {
    source [file join $here lib $library.tcl]
}

set vdd [bench::setting VDD]
set vwh [bench::setting VWH]
set half [format %.4f [expr {0.5 * $vdd}]]
set low [format %.4f [expr {0.1 * $vdd}]]
set high_level [format %.4f [expr {0.9 * $vdd}]]
set wwl_low [format %.4f [expr {0.1 * $vwh}]]

# Input window of the datasheet's Ports section: setup and hold of each input group at the pins,
# ns from CLK 50% to the input's 50%
set input_window {
    a {setup 0.2 hold 0.2}
    re {setup 0.4 hold 0.2}
    we {setup 0.4 hold 0.2}
    d {setup 0.2 hold 0.4}
}
# The inputs' buf_1 reach 50% at their pins up to 0.04 ns sooner after their sources change than
# CLK's buf_4 does, so each change of the window case comes that much and a little more inside
# its limit. An edge placed at the pin beyond its limit, or more than window_slack inside it, is
# an error.
set pin_allowance {setup 0.05 hold 0.01}
set window_slack 0.1

# cycles: case, CLK high time and period in ns, operation
# The stop holds CLK high for 100 ns, and its low phase is the shortest of the duty range.
# In the window case every input leaves its level for the opposite one at its hold limit after
# the edge and comes back halfway to the next edge, and every input that the next command changes
# takes its new level at its setup limit, so every cycle has each input's hold edge, and the setup
# edges are the command changes alone. The command pairs give RE rising and falling alone, WE rising and falling alone
# with RE low and with RE high, RE and WE rising and falling together, RE and WE moving in
# opposite directions, D in a write after a write, and every address bit in both directions. Each
# write stores the complement of the last written word, so a write of the old DL is seen in every
# bit. The case ends with a read of row 14, so the four reads of the current figure follow the
# same read as they do without it.
set cycles {
    {duty50 10 20 idle}
    {duty50 10 20 idle}
    {duty50 10 20 {read 5}}
    {duty50 10 20 {write 10 0xA5C3}}
    {duty50 10 20 {read 10}}
    {duty50 10 20 {write_re 5 0x3C5A}}
    {duty50 10 20 {read 5}}
    {duty50 10 20 idle}
    {duty45 9 20 {read 3}}
    {duty45 9 20 {write 12 0x1234}}
    {duty45 9 20 {read 12}}
    {duty55 11 20 {read 3}}
    {duty55 11 20 {write 6 0x5A5A}}
    {duty55 11 20 {read 6}}
    {duty55 11 20 {write_re 9 0x0F0F}}
    {restart 100 109 {read 9}}
    {duty55 11 20 {read 14}}
    {window 10 20 idle}
    {window 10 20 {write 12 0xF0F0}}
    {window 10 20 {write 3 0x0F0F}}
    {window 10 20 idle}
    {window 10 20 {write_re 10 0xF0F0}}
    {window 10 20 idle}
    {window 10 20 {read 5}}
    {window 10 20 {write_re 6 0x0F0F}}
    {window 10 20 {read 9}}
    {window 10 20 {write 6 0xF0F0}}
    {window 10 20 {read 14}}
    {duty50 10 20 {read 0}}
    {duty50 10 20 {read 1}}
    {duty50 10 20 {read 2}}
    {duty50 10 20 {read 3}}
    {duty50 10 20 idle}
}
# The supply current is taken over the four reads in a row at the end.
set current_cycles 4
set first_edge 20.0
set read_strobe 5.0
set sense_strobe 8.0
set write_strobe 3.5

set operations {}
set rises {}
set time $first_edge
foreach cycle $cycles {
    lassign $cycle case high period operation
    lappend operations $operation
    lappend rises $time
    set time [expr {$time + $period}]
}
lappend rises $time
if {[lindex $cycles end 3] ne "idle"} {
    error "the last cycle must be idle, so every window has a next rising edge"
}
set stop [expr {$time + 1.0}]
set count [llength $cycles]
set current_from [lindex $rises [expr {$count - 1 - $current_cycles}]]
set current_to [lindex $rises [expr {$count - 1}]]

proc rise {k} { lindex $::rises $k }
proc fall {k} { expr {[lindex $::rises $k] + [lindex $::cycles $k 1]} }
proc kind {k} { lindex $::operations $k 0 }
proc row {k} {
    set operation [lindex $::operations $k]
    expr {[llength $operation] > 1 ? [lindex $operation 1] : 0}
}
proc reading {k} { expr {[kind $k] eq "read"} }
proc active {k} { expr {[kind $k] ne "idle"} }
proc windowed {k} { expr {$k < $::count && [lindex $::cycles $k 0] eq "window"} }

# the window cycles, from the first one's rising edge to the rising edge after the last
set block_start Inf
set block_end -Inf
for {set k 0} {$k < $count} {incr k} {
    if {[windowed $k]} {
        set block_start [expr {min($block_start, [rise $k])}]
        set block_end [expr {max($block_end, [rise [expr {$k + 1}]])}]
    }
}

# An input's level from cycle k to cycle k + 1, as the {bit until} segments of
# sequence::held_levels, and its edges at the window limits, as {from side edge}: from is the time
# after which the edge is the input's first crossing, side is setup or hold, and edge the cycle
# whose limit it is. Between two window cycles the input leaves cycle k's level at its hold limit,
# comes back halfway and takes cycle k + 1's level at its setup limit. Into a window cycle it
# changes at the setup limit, out of one at the hold limit, and elsewhere 1 ns after cycle k's
# rising edge.
proc group {name} { regsub {[0-9]+$} $name {} }
proc boundary {k name bits} {
    set next [expr {$k + 1}]
    set limits [dict get $::input_window [group $name]]
    set bit [lindex $bits $k]
    set changes [expr {$next < $::count && $bit != [lindex $bits $next]}]
    set setup [expr {[dict get $limits setup] - [dict get $::pin_allowance setup]}]
    set hold [expr {[dict get $limits hold] - [dict get $::pin_allowance hold]}]
    set leave [expr {[rise $k] + $hold}]
    # A hold edge is searched from halfway between its cycle's setup and hold changes, a setup
    # edge from 0.5 ns before its change.
    set hold_edge [list [expr {[rise $k] + 0.5 * ($hold - $setup)}] hold $k]
    if {$next < $::count} {
        set arrive [expr {[rise $next] - $setup}]
        set setup_edge [list [expr {$arrive - 0.5}] setup $next]
    }
    if {[windowed $k] && [windowed $next]} {
        set back [expr {0.5 * ($leave + $arrive)}]
        set segments [list [list $bit $leave] [list [expr {1 - $bit}] $back] [list $bit $arrive]]
        set edges [list $hold_edge]
        if {$changes} {
            lappend edges $setup_edge
        }
        return [list $segments $edges]
    }
    if {[windowed $k]} {
        set edges {}
        if {$changes} {
            set edges [list $hold_edge]
        }
        return [list [list [list $bit $leave]] $edges]
    }
    if {[windowed $next]} {
        set edges {}
        if {$changes} {
            set edges [list $setup_edge]
        }
        return [list [list [list $bit $arrive]] $edges]
    }
    return [list [list [list $bit [expr {[rise $k] + 1.0}]]] {}]
}

# sources
set lines {}
# The control and the read word-line drivers have supplies of their own, so their currents can be read.
foreach supply {vdd vbench vdd_control vdd_rwl vdd_rwld} {
    lappend lines "$supply $supply 0 pwl(0 0 5n \{vdd\})"
}
lappend lines "vwh vwh 0 pwl(0 0 5n \{vwh\})"
set clock_high {}
set sense_high {}
for {set k 0} {$k < $count} {incr k} {
    lappend clock_high [list [rise $k] [fall $k]]
    lappend sense_high [list [expr {[rise $k] + 6.0}] [fall $k]]
}
lappend lines [sequence::driven_input clk $clock_high sg13g2_buf_4]
set levels [macro::inputs $operations]
# In the window case D carries the complement of the last written word outside writes, so a data
# register clocked in a cycle that is not a write changes DL.
for {set k 0} {$k < $count} {incr k} {
    if {[windowed $k] && [kind $k] ni {write write_re}} {
        for {set bit 0} {$bit < 16} {incr bit} {
            dict set levels d$bit [lreplace [dict get $levels d$bit] $k $k [expr {1 - [lindex [dict get $levels d$bit] $k]}]]
        }
    }
}
set window_edges {}
foreach name [dict keys $levels] {
    set bits [dict get $levels $name]
    set held {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [boundary $k $name $bits] segments edges
        lappend held {*}$segments
        foreach edge $edges {
            lappend window_edges [list $name {*}$edge]
        }
    }
    lappend lines [sequence::driven_input $name [sequence::held_levels 1.0 $held]]
}
lappend lines [sequence::driven_input se $sense_high sg13g2_buf_4]

# control block
set rows {}
for {set row 0} {$row < 16} {incr row} { lappend rows $row }
set pins [list clk a0 a1 a2 a3 re we {*}[lmap bit $rows {set bit d$bit}] se]
lappend pins {*}[lmap row $rows {set row rsel$row}] rseld {*}[lmap row $rows {set row wsel$row}]
lappend pins pre wb sen {*}[lmap bit $rows {set bit dl$bit}] vdd_control 0
lappend lines "xctl [join $pins] control"

# row drivers and row loads
# Each row carries the wire of sixteen extracted columns and the 2 fF driver stub (43 fF of
# RWL, 34 fF of WWL, 33 fF of RWLD) and the gates of its cells: sixteen MR on RWL, sixteen MW
# on WWL, and on RWLD the MR of each of the sixteen reference cells.
foreach row [concat $rows d] {
    set wire [expr {$row eq "d" ? "33f" : "43f"}]
    set gates 16
    set supply [expr {$row eq "d" ? "vdd_rwld" : "vdd_rwl"}]
    lappend lines "xrwl_driver$row rsel$row rwl$row $supply 0 rwl_driver"
    lappend lines "xrwl_wire$row rwl$row 0 cparasitic c=$wire"
    lappend lines "xrwl_cells$row 0 rwl$row 0 0 sg13_lv_nmos w=0.5u l=0.3u m=$gates"
}
foreach row $rows {
    lappend lines "xwwl_driver$row wsel$row wwl$row vdd vwh 0 wwl_driver"
    lappend lines "xwwl_wire$row wwl$row 0 cparasitic c=34f"
    lappend lines "xwwl_cells$row 0 wwl$row 0 0 sg13_hv_nmos w=0.3u l=0.6u m=16"
}

# column control loads
# Wire and gate capacitance of sixteen extracted columns. A column puts 2.9 fF of wire and two
# predischarge NMOS on PRE, 4.1 fF and three write-driver gates on WB, and 4.8 fF and the sense
# amplifier's enable inverter on SEN. That inverter takes 3.8 fC for a full swing at tt, 3.1 fF.
foreach {net load} {pre 80f wb 100f sen 125f} {
    lappend lines "xload_$net $net 0 cparasitic c=$load"
}
foreach bit $rows {
    lappend lines "xload_dl$bit dl$bit 0 cparasitic c=5f"
}

# measures
# Every crossing is an absolute time, and the differences are taken below.
set measures {}
proc measure {name text} {
    lappend ::measures "meas tran $name $text" "echo RESULT $name \$&$name"
}
for {set k 0} {$k < $count} {incr k} {
    measure clock_rise$k "when v(clk)=$half rise=1 td=[expr {[rise $k] - 1.0}]n"
}
# input edges at the window limits
set index 0
foreach edge $window_edges {
    lassign $edge name from
    measure input_edge$index "when v($name)=$half cross=1 td=${from}n"
    incr index
}
# The window cycles are judged by their strobes alone, so a command that goes wrong there fails
# its own row and leaves the timing figures to the other cases.
for {set k 0} {$k < $count} {incr k} {
    if {![active $k] || [windowed $k]} continue
    set row [row $k]
    set td [fall $k]n
    measure wsel_rise$k "when v(wsel$row)=$half rise=1 td=$td"
    measure wsel_fall$k "when v(wsel$row)=$half fall=1 td=$td"
    measure wwl_rise$k "when v(wwl$row)=$wwl_low rise=1 td=$td"
    measure wwl_fall$k "when v(wwl$row)=$wwl_low fall=1 td=$td"
    if {[reading $k]} {
        set td [expr {[rise $k] - 0.5}]n
        measure rsel_rise$k "when v(rsel$row)=$half rise=1 td=$td"
        measure rwl_rise$k "when v(rwl$row)=$half rise=1 td=$td"
        measure se_rise$k "when v(se)=$half rise=1 td=$td"
        measure pre_fall$k "when v(pre)=$low fall=1 td=$td"
        measure sen_rise$k "when v(sen)=$half rise=1 td=$td"
        measure rwl_leave$k "when v(rwl$row)=$high_level fall=1 td=[expr {[rise $k] + 1.0}]n"
        measure rwl_fall$k "when v(rwl$row)=$low fall=1 td=[expr {[rise $k] + 1.0}]n"
        measure rwld_fall$k "when v(rwld)=$low fall=1 td=[expr {[rise $k] + 1.0}]n"
        measure pre_rise$k "when v(pre)=$low rise=1 td=[fall $k]n"
        measure pre_high$k "when v(pre)=$high_level rise=1 td=[fall $k]n"
        measure pre_release$k "when v(pre)=$high_level fall=1 td=$td"
    }
}

# row selects outside their phase, from the first edge on
proc allowed {node} {
    set windows {}
    for {set k 0} {$k < $::count} {incr k} {
        if {[reading $k] && $node in [list rseld rsel[row $k]]} {
            lappend windows [list [expr {[rise $k] - 0.2}] [expr {[fall $k] + 3.0}]]
        } elseif {$node eq "wsel[row $k]" && [active $k]} {
            lappend windows [list [expr {[fall $k] - 0.2}] [expr {[rise [expr {$k + 1}]] + 0.5}]]
        }
    }
    return $windows
}
set glitch_windows {}
foreach node [concat [lmap row $rows {set row rsel$row}] rseld [lmap row $rows {set row wsel$row}]] {
    set start [expr {$first_edge + 1.0}]
    foreach window [allowed $node] {
        lassign $window on off
        if {$on > $start} {
            lappend glitch_windows [list $node $start $on]
        }
        set start $off
    }
    if {$start < $stop} {
        lappend glitch_windows [list $node $start $stop]
    }
}
# Windows are cut where the window cycles begin and end, so each piece counts for its own row.
set pieces {}
foreach window $glitch_windows {
    lassign $window node from to
    foreach cut [list $block_start $block_end] {
        if {$from < $cut && $cut < $to} {
            lappend pieces [list $node $from $cut]
            set from $cut
        }
    }
    lappend pieces [list $node $from $to]
}
set glitch_windows $pieces
set index 0
foreach window $glitch_windows {
    lassign $window node from to
    measure glitch$index "max v($node) from=${from}n to=${to}n"
    incr index
}

# strobes: node, time, expected level, cycle
# The window cycles also strobe every RWL and WWL, so a read must raise its RWL and write back,
# an idle cycle must do neither, and a write must raise its WWL with its own D on DL.
# strobe takes the cycle from the loop's k.
set strobes {}
proc strobe {node time expected} { lappend ::strobes [list $node $time $expected $::k] }
set written {}
for {set k 0} {$k < $count} {incr k} {
    set start [rise $k]
    set read [reading $k]
    set window [expr {[fall $k] + $write_strobe}]
    foreach row $rows {
        strobe rsel$row [expr {$start + $read_strobe}] [expr {$read && $row == [row $k]}]
        strobe wsel$row $window [expr {[active $k] && $row == [row $k]}]
        if {[windowed $k]} {
            strobe rwl$row [expr {$start + $read_strobe}] [expr {$read && $row == [row $k]}]
            strobe wwl$row $window [expr {[active $k] && $row == [row $k]}]
        }
    }
    strobe rseld [expr {$start + $read_strobe}] $read
    strobe pre [expr {$start + $read_strobe}] [expr {!$read}]
    strobe wb [expr {$start + $read_strobe}] $read
    strobe sen [expr {$start + $sense_strobe}] $read
    # DL takes D only in write cycles and holds it through the others
    if {[kind $k] in {write write_re}} {
        set written [lindex $operations $k 2]
    }
    if {$written ne ""} {
        foreach bit $rows {
            strobe dl$bit [expr {$start + $read_strobe}] [expr {($written >> $bit) & 1}]
        }
    }
    strobe pre [expr {[rise [expr {$k + 1}]] - 0.5}] 1
}
set index 0
foreach strobe $strobes {
    lassign $strobe node time
    measure strobe$index "find v($node) at=${time}n"
    incr index
}

foreach supply {vdd_control vdd_rwl vdd_rwld} {
    measure charge_$supply "integ i($supply) from=${current_from}n to=${current_to}n"
}

set saves {v(clk) v(se) v(pre) v(wb) v(sen) v(rseld) v(rwld) i(vdd_control) i(vdd_rwl) i(vdd_rwld)}
lappend saves {*}[lmap name [dict keys $levels] {set name v($name)}]
foreach row $rows {
    lappend saves v(rsel$row) v(wsel$row) v(rwl$row) v(wwl$row) v(dl$row)
}

set body [join [list \
    ".option klu" \
    {*}$lines \
    ".save [join $saves]" \
    ".control" \
    [bench::tran $stop 0.1 uic] \
    {*}$measures \
    ".endc"] \n]
set results [bench::simulate control_timing {design/control.spice} $body]

proc result {name} { expr {1e9 * [bench::get $::results $name]} }

# figures by case
set cases {duty50 duty45 duty55 restart}
foreach case $cases {
    foreach name {end width pre} { set worst($case,$name) Inf }
}
set rsel_delay -Inf
set rwl_delay -Inf
set sense_delay -Inf
set rwl_to_wwl Inf
set rwl_hold Inf
set rwl_fall -Inf
set pre_after_wwl Inf
set pre_lead Inf
set predischarge Inf
set wsel_rises {}
set wsel_falls {}
for {set k 0} {$k < $count} {incr k} {
    if {![active $k] || [windowed $k]} continue
    set case [lindex $cycles $k 0]
    set next [expr {$k + 1}]
    set rise_time [result wsel_rise$k]
    set fall_time [result wsel_fall$k]
    set worst($case,end) [expr {min($worst($case,end), [result clock_rise$next] - $fall_time)}]
    set worst($case,width) [expr {min($worst($case,width), $fall_time - $rise_time)}]
    if {$case eq "duty50"} {
        lappend wsel_rises [expr {$rise_time - [result clock_rise$k]}]
        lappend wsel_falls [expr {$fall_time - [result clock_rise$k]}]
    }
    if {[reading $k]} {
        set worst($case,pre) [expr {min($worst($case,pre), [result rsel_rise$k] - [result pre_fall$k])}]
        set rsel_delay [expr {max($rsel_delay, [result rsel_rise$k] - [result clock_rise$k])}]
        set rwl_delay [expr {max($rwl_delay, [result rwl_rise$k] - [result clock_rise$k])}]
        set sense_delay [expr {max($sense_delay, [result sen_rise$k] - [result se_rise$k])}]
        set rwl_to_wwl [expr {min($rwl_to_wwl, [result wwl_rise$k] - max([result rwl_fall$k], [result rwld_fall$k]))}]
        set rwl_hold [expr {min($rwl_hold, [result rwl_leave$k] - [result sen_rise$k])}]
        set rwl_fall [expr {max($rwl_fall, [result rwl_fall$k] - [result sen_rise$k])}]
        set pre_after_wwl [expr {min($pre_after_wwl, [result pre_rise$k] - [result wwl_fall$k])}]
        set pre_lead [expr {min($pre_lead, [result clock_rise$next] - [result pre_rise$k])}]
        # predischarge between two reads, PRE above 90% of VDD
        if {[reading $next]} {
            set predischarge [expr {min($predischarge, [result pre_release$next] - [result pre_high$k])}]
        }
    }
}

# wrong selects and strobes, counted apart for the window cycles
set wrong 0
set window_wrong 0
set glitch 0.0
for {set index 0} {$index < [llength $glitch_windows]} {incr index} {
    lassign [lindex $glitch_windows $index] node from to
    set peak [bench::get $results glitch$index]
    set failed [expr {$peak > $half}]
    if {$from >= $block_start && $to <= $block_end} {
        incr window_wrong $failed
    } else {
        set glitch [expr {max($glitch, $peak)}]
        incr wrong $failed
    }
}
set index 0
foreach strobe $strobes {
    lassign $strobe node time expected k
    set level [bench::get $results strobe$index]
    set threshold [expr {[string match wwl* $node] ? 0.5 * $vwh : $half}]
    set failed [expr {$expected ? $level < $threshold : $level > $threshold}]
    if {[windowed $k]} {
        incr window_wrong $failed
        if {$failed} {
            puts "window case: $node at [format %.2f $time] ns is [format %.3f $level] V in cycle $k ([lindex $operations $k])"
        }
    } else {
        incr wrong $failed
    }
    incr index
}

# placement of the window edges at the pins, by input group
set placements {}
foreach group [dict keys $input_window] {
    set edges {}
    set index 0
    foreach edge $window_edges {
        lassign $edge name from side k
        if {[group $name] eq $group} {
            lappend edges [list $side [result clock_rise$k] [result input_edge$index]]
        }
        incr index
    }
    set limits [dict get $input_window $group]
    set placed [measure::window_placement $edges [dict get $limits setup] [dict get $limits hold] $window_slack]
    dict set placements $group $placed
    incr window_wrong [dict get $placed misplaced]
}

proc worst_of {name} {
    set value Inf
    foreach case $::cases {
        set value [expr {min($value, $::worst($case,$name))}]
    }
    return $value
}
proc ns {value} { format %.3f $value }
proc mean {values} { expr {[tcl::mathop::+ {*}$values] / [llength $values]} }

bench::figure wwl_end_margin_ns [ns [worst_of end]]
bench::figure wwl_width_ns [ns [worst_of width]]
bench::figure pre_margin_ns [ns [worst_of pre]]
bench::figure wrong_selects $wrong
foreach case $cases {
    bench::figure wwl_end_margin_${case}_ns [ns $worst($case,end)]
    bench::figure wwl_width_${case}_ns [ns $worst($case,width)]
    bench::figure pre_margin_${case}_ns [ns $worst($case,pre)]
}
bench::figure wsel_rise_ns [ns [mean $wsel_rises]]
bench::figure wsel_fall_ns [ns [mean $wsel_falls]]
bench::figure rsel_delay_ns [ns $rsel_delay]
bench::figure rwl_delay_ns [ns $rwl_delay]
bench::figure sense_delay_ns [ns $sense_delay]
bench::figure rwl_to_wwl_ns [ns $rwl_to_wwl]
bench::figure rwl_hold_after_sen_ns [ns $rwl_hold]
bench::figure rwl_fall_after_sen_ns [ns $rwl_fall]
bench::figure pre_after_wwl_ns [ns $pre_after_wwl]
bench::figure pre_lead_ns [ns $pre_lead]
bench::figure predischarge_ns [ns $predischarge]
bench::figure select_glitch_v [format %.3f $glitch]
bench::figure input_window_errors $window_wrong
foreach group [dict keys $placements] {
    foreach side {setup hold} {
        bench::figure input_${side}_${group}_ns [ns [dict get $placements $group $side]]
    }
}

# mean supply currents over the reads in a row
proc microamps {supply} {
    set charge [bench::get $::results charge_$supply]
    format %.2f [expr {-1e6 * $charge / (1e-9 * ($::current_to - $::current_from))}]
}
bench::figure control_current_ua [microamps vdd_control]
bench::figure rwl_drivers_current_ua [microamps vdd_rwl]
bench::figure rwld_driver_current_ua [microamps vdd_rwld]
