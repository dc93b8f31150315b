#include "tree.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

#include "characterise.hpp"
#include "cli.hpp"
#include "csv.hpp"
#include "error.hpp"
#include "spice.hpp"

namespace numpisheet {

double Tree::total_c() const
{
    double total = 0;
    for (const Wire& wire : wires)
        total += wire.c;
    for (const Sink& sink : sinks)
        total += sink.c;
    return total;
}

double Tree::wire_length_um() const
{
    double total = 0;
    for (const Wire& wire : wires)
        total += wire.length_um;
    return total;
}

// reading

namespace {

struct Place {
    std::string path;
    int line = 0;
};

template <typename... Parts>
[[noreturn]] void fail_at(const Place& place, const Parts&... parts)
{
    fail(place.path, " line ", place.line, ": ", parts...);
}

double number_at(const Place& place, const std::string& text, const std::string& field)
{
    try {
        return parse_number(text, field);
    } catch (const Error& error) {
        fail_at(place, error.what());
    }
}

long long whole_at(const Place& place, const std::string& text, const std::string& field)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long long value = std::strtoll(begin, &end, 10);
    if (text.empty() || *end != '\0' || errno == ERANGE)
        fail_at(place, field, ": '", text, "' is not a whole number");
    return value;
}

std::uint64_t seed_at(const Place& place, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    unsigned long long value = std::strtoull(begin, &end, 10);
    if (text.empty() || text[0] == '-' || *end != '\0' || errno == ERANGE)
        fail_at(place, "seed: '", text, "' is not a whole number");
    return value;
}

void expect_fields(const Place& place, const std::vector<std::string>& words, size_t count,
                   const char* form)
{
    if (words.size() != count)
        fail_at(place, "'", words[0], "' takes ", count - 1, " fields (", form, "), found ",
                words.size() - 1);
}

}  // namespace

double as_written(double value) { return std::strtod(spice_number(value).c_str(), nullptr); }

Tree read_tree(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("cannot read tree file ", path);

    Tree tree;
    Place place{path, 0};
    std::map<std::string, int> header_lines;
    std::vector<int> wire_lines;
    std::vector<int> sink_lines;
    int nodes_line = 0;
    int end_line = 0;
    bool has_slews = false;

    std::string raw;
    while (std::getline(in, raw)) {
        ++place.line;
        std::vector<std::string> words = words_before_comment(raw);
        if (words.empty())
            continue;
        if (end_line)
            fail_at(place, "'", words[0], "' after the 'end' line");

        const std::string& record = words[0];
        if (record == "tree" || record == "set" || record == "seed" || record == "nodes") {
            if (header_lines.count(record))
                fail_at(place, "second '", record, "' line (first on line ", header_lines[record], ")");
            header_lines[record] = place.line;
        }

        if (record == "tree") {
            expect_fields(place, words, 2, "name");
            tree.name = words[1];
        } else if (record == "set") {
            expect_fields(place, words, 2, "fit or unseen");
            if (words[1] != "fit" && words[1] != "unseen")
                fail_at(place, "set '", words[1], "' is neither fit nor unseen");
            tree.set = words[1];
        } else if (record == "seed") {
            expect_fields(place, words, 2, "seed");
            tree.seed = seed_at(place, words[1]);
        } else if (record == "nodes") {
            expect_fields(place, words, 2, "count");
            long long count = whole_at(place, words[1], "nodes");
            if (count < 1 || count > 1000000)
                fail_at(place, "node count ", count, " is out of range");
            tree.node_count = static_cast<int>(count);
            nodes_line = place.line;
        } else if (record == "wire") {
            expect_fields(place, words, 7, "from to layer length_um r_ohm c_f");
            Wire wire;
            wire.from = static_cast<int>(whole_at(place, words[1], "wire from"));
            wire.to = static_cast<int>(whole_at(place, words[2], "wire to"));
            wire.layer = words[3];
            wire.length_um = number_at(place, words[4], "wire length");
            wire.r = number_at(place, words[5], "wire r");
            wire.c = number_at(place, words[6], "wire c");
            if (wire.length_um <= 0 || wire.r < 0 || wire.c < 0)
                fail_at(place, "wire ", wire.from, " to ", wire.to,
                        " needs a positive length and non-negative r and c");
            tree.wires.push_back(wire);
            wire_lines.push_back(place.line);
        } else if (record == "sink") {
            expect_fields(place, words, 4, "node pin c_f");
            Sink sink;
            sink.node = static_cast<int>(whole_at(place, words[1], "sink node"));
            sink.pin = words[2];
            sink.c = number_at(place, words[3], "sink c");
            if (sink.c < 0)
                fail_at(place, "sink ", sink.pin, " has a negative capacitance");
            tree.sinks.push_back(sink);
            sink_lines.push_back(place.line);
        } else if (record == "slews") {
            if (has_slews)
                fail_at(place, "second 'slews' line");
            if (words.size() < 2)
                fail_at(place, "'slews' needs at least one slew");
            for (size_t i = 1; i < words.size(); ++i) {
                double slew = number_at(place, words[i], "slew");
                if (slew <= 0)
                    fail_at(place, "slew ", words[i], " is not positive");
                tree.slews.push_back(slew);
            }
            has_slews = true;
        } else if (record == "end") {
            expect_fields(place, words, 1, "nothing");
            end_line = place.line;
        } else {
            fail_at(place, "unknown record '", record, "'");
        }
    }

    // completeness
    if (!end_line)
        fail(path, " line ", place.line, ": no 'end' line, the file is truncated");
    Place at_end{path, end_line};
    for (const char* record : {"tree", "set", "seed", "nodes"})
        if (!header_lines.count(record))
            fail_at(at_end, "no '", record, "' line");
    if (!has_slews)
        fail_at(at_end, "no 'slews' line");
    if (tree.sinks.empty())
        fail_at(at_end, "no sink");

    // wiring
    int count = tree.node_count;
    std::vector<int> parent_wire(count, -1);
    for (size_t index = 0; index < tree.wires.size(); ++index) {
        const Wire& wire = tree.wires[index];
        Place here{path, wire_lines[index]};
        if (wire.from < 0 || wire.from >= count || wire.to < 0 || wire.to >= count)
            fail_at(here, "wire ", wire.from, " to ", wire.to, " leaves nodes 0..", count - 1);
        if (wire.to == 0)
            fail_at(here, "wire to node 0, the driver pin");
        if (wire.from == wire.to)
            fail_at(here, "wire from node ", wire.from, " to itself");
        if (parent_wire[wire.to] >= 0)
            fail_at(here, "node ", wire.to, " has a second parent (first wire on line ",
                    wire_lines[parent_wire[wire.to]], ")");
        parent_wire[wire.to] = static_cast<int>(index);
    }
    for (int node = 1; node < count; ++node)
        if (parent_wire[node] < 0)
            fail_at(Place{path, nodes_line}, "node ", node, " has no parent wire");

    // cycles
    for (int node = 1; node < count; ++node) {
        int walk = node;
        for (int steps = 0; walk != 0; ++steps) {
            if (steps > count)
                fail_at(Place{path, wire_lines[parent_wire[node]]}, "node ", node,
                        " never reaches the driver pin (the wires form a cycle)");
            walk = tree.wires[parent_wire[walk]].from;
        }
    }

    std::vector<bool> loaded(count, false);
    for (size_t index = 0; index < tree.sinks.size(); ++index) {
        const Sink& sink = tree.sinks[index];
        if (sink.node < 0 || sink.node >= count)
            fail_at(Place{path, sink_lines[index]}, "sink on node ", sink.node, " outside 0..",
                    count - 1);
        for (int walk = sink.node; !loaded[walk]; walk = tree.wires[parent_wire[walk]].from) {
            loaded[walk] = true;
            if (walk == 0)
                break;
        }
    }
    for (int node = 1; node < count; ++node)
        if (!loaded[node])
            fail_at(Place{path, wire_lines[parent_wire[node]]}, "node ", node,
                    " dangles: no sink below it");
    return tree;
}

// writing

void write_tree(const std::string& path, const Tree& tree, const std::string& generator)
{
    std::ostringstream text;
    text << "# Generated by " << generator << "\n";
    text << "# wire FROM TO LAYER LENGTH_UM R_OHM C_F, sink NODE PIN C_F, slews in s (20-80)\n";
    text << "tree " << tree.name << "\n";
    text << "set " << tree.set << "\n";
    text << "seed " << tree.seed << "\n";
    text << "nodes " << tree.node_count << "\n";
    for (const Wire& wire : tree.wires)
        text << "wire " << wire.from << " " << wire.to << " " << wire.layer << " "
             << spice_number(wire.length_um) << " " << spice_number(wire.r) << " "
             << spice_number(wire.c) << "\n";
    for (const Sink& sink : tree.sinks)
        text << "sink " << sink.node << " " << sink.pin << " " << spice_number(sink.c) << "\n";
    text << "slews";
    for (double slew : tree.slews)
        text << " " << spice_number(slew);
    text << "\nend\n";
    write_file(path, text.str());
}

// generation

namespace {

// xoshiro256** seeded through splitmix64, so a seed gives the same tree on every platform
class Random {
public:
    explicit Random(std::uint64_t seed)
    {
        for (auto& word : state_) {
            seed += 0x9e3779b97f4a7c15ULL;
            std::uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
            word = z ^ (z >> 31);
        }
    }

    std::uint64_t next()
    {
        std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
        std::uint64_t t = state_[1] << 17;
        state_[2] ^= state_[0];
        state_[3] ^= state_[1];
        state_[1] ^= state_[2];
        state_[0] ^= state_[3];
        state_[2] ^= t;
        state_[3] = rotate(state_[3], 45);
        return result;
    }

    // [0, 1)
    double uniform() { return static_cast<double>(next() >> 11) * 0x1.0p-53; }

    // [low, high], inclusive
    int integer(int low, int high)
    {
        std::uint64_t span = static_cast<std::uint64_t>(high - low) + 1;
        return low + static_cast<int>(next() % span);
    }

    double log_uniform(double low, double high)
    {
        return low * std::exp(uniform() * std::log(high / low));
    }

private:
    static std::uint64_t rotate(std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
    std::uint64_t state_[4];
};


// Shortest tree drawn is this fraction of the layer's limit.
constexpr double shortest_fraction = 0.05;

void check_limits(const std::string& name, const std::map<std::string, LayerRC>& layers,
                  const TreeLimits& limits)
{
    if (limits.layers.empty())
        fail("tree ", name, ": no layers to draw from");
    for (const std::string& layer : limits.layers) {
        if (!layers.count(layer))
            fail("tree ", name, ": layer ", layer, " is not in the technology LEF");
        auto length = limits.max_length_um.find(layer);
        if (length == limits.max_length_um.end() || !(length->second > 0))
            fail("tree ", name, ": no positive length limit for layer ", layer);
    }
    if (limits.min_sinks < 1 || limits.max_sinks < limits.min_sinks)
        fail("tree ", name, ": sink count range ", limits.min_sinks, "..", limits.max_sinks,
             " is empty");
    if (!(limits.max_total_c > 0))
        fail("tree ", name, ": load limit ", limits.max_total_c, " F is not positive");
    if (!(limits.min_slew > 0) || !(limits.max_slew >= limits.min_slew))
        fail("tree ", name, ": slew range ", limits.min_slew, " to ", limits.max_slew,
             " s is empty");
    if (limits.slews_per_tree < 1 || limits.max_tries < 1)
        fail("tree ", name, ": slews per tree and tries must be at least 1");
    if (limits.stub_max_ohm > 0 && (!(limits.stub_min_ohm > 0) || limits.stub_min_ohm > limits.stub_max_ohm ||
                                    limits.pins_per_leaf < 1 || !layers.count("li1")))
        fail("tree ", name, ": stub range ", limits.stub_min_ohm, " to ", limits.stub_max_ohm, " ohm with ",
             limits.pins_per_leaf, " pins a leaf");
}

bool near_grid(double slew, const std::vector<double>& grid)
{
    for (double point : grid)
        if (std::abs(slew / point - 1) < 0.02)
            return true;
    return false;
}

}  // namespace

Tree generate_tree(const std::string& name, const std::string& set, std::uint64_t seed,
                   const std::map<std::string, LayerRC>& layers, const TreeLimits& limits,
                   const std::string& sink_pin, double sink_c)
{
    if (set != "fit" && set != "unseen")
        fail("tree ", name, ": set '", set, "' is neither fit nor unseen");
    if (!(sink_c >= 0))
        fail("tree ", name, ": sink capacitance ", sink_c, " F is negative");
    check_limits(name, layers, limits);

    Random random(seed);
    Tree tree;
    tree.name = name;
    tree.set = set;
    tree.seed = seed;

    double smallest = std::numeric_limits<double>::infinity();
    bool found = false;
    for (int attempt = 0; attempt < limits.max_tries && !found; ++attempt) {
        const std::string& layer =
            limits.layers[random.integer(0, static_cast<int>(limits.layers.size()) - 1)];
        const LayerRC& rc = layers.at(layer);
        int sinks = random.integer(limits.min_sinks, limits.max_sinks);

        // topology: a trunk, then each further sink splits a wire and hangs a branch there; a
        // stub, when asked for, is edge 0 and is never split
        bool stub = limits.stub_max_ohm > 0;
        std::vector<std::pair<int, int>> edges = {{0, 1}};
        int nodes = 2;
        if (stub) {
            edges.push_back({1, 2});
            nodes = 3;
        }
        for (int sink = 1; sink < sinks; ++sink) {
            int split = random.integer(stub ? 1 : 0, static_cast<int>(edges.size()) - 1);
            int middle = nodes++;
            int leaf = nodes++;
            int below = edges[split].second;
            edges[split].second = middle;
            edges.push_back({middle, below});
            edges.push_back({middle, leaf});
        }

        // lengths
        double limit = limits.max_length_um.at(layer);
        double total = limit * (shortest_fraction + (1 - shortest_fraction) * random.uniform());
        std::vector<double> weights;
        double weight_sum = 0;
        for (size_t i = 0; i < edges.size(); ++i) {
            weights.push_back(stub && i == 0 ? 0 : 0.2 + 0.8 * random.uniform());
            weight_sum += weights.back();
        }
        double stub_um = 0;
        if (stub) {
            const LayerRC& li1 = layers.at("li1");
            stub_um = std::max(0.01, std::round(random.log_uniform(limits.stub_min_ohm, limits.stub_max_ohm) /
                                                li1.r_per_um * 100) / 100);
        }

        // number nodes from the root down so every wire follows its parent's
        std::vector<std::vector<int>> children(nodes);
        for (size_t i = 0; i < edges.size(); ++i)
            children[edges[i].first].push_back(static_cast<int>(i));
        std::vector<int> number(nodes, -1);
        std::vector<int> order = {0};
        number[0] = 0;
        std::vector<Wire> wires;
        for (size_t at = 0; at < order.size(); ++at) {
            for (int edge : children[order[at]]) {
                int child = edges[edge].second;
                number[child] = static_cast<int>(order.size());
                order.push_back(child);
                Wire wire;
                wire.from = number[edges[edge].first];
                wire.to = number[child];
                bool is_stub = stub && edge == 0;
                const LayerRC& own = is_stub ? layers.at("li1") : rc;
                wire.layer = own.name;
                wire.length_um = is_stub ? stub_um
                                         : std::max(0.01, std::round(total * weights[edge] / weight_sum * 100) / 100);
                wire.r = as_written(own.r_per_um * wire.length_um);
                wire.c = as_written(own.c_per_um * wire.length_um);
                wires.push_back(wire);
            }
        }

        std::vector<Sink> placed;
        for (int node = 1; node < nodes; ++node)
            if (children[node].empty())
                for (int pin = 0; pin < (stub ? limits.pins_per_leaf : 1); ++pin)
                    placed.push_back({number[node], sink_pin, as_written(sink_c)});
        std::sort(placed.begin(), placed.end(),
                  [](const Sink& a, const Sink& b) { return a.node < b.node; });

        tree.node_count = nodes;
        tree.wires = wires;
        tree.sinks = placed;
        smallest = std::min(smallest, tree.total_c());
        found = tree.total_c() <= limits.max_total_c;
    }
    if (!found)
        fail("tree ", name, " (seed ", seed, "): no draw within the load limit ",
             limits.max_total_c, " F after ", limits.max_tries, " tries (smallest drawn ", smallest,
             " F)");

    // slews, kept off the grid for the unseen set
    int draws = 0;
    while (static_cast<int>(tree.slews.size()) < limits.slews_per_tree) {
        if (draws++ >= limits.max_tries)
            fail("tree ", name, " (seed ", seed, "): no slew 2% off the grid after ",
                 limits.max_tries, " draws");
        double slew = as_written(random.log_uniform(limits.min_slew, limits.max_slew));
        if (set == "unseen" && near_grid(slew, limits.grid_slews))
            continue;
        tree.slews.push_back(slew);
    }
    return tree;
}

void limits_from_cells(const std::vector<CellChar>& cells, TreeLimits& limits,
                       std::string* limiting_cell)
{
    if (cells.empty())
        fail("tree limits: no driver cells");
    limits.max_total_c = std::numeric_limits<double>::infinity();
    limits.min_slew = 0;
    limits.max_slew = std::numeric_limits<double>::infinity();
    limits.grid_slews.clear();
    for (const CellChar& cell : cells) {
        if (cell.arcs.empty())
            fail(cell.cell, ": no arcs to take tree limits from");
        for (const ArcTables& arc : cell.arcs)
            for (const Table2D* table : {&arc.delay, &arc.transition, &arc.t90}) {
                if (table->load.empty() || table->slew.empty())
                    fail(cell.cell, ": arc ", arc.key.name(), " has an empty table");
                if (table->load.back() < limits.max_total_c) {
                    limits.max_total_c = table->load.back();
                    if (limiting_cell)
                        *limiting_cell = cell.cell;
                }
                limits.min_slew = std::max(limits.min_slew, table->slew.front());
                limits.max_slew = std::min(limits.max_slew, table->slew.back());
                limits.grid_slews.insert(limits.grid_slews.end(), table->slew.begin(),
                                         table->slew.end());
            }
    }
    std::sort(limits.grid_slews.begin(), limits.grid_slews.end());
    limits.grid_slews.erase(std::unique(limits.grid_slews.begin(), limits.grid_slews.end()),
                            limits.grid_slews.end());
    if (!(limits.max_slew >= limits.min_slew))
        fail("tree limits: the cells' slew axes do not overlap");
}

std::map<std::string, double> length_limits(const std::map<std::string, LayerRC>& layers,
                                            double max_total_c)
{
    // li1 has about 84 times the resistance of met1, so its limit is near 36 um
    constexpr double longest_metal_um = 3000;
    for (const char* layer : {"met1", "met2", "li1"}) {
        auto found = layers.find(layer);
        if (found == layers.end())
            fail("tree length limits: no layer ", layer);
        if (!(found->second.r_per_um > 0) || !(found->second.c_per_um > 0))
            fail("tree length limits: layer ", layer, " has no positive R and C per micron");
    }
    if (!(max_total_c > 0))
        fail("tree length limits: load limit ", max_total_c, " F is not positive");

    std::map<std::string, double> limits;
    limits["met1"] = longest_metal_um;
    limits["met2"] = longest_metal_um;
    limits["li1"] = std::round(longest_metal_um * layers.at("met1").r_per_um / layers.at("li1").r_per_um * 10) / 10;
    for (auto& [layer, limit] : limits) {
        double filled = std::floor(max_total_c / layers.at(layer).c_per_um * 10) / 10;
        limit = std::min(limit, filled);
        if (!(limit > 0))
            fail("tree length limits: ", layer, " under ", max_total_c, " F rounds to no length");
    }
    return limits;
}

// command line

namespace {

namespace fs = std::filesystem;

// Seeds stay apart between the sets of a cell and between cells. The folders beside out
// hold the other cells' trees, one folder a cell.
void check_seeds_free(const std::string& out, const std::string& set, std::uint64_t first, int count)
{
    fs::path own = fs::path(out).lexically_normal();
    if (own.filename().empty())
        own = own.parent_path();
    std::vector<fs::path> folders;
    if (fs::is_directory(own))
        folders.push_back(own);
    if (!own.parent_path().empty() && fs::is_directory(own.parent_path()))
        for (const auto& entry : fs::directory_iterator(own.parent_path()))
            if (entry.is_directory() && entry.path().filename() != own.filename())
                folders.push_back(entry.path());

    for (const fs::path& folder : folders) {
        bool same_cell = folder == own;
        for (const auto& entry : fs::directory_iterator(folder)) {
            if (entry.path().extension() != ".tree")
                continue;
            Tree existing = read_tree(entry.path().string());
            if (same_cell && existing.set == set)
                continue;
            if (existing.seed >= first && existing.seed < first + static_cast<std::uint64_t>(count))
                fail(entry.path().string(), ": seed ", existing.seed, " of the ", existing.set, " set",
                     same_cell ? "" : " of another cell", " lies inside the requested ", set, " seeds");
        }
    }
}

int run_trees(const std::vector<std::string>& words)
{
    Args args(words, {}, {"cell", "char", "corner", "count", "first-seed", "max-slew-ps", "max-tries", "out",
                          "pins-per-leaf", "set", "sink-pin", "slews", "stub-ohms"});
    std::string cell = args.get("cell");
    std::string set = args.get("set");
    if (set != "fit" && set != "unseen")
        fail("--set must be fit or unseen, not '", set, "'");
    long long first_seed = args.get_int("first-seed", -1);
    int count = args.get_int("count", 0);
    if (first_seed < 0 || count < 1)
        fail("--first-seed must be a whole number >= 0 and --count at least 1");
    std::string corner = args.get("corner", "ss_n40C_1v44");
    std::string char_dir = args.get("char", "data/char/" + corner);
    std::string out = args.get("out", "tests/cases/trees/" + cell);

    // the cell's own tables, and its first input pin as the sink
    KitHeader header = load_kit_header("sky130", library_of_cell(cell), corner);
    CellChar table = read_cell_tables(char_dir, cell, header);
    if (table.pin_cap.empty())
        fail(cell, ": no input pin capacitance in ", char_dir);
    std::string sink_pin = args.get("sink-pin", cell + "/" + table.pin_cap.front().first);
    size_t slash = sink_pin.find('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == sink_pin.size())
        fail("--sink-pin '", sink_pin, "' is not CELL/PIN");
    std::string sink_cell = sink_pin.substr(0, slash);
    CellChar sink_char = sink_cell == cell
                             ? table
                             : read_cell_tables(char_dir, sink_cell,
                                              load_kit_header("sky130", library_of_cell(sink_cell), corner));
    double sink_c = sink_char.capacitance(sink_pin.substr(slash + 1));

    // limits from this cell alone
    auto layers = read_tech_lef(tech_lef_path("sky130"));
    TreeLimits limits;
    limits.layers = {"met1", "met2", "li1"};
    limits.slews_per_tree = args.get_int("slews", 1);
    limits.max_tries = args.get_int("max-tries", limits.max_tries);
    limits_from_cells({table}, limits);
    limits.max_length_um = length_limits(layers, limits.max_total_c);

    // the stub shape: a li1 stub ahead of heavy leaves, at fast inputs
    if (args.has("stub-ohms")) {
        std::vector<std::string> range = args.list("stub-ohms");
        if (range.size() != 2)
            fail("--stub-ohms takes MIN,MAX");
        limits.stub_min_ohm = parse_number(range[0], "--stub-ohms");
        limits.stub_max_ohm = parse_number(range[1], "--stub-ohms");
        limits.pins_per_leaf = args.get_int("pins-per-leaf", 1);
    } else if (args.has("pins-per-leaf")) {
        fail("--pins-per-leaf goes with --stub-ohms");
    }
    if (args.has("max-slew-ps")) {
        double slew = parse_number(args.get("max-slew-ps"), "--max-slew-ps") * 1e-12;
        if (!(slew >= limits.min_slew) || slew > limits.max_slew)
            fail("--max-slew-ps ", slew * 1e12, " lies outside the cell's slew range ", limits.min_slew * 1e12, " to ",
                 limits.max_slew * 1e12, " ps");
        limits.max_slew = slew;
    }

    check_seeds_free(out, set, static_cast<std::uint64_t>(first_seed), count);

    std::string generator = "numpisheet trees";
    for (const std::string& word : words)
        generator += " " + word;
    fs::create_directories(out);
    for (int i = 0; i < count; ++i) {
        std::uint64_t seed = static_cast<std::uint64_t>(first_seed + i);
        std::string name = set + "_" + std::to_string(seed);
        Tree tree;
        try {
            tree = generate_tree(name, set, seed, layers, limits, sink_pin, sink_c);
        } catch (const Error& error) {
            fail(error.what(), "; the load limit is the end of the load axis of ", cell);
        }
        write_tree(out + "/" + name + ".tree", tree, generator);
        std::printf("%s %s %.1f um %.4g fF %zu sinks\n", name.c_str(), tree.wires.back().layer.c_str(),
                    tree.wire_length_um(), tree.total_c() * 1e15, tree.sinks.size());
    }
    return 0;
}

const bool registered = register_command(
    "trees",
    "write random RC trees of one driver cell inside its own tables (--cell C --set fit|unseen "
    "--first-seed S --count N [--out DIR] [--char DIR] [--slews K] [--sink-pin CELL/PIN] "
    "[--stub-ohms MIN,MAX --pins-per-leaf K] [--max-slew-ps PS])",
    run_trees);

}  // namespace

}  // namespace numpisheet
