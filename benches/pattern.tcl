# Checkerboard and inverse through the whole macro: every bit is checked at its
# read (Q at the strobe) and again after its writeback (its storage node)
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence macro} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code

proc checkerboard {row inverse} {
    set word [expr {$row % 2 ? 0xAAAA : 0x5555}]
    return [expr {$inverse ? $word ^ 0xFFFF : $word}]
}

# Odd rows are written with RE and WE both high, which must act as a write.
proc write_op {row data} {
    return [list [expr {$row % 2 ? "write_re" : "write"}] $row $data]
}

# idle cycles and a conditioning read
set operations {idle idle {read 0}}

# Row 0 starts drooped, so the conditioning read also checks the writeback. Its '1'
# cells are preset to VDD - 0.3 V and settle near VDD - 0.4 V once the storage gate
# has taken its share of the charge, its '0' cells sit at 0.2 V. After the read they
# must hold freshly written levels.
set drooped_cycle 2
set drooped_word 0x5555
set drooped_one [expr {$vdd - 0.3}]
set drooped_zero 0.2

# checkerboard: write every row, then read every row with writeback
for {set row 0} {$row < 16} {incr row} { lappend operations [write_op $row [checkerboard $row 0]] }
for {set row 0} {$row < 16} {incr row} { lappend operations [list read $row] }

# inverse: each row read right after the opposite data was written over it
for {set row 0} {$row < 16} {incr row} {
    lappend operations [write_op $row [checkerboard $row 1]] [list read $row]
}

set checks [macro::expected_reads $operations]
set stop_cycle [llength $operations]
set stop [expr {[sequence::edge_time $stop_cycle] + 1.0}]

# After the writeback, 19 ns into the read cycle, the storage node must hold a
# freshly written level (measure::level_fresh).
set written 19.0
set netlist [bench::read_file [bench::setting NETLIST]]
set storage {}
set saves {}
foreach check $checks {
    lassign $check cycle bit
    set row [lindex $operations $cycle 1]
    set node xtop.xcol$bit.[lindex [macro::cell_nodes $netlist $row] 0]
    set time [expr {[sequence::edge_time $cycle] + $written}]
    lappend storage "meas tran sn${cycle}_$bit find v($node) at=${time}n"
    lappend storage "echo RESULT sn${cycle}_$bit \$&sn${cycle}_$bit"
    lappend saves v($node)
}

set presets {}
set drooped {}
set drooped_time [expr {[sequence::edge_time $drooped_cycle] + $written}]
lassign [macro::cell_nodes $netlist 0] drooped_node drooped_plate
for {set bit 0} {$bit < 16} {incr bit} {
    set node xtop.xcol$bit.$drooped_node
    set level [expr {($drooped_word >> $bit) & 1 ? $drooped_one : $drooped_zero}]
    # the MIM's own plate node sits behind its 55 mOhm series resistor and needs the preset too
    lappend presets "v($node)=$level" "v(xtop.xcol$bit.$drooped_plate)=$level"
    lappend drooped "meas tran drooped_sn$bit find v($node) at=${drooped_time}n"
    lappend drooped "echo RESULT drooped_sn$bit \$&drooped_sn$bit"
    lappend saves v($node)
}
set drooped_reads [list]
for {set bit 0} {$bit < 16} {incr bit} {
    lappend drooped_reads [list $drooped_cycle $bit [expr {($drooped_word >> $bit) & 1}]]
}

# the reference line at every read: VDUM's kick and column 0's RBLD at SEN
set reference {}
set read_cycles {}
foreach check $checks {
    lappend read_cycles [lindex $check 0]
}
foreach cycle [lsort -integer -unique [concat $drooped_cycle $read_cycles]] {
    lappend reference {*}[macro::reference_measures $cycle $half]
}
lappend reference {*}[bench::vdum_current_at first_read_tap [sequence::edge_time $drooped_cycle]]

# The mean tap current over the inverse's read-after-write cycles, which with the source's
# resistance sets how far VDUM sits below its tap in continuous operation
set busy_from [sequence::edge_time [expr {$stop_cycle - 32}]]
set busy_to [sequence::edge_time $stop_cycle]
lappend reference "meas tran vdum_load avg i(vvdum_sense) from=${busy_from}n to=${busy_to}n" \
    "echo RESULT vdum_load \$&vdum_load"

set body [join [list \
    ".param se_offset=6" \
    [macro::options] \
    [macro::netlist $operations $code] \
    ".ic [join $presets]" \
    [macro::save_lines [lsort -unique $saves]] \
    ".control" \
    [macro::place_se 2 0 $half $code] \
    [macro::tran $stop] \
    [macro::strobe_measures [concat $drooped_reads $checks]] \
    {*}$storage \
    {*}$drooped \
    {*}$reference \
    "rusage time tranpoints traniter" \
    ".endc"] \n]

set results [bench::simulate pattern {
    design/ascgaincellbuffer.spice
    design/control.spice
    benches/vdum_ladder.spice
} $body]

set reads {}
set levels 0
set storage_levels {}
foreach check $checks {
    lassign $check cycle bit expected
    set level [bench::get $results sn${cycle}_$bit]
    lappend reads [list [bench::get $results q${cycle}_$bit] $expected]
    incr levels [measure::level_fresh $level $expected $vdd]
    lappend storage_levels [list $level $expected]
}
set read_correct [measure::count_correct $reads $vdd]
bench::figure bits_correct [expr {$read_correct + $levels}]
bench::figure reads_correct $read_correct
bench::figure writebacks_correct $levels
bench::figure bits_checked [expr {2 * [llength $checks]}]

# the weakest written levels, which also show a mismatch sample's effect beside the counts
lassign [measure::level_extremes $storage_levels] lowest_one highest_zero
bench::figure lowest_one_mv [format %.3f [expr {1000.0 * $lowest_one}]]
bench::figure highest_zero_mv [format %.3f [expr {1000.0 * $highest_zero}]]

set restored 0
set reads {}
foreach check $drooped_reads {
    lassign $check cycle bit expected
    incr restored [measure::level_fresh [bench::get $results drooped_sn$bit] $expected $vdd]
    lappend reads [list [bench::get $results q${cycle}_$bit] $expected]
}
bench::figure writeback_restored $restored
bench::figure writeback_read [measure::count_correct $reads $vdd]
bench::figure vdum_code $code

# reference line
set kicks {}
set rbld {}
foreach cycle [lsort -integer -unique [concat $drooped_cycle $read_cycles]] {
    lappend kicks [list [bench::get $results vdum_before$cycle] [bench::get $results vdum_se$cycle]]
    lappend rbld [bench::get $results rbld_se$cycle]
}
bench::figure vdum_kick_mv [format %.2f [expr {1000.0 * [measure::largest_kick $kicks]}]]
lassign [measure::spread $rbld] lowest mean highest
bench::figure rbld_se_mv [format %.1f [expr {1000.0 * $mean}]]
bench::figure rbld_se_low_mv [format %.1f [expr {1000.0 * $lowest}]]
bench::figure rbld_se_high_mv [format %.1f [expr {1000.0 * $highest}]]
bench::figure vdum_load_na [format %.2f [expr {1e9 * [bench::get $results vdum_load]}]]
bench::settle_figure $results
