#include "paths.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>

#include "bench.hpp"
#include "cli.hpp"
#include "csv.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "reference.hpp"
#include "report.hpp"
#include "sdf.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

namespace {

// A settled output lies within this fraction of the supply from its rail.
constexpr double rail_margin = 0.1;

// ngspice calls a find at the stop time itself out of interval, so the end level is read a
// little before.
constexpr double end_level_fraction = 0.99;

Edge other(Edge edge)
{
    return edge == Edge::rise ? Edge::fall : Edge::rise;
}

int index_of(Edge edge)
{
    return edge == Edge::rise ? 0 : 1;
}

std::pair<std::string, std::string> split_pin(const std::string& name)
{
    size_t slash = name.find('/');
    if (slash == std::string::npos)
        return {"", name};
    return {name.substr(0, slash), name.substr(slash + 1)};
}

bool contains(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

// SDF values are whole femtoseconds, so the model's sums use them as written.
double as_written(double seconds)
{
    return static_cast<double>(femtoseconds(seconds)) * 1e-15;
}

// A file of the source tree: above the executable, then in the working folder.
std::string source_file(const std::string& relative)
{
    std::error_code error;
    fs::path exe = fs::read_symlink("/proc/self/exe", error);
    if (!error) {
        for (fs::path dir = exe.parent_path(); !dir.empty(); dir = dir.parent_path()) {
            if (fs::exists(dir / relative))
                return (dir / relative).string();
            if (dir == dir.root_path())
                break;
        }
    }
    if (fs::exists(relative))
        return relative;
    fail("cannot find ", relative, " above ", exe.string(), " or here");
}


// chain walk

struct Walk {
    std::map<std::string, Edge> net_edge;       // input ports and wires
    std::map<std::string, std::string> root;    // net to its chain's input port
    std::map<std::string, double> arrival;      // pin or port, from the input's 50%
    std::vector<StageTiming> stages;
};

const Instance& instance_named(const Netlist& netlist, const std::string& name)
{
    for (const Instance& instance : netlist.instances)
        if (instance.name == name)
            return instance;
    fail(netlist.module, ": no instance ", name);
}

Walk walk_chains(const Design& design, const DesignTiming& timing, Edge input_edge)
{
    const Netlist& netlist = design.netlist;
    Walk walk;
    for (const std::string& port : netlist.inputs) {
        walk.net_edge[port] = input_edge;
        walk.root[port] = port;
        walk.arrival[port] = 0;
    }

    for (const InstanceTiming& instance : timing.instances) {
        const Instance& cell = instance_named(netlist, instance.instance);
        std::string in_net = cell.net_of(instance.input);
        std::string in_pin = instance.instance + "/" + instance.input;
        std::string driver = instance.instance + "/" + instance.output;
        auto edge = walk.net_edge.find(in_net);
        if (edge == walk.net_edge.end())
            fail(netlist.module, ": ", in_pin, " is timed before its net ", in_net);
        if (instance.arcs.empty() || !instance.arcs.front().active)
            fail(netlist.module, ": ", instance.instance, " has no active arc");
        if (contains(netlist.inputs, in_net))
            walk.arrival[in_pin] = 0;
        if (!walk.arrival.count(in_pin))
            fail(netlist.module, ": ", in_pin, " is no sink of net ", in_net);

        // active sense
        const ArcTiming& arc = instance.arcs.front();
        Edge out_edge = arc.key.sense == Sense::positive ? edge->second : other(edge->second);
        double delay = as_written(arc.delay[index_of(out_edge)]);
        std::string root = walk.root.at(in_net);
        std::string out_net = cell.net_of(instance.output);
        const NetResult& net = timing.net(out_net);
        const NetEdgeTiming& wires = net.edge[index_of(out_edge)];
        walk.arrival[driver] = walk.arrival.at(in_pin) + delay;
        walk.stages.push_back({root, input_edge, in_pin, driver, out_edge, false, delay, wires.driver_slew});

        // wire to each sink
        walk.net_edge[out_net] = out_edge;
        walk.root[out_net] = root;
        if (wires.wire_delay.size() != net.sinks.size() || wires.sink_slew.size() != net.sinks.size())
            fail(netlist.module, ": net ", out_net, " has ", wires.wire_delay.size(), " wire delays and ",
                 wires.sink_slew.size(), " slews for ", net.sinks.size(), " sinks");
        for (size_t k = 0; k < net.sinks.size(); ++k) {
            double wire = as_written(wires.wire_delay[k]);
            walk.arrival[net.sinks[k]] = walk.arrival.at(driver) + wire;
            walk.stages.push_back(
                {root, input_edge, driver, net.sinks[k], out_edge, true, wire, wires.sink_slew[k]});
        }
    }

    // chains in the order of their inputs
    std::stable_sort(walk.stages.begin(), walk.stages.end(), [&](const StageTiming& a, const StageTiming& b) {
        auto position = [&](const std::string& port) {
            return std::find(netlist.inputs.begin(), netlist.inputs.end(), port) - netlist.inputs.begin();
        };
        return position(a.input) < position(b.input);
    });
    return walk;
}

std::vector<PathTiming> paths_of_walk(const Design& design, const Walk& walk, Edge input_edge)
{
    std::vector<PathTiming> paths;
    for (const std::string& input : design.netlist.inputs)
        for (const auto& [port, net] : design.netlist.assigns) {
            auto root = walk.root.find(net);
            if (root == walk.root.end())
                fail(design.netlist.module, ": output ", port, " is reached from no input");
            if (root->second != input)
                continue;
            auto arrival = walk.arrival.find(port);
            if (arrival == walk.arrival.end())
                fail(design.netlist.module, ": output ", port, " is no sink of net ", net);
            paths.push_back({input, input_edge, port, walk.net_edge.at(net), arrival->second});
        }
    return paths;
}

std::string path_key(const PathTiming& path)
{
    return path.input + " " + edge_name(path.input_edge) + " " + path.output;
}

}  // namespace

std::string PathTiming::name() const
{
    return input + " " + edge_name(input_edge) + " -> " + output + " " + edge_name(output_edge);
}

std::vector<PathTiming> model_paths(const Design& design, const DesignTiming& timing)
{
    std::vector<PathTiming> paths;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Walk walk = walk_chains(design, timing, edge);
        for (const PathTiming& path : paths_of_walk(design, walk, edge))
            paths.push_back(path);
    }
    // by input, then edge, then output, as OpenSTA's loops print them
    std::vector<PathTiming> ordered;
    for (const std::string& input : design.netlist.inputs)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (const PathTiming& path : paths)
                if (path.input == input && path.input_edge == edge)
                    ordered.push_back(path);
    return ordered;
}

std::vector<StageTiming> model_stages(const Design& design, const DesignTiming& timing, Edge input_edge)
{
    return walk_chains(design, timing, input_edge).stages;
}

// annotation

namespace {

struct SummaryRow {
    const char* label;
    const char* arc_label;       // its lines in the list
    bool found = false;
    long total = 0;
    long annotated = 0;
    long not_annotated = 0;
    long listed = 0;
};

long count_of(const std::string& word, const std::string& where)
{
    double value = parse_number(word, where);
    if (value < 0 || value != std::floor(value))
        fail(where, ": '", word, "' is no arc count");
    return static_cast<long>(value);
}

}  // namespace

Annotation check_annotation(const std::string& report, const Design& design)
{
    std::vector<SummaryRow> rows = {
        {"cell arcs", "delay"},
        {"internal net arcs", "internal net"},
        {"net arcs from primary inputs", "primary input net"},
        {"net arcs to primary outputs", "primary output net"},
    };
    enum class Part { before, table, total, list };
    Part part = Part::before;
    bool have_total = false;
    long total_not_annotated = 0;
    Annotation annotation;
    std::set<std::string> seen;

    std::istringstream in(report);
    std::string raw;
    for (int number = 1; std::getline(in, raw); ++number) {
        std::string line = trim(raw);
        std::string where = "annotation report line " + std::to_string(number);
        if (line.empty())
            continue;
        if (part == Part::before) {
            if (line == "Not")
                continue;
            if (line.rfind("Delay type", 0) == 0 && split_words(line) ==
                    std::vector<std::string>{"Delay", "type", "Total", "Annotated", "Annotated"}) {
                part = Part::table;
                continue;
            }
            fail(where, ": '", line, "' comes before the summary table");
        }
        if (part == Part::table) {
            if (line.find_first_not_of('-') == std::string::npos) {
                bool opened = std::any_of(rows.begin(), rows.end(), [](const SummaryRow& row) { return row.found; });
                if (opened)
                    part = Part::total;
                continue;
            }
            std::vector<std::string> words = split_words(line);
            if (words.size() < 4)
                fail(where, ": '", line, "' is no row of the summary table");
            std::string label;
            for (size_t i = 0; i + 3 < words.size(); ++i)
                label += (i ? " " : "") + words[i];
            auto row = std::find_if(rows.begin(), rows.end(), [&](const SummaryRow& r) { return label == r.label; });
            if (row == rows.end())
                fail(where, ": unknown row '", label, "' in the summary table");
            if (row->found)
                fail(where, ": row '", label, "' given twice");
            row->found = true;
            size_t n = words.size();
            row->total = count_of(words[n - 3], where);
            row->annotated = count_of(words[n - 2], where);
            row->not_annotated = count_of(words[n - 1], where);
            if (row->total != row->annotated + row->not_annotated)
                fail(where, ": '", line, "' does not add up");
            continue;
        }
        if (part == Part::total) {
            if (!have_total) {
                std::vector<std::string> words = split_words(line);
                if (words.size() != 3)
                    fail(where, ": '", line, "' is not the total of the summary table");
                long total = count_of(words[0], where), annotated = count_of(words[1], where);
                total_not_annotated = count_of(words[2], where);
                long sum = 0, annotated_sum = 0, not_sum = 0;
                for (const SummaryRow& row : rows) {
                    sum += row.total;
                    annotated_sum += row.annotated;
                    not_sum += row.not_annotated;
                }
                if (total != sum || annotated != annotated_sum || total_not_annotated != not_sum)
                    fail(where, ": the total '", line, "' is not the sum of the rows");
                have_total = true;
                continue;
            }
            if (line != "Unannotated Arcs")
                fail(where, ": '", line, "' where the list of unannotated arcs should begin");
            part = Part::list;
            continue;
        }

        // one arc a line: label, from -> to, and the arc's SDF condition if it has one
        auto row = std::find_if(rows.begin(), rows.end(), [&](const SummaryRow& r) {
            std::string label = r.arc_label;
            return line.rfind(label, 0) == 0 && line.size() > label.size() &&
                   std::isspace(static_cast<unsigned char>(line[label.size()]));
        });
        if (row == rows.end())
            fail(where, ": '", line,
                 "' has no known label (delay, internal net, primary input net, primary output net)");
        std::vector<std::string> words = split_words(line.substr(std::string(row->arc_label).size()));
        if (words.size() < 3 || words[1] != "->")
            fail(where, ": '", line, "' is not 'LABEL FROM -> TO'");
        ++row->listed;
        std::string arc = words[0] + " -> " + words[2];
        if (row != rows.begin()) {
            if (seen.insert(row->arc_label + std::string(" ") + arc).second)
                annotation.offending.push_back(row->arc_label + std::string(" ") + arc);
            continue;
        }

        auto [instance_name, pin] = split_pin(words[0]);
        auto [to_instance, to_pin] = split_pin(words[2]);
        if (instance_name.empty() || to_instance != instance_name)
            fail(where, ": '", line, "' is not an arc inside one instance");
        const Instance* instance = nullptr;
        for (const Instance& candidate : design.netlist.instances)
            if (candidate.name == instance_name)
                instance = &candidate;
        if (!instance)
            fail(where, ": ", design.netlist.module, " has no instance ", instance_name);
        std::string net = instance->net_of(pin);
        if (net.empty() || instance->net_of(to_pin).empty())
            fail(where, ": ", design.netlist.module, " does not connect ", words[0], " or ", words[2]);
        if (!seen.insert(arc).second)
            continue;
        (is_constant(net) ? annotation.tied : annotation.offending).push_back(arc);
    }

    if (part != Part::list) {
        for (const SummaryRow& row : rows)
            if (!row.found)
                fail("annotation report: the summary table has no row '", row.label, "'");
        fail("annotation report: no list of unannotated arcs (report_annotated_delay -report_unannotated)");
    }
    for (const SummaryRow& row : rows) {
        if (!row.found)
            fail("annotation report: the summary table has no row '", row.label, "'");
        if (row.listed != row.not_annotated)
            fail("annotation report: ", row.not_annotated, " ", row.label, " not annotated, but ", row.listed,
                 " '", row.arc_label, "' lines listed");
    }
    return annotation;
}

// OpenSTA

StaOutput read_sta_output(const std::string& text, const std::string& log_path)
{
    enum class Part { before, annotation, paths, done };
    Part part = Part::before;
    StaOutput output;
    std::set<std::string> keys;

    std::istringstream in(text);
    std::string raw;
    for (int number = 1; std::getline(in, raw); ++number) {
        std::string line = trim(raw);
        std::string where = log_path + " line " + std::to_string(number);
        if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0)
            fail(where, ": OpenSTA says '", line, "'");
        if (part == Part::annotation) {
            if (line == "end annotation")
                part = Part::paths;
            else
                output.annotation += raw + "\n";
            continue;
        }
        if (line.empty())
            continue;
        if (part == Part::before && line == "begin annotation") {
            part = Part::annotation;
            continue;
        }
        if (part == Part::paths && line == "end paths") {
            part = Part::done;
            continue;
        }
        std::vector<std::string> words = split_words(line);
        if (part != Part::paths || words.size() != 6 || words[0] != "path")
            fail(where, ": unparsed line '", line, "'");

        PathTiming path;
        path.input = words[1];
        if (words[2] != "rise" && words[2] != "fall")
            fail(where, ": input edge '", words[2], "' is neither rise nor fall");
        path.input_edge = parse_edge(words[2]);
        path.output = words[3];
        if (words[4] != "^" && words[4] != "v")
            fail(where, ": end transition '", words[4], "' is neither ^ nor v");
        path.output_edge = words[4] == "^" ? Edge::rise : Edge::fall;
        path.arrival = parse_number(words[5], where + " arrival") * 1e-12;
        if (!keys.insert(path_key(path)).second)
            fail(where, ": a second path ", path_key(path));
        output.paths.push_back(path);
    }
    if (part != Part::done)
        fail(log_path, ": OpenSTA stopped ",
             part == Part::before       ? "before the annotation report"
             : part == Part::annotation ? "inside the annotation report"
                                        : "before the end of the paths");
    return output;
}

StaPaths run_sta_paths(const StaRun& run, const Design& design)
{
    for (const std::string* file : {&run.script, &run.liberty, &run.netlist, &run.sdf, &run.sdc})
        if (!fs::is_regular_file(*file))
            fail("OpenSTA input ", file->empty() ? "(none given)" : *file, " is missing");
    fs::path log = fs::absolute(run.log);
    fs::create_directories(log.parent_path());

    // The file names go through the environment, so the script also runs by hand.
    std::string command = "PATHS_LIBERTY=" + shell_quote(fs::absolute(run.liberty).string()) +
                          " PATHS_NETLIST=" + shell_quote(fs::absolute(run.netlist).string()) +
                          " PATHS_TOP=" + shell_quote(run.top) +
                          " PATHS_SDF=" + shell_quote(fs::absolute(run.sdf).string()) +
                          " PATHS_SDC=" + shell_quote(fs::absolute(run.sdc).string()) + " " + shell_quote(run.sta) +
                          " -no_init -no_splash -exit " + shell_quote(fs::absolute(run.script).string()) + " > " +
                          shell_quote(log.string()) + " 2>&1 < /dev/null";
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status))
        fail(run.sta, " did not run or crashed (see ", log.string(), ")");
    if (WEXITSTATUS(status) == 127)
        fail(run.sta, " is not on PATH or cannot be run (see ", log.string(), ")");
    if (WEXITSTATUS(status) != 0)
        fail(run.sta, " exited with ", WEXITSTATUS(status), " (see ", log.string(), ")");

    StaOutput output = read_sta_output(read_file(log.string()), log.string());
    StaPaths result;
    result.paths = output.paths;
    try {
        result.annotation = check_annotation(output.annotation, design);
    } catch (const Error& error) {
        fail(log.string(), ": ", error.what());
    }
    if (!result.annotation.offending.empty()) {
        std::string list;
        for (const std::string& arc : result.annotation.offending)
            list += (list.empty() ? "" : ", ") + arc;
        fail(log.string(), ": ", result.annotation.offending.size(),
             " arcs of driven pins or nets are not annotated by ", run.sdf, ": ", list);
    }
    return result;
}

// ngspice deck

namespace {

// Deck nodes: in_PORT for an input port, drv_NET at a net's driver pin and snk_NET_K at node
// K of its tree. The prefixes keep the kinds apart, and ngspice's lowercasing is checked.
struct DeckNodes {
    std::map<std::string, std::string> of_pin;    // u2/A, u1/X, i1, o1_1 to its node
    std::map<std::string, std::string> net_of;    // node to its input port or wire
    std::map<std::string, std::pair<std::string, std::string>> of_tree;   // wire to its ports and their nodes
    std::vector<std::string> order;               // nodes in the order of the netlist
};

std::string tree_node(const std::string& net, int node)
{
    return node == 0 ? "drv_" + net : "snk_" + net + "_" + std::to_string(node);
}

DeckNodes deck_nodes(const Design& design)
{
    const Netlist& netlist = design.netlist;
    DeckNodes nodes;
    std::map<std::string, std::string> taken;     // lowercase node to its first name
    auto add = [&](const std::string& pin, const std::string& node, const std::string& net) {
        nodes.of_pin[pin] = node;
        nodes.net_of[node] = net;
        auto [at, fresh] = taken.insert({lower(node), node});
        if (fresh)
            nodes.order.push_back(node);
        else if (at->second != node)
            fail(netlist.module, ": deck nodes ", at->second, " and ", node, " differ only in case");
    };

    for (const std::string& port : netlist.inputs)
        add(port, "in_" + port, port);
    for (const Instance& instance : netlist.instances)
        for (const auto& [pin, net] : instance.pins)
            if (contains(netlist.inputs, net))
                add(instance.name + "/" + pin, "in_" + net, net);
    for (const std::string& net : netlist.wires) {
        auto driver = design.drivers.find(net);
        auto tree = design.trees.find(net);
        if (driver == design.drivers.end() || tree == design.trees.end())
            fail(netlist.module, ": wire ", net, " has no driver or no tree");
        add(driver->second, tree_node(net, 0), net);
        std::string ports = "n0";
        std::string top = tree_node(net, 0);
        std::set<int> listed = {0};
        for (const Sink& sink : tree->second.sinks) {
            add(sink.pin, tree_node(net, sink.node), net);
            if (listed.insert(sink.node).second) {
                ports += " n" + std::to_string(sink.node);
                top += " " + tree_node(net, sink.node);
            }
        }
        nodes.of_tree[net] = {ports, top};
    }
    return nodes;
}

// Port list of one instance in the order of its .subckt line: supplies to vpwr and 0, tied pins
// to either rail, every other pin to its deck node.
std::string instance_ports(const Instance& instance, const std::string& subckt, const DeckNodes& nodes)
{
    std::vector<std::string> words = split_words(subckt.substr(0, subckt.find('\n')));
    if (words.size() < 3)
        fail(instance.cell, ": the .subckt line has no ports");
    std::set<std::string> used;
    std::ostringstream text;
    for (size_t i = 2; i < words.size(); ++i) {
        std::string port = upper(words[i]);
        std::string node;
        if (port == "VPWR" || port == "VPB") {
            node = "vpwr";
        } else if (port == "VGND" || port == "VNB") {
            node = "0";
        } else {
            std::string pin, net;
            for (const auto& [name, connected] : instance.pins)
                if (upper(name) == port) {
                    pin = name;
                    net = connected;
                }
            if (pin.empty())
                fail(instance.name, ": port ", words[i], " of ", instance.cell, " is neither a supply nor connected");
            used.insert(pin);
            if (is_constant(net)) {
                node = constant_level(net) ? "vpwr" : "0";
            } else {
                auto found = nodes.of_pin.find(instance.name + "/" + pin);
                if (found == nodes.of_pin.end())
                    fail(instance.name, "/", pin, " is on net ", net, ", which reaches no deck node");
                node = found->second;
            }
        }
        text << (i > 2 ? " " : "") << node;
    }
    for (const auto& [pin, net] : instance.pins)
        if (!used.count(pin))
            fail(instance.name, ": pin ", pin, " is no port of the subcircuit ", instance.cell);
    return text.str();
}

double input_slew(const Design& design, const std::string& port, Edge edge)
{
    const auto& slews = edge == Edge::rise ? design.ports.input_slew_rise : design.ports.input_slew_fall;
    auto found = slews.find(port);
    if (found == slews.end())
        fail(design.netlist.module, ": input ", port, " has no ", edge_name(edge), " slew");
    return found->second;
}

// Every deck node with the edge of its net, for the measures.
std::vector<std::pair<std::string, Edge>> measured_nodes(const Design& design, const DeckNodes& nodes,
                                                         const Walk& walk)
{
    std::vector<std::pair<std::string, Edge>> list;
    for (const std::string& node : nodes.order) {
        const std::string& net = nodes.net_of.at(node);
        auto edge = walk.net_edge.find(net);
        if (edge == walk.net_edge.end())
            fail(design.netlist.module, ": net ", net, " is reached from no input");
        list.push_back({node, edge->second});
    }
    return list;
}

}  // namespace

double paths_stop_time(const Design& design, const DesignTiming& timing, Edge input_edge)
{
    double ramp = 0;
    for (const std::string& port : design.netlist.inputs)
        ramp = std::max(ramp, input_slew(design, port, input_edge) / (high_fraction - low_fraction));
    double latest = 0;
    Walk walk = walk_chains(design, timing, input_edge);
    for (const auto& [pin, arrival] : walk.arrival)
        latest = std::max(latest, arrival);
    return ramp_start + ramp + 2 * latest + 1e-9;
}

std::string paths_deck(const Design& design, const DesignTiming& timing, Edge input_edge,
                       const PathsDeckSetup& setup)
{
    const Netlist& netlist = design.netlist;
    if (!(setup.vdd > 0))
        fail("paths deck: supply ", setup.vdd, " V is not positive");
    if (!(setup.max_step > 0) || setup.sections_per_wire < 1)
        fail("paths deck: step or sections out of range");
    std::string template_file = deck_template("paths.sp", setup.deck_template);
    std::string text = read_file(template_file);
    DeckNodes nodes = deck_nodes(design);
    Walk walk = walk_chains(design, timing, input_edge);
    double stop = setup.stop_time > 0 ? setup.stop_time : paths_stop_time(design, timing, input_edge);

    // one .subckt a cell
    std::ostringstream subckts;
    std::set<std::string> cells;
    for (const Instance& instance : netlist.instances) {
        if (!cells.insert(instance.cell).second)
            continue;
        auto found = setup.subckts.find(instance.cell);
        if (found == setup.subckts.end())
            fail(netlist.module, ": no subcircuit for ", instance.cell);
        subckts << found->second;
    }

    // one .subckt a net, its ports the driver pin and the sink nodes
    std::ostringstream net_subckts, net_lines;
    for (const std::string& net : netlist.wires) {
        const auto& [ports, top] = nodes.of_tree.at(net);
        net_subckts << ".subckt paths_wire_" << net << " " << ports << "\n"
                    << tree_netlist(spice_tree(design, net), setup.sections_per_wire) << ".ends\n";
        net_lines << "Xwire_" << net << " " << top << " paths_wire_" << net << "\n";
    }

    std::ostringstream instances;
    for (const Instance& instance : netlist.instances)
        instances << "Xcell_" << instance.name << " "
                  << instance_ports(instance, setup.subckts.at(instance.cell), nodes) << " " << instance.cell << "\n";

    bool rises = input_edge == Edge::rise;
    std::string v_start = rises ? "0" : spice_number(setup.vdd);
    std::string v_end = rises ? spice_number(setup.vdd) : "0";
    std::ostringstream inputs;
    for (const std::string& port : netlist.inputs) {
        double ramp = input_slew(design, port, input_edge) / (high_fraction - low_fraction);
        inputs << "Vin_" << port << " in_" << port << " 0 PWL(0 " << v_start << " " << spice_number(ramp_start) << " "
               << v_start << " " << spice_number(ramp_start + ramp) << " " << v_end << ")\n";
    }

    // the 50%, 20% and 80% crossings in the edge of the path, and the levels before the ramps
    // and at the end
    std::ostringstream measures;
    for (const auto& [node, edge] : measured_nodes(design, nodes, walk)) {
        std::string name = lower(node);
        for (const auto& [prefix, fraction] : {std::pair{"t_", mid_fraction}, std::pair{"t_low_", low_fraction},
                                               std::pair{"t_high_", high_fraction}})
            measures << "meas tran " << prefix << name << " when v(" << node
                     << ")=" << spice_number(fraction * setup.vdd) << " " << edge_name(edge) << "=1\n";
        measures << "meas tran v_start_" << name << " find v(" << node << ") at=" << spice_number(ramp_start) << "\n"
                 << "meas tran v_end_" << name << " find v(" << node
                 << ") at=" << spice_number(end_level_fraction * stop) << "\n";
    }

    // ngspice runs in the run folder, so a relative header path is a copy there
    std::string header = setup.header_file;
    if (!header.empty() && fs::path(header).has_parent_path())
        header = fs::absolute(header).string();

    std::map<std::string, std::string> values = {
        {"MODULE", netlist.module},
        {"IN_EDGE", rises ? "rising" : "falling"},
        {"HEADER", header.empty() ? "* no model header" : ".include " + header},
        {"SUBCKTS", subckts.str()},
        {"NET_SUBCKTS", net_subckts.str()},
        {"VDD", spice_number(setup.vdd)},
        {"INPUTS", inputs.str()},
        {"INSTANCES", instances.str()},
        {"NETS", net_lines.str()},
        {"STEP", spice_number(setup.max_step)},
        {"STOP", spice_number(stop)},
        {"MEASURES", measures.str()},
    };
    return fill_template(template_file, text, values);
}

SpicePaths run_paths_spice(const Design& design, const DesignTiming& timing, Edge input_edge,
                           const PathsDeckSetup& setup, const std::string& dir)
{
    std::string where = design.netlist.module + " " + edge_name(input_edge);
    PathsDeckSetup attempt = setup;
    if (!(attempt.stop_time > 0))
        attempt.stop_time = paths_stop_time(design, timing, input_edge);

    using clock = std::chrono::steady_clock;
    auto start = clock::now();
    SpicePaths out;
    SpiceResult result = run_with_longer_stops(
        dir, "paths.sp", attempt.stop_time, setup.stop_retries,
        [&](double stop) {
            PathsDeckSetup deck = attempt;
            deck.stop_time = stop;
            return paths_deck(design, timing, input_edge, deck);
        },
        where, &out.runs);
    out.seconds = std::chrono::duration<double>(clock::now() - start).count();
    out.stop_time = attempt.stop_time;

    // crossings, each node at the rails of its edge
    DeckNodes nodes = deck_nodes(design);
    Walk walk = walk_chains(design, timing, input_edge);
    std::map<std::string, double> time_of, slew_of;
    for (const auto& [node, edge] : measured_nodes(design, nodes, walk)) {
        std::string name = lower(node);
        double crossing = result.value("t_" + name);
        double slew = std::abs(result.value("t_high_" + name) - result.value("t_low_" + name));
        double first = result.value("v_start_" + name);
        double last = result.value("v_end_" + name);
        double low = rail_margin * setup.vdd, high = (1 - rail_margin) * setup.vdd;
        Edge seen = edge;
        if (first < low && last > high)
            seen = Edge::rise;
        else if (first > high && last < low)
            seen = Edge::fall;
        else
            fail(where, ": node ", node, " goes from ", first, " V to ", last, " V, not from rail to rail (see ",
                 result.log_path, ")");
        if (seen != edge)
            fail(where, ": node ", node, " makes a ", edge_name(seen), " where the path makes a ", edge_name(edge),
                 " (see ", result.log_path, ")");
        if (!std::isfinite(crossing) || !std::isfinite(slew))
            fail(where, ": node ", node, " crosses 50% at ", crossing, " s with a slew of ", slew, " s (see ",
                 result.log_path, ")");
        time_of[node] = crossing;
        slew_of[node] = slew;
    }
    for (const auto& [pin, node] : nodes.of_pin) {
        out.crossing[pin] = time_of.at(node);
        out.slew[pin] = slew_of.at(node);
    }

    for (const PathTiming& model : paths_of_walk(design, walk, input_edge)) {
        PathTiming path = model;
        path.arrival = out.crossing.at(model.output) - out.crossing.at(model.input);
        out.paths.push_back(path);
    }
    return out;
}

double path_pct(double sta, double ngspice)
{
    if (!(ngspice > 0) || !std::isfinite(ngspice))
        fail("path arrival of ngspice ", ngspice, " s is not positive");
    if (!std::isfinite(sta))
        fail("path arrival of OpenSTA ", sta, " s is not finite");
    return std::abs(sta - ngspice) / ngspice * 100;
}

std::vector<PathComparison> compare_paths(const std::vector<PathTiming>& model,
                                          const std::vector<PathTiming>& sta,
                                          const std::vector<PathTiming>& spice,
                                          const std::string& library)
{
    std::vector<std::string> problems;
    auto index = [&](const std::vector<PathTiming>& paths, const char* tool) {
        std::map<std::string, const PathTiming*> by_key;
        for (const PathTiming& path : paths)
            if (!by_key.insert({path_key(path), &path}).second)
                problems.push_back(std::string(tool) + " gives " + path_key(path) + " twice");
        return by_key;
    };
    auto sta_paths = index(sta, "OpenSTA");
    auto spice_paths = index(spice, "ngspice");
    std::set<std::string> ours;

    std::vector<PathComparison> compared;
    for (const PathTiming& path : model) {
        std::string key = path_key(path);
        ours.insert(key);
        auto theirs = sta_paths.find(key);
        auto simulated = spice_paths.find(key);
        if (theirs == sta_paths.end())
            problems.push_back("OpenSTA has no path " + key);
        if (simulated == spice_paths.end())
            problems.push_back("ngspice has no path " + key);
        if (theirs == sta_paths.end() || simulated == spice_paths.end())
            continue;
        const PathTiming& timed = *theirs->second;
        const PathTiming& simulation = *simulated->second;
        for (const auto& [tool, found] : {std::pair{"OpenSTA", &timed}, std::pair{"ngspice", &simulation}})
            if (found->output_edge != path.output_edge)
                problems.push_back(std::string(tool) + " ends " + key + " in a " + edge_name(found->output_edge) +
                                   " where the netlist's senses give a " + edge_name(path.output_edge));
        // OpenSTA keeps single-precision times, so a few fs of rounding are its own
        if (std::fabs(timed.arrival - path.arrival) > 5e-15)
            problems.push_back("OpenSTA gives " + key + " " + spice_number(timed.arrival * 1e12) +
                               " ps where the SDF entries on it sum to " + spice_number(path.arrival * 1e12) + " ps");
        compared.push_back({timed, simulation, path_pct(timed.arrival, simulation.arrival)});
    }
    for (const auto& [tool, paths] : {std::pair{"OpenSTA", &sta_paths}, std::pair{"ngspice", &spice_paths}})
        for (const auto& [key, path] : *paths)
            if (!ours.count(key))
                problems.push_back(std::string(tool) + " has a path " + key + " that the netlist does not");

    if (!problems.empty()) {
        std::string list;
        for (const std::string& line : problems)
            list += "\n  " + line;
        fail(library, ": ", problems.size(), " path problems:", list);
    }
    return compared;
}

// command line

namespace {

std::string env(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        fail("environment variable ", name, " is not set");
    return value;
}

std::string command_line(const std::vector<std::string>& words)
{
    std::string line = "numpisheet paths";
    for (const std::string& word : words)
        line += " " + word;
    return line;
}

struct Library {
    std::string name;             // hd
    std::string dir;
    TimedDesign timed;
    StaPaths sta;
    std::vector<PathTiming> model;
    PathsDeckSetup setup;
    std::string header_text;
    SpicePaths spice[2];          // by input edge
};

std::string ps(double seconds, int decimals = 3)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", decimals, seconds * 1e12);
    return text;
}

void print_stages(const Library& library, Edge edge)
{
    const SpicePaths& spice = library.spice[index_of(edge)];
    for (const StageTiming& stage : model_stages(library.timed.design, library.timed.timing, edge)) {
        double simulated = spice.crossing.at(stage.to) - spice.crossing.at(stage.from);
        double difference = stage.delay - simulated;
        char pct[32] = "-";
        if (std::abs(simulated) >= 1e-12)
            std::snprintf(pct, sizeof pct, "%.2f", difference / simulated * 100);
        std::printf("stage %-5s %-4s %-5s %-5s %-8s %-8s %-5s %10s %10s %9s %7s %9s %9s\n", library.name.c_str(),
                    stage.input.c_str(), edge_name(stage.input_edge), stage.wire ? "wire" : "cell", stage.from.c_str(),
                    stage.to.c_str(), edge_name(stage.edge), ps(stage.delay).c_str(), ps(simulated).c_str(),
                    ps(difference).c_str(), pct, ps(stage.slew, 1).c_str(), ps(spice.slew.at(stage.to), 1).c_str());
    }
}

int run_paths(const std::vector<std::string>& words)
{
    Args args(words, {"signoff"},
              {"cases", "char", "corner", "method", "netlists", "report", "runs", "script", "sta", "supported", "workers"});
    using clock = std::chrono::steady_clock;
    auto wall_start = clock::now();
    bool signoff = args.has("signoff");
    std::string cases = args.get("cases", "tests/cases/paths");
    std::string corner = signoff ? env("SIGNOFF_CORNER") : args.get("corner", "ss_n40C_1v44");
    std::string runs =
        fs::absolute(args.get("runs", signoff ? env("SIGNOFF_DIR") + "/paths" : "build/paths/runs")).string();
    std::string netlists = args.get("netlists", "build/extracted");
    std::string script = args.has("script") ? args.get("script") : source_file("sta/paths.tcl");
    int workers = args.get_int("workers", 2);
    if (workers < 1)
        fail("--workers needs at least 1");
    std::string version = source_commit();

    std::vector<Library> libraries(2);
    libraries[0].name = "hd";
    libraries[1].name = "hdll";
    for (Library& library : libraries) {
        library.dir = runs + "/" + library.name;
        fs::create_directories(library.dir);

        // model and SDF
        DesignFiles files;
        files.netlist = cases + "/" + library.name + ".v";
        files.sdc = cases + "/" + library.name + ".sdc";
        files.corner = corner;
        files.char_dir = args.get("char", "");
        files.method = args.get("method", "");
        files.supported = args.get("supported", "");
        std::cerr << "paths: " << library.name << ": timing " << files.netlist << "\n";
        library.timed = time_files(files);
        const KitHeader& header = library.timed.header;
        if (signoff)
            check_corner(header, corner, env("SIGNOFF_PROCESS"), parse_number(env("SIGNOFF_VDD"), "SIGNOFF_VDD"),
                         parse_number(env("SIGNOFF_TEMP"), "SIGNOFF_TEMP"));
        library.model = model_paths(library.timed.design, library.timed.timing);
        std::string sdf = library.dir + "/" + library.name + ".sdf";
        write_file(sdf, sdf_text(library.timed.design, library.timed.timing, header, version));

        // OpenSTA on the kit's Liberty
        StaRun run;
        run.sta = args.get("sta", "sta");
        run.script = script;
        run.liberty = kit_header_path("sky130", library.name, corner);
        run.netlist = files.netlist;
        run.top = library.timed.design.netlist.module;
        run.sdf = sdf;
        run.sdc = files.sdc;
        run.log = library.dir + "/sta.log";
        std::cerr << "paths: " << library.name << ": OpenSTA (log " << run.log << ")\n";
        library.sta = run_sta_paths(run, library.timed.design);

        // the subcircuits the tables came from
        library.setup.vdd = header.voltage;
        for (const auto& [cell, table] : library.timed.tables) {
            std::string netlist = signoff ? env("SIGNOFF_NETLIST") : netlists + "/" + cell + ".spice";
            check_characterised_netlist(table, netlist);
            library.setup.subckts[cell] = read_subckt(netlist, cell);
        }
        library.header_text = signoff ? read_file(env("SIGNOFF_HEADER"))
                                      : model_header_text("sky130", {corner, header.process, header.voltage,
                                                                     header.temperature});
        library.setup.header_file = "model_header.spice";
    }

    // ngspice, one deck a library and input edge
    struct Job {
        Library* library;
        Edge edge;
    };
    std::vector<Job> jobs;
    for (Library& library : libraries)
        for (Edge edge : {Edge::rise, Edge::fall})
            jobs.push_back({&library, edge});
    std::cerr << "paths: " << jobs.size() << " ngspice runs on " << workers << " workers\n";
    run_jobs(jobs.size(), workers, "paths", [&](size_t index, int) {
        Library& library = *jobs[index].library;
        Edge edge = jobs[index].edge;
        std::string dir = library.dir + "/" + edge_name(edge);
        prepare_run_folder(dir);
        write_file(dir + "/model_header.spice", library.header_text);
        SpicePaths& spice = library.spice[index_of(edge)];
        spice = run_paths_spice(library.timed.design, library.timed.timing, edge, library.setup, dir);
        std::cerr << "paths: " << library.name << " " << edge_name(edge) << ": ngspice " << spice.seconds << " s\n";
    });

    // compare
    std::vector<std::vector<PathComparison>> compared;
    for (Library& library : libraries) {
        std::vector<PathTiming> simulated = library.spice[0].paths;
        simulated.insert(simulated.end(), library.spice[1].paths.begin(), library.spice[1].paths.end());
        compared.push_back(compare_paths(library.model, library.sta.paths, simulated, library.name));
    }

    // report
    std::printf("# %s at commit %s\n", command_line(words).c_str(), version.c_str());
    for (const Library& library : libraries) {
        std::printf("# %s design violations: %zu\n", library.name.c_str(), library.timed.timing.violations.size());
        for (const std::string& line : library.timed.timing.violations)
            std::printf("#   %s\n", line.c_str());
        for (const std::string& arc : library.sta.annotation.tied)
            std::printf("# %s expected unannotated (tied pin): %s\n", library.name.c_str(), arc.c_str());
    }
    for (const Library& library : libraries)
        for (Edge edge : {Edge::rise, Edge::fall}) {
            const SpicePaths& spice = library.spice[index_of(edge)];
            std::printf("# ngspice %s inputs %s: %.1f s, stop %.3f ns, %d run%s\n", library.name.c_str(),
                        edge_name(edge), spice.seconds, spice.stop_time * 1e9, spice.runs, spice.runs > 1 ? "s" : "");
        }

    std::printf("\n# stage library input edge kind from to edge sdf_ps ngspice_ps sdf-ngspice_ps pct "
                "model_slew_ps ngspice_slew_ps (20-80 at to)\n");
    for (const Library& library : libraries)
        for (Edge edge : {Edge::rise, Edge::fall})
            print_stages(library, edge);

    std::printf("\n# path library input edge output edge sta_ps ngspice_ps pct\n");
    size_t count = 0;
    double worst = 0;
    std::map<std::string, double> worst_of;
    for (size_t l = 0; l < libraries.size(); ++l) {
        double& own = worst_of[libraries[l].name];
        for (const PathComparison& path : compared[l]) {
            std::printf("path %-5s %-4s %-5s %-6s %-5s %10s %10s %7.3f\n", libraries[l].name.c_str(),
                        path.sta.input.c_str(), edge_name(path.sta.input_edge), path.sta.output.c_str(),
                        edge_name(path.sta.output_edge), ps(path.sta.arrival).c_str(), ps(path.spice.arrival).c_str(),
                        path.pct);
            own = std::max(own, path.pct);
            worst = std::max(worst, path.pct);
            ++count;
        }
    }
    std::printf("\npaths = %zu\n", count);
    std::printf("worst_path_pct = %.6g\n", worst);
    for (const Library& library : libraries)
        std::printf("%s_worst_path_pct = %.6g\n", library.name.c_str(), worst_of.at(library.name));
    if (args.has("report")) {
        std::ostringstream text;
        text << "# Timed paths\n\nWritten by `" << command_line(words) << "` at commit " << version
             << ". OpenSTA's path delay on our SDF against ngspice of the whole netlist, input 50% to output 50%; "
                "the error is |OpenSTA - ngspice| / ngspice.\n\n"
             << "| Library | Paths | Worst error (%) |\n|---|---|---|\n";
        for (size_t l = 0; l < libraries.size(); ++l)
            text << "| " << libraries[l].name << " | " << compared[l].size() << " | "
                 << ps(worst_of.at(libraries[l].name) * 1e-12, 2) << " |\n";
        text << "\n| Library | Input | Edge | Output | Edge | OpenSTA (ps) | ngspice (ps) | Error (%) |\n"
             << "|---|---|---|---|---|---|---|---|\n";
        for (size_t l = 0; l < libraries.size(); ++l)
            for (const PathComparison& path : compared[l])
                text << "| " << libraries[l].name << " | " << path.sta.input << " | " << edge_name(path.sta.input_edge)
                     << " | " << path.sta.output << " | " << edge_name(path.sta.output_edge) << " | "
                     << ps(path.sta.arrival, 1) << " | " << ps(path.spice.arrival, 1) << " | "
                     << ps(path.pct * 1e-12, 2) << " |\n";
        write_file(args.get("report"), text.str());
        std::cerr << "wrote " << args.get("report") << "\n";
    }
    std::cerr << "paths: wall time "
              << std::chrono::duration<double>(clock::now() - wall_start).count() << " s\n";
    return 0;
}

const bool registered = register_command(
    "paths",
    "timed paths of the small netlists, OpenSTA on our SDF against ngspice of the whole netlist "
    "([--signoff] [--cases tests/cases/paths] [--runs DIR] [--workers N] [--netlists build/extracted] [--sta PATH] "
    "[--report F])",
    run_paths);

}  // namespace

}  // namespace numpisheet
