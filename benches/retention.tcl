# Retention: two columns hold all '1' (WBL low) and all '0' (WBL high), read
# without writeback at growing hold times
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence column} {
    source [file join $here lib $library.tcl]
}

# Record of a finer sweep
# With --record, the script collects the retention_record.txt of every sample under the
# run folder into one table, and runs nothing.
if {[lindex $argv 0] eq "--record"} {
    lassign $argv - folder record count
    if {$folder eq "" || $record eq "" || ![string is integer -strict $count]} {
        puts stderr "usage: tclsh benches/retention.tcl --record RUN_FOLDER RECORD SAMPLES"
        exit 2
    }
    set lines {}
    foreach file [bench::find_files $folder retention_record.txt] {
        set channel [open $file r]
        set line [string trim [read $channel]]
        close $channel
        if {[llength $line] != 7} {
            puts stderr "$file is garbled: $line"
            exit 1
        }
        lappend lines $line
    }
    if {[llength $lines] != $count} {
        puts stderr "[llength $lines] retention records under $folder, not $count"
        exit 1
    }
    set channel [open $record w]
    puts $channel "# Retention sweep: last passing and first failing hold of each sample, us"
    puts $channel "# corner temp_c seed last_pass_us first_fail_us margin_one_20us_mv step_us"
    foreach line [lsort -dictionary -index 2 $lines] {
        puts $channel $line
    }
    close $channel
    puts "wrote $record ([llength $lines] samples)"
    exit 0
}

lassign [bench::context] vdd half code
set all_rows {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# Hold points in us after the write, at most 25% apart from 20 us to past 200 us. With
# RETENTION_STEP_US set, a second run of the same sample fills the gap between the last
# passing and the first failing point in steps of that size.
set holds [measure::hold_points 20 200 1.25]
set step ""
if {[info exists ::env(RETENTION_STEP_US)] && $::env(RETENTION_STEP_US) ne ""} {
    set step $::env(RETENTION_STEP_US)
    if {![string is double -strict $step] || $step < 0.5} {
        puts stderr "RETENTION_STEP_US='$step' must be a number of us, at least 0.5 (one read of all rows takes 0.32 us)"
        exit 2
    }
}

# One run of the sequence, returning for each hold its verdict and its worst margins in volts.
# xcol takes DL and xcol2 its inverse: the write stores '1' and '0', the parked latch then
# holds each WBL at the opposite level. The first read conditions the sense amplifiers and
# places SE.
proc sweep {name holds} {
    global vdd half code all_rows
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

    set measures {}
    dict for {hold series} $read_series {
        foreach index $series {
            set start [lindex $starts $index]
            set time [expr {$start + [column::edge strobe]}]
            foreach {value column q} {one xcol q zero xcol2 xcol2_q} {
                lappend measures "meas tran q_${value}$index find v($q) at=${time}n"
                lappend measures "meas tran rbl_${value}$index find v($column.rbl) when v(sen)=$half rise=1 td=${start}n"
                lappend measures "meas tran rbld_${value}$index find v($column.rbld) when v(sen)=$half rise=1 td=${start}n"
                foreach result [list q_${value}$index rbl_${value}$index rbld_${value}$index] {
                    lappend measures "echo RESULT $result \$&$result"
                }
            }
        }
    }

    set body [column::pair_body $signals $code $half [lindex $starts 1] 200 $measures]

    set results [bench::simulate $name {
        benches/vdum_ladder.spice
    } $body]
    if {$name eq "retention"} {
        bench::settle_figure $results
    }

    set outcome [dict create]
    dict for {hold series} $read_series {
        set samples {}
        set ones {}
        set zeros {}
        foreach index $series {
            lappend samples [list [bench::get $results q_one$index] 1] [list [bench::get $results q_zero$index] 0]
            lappend ones [list [bench::get $results rbl_one$index] [bench::get $results rbld_one$index]]
            lappend zeros [list [bench::get $results rbl_zero$index] [bench::get $results rbld_zero$index]]
        }
        set correct [measure::count_correct $samples $vdd]
        dict set outcome $hold [list $correct [expr {$correct == [llength $samples]}] \
            [measure::worst_one $ones] [measure::worst_zero $zeros]]
    }
    return $outcome
}

proc millivolts {volts} {
    return [format %.1f [expr {1000.0 * $volts}]]
}

set outcome [sweep retention $holds]
set points {}
dict for {hold result} $outcome {
    lassign $result correct passed one zero
    bench::figure correct_at_${hold}us $correct
    bench::figure margin_one_at_${hold}us_mv [millivolts $one]
    bench::figure margin_zero_at_${hold}us_mv [millivolts $zero]
    lappend points [list $hold $passed]
}
lassign [measure::retention $points] retention no_failure
bench::figure retention_us $retention
bench::figure margin_one_20us_mv [millivolts [lindex [dict get $outcome 20] 2]]
bench::figure sweep_ended_without_failure $no_failure
bench::figure vdum_code $code

# finer sweep between the last passing and the first failing hold
if {$step eq ""} {
    exit 0
}
lassign [measure::sweep_edges $points] last_pass first_fail
if {$first_fail eq ""} {
    set first_fail none
} else {
    set fine [measure::refine_points $last_pass $first_fail $step]
    if {[llength $fine] > 0} {
        dict for {hold result} [sweep retention_fine $fine] {
            lassign $result correct passed one
            set name [string map {. p} $hold]
            bench::figure fine_correct_at_${name}us $correct
            bench::figure fine_margin_one_at_${name}us_mv [millivolts $one]
            lappend points [list $hold $passed]
        }
    }
    lassign [measure::sweep_edges $points] last_pass first_fail later
    bench::figure passes_after_first_failure $later
}
bench::figure last_pass_us $last_pass
if {$first_fail ne "none"} {
    bench::figure first_fail_us $first_fail
}
set seed none
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set seed $::env(SIGNOFF_SEED)
}
set channel [open [file join [bench::setting DIR] retention_record.txt] w]
puts $channel [list [bench::setting CORNER] [bench::setting TEMP] $seed $last_pass $first_fail \
    [millivolts [lindex [dict get $outcome 20] 2]] $step]
close $channel
