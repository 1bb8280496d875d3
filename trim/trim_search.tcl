# VDUM trim search: the code with the best worse margin of a fresh '0' and a '1' held for 20 us,
# with a reserve kept on the '1' side
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here .. benches lib $library.tcl]
}

set vdd [bench::setting VDD]
set half [format %.4f [expr {$vdd / 2.0}]]
set process [bench::setting PROCESS]
set committed [bench::trim_code $process]
set hold_us 20

# '1' reserve
# The choice is made at 27 C and held at every temperature. At ff a '1' loses about 330 mV
# more of its margin between 20 us at 27 C and 112 us at 85 C, while the '0' margin hardly
# moves, so the criterion moves 180 mV of the '0' margin to the '1' side. ss and sf keep
# 170 mV or more of '0' margin at 27 C.
set reserve 0.180

# Tolerances
# The best code can lead the next by as little as 10 mV, which is what the column benches'
# loose settings move RBL and RBLD by. These settings keep every margin within 1.5 mV of a
# run at reltol=1e-5, so the choice does not follow the step sequence.
set options ".option klu method=gear reltol=1e-4 chgtol=1e-16"

# Sequence
# A conditioning read, a '1' written into row 0 and a '0' into row 1. The '0' write leaves
# the latch holding WBL low, the level that drains a '1' fastest. Row 1 is read at once,
# row 0 once it has held for 20 us from the start of its write cycle.
set written [expr {$column::start + 2 * $column::period}]
set operations {idle {look 0} {write {0} 1} {write {1} 0} {look 1}}
set elapsed [expr {$written + 3 * $column::period}]
lappend operations [list hold [expr {$written + 1000.0 * $hold_us - $elapsed}]] {look 0}
set signals [column::schedule $operations]
set starts [dict get $signals starts]
set stop [dict get $signals end]
set netlist [column::netlist $signals {xcol} {0 1}]

set measures {}
foreach {name index} {zero 4 one 6} {
    set start [lindex $starts $index]
    lappend measures "meas tran rbl_$name find v(xcol.rbl) when v(sen)=$half rise=1 td=${start}n"
    lappend measures "meas tran rbld_$name find v(xcol.rbld) when v(sen)=$half rise=1 td=${start}n"
    lappend measures "echo RESULT rbl_$name \$&rbl_$name" "echo RESULT rbld_$name \$&rbld_$name"
}
lappend measures {*}[bench::vdum_current_at first_read_tap [lindex $starts 1]]

# The SE placement does not depend on the code, so the first run measures it
# and the others reuse it.
set margins [dict create]
set unsettled 0.0
set placement [column::place_se [lindex $starts 1] 0 $half]
for {set code 0} {$code < 8} {incr code} {
    set body [join [list \
        ".param se_offset=6" \
        $options \
        [column::vdum_source $code] \
        $netlist \
        ".save v(rwl0) v(se) v(sen) v(xcol.rbl) v(xcol.rbld) [bench::vdum_saves]" \
        ".control" \
        [bench::settle_vdum $code] \
        $placement \
        [bench::tran $stop 200 uic] \
        {*}$measures \
        ".endc"] \n]
    set results [bench::simulate trim_code$code {
        benches/vdum_ladder.spice
    } $body]
    if {$code == 0} {
        set offset [bench::get $results se_offset_ns]
        set placement "alterparam se_offset = $offset\nreset"
    }
    set zero [expr {[bench::get $results rbld_zero] - [bench::get $results rbl_zero]}]
    set one [expr {[bench::get $results rbl_one] - [bench::get $results rbld_one]}]
    dict set margins $code [list $zero $one]
    set distance [measure::settle_distance [bench::get $results first_read_tap] [bench::get $results vdum_source_r]]
    set unsettled [expr {max($unsettled, abs($distance))}]
    bench::figure margin_zero_code${code}_mv [format %.1f [expr {1000.0 * $zero}]]
    bench::figure margin_one_${hold_us}us_code${code}_mv [format %.1f [expr {1000.0 * $one}]]
}

lassign [measure::trim_choice $margins $reserve] code margin
bench::figure code $code
bench::figure margin_mv [format %.1f [expr {1000.0 * $margin}]]
bench::figure reserve_mv [format %.1f [expr {1000.0 * $reserve}]]
bench::figure spare_codes [expr {min($code, 7 - $code)}]
bench::figure committed_code $committed
bench::figure vdum_distance_mv [format %.3f [expr {1000.0 * $unsettled}]]
bench::figure table_mismatch [expr {$code != $committed}]

# the choice for make trim, which collects one file per process into the table
set channel [open [file join [bench::setting DIR] trim_choice.txt] w]
puts $channel "$process $code [format %.1f [expr {1000.0 * $margin}]]"
close $channel
