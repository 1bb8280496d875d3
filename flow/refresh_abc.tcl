#!/usr/bin/env tclsh
# yosys-abc under another name, see refresh_synth.tcl
if {[catch {exec yosys-abc {*}$argv <@ stdin >@ stdout 2>@ stderr}]} {
    lassign $::errorCode kind process status
    exit [expr {$kind eq "CHILDSTATUS" ? $status : 1}]
}
