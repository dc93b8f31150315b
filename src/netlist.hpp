#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bench.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

// One level of cell instances with named connections; a pin is tied by 1'b0 or 1'b1.
struct Instance {
    std::string name;
    std::string cell;
    std::vector<std::pair<std::string, std::string>> pins;   // pin, net

    std::string net_of(const std::string& pin) const;        // "" when not connected
};

struct Netlist {
    std::string module;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> wires;
    std::vector<Instance> instances;
    std::vector<std::pair<std::string, std::string>> assigns;   // output port, wire
};

bool is_constant(const std::string& net);
bool constant_level(const std::string& net);                  // 1'b1 is true

// Structural Verilog of one module, as write_verilog writes it: each output port is assigned
// from a wire. Anything else, a net that is
// not declared, a name given twice or a pin connected twice is an error naming the line.
Netlist read_verilog(const std::string& path);
void write_verilog(const std::string& path, const Netlist& netlist, const std::string& generator);
std::string verilog_module(const Netlist& netlist);

// Port figures in the SDC subset that OpenSTA and we both read: set_units, then
// set_input_transition [-rise|-fall] and set_load on single ports. SDC slews are in the
// library's table measure, which slew_derate turns into the physical 20-80 time.
struct PortConstraints {
    std::map<std::string, double> input_slew_rise;   // s, physical 20-80 time
    std::map<std::string, double> input_slew_fall;
    std::map<std::string, double> output_load;        // F
};

PortConstraints read_sdc(const std::string& path, double slew_derate);
void write_sdc(const std::string& path, const PortConstraints& ports, double slew_derate,
               const std::string& generator);

// The netlist with one tree for every net that an instance drives. A tree's sinks name the
// loads (u2/A, or an output port) and carry no capacitance of their own: an instance pin
// takes its cell's, an output port its set_load. A net from an input port has no tree and
// goes to instance pins alone.
struct Design {
    Netlist netlist;
    std::map<std::string, Tree> trees;
    std::map<std::string, std::string> drivers;   // net to the one connection that is no sink
    PortConstraints ports;
};

// TREES holds NET.tree for every driven net, and may hold the trees of another netlist. A
// missing tree, a sink that is not a load of its net or a load without a sink, a port
// without its slew or load, or a tree sink with a capacitance is an error naming the file.
Design read_design(const std::string& netlist_path, const std::string& trees_dir,
                   const std::string& sdc_path, double slew_derate);

// The net's tree with each sink's load: pin capacitance from the tables, set_load on a port.
Tree model_tree(const Design& design, const std::string& net, const std::map<std::string, CellChar>& tables);

// The same with the output ports' loads only, for a simulation in which every cell is its own
// netlist and brings its input capacitance.
Tree spice_tree(const Design& design, const std::string& net);

// One sense of an instance arc, both output edges, index 0 rise and 1 fall.
struct ArcTiming {
    ArcKey key;                  // edge left at rise
    bool active = false;         // the sense that the tied pins select
    double delay[2] = {0, 0};    // s, input 50% to output pin 50%
    double input_slew[2] = {0, 0};   // 20-80 of the input's waveform
    double ramp_slew[2] = {0, 0};    // the equivalent ramp that the tables were read at
    double ceff[2] = {0, 0};
};

struct InstanceTiming {
    std::string instance;
    std::string cell;
    std::string input;           // the one pin driven by a net
    std::string output;
    std::vector<std::string> tied;     // pins tied to a constant, whose arcs get no delay
    std::vector<ArcTiming> arcs;       // every sense of input to output, the active one first
};

struct NetEdgeTiming {
    double driver_slew = 0;            // s, 20-80 at the driver pin
    std::vector<double> wire_delay;    // by sink, driver pin 50% to sink 50%
    std::vector<double> sink_slew;
    std::vector<std::vector<double>> sink_waveform;   // by sink, at sink_levels, s from its own 50%
};

struct NetResult {
    std::string net;
    std::string driver;                // u1/X
    std::vector<std::string> sinks;    // u2/A or a port, in the tree's sink order
    NetEdgeTiming edge[2];             // by the driver's output edge
};

struct DesignTiming {
    std::vector<InstanceTiming> instances;   // in signal order
    std::vector<NetResult> nets;
    std::vector<std::string> violations;     // slews past the limit, one line a pin, and nets whose
                                             // driver ran past its load axis

    const InstanceTiming& instance(const std::string& name) const;
    const NetResult& net(const std::string& name) const;
};

struct TimingSetup {
    std::map<std::string, CellChar> tables;  // every cell of the netlist
    Method method;
    std::vector<std::string> supported;      // ArcKey names
    double max_slew = 0;                     // s, physical; a pin past it is reported
};

// Every instance from its tied pins and its input slew, in signal order. An instance with no
// pin or more than one driven by a net, a cell without tables, an input that no tied state
// sensitises, tied pins that differ from the state of the tables, or an arc outside the
// supported set is an error naming the instance and the arc.
DesignTiming time_design(const Design& design, const TimingSetup& setup);

// A netlist's files timed with the committed tables, method and supported set of the corner.
// Every cell must be of one library, whose kit header gives the slew limit.
struct TimedDesign {
    Design design;
    KitHeader header;
    std::map<std::string, CellChar> tables;
    DesignTiming timing;
};

struct DesignFiles {
    std::string netlist;         // tests/cases/paths/hd.v
    std::string trees;           // "" is the netlist's folder/trees
    std::string sdc;             // "" is the netlist with .sdc
    std::string corner = "ss_n40C_1v44";
    std::string char_dir;        // "" is data/char/CORNER
    std::string method;          // "" is data/method/CORNER.csv
    std::string supported;       // "" is data/supported/CORNER.csv
};

TimedDesign time_files(const DesignFiles& files);

// The ramp that a receiving arc sees in a waveform: it shares the waveform's 50% time and crosses
// the cell's own switching fraction p at the same time. A ramp of 20-80 time S reaches p at
// (p - 0.5) S / 0.6 after its 50%, so the table's slope in slew at the operating point gives p, and
// the waveform's time there gives S. p is held to the waveform's levels, and between 40% and 60%
// S is blended linearly in p from its values at the two ends. S is the root of that rule on the
// slew axis, within 0.1%, or the grid slew where the rule jumps across it; a rule past the axis
// end holds S there and says so. waveform is at sink_levels from its own 50%; an empty one is a
// ramp, which keeps its slew.
struct EquivalentRamp {
    double slew = 0;             // s, physical 20-80
    bool held = false;           // at the end of the slew axis
};

EquivalentRamp equivalent_ramp(const ArcTables& arc, const Pi& pi, double slew, const std::vector<double>& waveform,
                               const Method& method);

// Delays as the SDF and the specify file both write them, in whole femtoseconds.
long long femtoseconds(double seconds);

}  // namespace numpisheet
