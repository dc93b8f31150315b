#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "cli.hpp"
#include "csv.hpp"
#include "driver.hpp"
#include "error.hpp"
#include "spice.hpp"

namespace numpisheet {

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

const char* sense_name(Sense sense)
{
    return sense == Sense::positive ? "positive_unate" : "negative_unate";
}

Edge parse_edge(const std::string& text)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    fail("'", text, "' is not an edge (rise or fall)");
}

Sense parse_sense(const std::string& text)
{
    if (text == "positive_unate")
        return Sense::positive;
    if (text == "negative_unate")
        return Sense::negative;
    fail("'", text, "' is not a timing sense (positive_unate or negative_unate)");
}

std::string ArcKey::name() const
{
    std::string text = cell + "/" + related_pin + "/" + pin + "/" + sense_name(sense);
    if (!when.empty())
        text += "[" + when + "]";
    return text + "/" + edge_name(edge);
}

namespace {

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

// context() names the table in an error
template <class Context>
void check_axis(const std::vector<double>& axis, const char* name, const Context& context)
{
    if (axis.size() < 2)
        fail(context(), ": the ", name, " axis has ", axis.size(), " points, at least 2 are needed");
    for (size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            fail(context(), ": the ", name, " axis holds a value that is not a number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            fail(context(), ": the ", name, " axis is not strictly increasing at point ", i);
    }
}

template <class Context>
void check_table_in(const Table2D& table, const Context& context)
{
    check_axis(table.slew, "slew", context);
    check_axis(table.load, "load", context);
    if (table.value.size() != table.slew.size() * table.load.size())
        fail(context(), ": the table holds ", table.value.size(), " values for ", table.slew.size(),
             " slews by ", table.load.size(), " loads");
    for (double value : table.value)
        if (!std::isfinite(value))
            fail(context(), ": the table holds a value that is not a number");
}

void check_table(const Table2D& table, const std::string& context)
{
    check_table_in(table, [&] { return context; });
}

// Index of the interval [axis[i], axis[i+1]] holding query, which lies inside the axis
size_t interval(const std::vector<double>& axis, double query)
{
    size_t upper = std::upper_bound(axis.begin(), axis.end(), query) - axis.begin();
    return std::min(upper == 0 ? 0 : upper - 1, axis.size() - 2);
}

}  // namespace

double Table2D::at(size_t slew_index, size_t load_index) const
{
    if (slew_index >= slew.size() || load_index >= load.size() ||
        value.size() != slew.size() * load.size())
        fail("table point (", slew_index, ", ", load_index, ") is outside a ", slew.size(), " by ",
             load.size(), " table of ", value.size(), " values");
    return value[slew_index * load.size() + load_index];
}

namespace {

// Range check and bilinear interpolation; context() names the table in an error.
template <class Context>
double interpolate_in(const Table2D& table, double slew_query, double load_query, const Context& context)
{
    const std::vector<double>& slew = table.slew;
    const std::vector<double>& load = table.load;

    // range, in ps and fF
    if (!(slew_query >= slew.front() && slew_query <= slew.back()))
        fail(context(), ": input slew ", format("%.6g", slew_query * 1e12),
             " ps is outside the slew axis ", format("%.6g", slew.front() * 1e12), " to ",
             format("%.6g", slew.back() * 1e12), " ps");
    if (!(load_query >= load.front() && load_query <= load.back()))
        fail(context(), ": load ", format("%.6g", load_query * 1e15),
             " fF is outside the load axis ", format("%.6g", load.front() * 1e15), " to ",
             format("%.6g", load.back() * 1e15), " fF");

    // bilinear
    size_t i = interval(slew, slew_query);
    size_t j = interval(load, load_query);
    double u = (slew_query - slew[i]) / (slew[i + 1] - slew[i]);
    double v = (load_query - load[j]) / (load[j + 1] - load[j]);
    return (1 - u) * (1 - v) * table.at(i, j) + (1 - u) * v * table.at(i, j + 1) + u * (1 - v) * table.at(i + 1, j) +
           u * v * table.at(i + 1, j + 1);
}

std::string table_context(const ArcKey& arc, const char* table) { return arc.name() + " " + table; }

}  // namespace

double Table2D::lookup(double slew_query, double load_query, const std::string& context) const
{
    check_table(*this, context);
    return interpolate_in(*this, slew_query, load_query, [&] { return context; });
}

double Table2D::lookup(double slew_query, double load_query, const ArcKey& arc, const char* table) const
{
    check(arc, table);
    return interpolate(slew_query, load_query, arc, table);
}

void Table2D::check(const ArcKey& arc, const char* table) const
{
    check_table_in(*this, [&] { return table_context(arc, table); });
}

double Table2D::interpolate(double slew_query, double load_query, const ArcKey& arc, const char* table) const
{
    return interpolate_in(*this, slew_query, load_query, [&] { return table_context(arc, table); });
}

const ArcTables& CellChar::arc(const std::string& related_pin, Sense sense, Edge edge,
                               const std::string& when) const
{
    const ArcTables* match = nullptr;
    for (const ArcTables& tables : arcs) {
        const ArcKey& key = tables.key;
        if (key.related_pin != related_pin || key.sense != sense || key.edge != edge || key.when != when)
            continue;
        if (match)
            fail(cell, ": arc ", related_pin, "/", sense_name(sense), when.empty() ? "" : "[",
                 when, when.empty() ? "" : "]", "/", edge_name(edge), " is ambiguous (output pins ",
                 match->key.pin, " and ", key.pin, ")");
        match = &tables;
    }
    if (!match)
        fail(cell, ": no arc from ", related_pin, " ", sense_name(sense),
             when.empty() ? "" : " when ", when, " with the output edge ", edge_name(edge));
    return *match;
}

std::string ArcTables::state_near(double slew_query, double load_query) const
{
    if (state.empty())
        return "";
    const Table2D& grid = delay;
    if (state.size() != grid.slew.size() * grid.load.size() || grid.slew.size() < 2 || grid.load.size() < 2)
        fail(key.name(), ": ", state.size(), " side states on a ", grid.slew.size(), " by ", grid.load.size(),
             " table");
    double slew_span = std::log(grid.slew.back() / grid.slew.front());
    double load_span = grid.load.back() - grid.load.front();
    double best = INFINITY;
    size_t best_index = 0;
    for (size_t i = 0; i < grid.slew.size(); ++i)
        for (size_t j = 0; j < grid.load.size(); ++j) {
            double u = std::log(slew_query / grid.slew[i]) / slew_span;
            double v = (load_query - grid.load[j]) / load_span;
            double distance = u * u + v * v;
            if (distance < best) {
                best = distance;
                best_index = i * grid.load.size() + j;
            }
        }
    return state[best_index];
}

double CellChar::capacitance(const std::string& pin) const
{
    for (const auto& [name, value] : pin_cap)
        if (name == pin)
            return value;
    fail(cell, ": no capacitance for pin ", pin);
}

double CellChar::output_capacitance(const std::string& pin) const
{
    for (const auto& [name, value] : output_cap)
        if (name == pin)
            return value;
    fail(cell, ": no output capacitance for pin ", pin);
}

namespace {

enum class Kind { delay, transition, t90 };

const char* table_name(Kind kind, Edge edge)
{
    static const char* names[3][2] = {{"cell_rise", "cell_fall"},
                                      {"rise_transition", "fall_transition"},
                                      {"rise_t90", "fall_t90"}};
    return names[static_cast<int>(kind)][edge == Edge::rise ? 0 : 1];
}

bool parse_table_name(const std::string& text, Kind& kind, Edge& edge)
{
    for (Kind k : {Kind::delay, Kind::transition, Kind::t90})
        for (Edge e : {Edge::rise, Edge::fall})
            if (text == table_name(k, e)) {
                kind = k;
                edge = e;
                return true;
            }
    return false;
}

const Table2D& table_of(const ArcTables& arc, Kind kind)
{
    return kind == Kind::delay ? arc.delay : kind == Kind::transition ? arc.transition : arc.t90;
}

Table2D& table_of(ArcTables& arc, Kind kind)
{
    return kind == Kind::delay ? arc.delay : kind == Kind::transition ? arc.transition : arc.t90;
}

// (related_pin, pin, sense, when) names an arc in the file; edge picks half of its six tables
using ArcId = std::tuple<std::string, std::string, int, std::string>;

ArcId arc_id(const ArcKey& key)
{
    return {key.related_pin, key.pin, static_cast<int>(key.sense), key.when};
}

void check_units(const KitHeader& header, const std::string& path)
{
    if (!(header.time_unit > 0 && header.cap_unit > 0 && header.slew_derate > 0))
        fail(path, ": the kit header ", header.file, " has no time unit, capacitance unit or slew derate");
}

void check_field(const std::string& text, const std::string& what, const std::string& context)
{
    if (text.find_first_of(",\n\r") != std::string::npos)
        fail(context, ": ", what, " '", text, "' holds a comma or a line break");
}

std::string library_prefix(const std::string& name)
{
    size_t separator = name.find("__");
    return separator == std::string::npos ? "" : name.substr(0, separator);
}

// A CSV from one corner or library must not be read with the units of another.
void check_header_matches(const std::string& path, const std::string& cell,
                          const std::string& corner, const KitHeader& header)
{
    if (!header.operating_conditions.empty() && corner != header.operating_conditions)
        fail(path, ": corner ", corner, " differs from the kit header's ",
             header.operating_conditions, " (", header.file, ")");
    if (!header.library.empty() && library_prefix(cell) != library_prefix(header.library))
        fail(path, ": cell ", cell, " is not in library ", header.library, " (", header.file, ")");
}

const char* levels_record(Edge edge) { return edge == Edge::rise ? "rise_levels" : "fall_levels"; }

// context() names the levels in an error
template <class Context>
void check_levels(const std::vector<double>& levels, const Context& context)
{
    if (levels.size() != waveform_levels.size())
        fail(context(), ": ", levels.size(), " levels, ", waveform_levels.size(), " expected");
    for (size_t k = 0; k < levels.size(); ++k) {
        if (!(levels[k] > 0 && levels[k] < 1))
            fail(context(), ": level ", format("%.7g", levels[k]), " is not between 0 and 1");
        if (k > 0 && !(levels[k] > levels[k - 1]))
            fail(context(), ": level ", format("%.7g", levels[k]), " does not follow ",
                 format("%.7g", levels[k - 1]), " upwards");
    }
}

// One point's crossing times, earliest level first; context() names the point in an error.
template <class Context>
void check_level_times(const std::vector<double>& times, const std::vector<double>& levels, double unit,
                       const Context& context)
{
    for (size_t k = 1; k < times.size(); ++k)
        if (!(times[k] > times[k - 1]))
            fail(context(), ": the time at level ", format("%.7g", levels[k]), " (", format("%.7g", times[k] / unit),
                 ") is not later than at level ", format("%.7g", levels[k - 1]), " (",
                 format("%.7g", times[k - 1] / unit), ")");
}

}  // namespace

void write_char_csv(const std::string& path, const CellChar& cell, const KitHeader& header,
                    const std::string& generator)
{
    check_units(header, path);
    check_header_matches(path, cell.cell, cell.corner, header);
    check_field(generator, "generator", path);
    check_field(cell.cell, "cell", path);
    check_field(cell.corner, "corner", path);
    check_field(cell.netlist_sha256, "netlist_sha256", path);
    if (cell.cell.empty() || cell.corner.empty())
        fail(path, ": cell or corner name is empty");

    std::ostringstream text;
    text << "# generated by: " << generator << "; rerun that command instead of editing this file\n";
    text << "cell," << cell.cell << "\n";
    text << "corner," << cell.corner << "\n";
    text << "netlist_sha256," << cell.netlist_sha256 << "\n";

    std::vector<std::pair<std::string, double>> caps = cell.pin_cap;
    std::sort(caps.begin(), caps.end());
    for (const auto& [pin, value] : caps) {
        check_field(pin, "pin", path);
        if (!std::isfinite(value))
            fail(path, ": capacitance of pin ", pin, " is not a number");
        text << "capacitance," << pin << "," << format("%.7g", value / header.cap_unit) << "\n";
    }

    // levels and output capacitance go together: a file has both or, written before them, neither
    const std::vector<double>& levels = cell.arcs.empty() ? waveform_levels : cell.arcs.front().levels;
    bool with_levels = !cell.arcs.empty() && !levels.empty();
    for (const ArcTables& arc : cell.arcs)
        if (arc.levels != levels)
            fail(path, ": arc ", arc.key.name(), " has other levels than ", cell.arcs.front().key.name());
    std::set<std::string> outputs;
    for (const ArcTables& arc : cell.arcs)
        outputs.insert(arc.key.pin);
    std::vector<std::pair<std::string, double>> output_caps = cell.output_cap;
    std::sort(output_caps.begin(), output_caps.end());
    if (with_levels) {
        check_levels(levels, [&] { return path + ": levels"; });
        text << "levels";
        for (double level : levels)
            text << "," << format("%.7g", level);
        text << "\n";
        for (const std::string& pin : outputs)
            if (std::none_of(output_caps.begin(), output_caps.end(), [&](const auto& cap) { return cap.first == pin; }))
                fail(path, ": no output capacitance of pin ", pin);
    } else if (!output_caps.empty()) {
        fail(path, ": output capacitance without levels");
    }
    for (size_t n = 0; n < output_caps.size(); ++n) {
        const auto& [pin, value] = output_caps[n];
        check_field(pin, "output pin", path);
        if (!outputs.count(pin))
            fail(path, ": output capacitance of pin ", pin, ", which no arc of the file drives");
        if (n > 0 && output_caps[n - 1].first == pin)
            fail(path, ": output capacitance of pin ", pin, " is given twice");
        if (!(value > 0) || !std::isfinite(value))
            fail(path, ": output capacitance of pin ", pin, " is ", value, " F");
        text << "output_capacitance," << pin << "," << format("%.7g", value / header.cap_unit) << "\n";
    }

    std::vector<const ArcTables*> order;
    for (const ArcTables& arc : cell.arcs)
        order.push_back(&arc);
    std::sort(order.begin(), order.end(), [](const ArcTables* a, const ArcTables* b) {
        return std::make_tuple(arc_id(a->key), static_cast<int>(a->key.edge)) <
               std::make_tuple(arc_id(b->key), static_cast<int>(b->key.edge));
    });
    for (size_t n = 1; n < order.size(); ++n)
        if (arc_id(order[n]->key) == arc_id(order[n - 1]->key) && order[n]->key.edge == order[n - 1]->key.edge)
            fail(path, ": arc ", order[n]->key.name(), " is given twice");

    // the reader wants both edges of every arc, so a file lacking one is never written
    std::map<ArcId, int> edges;
    for (const ArcTables* arc : order)
        ++edges[arc_id(arc->key)];
    for (const ArcTables* arc : order)
        if (edges[arc_id(arc->key)] != 2)
            fail(path, ": arc ", arc->key.name(), " has no tables for the other output edge");

    for (const ArcTables* arc : order) {
        const ArcKey& key = arc->key;
        std::string context = path + ": arc " + key.name();
        check_field(key.related_pin, "related pin", context);
        check_field(key.pin, "pin", context);
        check_field(key.when, "when", context);
        std::string prefix = key.related_pin + "," + key.pin + "," + sense_name(key.sense) + "," + key.when;
        auto axis_point = [&](size_t i, size_t j) {
            return format("%.7g", header.physical_to_table_slew(arc->delay.slew[i]) / header.time_unit) + "," +
                   format("%.7g", arc->delay.load[j] / header.cap_unit);
        };
        if (!arc->max_step.value.empty()) {
            check_table(arc->max_step, context + " max_step");
            if (arc->max_step.slew != arc->delay.slew || arc->max_step.load != arc->delay.load)
                fail(context, ": max_step has other axes than the delay table");
            const ArcTables* rise = key.edge == Edge::rise ? arc : nullptr;
            for (const ArcTables* other : order)
                if (arc_id(other->key) == arc_id(key) && other->key.edge == Edge::rise)
                    rise = other;
            if (rise->max_step.value != arc->max_step.value)
                fail(context, ": the two edges have different max_step tables");
            // the step belongs to the point, so it is written once, with the rise tables
            if (key.edge == Edge::rise)
                for (size_t i = 0; i < arc->delay.slew.size(); ++i)
                    for (size_t j = 0; j < arc->delay.load.size(); ++j)
                        text << "max_step," << prefix << "," << axis_point(i, j) << ","
                             << format("%.7g", arc->max_step.at(i, j) / header.time_unit) << "\n";
        }
        if (!arc->state.empty()) {
            if (arc->state.size() != arc->delay.value.size())
                fail(context, ": ", arc->state.size(), " side states for ", arc->delay.value.size(), " points");
            const char* record = key.edge == Edge::rise ? "rise_state" : "fall_state";
            for (size_t i = 0; i < arc->delay.slew.size(); ++i)
                for (size_t j = 0; j < arc->delay.load.size(); ++j) {
                    const std::string& state = arc->state[i * arc->delay.load.size() + j];
                    check_field(state, "side state", context);
                    if (state.empty())
                        fail(context, ": empty side state at point (", i, ", ", j, ")");
                    text << record << "," << prefix << "," << axis_point(i, j) << "," << state << "\n";
                }
        }
        for (Kind kind : {Kind::delay, Kind::transition, Kind::t90}) {
            const Table2D& table = table_of(*arc, kind);
            check_table(table, context + " " + table_name(kind, key.edge));
            // transition values are slews too, so they are derated like the slew axis
            double value_scale = header.time_unit * (kind == Kind::transition ? header.slew_derate : 1.0);
            for (size_t i = 0; i < table.slew.size(); ++i)
                for (size_t j = 0; j < table.load.size(); ++j)
                    text << table_name(kind, key.edge) << "," << prefix << ","
                         << format("%.7g", header.physical_to_table_slew(table.slew[i]) / header.time_unit)
                         << "," << format("%.7g", table.load[j] / header.cap_unit) << ","
                         << format("%.7g", table.at(i, j) / value_scale) << "\n";
        }
        if (!with_levels)
            continue;
        if (arc->level_time.size() != levels.size())
            fail(context, ": ", arc->level_time.size(), " level tables for ", levels.size(), " levels");
        for (const Table2D& table : arc->level_time) {
            check_table(table, context + " " + levels_record(key.edge));
            if (table.slew != arc->delay.slew || table.load != arc->delay.load)
                fail(context, ": a level table has other axes than the delay table");
        }
        for (size_t i = 0; i < arc->delay.slew.size(); ++i)
            for (size_t j = 0; j < arc->delay.load.size(); ++j) {
                std::vector<double> times;
                for (const Table2D& table : arc->level_time)
                    times.push_back(table.at(i, j));
                check_level_times(times, levels, header.time_unit, [&] {
                    return context + " " + levels_record(key.edge) + " at point (" + std::to_string(i) + ", " +
                           std::to_string(j) + ")";
                });
                text << levels_record(key.edge) << "," << prefix << "," << axis_point(i, j);
                for (double time : times)
                    text << "," << format("%.7g", time / header.time_unit);
                text << "\n";
            }
    }
    write_file(path, text.str());
}

CellChar read_char_csv(const std::string& path, const KitHeader& header)
{
    check_units(header, path);

    using Point = std::pair<double, double>;
    struct Grid {
        std::map<Point, double> points;
        std::map<Point, int> lines;
        int first_line = 0;
    };
    struct LevelRow {
        std::vector<double> times;            // physical
        int line = 0;
    };
    struct FileArc {
        std::map<std::pair<int, int>, Grid> tables;   // (kind, edge)
        Grid max_step;
        std::map<Point, std::string> states[2];       // rise, fall
        std::map<Point, LevelRow> levels[2];          // rise, fall
        int first_line = 0;
    };
    std::map<ArcId, FileArc> arcs;

    CellChar cell;
    std::vector<double> levels;
    std::map<std::string, int> record_lines;
    int first_level_row = 0;
    for (const CsvRecord& csv : read_csv_records(path)) {
        const std::vector<std::string>& fields = csv.fields;
        const int number = csv.line;

        std::ostringstream where_text;
        where_text << path << " line " << number;
        const std::string where = where_text.str();
        const std::string& record = fields[0];
        auto expect_fields = [&](size_t count) {
            if (fields.size() != count)
                fail(where, ": record ", record, " has ", fields.size(), " fields, ", count, " expected");
        };
        auto once = [&](const std::string& name) {
            auto found = record_lines.find(name);
            if (found != record_lines.end())
                fail(where, ": record ", name, " is given again (first on line ", found->second, ")");
            record_lines[name] = number;
        };

        if (record == "cell") {
            expect_fields(2);
            once(record);
            cell.cell = fields[1];
            continue;
        }
        if (record == "corner") {
            expect_fields(2);
            once(record);
            cell.corner = fields[1];
            continue;
        }
        if (record == "netlist_sha256") {
            expect_fields(2);
            once(record);
            cell.netlist_sha256 = fields[1];
            continue;
        }
        if (record == "capacitance") {
            expect_fields(3);
            once("capacitance " + fields[1]);
            double value = parse_number(fields[2], where + ": capacitance of pin " + fields[1]);
            cell.pin_cap.emplace_back(fields[1], value * header.cap_unit);
            continue;
        }
        if (record == "output_capacitance") {
            expect_fields(3);
            once("output_capacitance " + fields[1]);
            double value = parse_number(fields[2], where + ": output capacitance of pin " + fields[1]);
            if (!(value > 0))
                fail(where, ": output capacitance of pin ", fields[1], " is not positive");
            cell.output_cap.emplace_back(fields[1], value * header.cap_unit);
            continue;
        }
        if (record == "levels") {
            once(record);
            for (size_t k = 1; k < fields.size(); ++k)
                levels.push_back(parse_number(fields[k], where + ": level " + std::to_string(k)));
            check_levels(levels, [&] { return where + ": levels"; });
            continue;
        }

        Kind kind = Kind::delay;
        Edge edge = Edge::rise;
        bool is_step = record == "max_step";
        bool is_state = record == "rise_state" || record == "fall_state";
        bool is_levels = record == levels_record(Edge::rise) || record == levels_record(Edge::fall);
        if (!is_step && !is_state && !is_levels && !parse_table_name(record, kind, edge))
            fail(where, ": unknown record '", record, "'");
        expect_fields(is_levels ? 7 + waveform_levels.size() : 8);
        Sense sense;
        try {
            sense = parse_sense(fields[3]);
        } catch (const Error& error) {
            fail(where, ": ", error.what());
        }
        if (fields[1].empty() || fields[2].empty())
            fail(where, ": related pin or pin is empty");
        double slew_index = parse_number(fields[5], where + ": index_1");
        double load_index = parse_number(fields[6], where + ": index_2");
        FileArc& arc = arcs[ArcId{fields[1], fields[2], static_cast<int>(sense), fields[4]}];
        if (arc.first_line == 0)
            arc.first_line = number;
        if (is_levels) {
            if (first_level_row == 0)
                first_level_row = number;
            LevelRow row{{}, number};
            for (size_t k = 7; k < fields.size(); ++k)
                row.times.push_back(parse_number(fields[k], where + ": time at level " + std::to_string(k - 6)) *
                                    header.time_unit);
            check_level_times(row.times, levels.empty() ? waveform_levels : levels, header.time_unit,
                              [&] { return where; });
            int side = record == levels_record(Edge::rise) ? 0 : 1;
            if (!arc.levels[side].emplace(std::make_pair(slew_index, load_index), row).second)
                fail(where, ": point (", fields[5], ", ", fields[6], ") of ", record, " is given twice");
            continue;
        }
        if (is_state) {
            if (fields[7].empty())
                fail(where, ": empty side state");
            int side = record == "rise_state" ? 0 : 1;
            if (!arc.states[side].emplace(std::make_pair(slew_index, load_index), fields[7]).second)
                fail(where, ": point (", fields[5], ", ", fields[6], ") of ", record, " is given twice");
            continue;
        }
        double value = parse_number(fields[7], where + ": value");
        Grid& grid = is_step ? arc.max_step : arc.tables[{static_cast<int>(kind), static_cast<int>(edge)}];
        if (grid.first_line == 0)
            grid.first_line = number;
        if (!grid.points.emplace(std::make_pair(slew_index, load_index), value).second)
            fail(where, ": point (", fields[5], ", ", fields[6], ") of ", record, " is given twice");
        grid.lines[{slew_index, load_index}] = number;
    }

    for (const char* name : {"cell", "corner", "netlist_sha256"})
        if (record_lines.count(name) == 0)
            fail(path, ": record ", name, " is missing");
    if (cell.cell.empty() || cell.corner.empty())
        fail(path, " line ", record_lines[cell.cell.empty() ? "cell" : "corner"], ": name is empty");
    if (cell.pin_cap.empty())
        fail(path, ": no capacitance record");
    if (arcs.empty())
        fail(path, ": no table");
    check_header_matches(path, cell.cell, cell.corner, header);

    // levels and output capacitance: both or, in a file written before them, neither
    if (levels.empty() && first_level_row != 0)
        fail(path, " line ", first_level_row, ": level times without a levels record");
    if (levels.empty() && !cell.output_cap.empty())
        fail(path, " line ", record_lines["output_capacitance " + cell.output_cap.front().first],
             ": output capacitance without a levels record");
    std::set<std::string> outputs;
    for (const auto& [id, file_arc] : arcs)
        outputs.insert(std::get<1>(id));
    for (const auto& [pin, value] : cell.output_cap)
        if (!outputs.count(pin))
            fail(path, " line ", record_lines["output_capacitance " + pin], ": output capacitance of pin ", pin,
                 ", which no arc of the file drives");
    if (!levels.empty())
        for (const std::string& pin : outputs)
            if (record_lines.count("output_capacitance " + pin) == 0)
                fail(path, ": no output_capacitance record of pin ", pin);

    // six full tables for every arc
    for (auto& [id, file_arc] : arcs) {
        for (Edge edge : {Edge::rise, Edge::fall}) {
            ArcTables tables;
            tables.key = {cell.cell, std::get<0>(id), std::get<1>(id),
                          static_cast<Sense>(std::get<2>(id)), std::get<3>(id), edge};
            for (Kind kind : {Kind::delay, Kind::transition, Kind::t90}) {
                auto found = file_arc.tables.find({static_cast<int>(kind), static_cast<int>(edge)});
                if (found == file_arc.tables.end())
                    fail(path, " line ", file_arc.first_line, ": arc ", tables.key.name(),
                         " has no ", table_name(kind, edge), " table");
                const Grid& grid = found->second;
                std::set<double> slews, loads;
                for (const auto& [point, value] : grid.points) {
                    slews.insert(point.first);
                    loads.insert(point.second);
                }
                if (grid.points.size() != slews.size() * loads.size())
                    fail(path, " line ", grid.first_line, ": ", table_name(kind, edge), " of arc ",
                         tables.key.name(), " is not a full grid (", grid.points.size(),
                         " points on ", slews.size(), " slews by ", loads.size(), " loads)");

                double value_scale = header.time_unit * (kind == Kind::transition ? header.slew_derate : 1.0);
                Table2D& table = table_of(tables, kind);
                for (double slew : slews)
                    table.slew.push_back(header.table_to_physical_slew(slew * header.time_unit));
                for (double load : loads)
                    table.load.push_back(load * header.cap_unit);
                for (double slew : slews)
                    for (double load : loads)
                        table.value.push_back(grid.points.at({slew, load}) * value_scale);
                check_table(table, path + " line " + std::to_string(grid.first_line) + ": " +
                                       table_name(kind, edge) + " of arc " + tables.key.name());
            }

            if (tables.transition.slew != tables.delay.slew || tables.transition.load != tables.delay.load ||
                tables.t90.slew != tables.delay.slew || tables.t90.load != tables.delay.load)
                fail(path, " line ", file_arc.first_line, ": the tables of arc ", tables.key.name(),
                     " do not share the axes of its ", table_name(Kind::delay, edge), " table");

            // step and side state: on the delay table's points, exactly
            const Grid& delay = file_arc.tables.at({static_cast<int>(Kind::delay), static_cast<int>(edge)});
            auto same_points = [&](const auto& points, const char* record) {
                bool same = points.size() == delay.points.size();
                for (auto at = points.begin(); same && at != points.end(); ++at)
                    same = delay.points.count(at->first) > 0;
                if (!same)
                    fail(path, " line ", file_arc.first_line, ": the ", record, " points of arc ",
                         tables.key.name(), " are not those of its ", table_name(Kind::delay, edge), " table");
            };
            if (!file_arc.max_step.points.empty()) {
                same_points(file_arc.max_step.points, "max_step");
                tables.max_step.slew = tables.delay.slew;
                tables.max_step.load = tables.delay.load;
                for (const auto& [point, value] : delay.points)
                    tables.max_step.value.push_back(file_arc.max_step.points.at(point) * header.time_unit);
                check_table(tables.max_step, path + ": max_step of arc " + tables.key.name());
            }
            const auto& states = file_arc.states[edge == Edge::rise ? 0 : 1];
            if (!states.empty() || !file_arc.states[edge == Edge::rise ? 1 : 0].empty()) {
                same_points(states, edge == Edge::rise ? "rise_state" : "fall_state");
                for (const auto& [point, value] : delay.points)
                    tables.state.push_back(states.at(point));
            }

            // level times: one row at every point of the delay table, and nowhere else
            const auto& rows = file_arc.levels[edge == Edge::rise ? 0 : 1];
            const char* record = levels_record(edge);
            for (const auto& [point, row] : rows)
                if (!delay.points.count(point))
                    fail(path, " line ", row.line, ": ", record, " point (", format("%.7g", point.first), ", ",
                         format("%.7g", point.second), ") is not a point of the ", table_name(Kind::delay, edge),
                         " table of arc ", tables.key.name());
            if (!levels.empty()) {
                tables.levels = levels;
                tables.level_time.assign(levels.size(), Table2D{tables.delay.slew, tables.delay.load, {}});
                for (const auto& [point, value] : delay.points) {
                    auto found = rows.find(point);
                    if (found == rows.end())
                        fail(path, " line ", delay.lines.at(point), ": point (", format("%.7g", point.first), ", ",
                             format("%.7g", point.second), ") of arc ", tables.key.name(), " has no ", record,
                             " row");
                    for (size_t k = 0; k < levels.size(); ++k)
                        tables.level_time[k].value.push_back(found->second.times[k]);
                }
            }
            cell.arcs.push_back(std::move(tables));
        }
    }
    return cell;
}

namespace {

// "PATH line N" of the first record that begins with record and key
std::string record_place(const std::string& path, const std::string& record, const std::string& key)
{
    for (const CsvRecord& csv : read_csv_records(path))
        if (csv.fields.size() > 1 && csv.fields[0] == record && csv.fields[1] == key)
            return path + " line " + std::to_string(csv.line);
    return path;
}

}  // namespace

std::string char_file_name(const std::string& cell, const std::string& related_pin, Sense sense)
{
    return cell + "." + related_pin + "." + sense_name(sense) + ".csv";
}

CellChar read_cell_char(const std::string& dir, const std::string& cell, const KitHeader& header)
{
    namespace fs = std::filesystem;
    if (!fs::is_directory(dir))
        fail("no table folder ", dir);
    std::vector<std::string> paths;
    for (const auto& entry : fs::directory_iterator(dir)) {
        std::string name = entry.path().filename().string();
        if (name.rfind(cell + ".", 0) == 0 && entry.path().extension() == ".csv")
            paths.push_back(entry.path().string());
    }
    std::sort(paths.begin(), paths.end());
    if (paths.empty())
        fail(dir, ": no table file of ", cell, " (", cell, ".PIN.SENSE.csv)");

    CellChar merged;
    std::map<std::string, std::pair<double, std::string>> caps, output_caps;   // value, file
    for (const std::string& path : paths) {
        CellChar part = read_char_csv(path, header);
        if (part.cell != cell)
            fail(path, ": holds cell ", part.cell, ", not ", cell);
        std::set<std::pair<std::string, int>> arcs;
        for (const ArcTables& arc : part.arcs)
            arcs.insert({arc.key.related_pin, static_cast<int>(arc.key.sense)});
        const ArcKey& key = part.arcs.front().key;
        if (arcs.size() != 1 || fs::path(path).filename().string() != char_file_name(cell, key.related_pin, key.sense))
            fail(path, ": a table file holds exactly the arc of its name, CELL.RELATED.SENSE.csv");
        if (merged.cell.empty()) {
            merged.cell = part.cell;
            merged.corner = part.corner;
            merged.netlist_sha256 = part.netlist_sha256;
        } else if (part.corner != merged.corner || part.netlist_sha256 != merged.netlist_sha256) {
            fail(path, ": corner or netlist differs from ", paths.front());
        } else if (part.arcs.front().levels != merged.arcs.front().levels) {
            fail(path, ": levels differ from those of ", paths.front());
        }
        for (const auto& [pin, value] : part.pin_cap) {
            auto found = caps.find(pin);
            if (found == caps.end()) {
                caps[pin] = {value, path};
                merged.pin_cap.emplace_back(pin, value);
            } else if (found->second.first != value) {
                fail(record_place(path, "capacitance", pin), ": capacitance of pin ", pin,
                     " differs from the one in ", found->second.second);
            }
        }
        for (const auto& [pin, value] : part.output_cap) {
            auto found = output_caps.find(pin);
            if (found == output_caps.end()) {
                output_caps[pin] = {value, path};
                merged.output_cap.emplace_back(pin, value);
            } else if (found->second.first != value) {
                fail(record_place(path, "output_capacitance", pin), ": output capacitance of pin ", pin,
                     " differs from the one in ", found->second.second);
            }
        }
        for (ArcTables& arc : part.arcs)
            merged.arcs.push_back(std::move(arc));
    }
    for (ArcTables& arc : merged.arcs)
        if (!arc.levels.empty())
            arc.driver = current_driver(arc, merged.output_capacitance(arc.key.pin));
    return merged;
}

std::vector<std::string> write_cell_char(const std::string& dir, const CellChar& cell, const KitHeader& header,
                                         const std::string& generator)
{
    std::map<std::pair<std::string, int>, CellChar> parts;
    for (const ArcTables& arc : cell.arcs) {
        CellChar& part = parts[{arc.key.related_pin, static_cast<int>(arc.key.sense)}];
        if (part.cell.empty()) {
            part.cell = cell.cell;
            part.corner = cell.corner;
            part.netlist_sha256 = cell.netlist_sha256;
            part.pin_cap.emplace_back(arc.key.related_pin, cell.capacitance(arc.key.related_pin));
        }
        bool known = std::any_of(part.output_cap.begin(), part.output_cap.end(),
                                 [&](const auto& cap) { return cap.first == arc.key.pin; });
        if (!arc.levels.empty() && !known)
            part.output_cap.emplace_back(arc.key.pin, cell.output_capacitance(arc.key.pin));
        part.arcs.push_back(arc);
    }
    std::vector<std::string> paths;
    for (const auto& [id, part] : parts) {
        std::string path = dir + "/" + char_file_name(cell.cell, id.first, static_cast<Sense>(id.second));
        write_char_csv(path, part, header, generator);
        paths.push_back(path);
    }
    std::sort(paths.begin(), paths.end());
    return paths;
}

}  // namespace numpisheet
