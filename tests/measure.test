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

# trim
test trim-1 "trim maximises the worse margin" {
    measure::trim_choice {0 {0.50 0.10} 1 {0.40 0.20} 2 {0.30 0.30} 3 {0.20 0.40}}
} {2 0.3}
test trim-2 "the answer does not depend on the order of the codes" {
    measure::trim_choice {3 {0.20 0.40} 2 {0.30 0.30} 1 {0.40 0.20} 0 {0.50 0.10}}
} {2 0.3}
test trim-3 "a tie goes to the lower code" {
    measure::trim_choice {5 {0.3 0.2} 4 {0.2 0.3}}
} {4 0.2}
test trim-4 "a garbled margin is an error" -body {
    measure::trim_choice {0 {0.3}}
} -returnCodes error -match glob -result "*margins*"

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

cleanupTests
