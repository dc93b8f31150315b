#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "cli.hpp"
#include "csv.hpp"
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

void check_axis(const std::vector<double>& axis, const char* name, const std::string& context)
{
    if (axis.size() < 2)
        fail(context, ": the ", name, " axis has ", axis.size(), " points, at least 2 are needed");
    for (size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            fail(context, ": the ", name, " axis holds a value that is not a number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            fail(context, ": the ", name, " axis is not strictly increasing at point ", i);
    }
}

void check_table(const Table2D& table, const std::string& context)
{
    check_axis(table.slew, "slew", context);
    check_axis(table.load, "load", context);
    if (table.value.size() != table.slew.size() * table.load.size())
        fail(context, ": the table holds ", table.value.size(), " values for ", table.slew.size(),
             " slews by ", table.load.size(), " loads");
    for (double value : table.value)
        if (!std::isfinite(value))
            fail(context, ": the table holds a value that is not a number");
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

double Table2D::lookup(double slew_query, double load_query, const std::string& context) const
{
    check_table(*this, context);

    // range, in ps and fF
    if (!(slew_query >= slew.front() && slew_query <= slew.back()))
        fail(context, ": input slew ", format("%.6g", slew_query * 1e12),
             " ps is outside the slew axis ", format("%.6g", slew.front() * 1e12), " to ",
             format("%.6g", slew.back() * 1e12), " ps");
    if (!(load_query >= load.front() && load_query <= load.back()))
        fail(context, ": load ", format("%.6g", load_query * 1e15),
             " fF is outside the load axis ", format("%.6g", load.front() * 1e15), " to ",
             format("%.6g", load.back() * 1e15), " fF");

    // bilinear
    size_t i = interval(slew, slew_query);
    size_t j = interval(load, load_query);
    double u = (slew_query - slew[i]) / (slew[i + 1] - slew[i]);
    double v = (load_query - load[j]) / (load[j + 1] - load[j]);
    return (1 - u) * (1 - v) * at(i, j) + (1 - u) * v * at(i, j + 1) + u * (1 - v) * at(i + 1, j) +
           u * v * at(i + 1, j + 1);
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

double CellChar::capacitance(const std::string& pin) const
{
    for (const auto& [name, value] : pin_cap)
        if (name == pin)
            return value;
    fail(cell, ": no capacitance for pin ", pin);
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
    }
    write_file(path, text.str());
}

CellChar read_char_csv(const std::string& path, const KitHeader& header)
{
    check_units(header, path);

    struct Grid {
        std::map<std::pair<double, double>, double> points;
        int first_line = 0;
    };
    struct FileArc {
        std::map<std::pair<int, int>, Grid> tables;   // (kind, edge)
        int first_line = 0;
    };
    std::map<ArcId, FileArc> arcs;

    CellChar cell;
    std::map<std::string, int> record_lines;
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

        Kind kind;
        Edge edge;
        if (!parse_table_name(record, kind, edge))
            fail(where, ": unknown record '", record, "'");
        expect_fields(8);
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
        double value = parse_number(fields[7], where + ": value");

        FileArc& arc = arcs[ArcId{fields[1], fields[2], static_cast<int>(sense), fields[4]}];
        if (arc.first_line == 0)
            arc.first_line = number;
        Grid& grid = arc.tables[{static_cast<int>(kind), static_cast<int>(edge)}];
        if (grid.first_line == 0)
            grid.first_line = number;
        if (!grid.points.emplace(std::make_pair(slew_index, load_index), value).second)
            fail(where, ": point (", fields[5], ", ", fields[6], ") of ", record, " is given twice");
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
            cell.arcs.push_back(std::move(tables));
        }
    }
    return cell;
}

}  // namespace numpisheet
