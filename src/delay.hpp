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
    std::vector<double> level_time;   // with the tail: at sink_levels, s from the sink's own 50%
};

struct NetTiming {
    double delay = 0;        // s, input 50% to driver pin 50%, the table at Ceff
    double slew = 0;         // s, physical 20-80 at the driver pin
    bool beyond_axis = false;        // the pin ran slower than the load axis end's waveform
    std::vector<SinkTiming> sinks;   // in the tree's sink order
};

// The arc's current-source driver on the pi, its families blended in slew. Every sink follows
// the pin through a transfer fitted to its own transfer moments. The delay is the table's at
// Ceff. With the tail each sink is timed on to the last sink level.
NetTiming net_timing(const ArcTables& arc, const Tree& tree, const Pi& pi, double slew, double ceff,
                     bool tail = false);

// The estimator's Ceff and the net model at it, as estimate_ceff and net_timing (or
// driver_timing without a tree) give them. With current_source the one run of the net model on
// the pi also gives the pin's 50% time that Ceff matches.
struct NetEstimate {
    CeffResult ceff;
    NetTiming timing;
};

NetEstimate estimate_net(Estimator estimator, const ArcTables& arc, const Tree* tree, const Pi& pi, double slew,
                         const CeffSettings& settings, bool tail = false);

// The same at the driver pin alone, with no sinks.
NetTiming driver_timing(const ArcTables& arc, const Pi& pi, double slew, double ceff);

// The linear reference: pin and sinks (with a tree) of a resistive pi behind the given source,
// the delay left at 0. A pi without resistance is an error.
NetTiming source_response(const Tree* tree, const Pi& pi, const TheveninSource& source);

// Crossings of one response under a ramp of tr, each from the start of the ramp.
struct Crossings {
    double low = 0;          // 20%
    double middle = 0;       // 50%
    double high = 0;         // 80%
};

Crossings crossings(const Response& response, double tr);

// Every driver or sink slew past max_slew (physical), one line each naming the net and the
// pin; none is an empty list. A slew that is not finite is an error.
std::vector<std::string> slew_violations(const std::string& net, const Tree& tree,
                                         const NetTiming& timing, double max_slew);

}  // namespace numpisheet
