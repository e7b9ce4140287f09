#!/usr/bin/env tclsh
# The project's tests, then sign-off on each configuration given, then the pending list.
# Ends with one line "N passed, N failed"; exits 1 when anything failed.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

proc result {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# generated radix table equals its generator's output
file mkdir build/tests
exec tclsh scripts/gen_table.tcl build/tests/bohrix_table.sv
set f [open rtl/bohrix_table.sv]; set committed [read $f]; close $f
set f [open build/tests/bohrix_table.sv]; set fresh [read $f]; close $f
result table [expr {$committed eq $fresh}] "rtl/bohrix_table.sv differs from scripts/gen_table.tcl's output"

# measurement scripts
foreach test [lsort [glob -nocomplain tests/test_*.tcl]] {
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        incr passed $p
        incr failed $f
        if {$total == 0} { result [file tail $test] 0 "ran no test" }
    } else {
        result [file tail $test] 0 "printed no totals"
    }
}

# logic bench
set status [catch {exec tclsh scripts/logic_bench.tcl 2>@1} output]
puts $output
result logic_bench [expr {$status == 0 && [regexp -line {^failures = 0$} $output] &&
                          [regexp -line {^reset_unknowns = 0$} $output]}]

# sign-off, whole, on every configuration at once; each one's output is printed when it ends
proc collect {config pipe} {
    global signoff_output running
    append signoff_output($config) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    puts "signoff run $config"
    puts -nonewline $signoff_output($config)
    result "signoff $config" [expr {$status == 0}]
    incr running -1
}
set running 0
foreach config $argv {
    set signoff_output($config) ""
    set pipe [open [list | signoff run $config 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $config $pipe]
    incr running
}
while {$running > 0} { vwait running }

puts "\nsignoff/pending:"
if {[file exists signoff/pending]} {
    set f [open signoff/pending]; puts [read $f]; close $f
} else {
    result pending 0 "signoff/pending is missing"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
