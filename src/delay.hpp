#pragma once

#include <string>
#include <vector>

#include "ceff.hpp"
#include "pimodel.hpp"
#include "response.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

struct SinkTiming {
    int node = 0;
    std::string pin;
    double wire_delay = 0;   // s, driver pin 50% to sink 50%
    double slew = 0;         // s, physical 20-80 at the sink
};

struct NetTiming {
    double delay = 0;        // s, input 50% to driver pin 50%, the table at Ceff
    double slew = 0;         // s, physical 20-80 at the driver pin
    std::vector<SinkTiming> sinks;   // in the tree's sink order
};

// The estimator's own source (rs, tr) drives the tree. Both poles are those of the pi behind
// rs, which has the tree's first three admittance moments, and each sink gets the two
// residues that give it unit gain and its own Elmore delay. On a net without resistance, or
// with R C2 below 1e-6 of Rs Ctotal, the pin slew is the table's at Ctotal and every sink
// follows the pin after its Elmore difference. The delay is the table's at Ceff.
NetTiming net_timing(const ArcTables& arc, const Tree& tree, const Pi& pi, double slew,
                     const CeffResult& ceff);

// The same at the driver pin alone, with no sinks.
NetTiming driver_timing(const ArcTables& arc, const Pi& pi, double slew, const CeffResult& ceff);

// Crossings of one response under a ramp of tr, each from the start of the ramp.
struct Crossings {
    double low = 0;          // 20%
    double middle = 0;       // 50%
    double high = 0;         // 80%
};

Crossings crossings(const Response& response, double tr);

// Every driver or sink slew past max_slew (physical), one line each naming the net and the
// pin; none is an empty list.
std::vector<std::string> slew_violations(const std::string& net, const Tree& tree,
                                         const NetTiming& timing, double max_slew);

}  // namespace numpisheet
