source benches/meas/logic.tcl

set work [file join [pwd] build logic]
file delete -force $work
file mkdir $work

exec iverilog -g2012 -Wall -Wno-timescale -o $work/aroref_chop_tb.vvp rtl/aroref_chop.sv benches/logic/aroref_chop_tb.sv >& $work/iverilog.log
set output [exec vvp -n $work/aroref_chop_tb.vvp 2>@1]
set file [open $work/vvp.log w]
puts $file $output
close $file

set figures [logic::figures $output]
puts "failures = [dict get $figures failures]"
puts "reset_unknowns = [dict get $figures reset_unknowns]"
