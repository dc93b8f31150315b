#include "pairs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>

#include "characterise.hpp"
#include "cli.hpp"
#include "error.hpp"
#include "pimodel.hpp"
#include "report.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

namespace {

double load_axis_end(const CellChar& cell)
{
    TreeLimits limits;
    limits_from_cells({cell}, limits);
    return limits.max_total_c;
}

const std::pair<std::string, double>& first_pin(const CellChar& cell)
{
    if (cell.pin_cap.empty())
        fail(cell.cell, ": no input pin capacitance in its tables");
    return cell.pin_cap.front();
}

}  // namespace

Tree straight_net(const std::string& name, const CellChar& cell, const LayerRC& layer, double length_um,
                  const std::vector<double>& slews)
{
    if (!(length_um > 0))
        fail("net ", name, ": length ", length_um, " um is not positive");
    const auto& [pin, c] = first_pin(cell);
    Tree net;
    net.name = name;
    net.set = "fit";
    net.node_count = 2;
    net.wires = {{0, 1, layer.name, length_um, as_written(layer.r_per_um * length_um),
                  as_written(layer.c_per_um * length_um)}};
    net.sinks = {{1, cell.cell + "/" + pin, as_written(c)}};
    net.slews = slews;
    return net;
}

double longest_wire_um(const CellChar& cell, const LayerRC& layer)
{
    if (!(layer.c_per_um > 0))
        fail("layer ", layer.name, " has no positive capacitance per micron");
    double end = load_axis_end(cell);
    double pin = first_pin(cell).second;
    // The quotient can land just under a whole 0.1 um, so it is nudged up before the floor,
    // and the written values can still put the last 0.1 um over the end.
    double length = std::floor((end - pin) / layer.c_per_um * 10 + 1e-6) / 10;
    while (length > 0 && straight_net("check", cell, layer, length, {}).total_c() > end)
        length = std::round(length * 10 - 1) / 10;
    if (!(length > 0))
        fail(cell.cell, ": its first input pin alone (", pin * 1e15, " fF) fills the load axis (",
             end * 1e15, " fF)");
    return length;
}

PairNets pair_nets(const CellChar& hd, const CellChar& hdll, const LayerRC& layer, double short_um,
                   double long_um)
{
    if (!(short_um > 0) || !(long_um > short_um))
        fail("nets of ", short_um, " and ", long_um, " um: the short net must be positive and shorter");
    PairNets nets;
    nets.short_um = short_um;
    nets.long_um = long_um;
    for (const CellChar* cell : {&hd, &hdll}) {
        double longest = longest_wire_um(*cell, layer);
        if (short_um > longest)
            fail(cell->cell, ": the short net of ", short_um, " um of ", layer.name,
                 " leaves its load axis, which takes at most ", longest, " um");
        if (longest < nets.long_um) {
            nets.long_um = longest;
            nets.limiting_cell = cell->cell;
        }
    }
    return nets;
}

void check_slew_covered(const CellChar& cell, const KitHeader& header, double slew)
{
    TreeLimits limits;
    limits_from_cells({cell}, limits);
    if (!(slew >= limits.min_slew && slew <= limits.max_slew))
        fail(cell.cell, ": an input slew of ", slew * 1e12, " ps (table slew ",
             header.physical_to_table_slew(slew) * 1e12, " ps) is outside its tables, which cover ",
             limits.min_slew * 1e12, " to ", limits.max_slew * 1e12, " ps");
}

const ArcTables& twin_arc(const CellChar& twin, const ArcKey& key)
{
    return twin.arc(key.related_pin, key.sense, key.edge, key.when);
}

BenchPoint pair_point(const ArcTables& arc, const Tree& net, double slew, const RefSetup& setup,
                      const std::string& dir, const Method& method)
{
    BenchPoint point;
    point.arc = arc.key;
    point.tree = net.name;
    point.slew = slew;
    point.pi = reduce_tree(net).front();
    point.reference = run_reference(reference_point({&arc, &net, slew}), point.pi, setup, dir);
    evaluate_estimates(point, arc, method, &net);
    return point;
}

TwinRatio twin_ratio(const BenchPoint& hd, const BenchPoint& hdll, Estimator primary)
{
    const Estimate& low = estimate_of(hd, primary);
    const Estimate& high = estimate_of(hdll, primary);
    TwinRatio ratio;
    ratio.reference = hdll.reference.tree_delay / hd.reference.tree_delay;
    ratio.estimate = low.ok && high.ok ? high.delay / low.delay : std::nan("");
    return ratio;
}

PairSelection select_pairs(const std::vector<std::string>& library, const std::vector<std::string>& asked,
                           const std::string& pending)
{
    std::vector<std::string> kinds;
    for (const std::string& cell : library)
        if (asked.empty() && std::find(kinds.begin(), kinds.end(), cell_kind(cell)) == kinds.end())
            kinds.push_back(cell_kind(cell));
    for (const std::string& kind : asked)
        if (std::find(kinds.begin(), kinds.end(), kind) == kinds.end())
            kinds.push_back(kind);

    PairSelection selection;
    std::vector<std::string> missing;
    for (const std::string& kind : kinds) {
        bool both = true;
        for (const char* prefix : {"sky130_fd_sc_hd__", "sky130_fd_sc_hdll__"}) {
            std::string cell = prefix + kind;
            if (std::find(library.begin(), library.end(), cell) == library.end()) {
                missing.push_back(cell);
                both = false;
            }
        }
        if (both)
            selection.kinds.push_back(kind);
    }
    selection.not_run = reasons_not_run(missing, pending);
    return selection;
}

std::string not_run_section(const std::vector<CellNotRun>& not_run)
{
    if (not_run.empty())
        return "";
    std::ostringstream text;
    text << "Pairs not run\n-------------\n\n";
    text << "A pair runs only when both of its cells are in the [library] of the signoff configuration. "
            "The pairs below are not run, and the reason for each missing cell is its todo:cell row in the "
            "open-items list.\n\n";
    text << "| pair | cell not run | reason |\n|---|---|---|\n";
    for (const CellNotRun& item : not_run)
        text << "| " << cell_kind(item.cell) << " | " << item.cell << " | " << markdown_cell(item.reason) << " |\n";
    text << "\n";
    return text.str();
}

// command line

namespace {

struct Twins {
    std::string kind;
    CellChar hd;
    CellChar hdll;
    KitHeader hd_header;
    KitHeader hdll_header;
    PairNets nets;
    std::map<std::string, Tree> trees;   // by CELL.short and CELL.long
};

struct PairJob {
    const Twins* twins = nullptr;
    const ArcTables* arc = nullptr;
    const Tree* net = nullptr;
    std::string net_name;                // short or long
    double slew = 0;
    BenchPoint point;
    std::string failure;
};

std::string text_of(double value, int digits)
{
    if (std::isnan(value))
        return "failed";
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

int run_pairs(const std::vector<std::string>& words)
{
    Args args(words, {}, {"char", "config", "corner", "fast", "kinds", "long", "method", "netlists", "nets", "out", "pending", "runs", "short", "slow", "workers"});
    source_commit();
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string char_dir = args.get("char", "data/char/" + corner);
    std::string netlist_dir = args.get("netlists", "build/extracted");
    std::string runs = args.get("runs", "build/pairs/runs");
    std::string nets_dir = args.get("nets", "build/pairs/nets");
    std::string out = args.get("out");
    Method method = read_method(args.get("method", "data/method/" + corner + ".csv"));
    int workers = args.get_int("workers", 2);
    if (workers < 1)
        fail("--workers needs at least 1");
    double fast = args.get_double("fast", 50e-12);
    double slow = args.get_double("slow", 1e-9);
    if (!(fast > 0) || !(slow > fast))
        fail("--fast ", fast, " s and --slow ", slow, " s: the fast slew must be positive and faster");
    double short_um = args.get_double("short", 10);
    double long_um = args.get_double("long", 2000);

    // pairs with both twins in the [library], and the open item of each missing twin
    PairSelection selection = select_pairs(configured_cells(args.get("config", "signoff/numpisheet.toml")),
                                           args.list("kinds"), args.get("pending", "signoff/pending"));
    for (const CellNotRun& item : selection.not_run)
        std::cerr << "pairs: " << cell_kind(item.cell) << " not run, " << item.cell << ": " << item.reason << "\n";
    if (selection.kinds.empty())
        fail("no cell pair to run", selection.not_run.empty() ? "" : ", because every pair misses a twin (listed above)");
    const std::vector<std::string>& kinds = selection.kinds;

    auto layers = read_tech_lef(tech_lef_path("sky130"));
    if (!layers.count("met1"))
        fail("no met1 in the technology LEF");
    const LayerRC& met1 = layers.at("met1");

    // tables, nets and model headers of each pair
    std::vector<Twins> pairs(kinds.size());
    std::map<std::string, RefSetup> setups;
    fs::create_directories(runs);
    fs::create_directories(nets_dir);
    for (size_t i = 0; i < kinds.size(); ++i) {
        Twins& twins = pairs[i];
        twins.kind = kinds[i];
        std::string hd_cell = "sky130_fd_sc_hd__" + twins.kind;
        std::string hdll_cell = "sky130_fd_sc_hdll__" + twins.kind;
        twins.hd_header = load_kit_header("sky130", "hd", corner);
        twins.hdll_header = load_kit_header("sky130", "hdll", corner);
        twins.hd = read_cell_tables(char_dir, hd_cell, twins.hd_header);
        twins.hdll = read_cell_tables(char_dir, hdll_cell, twins.hdll_header);
        twins.nets = pair_nets(twins.hd, twins.hdll, met1, short_um, long_um);
        for (const CellChar* cell : {&twins.hd, &twins.hdll}) {
            const KitHeader& header = cell == &twins.hd ? twins.hd_header : twins.hdll_header;
            for (double slew : {fast, slow})
                check_slew_covered(*cell, header, slew);
            for (const auto& [name, length] : {std::pair<std::string, double>{"short", twins.nets.short_um},
                                              {"long", twins.nets.long_um}}) {
                // the run takes the net as read back from its file, so a reference run of
                // that file is the same point
                std::string path = nets_dir + "/" + cell->cell + "." + name + ".tree";
                write_tree(path, straight_net(cell->cell + "." + name, *cell, met1, length, {fast, slow}),
                           "numpisheet pairs");
                twins.trees[cell->cell + "." + name] = read_tree(path);
            }
            for (const ArcTables& arc : cell->arcs)
                twin_arc(cell == &twins.hd ? twins.hdll : twins.hd, arc.key);

            std::string netlist = netlist_dir + "/" + cell->cell + ".spice";
            check_characterised_netlist(*cell, netlist);
            RefSetup setup;
            setup.vdd = header.voltage;
            setup.netlist_file = fs::absolute(netlist).string();
            setup.header_file = fs::absolute(runs + "/header_" + library_of_cell(cell->cell) + ".spice").string();
            write_file(setup.header_file, model_header_text("sky130", {corner, header.process, header.voltage,
                                                                       header.temperature}));
            setups[cell->cell] = setup;
        }
    }

    // jobs by pair, arc, net and slew, hd then hdll
    std::vector<PairJob> jobs;
    for (const Twins& twins : pairs)
        for (const ArcTables& arc : twins.hd.arcs)
            for (const char* net : {"short", "long"})
                for (double slew : {fast, slow})
                    for (const CellChar* cell : {&twins.hd, &twins.hdll}) {
                        PairJob job;
                        job.twins = &twins;
                        job.arc = cell == &twins.hd ? &arc : &twin_arc(twins.hdll, arc.key);
                        job.net = &twins.trees.at(cell->cell + "." + net);
                        job.net_name = net;
                        job.slew = slew;
                        jobs.push_back(job);
                    }

    std::cerr << "pairs: " << jobs.size() << " points on " << workers << " workers\n";
    try {
        run_jobs(jobs.size(), workers, "pairs", [&](size_t index, int worker) {
            PairJob& job = jobs[index];
            job.failure = "did not finish";
            std::string dir = runs + "/w" + std::to_string(worker);
            prepare_run_folder(dir);
            try {
                job.point = pair_point(*job.arc, *job.net, job.slew, setups.at(job.arc->key.cell), dir, method);
            } catch (const Error& error) {
                job.failure = error.what();
                throw;
            }
            job.failure.clear();
        });
    } catch (const Error&) {
        // every failed point is listed in the file and fails the command
    }

    // report
    std::string command = "numpisheet pairs";
    for (const std::string& word : words)
        command += " " + word;
    const std::string primary = estimator_name(method.primary);
    std::ostringstream text;
    const std::string title = "hdll against hd on straight met1 nets";
    text << title << "\n" << std::string(title.size(), '=') << "\n\n";
    text << "Generated by `" << command << "` at commit " << source_commit()
         << ". Rerun instead of editing this file.\n\n";
    text << "Each cell pair drives two nets at " << corner << ", a short and a long one. A net is one straight "
         << "met1 wire (" << spice_number(met1.r_per_um) << " ohm/um and " << spice_number(met1.c_per_um * 1e18)
         << " aF/um from the technology LEF) with one sink at its end, the driver's own first input pin with "
         << "our measured capacitance. The short net is " << spice_number(short_um) << " um long. The long net is "
         << spice_number(long_um) << " um, or the longest wire whose Ctotal stays inside the load axis of "
         << "both twins, whichever is shorter. Every arc sense and edge runs on both nets at a fast and a slow "
         << "input slew, each the same physical 20-80 time for both libraries. The ngspice delay is the reference "
         << "deck's driver delay on the full distributed wire, and the estimate is the " << primary
         << " estimator's table delay at its Ceff. Each ratio is hdll over hd.\n\n";

    text << "| input | physical 20-80 | hd table slew (derate " << spice_number(pairs.front().hd_header.slew_derate)
         << ") | hdll table slew (derate " << spice_number(pairs.front().hdll_header.slew_derate) << ") |\n";
    text << "|---|---|---|---|\n";
    for (const auto& [name, slew] : {std::pair<std::string, double>{"fast", fast}, {"slow", slow}})
        text << "| " << name << " | " << text_of(slew * 1e12, 1) << " ps | "
             << text_of(pairs.front().hd_header.physical_to_table_slew(slew) * 1e12, 1) << " ps | "
             << text_of(pairs.front().hdll_header.physical_to_table_slew(slew) * 1e12, 1) << " ps |\n";
    text << "\n";

    text << "| pair | short net | long net | long net cut by | load axis end hd / hdll | sink hd / hdll | "
            "Ctotal of the long net hd / hdll |\n";
    text << "|---|---|---|---|---|---|---|\n";
    for (const Twins& twins : pairs) {
        const Tree& hd_long = twins.trees.at(twins.hd.cell + ".long");
        const Tree& hdll_long = twins.trees.at(twins.hdll.cell + ".long");
        text << "| " << twins.kind << " | " << text_of(twins.nets.short_um, 1) << " um | "
             << text_of(twins.nets.long_um, 1) << " um | "
             << (twins.nets.limiting_cell.empty() ? std::string("not cut") : "the axis of " + twins.nets.limiting_cell)
             << " | " << text_of(load_axis_end(twins.hd) * 1e15, 1) << " / "
             << text_of(load_axis_end(twins.hdll) * 1e15, 1) << " fF | " << first_pin(twins.hd).first << " "
             << text_of(hd_long.sinks.front().c * 1e15, 2) << " fF / " << first_pin(twins.hdll).first << " "
             << text_of(hdll_long.sinks.front().c * 1e15, 2) << " fF | " << text_of(hd_long.total_c() * 1e15, 1)
             << " / " << text_of(hdll_long.total_c() * 1e15, 1) << " fF |\n";
    }
    text << "\n";

    std::vector<std::string> failures;
    for (const Twins& twins : pairs) {
        text << twins.kind << "\n" << std::string(twins.kind.size(), '-') << "\n\n";
        text << "| arc | net | slew | ngspice hd ps | ngspice hdll ps | ngspice ratio | " << primary << " hd ps | "
             << primary << " hdll ps | " << primary << " ratio |\n";
        text << "|---|---|---|---:|---:|---:|---:|---:|---:|\n";
        for (size_t i = 0; i + 1 < jobs.size(); i += 2) {
            const PairJob& low = jobs[i];
            const PairJob& high = jobs[i + 1];
            if (low.twins != &twins)
                continue;
            std::string arc = low.arc->key.name().substr(low.arc->key.cell.size() + 1);
            text << "| " << arc << " | " << low.net_name << " | " << (low.slew == fast ? "fast" : "slow") << " | ";
            for (const PairJob* job : {&low, &high})
                if (!job->failure.empty())
                    failures.push_back(job->arc->key.name() + " on " + job->net->name + " at " +
                                       text_of(job->slew * 1e12, 1) + " ps: " + job->failure);
            if (!low.failure.empty() || !high.failure.empty()) {
                text << "failed | failed | failed | failed | failed | failed |\n";
                continue;
            }
            TwinRatio ratio = twin_ratio(low.point, high.point, method.primary);
            auto estimate = [&](const BenchPoint& point) {
                const Estimate& found = estimate_of(point, method.primary);
                return found.ok ? text_of(found.delay * 1e12, 1) : std::string("failed");
            };
            text << text_of(low.point.reference.tree_delay * 1e12, 1) << " | "
                 << text_of(high.point.reference.tree_delay * 1e12, 1) << " | " << text_of(ratio.reference, 3)
                 << " | " << estimate(low.point) << " | " << estimate(high.point) << " | "
                 << text_of(ratio.estimate, 3) << " |\n";
        }
        text << "\n";
    }
    text << not_run_section(selection.not_run);
    if (!failures.empty()) {
        text << "Failed reference runs\n---------------------\n\n```\n";
        for (const std::string& line : failures)
            text << line << "\n";
        text << "```\n";
    }
    write_file(out, text.str());
    std::cerr << "wrote " << out << "\n";
    for (const std::string& line : failures)
        std::cerr << "failed: " << line << "\n";
    return failures.empty() ? 0 : 1;
}

const bool registered = register_command(
    "pairs",
    "hdll over hd delay of each cell pair on a short and a long met1 net, and the reason for each pair "
    "without both twins in the [library] (--out F [--kinds buf_8,xor2_1] [--pending signoff/pending] "
    "[--fast S] [--slow S] [--short UM] [--long UM] [--workers N])",
    run_pairs);

}  // namespace

}  // namespace numpisheet
