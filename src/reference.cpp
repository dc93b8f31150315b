#include "reference.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "cli.hpp"
#include "csv.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

namespace {

std::string find_template(const RefSetup& setup)
{
    return deck_template("tree_ref.sp", setup.deck_template);
}

}  // namespace

std::string deck_template(const std::string& name, const std::string& given)
{
    if (!given.empty())
        return given;
    const char* folder = std::getenv("NUMPISHEET_DECKS");
    if (folder && *folder)
        return std::string(folder) + "/" + name;

    // the source tree above the executable, then the working folder
    std::error_code error;
    fs::path exe = fs::read_symlink("/proc/self/exe", error);
    if (!error) {
        for (fs::path dir = exe.parent_path(); !dir.empty(); dir = dir.parent_path()) {
            if (fs::exists(dir / "decks" / name))
                return (dir / "decks" / name).string();
            if (dir == dir.root_path())
                break;
        }
    }
    if (fs::exists("decks/" + name))
        return "decks/" + name;
    fail("cannot find decks/", name, " above ", exe.string(), " or here (set NUMPISHEET_DECKS)");
}

std::string fill_template(const std::string& path, const std::string& text,
                 const std::map<std::string, std::string>& values)
{
    for (const auto& entry : values)
        if (text.find("{{" + entry.first + "}}") == std::string::npos)
            fail(path, ": template lacks the placeholder {{", entry.first, "}}");

    std::string deck;
    size_t at = 0;
    int line = 1;
    for (;;) {
        size_t open = text.find("{{", at);
        if (open == std::string::npos) {
            deck += text.substr(at);
            break;
        }
        line += static_cast<int>(std::count(text.begin() + at, text.begin() + open, '\n'));
        size_t close = text.find("}}", open);
        if (close == std::string::npos)
            fail(path, " line ", line, ": unclosed placeholder");
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            fail(path, " line ", line, ": unknown placeholder {{", key, "}}");
        deck += text.substr(at, open - at);
        deck += found->second;
        at = close + 2;
    }
    return deck;
}

std::map<std::string, bool> side_levels(const std::string& when)
{
    std::map<std::string, bool> levels;
    std::string term;
    auto flush = [&]() {
        if (term.empty())
            return;
        bool high = term[0] != '!';
        std::string pin = high ? term : term.substr(1);
        if (pin.empty())
            fail("when '", when, "': a '!' names no pin");
        levels[upper(pin)] = high;
        term.clear();
    };
    for (char c : when) {
        if (c == '&' || std::isspace(static_cast<unsigned char>(c)))
            flush();
        else if (c == '(' || c == ')' || c == '|' || c == '^')
            fail("when '", when, "': only a conjunction of pins and negated pins can be held");
        else
            term += c;
    }
    flush();
    return levels;
}

namespace {

// Port list of one driver copy, in the order of the .subckt line. The side inputs are held
// at the arc's when and at the levels of its state; every side input needs a level.
std::string ports(const std::string& subckt, const ArcKey& arc, const std::string& held, const std::string& output)
{
    std::istringstream first(subckt.substr(0, subckt.find('\n')));
    std::vector<std::string> words;
    for (std::string word; first >> word;)
        words.push_back(word);

    std::map<std::string, bool> sides = side_levels(arc.when);
    for (const auto& [pin, high] : side_levels(held)) {
        auto found = sides.find(pin);
        if (found != sides.end() && found->second != high)
            fail(arc.name(), ": side state '", held, "' contradicts when '", arc.when, "' on pin ", pin);
        sides[pin] = high;
    }

    bool has_input = false;
    bool has_output = false;
    std::set<std::string> used;
    std::ostringstream text;
    for (size_t i = 2; i < words.size(); ++i) {
        std::string port = upper(words[i]);
        std::string node;
        if (port == upper(arc.related_pin)) {
            node = "in";
            has_input = true;
        } else if (port == upper(arc.pin)) {
            node = output;
            has_output = true;
        } else if (port == "VPWR" || port == "VPB") {
            node = "vpwr";
        } else if (port == "VGND" || port == "VNB") {
            node = "0";
        } else if (sides.count(port)) {
            node = sides[port] ? "vpwr" : "0";
            used.insert(port);
        } else {
            fail(arc.cell, ": port ", words[i], " is neither the arc's pins, a supply, nor held by when '",
                 arc.when, "'", held.empty() ? "" : " or the side state '" + held + "'");
        }
        text << (i > 2 ? " " : "") << node;
    }
    if (!has_input || !has_output)
        fail(arc.cell, ": subcircuit has no port ", has_input ? arc.pin : arc.related_pin);
    for (const auto& [pin, high] : sides)
        if (!used.count(pin))
            fail(arc.name(), ": side level ", high ? "" : "!", pin, " names no other input of the subcircuit");
    return text.str();
}

// Lines of a circuit built from the control block.
std::string by_line(const std::string& text)
{
    std::istringstream lines(text);
    std::ostringstream out;
    for (std::string line; std::getline(lines, line);)
        if (!line.empty())
            out << "circbyline " << line << "\n";
    return out.str();
}

}  // namespace

// One capacitor a node, so the ladder ends and the sinks on a node add up.
std::string tree_netlist(const Tree& tree, int sections)
{
    std::ostringstream text;
    std::map<std::string, double> caps;
    std::vector<std::string> order;
    auto add_cap = [&](const std::string& node, double c) {
        if (!caps.count(node))
            order.push_back(node);
        caps[node] += c;
    };

    for (size_t index = 0; index < tree.wires.size(); ++index) {
        const Wire& wire = tree.wires[index];
        double r = wire.r / sections;
        double c = wire.c / sections;
        std::string previous = "n" + std::to_string(wire.from);
        for (int k = 1; k <= sections; ++k) {
            std::string next = k == sections ? "n" + std::to_string(wire.to)
                                             : "w" + std::to_string(index) + "_" + std::to_string(k);
            text << "Rw" << index << "_" << k << " " << previous << " " << next << " "
                 << spice_number(r) << "\n";
            add_cap(previous, c / 2);
            add_cap(next, c / 2);
            previous = next;
        }
    }
    for (const Sink& sink : tree.sinks)
        add_cap("n" + std::to_string(sink.node), sink.c);
    if (!caps.count("n0"))
        add_cap("n0", 0);

    int count = 0;
    for (const std::string& node : order) {
        if (caps[node] > 0)
            text << "Ct" << count++ << " " << node << " 0 " << spice_number(caps[node]) << "\n";
    }
    // keeps the driver pin a node of the deck when nothing loads it
    if (tree.wires.empty() && caps["n0"] == 0)
        text << "Rt_open n0 0 1e12\n";
    return text.str();
}

namespace {

std::string pi_netlist(const Pi& pi)
{
    std::ostringstream text;
    if (pi.lumped) {
        text << "Cpi1 pi0 0 " << spice_number(pi.c_total) << "\n";
        return text.str();
    }
    text << "Cpi1 pi0 0 " << spice_number(pi.c1) << "\n";
    text << "Rpi pi0 pi1 " << spice_number(pi.r) << "\n";
    text << "Cpi2 pi1 0 " << spice_number(pi.c2) << "\n";
    return text.str();
}

// Largest Elmore delay from the driver pin to any node, for the stop time.
double largest_elmore(const Tree& tree)
{
    std::vector<std::vector<int>> children(tree.node_count);
    for (size_t index = 0; index < tree.wires.size(); ++index)
        children[tree.wires[index].from].push_back(static_cast<int>(index));
    std::vector<int> order = {0};
    for (size_t at = 0; at < order.size(); ++at)
        for (int wire : children[order[at]])
            order.push_back(tree.wires[wire].to);

    // capacitance at and below each node, leaves first
    std::vector<double> below(tree.node_count, 0.0);
    for (const Sink& sink : tree.sinks)
        below[sink.node] += sink.c;
    for (auto node = order.rbegin(); node != order.rend(); ++node)
        for (int wire : children[*node])
            below[*node] += tree.wires[wire].c + below[tree.wires[wire].to];

    std::vector<double> elmore(tree.node_count, 0.0);
    double largest = 0;
    for (int node : order)
        for (int index : children[node]) {
            const Wire& wire = tree.wires[index];
            elmore[wire.to] = elmore[node] + wire.r * (wire.c / 2 + below[wire.to]);
            largest = std::max(largest, elmore[wire.to]);
        }
    return largest;
}

// A weak cell at this corner drives about 5 kohm, and an RC node reaches 80% after 1.6
// time constants, so 2.5 of them past the ramp cover the slowest edge with some margin.
// run_reference doubles the stop if a measure still misses.
double estimated_stop(const RefPoint& point)
{
    double ramp = point.slew / (high_fraction - low_fraction);
    double driver = point.driver_t90 > 0 ? point.driver_t90 : 5e3 * point.tree->total_c();
    return ramp_start + ramp + 2.5 * (driver + largest_elmore(*point.tree)) + 0.5e-9;
}

void check_point(const RefPoint& point, const RefSetup& setup)
{
    if (!point.tree)
        fail("reference point of ", point.arc.name(), " has no tree");
    if (!(point.slew > 0) || !std::isfinite(point.slew))
        fail("reference point ", point.arc.name(), " on ", point.tree->name, ": slew ", point.slew,
             " s is not positive");
    if (!(setup.vdd > 0))
        fail("reference: supply ", setup.vdd, " V is not positive");
    if (!(setup.max_step > 0) || setup.sections_per_wire < 1 || setup.max_secant_runs < 2 ||
        !(setup.ceff_tolerance > 0))
        fail("reference: step, sections, secant runs or tolerance out of range");
    if (!(point.tree->total_c() > 0))
        fail("reference point on ", point.tree->name, ": the tree has no capacitance");
}

}  // namespace

std::string reference_deck(const RefPoint& point, const Pi& pi, const RefSetup& setup)
{
    check_point(point, setup);
    const Tree& tree = *point.tree;
    const ArcKey& arc = point.arc;

    std::string template_file = find_template(setup);
    std::string text = read_file(template_file);
    std::string subckt = read_subckt(setup.netlist_file, arc.cell);

    // input edge from the sense
    bool output_rises = arc.edge == Edge::rise;
    bool input_rises = arc.sense == Sense::positive ? output_rises : !output_rises;
    double ramp = point.slew / (high_fraction - low_fraction);
    double stop = setup.stop_time > 0 ? setup.stop_time : estimated_stop(point);

    // ngspice runs in the run folder, so a relative header path would miss. A bare file name
    // is a copy in the run folder, which run_reference makes because circbyline lowercases
    // the path it includes and signoff's run folders hold upper-case letters.
    std::string header_file = setup.header_file;
    if (!header_file.empty() && fs::path(header_file).has_parent_path())
        header_file = fs::absolute(header_file).string();

    std::ostringstream sink_measures, sink_reports;
    const char* out_edge = output_rises ? "rise" : "fall";
    for (size_t i = 0; i < tree.sinks.size(); ++i) {
        std::string node = "v(n" + std::to_string(tree.sinks[i].node) + ")";
        sink_measures << "meas tran t_sink_" << i << " when " << node << "="
                      << spice_number(mid_fraction * setup.vdd) << " " << out_edge << "=1\n"
                      << "meas tran t_sink_low_" << i << " when " << node << "="
                      << spice_number(low_fraction * setup.vdd) << " " << out_edge << "=1\n"
                      << "meas tran t_sink_high_" << i << " when " << node << "="
                      << spice_number(high_fraction * setup.vdd) << " " << out_edge << "=1\n";
        sink_reports << "let sink_delay_" << i << " = t_sink_" << i << " - t_tree\n"
                     << "let sink_slew_" << i << " = abs(t_sink_high_" << i << " - t_sink_low_" << i
                     << ")\n"
                     << "print sink_delay_" << i << "\n"
                     << "print sink_slew_" << i << "\n";
    }

    std::map<std::string, std::string> values = {
        {"CELL", arc.cell},
        {"ARC", arc.name()},
        {"TREE", tree.name},
        {"SLEW", spice_number(point.slew)},
        {"HEADER", header_file.empty() ? "* no model header" : ".include " + header_file},
        {"SUBCKT", subckt},
        {"HEADER_BY_LINE", header_file.empty() ? "* no model header" : "circbyline .include " + header_file},
        {"SUBCKT_BY_LINE", by_line(subckt)},
        {"CTOTAL", spice_number(tree.total_c())},
        {"VDD", spice_number(setup.vdd)},
        {"V_START", input_rises ? "0" : spice_number(setup.vdd)},
        {"V_END", input_rises ? spice_number(setup.vdd) : "0"},
        {"T_START", spice_number(ramp_start)},
        {"T_END", spice_number(ramp_start + ramp)},
        {"PORTS_TREE", ports(subckt, arc, point.held, "n0")},
        {"PORTS_PI", ports(subckt, arc, point.held, "pi0")},
        {"PORTS_LUMPED", ports(subckt, arc, point.held, "lumped")},
        {"TREE_NETLIST", tree_netlist(tree, setup.sections_per_wire)},
        {"PI_NETLIST", pi_netlist(pi)},
        {"STEP", spice_number(setup.max_step)},
        {"STOP", spice_number(stop)},
        {"V_MID", spice_number(mid_fraction * setup.vdd)},
        {"V_LOW", spice_number(low_fraction * setup.vdd)},
        {"V_HIGH", spice_number(high_fraction * setup.vdd)},
        {"IN_EDGE", input_rises ? "rise" : "fall"},
        {"OUT_EDGE", out_edge},
        {"SINK_MEASURES", sink_measures.str()},
        {"SINK_REPORTS", sink_reports.str()},
        {"MAX_RUNS", std::to_string(setup.max_secant_runs)},
        {"TOLERANCE", spice_number(setup.ceff_tolerance)},
    };
    return fill_template(template_file, text, values);
}

RefResult read_reference_result(const SpiceResult& result, size_t sinks, const RefSetup& setup,
                                const std::string& where)
{
    RefResult out;
    try {
        out.tree_delay = result.value("tree_delay");
        out.tree_slew = result.value("tree_slew");
        out.pi_delay = result.value("pi_delay");
        out.lumped_delay = result.value("lumped_delay");
        for (size_t i = 0; i < sinks; ++i) {
            out.sink_delay.push_back(result.value("sink_delay_" + std::to_string(i)));
            out.sink_slew.push_back(result.value("sink_slew_" + std::to_string(i)));
        }
    } catch (const Error& error) {
        fail(where, ": ", error.what());
    }
    if (!result.has("ceff") || !result.has("secant_runs"))
        fail(where, ": the secant search did not reach ", spice_number(setup.ceff_tolerance),
             " within ", setup.max_secant_runs, " runs (see ", result.log_path, ")");
    out.ceff = result.value("ceff");
    out.secant_runs = static_cast<int>(result.value("secant_runs"));
    if (!(out.ceff > 0) || !std::isfinite(out.ceff))
        fail(where, ": the secant search ended at Ceff = ", out.ceff, " F (see ", result.log_path, ")");
    for (double delay : {out.tree_delay, out.pi_delay, out.lumped_delay, out.tree_slew})
        if (!(delay > 0) || !std::isfinite(delay))
            fail(where, ": a driver delay or slew of ", delay, " s (see ", result.log_path, ")");

    // a sink on the driver pin has no delay of its own, so only finiteness holds here
    for (size_t i = 0; i < sinks; ++i)
        if (!std::isfinite(out.sink_delay[i]) || !std::isfinite(out.sink_slew[i]))
            fail(where, ": sink ", i, " has a delay of ", out.sink_delay[i], " s and a slew of ", out.sink_slew[i],
                 " s (see ", result.log_path, ")");
    return out;
}

RefResult run_reference(const RefPoint& point, const Pi& pi, const RefSetup& setup,
                        const std::string& dir)
{
    check_point(point, setup);
    std::string where = point.arc.name() + " on " + point.tree->name + " at " +
                        spice_number(point.slew) + " s";

    RefSetup attempt = setup;
    if (!setup.header_file.empty()) {
        write_file(dir + "/model_header.spice", read_file(setup.header_file));
        attempt.header_file = "model_header.spice";
    }
    if (!(attempt.stop_time > 0))
        attempt.stop_time = estimated_stop(point);
    SpiceResult result = run_with_longer_stops(
        dir, "reference.sp", attempt.stop_time, setup.stop_retries,
        [&](double stop) {
            RefSetup deck = attempt;
            deck.stop_time = stop;
            return reference_deck(point, pi, deck);
        },
        where);

    return read_reference_result(result, point.tree->sinks.size(), setup, where);
}

// command line

namespace {

int run_reference_command(const std::vector<std::string>& words)
{
    Args args(words, {}, {"cell", "corner", "edge", "header", "held", "netlist", "pin", "related-pin", "runs", "sections", "sense", "slew", "tree", "when"});
    std::string cell = args.get("cell");
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string runs = args.get("runs", "build/ref-cli");
    Tree tree = read_tree(args.get("tree"));

    RefPoint point;
    point.arc.cell = cell;
    point.arc.related_pin = args.get("related-pin", "A");
    point.arc.pin = args.get("pin", "X");
    point.arc.sense = parse_sense(args.get("sense", "positive_unate"));
    point.arc.when = args.get("when", "");
    point.held = args.get("held", "");
    point.arc.edge = parse_edge(args.get("edge"));
    point.tree = &tree;
    point.slew = args.get_double("slew", 0);

    KitHeader header = load_kit_header("sky130", library_of_cell(cell), corner);
    RefSetup setup;
    setup.vdd = header.voltage;
    setup.netlist_file = args.get("netlist", "build/extracted/" + cell + ".spice");
    setup.sections_per_wire = args.get_int("sections", setup.sections_per_wire);
    prepare_run_folder(runs);
    if (args.has("header")) {
        setup.header_file = fs::absolute(args.get("header")).string();
    } else {
        setup.header_file = fs::absolute(runs + "/header.spice").string();
        write_file(setup.header_file, model_header_text("sky130", {corner, header.process,
                                                                   header.voltage, header.temperature}));
    }
    setup.netlist_file = fs::absolute(setup.netlist_file).string();

    Pi pi = reduce_tree(tree).at(0);
    RefResult result = run_reference(point, pi, setup, runs);

    std::printf("tree = %s\nslew = %.9g\nc_total = %.9g\n", tree.name.c_str(), point.slew,
                tree.total_c());
    std::printf("tree_delay = %.9g\ntree_slew = %.9g\npi_delay = %.9g\nlumped_delay = %.9g\n",
                result.tree_delay, result.tree_slew, result.pi_delay, result.lumped_delay);
    std::printf("ceff = %.9g\nsecant_runs = %d\n", result.ceff, result.secant_runs);
    for (size_t i = 0; i < result.sink_delay.size(); ++i)
        std::printf("sink_delay_%zu = %.9g\nsink_slew_%zu = %.9g\n", i, result.sink_delay[i], i,
                    result.sink_slew[i]);
    return 0;
}

// Ladder convergence: the longest met1 and li1 trees of the fitting set with the normal
// and the doubled number of pi-sections, both edges, every slew of each tree.
int run_ladder_command(const std::vector<std::string>& words)
{
    Args args(words, {}, {"cells", "corner", "netlists", "out", "runs", "sections", "trees", "workers"});
    std::vector<std::string> cells = args.list("cells");
    if (cells.empty())
        fail("--cells needs at least one driver cell");
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string trees_dir = args.get("trees");
    std::string out = args.get("out");
    std::string runs = args.get("runs", "build/ref-ladder");
    int workers = std::min(2, std::max(1, args.get_int("workers", 2)));
    int sections = args.get_int("sections", RefSetup().sections_per_wire);
    double bound = 1e-3;

    // longest tree of each layer
    std::map<std::string, Tree> longest;
    for (const auto& entry : fs::directory_iterator(trees_dir)) {
        if (entry.path().extension() != ".tree")
            continue;
        Tree tree = read_tree(entry.path().string());
        if (tree.set != "fit" || tree.wires.empty())
            continue;
        const std::string& layer = tree.wires.front().layer;
        if ((layer == "met1" || layer == "li1") &&
            (!longest.count(layer) || tree.wire_length_um() > longest[layer].wire_length_um()))
            longest[layer] = tree;
    }
    for (const char* layer : {"met1", "li1"})
        if (!longest.count(layer))
            fail(trees_dir, ": no fitting tree on ", layer);

    // one model header and netlist a cell
    std::map<std::string, RefSetup> setups;
    for (const std::string& cell : cells) {
        KitHeader header = load_kit_header("sky130", library_of_cell(cell), corner);
        RefSetup& setup = setups[cell];
        setup.vdd = header.voltage;
        setup.netlist_file = fs::absolute(args.get("netlists", "build/extracted") + "/" + cell + ".spice").string();
        setup.header_file = "header_" + cell + ".spice";
        std::string text =
            model_header_text("sky130", {corner, header.process, header.voltage, header.temperature});
        for (int worker = 0; worker < workers; ++worker) {
            std::string dir = runs + "-" + std::to_string(worker);
            prepare_run_folder(dir);
            write_file(dir + "/" + setup.header_file, text);
        }
    }

    struct Job {
        std::string cell;
        const Tree* tree;
        Edge edge;
        double slew;
        int sections;
        RefResult result;
    };
    std::vector<Job> jobs;
    for (const std::string& cell : cells)
        for (const char* layer : {"met1", "li1"})
            for (Edge edge : {Edge::rise, Edge::fall})
                for (double slew : longest[layer].slews)
                    for (int count : {sections, 2 * sections})
                        jobs.push_back({cell, &longest[layer], edge, slew, count, {}});

    run_jobs(jobs.size(), workers, "ladder", [&](std::size_t index, int worker) {
        Job& job = jobs[index];
        std::string dir = fs::absolute(runs + "-" + std::to_string(worker)).string();
        RefSetup setup = setups.at(job.cell);
        setup.header_file = dir + "/" + setup.header_file;
        setup.sections_per_wire = job.sections;
        RefPoint point;
        point.arc.cell = job.cell;
        point.arc.related_pin = "A";
        point.arc.pin = "X";
        point.arc.edge = job.edge;
        point.tree = job.tree;
        point.slew = job.slew;
        job.result = run_reference(point, reduce_tree(*job.tree).at(0), setup, dir);
    });

    // report
    std::string command = "numpisheet ladder";
    for (const std::string& word : words)
        command += " " + word;
    std::ostringstream text;
    char line[400];
    text << "Ladder convergence of the reference deck\n"
         << "Generated by " << command << "\n\n"
         << "Every wire of the reference deck is a ladder of pi-sections. The longest met1 and li1\n"
         << "trees of the fitting set were run with " << sections << " (lo) and " << 2 * sections
         << " (hi) sections per wire at " << corner << ",\n"
         << "on both edges at each slew of the tree. The driver delay (input 50% to driver pin\n"
         << "50%) may move by at most " << bound * 100 << "%. The largest change of a sink delay and the\n"
         << "change of the secant Ceff, which has its own 0.1% tolerance, are shown beside it.\n\n";
    std::snprintf(line, sizeof line, "%-24s %-8s %-5s %8s %-4s %7s %11s %11s %8s %9s %8s\n", "cell",
                  "tree", "layer", "length", "edge", "slew", "delay_lo", "delay_hi", "delay",
                  "sink_max", "ceff");
    text << line;
    std::snprintf(line, sizeof line, "%-24s %-8s %-5s %8s %-4s %7s %11s %11s %8s %9s %8s\n", "", "", "",
                  "um", "", "ps", "ps", "ps", "%", "%", "%");
    text << line;
    double worst = 0;
    for (size_t i = 0; i + 1 < jobs.size(); i += 2) {
        const Job& low = jobs[i];
        const Job& high = jobs[i + 1];
        double change = (low.result.tree_delay - high.result.tree_delay) / high.result.tree_delay;
        double sink_change = 0;
        for (size_t k = 0; k < low.result.sink_delay.size(); ++k) {
            double moved = (low.result.sink_delay[k] - high.result.sink_delay[k]) / high.result.sink_delay[k];
            if (std::abs(moved) > std::abs(sink_change))
                sink_change = moved;
        }
        double ceff_change = (low.result.ceff - high.result.ceff) / high.result.ceff;
        worst = std::max(worst, std::abs(change));
        std::snprintf(line, sizeof line,
                      "%-24s %-8s %-5s %8.1f %-4s %7.1f %11.4f %11.4f %+8.4f %+9.4f %+8.4f\n",
                      low.cell.c_str(), low.tree->name.c_str(), low.tree->wires.front().layer.c_str(),
                      low.tree->wire_length_um(), edge_name(low.edge), low.slew * 1e12,
                      low.result.tree_delay * 1e12, high.result.tree_delay * 1e12, change * 100,
                      sink_change * 100, ceff_change * 100);
        text << line;
    }
    std::snprintf(line, sizeof line, "\nLargest driver delay change: %.4f%% (bound %.1f%%), %s.\n",
                  worst * 100, bound * 100, worst <= bound ? "within the bound" : "OVER THE BOUND");
    text << line;
    write_file(out, text.str());
    std::cout << text.str();
    return worst <= bound ? 0 : 1;
}

const bool ladder_registered = register_command(
    "ladder",
    "reference ladder convergence, 20 against 40 pi-sections (--trees DIR --cells C,C --out FILE)",
    run_ladder_command);

const bool registered = register_command(
    "reference",
    "ngspice reference of one driver on one tree (--tree FILE --cell CELL --edge rise|fall "
    "--slew S [--when W] [--held STATE] [--netlist F] [--header F] [--runs DIR])",
    run_reference_command);

}  // namespace

}  // namespace numpisheet
