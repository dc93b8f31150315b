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
    TheveninSource source;   // the source that drove the net; rs = 0 on a net without resistance
    bool source_at_end = false;      // its tail share lay past an end of the family
    std::vector<SinkTiming> sinks;   // in the tree's sink order
};

// Source whose single capacitor c has the table's own waveform at (slew, c): its 20-80 time
// and its tail from 50% to 90%. The tail's share of the 20-80 time fixes TR / tau. A share above
// the step's (1.161) takes the longest ramp of the flat part, TR = 0.4642 tau, and one at or
// below the least share of any ramp (0.6605) takes the ramp that gives it; at_end is then set.
TheveninSource waveform_source(const ArcTables& arc, double slew, double c, bool* at_end = nullptr);

// The ramp with the least tail share, in units of tau (9.03).
double shape_ramp_end();

// The waveform source at the estimator's Ceff drives the tree. Both poles are those of the pi
// behind its rs, which has the tree's first three admittance moments, and each sink gets the
// two residues that give it unit gain and its own Elmore delay. On a net without resistance, or
// with R C2 below 1e-6 of Rs Ctotal, the pin slew is the table's at Ctotal and every sink
// follows the pin after its Elmore difference. The delay is the table's at Ceff.
NetTiming net_timing(const ArcTables& arc, const Tree& tree, const Pi& pi, double slew, double ceff);

// The same at the driver pin alone, with no sinks.
NetTiming driver_timing(const ArcTables& arc, const Pi& pi, double slew, double ceff);

// Pin and sinks (with a tree) of a resistive pi behind the given source, the delay left at 0.
// A pi without resistance is an error.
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
