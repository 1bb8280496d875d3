#!/usr/bin/env tclsh
# refresh_controller through the stock ORFS flow on ihp-sg13g2, run from the project's root

proc fail {message} {
    puts stderr "refresh_flow: $message"
    exit 1
}

# project, kit and tools
set root [pwd]
set config [file join $root flow config.mk]
set sdc [file join $root flow refresh_controller.sdc]
foreach file [list $config $sdc [file join $root rtl refresh_controller.sv]] {
    if {![file exists $file]} { fail "$file is missing" }
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the ORFS Makefile"
}
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set slow_lib [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach tool {make timeout yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
foreach folder {logs objects reports results home tmp} {
    file delete -force [file join $run $folder]
}
file mkdir [file join $run home] [file join $run tmp]
file attributes [file join $run tmp] -permissions 0700
cd $run

# KLayout keeps its settings under HOME, Yosys its Liberty cache under TMPDIR and the image writer
# its runtime files under XDG_RUNTIME_DIR, so all three point into the run folder.
set env(HOME) [file join $run home]
set env(TMPDIR) [file join $run tmp]
set env(XDG_RUNTIME_DIR) [file join $run tmp]

# synthesis, then the rest to final
set start [clock seconds]
set flow_log [file join $run flow.log]
file delete $flow_log
set flow [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$run NUM_CORES=3]

proc stopped {} {
    global flow_log
    catch {exec tail -n 30 $flow_log >@ stderr}
    fail "the flow stopped, see $flow_log"
}

# Synthesis takes about 10 s, so one still running after 4 minutes has hung (Yosys once sat waiting
# on ABC until the bench's time-out). timeout ends it with its whole process group, Yosys and ABC
# included, and synthesis runs once more.
set synthesis_limit 240
foreach attempt {1 2} {
    set began [clock seconds]
    if {![catch {exec timeout -k 10 $synthesis_limit {*}$flow synth >>& $flow_log} message options]} break
    set seconds [expr {[clock seconds] - $began}]
    if {[lindex [dict get $options -errorcode] end] ni {124 137}} { stopped }
    if {$attempt == 2} { fail "synthesis hung again after $seconds s, see $flow_log" }
    puts "refresh_flow: synthesis hung after $seconds s, retried"
    if {[catch {exec {*}$flow clean_synth >>& $flow_log}]} { stopped }
}

if {[catch {exec {*}$flow finish >>& $flow_log}]} { stopped }
set minutes [expr {([clock seconds] - $start) / 60.0}]

set results [file join $run results ihp-sg13g2 refresh_controller base]
set logs [file join $run logs ihp-sg13g2 refresh_controller base]
foreach file [list $results/6_final.odb $results/6_final.spef $logs/5_2_route.json] {
    if {![file exists $file]} { fail "the flow left no [file tail $file]" }
}

# sign-off timing, one corner per session
set report_script [file join $run refresh_report.tcl]
set handle [open $report_script w]
puts $handle {
    read_liberty $::env(REPORT_LIBERTY)
    read_db $::env(REPORT_ODB)
    read_sdc $::env(REPORT_SDC)
    set_propagated_clock [all_clocks]
    read_spef $::env(REPORT_SPEF)
    puts "report slack [sta::worst_slack -$::env(REPORT_CHECK)]"

    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        if {![[$instance getMaster] isFiller]} { incr cells }
    }
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    puts "report cells $cells"
    puts "report core [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]"
}
close $handle

set env(REPORT_ODB) $results/6_final.odb
set env(REPORT_SPEF) $results/6_final.spef
set env(REPORT_SDC) $sdc

proc report {corner liberty check} {
    global env run report_script
    set env(REPORT_LIBERTY) $liberty
    set env(REPORT_CHECK) $check
    set log [file join $run report_$corner.log]
    if {[catch {exec openroad -no_splash -threads 3 -exit $report_script >& $log}]} {
        fail "the $corner timing session stopped, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name {slack cells core} {
        if {![regexp -line "^report $name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $name in $log"
        }
        dict set figures $name $value
    }
    # OpenSTA reports an infinite slack when nothing is constrained.
    if {abs([dict get $figures slack]) > 1e6} { fail "no constrained $check path at the $corner corner" }
    return $figures
}

set slow [report slow $slow_lib max]
set fast [report fast $fast_lib min]

# router's final count
set handle [open $logs/5_2_route.json]
set metrics [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations]} {
    fail "no DRC count in $logs/5_2_route.json"
}

puts [format "setup_slack_ns = %.3f" [dict get $slow slack]]
puts [format "hold_slack_ns = %.3f" [dict get $fast slack]]
puts "route_violations = $violations"
puts "cells = [dict get $slow cells]"
puts [format "core_area_um2 = %.1f" [dict get $slow core]]
puts [format "flow took %.1f minutes" $minutes]
