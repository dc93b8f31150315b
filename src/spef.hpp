#pragma once

#include <string>
#include <vector>

#include "tree.hpp"

namespace numpisheet {

// One net of a SPEF file: its tree, the instance pin on node 0 and one instance a sink. Each
// sink's cell and pin come from its CELL/PIN name in the tree.
struct SpefNet {
    std::string name;
    const Tree* tree = nullptr;
    std::string driver_instance;
    std::string driver_cell;
    std::string driver_pin;
    std::vector<std::string> sink_instances;   // in the tree's sink order
};

// IEEE 1481 text of the nets, in fF, ohm and ps, after a comment naming the generator. Every wire is one pi section (half its C at
// each end), so node capacitances are half the sum of the wires that meet there. Pin
// capacitances are left to the Liberty (PIN_CAP NONE). An empty set, a malformed tree, a
// wire without resistance, a sink on the driver pin or two sinks on one node is an error
// naming the net.
std::string spef_text(const std::vector<SpefNet>& nets, const std::string& design, const std::string& generator);

void write_spef(const std::string& path, const std::vector<SpefNet>& nets, const std::string& design,
                const std::string& generator);

}  // namespace numpisheet
