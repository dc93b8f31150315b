#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include "bench.hpp"
#include "characterise.hpp"
#include "cli.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "pending.hpp"
#include "pimodel.hpp"
#include "report.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

namespace {

struct SetOptions {
    std::string kit = "sky130";
    std::string corner = "ss_n40C_1v44";
    std::vector<std::string> cells;
    std::string char_dir;
    std::string trees_dir;        // one folder a cell below it
    std::string set;
    std::string method_path;
    std::string header_file;      // given: signoff's; empty: our own expansion
    std::string netlist_file;     // given: one file with every cell; empty: netlist_dir/CELL.spice
    std::string netlist_dir = "build/extracted";
    std::string runs_dir;
    int workers = 1;
    bool first_slew_only = false;   // the bench's fixed sample: the first slew of each tree
    int trees_per_cell = 0;         // the first N trees of each cell by seed; 0 takes them all
    bool signoff = false;
};

struct SetResult {
    std::vector<std::string> arcs;       // every arc of the cells, by ArcKey::name()
    std::vector<BenchPoint> points;
    std::vector<std::string> failures;   // reference runs that failed, one line each
    std::vector<std::string> violations; // model slews past the library's max_transition
};

// the command as typed, for the files it writes
std::string command_line(const std::string& command, const std::vector<std::string>& words)
{
    std::string line = command;
    for (const std::string& word : words)
        line += " " + word;
    return line;
}

std::string env(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        fail("environment variable ", name, " is not set");
    return value;
}

int default_workers()
{
    unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 1;
}

std::string point_name(const ArcTables& arc, const Tree& tree, double slew)
{
    return arc.key.name() + " " + tree.name + " slew " + spice_number(slew * 1e12) + " ps";
}

SetResult simulate_set(const SetOptions& options)
{
    Method method = read_method(options.method_path);

    // tables and netlists
    std::map<std::string, CellChar> tables;
    std::map<std::string, KitHeader> headers;
    std::map<std::string, std::string> netlists;
    for (const std::string& cell : options.cells) {
        KitHeader header = load_kit_header(options.kit, library_of_cell(cell), options.corner);
        if (options.signoff)
            check_corner(header, env("SIGNOFF_CORNER"), env("SIGNOFF_PROCESS"),
                         parse_number(env("SIGNOFF_VDD"), "SIGNOFF_VDD"),
                         parse_number(env("SIGNOFF_TEMP"), "SIGNOFF_TEMP"));
        CellChar table = read_cell_tables(options.char_dir, cell, header);
        std::string netlist = options.netlist_file.empty()
                                  ? options.netlist_dir + "/" + cell + ".spice"
                                  : options.netlist_file;
        check_characterised_netlist(table, netlist);
        tables[cell] = table;
        headers[cell] = header;
        netlists[cell] = netlist;
    }

    // model header
    fs::create_directories(options.runs_dir);
    std::string header_file = options.header_file;
    if (header_file.empty()) {
        const KitHeader& first = headers.at(options.cells.front());
        header_file = fs::absolute(options.runs_dir + "/header.spice").string();
        write_file(header_file, model_header_text(options.kit, {options.corner, first.process,
                                                               first.voltage, first.temperature}));
    }

    // trees of each cell, from its own folder
    std::vector<CellTrees> sets;
    for (const std::string& cell : options.cells) {
        std::vector<Tree> trees = read_tree_set(options.trees_dir + "/" + cell, options.set);
        if (options.trees_per_cell > 0)
            trees = first_trees(trees, static_cast<size_t>(options.trees_per_cell), cell);
        sets.push_back({&tables.at(cell), trees});
    }
    std::map<const Tree*, Pi> pis;
    for (const CellTrees& set : sets)
        for (const Tree& tree : set.trees)
            pis[&tree] = reduce_tree(tree).front();
    std::vector<SetJob> jobs = set_jobs(sets, options.first_slew_only);

    SetResult result;
    for (const CellTrees& set : sets)
        for (const ArcTables& arc : set.cell->arcs)
            result.arcs.push_back(arc.key.name());
    std::vector<BenchPoint> points(jobs.size());
    std::vector<std::string> failures(jobs.size());
    std::vector<std::vector<std::string>> violations(jobs.size());
    std::cerr << options.set << ": " << jobs.size() << " points on " << options.workers
              << " workers\n";
    try {
        run_jobs(jobs.size(), options.workers, options.set, [&](size_t index, int worker) {
            const SetJob& job = jobs[index];
            BenchPoint& point = points[index];
            // a point counts only once its job has run to the end
            failures[index] = point_name(*job.arc, *job.tree, job.slew) + ": did not finish";
            point.arc = job.arc->key;
            point.tree = job.tree->name;
            point.slew = job.slew;
            point.pi = pis.at(job.tree);

            RefSetup setup;
            setup.header_file = header_file;
            setup.netlist_file = fs::absolute(netlists.at(point.arc.cell)).string();
            setup.vdd = headers.at(point.arc.cell).voltage;
            std::string dir = options.runs_dir + "/w" + std::to_string(worker);
            prepare_run_folder(dir);
            try {
                point.reference = run_reference(reference_point(job), point.pi, setup, dir);
            } catch (const Error& error) {
                failures[index] = point_name(*job.arc, *job.tree, job.slew) + ": " + error.what();
                throw;
            }
            evaluate_estimates(point, *job.arc, method, job.tree);
            violations[index] = net_violations(point, *job.tree, method.primary,
                                                 headers.at(point.arc.cell).max_physical_transition(),
                                                 point_name(*job.arc, *job.tree, job.slew));
            failures[index].clear();
        });
    } catch (const Error&) {
        // each failed or unfinished point is listed below; the others are kept
    }
    for (size_t i = 0; i < jobs.size(); ++i) {
        if (failures[i].empty())
            result.points.push_back(points[i]);
        else
            result.failures.push_back(failures[i]);
        result.violations.insert(result.violations.end(), violations[i].begin(), violations[i].end());
    }
    return result;
}

SetOptions set_options(const Args& args, const std::string& set)
{
    SetOptions options;
    options.kit = args.get("kit", "sky130");
    options.corner = args.get("corner", "ss_n40C_1v44");
    options.cells = args.list("cells");
    if (options.cells.empty())
        options.cells = configured_cells(args.get("config", "signoff/numpisheet.toml"));
    options.char_dir = args.get("char", "data/char/" + options.corner);
    options.trees_dir = args.get("trees", "tests/cases/trees");
    options.set = args.get("set", set);
    options.method_path = args.get("method", "data/method/" + options.corner + ".csv");
    options.netlist_dir = args.get("netlists", "build/extracted");
    options.runs_dir = args.get("runs", "build/" + options.set + "/runs");
    options.workers = args.get_int("workers", default_workers());
    std::string slews = args.get("slews", "all");
    if (slews != "all" && slews != "first")
        fail("--slews takes 'all' or 'first', not '", slews, "'");
    options.first_slew_only = slews == "first";

    // the bench's fixed sample: the first N trees of each cell at their first slew
    if (args.has("trees-per-cell")) {
        options.trees_per_cell = args.get_int("trees-per-cell", 0);
        if (options.trees_per_cell < 1)
            fail("--trees-per-cell needs at least 1 tree, not '", args.get("trees-per-cell"), "'");
        if (args.has("slews") && slews != "first")
            fail("--trees-per-cell takes the first slew of each tree, so --slews ", slews, " contradicts it");
        options.first_slew_only = true;
    }
    return options;
}

void print_failures(const std::vector<std::string>& failures)
{
    if (failures.empty())
        return;
    std::cerr << failures.size() << " reference runs failed:\n";
    for (const std::string& line : failures)
        std::cerr << "  " << line << "\n";
}

// simulate: references and estimates of one set into a points file
int run_simulate(const std::vector<std::string>& words)
{
    Args args(words, {}, {"cells", "char", "config", "corner", "kit", "method", "netlists", "out", "runs", "set", "slews", "trees", "trees-per-cell", "workers"});
    source_commit();
    SetOptions options = set_options(args, "fit");
    std::string out = args.get("out", "build/" + options.set + "/points.csv");
    SetResult result = simulate_set(options);
    write_points_csv(out, result.points, command_line("numpisheet simulate", words) + " at commit " + source_commit());
    std::cerr << "wrote " << out << " (" << result.points.size() << " points)\n";
    print_failures(result.failures);
    return result.failures.empty() ? 0 : 1;
}

// heldout: the unseen set, as signoff's command bench or as the main job
int run_heldout(const std::vector<std::string>& words)
{
    Args args(words, {"signoff"}, {"cells", "char", "config", "corner", "kit", "method", "netlists", "out", "report", "runs", "set", "slews", "supported", "trees", "trees-per-cell", "workers"});
    source_commit();
    SetOptions options = set_options(args, "unseen");
    options.signoff = args.has("signoff");
    if (options.signoff) {
        options.header_file = env("SIGNOFF_HEADER");
        options.netlist_file = env("SIGNOFF_NETLIST");
        options.corner = env("SIGNOFF_CORNER");
        options.runs_dir = args.get("runs", env("SIGNOFF_DIR") + "/runs");
    }
    std::string supported_path = args.get("supported", "data/supported/" + options.corner + ".csv");
    std::vector<std::string> supported = read_supported(supported_path);
    Method method = read_method(options.method_path);

    SetResult result = simulate_set(options);
    std::string out = args.get("out", options.signoff ? env("SIGNOFF_DIR") + "/points.csv"
                                                      : "build/unseen/points.csv");
    write_points_csv(out, result.points, command_line("numpisheet heldout", words) + " at commit " + source_commit());

    Figures figures = compute_figures(result.points, supported, method.primary, options.cells);
    print_figures(std::cout, figures);
    print_arcs(std::cout, result.points, result.arcs, supported, method.primary);
    print_misses(std::cout, result.points, supported, method.primary);
    std::cout << "# design violations: " << result.violations.size() << "\n";
    for (const std::string& line : result.violations)
        std::cout << "#   " << line << "\n";
    print_failures(result.failures);

    if (args.has("report")) {
        write_report(args.get("report"), result.points, supported, method,
                     "`" + command_line("numpisheet heldout", words) + "` at commit " + source_commit());
        std::cerr << "wrote " << args.get("report") << "\n";
    }
    return result.failures.empty() ? 0 : 1;
}

// report: from a points file already simulated, of every cell or of one kind
int run_report(const std::vector<std::string>& words)
{
    Args args(words, {}, {"command", "corner", "kind", "method", "out", "points", "supported"});
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string points_path = args.get("points");
    std::vector<BenchPoint> points = read_points_csv(points_path);
    if (args.has("kind"))
        points = points_of_kind(points, args.get("kind"));
    std::vector<std::string> supported =
        read_supported(args.get("supported", "data/supported/" + corner + ".csv"));
    Method method = read_method(args.get("method", "data/method/" + corner + ".csv"));
    std::string command =
        args.get("command", "`" + command_line("numpisheet report", words) + "` from the points of `" +
                                points_generator(points_path) + "`");
    write_report(args.get("out"), points, supported, method, command);
    std::cerr << "wrote " << args.get("out") << " (" << points.size() << " points)\n";
    return 0;
}

// summary: one row a cell from a points file, every estimator
int run_summary(const std::vector<std::string>& words)
{
    Args args(words, {}, {"command", "corner", "method", "out", "pending", "points"});
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string points_path = args.get("points");
    std::string out = args.get("out");
    std::vector<BenchPoint> points = read_points_csv(points_path);
    if (points.empty())
        fail(points_path, ": no point rows");
    Method method = read_method(args.get("method", "data/method/" + corner + ".csv"));

    // twins without points, each with its open item
    std::vector<std::string> cells;
    for (const BenchPoint& point : points)
        if (std::find(cells.begin(), cells.end(), point.arc.cell) == cells.end())
            cells.push_back(point.arc.cell);
    std::vector<CellNotRun> not_run = missing_twins(cells, args.get("pending", "signoff/pending"));
    for (const CellNotRun& item : not_run)
        std::cerr << "summary: " << item.cell << " not run: " << item.reason << "\n";

    std::string command =
        args.get("command", "`" + command_line("numpisheet summary", words) + "` from the points of `" +
                                points_generator(points_path) + "`");
    write_summary(out, points, method, command, not_run);
    std::cerr << "wrote " << out << " (" << points.size() << " points)\n";
    return 0;
}

// cells: the [library] cells of the signoff configuration, one a line
int run_cells(const std::vector<std::string>& words)
{
    Args args(words, {}, {"config"});
    for (const std::string& cell : configured_cells(args.get("config", "signoff/numpisheet.toml")))
        std::cout << cell << "\n";
    return 0;
}

const bool registered_simulate =
    register_command("simulate", "references and estimates of a tree set", run_simulate);
const bool registered_heldout =
    register_command("heldout", "unseen set: figures, misses, report (--signoff under signoff)",
                     run_heldout);
const bool registered_report =
    register_command("report", "report from a points file (--points F --out F [--kind xor2_1])", run_report);
const bool registered_summary =
    register_command("summary",
                     "one row a cell from a points file, and a not-run row for a twin without points "
                     "(--points F --out F [--pending signoff/pending])",
                     run_summary);
const bool registered_cells = register_command("cells", "cells of the signoff configuration's [library]", run_cells);

}  // namespace

}  // namespace numpisheet
