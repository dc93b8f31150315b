#include "kit.hpp"

#include <zlib.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <vector>

#include "cli.hpp"
#include "csv.hpp"
#include "error.hpp"

namespace numpisheet {

namespace {

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

std::string unquote(const std::string& text)
{
    std::string value = trim(text);
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
        value = value.substr(1, value.size() - 2);
    return trim(value);
}

const std::vector<std::string> known_processes = {"tt", "ss", "ff", "sf", "fs"};

const std::set<std::string> wanted_attributes = {
    "time_unit", "capacitive_load_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature",
    "default_operating_conditions", "default_max_transition"};

// Plain and gzip files alike; gzopen passes a plain file through.
class LineReader {
public:
    explicit LineReader(const std::string& path) : path_(path)
    {
        file_ = gzopen(path.c_str(), "rb");
        if (!file_)
            fail(path, ": cannot open file");
    }
    ~LineReader() { gzclose(file_); }
    LineReader(const LineReader&) = delete;
    LineReader& operator=(const LineReader&) = delete;

    bool next(std::string& line)
    {
        line.clear();
        char buffer[4096];
        bool any = false;
        while (gzgets(file_, buffer, sizeof buffer)) {
            any = true;
            line += buffer;
            if (!line.empty() && line.back() == '\n')
                break;
        }
        if (!any) {
            int code = 0;
            const char* message = gzerror(file_, &code);
            if (code != Z_OK && code != Z_STREAM_END)
                fail(path_, " line ", number_ + 1, ": read error: ", message);
            return false;
        }
        ++number_;
        while (!line.empty() && (line.back() == '\n' || line.back() == '\r'))
            line.pop_back();
        return true;
    }
    int number() const { return number_; }

private:
    std::string path_;
    gzFile file_ = nullptr;
    int number_ = 0;
};

struct Attribute {
    std::string text;
    int line = 0;
};

// Library-level attributes up to the first cell group, with comments removed and
// attributes of nested groups (operating_conditions, wire_load) left out.
struct HeaderScan {
    std::string library;
    int library_line = 0;
    std::map<std::string, Attribute> attributes;
};

HeaderScan scan_header(const std::string& path)
{
    HeaderScan scan;
    LineReader reader(path);
    std::string raw;
    int depth = 0;
    bool in_comment = false;

    while (reader.next(raw)) {
        // strip comments, count braces outside strings
        std::string line;
        bool in_string = false;
        int depth_at_start = depth;
        for (size_t i = 0; i < raw.size(); ++i) {
            char c = raw[i];
            if (in_comment) {
                if (c == '*' && i + 1 < raw.size() && raw[i + 1] == '/') {
                    in_comment = false;
                    ++i;
                }
                continue;
            }
            if (!in_string && c == '/' && i + 1 < raw.size() && raw[i + 1] == '*') {
                in_comment = true;
                ++i;
                continue;
            }
            if (c == '"')
                in_string = !in_string;
            if (!in_string && c == '{')
                ++depth;
            if (!in_string && c == '}')
                --depth;
            line += c;
        }
        std::string text = trim(line);
        if (text.empty())
            continue;

        if (depth_at_start == 0) {
            if (text.rfind("library", 0) != 0 || trim(text.substr(7)).rfind('(', 0) != 0 ||
                !scan.library.empty())
                continue;
            size_t open = text.find('('), close = text.find(')');
            if (open == std::string::npos || close == std::string::npos || close < open)
                fail(path, " line ", reader.number(), ": garbled library group '", text, "'");
            scan.library = unquote(text.substr(open + 1, close - open - 1));
            scan.library_line = reader.number();
            continue;
        }
        if (depth_at_start != 1)
            continue;

        size_t colon = text.find(':');
        size_t open = text.find('(');
        std::string name;
        std::string value;
        if (colon != std::string::npos && (open == std::string::npos || colon < open)) {
            name = trim(text.substr(0, colon));
            value = text.substr(colon + 1);
            size_t semicolon = value.rfind(';');
            if (semicolon != std::string::npos)
                value = value.substr(0, semicolon);
            value = unquote(value);
        } else if (open != std::string::npos) {
            name = trim(text.substr(0, open));
            size_t close = text.rfind(')');
            value = close != std::string::npos && close > open
                        ? trim(text.substr(open + 1, close - open - 1))
                        : trim(text.substr(open + 1));
            if (name == "cell")
                break;
        } else {
            continue;
        }
        if (wanted_attributes.count(name) == 0 || text.find('{') != std::string::npos)
            continue;
        auto found = scan.attributes.find(name);
        if (found != scan.attributes.end() && found->second.text != value)
            fail(path, " line ", reader.number(), ": attribute ", name, " is given again ('",
                 value, "', first '", found->second.text, "' on line ", found->second.line, ")");
        if (found == scan.attributes.end())
            scan.attributes[name] = {value, reader.number()};
    }
    if (scan.library.empty())
        fail(path, ": no library group found");
    return scan;
}

const Attribute& need(const HeaderScan& scan, const std::string& path, const std::string& name)
{
    auto found = scan.attributes.find(name);
    if (found == scan.attributes.end())
        fail(path, ": attribute ", name, " is missing");
    return found->second;
}

std::string where(const std::string& path, const Attribute& attribute, const std::string& name)
{
    std::ostringstream text;
    text << path << " line " << attribute.line << ": attribute " << name;
    return text.str();
}

double number_attribute(const HeaderScan& scan, const std::string& path, const std::string& name)
{
    const Attribute& attribute = need(scan, path, name);
    return parse_number(attribute.text, where(path, attribute, name));
}

double fraction_attribute(const HeaderScan& scan, const std::string& path, const std::string& name)
{
    double percent = number_attribute(scan, path, name);
    if (!(percent > 0 && percent < 100))
        fail(where(path, need(scan, path, name), name), ": ", percent,
             " is not a percentage between 0 and 100");
    return percent / 100;
}

// "1ns", "1kohm": a number followed by a unit from the given list
double unit_attribute(const std::string& text, const std::string& context,
                      const std::map<std::string, double>& units)
{
    size_t split = 0;
    while (split < text.size() &&
           (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
        ++split;
    std::string count = trim(text.substr(0, split));
    std::string unit = lower(trim(text.substr(split)));
    auto found = units.find(unit);
    if (count.empty() || found == units.end())
        fail(context, ": '", text, "' is not a known unit");
    return parse_number(count, context) * found->second;
}

const std::map<std::string, double> time_units = {
    {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
const std::map<std::string, double> cap_units = {{"pf", 1e-12}, {"ff", 1e-15}};
const std::map<std::string, double> res_units = {{"ohm", 1.0}, {"kohm", 1e3}};

std::string digits(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

bool same_number(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

}  // namespace

std::string kit_header_path(const std::string& kit, const std::string& library,
                            const std::string& corner)
{
    if (kit != "sky130")
        fail("kit '", kit, "' is not on this machine (the only kit is sky130)");
    std::string path;
    if (library == "hd")
        path = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
    else if (library == "hdll")
        path = pdk_root() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__" + corner + ".lib.gz";
    else
        fail("library '", library, "' is not a library of kit sky130 (hd or hdll)");
    if (!std::filesystem::is_regular_file(path))
        fail("kit header ", path, " is missing (library ", library, ", corner ", corner, ")");
    return path;
}

KitHeader read_kit_header(const std::string& path)
{
    HeaderScan scan = scan_header(path);
    KitHeader header;
    header.file = path;
    header.library = scan.library;

    // units
    const Attribute& time = need(scan, path, "time_unit");
    header.time_unit = unit_attribute(time.text, where(path, time, "time_unit"), time_units);
    const Attribute& resistance = need(scan, path, "pulling_resistance_unit");
    header.res_unit = unit_attribute(resistance.text,
                                     where(path, resistance, "pulling_resistance_unit"), res_units);
    const Attribute& cap = need(scan, path, "capacitive_load_unit");
    {
        std::string context = where(path, cap, "capacitive_load_unit");
        size_t comma = cap.text.find(',');
        if (comma == std::string::npos)
            fail(context, ": '", cap.text, "' is not a number and a unit");
        double count = parse_number(trim(cap.text.substr(0, comma)), context);
        std::string unit = lower(unquote(cap.text.substr(comma + 1)));
        auto found = cap_units.find(unit);
        if (found == cap_units.end())
            fail(context, ": '", cap.text, "' is not a known unit");
        header.cap_unit = count * found->second;
    }
    if (!(header.time_unit > 0 && header.cap_unit > 0 && header.res_unit > 0))
        fail(path, ": a unit attribute is zero");

    // thresholds
    header.input_threshold_rise = fraction_attribute(scan, path, "input_threshold_pct_rise");
    header.input_threshold_fall = fraction_attribute(scan, path, "input_threshold_pct_fall");
    header.output_threshold_rise = fraction_attribute(scan, path, "output_threshold_pct_rise");
    header.output_threshold_fall = fraction_attribute(scan, path, "output_threshold_pct_fall");
    header.slew_lower_rise = fraction_attribute(scan, path, "slew_lower_threshold_pct_rise");
    header.slew_lower_fall = fraction_attribute(scan, path, "slew_lower_threshold_pct_fall");
    header.slew_upper_rise = fraction_attribute(scan, path, "slew_upper_threshold_pct_rise");
    header.slew_upper_fall = fraction_attribute(scan, path, "slew_upper_threshold_pct_fall");
    if (!(header.slew_lower_rise < header.slew_upper_rise))
        fail(where(path, need(scan, path, "slew_upper_threshold_pct_rise"), "slew_upper_threshold_pct_rise"),
             ": not above slew_lower_threshold_pct_rise");
    if (!(header.slew_lower_fall < header.slew_upper_fall))
        fail(where(path, need(scan, path, "slew_upper_threshold_pct_fall"), "slew_upper_threshold_pct_fall"),
             ": not above slew_lower_threshold_pct_fall");

    // slews
    header.slew_derate = number_attribute(scan, path, "slew_derate_from_library");
    if (!(header.slew_derate > 0))
        fail(where(path, need(scan, path, "slew_derate_from_library"), "slew_derate_from_library"),
             ": ", header.slew_derate, " is not positive");
    double max_transition = number_attribute(scan, path, "default_max_transition");
    if (!(max_transition > 0))
        fail(where(path, need(scan, path, "default_max_transition"), "default_max_transition"),
             ": ", max_transition, " is not positive");
    header.max_transition = max_transition * header.time_unit;

    // corner: nom_process is 1.0 in every kit header, so the process comes from the names
    header.voltage = number_attribute(scan, path, "nom_voltage");
    header.temperature = number_attribute(scan, path, "nom_temperature");
    const Attribute& conditions = need(scan, path, "default_operating_conditions");
    header.operating_conditions = conditions.text;
    std::string process = conditions.text.substr(0, conditions.text.find('_'));
    bool known = false;
    for (const std::string& name : known_processes)
        known = known || name == process;
    if (!known || conditions.text.find('_') == std::string::npos)
        fail(where(path, conditions, "default_operating_conditions"), ": '", conditions.text,
             "' does not begin with a known process (tt ss ff sf fs) and an underscore");
    header.process = process;

    size_t separator = header.library.rfind("__");
    std::string suffix = separator == std::string::npos ? "" : header.library.substr(separator + 2);
    if (suffix != header.operating_conditions)
        fail(path, " line ", scan.library_line, ": library name '", header.library,
             "' does not end in '__", header.operating_conditions,
             "' of attribute default_operating_conditions (line ", conditions.line, ")");
    return header;
}

KitHeader load_kit_header(const std::string& kit, const std::string& library,
                          const std::string& corner)
{
    KitHeader header = read_kit_header(kit_header_path(kit, library, corner));
    const std::string ending = "__" + corner;
    if (header.library.size() < ending.size() ||
        header.library.compare(header.library.size() - ending.size(), ending.size(), ending) != 0)
        fail(header.file, ": library name '", header.library, "' is not at corner ", corner);
    return header;
}

void check_corner(const KitHeader& header, const std::string& corner, const std::string& process,
                  double vdd, double temperature)
{
    if (header.operating_conditions != corner)
        fail(header.file, ": attribute default_operating_conditions is '",
             header.operating_conditions, "' where the corner is '", corner, "'");
    if (header.process != process)
        fail(header.file, ": process '", header.process,
             "' from attribute default_operating_conditions differs from process '", process, "'");
    if (!same_number(header.voltage, vdd))
        fail(header.file, ": attribute nom_voltage is ", digits(header.voltage),
             " V where the corner has ", digits(vdd), " V");
    if (!same_number(header.temperature, temperature))
        fail(header.file, ": attribute nom_temperature is ", digits(header.temperature),
             " C where the corner has ", digits(temperature), " C");
}

std::string tech_lef_path(const std::string& kit)
{
    if (kit != "sky130")
        fail("kit '", kit, "' is not on this machine (the only kit is sky130)");
    std::string path = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
    if (!std::filesystem::is_regular_file(path))
        fail("technology LEF ", path, " is missing");
    return path;
}

std::map<std::string, LayerRC> read_tech_lef(const std::string& path)
{
    LineReader reader(path);
    std::map<std::string, LayerRC> layers;

    struct Value {
        double number = 0;
        int line = 0;
    };
    struct Layer {
        std::string name;
        int line = 0;
        bool routing = false;
        Value width, rpersq, cpersqdist, edge;
    };

    bool in_layer = false;
    bool statement_open = false;
    Layer layer;
    std::string raw;

    auto finish = [&]() {
        int found = (layer.width.line > 0) + (layer.rpersq.line > 0) +
                    (layer.cpersqdist.line > 0) + (layer.edge.line > 0);
        if (!layer.routing || found == 0)
            return;
        if (found < 4)
            fail(path, " line ", layer.line, ": routing layer ", layer.name,
                 " lacks one of WIDTH, RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST, EDGECAPACITANCE");
        // LEF capacitance is pF per um^2 and pF per um of edge
        LayerRC rc;
        rc.name = layer.name;
        rc.r_per_um = layer.rpersq.number / layer.width.number;
        rc.c_per_um = (layer.cpersqdist.number * layer.width.number + 2 * layer.edge.number) * 1e-12;
        layers[layer.name] = rc;
    };

    while (reader.next(raw)) {
        std::vector<std::string> words = words_before_comment(raw);
        if (words.empty())
            continue;
        bool ends = words.back() == ";";
        if (ends)
            words.pop_back();
        else if (words.back().size() > 1 && words.back().back() == ';') {
            words.back().pop_back();
            ends = true;
        }
        if (words.empty())
            continue;

        if (!in_layer) {
            if (words[0] == "LAYER" && words.size() == 2 && !ends) {
                in_layer = true;
                statement_open = false;
                layer = Layer();
                layer.name = words[1];
                layer.line = reader.number();
            }
            continue;
        }
        if (words[0] == "END" && words.size() == 2 && words[1] == layer.name) {
            finish();
            in_layer = false;
            statement_open = false;
            continue;
        }
        // continuation lines of a statement, such as the WIDTH rows of a SPACINGTABLE
        bool starts_statement = !statement_open;
        statement_open = !ends;
        if (!starts_statement)
            continue;

        auto read_value = [&](Value& value, const std::string& label, const std::string& text_value) {
            if (!ends)
                fail(path, " line ", reader.number(), ": ", label, " has no closing ';'");
            if (value.line > 0)
                return;
            std::ostringstream context;
            context << path << " line " << reader.number() << ": " << label;
            value.number = parse_number(text_value, context.str());
            if (!(value.number > 0))
                fail(context.str(), ": ", value.number, " is not positive");
            value.line = reader.number();
        };
        if (words[0] == "TYPE" && words.size() == 2)
            layer.routing = words[1] == "ROUTING";
        else if (words[0] == "WIDTH" && words.size() == 2)
            read_value(layer.width, "WIDTH", words[1]);
        else if (words[0] == "RESISTANCE" && words.size() >= 2 && words[1] == "RPERSQ")
            read_value(layer.rpersq, "RESISTANCE RPERSQ", words.size() == 3 ? words[2] : "");
        else if (words[0] == "CAPACITANCE" && words.size() >= 2 && words[1] == "CPERSQDIST")
            read_value(layer.cpersqdist, "CAPACITANCE CPERSQDIST", words.size() == 3 ? words[2] : "");
        else if (words[0] == "EDGECAPACITANCE")
            read_value(layer.edge, "EDGECAPACITANCE", words.size() == 2 ? words[1] : "");
    }
    if (in_layer)
        fail(path, " line ", layer.line, ": layer ", layer.name, " has no END");
    if (layers.empty())
        fail(path, ": no routing layer with WIDTH, RESISTANCE RPERSQ and CAPACITANCE CPERSQDIST");
    return layers;
}

std::string library_of_cell(const std::string& cell)
{
    if (cell.rfind("sky130_fd_sc_hdll__", 0) == 0 && cell.size() > 19)
        return "hdll";
    if (cell.rfind("sky130_fd_sc_hd__", 0) == 0 && cell.size() > 17)
        return "hd";
    fail("cell '", cell, "' is in neither sky130_fd_sc_hd nor sky130_fd_sc_hdll");
}

std::string cell_kind(const std::string& cell)
{
    size_t split = cell.find("__");
    if (split == std::string::npos || split == 0 || split + 2 == cell.size())
        fail("cell ", cell, " is not LIBRARY__KIND");
    return cell.substr(split + 2);
}

std::string twin_cell(const std::string& cell)
{
    std::string other = library_of_cell(cell) == "hd" ? "hdll" : "hd";
    return "sky130_fd_sc_" + other + "__" + cell_kind(cell);
}

std::map<std::string, std::string> cell_functions(const std::string& path, const std::string& cell)
{
    LineReader reader(path);
    std::map<std::string, std::string> functions;
    int depth = 0;
    int cell_depth = -1;            // depth inside the cell's group, -1 outside it
    std::string pin;
    bool found = false;
    std::string line;
    while (reader.next(line)) {
        std::string text = trim(line.substr(0, line.find("/*")));
        if (cell_depth < 0 && depth == 1 && text.rfind("cell", 0) == 0) {
            size_t open = text.find('('), close = text.find(')');
            if (open != std::string::npos && close != std::string::npos &&
                unquote(trim(text.substr(open + 1, close - open - 1))) == cell) {
                if (found)
                    fail(path, " line ", reader.number(), ": cell ", cell, " given twice");
                found = true;
                cell_depth = depth + 1;
            }
        } else if (cell_depth >= 0 && depth == cell_depth && text.rfind("pin", 0) == 0) {
            size_t open = text.find('('), close = text.find(')');
            if (open == std::string::npos || close == std::string::npos)
                fail(path, " line ", reader.number(), ": pin group without a name");
            pin = unquote(trim(text.substr(open + 1, close - open - 1)));
        } else if (cell_depth >= 0 && depth == cell_depth + 1 && text.rfind("function", 0) == 0) {
            size_t colon = text.find(':');
            if (colon == std::string::npos)
                fail(path, " line ", reader.number(), ": function without a value");
            std::string value = trim(text.substr(colon + 1));
            if (!value.empty() && value.back() == ';')
                value.pop_back();
            functions[pin] = unquote(trim(value));
        }
        for (char c : text) {
            if (c == '{')
                ++depth;
            else if (c == '}')
                --depth;
        }
        if (cell_depth >= 0 && depth < cell_depth)
            break;
    }
    if (!found)
        fail(path, ": no cell ", cell);
    if (functions.empty())
        fail(path, ": cell ", cell, " has no pin with a function");
    return functions;
}

namespace {

int run_kit(const std::vector<std::string>& words)
{
    Args args(words, {"lef"}, {"corner", "header", "kit", "library", "process", "temperature", "vdd"});
    KitHeader header = args.has("header")
                           ? read_kit_header(args.get("header"))
                           : load_kit_header(args.get("kit", "sky130"), args.get("library"),
                                             args.get("corner"));
    if (args.has("process") || args.has("vdd") || args.has("temperature"))
        check_corner(header, header.operating_conditions, args.get("process"),
                     parse_number(args.get("vdd"), "--vdd"),
                     parse_number(args.get("temperature"), "--temperature"));

    std::printf("file                  %s\n", header.file.c_str());
    std::printf("library               %s\n", header.library.c_str());
    std::printf("operating_conditions  %s\n", header.operating_conditions.c_str());
    std::printf("process               %s\n", header.process.c_str());
    std::printf("voltage               %g V\n", header.voltage);
    std::printf("temperature           %g C\n", header.temperature);
    std::printf("time_unit             %g s\n", header.time_unit);
    std::printf("cap_unit              %g F\n", header.cap_unit);
    std::printf("res_unit              %g ohm\n", header.res_unit);
    std::printf("input_threshold       rise %g fall %g\n", header.input_threshold_rise,
                header.input_threshold_fall);
    std::printf("output_threshold      rise %g fall %g\n", header.output_threshold_rise,
                header.output_threshold_fall);
    std::printf("slew_lower            rise %g fall %g\n", header.slew_lower_rise,
                header.slew_lower_fall);
    std::printf("slew_upper            rise %g fall %g\n", header.slew_upper_rise,
                header.slew_upper_fall);
    std::printf("slew_derate           %g\n", header.slew_derate);
    std::printf("max_transition        %g s\n", header.max_transition);

    if (args.has("lef")) {
        std::string path = tech_lef_path(args.get("kit", "sky130"));
        std::printf("\ntechnology LEF        %s\n", path.c_str());
        for (const auto& [name, rc] : read_tech_lef(path))
            std::printf("%-8s r %.6g ohm/um  c %.6g fF/um\n", name.c_str(), rc.r_per_um,
                        rc.c_per_um * 1e15);
    }
    return 0;
}

const bool registered = register_command(
    "kit", "print the kit's Liberty header (--library hd|hdll --corner NAME [--lef])", run_kit);

}  // namespace

}  // namespace numpisheet
