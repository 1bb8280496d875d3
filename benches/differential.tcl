# Bit-line differential at SE and sense decisions, two columns holding both data values
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code
set all_rows {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# Two columns, as in the array: xcol takes DL and stores '1' in every row, xcol2
# takes its inverse and stores '0'. After idle cycles and a conditioning read, one
# WWL pulse per row writes both, and each row is then read once, so every read
# gives one '1' and one '0'. The reads skip the writeback, which comes after SE.
set operations {idle idle {read 0}}
lappend operations [list write $all_rows 1]
foreach row $all_rows { lappend operations [list look $row] }

set signals [column::schedule $operations]
set starts [dict get $signals starts]

set measures {}
set reads {}
foreach operation $operations start $starts {
    if {[lindex $operation 0] ne "look"} {
        continue
    }
    set row [lindex $operation 1]
    foreach {value column q} {one xcol q zero xcol2 xcol2_q} {
        lappend measures "meas tran rbl_${value}$row find v($column.rbl) when v(sen)=$half rise=1 td=${start}n"
        lappend measures "meas tran rbld_${value}$row find v($column.rbld) when v(sen)=$half rise=1 td=${start}n"
        lappend measures "meas tran q_${value}$row find v($q) at=[expr {$start + [column::edge strobe]}]n"
        foreach name [list rbl_${value}$row rbld_${value}$row q_${value}$row] {
            lappend measures "echo RESULT $name \$&$name"
        }
    }
    lappend reads $row
}

set body [column::pair_body $signals $code $half [lindex $starts 2] 1 $measures]

set results [bench::simulate differential {
    benches/vdum_ladder.spice
} $body]

set ones {}
set zeros {}
set samples {}
foreach row $reads {
    lappend ones [list [bench::get $results rbl_one$row] [bench::get $results rbld_one$row]]
    lappend zeros [list [bench::get $results rbl_zero$row] [bench::get $results rbld_zero$row]]
    lappend samples [list [bench::get $results q_one$row] 1] [list [bench::get $results q_zero$row] 0]
}
set margin [measure::worst_margin $ones $zeros]
set correct [measure::count_correct $samples $vdd]

bench::figure margin_mv [format %.2f [expr {1000.0 * $margin}]]
bench::figure margin_one_mv [format %.2f [expr {1000.0 * [measure::worst_one $ones]}]]
bench::figure margin_zero_mv [format %.2f [expr {1000.0 * [measure::worst_zero $zeros]}]]
bench::figure wrong_decisions [expr {[llength $samples] - $correct}]
bench::settle_figure $results
bench::figure vdum_code $code
