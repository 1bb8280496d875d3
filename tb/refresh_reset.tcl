# Reset test of the refresh controller in Icarus
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]

proc fail {message} {
    puts stderr "refresh_reset: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set sources {}
foreach file {rtl/refresh_controller.sv tb/refresh_reset_tb.sv} {
    set path [file join $root $file]
    if {![file readable $path]} {
        fail "$file is missing"
    }
    lappend sources $path
}

# Compile and run
set image [file join $folder refresh_reset.vvp]
set compile_log [file join $folder refresh_reset_compile.log]
set run_log [file join $folder refresh_reset.log]
if {[catch {exec iverilog -g2012 -Wall -s refresh_reset_tb -o $image {*}$sources >& $compile_log}]} {
    fail "compile failed, see $compile_log"
}
cd $folder
if {[catch {exec vvp -n $image >& $run_log}]} {
    fail "simulation failed, see $run_log"
}

# Result lines, read as the ngspice benches read theirs
if {[catch {bench::parse_results [bench::read_file $run_log] $run_log} results]} {
    fail $results
}
foreach key {unknown_outputs refresh_reads} {
    if {![dict exists $results $key] || ![string is integer -strict [dict get $results $key]]} {
        fail "$run_log has no whole $key result"
    }
}

# A window without a refresh read would leave the refresh path's outputs unchecked.
if {[dict get $results refresh_reads] == 0} {
    fail "no refresh read in the check window"
}
puts "unknown_outputs = [dict get $results unknown_outputs]"
