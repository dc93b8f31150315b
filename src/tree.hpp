#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "kit.hpp"
#include "table.hpp"

namespace numpisheet {

// Node 0 is the driver pin. Every other node has exactly one wire from its parent.
struct Wire {
    int from = 0;
    int to = 0;
    std::string layer;
    double length_um = 0;
    double r = 0;          // ohm, total
    double c = 0;          // F, total, spread evenly
};

struct Sink {
    int node = 0;
    std::string pin;       // receiving pin, sky130_fd_sc_hd__buf_8/A
    double c = 0;          // F, our own measured pin capacitance
};

struct Tree {
    std::string name;
    std::string set;                 // fit or unseen
    std::uint64_t seed = 0;
    int node_count = 1;
    std::vector<Wire> wires;
    std::vector<Sink> sinks;
    std::vector<double> slews;       // physical 20-80 input slews of its points, s

    double total_c() const;
    double wire_length_um() const;
};

// A value as a tree file will hold it, so that a tree read back equals the one made.
double as_written(double value);

Tree read_tree(const std::string& path);
void write_tree(const std::string& path, const Tree& tree, const std::string& generator);

struct TreeLimits {
    std::vector<std::string> layers;     // met1, met2, li1
    std::map<std::string, double> max_length_um;   // per layer, whole tree
    int min_sinks = 1;
    int max_sinks = 4;
    double max_total_c = 0;              // F, smallest load-axis end of the driver cells
    double min_slew = 0;                 // s, physical
    double max_slew = 0;
    std::vector<double> grid_slews;      // s, physical; unseen slews keep away from these
    int slews_per_tree = 1;
    int max_tries = 1000;
    // a li1 stub from the driver pin ahead of the whole tree, its resistance drawn log-uniform in
    // this range (ohm; 0 for none); every leaf then takes pins_per_leaf pins
    double stub_min_ohm = 0;
    double stub_max_ohm = 0;
    int pins_per_leaf = 1;
};

Tree generate_tree(const std::string& name, const std::string& set, std::uint64_t seed,
                   const std::map<std::string, LayerRC>& layers, const TreeLimits& limits,
                   const std::string& sink_pin, double sink_c);

// Fills max_total_c (smallest load-axis end), the slew range that every cell covers and the
// union of their grid slews; limiting_cell names the cell with the smallest load end.
void limits_from_cells(const std::vector<CellChar>& cells, TreeLimits& limits,
                       std::string* limiting_cell = nullptr);

// Whole-tree length limits: 3 mm of met1 and met2 and the li1 length of equal resistance,
// each cut to the length whose wire capacitance alone equals max_total_c, to 0.1 um.
std::map<std::string, double> length_limits(const std::map<std::string, LayerRC>& layers,
                                            double max_total_c);

}  // namespace numpisheet
