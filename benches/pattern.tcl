# Checkerboard and inverse through the whole macro, every bit checked at its
# read and again after its writeback
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence macro} {
    source [file join $here lib $library.tcl]
}

set vdd [bench::setting VDD]
set half [format %.4f [expr {$vdd / 2.0}]]
set code [bench::trim_code [bench::setting PROCESS]]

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

# checkerboard: write all rows, read all with writeback, read all again
for {set row 0} {$row < 16} {incr row} { lappend operations [write_op $row [checkerboard $row 0]] }
for {set row 0} {$row < 16} {incr row} { lappend operations [list read $row] }
for {set row 0} {$row < 16} {incr row} { lappend operations [list read $row] }

# inverse: each row read right after the opposite data was written, then all read again
for {set row 0} {$row < 16} {incr row} {
    lappend operations [write_op $row [checkerboard $row 1]] [list read $row]
}
for {set row 0} {$row < 16} {incr row} { lappend operations [list read $row] }

set checks [macro::expected_reads $operations]
set stop [expr {[sequence::edge_time [llength $operations]] + 1.0}]

set body [join [list \
    ".param se_offset=6" \
    [bench::fast_options macro] \
    [macro::netlist $operations $code] \
    [macro::save_lines {}] \
    ".control" \
    [macro::place_se 2 0 $half] \
    [bench::tran $stop 1 uic] \
    [macro::strobe_measures $checks] \
    "rusage time tranpoints traniter" \
    ".endc"] \n]

set results [bench::simulate pattern {
    design/ascgaincellbuffer.spice
    design/control.spice
    design/column.spice
    benches/vdum_ladder.spice
} $body]

set samples {}
foreach check $checks {
    lassign $check cycle bit expected
    lappend samples [list [bench::get $results q${cycle}_$bit] $expected]
}
bench::figure bits_correct [measure::count_correct $samples $vdd]
bench::figure bits_checked [llength $samples]
bench::figure vdum_code $code
