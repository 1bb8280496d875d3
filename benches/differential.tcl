# Bit-line differential at SE and sense decisions, one column, both data values
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code
set all_rows {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# idle, conditioning read, then each value written by one pulse and read row by row
set operations {idle idle {read 0}}
lappend operations [list write $all_rows 1]
foreach row $all_rows { lappend operations [list read $row] }
lappend operations [list write $all_rows 0]
foreach row $all_rows { lappend operations [list read $row] }

set signals [column::schedule $operations]
set starts [dict get $signals starts]
set stop [dict get $signals end]

set measures {}
set checks {}
set index 0
foreach operation $operations start $starts {
    if {[lindex $operation 0] eq "read" && $index > 2} {
        set expected [expr {$index < 20}]
        lappend measures "meas tran rbl$index find v(xcol.rbl) when v(sen)=$half rise=1 td=${start}n"
        lappend measures "meas tran rbld$index find v(xcol.rbld) when v(sen)=$half rise=1 td=${start}n"
        lappend measures "meas tran q$index find v(q) at=[expr {$start + [column::edge strobe]}]n"
        foreach name [list rbl$index rbld$index q$index] {
            lappend measures "echo RESULT $name \$&$name"
        }
        lappend checks [list $index $expected]
    }
    incr index
}

set body [join [list \
    ".param se_offset=6" \
    [bench::fast_options] \
    [bench::vdum_source $code "pwl(0 0 15n \{vdd\})"] \
    [column::netlist $signals] \
    ".save v(rwl0) v(sen) v(q) v(xcol.rbl) v(xcol.rbld)" \
    ".control" \
    [column::place_se [lindex $starts 2] 0 $half] \
    [bench::tran $stop 1 uic] \
    {*}$measures \
    "rusage time tranpoints traniter" \
    ".endc"] \n]

set results [bench::simulate differential {
    design/column.spice
    benches/vdum_ladder.spice
} $body]

set ones {}
set zeros {}
set samples {}
foreach check $checks {
    lassign $check index expected
    set pair [list [bench::get $results rbl$index] [bench::get $results rbld$index]]
    if {$expected} { lappend ones $pair } else { lappend zeros $pair }
    lappend samples [list [bench::get $results q$index] $expected]
}
set margin [measure::worst_margin $ones $zeros]
set correct [measure::count_correct $samples $vdd]

bench::figure margin_mv [format %.2f [expr {1000.0 * $margin}]]
bench::figure wrong_decisions [expr {[llength $samples] - $correct}]
bench::figure vdum_code $code
