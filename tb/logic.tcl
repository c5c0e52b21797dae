proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

set work [file normalize build/logic]
file mkdir $work
set image [file join $work msieve_ctrl_tb.vvp]
file delete -force $image

# COMPILE
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image \
        tb/msieve_ctrl_tb.sv rtl/msieve_ctrl.sv model/monotone_sieve.sv 2>@1} output]} {
    puts stderr $output
    fail "the testbench does not compile"
}

# RUN
# vvp reports its own run-time errors on the output and still exits 0.
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr $output
    fail "vvp stopped"
}
puts [join [lsearch -all -inline -not -regexp [split $output \n] {^failures = }] \n]

set counts [regexp -all -inline -line {^failures = (\d+)$} $output]
if {[llength $counts] != 2} { fail "the testbench did not print exactly one failure count" }
if {[regexp {VVP ERROR|VVP error|internal error} $output]} { fail "vvp reported an error" }
puts "failures = [lindex $counts 1]"
