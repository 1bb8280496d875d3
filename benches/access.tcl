# Read access of one column: RWL 50% to Q 50% on reads where Q changes
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code

# '1' in row 0 and '0' in row 1, then alternating reads so Q changes each time
set operations {idle {read 0} {write {0} 1} {write {1} 0} {read 0} {read 1} {read 0} {read 1}}
set signals [column::schedule $operations]
set starts [dict get $signals starts]
set stop [dict get $signals end]

# reads 5 to 7 follow a read of the other value, so their Q moves
set measures {}
set reads {}
foreach index {5 6 7} {
    set start [lindex $starts $index]
    set row [lindex $operations $index 1]
    lappend measures "meas tran rwl$index when v(rwl$row)=$half rise=1 td=${start}n"
    lappend measures "meas tran q$index when v(q)=$half cross=1 td=${start}n"
    lappend measures "meas tran rbld$index find v(xcol.rbld) when v(sen)=$half rise=1 td=${start}n"
    lappend measures "echo RESULT rwl$index \$&rwl$index" "echo RESULT q$index \$&q$index"
    lappend measures "echo RESULT rbld$index \$&rbld$index"
    lappend reads $index
}
lappend measures {*}[bench::vdum_current_at first_read_tap [lindex $starts 1]]

# waveforms kept in the run folder (access_waveforms.txt)
set body [join [list \
    ".param se_offset=6" \
    [bench::fast_options] \
    [column::vdum_source $code] \
    [column::netlist $signals {xcol} {0 1}] \
    ".save v(rwl0) v(rwl1) v(se) v(sen) v(q) v(xcol.rbl) v(xcol.rbld) [bench::vdum_saves]" \
    ".control" \
    [column::place_se [lindex $starts 4] 0 $half $code] \
    [bench::tran $stop 1 uic] \
    {*}$measures \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata access_waveforms.txt v(rwl0) v(rwl1) v(sen) v(q) v(xcol.rbl) v(xcol.rbld)" \
    ".endc"] \n]

set results [bench::simulate access {
    benches/vdum_ladder.spice
} $body]

set samples {}
foreach index $reads {
    lappend samples [list [expr {1e9 * [bench::get $results rwl$index]}] [expr {1e9 * [bench::get $results q$index]}] 1]
}
bench::figure access_ns [format %.3f [measure::access $samples]]

# RBLD at SEN, to set beside the macro's
lassign [measure::spread [lmap index $reads {bench::get $results rbld$index}]] lowest mean highest
bench::figure rbld_se_mv [format %.1f [expr {1000.0 * $mean}]]
bench::figure rbld_se_spread_mv [format %.1f [expr {1000.0 * ($highest - $lowest)}]]
bench::settle_figure $results
bench::figure vdum_code $code
