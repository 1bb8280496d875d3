# Tests of the model bench's parameter extraction
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# levels of the logarithmic droop law at the bench's holds
proc law {start slope knee} {
    set levels [dict create]
    foreach hold {0 1 5 10 20 40} {
        dict set levels $hold [model::droop_level $start $slope $knee $hold]
    }
    return $levels
}

# droop fit
test droop-1 "a falling level gives back its slope and knee" {
    lassign [model::droop_fit [law 1.27 0.175 2.0] 20] slope knee
    list [near $slope 0.175 1e-4] [near $knee 2.0 1e-3]
} {1 1}

test droop-2 "a rising level gives a negative slope, and its own knee" {
    lassign [model::droop_fit [law -0.07 -0.03 5.0] 20] slope knee
    list [near $slope -0.03 1e-5] [near $knee 5.0 1e-3]
} {1 1}

test droop-3 "a level that moves by less than 0.5 mV has no leak" {
    model::droop_fit {0 1.2 1 1.2 5 1.2 10 1.2 20 1.1998 40 1.1997} 20
} {0.0 1.0}

test droop-4 "a straight 1 mV/us fall leaks 1 mV/us at the start" {
    set levels [dict create]
    foreach hold {0 1 5 10 20 40} {
        dict set levels $hold [expr {1.0 - 0.001 * $hold}]
    }
    lassign [model::droop_fit $levels 20] slope knee
    near [model::leak_rate $slope $knee] 1.0 0.01
} 1

test droop-5 "a level lost before the first span gives a short knee" {
    lassign [model::droop_fit {0 1.2 1 0.0 5 0.0 10 0.0 20 0.0 40 0.0} 20] slope knee
    expr {$knee < 0.01 && [model::droop_level 1.2 $slope $knee 0.25] < 0.6}
} 1

test droop-6 "a garbled level is an error" -body {
    model::droop_fit {0 1.2 20 abc 40 1.0} 20
} -returnCodes error -match glob -result "*not a number*"

test droop-7 "a missing hold is an error" -body {
    model::droop_fit {0 1.2 20 1.1} 20
} -returnCodes error -result "no level at 40 us"

test droop-8 "the fit error is the largest distance from the law" {
    set levels [law 1.2 0.1 2.0]
    dict set levels 5 [expr {[dict get $levels 5] + 0.012}]
    near [model::fit_error $levels 0.1 2.0] 0.012 1e-9
} 1

# read map
test map-1 "read points are sorted by storage level and near duplicates dropped" {
    model::read_map {{1.1 0.77} {0.1 0.05} {0.5 0.3} {0.503 0.31}}
} {{0.1 0.05} {0.5 0.3} {1.1 0.77}}

test map-2 "one distinct point is an error" -body {
    model::read_map {{0.5 0.3} {0.502 0.31}}
} -returnCodes error -result "fewer than two distinct read points"

test map-3 "a garbled point is an error" -body {
    model::read_map {{0.5 0.3} {0.9}}
} -returnCodes error -match glob -result "*is not {storage_v rbl_v}"

# wire capacitance from a netlist
test cap-1 "C elements and cparasitic loads on the net, inside its subcircuit only" {
    set netlist ".subckt other rbl vss\nC1 rbl vss 9f\n.ends\n.subckt column rbl rbld vss\nCw1 rbl VSS 1.5e-15\nCw2 RBLD rbl 0.5f\nCw3 rbld vss 2f\nxw rbl 0 cparasitic c=3f\n.ends"
    near [model::net_capacitance $netlist column rbl] 5e-15 1e-21
} 1

test cap-2 "SPICE scale suffixes" {
    list [model::spice_value 3.5f] [model::spice_value 2meg] [model::spice_value 1e-15] [model::spice_value 20k]
} {3.5e-15 2000000.0 1e-15 20000.0}

test cap-3 "a garbled SPICE value is an error" -body {
    model::spice_value abc
} -returnCodes error -result "'abc' is not a SPICE number"

# agreement
test error-1 "the error is unsigned, in percent of the transistors' figure" {
    list [model::error_pct 5.5 5.0] [model::error_pct 4.5 5.0]
} {10.0 10.0}

test error-2 "swapped figures give another error" {
    near [model::error_pct 5.0 5.5] 9.0909 1e-3
} 1

test error-3 "a transistor figure of zero is an error" -body {
    model::error_pct 5.0 0
} -returnCodes error -result "transistor figure 0 is not positive"

# parameter files
test params-1 "a parameter file gives its values and read points, without the corner" {
    model::read_parameters [file join $here cases model_params_good.txt]
} {vdd_v 1.2 t_sense_one_ns 0.3 read_point_0_storage 0.1 read_point_0_line 0.05 read_point_1_storage 1.1 read_point_1_line 0.77}

test params-2 "a garbled parameter file is an error" -body {
    model::read_parameters [file join $here cases model_params_garbled.txt]
} -returnCodes error -match glob -result "*line 4 is garbled*"

test params-5 "a read point without its bit-line level is an error" -body {
    model::read_parameters [file join $here cases model_params_bad_point.txt]
} -returnCodes error -match glob -result "*line 5 is garbled*"

test drift-2 "a moved read point and a read point more or fewer drift" {
    set committed {read_point_0_storage 0.10 read_point_0_line 0.050 read_point_1_storage 1.10 read_point_1_line 0.770}
    list [model::drifted {read_point_0_storage 0.10 read_point_0_line 0.050 read_point_1_storage 1.10 read_point_1_line 0.700} $committed] \
         [model::drifted {read_point_0_storage 0.10 read_point_0_line 0.050} $committed]
} {read_point_1_line {read_point_1_line read_point_1_storage}}

test params-3 "a missing parameter file is an error" -body {
    model::read_parameters [file join $here cases nothing.txt]
} -returnCodes error -match glob -result "*is missing"

test params-4 "a missing parameter stops the parameter text" -body {
    model::parameter_text tt {vdd_v 1.2} {{0.1 0.05} {1.1 0.77}}
} -returnCodes error -result "model parameter vwh_v is missing"

test drift-1 "3% and a missing parameter drift, 1% and 4 mV do not" {
    model::drifted {a 1.0 b 1.0 c 0.100 d 2.0} {a 1.03 b 1.01 c 0.104}
} {a d}

cleanupTests
