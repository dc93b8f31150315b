#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <limits>
#include <set>

#include "characterise.hpp"
#include "cli.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "netlist.hpp"
#include "reference.hpp"
#include "report.hpp"
#include "sdf.hpp"
#include "specify.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

namespace {

std::string command_text(const std::string& command, const std::vector<std::string>& words)
{
    std::string text = "numpisheet " + command;
    for (const std::string& word : words)
        text += " " + word;
    return text;
}

// small netlist

struct Stage {
    const char* kind;
    const char* pin;
    Sense sense;
    int taps;            // output ports on the stage's net besides the next stage
    bool long_net;       // the stage drives the chain's long met1 net
};

struct Chain {
    bool hd_only;        // sky130_fd_sc_hdll__a21oi_2 has no netlist that signoff extracts
    double slew;         // s, physical 20-80 at the input port
    std::vector<Stage> stages;
};

const std::vector<Chain>& chains()
{
    constexpr Sense positive = Sense::positive;
    constexpr Sense negative = Sense::negative;
    static const std::vector<Chain> list = {
        {false, 60e-12,
         {{"buf_8", "A", positive, 1, true},
          {"xor2_1", "A", positive, 1, false},
          {"xor2_1", "A", negative, 0, false},
          {"mux2_1", "A0", positive, 2, false}}},
        {false, 400e-12,
         {{"xor2_1", "B", positive, 0, false},
          {"xor2_1", "B", negative, 1, false},
          {"mux2_1", "S", positive, 0, false},
          {"mux2_1", "S", negative, 1, false},
          {"buf_8", "A", positive, 2, true}}},
        {false, 1200e-12,
         {{"mux2_1", "A1", positive, 1, false},
          {"o21ai_2", "A1", negative, 0, false},
          {"o21ai_2", "A2", negative, 1, false},
          {"o21ai_2", "B1", negative, 0, false},
          {"buf_8", "A", positive, 2, true}}},
        {true, 150e-12,
         {{"a21oi_2", "A1", negative, 1, false},
          {"a21oi_2", "A2", negative, 0, false},
          {"a21oi_2", "B1", negative, 0, false},
          {"buf_8", "A", positive, 2, true}}},
    };
    return list;
}

constexpr double port_load = 5e-15;
constexpr double long_fraction = 0.5;     // of the met1 length limit
constexpr double load_margin = 0.8;       // of the smallest load-axis end

std::string cell_name(const std::string& library, const std::string& kind)
{
    return "sky130_fd_sc_" + library + "__" + kind;
}

double load_axis_end(const CellChar& cell)
{
    double end = std::numeric_limits<double>::infinity();
    for (const ArcTables& arc : cell.arcs)
        end = std::min(end, arc.delay.load.back());
    return end;
}

// Side levels that sensitise the stage: the arc's when and the tables' own side state, which
// must be one state over the whole grid.
std::map<std::string, bool> stage_ties(const CellChar& cell, const Stage& stage)
{
    std::string when;
    bool found = false;
    for (const ArcTables& arc : cell.arcs)
        if (arc.key.related_pin == stage.pin && arc.key.sense == stage.sense) {
            when = arc.key.when;
            found = true;
        }
    if (!found)
        fail(cell.cell, ": no ", sense_name(stage.sense), " arc from ", stage.pin);
    std::map<std::string, bool> ties = side_levels(when);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const ArcTables& arc = cell.arc(stage.pin, stage.sense, edge, when);
        std::string state;
        for (const std::string& point : arc.state) {
            if (!state.empty() && point != state)
                fail(arc.key.name(), ": side state moves over the grid (", state, ", ", point,
                     "); a tied pin can hold one");
            state = point;
        }
        for (const auto& [pin, level] : side_levels(state))
            ties[pin] = level;
    }
    return ties;
}

int run_small_netlist(const std::vector<std::string>& words)
{
    Args args(words, {}, {"char", "corner", "first-seed", "out", "supported"});
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string char_dir = args.get("char", "data/char/" + corner);
    std::string out = args.get("out", "tests/cases/paths");
    long long first_seed = args.get_int("first-seed", 10001);
    if (first_seed < 0)
        fail("--first-seed must be a whole number >= 0");
    std::string generator = command_text("small-netlist", words);

    const std::vector<std::string> libraries = {"hd", "hdll"};
    std::map<std::string, CellChar> tables;
    for (const std::string& library : libraries) {
        KitHeader header = load_kit_header("sky130", library, corner);
        for (const Chain& chain : chains())
            for (const Stage& stage : chain.stages) {
                std::string cell = cell_name(library, stage.kind);
                if (!tables.count(cell) && !(library == "hdll" && chain.hd_only))
                    tables[cell] = read_cell_tables(char_dir, cell, header);
            }
    }
    auto layers = read_tech_lef(tech_lef_path("sky130"));
    std::vector<std::string> supported_list =
        read_supported(args.get("supported", "data/supported/" + corner + ".csv"));
    std::set<std::string> supported(supported_list.begin(), supported_list.end());

    // a stage whose pin has any sense or edge outside the supported set, in any library of its
    // chain, is left out of both netlists, so that the trees stay shared
    auto stage_supported = [&](const Chain& chain, const Stage& stage) {
        for (const std::string& library : libraries) {
            if (library != "hd" && chain.hd_only)
                continue;
            for (const ArcTables& arc : tables.at(cell_name(library, stage.kind)).arcs)
                if (arc.key.related_pin == stage.pin && !supported.count(arc.key.name())) {
                    std::printf("left out: %s, because %s is not supported\n", stage.kind, arc.key.name().c_str());
                    return false;
                }
        }
        return true;
    };

    std::map<std::string, Netlist> netlists;
    std::map<std::string, PortConstraints> ports;
    for (const std::string& library : libraries)
        netlists[library].module = "paths_" + library;

    fs::create_directories(out + "/trees");
    int instance_count = 0;
    for (size_t c = 0; c < chains().size(); ++c) {
        Chain chain = chains()[c];
        chain.stages.erase(std::remove_if(chain.stages.begin(), chain.stages.end(),
                                          [&](const Stage& stage) { return !stage_supported(chain, stage); }),
                           chain.stages.end());
        if (chain.stages.empty())
            continue;
        std::vector<std::string> in_libraries = chain.hd_only ? std::vector<std::string>{"hd"} : libraries;
        std::string input = "i" + std::to_string(c + 1);
        for (const std::string& library : in_libraries) {
            netlists[library].inputs.push_back(input);
            ports[library].input_slew_rise[input] = chain.slew;
            ports[library].input_slew_fall[input] = chain.slew;
        }

        std::string previous_net = input;
        int tap_count = 0;
        for (size_t s = 0; s < chain.stages.size(); ++s) {
            const Stage& stage = chain.stages[s];
            bool last = s + 1 == chain.stages.size();
            std::string name = "u" + std::to_string(++instance_count);
            std::string net = "n" + std::to_string(instance_count);

            // loads of the stage's net: the next stage's pin, then its ports
            std::vector<std::string> loads;
            if (!last)
                loads.push_back("u" + std::to_string(instance_count + 1) + "/" + chain.stages[s + 1].pin);
            int taps = last ? std::max(stage.taps, 1) : stage.taps;
            for (int k = 0; k < taps; ++k)
                loads.push_back("o" + std::to_string(c + 1) + "_" + std::to_string(++tap_count));

            // tree limits from every library of the chain
            double limit = std::numeric_limits<double>::infinity();
            std::map<std::string, bool> ties;
            for (const std::string& library : in_libraries) {
                const CellChar& cell = tables.at(cell_name(library, stage.kind));
                double loaded = 0;
                if (!last)
                    loaded += tables.at(cell_name(library, chain.stages[s + 1].kind)).capacitance(chain.stages[s + 1].pin);
                loaded += taps * port_load;
                limit = std::min(limit, load_margin * load_axis_end(cell) - loaded);
                std::map<std::string, bool> own = stage_ties(cell, stage);
                if (library != in_libraries.front() && own != ties)
                    fail(cell.cell, " ", stage.pin, ": the side levels differ from the other library's");
                ties = own;
            }
            TreeLimits limits;
            limits.min_sinks = limits.max_sinks = static_cast<int>(loads.size());
            limits.max_total_c = limit;
            limits.min_slew = limits.max_slew = chain.slew;
            limits.layers = stage.long_net ? std::vector<std::string>{"met1"}
                                           : std::vector<std::string>{"met1", "met2", "li1"};
            limits.max_length_um = length_limits(layers, limit);

            // the long net: the first seed whose met1 reaches half the limit
            Tree tree;
            std::uint64_t seed = static_cast<std::uint64_t>(first_seed) + 100 * static_cast<std::uint64_t>(instance_count);
            for (int attempt = 0;; ++attempt, ++seed) {
                if (attempt == 100)
                    fail("net ", net, ": no long met1 draw in 100 seeds");
                tree = generate_tree(net, "unseen", seed, layers, limits, "load", 0);
                if (!stage.long_net || tree.wire_length_um() >= long_fraction * limits.max_length_um.at("met1"))
                    break;
            }
            for (size_t k = 0; k < tree.sinks.size(); ++k)
                tree.sinks[k].pin = loads[k];
            write_tree(out + "/trees/" + net + ".tree", tree, generator);

            for (const std::string& library : in_libraries) {
                Netlist& netlist = netlists[library];
                Instance instance;
                instance.name = name;
                instance.cell = cell_name(library, stage.kind);
                for (const auto& entry : tables.at(instance.cell).pin_cap) {
                    const std::string& pin = entry.first;
                    if (pin == stage.pin)
                        instance.pins.push_back({pin, previous_net});
                    else if (ties.count(pin))
                        instance.pins.push_back({pin, ties[pin] ? "1'b1" : "1'b0"});
                    else
                        fail(instance.cell, " ", stage.pin, ": side pin ", pin, " has no level");
                }
                instance.pins.push_back({tables.at(instance.cell).output_cap.front().first, net});
                netlist.instances.push_back(instance);
                netlist.wires.push_back(net);
                for (size_t k = last ? 0 : 1; k < loads.size(); ++k) {
                    netlist.outputs.push_back(loads[k]);
                    netlist.assigns.push_back({loads[k], net});
                    ports[library].output_load[loads[k]] = port_load;
                }
            }
            std::printf("%s %s %s: %s %.1f um %.4g fF, %zu loads\n", name.c_str(), stage.kind, stage.pin,
                        tree.wires.front().layer.c_str(), tree.wire_length_um(), tree.total_c() * 1e15,
                        loads.size());
            previous_net = net;
        }
    }

    for (const std::string& library : libraries) {
        write_verilog(out + "/" + library + ".v", netlists[library], generator);
        double derate = load_kit_header("sky130", library, corner).slew_derate;
        write_sdc(out + "/" + library + ".sdc", ports[library], derate, generator);
        // read back, so that a file this command writes always reads
        read_design(out + "/" + library + ".v", out + "/trees", out + "/" + library + ".sdc", derate);
    }
    std::cerr << "wrote " << out << "/{hd,hdll}.v, {hd,hdll}.sdc and trees/\n";
    return 0;
}

const bool registered_small_netlist = register_command(
    "small-netlist",
    "write the paths bench's netlist of each library, its trees and port constraints "
    "([--out tests/cases/paths] [--char DIR] [--supported F] [--first-seed 10001])",
    run_small_netlist);

// sdf and specify

DesignFiles design_files(const Args& args)
{
    DesignFiles files;
    files.netlist = args.get("netlist");
    files.trees = args.get("trees", "");
    files.sdc = args.get("sdc", "");
    files.corner = args.get("corner", files.corner);
    files.char_dir = args.get("char", "");
    files.method = args.get("method", "");
    files.supported = args.get("supported", "");
    return files;
}

void print_violations(const DesignTiming& timing)
{
    for (const std::string& line : timing.violations)
        std::cerr << "design violation: " << line << "\n";
}

const std::vector<std::string> design_options = {"char", "corner", "method", "netlist", "out", "sdc", "supported", "trees"};

int run_sdf(const std::vector<std::string>& words)
{
    Args args(words, {}, design_options);
    TimedDesign timed = time_files(design_files(args));
    print_violations(timed.timing);
    write_file(args.get("out"), sdf_text(timed.design, timed.timing, timed.header, source_commit()));
    std::cerr << "wrote " << args.get("out") << "\n";
    return 0;
}

int run_specify(const std::vector<std::string>& words)
{
    Args args(words, {}, design_options);
    TimedDesign timed = time_files(design_files(args));
    print_violations(timed.timing);
    std::map<std::string, std::map<std::string, std::string>> functions;
    for (const auto& [cell, table] : timed.tables)
        functions[cell] = cell_functions(timed.header.file, cell);
    write_file(args.get("out"), specify_text(timed.design, timed.timing, functions));
    std::cerr << "wrote " << args.get("out") << "\n";
    return 0;
}

const bool registered_sdf = register_command(
    "sdf", "SDF 3.0 of a netlist and its trees (--netlist F --out F [--trees DIR] [--sdc F])", run_sdf);
const bool registered_specify = register_command(
    "specify", "Verilog specify modules of a netlist and its trees (--netlist F --out F [--trees DIR] [--sdc F])",
    run_specify);

}  // namespace

}  // namespace numpisheet
