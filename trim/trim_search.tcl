# VDUM trim search: the code that maximises the worse read margin of one column
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here .. benches lib $library.tcl]
}

set vdd [bench::setting VDD]
set half [format %.4f [expr {$vdd / 2.0}]]
set process [bench::setting PROCESS]
set committed [bench::trim_code $process]

# a conditioning read, then a '1' in row 0 and a '0' in row 1, each read once
set operations {idle {look 0} {write {0} 1} {write {1} 0} {read 0} {read 1}}
set signals [column::schedule $operations]
set starts [dict get $signals starts]
set stop [dict get $signals end]
set netlist [column::netlist $signals {xcol} {0 1}]

set measures {}
foreach index {4 5} {
    set start [lindex $starts $index]
    lappend measures "meas tran rbl$index find v(xcol.rbl) when v(sen)=$half rise=1 td=${start}n"
    lappend measures "meas tran rbld$index find v(xcol.rbld) when v(sen)=$half rise=1 td=${start}n"
    lappend measures "echo RESULT rbl$index \$&rbl$index" "echo RESULT rbld$index \$&rbld$index"
}

# The SE placement does not depend on the code, so the first run measures it
# and the others reuse it.
set margins [dict create]
set placement [column::place_se [lindex $starts 1] 0 $half]
for {set code 0} {$code < 8} {incr code} {
    set body [join [list \
        ".param se_offset=6" \
        [bench::fast_options] \
        [bench::vdum_source $code "pwl(0 0 15n \{vdd\})"] \
        $netlist \
        ".save v(rwl0) v(sen) v(xcol.rbl) v(xcol.rbld)" \
        ".control" \
        $placement \
        [bench::tran $stop 1 uic] \
        {*}$measures \
        ".endc"] \n]
    set results [bench::simulate trim_code$code {
        benches/vdum_ladder.spice
    } $body]
    if {$code == 0} {
        set offset [bench::get $results se_offset_ns]
        set placement "alterparam se_offset = $offset\nreset"
    }
    set one [expr {[bench::get $results rbl4] - [bench::get $results rbld4]}]
    set zero [expr {[bench::get $results rbld5] - [bench::get $results rbl5]}]
    dict set margins $code [list $one $zero]
    bench::figure margin_one_code${code}_mv [format %.1f [expr {1000.0 * $one}]]
    bench::figure margin_zero_code${code}_mv [format %.1f [expr {1000.0 * $zero}]]
}

lassign [measure::trim_choice $margins] code margin
bench::figure code $code
bench::figure margin_mv [format %.1f [expr {1000.0 * $margin}]]
bench::figure committed_code $committed
bench::figure table_mismatch [expr {$code != $committed}]

# the choice for make trim, which collects one file per process into the table
set channel [open [file join [bench::setting DIR] trim_choice.txt] w]
puts $channel "$process $code [format %.1f [expr {1000.0 * $margin}]]"
close $channel
