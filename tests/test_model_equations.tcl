# The MDAC model's equations against known answers (tests/model/tb_bohrix_mdac_model.sv).

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests model_equations]
file delete -force $work
file mkdir $work

test equations {sample, first-hold settling, amplify, offsets, limit and noise} -body {
    set image [file join $work tb_bohrix_mdac_model.vvp]
    exec iverilog -g2012 -o $image [file join $root tests model tb_bohrix_mdac_model.sv] \
        [file join $root model bohrix_mdac_model.sv] 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} { error "no failure count in: $output" }
    if {$failures != 0} { error $output }
    set failures
} -result 0

cleanupTests
