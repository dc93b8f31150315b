# OpenSTA's side of `numpisheet speed`. The caller sets liberty, netlist, spef, top and
# input_slew (ns), and reads the annotation count and the delay_calc_us line.
sta::set_thread_count 1
read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef
report_parasitic_annotation
set_delay_calculator dmp_ceff_two_pole
set_input_transition $input_slew [all_inputs]

# Build and levelize the graph first, so that the clock sees delay calculation alone
# (parasitic reduction included).
check_setup -loops

set start [clock microseconds]
sta::find_delays
puts "delay_calc_us [expr {[clock microseconds] - $start}]"
