# Refresh controller bench around the model in Icarus, at the tt and ff_hot parameters and several intervals
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]

proc fail {message} {
    puts stderr "refresh_bench: $message"
    exit 1
}

# cases: name, parameter file, plusargs
# tt_5 runs a short interval, so refresh cycles meet client traffic often, and ff_hot_longest runs
# the longest interval that the controller allows, at the shortest retention. The other cases
# cover the codes with special handling. Requests merge at 0 to 3, and 63 must act as 62. They
# run a fifth of the random requests, because frequent refresh cycles make the model slow and
# the whole bench should stay near a minute on one core.
set cases {
    {tt_5           model/params/tt.txt     {+interval=5}}
    {ff_hot_longest model/params/ff_hot.txt {+longest}}
    {ff_hot_0       model/params/ff_hot.txt {+interval=0 +requests=4000}}
    {ff_hot_1       model/params/ff_hot.txt {+interval=1 +requests=4000}}
    {ff_hot_2       model/params/ff_hot.txt {+interval=2 +requests=4000}}
    {ff_hot_3       model/params/ff_hot.txt {+interval=3 +requests=4000}}
    {ff_hot_62      model/params/ff_hot.txt {+interval=62 +requests=4000}}
    {ff_hot_63      model/params/ff_hot.txt {+interval=63 +requests=4000}}
}
set most_at_once 3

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

# Run the cases, one core each and a few at once
cd $folder
set runs {}
set running {}
set failed {}
proc finish {name channel log} {
    global failed
    if {[catch {close $channel}]} {
        lappend failed "$name (see $log)"
    }
}
foreach case $cases {
    lassign $case name parameters plusargs
    if {[llength $running] == $most_at_once} {
        finish {*}[lindex $running 0]
        set running [lrange $running 1 end]
    }
    set log [file join $folder refresh_$name.log]
    set command [list vvp -n $image +params=[file join $root $parameters] {*}$plusargs >& $log]
    lappend running [list $name [open |$command w] $log]
    dict set runs $name $log
}
foreach run $running {
    finish {*}$run
}
if {[llength $failed] > 0} {
    fail "simulation failed: [join $failed {, }]"
}

# Result lines, read as the ngspice benches read theirs
proc read_results {log} {
    if {[catch {bench::parse_results [bench::read_file $log] $log} results]} {
        fail $results
    }
    foreach key {failures reads_checked writes_checked refresh_cycles longest_row_age_us retention_us interval stretch_us
                 longest_row_age_cycles row_age_bound_cycles} {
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
set ages {}
dict for {name log} $runs {
    set results [read_results $log]
    incr failures [dict get $results failures]
    incr reads [dict get $results reads_checked]
    incr writes [dict get $results writes_checked]
    incr refreshes [dict get $results refresh_cycles]
    lappend ages $name [dict get $results longest_row_age_cycles] [dict get $results row_age_bound_cycles]
    if {$name eq "ff_hot_longest"} {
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
foreach {name age bound} $ages {
    puts "row_age_cycles_$name = $age"
    puts "row_age_bound_cycles_$name = $bound"
}
