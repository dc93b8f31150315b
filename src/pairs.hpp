#pragma once

#include <string>
#include <vector>

#include "bench.hpp"
#include "kit.hpp"
#include "pending.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

// Longest wire of the layer, to 0.1 um below, whose capacitance with the cell's own first
// input pin stays inside the cell's load axis (the smallest axis end of its tables).
double longest_wire_um(const CellChar& cell, const LayerRC& layer);

// One wire from the driver pin to one sink at its end, the cell's own first input pin with
// our measured capacitance. Wire R and C are rounded as a tree file writes them.
Tree straight_net(const std::string& name, const CellChar& cell, const LayerRC& layer, double length_um,
                  const std::vector<double>& slews);

struct PairNets {
    double short_um = 0;
    double long_um = 0;
    std::string limiting_cell;   // the twin whose axis cut the long net, "" when it was not cut
};

// The short net as asked, and the long one cut to the longest wire that both twins take.
// A short net that leaves either axis is an error naming the cell.
PairNets pair_nets(const CellChar& hd, const CellChar& hdll, const LayerRC& layer, double short_um,
                   double long_um);

// Every table of the cell covers the physical slew; otherwise an error naming the cell, its
// range and the slew in its own table units.
void check_slew_covered(const CellChar& cell, const KitHeader& header, double slew);

// The arc of the twin with the same related pin, sense, side state and edge.
const ArcTables& twin_arc(const CellChar& twin, const ArcKey& key);

// One arc on one net at one slew: the reference, then every estimate, as the bench runs it.
BenchPoint pair_point(const ArcTables& arc, const Tree& net, double slew, const RefSetup& setup,
                      const std::string& dir, const Method& method);

// hdll over hd, of the ngspice delays and of the primary estimator's delays; the estimate
// ratio is NaN when either estimate failed.
struct TwinRatio {
    double reference = 0;
    double estimate = 0;
};

TwinRatio twin_ratio(const BenchPoint& hd, const BenchPoint& hdll, Estimator primary);

// The kinds asked, or every kind of the library when none is asked. A kind runs when both
// its twins are in the library; each twin that is not comes with its reason from the
// open-items list at pending, which is read only then.
struct PairSelection {
    std::vector<std::string> kinds;
    std::vector<CellNotRun> not_run;
};

PairSelection select_pairs(const std::vector<std::string>& library, const std::vector<std::string>& asked,
                           const std::string& pending);

// The report's section on pairs not run, one row a missing twin; "" when every pair ran.
std::string not_run_section(const std::vector<CellNotRun>& not_run);

}  // namespace numpisheet
