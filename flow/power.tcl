# LOGIC POWER AT THE TYPICAL LIBERTY
read_liberty build/logic/typ.lib
read_verilog build/logic/caldac_seq.v
link_design caldac_seq
create_clock -name clk -period [expr {1.0e3 / 6.144}] [get_ports clk]
read_vcd -scope activity_tb/dut build/logic/activity.vcd
report_power > build/logic/power.rpt

# TOTAL FROM THE REPORT
set total ""
set rpt [open build/logic/power.rpt r]
foreach line [split [read $rpt] "\n"] {
    if {[regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> watts]} {
        set total $watts
    }
}
close $rpt
if {$total eq ""} {
    puts stderr "power.tcl: no Total line in build/logic/power.rpt"
    exit 1
}
set report [open build/logic/power.txt w]
puts $report "logic_power_mw = [format %.6f [expr {$total * 1e3}]]"
close $report
