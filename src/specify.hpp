#pragma once

#include <map>
#include <string>

#include "netlist.hpp"

namespace numpisheet {

// Verilog of a timed netlist under `timescale 1fs/1fs: one module for each instance, named
// CELL__INSTANCE, whose specify block holds that instance's delays as whole femtoseconds
// (state-dependent paths for an arc with two senses), and the top module over them.
// functions gives each cell's output function in Liberty syntax, by cell and output pin.
std::string specify_text(const Design& design, const DesignTiming& timing,
                         const std::map<std::string, std::map<std::string, std::string>>& functions);

// A Liberty function as a Verilog expression: (A&!B) | (!A&B). Only pins, !, &, |, ^,
// parentheses and spaces beside operators are taken; anything else is an error.
std::string verilog_expression(const std::string& function, const std::string& context);

}  // namespace numpisheet
