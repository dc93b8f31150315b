#pragma once

#include <map>
#include <string>
#include <vector>

#include "netlist.hpp"
#include "table.hpp"

namespace numpisheet {

// One path of a netlist from an input port's edge to an output port, with the edge it
// arrives in.
struct PathTiming {
    std::string input;
    Edge input_edge = Edge::rise;
    std::string output;
    Edge output_edge = Edge::rise;
    double arrival = 0;          // s, input 50% to output 50%

    std::string name() const;    // "i1 rise -> o1_3 fall"
};

// Every input port on both edges to each output port that its chain reaches, with the SDF's
// arrival: the active arcs' delays and the wire delays along the path. The output edge is the
// product of the active senses.
std::vector<PathTiming> model_paths(const Design& design, const DesignTiming& timing);

// One stage of a chain at one input edge: an instance arc (from its input pin to its driver
// pin) or a wire (from the driver pin to one sink), with the SDF's delay.
struct StageTiming {
    std::string input;           // the chain's input port
    Edge input_edge = Edge::rise;
    std::string from;            // u1/A, or i1 for a stage right at the port
    std::string to;              // u1/X, u2/A or o1_1
    Edge edge = Edge::rise;      // at to
    bool wire = false;
    double delay = 0;            // s
    double slew = 0;             // s, the model's 20-80 time at to
};

// In chain order, then signal order inside a chain.
std::vector<StageTiming> model_stages(const Design& design, const DesignTiming& timing, Edge input_edge);

// What report_annotated_delay -report_unannotated lists, by what the netlist says of it.
struct Annotation {
    std::vector<std::string> tied;        // "u2/B -> u2/X": from a pin tied to a constant, expected
    std::vector<std::string> offending;   // any other: an arc from a driven pin, or a net arc
};

// The summary table must give the four rows of cell, internal, input and output arcs and
// their total, and the list must hold one line for each arc that the table counts as not
// annotated. A report without the table or the list, a line of neither form, an unknown
// label, or an arc of a pin that the netlist does not have is an error.
Annotation check_annotation(const std::string& report, const Design& design);

// What sta/paths.tcl prints between its markers: the annotation report, then one line a path.
struct StaOutput {
    std::string annotation;
    std::vector<PathTiming> paths;
};

// A line that starts with Warning or Error, a line outside the script's own forms, or a
// missing marker (OpenSTA stopped early) is an error naming the log.
StaOutput read_sta_output(const std::string& text, const std::string& log_path);

struct StaRun {
    std::string sta = "sta";
    std::string script;          // sta/paths.tcl
    std::string liberty;
    std::string netlist;
    std::string top;
    std::string sdf;
    std::string sdc;
    std::string log;
};

struct StaPaths {
    std::vector<PathTiming> paths;
    Annotation annotation;       // with no offending arc
};

// OpenSTA on one netlist and its SDF. A tool that does not run or exits non-zero, a log that
// does not read, or any offending unannotated arc is an error naming the log and the arcs.
StaPaths run_sta_paths(const StaRun& run, const Design& design);

// ngspice of a whole netlist at one input edge.
struct PathsDeckSetup {
    std::string header_file;                     // .include, absolute or in the run folder
    std::map<std::string, std::string> subckts;  // cell to its .subckt block
    double vdd = 0;
    double max_step = 2.5e-12;                   // transient maximum step, s
    int sections_per_wire = 20;
    double stop_time = 0;                        // s; 0 estimates it from the model's arrivals
    int stop_retries = 2;                        // doublings of the stop when a measure misses
    std::string deck_template;                   // "" finds decks/paths.sp
};

std::string paths_deck(const Design& design, const DesignTiming& timing, Edge input_edge,
                       const PathsDeckSetup& setup);

// Stop time of a deck: the ramp, then twice the model's latest arrival and 1 ns.
double paths_stop_time(const Design& design, const DesignTiming& timing, Edge input_edge);

struct SpicePaths {
    std::vector<PathTiming> paths;               // model_paths order, ngspice's arrival and edge
    std::map<std::string, double> crossing;      // pin or port to its 50% time, s
    std::map<std::string, double> slew;          // pin or port to its 20-80 time, s
    double stop_time = 0;
    double seconds = 0;                          // wall time of the ngspice runs
    int runs = 0;
};

// Writes the deck into dir (a prepared run folder), runs one ngspice process and reads every
// crossing. A failed run, a measure still missing after the longer stops, or a node that does
// not go from rail to rail in the edge of its path is an error.
SpicePaths run_paths_spice(const Design& design, const DesignTiming& timing, Edge input_edge,
                           const PathsDeckSetup& setup, const std::string& dir);

// |sta - ngspice| / ngspice * 100; an ngspice arrival that is not positive is an error.
double path_pct(double sta, double ngspice);

struct PathComparison {
    PathTiming sta;
    PathTiming spice;
    double pct = 0;
};

// Every path of the model against OpenSTA's and ngspice's. A path that either lacks, a path
// that only one of them has, an output edge that differs from the model's, or an OpenSTA
// arrival more than 5 fs from the model's (the sum of the path's SDF entries) is an error.
std::vector<PathComparison> compare_paths(const std::vector<PathTiming>& model,
                                          const std::vector<PathTiming>& sta,
                                          const std::vector<PathTiming>& spice,
                                          const std::string& library);

}  // namespace numpisheet
