# OpenSTA's side of `numpisheet paths`
foreach name {LIBERTY NETLIST TOP SDF SDC} {
  if {![info exists ::env(PATHS_$name)]} {
    puts "Error: environment variable PATHS_$name is not set"
    exit 1
  }
}

read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_NETLIST)
link_design $::env(PATHS_TOP)
read_sdf $::env(PATHS_SDF)
read_sdc $::env(PATHS_SDC)

puts "begin annotation"
report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_unannotated
puts "end annotation"

# one line a path: input, its edge, output, the output's transition (^ or v), arrival in ps
foreach input [get_ports [all_inputs]] {
  foreach from_edge {rise fall} {
    foreach output [get_ports [all_outputs]] {
      foreach end [find_timing_paths -unconstrained -path_delay max -${from_edge}_from $input -to $output] {
        puts [format "path %s %s %s %s %.3f" [get_full_name $input] $from_edge [get_full_name $output] \
                [$end end_transition] [expr {[[$end path] arrival] * 1e12}]]
      }
    }
  }
}
puts "end paths"
