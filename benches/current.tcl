# Supply current of the macro in continuous read-writeback at 50 MHz
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence macro} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code

# checkerboard in four rows, then eight reads with writeback
set operations {idle idle {read 0}}
foreach row {0 1 2 3} {
    lappend operations [list write $row [expr {$row % 2 ? 0xAAAA : 0x5555}]]
}
set first_read [llength $operations]
foreach row {0 1 2 3 0 1 2 3} { lappend operations [list read $row] }
set stop [expr {[sequence::edge_time [llength $operations]] + 1.0}]
set from [sequence::edge_time $first_read]
set to [sequence::edge_time [llength $operations]]

set checks [macro::expected_reads $operations]
set body [join [list \
    ".param se_offset=6" \
    [macro::options] \
    [macro::netlist $operations $code] \
    [macro::save_lines {i(vdd) i(vwh)}] \
    ".control" \
    [macro::place_se 2 0 $half] \
    [macro::tran $stop] \
    "meas tran charge_vdd integ i(vdd) from=${from}n to=${to}n" \
    "meas tran charge_vwh integ i(vwh) from=${from}n to=${to}n" \
    "echo RESULT charge_vdd \$&charge_vdd" \
    "echo RESULT charge_vwh \$&charge_vwh" \
    [macro::strobe_measures $checks] \
    ".endc"] \n]

set results [bench::simulate current {
    design/ascgaincellbuffer.spice
    design/control.spice
    benches/vdum_ladder.spice
} $body]

# Source currents are negative when they deliver, so the drawn charge is -integral.
set seconds [expr {($to - $from) * 1e-9}]
set vdd_ua [expr {-1e6 * [bench::get $results charge_vdd] / $seconds}]
set vwh_ua [expr {-1e6 * [bench::get $results charge_vwh] / $seconds}]
set samples {}
foreach check $checks {
    lassign $check cycle bit expected
    if {$cycle >= $first_read} {
        lappend samples [list [bench::get $results q${cycle}_$bit] $expected]
    }
}
bench::figure total_ua [format %.2f [expr {$vdd_ua + $vwh_ua}]]
bench::figure vdd_ua [format %.2f $vdd_ua]
bench::figure vwh_ua [format %.2f $vwh_ua]
bench::figure reads_correct [measure::count_correct $samples $vdd]
bench::figure reads_checked [llength $samples]
