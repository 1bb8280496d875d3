# Tests of the benches' own measurement code
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches lib sequence.tcl]

# read checks
test read-1 "a '1' at 95% of the rail is correct" {
    measure::read_correct 1.14 1 1.2
} 1
test read-2 "a '1' at 85% of the rail is wrong" {
    measure::read_correct 1.02 1 1.2
} 0
test read-3 "a '0' at 5% is correct, at 15% wrong" {
    list [measure::read_correct 0.06 0 1.2] [measure::read_correct 0.18 0 1.2]
} {1 0}
test read-4 "a swapped expectation fails the read" {
    measure::read_correct 0.0 1 1.2
} 0
test read-5 "a garbled sample is an error" -body {
    measure::read_correct nan? 1 1.2
} -returnCodes error -match glob -result "*not a number*"
test read-6 "an expected value other than 0 or 1 is an error" -body {
    measure::read_correct 1.2 2 1.2
} -returnCodes error -match glob -result "*not 0 or 1*"
test count-1 "counting: three of four correct" {
    measure::count_correct {{1.19 1} {0.01 0} {0.6 1} {0.0 0}} 1.2
} 3
test count-2 "no samples is an error, never a zero" -body {
    measure::count_correct {} 1.2
} -returnCodes error -match glob -result "*no read samples*"

# storage levels
test level-1 "a '1' 0.1 V under VDD is fresh, 0.2 V under is not" {
    list [measure::level_fresh 1.10 1 1.2] [measure::level_fresh 1.00 1 1.2]
} {1 0}
test level-2 "a '0' at 0.05 V is fresh, at 0.15 V not, and a swapped bit fails" {
    list [measure::level_fresh 0.05 0 1.2] [measure::level_fresh 0.15 0 1.2] [measure::level_fresh 1.15 0 1.2]
} {1 0 0}
test level-3 "a garbled level is an error" -body {
    measure::level_fresh {} 1 1.2
} -returnCodes error -match glob -result "*not a number*"

test extremes-1 "the lowest '1' and the highest '0', whatever the order" {
    list [measure::level_extremes {{1.18 1} {0.02 0} {1.12 1} {0.05 0}}] \
        [measure::level_extremes {{0.05 0} {1.12 1} {0.02 0} {1.18 1}}]
} {{1.12 0.05} {1.12 0.05}}
test extremes-2 "a '1' below a '0' is still reported as it is" {
    measure::level_extremes {{0.3 1} {0.6 0}}
} {0.3 0.6}
test extremes-3 "one data value missing is an error" -body {
    measure::level_extremes {{1.18 1} {1.1 1}}
} -returnCodes error -match glob -result "*both data values*"
test extremes-4 "a garbled level or bit is an error" -body {
    list [catch {measure::level_extremes {{x 1} {0.0 0}}}] [catch {measure::level_extremes {{1.1 2} {0.0 0}}}] \
        [catch {measure::level_extremes {{1.1} {0.0 0}}}]
} -result {1 1 1}

# margins
proc mv {volts} {format %.1f [expr {1000.0 * $volts}]}
test margin-1 "worst margin picks the smaller side, in both orders" {
    list [mv [measure::worst_margin {{0.80 0.40}} {{0.05 0.40}}]] \
         [mv [measure::worst_margin {{0.60 0.40}} {{0.05 0.40}}]]
} {350.0 200.0}
test margin-2 "a '1' below RBLD gives a negative margin" {
    mv [measure::worst_margin {{0.30 0.40}} {{0.05 0.40}}]
} -100.0
test margin-3 "the worst of several reads is taken, wherever it stands" {
    list [mv [measure::worst_margin {{0.8 0.4} {0.5 0.4}} {{0.0 0.4}}]] \
         [mv [measure::worst_margin {{0.5 0.4} {0.8 0.4}} {{0.0 0.4}}]]
} {100.0 100.0}
test margin-4 "one data value missing is an error" -body {
    measure::worst_margin {{0.8 0.4}} {}
} -returnCodes error -match glob -result "*both data values*"

test margin-5 "a '1' margin is RBL minus RBLD, the worst over the cells, in either order" {
    list [mv [measure::worst_one {{0.70 0.40} {0.55 0.40}}]] \
         [mv [measure::worst_one {{0.55 0.40} {0.70 0.40}}]]
} {150.0 150.0}
test margin-6 "a '1' drooped below RBLD gives a negative '1' margin, and a '0' margin is RBLD minus RBL" {
    list [mv [measure::worst_one {{0.35 0.40}}]] [mv [measure::worst_zero {{0.05 0.40} {0.10 0.40}}]]
} {-50.0 300.0}
test margin-7 "no reads, or a garbled read, is an error" -body {
    measure::worst_one {}
} -returnCodes error -match glob -result "*no '1' reads*"
test margin-8 "a failed measure in a read is an error" -body {
    measure::worst_one {{0.7 failed}}
} -returnCodes error -match glob -result "*not a number*"
test margin-9 "a read with one value is an error" -body {
    measure::worst_zero {{0.05}}
} -returnCodes error -match glob -result "*not {rbl rbld}*"

# access
test access-1 "access counts only reads where Q changed, and takes the slowest" {
    measure::access {{100.0 105.5 1} {120.0 130.0 0} {140.0 146.0 1}}
} 6.0
test access-2 "slowest first or last gives the same answer" {
    list [measure::access {{0 6 1} {20 25 1}}] [measure::access {{20 25 1} {0 6 1}}]
} {6 6}
test access-3 "no changing read is an error" -body {
    measure::access {{0 5 0}}
} -returnCodes error -match glob -result "*no read changed Q*"
test access-4 "Q before RWL (swapped edges) is an error" -body {
    measure::access {{10.0 4.0 1}}
} -returnCodes error -match glob -result "*before RWL*"

# retention
test retention-1 "last passing hold before the first failure" {
    measure::retention {{10 1} {20 1} {40 0} {80 1}}
} {20 0}
test retention-2 "order of the points does not matter" {
    measure::retention {{80 1} {40 0} {20 1} {10 1}}
} {20 0}
test retention-3 "first point failing gives 0" {
    measure::retention {{10 0} {20 1}}
} {0 0}
test retention-4 "a sweep with no failure says so" {
    measure::retention {{10 1} {200 1}}
} {200 1}
test retention-5 "a garbled verdict is an error" -body {
    measure::retention {{10 yes}}
} -returnCodes error -match glob -result "*verdict*"
test retention-6 "no points is an error" -body {
    measure::retention {}
} -returnCodes error -match glob -result "*no retention points*"

test hold-1 "hold points grow by at most 25% from 20 us to past 200 us" {
    measure::hold_points 20 200 1.25
} {20 25 31 38 47 58 72 90 112 140 175 218}
test hold-2 "no neighbouring hold points lie more than 25% apart" {
    set points [measure::hold_points 20 200 1.25]
    set widest 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set widest [expr {max($widest, double($b) / $a)}]
    }
    list [expr {$widest <= 1.25}] [expr {[lindex $points end] > 200}]
} {1 1}
test hold-3 "a ratio that does not grow is an error" -body {
    measure::hold_points 20 200 1.0
} -returnCodes error -match glob -result "*ratio above 1*"
test hold-4 "a garbled first hold is an error" -body {
    measure::hold_points twenty 200 1.25
} -returnCodes error -match glob -result "*not a number*"
test edges-1 "edges of a sweep in any order, with a pass after the first failure counted" {
    list [measure::sweep_edges {{20 1} {25 1} {31 0} {38 1} {47 0}}] \
         [measure::sweep_edges {{47 0} {38 1} {31 0} {25 1} {20 1}}]
} {{25 31 1} {25 31 1}}
test edges-2 "no failure leaves the first failing hold empty, a failing first hold gives 0" {
    list [measure::sweep_edges {{20 1} {218 1}}] [measure::sweep_edges {{20 0} {25 0}}]
} {{218 {} 0} {0 20 0}}
test edges-3 "a garbled verdict is an error" -body {
    measure::sweep_edges {{20 1} {25 maybe}}
} -returnCodes error -match glob -result "*verdict*"
test refine-1 "refining fills the gap in steps from the passing hold, both ends left out" {
    list [measure::refine_points 90 112 4] [measure::refine_points 0 20 5]
} {{94 98 102 106 110} {5 10 15}}
test refine-2 "a step that lands on the failing hold leaves it out" {
    measure::refine_points 90 100 5
} {95}
test refine-3 "swapped edges are an error" -body {
    measure::refine_points 112 90 2
} -returnCodes error -match glob -result "*not after*"
test refine-4 "a missing step is an error" -body {
    measure::refine_points 90 112 {}
} -returnCodes error -match glob -result "*not a number*"

# trim
# margins per code are {'0' margin, '1' margin after the hold}
test trim-1 "trim maximises the worse margin" {
    measure::trim_choice {0 {0.10 0.50} 1 {0.20 0.40} 2 {0.30 0.30} 3 {0.40 0.20}}
} {2 0.3}
test trim-2 "the answer does not depend on the order of the codes" {
    measure::trim_choice {3 {0.40 0.20} 2 {0.30 0.30} 1 {0.20 0.40} 0 {0.10 0.50}}
} {2 0.3}
test trim-3 "a tie goes to the lower code" {
    measure::trim_choice {5 {0.3 0.2} 4 {0.2 0.3}}
} {4 0.2}
test trim-4 "a garbled margin is an error" -body {
    measure::trim_choice {0 {0.3}}
} -returnCodes error -match glob -result "*margins*"
test trim-5 "a held '1' that has lost 200 mV moves the choice two codes down" {
    set fresh {}
    set held {}
    for {set code 0} {$code < 8} {incr code} {
        set zero [expr {0.10 + 0.05 * $code}]
        dict set fresh $code [list $zero [expr {0.60 - 0.05 * $code}]]
        dict set held $code [list $zero [expr {0.40 - 0.05 * $code}]]
    }
    list [measure::trim_choice $fresh] [measure::trim_choice $held]
} {{5 0.35} {3 0.25}}
test trim-6 "a '0' below RBLD (negative margin) is never chosen over a positive worse margin" {
    measure::trim_choice {0 {-0.05 0.60} 1 {0.02 0.50}}
} {1 0.02}
test trim-7 "the worse side decides, not the sum or the better side" {
    list [measure::trim_choice {0 {0.05 0.90} 1 {0.30 0.32}}] \
         [measure::trim_choice {0 {0.90 0.05} 1 {0.32 0.30}}]
} {{1 0.3} {1 0.3}}
test trim-8 "no codes is an error" -body {
    measure::trim_choice {}
} -returnCodes error -match glob -result "*no trim codes*"
test trim-9 "a margin that is not a number is an error" -body {
    measure::trim_choice {0 {0.2 failed}}
} -returnCodes error -match glob -result "*not a number*"
test trim-10 "a code outside the ladder is an error" -body {
    measure::trim_choice {8 {0.2 0.2}}
} -returnCodes error -match glob -result "*not one of 0 to 7*"
test trim-11 "a '1' reserve of 0.1 V moves a linear ladder one code down" {
    set margins {}
    for {set code 0} {$code < 8} {incr code} {
        dict set margins $code [list [expr {0.10 + 0.05 * $code}] [expr {0.60 - 0.05 * $code}]]
    }
    lassign [measure::trim_choice $margins 0.1] code margin
    list [measure::trim_choice $margins] $code [format %.4f $margin]
} {{5 0.35} 4 0.3000}
test trim-12 "the reserve comes off the '1' side, not the '0' side" {
    list [measure::trim_choice {0 {0.30 0.60} 1 {0.40 0.45}}] \
         [measure::trim_choice {0 {0.30 0.60} 1 {0.40 0.45}} 0.2]
} {{1 0.4} {0 0.3}}
test trim-13 "a negative reserve is an error" -body {
    measure::trim_choice {0 {0.2 0.2}} -0.1
} -returnCodes error -match glob -result "*negative*"
test trim-14 "a reserve that is not a number is an error" -body {
    measure::trim_choice {0 {0.2 0.2}} abc
} -returnCodes error -match glob -result "*not a number*"

# ladder taps
test tap-1 "taps of the committed ladder" {
    list [bench::tap_ratio 0] [format %.4f [expr {[bench::tap_ratio 7] - [bench::tap_ratio 6]}]]
} {0.3996 0.0370}
test tap-2 "a tap outside the ladder is an error" -body {
    bench::tap_ratio 8
} -returnCodes error -match glob -result "*not one of 0 to 7*"

# trim table
set cases [file join $here cases]
test table-1 "the committed table reads" {
    set table [bench::read_trim_table [file join $here .. trim vdum_trim.txt]]
    lsort [dict keys $table]
} {ff fs sf ss tt}
test table-2 "a garbled table is an error" -body {
    bench::read_trim_table [file join $cases trim_garbled.txt]
} -returnCodes error -match glob -result "*garbled*"
test table-3 "a missing table is an error" -body {
    bench::read_trim_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result "*missing*"
test table-4 "a code outside 0 to 7 is an error" -body {
    bench::read_trim_table [file join $cases trim_range.txt]
} -returnCodes error -match glob -result "*outside 0 to 7*"

# simulator output
test results-1 "results parse" {
    bench::parse_results "junk\nRESULT margin_1 0.25\nRESULT q3 1.19e+00\n"
} {margin_1 0.25 q3 1.19e+00}
test results-2 "a failed measure fails the bench" -body {
    bench::parse_results "meas tran t1 when v(q)=0.6 rise=1 failed!\nRESULT x 1\n"
} -returnCodes error -match glob -result "*failed*"
test results-3 "a value that is not a number fails" -body {
    bench::parse_results "RESULT x nan?\n"
} -returnCodes error -match glob -result "*not a number*"
test results-4 "no result at all fails" -body {
    bench::parse_results "ngspice finished\n"
} -returnCodes error -match glob -result "*no result*"
test results-5 "timestep too small fails" -body {
    bench::parse_results "doAnalyses: TRAN:  Timestep too small\nRESULT x 1\n"
} -returnCodes error -match glob -result "*imestep too small*"

# sources
test pwl-1 "a PWL interval rises and falls at the given times" {
    sequence::pwl {{10 20}} 1.2
} {pwl(0 0 10.0000n 0 10.1000n 1.2 20.0000n 1.2 20.1000n 0)}
test pwl-2 "overlapping intervals are an error" -body {
    sequence::pwl {{10 20} {15 30}} 1.2
} -returnCodes error -match glob -result "*overlaps*"
test pwl-3 "touching intervals merge" {
    sequence::merge {{37 57} {17 37}}
} {{17 57}}
test held-1 "a level holds from the previous change to its own, and is low after the last" {
    sequence::held_levels 1.0 {{0 21} {1 40.6} {1 61} {0 80.4} {1 101}}
} {{21 61} {80.4 101}}
test held-2 "a change that does not follow the previous one is an error" -body {
    sequence::held_levels 1.0 {{1 21} {0 20.9}}
} -returnCodes error -match glob -result "*does not follow*"
test held-3 "a garbled level or time is an error" -body {
    list [catch {sequence::held_levels 1.0 {{2 21}}}] [catch {sequence::held_levels 1.0 {{1 x}}}] \
        [catch {sequence::held_levels 1.0 {{1}}}]
} -result {1 1 1}

# input window placement
test placement-1 "setup is clock minus input, hold is input minus clock" {
    set placed [measure::window_placement {{setup 100.0 99.62} {hold 120.0 120.37}} 0.4 0.4 0.1]
    list [format %.3f [dict get $placed setup]] [format %.3f [dict get $placed hold]] [dict get $placed misplaced]
} {0.380 0.370 0}
test placement-2 "the loosest edge of each side, in either order" {
    set one [measure::window_placement {{setup 100 99.7} {setup 120 119.65} {hold 100 100.2} {hold 120 120.28}} 0.4 0.3 0.2]
    set two [measure::window_placement {{hold 120 120.28} {setup 120 119.65} {hold 100 100.2} {setup 100 99.7}} 0.4 0.3 0.2]
    list [format %.2f [dict get $one setup]] [format %.2f [dict get $one hold]] \
        [format %.2f [dict get $two setup]] [format %.2f [dict get $two hold]]
} {0.35 0.28 0.35 0.28}
test placement-3 "an edge beyond its limit or far inside it is misplaced; a swapped side is seen" {
    list [dict get [measure::window_placement {{setup 100 99.55} {hold 100 100.25}} 0.4 0.4 0.1] misplaced] \
        [dict get [measure::window_placement {{setup 100 99.9} {hold 100 100.35}} 0.4 0.4 0.1] misplaced] \
        [dict get [measure::window_placement {{hold 100 99.62} {setup 100 100.38}} 0.4 0.4 0.1] misplaced]
} {2 1 2}
test placement-4 "a side without edges is an error, never a zero" -body {
    measure::window_placement {{setup 100 99.62}} 0.4 0.4 0.1
} -returnCodes error -match glob -result "*no hold edge*"
test placement-5 "a garbled edge, side or time is an error" -body {
    list [catch {measure::window_placement {{setup 100} {hold 100 100.4}} 0.4 0.4 0.1}] \
        [catch {measure::window_placement {{late 100 99.6} {hold 100 100.4}} 0.4 0.4 0.1}] \
        [catch {measure::window_placement {{setup 100 failed} {hold 100 100.4}} 0.4 0.4 0.1}] \
        [catch {measure::window_placement {{setup 100 99.6} {hold 100 100.4}} x 0.4 0.1}]
} -result {1 1 1 1}

# VDUM settling, kick and spread
test settle-1 "10 nA still flowing into VDUM behind 32 kOhm puts it 0.32 mV low" {
    format %.3e [measure::settle_distance 10e-9 32e3]
} -3.200e-04
test settle-2 "a current out of VDUM puts it high" {
    format %.3e [measure::settle_distance -25e-9 32e3]
} 8.000e-04
test settle-3 "a garbled current or a resistance of zero is an error" -body {
    list [catch {measure::settle_distance failed 32e3}] [catch {measure::settle_distance 1e-9 0}]
} -result {1 1}
test settle-4 "a missing resistance is an error" -body {
    measure::settle_distance 1e-9 ""
} -returnCodes error -match glob -result "*not a number*"
test kick-1 "the largest kick of three reads, in either order" {
    list [format %.3f [measure::largest_kick {{0.600 0.612} {0.601 0.631} {0.600 0.605}}]] \
        [format %.3f [measure::largest_kick {{0.600 0.605} {0.600 0.612} {0.601 0.631}}]]
} {0.030 0.030}
test kick-2 "a VDUM that falls at SE gives a negative kick, not its size" {
    format %.3f [measure::largest_kick {{0.620 0.600}}]
} -0.020
test kick-3 "no samples, a garbled or a short sample is an error" -body {
    list [catch {measure::largest_kick {}}] [catch {measure::largest_kick {{0.6 x}}}] \
        [catch {measure::largest_kick {{0.6}}}]
} -result {1 1 1}
test spread-1 "lowest, mean and highest in either order" {
    set result {}
    foreach levels {{0.40 0.38 0.45} {0.45 0.40 0.38}} {
        lassign [measure::spread $levels] lowest mean highest
        lappend result [format "%.2f %.3f %.2f" $lowest $mean $highest]
    }
    set result
} {{0.38 0.410 0.45} {0.38 0.410 0.45}}
test spread-2 "no levels or a garbled level is an error" -body {
    list [catch {measure::spread {}}] [catch {measure::spread {0.4 n/a}}]
} -result {1 1}

# VDUM decoupling line of the top netlist
test decap-1 "the decoupling MIM is found with its size" {
    bench::vdum_decap "XCTL CLK A0 control\nXVDUMDEC VDUM VSS cap_cmim w=40u l=40u\nXCOL0 RWL0 VDUM VDD VSS column"
} {xvdumdec {w=40u l=40u}}
test decap-2 "a netlist without it, or with two, is an error" -body {
    list [catch {bench::vdum_decap "XCTL CLK A0 control"}] \
        [catch {bench::vdum_decap "XA VDUM VSS cap_cmim w=4u l=4u\nXB VDUM VSS cap_cmim w=4u l=4u"}]
} -result {1 1}
test decap-3 "a garbled size or a MIM to another net is an error" -body {
    list [catch {bench::vdum_decap "XA VDUM VSS cap_cmim w=big l=4u"}] \
        [catch {bench::vdum_decap "XA VDUM VDD cap_cmim w=4u l=4u"}]
} -result {1 1}
test decap-4 "the product's top netlist holds exactly one" {
    llength [bench::vdum_decap]
} 2

# decision threshold in the column
test decision-1 "Q near a rail decides, between the rails it does not" {
    list [measure::decision 1.15 1.2] [measure::decision 0.05 1.2] [measure::decision 0.6 1.2]
} {1 0 none}
test decision-2 "a garbled Q is an error" -body {
    measure::decision ? 1.2
} -returnCodes error -match glob -result "*not a number*"

set threshold_reads {
    {-0.030 1 0} {-0.020 0 0} {0.004 0 0} {0.012 0 1}
    {0.025 1 1} {0.030 0 1} {-0.025 0 0} {0.021 1 1}
}
test band-1 "a flip between +4 and +12 mV gives a band of 4 mV and each group's edges" {
    set result [measure::decision_band $threshold_reads 0.02]
    lmap key {band below_0 above_0 below_1 above_1} {format %.3f [dict get $result $key]}
} {0.004 0.004 0.012 -0.030 0.021}
test band-2 "a '1' read at -15 mV after a '1' widens the band to 15 mV, in either order" {
    set reads [concat $threshold_reads {{-0.015 1 1}}]
    list [format %.3f [dict get [measure::decision_band $reads 0.02] band]] \
        [format %.3f [dict get [measure::decision_band [lreverse $reads] 0.02] band]] \
        [format %.3f [dict get [measure::decision_band $reads 0.02] above_1]]
} {0.015 0.015 -0.015}
test band-3 "a '0' read at +18 mV gives 18 mV, not its negative" {
    format %.3f [dict get [measure::decision_band [concat $threshold_reads {{0.018 0 0}}] 0.02] band]
} 0.018
test band-4 "a read with no decision fails both ways" {
    format %.3f [dict get [measure::decision_band [concat $threshold_reads {{-0.022 0 none}}] 0.02] band]
} 0.022
test band-5 "a group whose reads do not reach -20 mV is an error" -body {
    measure::decision_band {{-0.030 1 0} {0.025 1 1} {-0.010 0 0} {0.030 0 1}} 0.02
} -returnCodes error -match glob -result "*after a '0' span -10.0 to 30.0 mV*"
test band-6 "no reads, a short read or a garbled decision is an error" -body {
    list [catch {measure::decision_band {} 0.02}] [catch {measure::decision_band {{0.01 0}} 0.02}] \
        [catch {measure::decision_band {{0.01 0 2}} 0.02}]
} -result {1 1 1}
test levels-1 "levels for target differences from a line through the map, far points left out" {
    set map {{0.30 -0.200} {0.40 0.001} {0.35 -0.101} {0.45 0.099} {0.20 -0.330} {0.80 0.300}}
    lmap level [measure::levels_for $map {0.0 -0.05} 0.15] {format %.3f $level}
} {0.400 0.375}
test levels-2 "scattered rows are averaged, in any order" {
    set map {{0.35 -0.080} {0.40 -0.020} {0.45 0.120} {0.50 0.180}}
    list [format %.4f [measure::levels_for $map 0.0 0.2]] [format %.4f [measure::levels_for [lreverse $map] 0.0 0.2]]
} {0.3978 0.3978}
test levels-3 "too few points near zero, a falling map or a garbled point is an error" -body {
    list [catch {measure::levels_for {{0.3 -0.3} {0.4 0.01} {0.5 0.3}} 0.0 0.1}] \
        [catch {measure::levels_for {{0.3 0.1} {0.4 0.0} {0.5 -0.1}} 0.0 0.2}] \
        [catch {measure::levels_for {{0.3 x} {0.4 0.0} {0.5 0.1}} 0.0 0.2}]
} -result {1 1 1}

cleanupTests
