# Decision threshold of the sense amplifier in its column: reads of preset storage levels
# around the reference, two columns, after either previous decision
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column macro threshold} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code
set netlist [bench::read_file [bench::setting NETLIST]]
set result [threshold::measure threshold [dict create vdd $vdd half $half code $code netlist $netlist]]
bench::settle_figure [dict get $result map]

proc millivolts {volts} {
    return [format %.1f [expr {1000.0 * $volts}]]
}

set band 0.0
foreach column $threshold::columns {
    set column_band [dict get $result $column]
    set band [expr {max($band, [dict get $column_band band])}]
    foreach group {0 1} {
        bench::figure ${column}_after_${group}_below_mv [millivolts [dict get $column_band below_$group]]
        bench::figure ${column}_after_${group}_above_mv [millivolts [dict get $column_band above_$group]]
    }
}
bench::figure threshold_mv [millivolts $band]
bench::figure vdum_code $code
