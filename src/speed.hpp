#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "spef.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

// First seed of the benchmark nets, well clear of every committed tree set.
constexpr std::uint64_t speed_first_seed = 100001;

// Benchmark nets of one driver cell, drawn inside its own tables like `numpisheet trees`,
// with its first input pin as every sink.
std::vector<Tree> speed_trees(const CellChar& cell, int count, std::uint64_t first_seed);

// Names of net i: net_I driven by drive_I, whose A pin is the port in_I, and load_I_K on sink K.
std::vector<SpefNet> speed_nets(const std::vector<Tree>& trees, const std::string& driver_cell);

// Structural Verilog of the nets: one input port and one driver a net, every load's output left open.
std::string speed_verilog(const std::vector<SpefNet>& nets, const std::string& module, const std::string& generator);

// What sta/speed.tcl prints: the driver counts of report_parasitic_annotation and the
// "delay_calc_us N" line. A line missing, given twice or garbled is an error naming the log.
struct OpenStaLog {
    long unannotated = 0;     // drivers without parasitics
    long partial = 0;         // drivers with some
    double delay_calc_us = 0;
};

OpenStaLog read_opensta_log(const std::string& log_text, const std::string& log_path);

}  // namespace numpisheet
