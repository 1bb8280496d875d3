# Writeback: a row preset to drooped '1' and '0' levels must hold fresh levels
# after one read cycle
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence macro} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code

# Row 5 starts drooped: '1' cells are preset to VDD - 0.3 V and settle near VDD - 0.4 V
# once the storage gate has taken its share of the charge, '0' cells sit at 0.2 V.
# After the read cycle they must hold freshly written levels (measure::level_fresh).
set row 5
set word 0x5555
set drooped_one [expr {$vdd - 0.3}]
set drooped_zero 0.2

set operations [list idle idle {read 4} [list read $row] idle]
set read_cycle 3
set stop [expr {[sequence::edge_time [llength $operations]] + 1.0}]
set settled [expr {[sequence::edge_time [expr {$read_cycle + 1}]] + 5.0}]

set presets {}
set measures {}
set expected {}
for {set bit 0} {$bit < 16} {incr bit} {
    set one [expr {($word >> $bit) & 1}]
    set node xtop.xcol$bit.xc$row.sn
    # the MIM's own plate node sits behind its 55 mOhm series resistor and needs the preset too
    set level [expr {$one ? $drooped_one : $drooped_zero}]
    lappend presets "v($node)=$level" "v(xtop.xcol$bit.xc$row.xcs.1)=$level"
    lappend measures "meas tran sn$bit find v($node) at=${settled}n"
    lappend measures "echo RESULT sn$bit \$&sn$bit"
    set strobe [expr {[sequence::edge_time $read_cycle] + $macro::strobe}]
    lappend measures "meas tran q$bit find v(q$bit) at=${strobe}n"
    lappend measures "echo RESULT q$bit \$&q$bit"
    lappend expected $one
}

set saves {}
for {set bit 0} {$bit < 16} {incr bit} { lappend saves v(xtop.xcol$bit.xc$row.sn) }

set body [join [list \
    ".param se_offset=6" \
    [bench::fast_options] \
    [macro::netlist $operations $code] \
    ".ic [join $presets]" \
    [macro::save_lines $saves] \
    ".control" \
    [macro::place_se 2 4 $half] \
    [bench::tran $stop 1 uic] \
    {*}$measures \
    ".endc"] \n]

set results [bench::simulate writeback {
    design/ascgaincellbuffer.spice
    design/control.spice
    design/column.spice
    benches/vdum_ladder.spice
} $body]

set restored 0
set reads {}
set bit 0
foreach one $expected {
    set level [bench::get $results sn$bit]
    incr restored [measure::level_fresh $level $one $vdd]
    lappend reads [list [bench::get $results q$bit] $one]
    bench::figure sn${bit}_v [format %.3f $level]
    incr bit
}
bench::figure restored_bits $restored
bench::figure read_correct [measure::count_correct $reads $vdd]
