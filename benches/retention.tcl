# Retention: two columns hold all '1' (WBL low) and all '0' (WBL high), read
# without writeback at growing hold times
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code
set all_rows {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# hold points in us after the write; the last is past 200 us
set holds {20 50 100 210}

# xcol takes DL and xcol2 its inverse: the write stores '1' and '0', the parked
# latch then holds each WBL at the opposite level. The first read conditions the
# sense amplifiers and places SE.
set operations [list idle {look 0} [list write $all_rows 1] [list park 0]]
set written_at [expr {$column::start + 2 * $column::period}]
set read_series {}
set elapsed [expr {$written_at + 2 * $column::period}]
foreach hold $holds {
    set target [expr {$written_at + 1000.0 * $hold}]
    lappend operations [list hold [expr {$target - $elapsed}]]
    set series {}
    foreach row $all_rows {
        lappend series [llength $operations]
        lappend operations [list look $row]
    }
    lappend read_series $hold $series
    set elapsed [expr {$target + 16 * $column::period}]
}

set signals [column::schedule $operations]
set starts [dict get $signals starts]
set stop [dict get $signals end]

set measures {}
dict for {hold series} $read_series {
    foreach index $series {
        set time [expr {[lindex $starts $index] + [column::edge strobe]}]
        foreach {name node} {one q zero xcol2_q} {
            lappend measures "meas tran ${name}$index find v($node) at=${time}n"
            lappend measures "echo RESULT ${name}$index \$&${name}$index"
        }
    }
}

set body [join [list \
    ".param se_offset=6" \
    [bench::fast_options] \
    [bench::vdum_source $code "pwl(0 0 15n \{vdd\})"] \
    [column::netlist $signals {xcol xcol2}] \
    "xdl2buf dl_xcol2 dl_src vbench 0 sg13g2_inv_1" \
    ".save v(rwl0) v(sen) v(q) v(xcol2_q)" \
    ".control" \
    [column::place_se [lindex $starts 1] 0 $half] \
    [bench::tran $stop 200 uic] \
    {*}$measures \
    ".endc"] \n]

set results [bench::simulate retention {
    benches/vdum_ladder.spice
} $body]

set points {}
dict for {hold series} $read_series {
    set samples {}
    foreach index $series {
        lappend samples [list [bench::get $results one$index] 1]
        lappend samples [list [bench::get $results zero$index] 0]
    }
    set correct [measure::count_correct $samples $vdd]
    bench::figure correct_at_${hold}us $correct
    lappend points [list $hold [expr {$correct == [llength $samples]}]]
}
lassign [measure::retention $points] retention no_failure
bench::figure retention_us $retention
bench::figure sweep_ended_without_failure $no_failure
bench::figure vdum_code $code
