#pragma once

#include <map>
#include <string>
#include <vector>

#include "pimodel.hpp"
#include "spice.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

// Trip points of every kit header at this corner, as fractions of the supply
constexpr double mid_fraction = 0.5;
constexpr double low_fraction = 0.2;
constexpr double high_fraction = 0.8;

// The input ramps of the reference decks start late enough that the operating point has settled.
constexpr double ramp_start = 100e-12;

// One reference point: a driver arc on a tree at one input slew.
struct RefPoint {
    ArcKey arc;                   // driver cell, related pin, output pin, sense, edge, side state
    const Tree* tree = nullptr;
    double slew = 0;              // physical 20-80 input time, s
    std::string held;             // side levels of the table's state beyond when ("!A1"), "" without states
    double driver_t90 = 0;        // table t90 at the slew and Ctotal, s, for the stop; 0 assumes 5 kohm
};

struct RefSetup {
    std::string header_file;      // model header ($SIGNOFF_HEADER, or our own expansion)
    std::string netlist_file;     // holds the driver's .subckt
    double vdd = 0;
    double max_step = 2.5e-12;    // transient maximum step, s
    int sections_per_wire = 20;   // pi-sections
    double ceff_tolerance = 1e-3; // relative, secant search
    int max_secant_runs = 12;
    double stop_time = 0;         // transient stop, s; 0 estimates it from the tree and slew
    int stop_retries = 2;         // doublings of the stop when a measure runs out of time
    std::string deck_template;    // "" finds decks/tree_ref.sp
};

struct RefResult {
    double tree_delay = 0;        // input 50% to driver pin 50%, s
    double tree_slew = 0;         // driver pin 20-80, s
    double pi_delay = 0;          // same driver on the pi model
    double lumped_delay = 0;      // same driver on Ctotal
    double ceff = 0;              // lumped load that matches tree_delay, F
    int secant_runs = 0;
    std::vector<double> sink_delay;   // driver pin 50% to sink 50%, one per sink, s
    std::vector<double> sink_slew;    // 20-80 at each sink, s
};

// A deck template: given when not empty, else NAME in $NUMPISHEET_DECKS, in decks/ of the source
// tree above the executable, or in decks/ here.
std::string deck_template(const std::string& name, const std::string& given);

// The template's text with every {{KEY}} replaced. A key that the text lacks, or a placeholder
// without a value, is an error naming the template's line.
std::string fill_template(const std::string& path, const std::string& text,
                          const std::map<std::string, std::string>& values);

// Side inputs held by a when or a side state: "!B", "A1&!S"; terms may also be split by spaces.
std::map<std::string, bool> side_levels(const std::string& when);

// Every wire of the tree as a ladder of pi-sections, nodes n0 (driver pin), nN (tree nodes)
// and wI_K inside wire I, one capacitor to ground a node.
std::string tree_netlist(const Tree& tree, int sections);

std::string reference_deck(const RefPoint& point, const Pi& pi, const RefSetup& setup);

// Figures of a finished run, for a tree with the given number of sinks. A missing figure, a
// secant search that stopped short, a Ceff, driver delay or driver slew that is not
// positive and finite, or a sink figure that is not finite is an error naming where and
// the log.
RefResult read_reference_result(const SpiceResult& result, size_t sinks, const RefSetup& setup,
                                const std::string& where);

// Writes the deck into dir (a prepared run folder), runs one ngspice process, parses.
// A failed run, a failed .measure or a secant search that does not meet its tolerance
// within max_secant_runs is an error for the point.
RefResult run_reference(const RefPoint& point, const Pi& pi, const RefSetup& setup,
                        const std::string& dir);

}  // namespace numpisheet
