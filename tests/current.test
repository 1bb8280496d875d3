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

# column split between sense amplifier and write driver
set schematic_column {.subckt column RWL0 Q
+ VDUM VDD VSS
* cells
XC0 WWL0 WBL RWL0 RBL VSS gc3t_cell
XS SEN RBL RBLD Q VDD VSS gc_sense_amp
XW WB DL Q WBL VDD VSS write_driver
.ends column}
set extracted_column {.subckt column RWL0 Q VDUM VDD VSS
X0 wbl WWL0 xc0_sn VSS sg13_hv_nmos w=0.3u l=0.6u
X1 xs_enb SEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 Q xs_qb VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 xw_m xw_wbb Q VDD sg13_lv_pmos w=0.3u l=0.13u
X4 wbl xw_mb VDD
+ VDD sg13_lv_pmos w=1.2u l=0.13u
X5 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.2u
C0 VDD xw_mb 0.2f
C1 VDD SEN 0.5f
.ends column}
test column-1 "schematic: the amplifier and the driver each get their own VDD port" {
    current::split_column $schematic_column column_split
} {.subckt column_split RWL0 Q VDUM VDD_SA VDD_WD VSS
XC0 WWL0 WBL RWL0 RBL VSS gc3t_cell
XS SEN RBL RBLD Q VDD_SA VSS gc_sense_amp
XW WB DL Q WBL VDD_WD VSS write_driver
.ends column_split}
test column-2 "extracted: devices go by their inner nets, dummies and foreign caps to the amplifier" {
    current::split_column $extracted_column column_split
} {.subckt column_split RWL0 Q VDUM VDD_SA VDD_WD VSS
X0 wbl WWL0 xc0_sn VSS sg13_hv_nmos w=0.3u l=0.6u
X1 xs_enb SEN VDD_SA VDD_SA sg13_lv_pmos w=0.5u l=0.13u
X2 Q xs_qb VDD_SA VDD_SA sg13_lv_pmos w=1u l=0.13u
X3 xw_m xw_wbb Q VDD_WD sg13_lv_pmos w=0.3u l=0.13u
X4 wbl xw_mb VDD_WD VDD_WD sg13_lv_pmos w=1.2u l=0.13u
X5 VDD_SA VDD_SA VDD_SA VDD_SA sg13_lv_pmos w=1u l=0.2u
C0 VDD_WD xw_mb 0.2f
C1 VDD_SA SEN 0.5f
.ends column_split}
test column-3 "a VDD device of both blocks or of neither is an error" -body {
    list [catch {current::split_column [string map {"X2 Q xs_qb" "X2 xw_m xs_qb"} $extracted_column] column_split} first] \
        [catch {current::split_column [string map {"X2 Q xs_qb" "X2 Q DL"} $extracted_column] column_split} second] \
        [string match "*2 blocks own*" $first] [string match "*0 blocks own*" $second]
} -result {1 1 1 1}
test column-4 "no column, or one without a VDD port, is an error" -body {
    list [catch {current::split_column [string map {".ends column" ""} $extracted_column] column_split}] \
        [catch {current::split_column [string map {"VDUM VDD VSS" "VDUM VSS"} $extracted_column] column_split}]
} -result {1 1}
test column-5 "the split top's columns take the split column, and a top without them is an error" -body {
    list [current::split_instances "XCOL0 R0\n+ Y VDD_SA VDD_WD VSS column\nXRD0 S0 R0 VDD_RWL VSS rwl_driver" column_split] \
        [catch {current::split_instances "XCOL0 R0 Y VDD_COLUMNS VSS column" column_split}]
} -result {{XCOL0 R0
+ Y VDD_SA VDD_WD VSS column_split
XRD0 S0 R0 VDD_RWL VSS rwl_driver} 1}

cleanupTests
