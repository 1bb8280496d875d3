# Tests of the supply-current bench's split of VDD into one pin per block
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches current.tcl]

set blocks {
    {VDD_CONTROL XCTL}
    {VDD_RWL {XRD0 XRD1}}
    {VDD_WWL XWD0}
    {VDD_COLUMNS XCOL0}
}
set top {* top
.subckt top A Y
+ VWH VDD VSS
* control
XCTL A S0 S1
+ VDD VSS control
XRD0 S0 R0 VDD VSS rwl_driver
xrd1 S1 R1 vdd VSS rwl_driver
XWD0 S0 W0 VDD VWH VSS wwl_driver
XCOL0 R0 R1 W0
+ Y VDD VSS column
XDEC VDD_LOCAL VSS cparasitic c=1f
.ends top
.subckt other A VDD VSS
XI A Y VDD VSS inv
.ends other
}
set split {* top
.subckt top_split A Y
+ VWH VDD_CONTROL VDD_RWL VDD_WWL VDD_COLUMNS VSS
* control
XCTL A S0 S1
+ VDD_CONTROL VSS control
XRD0 S0 R0 VDD_RWL VSS rwl_driver
xrd1 S1 R1 VDD_RWL VSS rwl_driver
XWD0 S0 W0 VDD_WWL VWH VSS wwl_driver
XCOL0 R0 R1 W0
+ Y VDD_COLUMNS VSS column
XDEC VDD_LOCAL VSS cparasitic c=1f
.ends top_split
.subckt other A VDD VSS
XI A Y VDD VSS inv
.ends other
}

# split top
test split-1 "each block's VDD token gets its pin, and nothing else changes" {
    expr {[current::split_supply $top top_split $blocks top] eq $split}
} 1
test split-2 "a missing block instance is an error" -body {
    current::split_supply [string map {"xrd1 S1 R1 vdd VSS rwl_driver\n" ""} $top] top_split $blocks top
} -returnCodes error -match glob -result "*no XRD1*"
test split-3 "an instance in no block that uses VDD is an error" -body {
    current::split_supply [string map {XDEC XRD2 VDD_LOCAL VDD} $top] top_split $blocks top
} -returnCodes error -match glob -result "*xrd2 uses VDD*"
test split-4 "VDD on the continuation line of an unknown instance is an error" -body {
    current::split_supply [string map {"XCOL0 R0" "XGARBLED R0"} $top] top_split $blocks top
} -returnCodes error -match glob -result "*xgarbled uses VDD*"
test split-5 "a block instance without VDD is an error" -body {
    current::split_supply [string map {"W0 VDD VWH" "W0 VWH VWH"} $top] top_split $blocks top
} -returnCodes error -match glob -result "*XWD0 has no VDD*"
test split-6 "a netlist without the top is an error" -body {
    current::split_supply [string map {".subckt top " ".subckt tip "} $top] top_split $blocks top
} -returnCodes error -match glob -result "*no subcircuit top*"

# bench netlist
set bench {vdd vdd 0 pwl(0 0 15n {vdd})
vwh vwh 0 pwl(0 0 15n {vwh})
xtop a y vwh vdd 0 top
xload y 0 vdd 0 buf}
test bench-1 "the macro moves to one source per block, each with vdd's waveform" {
    current::split_bench $bench top_split {vdd_a vdd_b} top
} {vdd vdd 0 pwl(0 0 15n {vdd})
vdd_a vdd_a 0 pwl(0 0 15n {vdd})
vdd_b vdd_b 0 pwl(0 0 15n {vdd})
vwh vwh 0 pwl(0 0 15n {vwh})
xtop a y vwh vdd_a vdd_b 0 top_split
xload y 0 vdd 0 buf}
test bench-2 "a bench netlist without the vdd source is an error" -body {
    current::split_bench [string map {"vdd vdd 0" "vdd vdd2 0"} $bench] top_split {vdd_a} top
} -returnCodes error -match glob -result "*0 sources 'vdd vdd 0'*"

cleanupTests
