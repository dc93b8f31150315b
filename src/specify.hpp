#pragma once

#include <map>
#include <string>

#include "netlist.hpp"

namespace numpisheet {

// Verilog of a timed netlist under `timescale 1fs/1fs, its delays in whole femtoseconds: one
// module for each instance, named CELL__INSTANCE, whose paths (state-dependent for an arc with
// two senses) are the SDF's IOPATH plus the INTERCONNECT into its driven pin, one module
// TOP__PORT for each output port with that port's INTERCONNECT, and the top module over them.
// A port-to-port delay is then the sum of the path's SDF entries.
// functions gives each cell's output function in Liberty syntax, by cell and output pin.
std::string specify_text(const Design& design, const DesignTiming& timing,
                         const std::map<std::string, std::map<std::string, std::string>>& functions);

// A Liberty function as a Verilog expression: (A&!B) | (!A&B). Only pins, !, &, |, ^,
// parentheses and spaces beside operators are taken; anything else is an error.
std::string verilog_expression(const std::string& function, const std::string& context);

}  // namespace numpisheet
