# Tests of the macro bench's storage-node lookup
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib macro.tcl]

set schematic {
.subckt column RWL0 RWL1 WWL0 WWL1 RWLD PRE SEN WB DL Q VDUM VDD VSS
XC0 WWL0 WBL RWL0 RBL VSS gc3t_cell
XC1 WWL1 WBL RWL1 RBL VSS gc3t_cell
.ends column
}
set extracted {
.subckt column RWL0 RWL1 WWL0 WWL1 RWLD PRE SEN WB DL Q VDUM VDD VSS
X7 xc1_sn VSS cap_cmim l=2u w=2u
X8 rbl RWL0 xc0_x VSS sg13_lv_nmos w=0.5u l=0.3u
X12 xc0_sn VSS cap_cmim l=2u w=2u
X13 xc10_sn VSS cap_cmim l=2u w=2u
.ends column
.subckt other A B
X1 xc2_sn B cap_cmim l=2u w=2u
.ends other
}

test nodes-1 "schematic cells keep their instance path" {
    list [macro::cell_nodes $schematic 0] [macro::cell_nodes $schematic 1]
} {{xc0.sn xc0.xcs.1} {xc1.sn xc1.xcs.1}}
test nodes-2 "an extracted cell's plate is the MIM on its storage node, not a neighbour's" {
    list [macro::cell_nodes $extracted 0] [macro::cell_nodes $extracted 1]
} {{xc0_sn x12.1} {xc1_sn x7.1}}
test nodes-3 "row 1 is not taken for row 10" {
    macro::cell_nodes $extracted 10
} {xc10_sn x13.1}
test nodes-4 "a row the column lacks is an error, also when another subcircuit has it" -body {
    macro::cell_nodes $extracted 2
} -returnCodes error -match glob -result "*no cell of row 2*"
test nodes-5 "a netlist without the column is an error" -body {
    macro::cell_nodes "garbled text\n.subckt inv A Y\n.ends" 0
} -returnCodes error -match glob -result "*no cell of row 0*"

cleanupTests
