// Characterisation of a cell from its extracted netlist. For each arc we find where the
// load axis ends (output transition at the library's limit), simulate a log-spaced grid in
// ngspice, and refine it by midpoints until linear interpolation holds to 0.5%. Input pin
// capacitance is charge over swing, output pin capacitance small-signal at each rail.

#include "characterise.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <mutex>
#include <set>
#include <sstream>
#include <tuple>

#include "cli.hpp"
#include "csv.hpp"
#include "error.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

std::string levels_text(const Levels& levels)
{
    std::string text;
    for (const auto& [pin, level] : levels) {
        if (!text.empty())
            text += "&";
        text += (level ? "" : "!") + pin;
    }
    return text;
}

std::string ArcSpec::name(const std::string& cell) const
{
    return cell + "/" + related_pin + "/" + pin + "/" + sense_name(sense) + (side.empty() ? "" : "[" + when() + "]");
}

std::vector<ArcSpec> cell_arcs(const std::string& cell)
{
    library_of_cell(cell);
    std::string kind = cell_kind(cell);
    if (kind == "buf_8")
        return {ArcSpec{"A", "X", Sense::positive, {}, {}}};
    if (kind == "xor2_1")
        return {ArcSpec{"A", "X", Sense::positive, {{"B", 0}}, {}}, ArcSpec{"A", "X", Sense::negative, {{"B", 1}}, {}},
                ArcSpec{"B", "X", Sense::positive, {{"A", 0}}, {}}, ArcSpec{"B", "X", Sense::negative, {{"A", 1}}, {}}};
    if (kind == "mux2_1")
        return {ArcSpec{"A0", "X", Sense::positive, {{"S", 0}}, {{{"A1", 0}}, {{"A1", 1}}}},
                ArcSpec{"A1", "X", Sense::positive, {{"S", 1}}, {{{"A0", 0}}, {{"A0", 1}}}},
                ArcSpec{"S", "X", Sense::positive, {{"A0", 0}, {"A1", 1}}, {}},
                ArcSpec{"S", "X", Sense::negative, {{"A0", 1}, {"A1", 0}}, {}}};
    if (kind == "o21ai_2")
        return {ArcSpec{"A1", "Y", Sense::negative, {{"A2", 0}, {"B1", 1}}, {}},
                ArcSpec{"A2", "Y", Sense::negative, {{"A1", 0}, {"B1", 1}}, {}},
                ArcSpec{"B1", "Y", Sense::negative, {}, {{{"A1", 1}, {"A2", 0}}, {{"A1", 0}, {"A2", 1}}, {{"A1", 1}, {"A2", 1}}}}};
    if (kind == "a21oi_2")
        return {ArcSpec{"A1", "Y", Sense::negative, {{"A2", 1}, {"B1", 0}}, {}},
                ArcSpec{"A2", "Y", Sense::negative, {{"A1", 1}, {"B1", 0}}, {}},
                ArcSpec{"B1", "Y", Sense::negative, {}, {{{"A1", 0}, {"A2", 0}}, {{"A1", 0}, {"A2", 1}}, {{"A1", 1}, {"A2", 0}}}}};
    fail("cell ", cell, ": no arcs are defined for characterisation (buf_8, xor2_1, mux2_1, o21ai_2 and a21oi_2)");
}

CellChar read_cell_tables(const std::string& dir, const std::string& cell, const KitHeader& header)
{
    CellChar tables = read_cell_char(dir, cell, header);
    std::set<std::string> expected;
    for (const ArcSpec& arc : cell_arcs(cell))
        for (Edge edge : {Edge::rise, Edge::fall}) {
            ArcKey key{cell, arc.related_pin, arc.pin, arc.sense, arc.when(), edge};
            expected.insert(key.name());
            bool found = std::any_of(tables.arcs.begin(), tables.arcs.end(),
                                     [&](const ArcTables& table) { return table.key.name() == key.name(); });
            if (!found)
                fail(dir, "/", char_file_name(cell, arc.related_pin, arc.sense), ": no tables of ", key.name());
        }
    for (const ArcTables& table : tables.arcs)
        if (!expected.count(table.key.name()))
            fail(dir, "/", char_file_name(cell, table.key.related_pin, table.key.sense), ": ", table.key.name(),
                 " is not an arc of ", cell);
    return tables;
}

size_t state_count(const ArcSpec& arc) { return arc.states.empty() ? 1 : arc.states.size(); }

Levels run_levels(const ArcSpec& arc, size_t state)
{
    if (state >= state_count(arc))
        fail(arc.related_pin, " to ", arc.pin, ": no side state ", state);
    Levels levels = arc.side;
    if (!arc.states.empty())
        for (const auto& [pin, level] : arc.states[state])
            if (!levels.emplace(pin, level).second)
                fail(arc.related_pin, " to ", arc.pin, ": side input ", pin, " is held twice");
    return levels;
}

void keep_slowest(const std::vector<GridValues>& states, const std::set<GridKey>& keys, GridValues& into,
                  std::map<GridKey, size_t>& winners, const std::string& context)
{
    if (states.empty())
        fail(context, ": no side state to choose from");
    for (const GridKey& key : keys) {
        size_t best = 0;
        for (size_t state = 0; state < states.size(); ++state) {
            auto found = states[state].find(key);
            if (found == states[state].end())
                fail(context, ": side state ", state + 1, " has no value at ", std::get<0>(key) ? "fall" : "rise",
                     ", table slew ", std::get<1>(key) * 1e12, " ps, load ", std::get<2>(key) * 1e15, " fF");
            if (!std::isfinite(found->second.delay))
                fail(context, ": side state ", state + 1, " has a delay that is not a number");
            if (found->second.delay > states[best].at(key).delay)
                best = state;
        }
        into[key] = states[best].at(key);
        winners[key] = best;
    }
}

// setup

namespace {

bool is_power(const std::string& port)
{
    std::string name = upper(port);
    return name == "VPWR" || name == "VPB" || name == "VGND" || name == "VNB";
}

std::string net_of(const std::string& port)
{
    std::string name = upper(port);
    if (name == "VPWR" || name == "VPB")
        return "vpwr";
    if (name == "VGND" || name == "VNB")
        return "vgnd";
    return lower(port);
}

std::string number(double value) { return spice_number(value); }

std::string number_list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : " ") + number(value);
    return text;
}

std::string index_list(size_t count)
{
    std::string text;
    for (size_t k = 1; k <= count; ++k)
        text += (k == 1 ? "" : " ") + std::to_string(k);
    return text;
}

// Round to a few significant digits through text, so that a CSV written with more
// digits gives back exactly the grid that was simulated.
double round_digits(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return std::strtod(buffer, nullptr);
}

double round_down_digits(double value, int digits)
{
    if (!(value > 0))
        return value;
    double scale = std::pow(10.0, std::floor(std::log10(value)) - (digits - 1));
    double rounded = round_digits(std::floor(value / scale * (1 + 1e-12)) * scale, digits);
    return rounded > value ? round_digits(rounded - scale, digits) : rounded;
}

std::string ps(double seconds)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4g ps", seconds * 1e12);
    return buffer;
}

std::string ff(double farads)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4g fF", farads * 1e15);
    return buffer;
}

}  // namespace

CharSetup make_char_setup(const std::string& kit, const std::string& corner, const std::string& cell,
                          const std::string& netlists, const std::string& decks)
{
    CharSetup setup;
    setup.kit = kit;
    setup.corner = corner;
    setup.cell = cell;
    setup.header = load_kit_header(kit, library_of_cell(cell), corner);
    if (!(setup.header.voltage > 0))
        fail(setup.header.file, ": supply voltage ", setup.header.voltage, " is not positive");
    setup.netlist = fs::absolute(fs::path(netlists) / (cell + ".spice")).lexically_normal().string();
    if (!fs::is_regular_file(setup.netlist))
        fail("extracted netlist ", setup.netlist, " is missing (run signoff extract first)");
    std::string subckt = read_subckt(setup.netlist, cell);
    setup.netlist_sha256 = sha256_hex(subckt);

    std::istringstream first(subckt.substr(0, subckt.find('\n')));
    std::string word;
    first >> word >> word;
    while (first >> word)
        setup.ports.push_back(word);
    if (setup.ports.empty())
        fail(setup.netlist, ": subcircuit ", cell, " has no ports");
    setup.decks = decks;
    return setup;
}

std::string fill_template(const std::string& path, const std::map<std::string, std::string>& values)
{
    std::string text = read_file(path);
    if (text.empty() || text[0] != '*')
        fail(path, " line 1: a deck template must begin with a comment title line");
    for (const auto& [key, value] : values) {
        std::string mark = "@" + key + "@";
        size_t at = text.find(mark);
        if (at == std::string::npos)
            fail(path, ": placeholder ", mark, " is missing");
        for (; at != std::string::npos; at = text.find(mark, at + value.size()))
            text.replace(at, mark.size(), value);
    }

    // anything of the form @WORD@ left is a placeholder nobody filled
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        size_t open = line.find('@');
        if (open == std::string::npos)
            continue;
        size_t close = line.find('@', open + 1);
        if (close == std::string::npos)
            continue;
        std::string key = line.substr(open + 1, close - open - 1);
        bool word = !key.empty() && std::all_of(key.begin(), key.end(), [](char c) {
            return std::isupper(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) ||
                   c == '_';
        });
        if (word)
            fail(path, " line ", number, ": placeholder @", key, "@ has no value");
    }
    return text;
}

void prepare_char_folder(const CharSetup& setup, const std::string& dir)
{
    prepare_run_folder(dir);
    SpiceCorner corner{setup.corner, setup.header.process, setup.header.voltage, setup.header.temperature};
    std::string text = model_header_text(setup.kit, corner);
    std::string path = dir + "/header.spice";
    if (!fs::exists(path) || read_file(path) != text)
        write_file(path, text);
}

// decks

namespace {

// Instance ports and side-input sources; every port that is not a supply must be the
// driven pin, a side input or an output.
struct Wiring {
    std::string ports;
    std::string side_sources;
};

Wiring wire_cell(const CharSetup& setup, const std::string& driven, const std::map<std::string, int>& side,
                 const std::set<std::string>& outputs)
{
    Wiring wiring;
    std::set<std::string> seen;
    for (const std::string& port : setup.ports) {
        wiring.ports += (wiring.ports.empty() ? "" : " ") + net_of(port);
        if (is_power(port))
            continue;
        seen.insert(port);
        if (port == driven || outputs.count(port))
            continue;
        auto level = side.find(port);
        if (level == side.end())
            fail(setup.netlist, ": port ", port, " of ", setup.cell, " is neither driven, held nor an output");
        wiring.side_sources += "Vside_" + lower(port) + " " + net_of(port) + " 0 " +
                               number(level->second ? setup.header.voltage : 0.0) + "\n";
    }
    std::set<std::string> named = outputs;
    named.insert(driven);
    for (const auto& [pin, level] : side)
        named.insert(pin);
    for (const std::string& pin : named)
        if (!seen.count(pin))
            fail(setup.netlist, ": ", setup.cell, " has no port ", pin);
    return wiring;
}

std::string arc_deck(const CharSetup& setup, const ArcSpec& arc, size_t state, Edge edge,
                     const std::vector<CharPoint>& points)
{
    const KitHeader& header = setup.header;
    bool output_rise = edge == Edge::rise;
    bool input_rise = arc.sense == Sense::positive ? output_rise : !output_rise;
    double vdd = header.voltage;

    std::vector<double> slews, loads, stops, steps;
    for (const CharPoint& point : points) {
        slews.push_back(point.slew);
        loads.push_back(point.load);
        stops.push_back(point.stop);
        steps.push_back(point.step);
    }

    Levels levels = run_levels(arc, state);
    Wiring wiring = wire_cell(setup, arc.related_pin, levels, {arc.pin});

    // Last crossing of each waveform level, in the edge's own direction. At a fast input and a
    // light load the input couples a bump of up to a tenth of the swing into the output before
    // the cell switches, and a first crossing would catch the bump instead of the edge.
    std::string level_measures, level_times, level_print = "  print";
    for (size_t n = 1; n <= waveform_levels.size(); ++n) {
        double level = waveform_levels[n - 1];
        std::string name = "level_" + std::to_string(n);
        level_measures += (n == 1 ? "" : "\n") + std::string("  meas tran t") + name + " when v(" + net_of(arc.pin) +
                          ")=" + number(vdd * (output_rise ? level : 1 - level)) + " " +
                          (output_rise ? "rise" : "fall") + "=LAST";
        level_times += "  let " + name + "_$k = t" + name + " - tin\n";
        level_print += " " + name + "_$k";
    }

    std::map<std::string, std::string> values = {
        {"CELL", setup.cell},
        {"RELATED", net_of(arc.related_pin)},
        {"PIN", net_of(arc.pin)},
        {"WHEN", levels.empty() ? "" : "with " + levels_text(levels)},
        {"EDGE", edge_name(edge)},
        {"NETLIST", setup.netlist},
        {"TSTART", number(char_ramp_start)},
        {"VDD", number(vdd)},
        {"SIDE_INPUTS", wiring.side_sources},
        {"FROM", number(input_rise ? 0.0 : vdd)},
        {"TO", number(input_rise ? vdd : 0.0)},
        {"PORTS", wiring.ports},
        {"SLEWS", number_list(slews)},
        {"LOADS", number_list(loads)},
        {"STOPS", number_list(stops)},
        {"INDICES", index_list(points.size())},
        {"STEPS", number_list(steps)},
        {"IN_TRIP", number(vdd * (input_rise ? header.input_threshold_rise : header.input_threshold_fall))},
        {"IN_EDGE", input_rise ? "rise" : "fall"},
        {"OUT_TRIP", number(vdd * (output_rise ? header.output_threshold_rise : header.output_threshold_fall))},
        {"OUT_90", number(vdd * (output_rise ? 0.9 : 0.1))},
        {"OUT_EDGE", output_rise ? "rise" : "fall"},
        {"SLEW_LOWER", number(vdd * (output_rise ? header.slew_lower_rise : header.slew_lower_fall))},
        {"SLEW_UPPER", number(vdd * (output_rise ? header.slew_upper_rise : header.slew_upper_fall))},
        {"LEVEL_MEASURES", level_measures},
        {"LEVEL_TIMES", level_times + level_print},
    };
    return fill_template(setup.decks + "/char_arc.sp", values);
}

double number_after(const std::string& line, const std::string& key)
{
    size_t at = line.find(key);
    return at == std::string::npos ? NAN : std::strtod(line.c_str() + at + key.size(), nullptr);
}

}  // namespace

DeckTrouble read_deck_trouble(const std::string& log, const std::vector<CharPoint>& points)
{
    DeckTrouble trouble;
    std::vector<std::pair<size_t, std::string>> errors;
    size_t current = 0;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("char_point = ", 0) == 0) {
            current = std::strtoul(line.c_str() + 13, nullptr, 10);
            continue;
        }
        bool stopped = line.find("Timestep too small") != std::string::npos;
        bool measure = line.find("meas") != std::string::npos && line.find("failed!") != std::string::npos;
        if ((stopped || measure) && current == 0) {
            if (trouble.unexplained.empty())
                trouble.unexplained = line;
        } else if (stopped) {
            double time = number_after(line, "time = ");
            bool at_stop = current >= 1 && current <= points.size() &&
                           std::abs(time - points[current - 1].stop) <= 1e-4 * points[current - 1].stop;
            if (at_stop)
                ++trouble.slivers;
            else
                trouble.points.insert(current);
        } else if (measure) {
            trouble.points.insert(current);
        } else if (line.find("Error") != std::string::npos) {
            errors.emplace_back(current, line);
        }
    }

    // a failed point explains the errors that follow from it; an aborted last run leaves one more
    for (const auto& [point, text] : errors) {
        bool explained = trouble.points.count(point) ||
                         (trouble.slivers > 0 && text.find("incomplete or empty netlist") != std::string::npos);
        if (!explained && trouble.unexplained.empty())
            trouble.unexplained = text;
    }
    return trouble;
}

namespace {

std::string first_error(const std::string& log)
{
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (line.find("Error") != std::string::npos || line.find("failed!") != std::string::npos)
            return line;
    return "";
}

}  // namespace

namespace {

std::mutex core_lock;
double core_seconds = 0;

SpiceResult timed_ngspice(const std::string& dir, const std::string& deck)
{
    auto started = std::chrono::steady_clock::now();
    auto account = [&]() {
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        std::lock_guard<std::mutex> guard(core_lock);
        core_seconds += seconds;
    };
    try {
        SpiceResult result = run_ngspice(dir, deck);
        account();
        return result;
    } catch (...) {
        account();
        throw;
    }
}

}  // namespace

double ngspice_core_seconds()
{
    std::lock_guard<std::mutex> guard(core_lock);
    return core_seconds;
}

std::vector<CharValues> simulate_points(const CharSetup& setup, const ArcSpec& arc, size_t state, Edge edge,
                                        const std::vector<CharPoint>& points, const std::string& dir,
                                        const std::string& deck_name)
{
    for (size_t k = 0; k < points.size(); ++k) {
        const CharPoint& point = points[k];
        bool good = point.slew > 0 && point.load >= 0 && point.stop > 0 && point.step > 0 &&
                    std::isfinite(point.slew) && std::isfinite(point.load) && std::isfinite(point.stop) &&
                    std::isfinite(point.step) && point.step < point.stop;
        if (!good)
            fail(dir, "/", deck_name, ": point ", k + 1, " has slew ", point.slew, " s, load ", point.load,
                 " F, stop ", point.stop, " s and step ", point.step, " s");
    }

    const int retries = 2;
    std::vector<CharValues> results(points.size());
    std::vector<size_t> pending(points.size());
    for (size_t k = 0; k < points.size(); ++k)
        pending[k] = k;
    std::vector<CharPoint> trial = points;

    for (int attempt = 0; !pending.empty(); ++attempt) {
        std::vector<CharPoint> batch;
        for (size_t k : pending)
            batch.push_back(trial[k]);
        std::string deck = deck_name + (attempt ? "_retry" + std::to_string(attempt) : "") + ".sp";
        write_file(dir + "/" + deck, arc_deck(setup, arc, state, edge, batch));

        std::map<std::string, double> values;
        DeckTrouble trouble;
        std::string error;
        std::string log_path = dir + "/" + fs::path(deck).stem().string() + ".log";
        try {
            values = timed_ngspice(dir, deck).values;
        } catch (const Error& failure) {
            // only trouble within single points leaves the others of the deck usable
            error = failure.what();
            if (!fs::exists(log_path))
                throw;
            std::string log = read_file(log_path);
            trouble = read_deck_trouble(log, batch);
            if (!trouble.unexplained.empty() || (trouble.points.empty() && trouble.slivers == 0))
                throw;
            values = parse_spice_values(log);
        }

        std::vector<size_t> missing;
        for (size_t n = 0; n < pending.size(); ++n) {
            std::string k = std::to_string(n + 1);
            std::vector<std::string> names = {"delay_" + k, "t90_" + k, "transition_" + k};
            for (size_t level = 1; level <= waveform_levels.size(); ++level)
                names.push_back("level_" + std::to_string(level) + "_" + k);
            bool complete = !trouble.points.count(n + 1);
            for (const std::string& name : names)
                complete = complete && values.count(name) && std::isfinite(values.at(name));
            if (!complete) {
                missing.push_back(pending[n]);
                continue;
            }
            CharValues& result = results[pending[n]];
            result.delay = values.at("delay_" + k);
            result.t90 = values.at("t90_" + k);
            result.transition = values.at("transition_" + k);
            if (!(result.transition > 0) || !(result.t90 > result.delay))
                fail(log_path, ": point ", n + 1, " (slew ", ps(batch[n].slew), ", load ", ff(batch[n].load),
                     ") gives transition ", ps(result.transition), ", delay ", ps(result.delay), " and t90 ",
                     ps(result.t90));
            result.level_times.clear();
            for (size_t level = 0; level < waveform_levels.size(); ++level) {
                result.level_times.push_back(values.at(names[3 + level]));
                if (level > 0 && !(result.level_times[level] > result.level_times[level - 1]))
                    fail(log_path, ": point ", n + 1, " (slew ", ps(batch[n].slew), ", load ", ff(batch[n].load),
                         ") reaches level ", waveform_levels[level], " at ", ps(result.level_times[level]),
                         ", not after level ", waveform_levels[level - 1], " at ", ps(result.level_times[level - 1]));
            }
        }
        if (missing.empty())
            break;

        std::string log = fs::exists(log_path) ? read_file(log_path) : "";
        const CharPoint& first = trial[missing.front()];
        if (attempt >= retries)
            fail(setup.cell, " ", arc.related_pin, " to ", arc.pin, " with ", levels_text(run_levels(arc, state)), " ",
                 edge_name(edge), ": ", missing.size(),
                 " point(s) failed, first at slew ", ps(first.slew), " load ", ff(first.load), " stop ",
                 ps(first.stop), " after ", attempt, " retries: ",
                 error.empty() ? first_error(log) : error, " (see ", log_path, ")");
        for (size_t k : missing)
            trial[k].stop *= 2;
        pending = missing;
    }
    return results;
}

// pin capacitance

namespace {

// Arcs of the cell, read once a process
const std::vector<ArcSpec>& arcs_of(const CharSetup& setup)
{
    static std::map<std::string, std::vector<ArcSpec>> cache;
    static std::mutex lock;
    std::lock_guard<std::mutex> guard(lock);
    auto& arcs = cache[setup.cell];
    if (arcs.empty())
        arcs = cell_arcs(setup.cell);
    return arcs;
}

// Side levels and outputs for a deck that drives one input pin: those of the first arc
// from that pin.
const ArcSpec& arc_from(const CharSetup& setup, const std::string& pin)
{
    for (const ArcSpec& arc : arcs_of(setup))
        if (arc.related_pin == pin)
            return arc;
    fail(setup.cell, ": no arc starts at pin ", pin);
}

std::set<std::string> outputs_of(const CharSetup& setup)
{
    std::set<std::string> outputs;
    for (const ArcSpec& arc : cell_arcs(setup.cell))
        outputs.insert(arc.pin);
    return outputs;
}

}  // namespace

double pin_capacitance_charge(const CharSetup& setup, const std::string& pin, double slew, const std::string& dir)
{
    const ArcSpec& arc = arc_from(setup, pin);
    Wiring wiring = wire_cell(setup, pin, run_levels(arc, 0), outputs_of(setup));
    double full = slew / 0.6;
    double settle = 3e-9;
    double split = char_ramp_start + full + settle;
    double stop = split + full + settle;
    std::map<std::string, std::string> values = {
        {"CELL", setup.cell},
        {"PIN", net_of(pin)},
        {"NETLIST", setup.netlist},
        {"TSTART", number(char_ramp_start)},
        {"TFULL", number(full)},
        {"SETTLE", number(settle)},
        {"VDD", number(setup.header.voltage)},
        {"SIDE_INPUTS", wiring.side_sources},
        {"PORTS", wiring.ports},
        {"STEP", number(setup.pin_step)},
        {"STOP", number(stop)},
        {"SPLIT", number(split)},
    };
    std::string deck = "pin_" + lower(pin) + ".sp";
    write_file(dir + "/" + deck, fill_template(setup.decks + "/char_pin.sp", values));
    SpiceResult result = run_ngspice(dir, deck);
    double capacitance = result.value("capacitance");
    if (!(capacitance > 0))
        fail(result.log_path, ": pin ", pin, " capacitance ", capacitance, " F is not positive");
    return capacitance;
}

double pin_capacitance_ac(const CharSetup& setup, const std::string& pin, int bias_points, double frequency,
                          const std::string& dir)
{
    if (bias_points < 2)
        fail("pin capacitance by AC needs at least 2 bias points, not ", bias_points);
    const ArcSpec& arc = arc_from(setup, pin);
    Wiring wiring = wire_cell(setup, pin, run_levels(arc, 0), outputs_of(setup));
    std::vector<double> biases;
    for (int n = 0; n < bias_points; ++n)
        biases.push_back(setup.header.voltage * n / (bias_points - 1));
    std::map<std::string, std::string> values = {
        {"CELL", setup.cell},
        {"PIN", net_of(pin)},
        {"NETLIST", setup.netlist},
        {"VDD", number(setup.header.voltage)},
        {"SIDE_INPUTS", wiring.side_sources},
        {"PORTS", wiring.ports},
        {"BIASES", number_list(biases)},
        {"INDICES", index_list(biases.size())},
        {"FREQUENCY", number(frequency)},
    };
    std::string deck = "pin_ac_" + lower(pin) + ".sp";
    write_file(dir + "/" + deck, fill_template(setup.decks + "/char_pin_ac.sp", values));
    SpiceResult result = run_ngspice(dir, deck);

    // trapezoids over the bias
    double area = 0;
    for (int n = 1; n < bias_points; ++n) {
        double left = result.value("capacitance_" + std::to_string(n));
        double right = result.value("capacitance_" + std::to_string(n + 1));
        area += 0.5 * (left + right) * (biases[n] - biases[n - 1]);
    }
    return area / setup.header.voltage;
}

// output capacitance

namespace {

const ArcSpec& arc_to(const CharSetup& setup, const std::string& pin)
{
    for (const ArcSpec& arc : arcs_of(setup))
        if (arc.pin == pin)
            return arc;
    fail(setup.cell, ": no arc ends at pin ", pin);
}

// Related input level that puts the output on a rail (0 ground, 1 supply)
int input_for_rail(const ArcSpec& arc, int rail) { return arc.sense == Sense::positive ? rail : 1 - rail; }

}  // namespace

namespace {

// Charge over the swing at one static state: the source sweeps the output from ground to the
// supply in 10 and in 40 ps. Its mean current over each sweep is the static current's mean
// plus Q / T, so the two means give Q, and C = Q / vdd.
double swing_capacitance(const CharSetup& setup, const ArcSpec& arc, int rail, const std::string& dir)
{
    const double start = 20e-12;
    const std::vector<double> ramps = {10e-12, 40e-12};
    Wiring wiring = wire_cell(setup, arc.related_pin, run_levels(arc, 0), outputs_of(setup));
    double vdd = setup.header.voltage;
    std::vector<double> stops, steps;
    for (double ramp : ramps) {
        stops.push_back(start + ramp);
        steps.push_back(ramp / 1000);
    }
    std::map<std::string, std::string> values = {
        {"CELL", setup.cell},
        {"PIN", net_of(arc.pin)},
        {"STATE", rail ? "high" : "low"},
        {"RELATED", net_of(arc.related_pin)},
        {"NETLIST", setup.netlist},
        {"VDD", number(vdd)},
        {"SIDE_INPUTS", wiring.side_sources},
        {"PORTS", wiring.ports},
        {"INPUT", number(vdd * input_for_rail(arc, rail))},
        {"TSTART", number(start)},
        {"RAMPS", number_list(ramps)},
        {"STOPS", number_list(stops)},
        {"STEPS", number_list(steps)},
    };
    std::string deck = "output_swing_" + lower(arc.pin) + "_" + std::to_string(rail) + ".sp";
    write_file(dir + "/" + deck, fill_template(setup.decks + "/char_output_swing.sp", values));
    SpiceResult result = run_ngspice(dir, deck);

    // the source's current is the negative of what flows into the pin
    double charge = -(result.value("current_1") - result.value("current_2")) / (1 / ramps[0] - 1 / ramps[1]);
    double capacitance = charge / vdd;
    if (!(capacitance > 0))
        fail(result.log_path, ": ", setup.cell, " output ", arc.pin, " held ", rail ? "high" : "low",
             ": capacitance ", capacitance, " F over the swing is not positive");
    return capacitance;
}

}  // namespace

OutputCapacitance output_capacitance_swing(const CharSetup& setup, const std::string& pin, const std::string& dir)
{
    const ArcSpec& arc = arc_to(setup, pin);
    OutputCapacitance measured;
    measured.pin = pin;
    measured.low = swing_capacitance(setup, arc, 0, dir);
    measured.high = swing_capacitance(setup, arc, 1, dir);
    return measured;
}

// grid

double find_load_end(const std::function<double(double)>& transition, double target, double first_high,
                     const std::string& context)
{
    double low = 0;
    double f_low = transition(low) - target;
    if (f_low >= 0)
        fail(context, ": output transition ", ps(f_low + target), " at no load already reaches the limit ",
             ps(target));
    double high = first_high;
    double f_high = transition(high) - target;
    for (int doubling = 0; f_high < 0; ++doubling) {
        if (doubling >= 8)
            fail(context, ": output transition stays below ", ps(target), " up to ", ff(high));
        low = high;
        f_low = f_high;
        high *= 2;
        f_high = transition(high) - target;
    }

    // Illinois regula falsi, limited by count
    int side = 0;
    for (int step = 0; step < 12; ++step) {
        double load = (low * f_high - high * f_low) / (f_high - f_low);
        double f = transition(load) - target;
        if (std::abs(f) <= 1e-3 * target)
            return load;
        if (f < 0) {
            low = load;
            f_low = f;
            if (side == -1)
                f_high /= 2;
            side = -1;
        } else {
            high = load;
            f_high = f;
            if (side == 1)
                f_low /= 2;
            side = 1;
        }
    }
    fail(context, ": load search did not bring the output transition within 0.1% of ", ps(target),
         " in 12 steps");
}

double axis_load_end(double rise, double fall) { return round_down_digits(std::min(rise, fall), 3); }

std::vector<double> initial_slew_axis(double first, double last, int points)
{
    if (points < 2 || !(first > 0) || !(last > first))
        fail("slew axis from ", ps(first), " to ", ps(last), " in ", points, " points is not an axis");
    std::vector<double> axis{first};
    for (int i = 1; i + 1 < points; ++i)
        axis.push_back(round_digits(first * std::pow(last / first, double(i) / (points - 1)), 4));
    axis.push_back(last);
    return axis;
}

std::vector<double> initial_load_axis(double last, int points)
{
    if (points < 2 || !(last > 0))
        fail("load axis to ", ff(last), " in ", points, " points is not an axis");
    std::vector<double> axis{0.0};
    for (int i = 1; i + 1 < points; ++i)
        axis.push_back(round_digits(last / std::pow(2.0, points - 1 - i), 4));
    axis.push_back(last);
    return axis;
}

double grid_midpoint(double low, double high)
{
    double middle = low > 0 ? std::sqrt(low * high) : 0.5 * (low + high);
    return round_digits(middle, 4);
}

namespace {

double worst_relative(const CharValues& simulated, const CharValues& low, const CharValues& high, double fraction,
                      std::string& quantity)
{
    double worst = 0;
    auto check = [&](double sim, double a, double b, const char* name) {
        double interpolated = a + (b - a) * fraction;
        double error = std::abs(sim - interpolated) / std::abs(sim);
        if (error > worst) {
            worst = error;
            quantity = name;
        }
    };
    check(simulated.delay, low.delay, high.delay, "delay");
    check(simulated.transition, low.transition, high.transition, "transition");
    check(simulated.t90, low.t90, high.t90, "t90");
    return worst;
}

struct Miss {
    double error = 0;
    size_t index = 0;
    std::string where;
};

// Adds the midpoints of the largest misses first, as far as the limit allows.
size_t add_midpoints(std::vector<Miss> misses, std::vector<double>& axis, const std::vector<double>& middles,
                     int max_points, bool& limited)
{
    std::sort(misses.begin(), misses.end(), [](const Miss& a, const Miss& b) {
        return a.error != b.error ? a.error > b.error : a.index < b.index;
    });
    size_t room = max_points > static_cast<int>(axis.size()) ? max_points - axis.size() : 0;
    if (misses.size() > room)
        limited = true;
    size_t added = std::min(room, misses.size());
    for (size_t m = 0; m < added; ++m)
        axis.push_back(middles[misses[m].index]);
    std::sort(axis.begin(), axis.end());
    return added;
}

}  // namespace

Refinement refine_grid(std::vector<double> slews, std::vector<double> loads, const CharOptions& options,
                       const GridSimulator& simulate, GridValues& values, const std::string& label)
{
    Refinement result;
    auto at = [&](int edge, double slew, double load) -> const CharValues& {
        auto found = values.find(GridKey{edge, slew, load});
        if (found == values.end())
            fail(label, ": no simulated value at slew ", ps(slew), ", load ", ff(load));
        return found->second;
    };
    auto describe = [](int edge, double slew, double load, const std::string& quantity) {
        return std::string(edge == 0 ? "rise" : "fall") + " " + quantity + " at table slew " + ps(slew) +
               ", load " + ff(load);
    };

    for (;;) {
        ++result.rounds;
        std::vector<double> slew_middles, load_middles;
        for (size_t i = 0; i + 1 < slews.size(); ++i)
            slew_middles.push_back(grid_midpoint(slews[i], slews[i + 1]));
        for (size_t j = 0; j + 1 < loads.size(); ++j)
            load_middles.push_back(grid_midpoint(loads[j], loads[j + 1]));

        std::set<GridKey> wanted;
        for (int edge = 0; edge < 2; ++edge) {
            for (double slew : slews) {
                for (double load : loads)
                    wanted.insert({edge, slew, load});
                for (double load : load_middles)
                    wanted.insert({edge, slew, load});
            }
            for (double slew : slew_middles)
                for (double load : loads)
                    wanted.insert({edge, slew, load});
        }
        std::set<GridKey> missing;
        for (const GridKey& key : wanted)
            if (!values.count(key))
                missing.insert(key);
        if (!missing.empty())
            simulate(missing, values);

        // each interval against every point of the other axis
        std::vector<Miss> slew_misses, load_misses;
        result.worst_error = 0;
        auto note = [&](const Miss& miss, std::vector<Miss>& misses) {
            if (miss.error > result.worst_error) {
                result.worst_error = miss.error;
                result.worst_at = miss.where;
            }
            if (miss.error > options.tolerance)
                misses.push_back(miss);
        };
        for (size_t i = 0; i < slew_middles.size(); ++i) {
            Miss miss{0, i, ""};
            double fraction = (slew_middles[i] - slews[i]) / (slews[i + 1] - slews[i]);
            for (int edge = 0; edge < 2; ++edge)
                for (double load : loads) {
                    std::string quantity;
                    double error = worst_relative(at(edge, slew_middles[i], load), at(edge, slews[i], load),
                                                  at(edge, slews[i + 1], load), fraction, quantity);
                    if (error > miss.error)
                        miss = {error, i, describe(edge, slew_middles[i], load, quantity)};
                }
            note(miss, slew_misses);
        }
        for (size_t j = 0; j < load_middles.size(); ++j) {
            Miss miss{0, j, ""};
            double fraction = (load_middles[j] - loads[j]) / (loads[j + 1] - loads[j]);
            for (int edge = 0; edge < 2; ++edge)
                for (double slew : slews) {
                    std::string quantity;
                    double error = worst_relative(at(edge, slew, load_middles[j]), at(edge, slew, loads[j]),
                                                  at(edge, slew, loads[j + 1]), fraction, quantity);
                    if (error > miss.error)
                        miss = {error, j, describe(edge, slew, load_middles[j], quantity)};
                }
            note(miss, load_misses);
        }

        bool limited = false;
        size_t added = add_midpoints(slew_misses, slews, slew_middles, options.max_points, limited);
        added += add_midpoints(load_misses, loads, load_middles, options.max_points, limited);
        std::cerr << label << ": refinement round " << result.rounds << ", " << slews.size() << " slews by "
                  << loads.size() << " loads, worst midpoint error " << result.worst_error * 100 << "% ("
                  << result.worst_at << ")\n";
        if (added == 0) {
            result.stopped_by_limit = limited;
            break;
        }
    }
    result.slews = slews;
    result.loads = loads;
    return result;
}

double search_stop(double slew, double load) { return char_ramp_start + slew / 0.6 + 2e-9 + 3e4 * load; }

double char_step(double slew, double load)
{
    if (!(slew > 0) || !(load >= 0) || !std::isfinite(slew) || !std::isfinite(load))
        fail("no transient step for slew ", slew, " s and load ", load, " F");
    // the cell's inner edges follow the input ramp, so a fast input keeps a fine step at any load
    double fast = std::clamp(slew / 400e-12, 0.5, 1.0);
    double load_term = std::min(1.0, slew / 100e-12) * load / 250e-15;
    return round_digits(2.5e-12 * fast * std::max(1.0, slew / 2.5e-9) * (1 + load_term), 4);
}

double grid_stop(double slew, double load, double load_end, double limit)
{
    if (!(load_end > 0) || !(limit > 0))
        fail("no transient stop for an axis end of ", load_end, " F and a limit of ", limit, " s");
    return char_ramp_start + slew / 0.6 + 2e-9 + 2 * limit * load / load_end;
}

namespace {

int edge_index(Edge edge) { return edge == Edge::rise ? 0 : 1; }

// The step a grid point runs at and its file records.
double point_step(const CharOptions& options, double slew, double load)
{
    return options.fixed_step > 0 ? options.fixed_step : char_step(slew, load);
}

// Load end of each edge: the least over the arc's side states.
struct LoadSearch {
    double load_end[2] = {INFINITY, INFINITY};   // rise, fall
    int runs = 0;
};

LoadSearch search_load_end(const CharSetup& setup, const ArcSpec& arc, const CharOptions& options)
{
    const KitHeader& header = setup.header;
    double slew = header.table_to_physical_slew(header.max_transition);
    double target = header.table_to_physical_slew(header.max_transition);
    LoadSearch search;
    std::mutex lock;
    std::string base = options.runs + "/" + setup.cell + "/" + arc.related_pin + "_" + sense_name(arc.sense);
    size_t states = state_count(arc);

    run_jobs(2 * states, std::min<int>(options.workers, 2 * states), setup.cell + " load search",
             [&](size_t index, int) {
        Edge edge = index % 2 == 0 ? Edge::rise : Edge::fall;
        size_t state = index / 2;
        std::string dir = base + "/search_" + edge_name(edge) + "_" + std::to_string(state);
        prepare_char_folder(setup, dir);
        int runs = 0;
        auto transition = [&](double load) {
            std::string deck = "search_" + std::to_string(++runs);
            CharPoint point{slew, load, search_stop(slew, load), char_step(slew, load)};
            return simulate_points(setup, arc, state, edge, {point}, dir, deck)[0].transition;
        };
        double load = find_load_end(transition, target, 0.25e-12,
                                    setup.cell + " " + arc.related_pin + " to " + arc.pin + " with " +
                                        levels_text(run_levels(arc, state)) + " " + edge_name(edge));
        std::lock_guard<std::mutex> guard(lock);
        double& end = search.load_end[edge_index(edge)];
        end = std::min(end, load);
        search.runs += runs;
    });
    return search;
}

// Simulates the keys of one side state in fixed chunks, so that the decks do not depend
// on the worker count.
void simulate_grid(const CharSetup& setup, const ArcSpec& arc, size_t state, const CharOptions& options,
                   double load_end, const std::set<GridKey>& wanted, GridValues& values, int& decks,
                   double& seconds)
{
    double limit = setup.header.table_to_physical_slew(setup.header.max_transition);
    std::vector<std::pair<Edge, std::vector<GridKey>>> chunks;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::vector<GridKey> keys;
        for (const GridKey& key : wanted)
            if (std::get<0>(key) == edge_index(edge))
                keys.push_back(key);
        for (size_t start = 0; start < keys.size(); start += options.chunk)
            chunks.emplace_back(edge, std::vector<GridKey>(keys.begin() + start,
                                                           keys.begin() + std::min(keys.size(), start + options.chunk)));
    }

    std::string base = options.runs + "/" + setup.cell;
    for (int worker = 0; worker < options.workers; ++worker)
        prepare_char_folder(setup, base + "/w" + std::to_string(worker));
    int first_deck = decks;
    decks += static_cast<int>(chunks.size());
    std::mutex lock;
    double started = ngspice_core_seconds();
    run_jobs(chunks.size(), options.workers, setup.cell + " grid", [&](size_t index, int worker) {
        const auto& [edge, keys] = chunks[index];
        std::vector<CharPoint> points;
        for (const GridKey& key : keys) {
            double slew = setup.header.table_to_physical_slew(std::get<1>(key));
            double load = std::get<2>(key);
            points.push_back({slew, load, grid_stop(slew, load, load_end, limit), point_step(options, slew, load)});
        }
        std::string dir = base + "/w" + std::to_string(worker);
        std::string deck = arc.related_pin + "_" + sense_name(arc.sense) + "_" + std::to_string(state) + "_" +
                           edge_name(edge) + "_" + std::to_string(first_deck + index);
        std::vector<CharValues> results = simulate_points(setup, arc, state, edge, points, dir, deck);
        std::lock_guard<std::mutex> guard(lock);
        for (size_t n = 0; n < keys.size(); ++n)
            values[keys[n]] = results[n];
    });
    seconds += ngspice_core_seconds() - started;
}

// Axes of the committed table of the same arc.
Refinement given_axes(const CharSetup& setup, const ArcSpec& arc, const CharOptions& options)
{
    CellChar earlier = read_cell_char(options.axes_from, setup.cell, setup.header);
    Refinement grid;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const Table2D& delay = earlier.arc(arc.related_pin, arc.sense, edge, arc.when()).delay;
        std::vector<double> slews;
        for (double slew : delay.slew)
            slews.push_back(round_digits(setup.header.physical_to_table_slew(slew), 7));
        if (grid.slews.empty()) {
            grid.slews = slews;
            grid.loads = delay.load;
        } else if (delay.load != grid.loads || slews != grid.slews) {
            fail(options.axes_from, ": the rise and fall tables of ", arc.name(setup.cell), " have different axes");
        }
    }
    return grid;
}

}  // namespace

void check_char_options(const CharOptions& options)
{
    if (options.initial_points < 3 || options.max_points < options.initial_points)
        fail("characterise: ", options.initial_points, " initial and ", options.max_points,
             " most points an axis do not make a grid");
    if (options.workers < 1)
        fail("characterise: ", options.workers, " workers, at least 1 needed");
    if (options.chunk < 1)
        fail("characterise: chunks of ", options.chunk, " points a deck, at least 1 needed");
}

CellChar characterise_cell(const CharSetup& setup, const CharOptions& options, CellReport& report,
                           const std::set<std::string>& only)
{
    auto started = std::chrono::steady_clock::now();
    const KitHeader& header = setup.header;
    check_char_options(options);

    CellChar result;
    result.cell = setup.cell;
    result.corner = setup.corner;
    result.netlist_sha256 = setup.netlist_sha256;
    report.cell = setup.cell;

    std::vector<ArcSpec> arcs;
    std::set<std::string> unknown = only;
    for (const ArcSpec& arc : cell_arcs(setup.cell)) {
        std::string id = arc.related_pin + "/" + sense_name(arc.sense);
        unknown.erase(id);
        if (only.empty() || only.count(id))
            arcs.push_back(arc);
    }
    if (!unknown.empty())
        fail(setup.cell, ": no arc ", *unknown.begin(), " (arcs are given as RELATED/SENSE, A/positive_unate)");

    for (const ArcSpec& arc : arcs) {
        ArcGridReport arc_report;
        arc_report.arc = arc.name(setup.cell);
        size_t states = state_count(arc);

        std::vector<GridValues> state_values(states);
        GridValues values;
        std::map<GridKey, size_t> winners;
        int decks = 0;
        double load_end = 0;
        GridSimulator simulate = [&](const std::set<GridKey>& wanted, GridValues& into) {
            for (size_t state = 0; state < states; ++state) {
                std::set<GridKey> missing;
                for (const GridKey& key : wanted)
                    if (!state_values[state].count(key))
                        missing.insert(key);
                simulate_grid(setup, arc, state, options, load_end, missing, state_values[state], decks,
                              arc_report.grid_core_seconds);
            }
            keep_slowest(state_values, wanted, into, winners, arc_report.arc);
        };

        Refinement grid;
        if (options.axes_from.empty()) {
            LoadSearch search = search_load_end(setup, arc, options);
            arc_report.load_end_rise = search.load_end[0];
            arc_report.load_end_fall = search.load_end[1];
            arc_report.load_search_runs = search.runs;
            arc_report.load_end = axis_load_end(search.load_end[0], search.load_end[1]);
            load_end = arc_report.load_end;
            grid = refine_grid(initial_slew_axis(options.min_slew, header.max_transition, options.initial_points),
                               initial_load_axis(arc_report.load_end, options.initial_points), options, simulate,
                               values, arc_report.arc);
        } else {
            grid = given_axes(setup, arc, options);
            arc_report.load_end = grid.loads.back();
            load_end = arc_report.load_end;
            std::set<GridKey> wanted;
            for (int edge = 0; edge < 2; ++edge)
                for (double slew : grid.slews)
                    for (double load : grid.loads)
                        wanted.insert({edge, slew, load});
            simulate(wanted, values);
        }
        arc_report.slew_points = grid.slews.size();
        arc_report.load_points = grid.loads.size();
        arc_report.rounds = grid.rounds;
        arc_report.stopped_by_limit = grid.stopped_by_limit;
        arc_report.worst_error = grid.worst_error;
        arc_report.worst_at = grid.worst_at;
        arc_report.simulated_points = values.size();
        arc_report.table_points = 2 * grid.slews.size() * grid.loads.size();

        // tables
        std::vector<size_t> wins(states, 0);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            ArcTables tables;
            tables.key = {setup.cell, arc.related_pin, arc.pin, arc.sense, arc.when(), edge};
            tables.levels = waveform_levels;
            tables.level_time.resize(waveform_levels.size());
            std::vector<Table2D*> all = {&tables.delay, &tables.transition, &tables.t90, &tables.max_step};
            for (Table2D& table : tables.level_time)
                all.push_back(&table);
            for (Table2D* table : all) {
                for (double slew : grid.slews)
                    table->slew.push_back(header.table_to_physical_slew(slew));
                table->load = grid.loads;
            }
            for (double slew : grid.slews)
                for (double load : grid.loads) {
                    GridKey key{edge_index(edge), slew, load};
                    const CharValues& point = values.at(key);
                    tables.delay.value.push_back(point.delay);
                    tables.transition.value.push_back(point.transition);
                    tables.t90.value.push_back(point.t90);
                    if (point.level_times.size() != waveform_levels.size())
                        fail(arc_report.arc, ": ", point.level_times.size(), " level times at table slew ", ps(slew),
                             ", load ", ff(load));
                    for (size_t k = 0; k < waveform_levels.size(); ++k)
                        tables.level_time[k].value.push_back(point.level_times[k]);
                    tables.max_step.value.push_back(point_step(options, header.table_to_physical_slew(slew), load));
                    if (!arc.states.empty()) {
                        size_t winner = winners.at(key);
                        tables.state.push_back(levels_text(arc.states[winner]));
                        ++wins[winner];
                    }
                }
            result.arcs.push_back(std::move(tables));
        }
        if (!arc.states.empty())
            for (size_t state = 0; state < states; ++state)
                arc_report.kept.emplace_back(levels_text(arc.states[state]), wins[state]);
        report.arcs.push_back(arc_report);

        if (options.halving) {
            report.halving.push_back(halving_run(setup, arc, grid.slews, load_end, options));
            const HalvingRun& run = report.halving.back();
            std::cerr << run.arc << ": step halving at the grid corners, worst " << ps(run.worst_change) << " ("
                      << run.worst_relative * 100 << "%) at " << run.worst_at << ", level times worst "
                      << ps(run.level_worst_change) << " (" << run.level_worst_relative * 100 << "%) at "
                      << run.level_worst_at << (run.passed ? ", pass" : ", FAIL") << "\n";
        }
    }

    // input pins
    std::set<std::string> inputs;
    for (const ArcSpec& arc : arcs)
        inputs.insert(arc.related_pin);
    std::string dir = options.runs + "/" + setup.cell + "/pins";
    prepare_char_folder(setup, dir);
    for (const std::string& pin : inputs) {
        double capacitance = pin_capacitance_charge(setup, pin, options.pin_slew, dir);
        result.pin_cap.emplace_back(pin, capacitance);
        report.pin_cap.emplace_back(pin, capacitance);
    }

    // output pins
    std::set<std::string> outputs;
    for (const ArcSpec& arc : arcs)
        outputs.insert(arc.pin);
    for (const std::string& pin : outputs) {
        OutputCapacitance capacitance = output_capacitance_swing(setup, pin, dir);
        result.output_cap.emplace_back(pin, capacitance.value());
        report.output_cap.push_back(capacitance);
    }

    report.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return result;
}

// step halving

double halving_ratio(double coarse, double fine)
{
    if (!std::isfinite(coarse) || !std::isfinite(fine))
        fail("step halving: a figure is not a number");
    return std::abs(coarse - fine) / std::max(1e-3 * std::abs(fine), 0.1e-12);
}

HalvingRun halving_run(const CharSetup& setup, const ArcSpec& arc, const std::vector<double>& table_slews,
                       double load_end, const CharOptions& options)
{
    const KitHeader& header = setup.header;
    if (table_slews.size() < 2 || !(load_end > 0))
        fail(arc.name(setup.cell), ": step halving needs a grid");
    double limit = header.table_to_physical_slew(header.max_transition);
    std::vector<CharPoint> coarse, fine;
    for (double table_slew : {table_slews.front(), table_slews.back()})
        for (double load : {0.0, load_end}) {
            double slew = header.table_to_physical_slew(table_slew);
            double step = point_step(options, slew, load);
            double stop = grid_stop(slew, load, load_end, limit);
            coarse.push_back({slew, load, stop, step});
            fine.push_back({slew, load, stop, step / 2});
        }

    // every state, edge and step in its own deck
    size_t states = state_count(arc);
    std::vector<std::vector<CharValues>> results(states * 4);
    std::string base = options.runs + "/" + setup.cell + "/halving_" + arc.related_pin + "_" + sense_name(arc.sense);
    run_jobs(results.size(), options.workers, setup.cell + " step halving", [&](size_t index, int) {
        size_t state = index / 4;
        Edge edge = index % 2 == 0 ? Edge::rise : Edge::fall;
        bool half = (index / 2) % 2 == 1;
        std::string dir = base + "/r" + std::to_string(index);
        prepare_char_folder(setup, dir);
        results[index] = simulate_points(setup, arc, state, edge, half ? fine : coarse, dir,
                                         std::string("halving_") + edge_name(edge) + (half ? "_half" : ""));
    });

    HalvingRun run;
    run.arc = arc.name(setup.cell);
    for (const CharPoint& point : coarse)
        run.largest_step = std::max(run.largest_step, point.step);
    run.worst_ratio = -1;
    run.level_worst_ratio = -1;
    auto fine_ps = [](double seconds) {
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, "%.7g ps", seconds * 1e12);
        return std::string(buffer);
    };
    for (size_t state = 0; state < states; ++state)
        for (int e = 0; e < 2; ++e)
            for (size_t p = 0; p < coarse.size(); ++p) {
                const CharValues& a = results[4 * state + e][p];
                const CharValues& b = results[4 * state + 2 + e][p];
                auto compare = [&](double x, double y, const std::string& name, bool level) {
                    double ratio = halving_ratio(x, y);
                    double& worst = level ? run.level_worst_ratio : run.worst_ratio;
                    if (ratio > worst) {
                        worst = ratio;
                        (level ? run.level_worst_change : run.worst_change) = std::abs(x - y);
                        (level ? run.level_worst_relative : run.worst_relative) = std::abs(x - y) / std::abs(y);
                        std::string with = states > 1 ? " with " + levels_text(run_levels(arc, state)) : "";
                        (level ? run.level_worst_at : run.worst_at) =
                            std::string(e == 0 ? "rise" : "fall") + " " + name + with + ", input " +
                            ps(coarse[p].slew) + ", load " + ff(coarse[p].load) + ", step " + ps(coarse[p].step) +
                            (level ? ": " + fine_ps(x) + " against " + fine_ps(y) + " at half the step" : "");
                    }
                };
                compare(a.delay, b.delay, "delay", false);
                compare(a.transition, b.transition, "transition", false);
                compare(a.t90, b.t90, "t90", false);
                if (a.level_times.size() != waveform_levels.size() || b.level_times.size() != waveform_levels.size())
                    fail(run.arc, ": step halving without the level times");
                for (size_t k = 0; k < waveform_levels.size(); ++k)
                    compare(a.level_times[k], b.level_times[k], "level " + number(waveform_levels[k]), true);
            }
    run.passed = run.worst_ratio <= 1 && run.level_worst_ratio <= 1;
    return run;
}

// table comparison

TableChange compare_tables(const CellChar& reference, const CellChar& other)
{
    if (reference.arcs.size() != other.arcs.size())
        fail(other.cell, ": ", other.arcs.size(), " arc-edges against ", reference.arcs.size(), " in the reference");
    auto has_levels = [](const CellChar& cell) {
        return !cell.output_cap.empty() && std::all_of(cell.arcs.begin(), cell.arcs.end(),
                                                       [](const ArcTables& arc) { return !arc.levels.empty(); });
    };
    TableChange change;
    change.levels_compared = has_levels(reference) && has_levels(other);
    auto count = [](FigureChange& figures, double ratio, const std::function<std::string()>& where) {
        ++figures.figures;
        if (ratio > 0)
            ++figures.changed;
        if (ratio > 1)
            ++figures.over;
        if (figures.figures == 1 || ratio > figures.worst_ratio) {
            figures.worst_ratio = ratio;
            figures.worst_at = where();
        }
    };
    auto compare = [&](const ArcKey& key, const std::string& name, const Table2D& a, const Table2D& b,
                       FigureChange& figures) {
        if (a.slew != b.slew || a.load != b.load || a.value.size() != b.value.size())
            fail(key.name(), ": the ", name, " tables have different axes");
        for (size_t i = 0; i < a.slew.size(); ++i)
            for (size_t j = 0; j < a.load.size(); ++j)
                count(figures, halving_ratio(b.at(i, j), a.at(i, j)), [&] {
                    return key.name() + " " + name + " at " + ps(a.slew[i]) + ", " + ff(a.load[j]) + ": " +
                           ps(a.at(i, j)) + " against " + ps(b.at(i, j));
                });
    };

    for (const ArcTables& base : reference.arcs) {
        const ArcKey& key = base.key;
        const ArcTables& next = other.arc(key.related_pin, key.sense, key.edge, key.when);
        compare(key, "delay", base.delay, next.delay, change);
        compare(key, "transition", base.transition, next.transition, change);
        compare(key, "t90", base.t90, next.t90, change);
        if (!change.levels_compared)
            continue;
        if (base.levels != next.levels || base.level_time.size() != next.level_time.size())
            fail(key.name(), ": the two sides have different levels");
        for (size_t k = 0; k < base.levels.size(); ++k)
            compare(key, "level " + number(base.levels[k]), base.level_time[k], next.level_time[k], change.levels);
    }
    if (change.figures == 0)
        fail(reference.cell, ": no table to compare");

    if (change.levels_compared)
        for (const auto& [pin, value] : reference.output_cap) {
            double next = other.output_capacitance(pin);
            count(change.output_cap, std::abs(next - value) / (1e-3 * value), [&, pin = pin, value = value] {
                return reference.cell + " " + pin + ": " + ff(value) + " against " + ff(next);
            });
        }
    return change;
}

// command

namespace {

std::string join(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

// A file's first line names the options that shape its numbers, so the full run and a
// rerun on the committed grid (--axes-from) write the same line.
std::string generator_of(const CharSetup& setup, const CharOptions& options, const std::string& netlists,
                         const std::string& arc)
{
    std::string text = "numpisheet characterise --kit " + setup.kit + " --corner " + setup.corner + " --cell " +
                       setup.cell + " --arc " + arc + " --netlists " + netlists;
    if (options.fixed_step > 0)
        text += " --step " + number(options.fixed_step);
    CharOptions defaults;
    if (options.initial_points != defaults.initial_points)
        text += " --initial-points " + std::to_string(options.initial_points);
    if (options.max_points != defaults.max_points)
        text += " --max-points " + std::to_string(options.max_points);
    return text;
}

std::string report_text(const std::string& command, const std::vector<CellReport>& cells, const CharSetup& first,
                        const CharOptions& options, double seconds, double core_seconds)
{
    std::set<std::string> kinds;
    for (const CellReport& cell : cells)
        kinds.insert(cell_kind(cell.cell));
    std::string names;
    for (const std::string& kind : kinds)
        names += (names.empty() ? "" : ", ") + kind;

    std::ostringstream text;
    text << "Characterisation of " << names << " at " << first.corner << "\n";
    text << "Generated by: " << command << "\n\n";

    text << "Each table comes from our own ngspice runs of the cell's extracted netlist, driven by a\n"
            "linear ramp through the input's 20-80 slew and loaded with a lumped capacitor. The slew axis\n"
            "runs from 10 ps to the header's default_max_transition in table units, and the load axis from\n"
            "0 to the load at which our own output transition reaches that limit at the slowest input,\n"
            "taken for the weaker edge and the slowest side state and rounded down to three digits.\n";
    if (options.axes_from.empty())
        text << "The grid was refined as described below.\n";
    else
        text << "The grids are those of the tables in " << options.axes_from << ", simulated again without\n"
                "refinement.\n";
    if (options.fixed_step > 0)
        text << "Every point ran with a fixed " << ps(options.fixed_step) << " maximum step.\n\n";
    else
        text << "The maximum step of each point is 2.5 ps x min(1, max(0.5, slew / 400 ps)) x\n"
                "max(1, slew / 2.5 ns) x (1 + min(1, slew / 100 ps) x load / 250 fF), from its physical\n"
                "input slew and load.\n\n";

    bool halving = false;
    for (const CellReport& cell : cells)
        halving = halving || !cell.halving.empty();
    if (halving) {
        text << "Step halving\n\n";
        text << "Each arc's four grid corners (fastest and slowest input, no load and the axis end) are run\n"
                "again at half their step, both edges and every side state. A run passes when no delay,\n"
                "transition, t90 or level time moves by more than 0.1% or 0.1 ps. Inputs are physical 20-80\n"
                "times. The first table gives the delay, transition and t90, the second the level times.\n\n";
        text << "arc                                                   largest step  worst change  relative  result  at\n";
        for (const CellReport& cell : cells)
            for (const HalvingRun& run : cell.halving) {
                char line[600];
                std::snprintf(line, sizeof line, "%-53s %-13s %-13s %-9s %-7s %s\n", run.arc.c_str(),
                              ps(run.largest_step).c_str(), ps(run.worst_change).c_str(),
                              format("%.3f%%", run.worst_relative * 100).c_str(),
                              run.worst_ratio <= 1 ? "pass" : "FAIL", run.worst_at.c_str());
                text << line;
            }
        text << "\n";

        text << "A level time runs from the input's 50% to the output's first crossing of a fraction of its\n"
                "swing, at ";
        for (size_t k = 0; k < waveform_levels.size(); ++k)
            text << (k == 0 ? "" : k + 1 == waveform_levels.size() ? " and " : ", ") << number(waveform_levels[k]);
        text << ".\n\n";
        text << "arc                                                   worst change  relative  result  at\n";
        for (const CellReport& cell : cells)
            for (const HalvingRun& run : cell.halving) {
                char line[600];
                std::snprintf(line, sizeof line, "%-53s %-13s %-9s %-7s %s\n", run.arc.c_str(),
                              ps(run.level_worst_change).c_str(),
                              format("%.3f%%", run.level_worst_relative * 100).c_str(),
                              run.level_worst_ratio <= 1 ? "pass" : "FAIL", run.level_worst_at.c_str());
                text << line;
            }
        text << "\n";
    }

    if (options.axes_from.empty()) {
        text << "Load axis\n\n";
        text << "arc                                                   rise end     fall end     axis end     search runs\n";
        for (const CellReport& cell : cells)
            for (const ArcGridReport& arc : cell.arcs) {
                char line[400];
                std::snprintf(line, sizeof line, "%-53s %-12s %-12s %-12s %d\n", arc.arc.c_str(),
                              ff(arc.load_end_rise).c_str(), ff(arc.load_end_fall).c_str(),
                              ff(arc.load_end).c_str(), arc.load_search_runs);
                text << line;
            }
        text << "\n";

        text << "Grid refinement\n\n";
        text << "An interval gains its midpoint while the simulated delay, transition or t90 there differs\n"
                "from the linear interpolation by more than "
             << format("%g%%", options.tolerance * 100) << " at any point of the other axis, on either edge.\n"
             << "Each axis starts with " << options.initial_points << " points and holds at most "
             << options.max_points << ". \"worst left\" is the worst midpoint error of the last round,\n"
                "and \"simulated\" counts every point run, midpoints included, once for all side states.\n\n";
        text << "arc                                                   slews  loads  rounds  simulated  worst left  result\n";
        for (const CellReport& cell : cells)
            for (const ArcGridReport& arc : cell.arcs) {
                char line[400];
                std::snprintf(line, sizeof line, "%-53s %-6zu %-6zu %-7d %-10zu %-11s %s\n", arc.arc.c_str(),
                              arc.slew_points, arc.load_points, arc.rounds, arc.simulated_points,
                              format("%.3f%%", arc.worst_error * 100).c_str(),
                              arc.stopped_by_limit ? "stopped by the point limit" : "converged");
                text << line;
                text << "    worst at " << arc.worst_at << "\n";
            }
        text << "\n";
    }

    bool states = false;
    for (const CellReport& cell : cells)
        for (const ArcGridReport& arc : cell.arcs)
            states = states || !arc.kept.empty();
    if (states) {
        text << "Side states\n\n";
        text << "Where an arc has several states of its other inputs, every one is simulated and the one with\n"
                "the largest delay is kept at each grid point, with its own transition, t90 and level times.\n\n";
        text << "arc                                                   state      points kept\n";
        for (const CellReport& cell : cells)
            for (const ArcGridReport& arc : cell.arcs)
                for (const auto& [state, count] : arc.kept) {
                    char line[400];
                    std::snprintf(line, sizeof line, "%-53s %-10s %zu of %zu\n", arc.arc.c_str(), state.c_str(),
                                  count, arc.table_points);
                    text << line;
                }
        text << "\n";
    }

    text << "Input pin capacitance\n\n";
    text << "Charge over swing on the driven pin at a " << ps(CharOptions().pin_slew)
         << " input 20-80 time and no load, both edges averaged.\n\n";
    for (const CellReport& cell : cells)
        for (const auto& [pin, value] : cell.pin_cap)
            text << "  " << cell.cell << " " << pin << "  " << ff(value) << "\n";
    text << "\n";

    text << "Output pin capacitance\n\n";
    text << "Charge over the swing: a source sweeps the output pin from ground to the supply in 10 ps and\n"
            "in 40 ps, with the other inputs in the first side state of the pin's first arc and the related\n"
            "input static at the level that drives the output low, then high. The static current cancels\n"
            "between the two rates. The tables take the mean of the two states.\n\n";
    text << "cell                        pin  output low   output high  mean\n";
    for (const CellReport& cell : cells)
        for (const OutputCapacitance& output : cell.output_cap) {
            char line[400];
            std::snprintf(line, sizeof line, "%-27s %-4s %-12s %-12s %s\n", cell.cell.c_str(), output.pin.c_str(),
                          ff(output.low).c_str(), ff(output.high).c_str(), ff(output.value()).c_str());
            text << line;
        }
    text << "\n";

    text << "Cost\n\n";
    text << "ngspice time of the grid runs (every side state, one core a run) over the table points\n"
            "(grid points times the two edges).\n\n";
    text << "arc                                                   table points  core-s   core-s a point\n";
    double total_seconds = 0;
    size_t total_points = 0;
    for (const CellReport& cell : cells)
        for (const ArcGridReport& arc : cell.arcs) {
            char line[400];
            std::snprintf(line, sizeof line, "%-53s %-13zu %-8.0f %.3f\n", arc.arc.c_str(), arc.table_points,
                          arc.grid_core_seconds, arc.grid_core_seconds / arc.table_points);
            text << line;
            total_seconds += arc.grid_core_seconds;
            total_points += arc.table_points;
        }
    char line[400];
    std::snprintf(line, sizeof line, "%-53s %-13zu %-8.0f %.3f\n", "all", total_points, total_seconds,
                  total_seconds / total_points);
    text << line << "\n";

    text << "Run time\n\n";
    for (const CellReport& cell : cells)
        text << "  " << cell.cell << "  " << format("%.0f s", cell.seconds) << "\n";
    text << "  whole command  " << format("%.0f s", seconds) << " on " << options.workers
         << " ngspice processes of one thread, " << format("%.0f", core_seconds) << " ngspice core-seconds\n";
    return text.str();
}

int run_characterise(const std::vector<std::string>& words)
{
    Args args(words, {"no-halving"}, {"arc", "axes-from", "cell", "corner", "decks", "initial-points", "kit", "max-points", "netlists", "out", "report", "runs", "step", "workers"});
    auto started = std::chrono::steady_clock::now();
    std::string kit = args.get("kit", "sky130");
    std::string corner = args.get("corner");
    std::vector<std::string> cells = args.list("cell");
    if (cells.empty())
        fail("option --cell is required");
    std::vector<std::string> arc_list = args.list("arc");
    std::set<std::string> only(arc_list.begin(), arc_list.end());
    std::string netlists = args.get("netlists", "build/extracted");
    std::string out = args.get("out");
    std::string decks = args.get("decks", "decks");

    CharOptions options;
    options.runs = args.get("runs", "build/char");
    options.workers = args.get_int("workers", 1);
    options.initial_points = args.get_int("initial-points", options.initial_points);
    options.max_points = args.get_int("max-points", options.max_points);
    options.axes_from = args.get("axes-from", "");
    options.fixed_step = args.has("step") ? args.get_double("step", 0) : 0;
    options.halving = !args.has("no-halving");
    if (args.has("step") && !(options.fixed_step > 0))
        fail("option --step needs a positive time");
    check_char_options(options);

    std::string command = "numpisheet characterise " + join(words);
    std::vector<CellReport> reports;
    CharSetup first;
    bool halving_failed = false;
    for (const std::string& cell : cells) {
        CharSetup setup = make_char_setup(kit, corner, cell, netlists, decks);
        if (reports.empty())
            first = setup;
        CellReport report;
        CellChar tables = characterise_cell(setup, options, report, only);

        // an arc whose halving failed is not written
        std::set<std::string> failed;
        for (const HalvingRun& run : report.halving)
            if (!run.passed) {
                failed.insert(run.arc);
                halving_failed = true;
                std::cerr << run.arc << ": step halving failed (" << ps(run.worst_change) << " at " << run.worst_at
                          << "; level times " << ps(run.level_worst_change) << " at " << run.level_worst_at
                          << "); its table is not written\n";
            }
        for (const ArcSpec& arc : cell_arcs(cell)) {
            std::string id = arc.related_pin + "/" + sense_name(arc.sense);
            if ((!only.empty() && !only.count(id)) || failed.count(arc.name(cell)))
                continue;
            CellChar part;
            part.cell = tables.cell;
            part.corner = tables.corner;
            part.netlist_sha256 = tables.netlist_sha256;
            for (const ArcTables& table : tables.arcs)
                if (table.key.related_pin == arc.related_pin && table.key.sense == arc.sense)
                    part.arcs.push_back(table);
            part.pin_cap.emplace_back(arc.related_pin, tables.capacitance(arc.related_pin));
            part.output_cap.emplace_back(arc.pin, tables.output_capacitance(arc.pin));
            std::string path = out + "/" + char_file_name(cell, arc.related_pin, arc.sense);
            write_char_csv(path, part, setup.header, generator_of(setup, options, netlists, id));
            std::cout << path << "\n";
        }
        for (const ArcGridReport& arc : report.arcs) {
            std::cout << arc.arc << ": " << arc.slew_points << " slews by " << arc.load_points
                      << " loads, load axis to " << ff(arc.load_end) << "\n";
            if (arc.stopped_by_limit)
                std::cout << arc.arc << ": grid refinement stopped at " << options.max_points << " points an axis with "
                          << format("%.3f%%", arc.worst_error * 100) << " left at " << arc.worst_at << "\n";
        }
        std::cout << cell << ": " << format("%.0f s", report.seconds) << "\n";
        reports.push_back(report);
    }

    if (args.has("report")) {
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        write_file(args.get("report"), report_text(command, reports, first, options, seconds, ngspice_core_seconds()));
    }
    if (halving_failed)
        fail("step halving failed on at least one arc; see above");
    return 0;
}

int run_compare_tables(const std::vector<std::string>& words)
{
    Args args(words, {}, {"cell", "corner", "from", "kit", "to"});
    std::string kit = args.get("kit", "sky130");
    std::string corner = args.get("corner");
    std::vector<std::string> cells = args.list("cell");
    if (cells.empty())
        fail("option --cell is required");
    int over = 0;
    std::cout << "Each delay, transition, t90 and level time of " << args.get("to") << " against " << args.get("from")
              << ", as a share of 0.1% or 0.1 ps, at physical input slews, and each output capacitance as a share "
                 "of 0.1%\n";
    for (const std::string& cell : cells) {
        KitHeader header = load_kit_header(kit, library_of_cell(cell), corner);
        CellChar from = read_cell_tables(args.get("from"), cell, header);
        CellChar to = read_cell_tables(args.get("to"), cell, header);
        TableChange change = compare_tables(from, to);
        auto line = [](const FigureChange& figures) {
            return std::to_string(figures.figures) + " figures, " + std::to_string(figures.changed) + " changed, " +
                   std::to_string(figures.over) + " past the allowance, worst " +
                   format("%.3f", figures.worst_ratio) + " at " + figures.worst_at;
        };
        std::cout << cell << ": " << line(change) << "\n";
        if (change.levels_compared) {
            std::cout << cell << " level times: " << line(change.levels) << "\n";
            std::cout << cell << " output capacitance: " << line(change.output_cap) << "\n";
        } else {
            std::cout << cell << ": level times and output capacitance not compared, "
                      << (from.output_cap.empty() ? args.get("from") : args.get("to")) << " has none\n";
        }
        over += change.over > 0 || change.levels.over > 0 || change.output_cap.over > 0;
    }
    return over ? 1 : 0;
}

const bool registered_compare = register_command(
    "compare-tables", "figures of two characterisations against 0.1% or 0.1 ps (--cell C --from DIR --to DIR)",
    run_compare_tables);

const bool registered = register_command(
    "characterise", "tables of delay, transition, t90 and level times, and pin capacitances, from ngspice",
    run_characterise);

}  // namespace

}  // namespace numpisheet
