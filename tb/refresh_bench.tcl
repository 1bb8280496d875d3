# Refresh controller bench around the model in Icarus, at tt and at ff_hot with the longest interval
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]

proc fail {message} {
    puts stderr "refresh_bench: $message"
    exit 1
}

# cases: name, parameter file, interval plusarg
# The tt case runs a short interval, so refresh cycles meet client traffic often. The ff_hot
# case runs the longest interval that the controller allows, at the shortest retention.
set cases {
    {tt     model/params/tt.txt     +interval=5}
    {ff_hot model/params/ff_hot.txt +longest}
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
foreach file {tb/refresh_tb.sv rtl/refresh_controller.sv model/ascgaincellbuffer.sv} {
    set path [file join $root $file]
    if {![file readable $path]} {
        fail "$file is missing"
    }
    lappend sources $path
}
foreach case $cases {
    set path [file join $root [lindex $case 1]]
    if {![file readable $path]} {
        fail "[lindex $case 1] is missing"
    }
}

# Compile
set image [file join $folder refresh_tb.vvp]
set compile_log [file join $folder refresh_tb_compile.log]
if {[catch {exec iverilog -g2012 -Wall -s refresh_tb -o $image {*}$sources >& $compile_log}]} {
    fail "compile failed, see $compile_log"
}

# Run both cases at once, one core each
cd $folder
set runs {}
foreach case $cases {
    lassign $case name parameters interval
    set log [file join $folder refresh_$name.log]
    set command [list vvp -n $image +params=[file join $root $parameters] $interval >& $log]
    dict set runs $name [list [open |$command w] $log]
}
set failed {}
dict for {name run} $runs {
    lassign $run channel log
    if {[catch {close $channel}]} {
        lappend failed "$name (see $log)"
    }
}
if {[llength $failed] > 0} {
    fail "simulation failed: [join $failed {, }]"
}

# Result lines, read as the ngspice benches read theirs
proc read_results {log} {
    if {[catch {bench::parse_results [bench::read_file $log] $log} results]} {
        fail $results
    }
    foreach key {failures reads_checked writes_checked refresh_cycles longest_row_age_us retention_us interval stretch_us} {
        if {![dict exists $results $key]} {
            fail "$log has no $key result"
        }
    }

    # A stretch that the model's retention outlasts could not show a row that is never refreshed.
    if {[dict get $results stretch_us] < 2.0 * [dict get $results retention_us]} {
        fail "$log: the untouched stretch is not well beyond the model's retention"
    }
    return $results
}

set failures 0
set reads 0
set writes 0
set refreshes 0
dict for {name run} $runs {
    set results [read_results [lindex $run 1]]
    incr failures [dict get $results failures]
    incr reads [dict get $results reads_checked]
    incr writes [dict get $results writes_checked]
    incr refreshes [dict get $results refresh_cycles]
    if {$name eq "ff_hot"} {
        set longest_interval [dict get $results interval]
        set longest_age [dict get $results longest_row_age_us]
        set retention [dict get $results retention_us]
    }
}

# A bench that checked nothing must not pass.
if {$reads == 0 || $writes == 0 || $refreshes == 0} {
    fail "no reads, writes or refresh cycles were checked"
}
puts "failures = $failures"
puts "reads_checked = $reads"
puts "writes_checked = $writes"
puts "refresh_cycles = $refreshes"
puts "longest_interval = $longest_interval"
puts "longest_row_age_us = $longest_age"
puts "retention_ff_hot_us = $retention"
