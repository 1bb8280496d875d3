# Model bench: block simulations at the corner, the model's parameters, and the model in Icarus
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column macro model threshold} {
    source [file join $here lib $library.tcl]
}

lassign [bench::context] vdd half code
set corner [bench::setting CORNER]
set folder [bench::setting DIR]
set netlist [bench::read_file [bench::setting NETLIST]]

# cell in hold, both values
# One WWL pulse writes a '1' and a '0' through the real driver, then each WBL moves to
# the opposite level for the hold, as in the retention bench.
set hold_start 20.0
set measures {}
foreach hold $model::holds {
    set time [expr {$hold_start + 1000.0 * $hold}]
    set key [string map {. p} $hold]
    foreach cell {one zero} {
        lappend measures "meas tran ${cell}_$key find v(x$cell.sn) at=${time}n" "echo RESULT ${cell}_$key \$&${cell}_$key"
    }
}
set stop [expr {$hold_start + 1000.0 * [lindex $model::holds end] + 100.0}]
set body [join [list \
    "vdd vdd 0 pwl(0 0 1n \{vdd\})" \
    "vwh vwh 0 pwl(0 0 1n \{vwh\})" \
    "vbench vbench 0 pwl(0 0 1n \{vdd\})" \
    "vwsel wsel_src 0 pwl(0 0 5n 0 5.1n \{vdd\} 9n \{vdd\} 9.1n 0)" \
    "xwselbuf wsel wsel_src vbench 0 sg13g2_buf_1" \
    "xwwl wsel wwl vdd vwh 0 wwl_driver" \
    "xwwlwire wwl 0 cparasitic c=9f" \
    "vwblone wblone_src 0 pwl(0 \{vdd\} 12n \{vdd\} 12.1n 0)" \
    "xwblonebuf wblone wblone_src vbench 0 sg13g2_buf_1" \
    "vwblzero wblzero_src 0 pwl(0 0 12n 0 12.1n \{vdd\})" \
    "xwblzerobuf wblzero wblzero_src vbench 0 sg13g2_buf_1" \
    "vrwl rwl 0 0" \
    "vrbl rbl 0 0" \
    "xone wwl wblone rwl rbl 0 gc3t_cell" \
    "xzero wwl wblzero rwl rbl 0 gc3t_cell" \
    ".save v(xone.sn) v(xzero.sn)" \
    ".control" \
    "tran 1n ${stop}n 0 50n uic" \
    {*}$measures \
    ".endc"] \n]
set results [bench::simulate model_hold {} $body]

set levels_one [dict create]
set levels_zero [dict create]
foreach hold $model::holds {
    set key [string map {. p} $hold]
    dict set levels_one $hold [bench::get $results one_$key]
    dict set levels_zero $hold [bench::get $results zero_$key]
}
lassign [model::droop_fit $levels_one $model::span] one_slope one_knee
lassign [model::droop_fit $levels_zero $model::span] zero_slope zero_knee
set fit_error [expr {max([model::fit_error $levels_one $one_slope $one_knee], [model::fit_error $levels_zero $zero_slope $zero_knee])}]

# column read, extracted
# As in the access bench, a '1' in row 0 and a '0' in row 1 are read alternately so
# that Q changes. Rows 2 to 6 start at preset storage levels between the two and are
# read without writeback, which gives RBL at SE against the storage level.
set presets_rows {2 3 4 5 6}
set preset_levels [list [expr {0.75 * $vdd}] [expr {0.6 * $vdd}] [expr {0.45 * $vdd}] [expr {0.3 * $vdd}] [expr {0.15 * $vdd}]]
set operations {idle {read 0} {write {0} 1} {write {1} 0} {read 0} {read 1} {read 0} {read 1}}
foreach row $presets_rows {
    lappend operations [list look $row]
}
set signals [column::schedule $operations]
set starts [dict get $signals starts]
set stop [dict get $signals end]

set presets {}
foreach row $presets_rows level $preset_levels {
    lassign [macro::cell_nodes $netlist $row] node plate
    # the MIM's plate node sits behind its series resistor and needs the preset too
    lappend presets "v(xcol.$node)=$level" "v(xcol.$plate)=$level"
}

set measures {}
set saves [list v(rwl0) v(rwl1) v(wwl0) v(se) v(sen) v(q) v(xcol.rbl) v(xcol.rbld) {*}[bench::vdum_saves]]
set write_start [lindex $starts 2]
# the highest level a fresh '1' reaches while RWL lifts it, in the read after its write
set peak_start [lindex $starts 4]
set peak_node xcol.[lindex [macro::cell_nodes $netlist 0] 0]
lappend measures "meas tran at_sn_peak max v($peak_node) from=${peak_start}n to=[expr {$peak_start + 12.0}]n" "echo RESULT at_sn_peak \$&at_sn_peak"
lappend measures "meas tran t_wwl_fall when v(wwl0)=[expr {[bench::setting VWH] / 2.0}] fall=1 td=${write_start}n" "echo RESULT t_wwl_fall \$&t_wwl_fall"
set reads {}
foreach operation $operations start $starts index [lsearch -all $operations *] {
    lassign $operation kind row
    if {$index < 4 || $kind ni {read look}} {
        continue
    }
    set node xcol.[lindex [macro::cell_nodes $netlist $row] 0]
    lappend saves v(rwl$row) v($node)
    # measure names start with t_ or at_, so none takes the name of a node's vector
    foreach {name text} [list \
        t_rwl$index "when v(rwl$row)=$half rise=1 td=${start}n" \
        t_se$index "when v(se)=$half rise=1 td=${start}n" \
        t_sen$index "when v(sen)=$half rise=1 td=${start}n" \
        t_q$index "when v(q)=$half cross=1 td=${start}n" \
        at_rbl$index "find v(xcol.rbl) when v(sen)=$half rise=1 td=${start}n" \
        at_rbld$index "find v(xcol.rbld) when v(sen)=$half rise=1 td=${start}n" \
        at_sn$index "find v($node) at=${start}n"] {
        if {$name eq "t_q$index" && $kind eq "look"} {
            continue
        }
        lappend measures "meas tran $name $text" "echo RESULT $name \$&$name"
    }
    lappend reads $index
}

lappend measures {*}[bench::vdum_current_at first_read_tap [lindex $starts 1]]

set body [join [list \
    ".param se_offset=6" \
    [bench::fast_options] \
    [column::vdum_source $code] \
    [column::netlist $signals {xcol} [concat {0 1} $presets_rows]] \
    ".ic [join $presets]" \
    ".save [join [lsort -unique $saves]]" \
    ".control" \
    [column::place_se [lindex $starts 4] 0 $half $code] \
    [bench::tran $stop 1 uic] \
    {*}$measures \
    ".endc"] \n]
set results [bench::simulate model_column {benches/vdum_ladder.spice} $body]
set column_results $results
set write_end [expr {1e9 * [bench::get $results t_wwl_fall] - $write_start}]
set sn_peak [bench::get $results at_sn_peak]

set access_samples {}
set points {}
set offsets {}
set rbld_levels {}
foreach index $reads {
    set rwl [expr {1e9 * [bench::get $results t_rwl$index]}]
    lappend offsets [expr {1e9 * [bench::get $results t_se$index] - $rwl}]
    lappend points [list [bench::get $results at_sn$index] [bench::get $results at_rbl$index]]
    lappend rbld_levels [bench::get $results at_rbld$index]
    if {$index in {5 6 7}} {
        lappend access_samples [list $rwl [expr {1e9 * [bench::get $results t_q$index]}] 1]
    }
}
set transistor_access [measure::access $access_samples]
set mean_offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
set mean_rbld [expr {[tcl::mathop::+ {*}$rbld_levels] / [llength $rbld_levels]}]
set rbl_one [bench::get $results at_rbl4]
set rbl_zero [bench::get $results at_rbl5]
set rbld_one [bench::get $results at_rbld4]
set rbld_zero [bench::get $results at_rbld5]

# macro timing
# Two reads of the whole macro give CLK to RWL 50% through the control and the row driver,
# and SE to SEN through the control's sense gate and driver into sixteen columns. SE sits
# at the sequence's default here, since neither delay depends on where it falls.
set macro_operations {idle idle {read 1} {read 0}}
set measures {}
set rwl_delays {}
set sen_delays {}
foreach cycle {2 3} row {1 0} {
    set start [sequence::edge_time $cycle]
    foreach {name text} [list \
        t_clk$cycle "when v(clk)=$half rise=1 td=[expr {$start - 1.0}]n" \
        t_rwl$cycle "when v(xtop.rwl$row)=$half rise=1 td=${start}n" \
        t_se$cycle "when v(se)=$half rise=1 td=${start}n" \
        t_sen$cycle "when v(xtop.sen)=$half rise=1 td=${start}n"] {
        lappend measures "meas tran $name $text" "echo RESULT $name \$&$name"
    }
}
set body [join [list \
    ".param se_offset=6" \
    [macro::options] \
    [macro::netlist $macro_operations $code] \
    [macro::save_lines {}] \
    ".control" \
    [macro::tran [expr {[sequence::edge_time [llength $macro_operations]] + 1.0}]] \
    {*}$measures \
    ".endc"] \n]
set results [bench::simulate model_macro {
    design/ascgaincellbuffer.spice
    design/control.spice
    benches/vdum_ladder.spice
} $body]
foreach cycle {2 3} {
    lappend rwl_delays [expr {1e9 * ([bench::get $results t_rwl$cycle] - [bench::get $results t_clk$cycle])}]
    lappend sen_delays [expr {1e9 * ([bench::get $results t_sen$cycle] - [bench::get $results t_se$cycle])}]
}
set clock_to_rwl [expr {[tcl::mathop::+ {*}$rwl_delays] / [llength $rwl_delays]}]
set se_to_sen [expr {[tcl::mathop::+ {*}$sen_delays] / [llength $sen_delays]}]

# decision band of the amplifier in its column
# The threshold runs of the threshold bench on this corner's nominal devices. The band's
# edge lies between a read that failed and the next target, so the model takes the band
# one target step wider.
set context [dict create vdd $vdd half $half code $code netlist $netlist]
set thresholds [threshold::measure model_threshold $context]
set measured_band 0.0
foreach column $threshold::columns {
    set measured_band [expr {max($measured_band, [dict get $thresholds $column band])}]
}
set model_band [expr {$measured_band + $threshold::step}]

# sense amplifier under its column load
# Each amplifier first decides the other value, then the value it is timed on, with
# RBL and RBLD at the levels of the column read at SE. The bit lines carry the
# extracted wire capacitance, sixteen idle read devices and the predischarge, each
# held through 20 kOhm, about a read cell's output resistance at SE. Q drives the
# write driver, an output buffer and 10 fF of wire, as in the column bench. SEN comes through
# the control's sense gate and driver and carries the other fourteen amplifiers and sixteen
# columns' SEN wire, so its edge is the macro's.
# The extracted column's wire on the amplifier's inner nets and on Q goes on the same nets
# of the block, each to ground: it slows the decision from 0.70 to 1.21 ns at ss_cold.
set amplifier_wire {}
foreach net {enb tail xp xn outp outn qb qi s1 s2} {
    set load [model::net_capacitance $netlist column xs_$net]
    if {$load > 0} {
        lappend amplifier_wire $net $load
    }
}
set q_wire [model::net_capacitance $netlist column q]
set rbl_wire [model::net_capacitance $netlist column rbl]
set rbld_wire [model::net_capacitance $netlist column rbld]
set period 20.0
set sense_at 6.7
set lines [list \
    "vdd vdd 0 pwl(0 0 15n \{vdd\})" \
    "vbench vbench 0 pwl(0 0 15n \{vdd\})" \
    "vsen sen_src 0 pwl(0 0 [expr {$period + $sense_at}]n 0 [expr {$period + $sense_at + 0.1}]n \{vdd\} [expr {$period + 10}]n \{vdd\} [expr {$period + 10.1}]n 0 [expr {2 * $period + $sense_at}]n 0 [expr {2 * $period + $sense_at + 0.1}]n \{vdd\} [expr {2 * $period + 10}]n \{vdd\} [expr {2 * $period + 10.1}]n 0)" \
    "xsebuf se sen_src vbench 0 sg13g2_buf_4" \
    "vpre pre 0 0" "vwb wb 0 \{vdd\}" "vdl dl 0 0" \
    "xsense_gate sense_gated se wb vdd 0 sg13g2_and2_1" \
    "xsense_drive sen sense_gated vdd 0 sg13g2_buf_4" \
    "xsenload sen 0 wb senload_q vdd 0 gc_sense_amp m=14" \
    "xsenwire sen 0 cparasitic c=64.0f"]
foreach {instance first second} [list one $rbl_zero/$rbld_zero $rbl_one/$rbld_one zero $rbl_one/$rbld_one $rbl_zero/$rbld_zero] {
    lassign [split $first /] first_rbl first_rbld
    lassign [split $second /] second_rbl second_rbld
    set change [expr {2 * $period - 5.0}]
    foreach {line first_level second_level wire} [list rbl $first_rbl $second_rbl $rbl_wire rbld $first_rbld $second_rbld $rbld_wire] {
        set net ${line}_$instance
        lappend lines "v${net} ${net}_src 0 pwl(0 0 5n $first_level ${change}n $first_level [expr {$change + 0.2}]n $second_level)"
        lappend lines "r${net} ${net}_src $net 20k"
        lappend lines [format "c${net} $net 0 %.4gf" [expr {1e15 * $wire}]]
        lappend lines "xidle${net} $net 0 0 0 sg13_lv_nmos w=0.5u l=0.3u m=16"
    }
    lappend lines "xpre$instance pre rbl_$instance rbld_$instance 0 predischarge"
    lappend lines "xsa$instance sen rbl_$instance rbld_$instance q_$instance vdd 0 gc_sense_amp"
    foreach {net load} $amplifier_wire {
        lappend lines [format "cwire_${net}_$instance xsa$instance.$net 0 %.4gf" [expr {1e15 * $load}]]
    }
    lappend lines "xwd$instance wb dl q_$instance wbl_$instance vdd 0 write_driver"
    lappend lines "xwbl$instance wbl_$instance 0 cparasitic c=20f"
    lappend lines "xqload$instance qout_$instance q_$instance vbench 0 sg13g2_buf_1"
    lappend lines [format "xqwire$instance q_$instance 0 cparasitic c=%.4gf" [expr {10.0 + 1e15 * $q_wire}]]
}
set timed [expr {2 * $period}]
lappend lines ".save v(sen) v(q_one) v(q_zero)" ".control" [bench::tran [expr {3 * $period}] 0.1 uic]
foreach instance {one zero} {
    lappend lines "meas tran sense_$instance trig v(sen) val=$half rise=1 td=${timed}n targ v(q_$instance) val=$half cross=1 td=${timed}n"
    lappend lines "echo RESULT sense_$instance \$&sense_$instance"
}
lappend lines ".endc"
set results [bench::simulate model_sense {} [join $lines \n]]
set sense_one [expr {1e9 * [bench::get $results sense_one]}]
set sense_zero [expr {1e9 * [bench::get $results sense_zero]}]

# parameters into the run folder
set parameters [dict create \
    vdd_v $vdd vwh_v [bench::setting VWH] vdum_v [expr {[bench::tap_ratio $code] * $vdd}] \
    t_rwl_ns $clock_to_rwl se_after_rwl_ns $mean_offset t_se_sen_ns $se_to_sen \
    t_sense_one_ns $sense_one t_sense_zero_ns $sense_zero \
    t_write_ns $write_end \
    sn_one_v [lindex $points 0 0] sn_zero_v [lindex $points 1 0] \
    one_slope_v $one_slope one_knee_us $one_knee zero_slope_v $zero_slope zero_knee_us $zero_knee \
    rbld_v $mean_rbld band_v $model_band]
set parameter_file [file join $folder params.txt]
set channel [open $parameter_file w]
puts -nonewline $channel [model::parameter_text $corner $parameters [model::read_map $points]]
close $channel

# the model in Icarus
set binary [file join $folder model_tb.vvp]
set log [file join $folder model_tb.log]
if {[catch {exec iverilog -g2012 -o $binary [file join $bench::root tb model_tb.sv] [file join $bench::root model ascgaincellbuffer.sv] >& [file join $folder iverilog.log]}]} {
    error "iverilog failed: see [file join $folder iverilog.log]"
}
if {[catch {exec vvp -n $binary +params=$parameter_file >& $log}]} {
    error "the model run failed: see $log"
}
set results [bench::parse_results [bench::read_file $log] $log]
set model_access [bench::get $results access_ns]
set read_errors [bench::get $results fresh_read_errors]
set timed_errors [bench::get $results timed_read_errors]

# A model that misreads fresh data has no access to compare, so those rows go unmeasured.
if {$read_errors == 0} {
    bench::figure access_ns [format %.3f $model_access]
    bench::figure access_error_pct [format %.2f [model::error_pct $model_access $transistor_access]]
}
bench::figure transistor_access_ns [format %.3f $transistor_access]
bench::figure sense_one_ns [format %.3f $sense_one]
bench::figure sense_zero_ns [format %.3f $sense_zero]
bench::figure fresh_read_errors $read_errors
bench::figure timed_read_errors $timed_errors
bench::figure timed_reads [bench::get $results timed_reads]
bench::figure clock_to_rwl_ns [format %.3f $clock_to_rwl]
bench::figure se_to_sen_ns [format %.3f $se_to_sen]
bench::figure threshold_band_mv [format %.1f [expr {1000.0 * $measured_band}]]
bench::figure band_mv [format %.1f [expr {1000.0 * $model_band}]]
bench::figure leak_one_mv_us [format %.3f [model::leak_rate $one_slope $one_knee]]
# a '0' that does not move would print as -0.000
set leak_zero [format %.3f [expr {0.0 - [model::leak_rate $zero_slope $zero_knee]}]]
bench::figure leak_zero_mv_us [expr {$leak_zero == 0 ? "0.000" : $leak_zero}]
bench::figure droop_fit_error_mv [format %.2f [expr {1000.0 * $fit_error}]]
bench::figure sn_boosted_peak_v [format %.3f $sn_peak]
bench::figure retention_us [format %.2f [bench::get $results retention_us]]
bench::figure sweep_ended_without_failure [bench::get $results sweep_ended_without_failure]

# the committed parameters that users of the model and the refresh bench read
set committed [file join $bench::root model params $corner.txt]
if {[file exists $committed]} {
    set drifted [model::drifted [model::read_parameters $parameter_file] [model::read_parameters $committed]]
    bench::figure params_drifted [llength $drifted]
    if {[llength $drifted] > 0} {
        puts "parameters that differ from model/params/$corner.txt: [join $drifted]"
    }
}
bench::figure vdum_code $code
bench::settle_figure $column_results
