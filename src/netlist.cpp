#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

#include "ceff.hpp"
#include "characterise.hpp"
#include "cli.hpp"
#include "csv.hpp"
#include "delay.hpp"
#include "driver.hpp"
#include "error.hpp"
#include "pimodel.hpp"
#include "reference.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace numpisheet {

std::string Instance::net_of(const std::string& pin) const
{
    for (const auto& [name, net] : pins)
        if (name == pin)
            return net;
    return "";
}

bool is_constant(const std::string& net)
{
    return net == "1'b0" || net == "1'b1";
}

bool constant_level(const std::string& net)
{
    if (!is_constant(net))
        fail("'", net, "' is not a constant");
    return net == "1'b1";
}

namespace {

// verilog tokens

struct Token {
    std::string text;
    int line = 0;
};

bool name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

std::vector<Token> verilog_tokens(const std::string& path)
{
    std::string text = read_file(path);
    std::vector<Token> tokens;
    int line = 1;
    for (size_t at = 0; at < text.size();) {
        char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (text.compare(at, 2, "//") == 0) {
            at = text.find('\n', at);
            if (at == std::string::npos)
                at = text.size();
        } else if (text.compare(at, 2, "/*") == 0) {
            size_t end = text.find("*/", at + 2);
            if (end == std::string::npos)
                fail(path, " line ", line, ": unclosed comment");
            line += static_cast<int>(std::count(text.begin() + at, text.begin() + end, '\n'));
            at = end + 2;
        } else if (text.compare(at, 4, "1'b0") == 0 || text.compare(at, 4, "1'b1") == 0) {
            tokens.push_back({text.substr(at, 4), line});
            at += 4;
        } else if (name_char(c) && !std::isdigit(static_cast<unsigned char>(c))) {
            size_t end = at;
            while (end < text.size() && name_char(text[end]))
                ++end;
            tokens.push_back({text.substr(at, end - at), line});
            at = end;
        } else if (std::string("(),;.=").find(c) != std::string::npos) {
            tokens.push_back({std::string(1, c), line});
            ++at;
        } else {
            fail(path, " line ", line, ": '", c, "' is outside the structural subset");
        }
    }
    return tokens;
}

class Parser {
public:
    Parser(const std::string& path, std::vector<Token> tokens) : path_(path), tokens_(std::move(tokens)) {}

    bool done() const { return at_ >= tokens_.size(); }
    const Token& peek() const
    {
        if (done())
            fail(path_, ": ends early, after line ", tokens_.empty() ? 0 : tokens_.back().line);
        return tokens_[at_];
    }
    std::string take() { return tokens_[at_++].text; }
    int line() const { return peek().line; }

    void expect(const std::string& text)
    {
        if (peek().text != text)
            fail(path_, " line ", peek().line, ": expected '", text, "', found '", peek().text, "'");
        ++at_;
    }

    std::string name(const char* what)
    {
        const Token& token = peek();
        if (!name_char(token.text[0]) || is_constant(token.text) || token.text == "module" ||
            token.text == "endmodule")
            fail(path_, " line ", token.line, ": expected ", what, ", found '", token.text, "'");
        return take();
    }

    // NAME {, NAME} ;
    std::vector<std::string> names(const char* what)
    {
        std::vector<std::string> list = {name(what)};
        while (peek().text == ",") {
            expect(",");
            list.push_back(name(what));
        }
        expect(";");
        return list;
    }

private:
    std::string path_;
    std::vector<Token> tokens_;
    size_t at_ = 0;
};

}  // namespace

Netlist read_verilog(const std::string& path)
{
    Parser parser(path, verilog_tokens(path));
    Netlist netlist;
    parser.expect("module");
    netlist.module = parser.name("a module name");
    parser.expect("(");
    std::vector<std::string> header = {parser.name("a port")};
    while (parser.peek().text == ",") {
        parser.expect(",");
        header.push_back(parser.name("a port"));
    }
    parser.expect(")");
    parser.expect(";");

    std::map<std::string, int> declared;       // net to its line
    std::set<std::string> instance_names;
    std::vector<std::pair<std::string, std::string>> assigns;
    auto declare = [&](const std::string& net, int line) {
        if (declared.count(net))
            fail(path, " line ", line, ": '", net, "' declared twice (first on line ", declared[net], ")");
        declared[net] = line;
    };

    while (parser.peek().text != "endmodule") {
        int line = parser.line();
        std::string word = parser.take();
        if (word == "inout" || word == "reg" || word == "supply0" || word == "supply1")
            fail(path, " line ", line, ": '", word, "' is outside the structural subset");
        if (word == "input" || word == "output" || word == "wire") {
            for (const std::string& net : parser.names("a net")) {
                declare(net, line);
                (word == "input" ? netlist.inputs : word == "output" ? netlist.outputs : netlist.wires).push_back(net);
            }
        } else if (word == "assign") {
            std::string port = parser.name("an output port");
            parser.expect("=");
            std::string net = parser.name("a net");
            parser.expect(";");
            assigns.push_back({port, net});
        } else if (name_char(word[0]) && !is_constant(word)) {
            Instance instance;
            instance.cell = word;
            instance.name = parser.name("an instance name");
            if (!instance_names.insert(instance.name).second)
                fail(path, " line ", line, ": instance ", instance.name, " given twice");
            parser.expect("(");
            while (true) {
                parser.expect(".");
                std::string pin = parser.name("a pin");
                parser.expect("(");
                std::string net = is_constant(parser.peek().text) ? parser.take() : parser.name("a net");
                parser.expect(")");
                if (!instance.net_of(pin).empty())
                    fail(path, " line ", line, ": pin ", instance.name, "/", pin, " connected twice");
                if (!is_constant(net) && !declared.count(net))
                    fail(path, " line ", line, ": net ", net, " of ", instance.name, "/", pin, " is not declared");
                instance.pins.push_back({pin, net});
                if (parser.peek().text != ",")
                    break;
                parser.expect(",");
            }
            parser.expect(")");
            parser.expect(";");
            netlist.instances.push_back(instance);
        } else {
            fail(path, " line ", line, ": '", word, "' is outside the structural subset");
        }
    }
    parser.expect("endmodule");
    if (!parser.done())
        fail(path, " line ", parser.line(), ": text after endmodule");

    // ports
    std::vector<std::string> ports = netlist.inputs;
    ports.insert(ports.end(), netlist.outputs.begin(), netlist.outputs.end());
    std::vector<std::string> listed = header;
    std::sort(ports.begin(), ports.end());
    std::sort(listed.begin(), listed.end());
    if (ports != listed)
        fail(path, ": the module's port list and its input and output declarations differ");

    // each output port from one assign of a wire
    std::map<std::string, std::string> assigned;
    for (const auto& [port, net] : assigns) {
        if (std::find(netlist.outputs.begin(), netlist.outputs.end(), port) == netlist.outputs.end())
            fail(path, ": assign to ", port, ", which is not an output port");
        if (std::find(netlist.wires.begin(), netlist.wires.end(), net) == netlist.wires.end())
            fail(path, ": assign of ", port, " from ", net, ", which is not a wire");
        if (!assigned.insert({port, net}).second)
            fail(path, ": output ", port, " assigned twice");
    }
    for (const std::string& port : netlist.outputs)
        if (!assigned.count(port))
            fail(path, ": output ", port, " has no assign from a wire");
    netlist.assigns = assigns;
    return netlist;
}

std::string verilog_module(const Netlist& netlist)
{
    std::ostringstream text;
    text << "module " << netlist.module << " (";
    std::vector<std::string> ports = netlist.inputs;
    ports.insert(ports.end(), netlist.outputs.begin(), netlist.outputs.end());
    for (size_t i = 0; i < ports.size(); ++i)
        text << (i ? ", " : "") << ports[i];
    text << ");\n";
    for (const std::string& port : netlist.inputs)
        text << "  input " << port << ";\n";
    for (const std::string& port : netlist.outputs)
        text << "  output " << port << ";\n";
    for (const std::string& net : netlist.wires)
        text << "  wire " << net << ";\n";
    for (const Instance& instance : netlist.instances) {
        text << "  " << instance.cell << " " << instance.name << " (";
        for (size_t i = 0; i < instance.pins.size(); ++i)
            text << (i ? ", " : "") << "." << instance.pins[i].first << "(" << instance.pins[i].second << ")";
        text << ");\n";
    }
    for (const auto& [port, net] : netlist.assigns)
        text << "  assign " << port << " = " << net << ";\n";
    text << "endmodule\n";
    return text.str();
}

void write_verilog(const std::string& path, const Netlist& netlist, const std::string& generator)
{
    write_file(path, "// generated by: " + generator + "; rerun that command instead of editing this file\n" +
                         verilog_module(netlist));
}

// constraints

namespace {

// {name} or name inside [get_ports ...]
std::string port_of(const std::vector<std::string>& words, size_t at, const std::string& where)
{
    if (words.size() != at + 2 || words[at] != "[get_ports")
        fail(where, ": expected [get_ports NAME] at the end");
    std::string name = words[at + 1];
    if (name.empty() || name.back() != ']')
        fail(where, ": expected [get_ports NAME] at the end");
    name.pop_back();
    if (name.size() >= 2 && name.front() == '{' && name.back() == '}')
        name = name.substr(1, name.size() - 2);
    if (name.empty())
        fail(where, ": no port named");
    return name;
}

}  // namespace

PortConstraints read_sdc(const std::string& path, double slew_derate)
{
    if (!(slew_derate > 0))
        fail(path, ": slew derate ", slew_derate, " is not positive");
    std::istringstream in(read_file(path));
    PortConstraints ports;
    bool units = false;
    std::string raw;
    for (int line = 1; std::getline(in, raw); ++line) {
        std::vector<std::string> words = words_before_comment(raw);
        if (words.empty())
            continue;
        std::string where = path + " line " + std::to_string(line);
        if (words[0] == "set_units") {
            if (words != std::vector<std::string>{"set_units", "-time", "ns", "-capacitance", "pF"})
                fail(where, ": only 'set_units -time ns -capacitance pF' is read");
            units = true;
            continue;
        }
        if (!units)
            fail(where, ": set_units must come first");
        if (words[0] == "set_input_transition") {
            size_t at = 1;
            bool rise = true, fall = true;
            if (words.size() > 1 && (words[1] == "-rise" || words[1] == "-fall")) {
                rise = words[1] == "-rise";
                fall = !rise;
                at = 2;
            }
            if (words.size() <= at)
                fail(where, ": no slew");
            double slew = parse_number(words[at], where + " slew") * 1e-9 * slew_derate;
            if (!(slew > 0))
                fail(where, ": slew ", words[at], " ns is not positive");
            std::string port = port_of(words, at + 1, where);
            if (rise && !ports.input_slew_rise.insert({port, slew}).second)
                fail(where, ": second rise slew for ", port);
            if (fall && !ports.input_slew_fall.insert({port, slew}).second)
                fail(where, ": second fall slew for ", port);
        } else if (words[0] == "set_load") {
            if (words.size() < 2)
                fail(where, ": no load");
            double load = parse_number(words[1], where + " load") * 1e-12;
            if (!(load >= 0))
                fail(where, ": load ", words[1], " pF is negative");
            std::string port = port_of(words, 2, where);
            if (!ports.output_load.insert({port, load}).second)
                fail(where, ": second load for ", port);
        } else {
            fail(where, ": '", words[0], "' is outside the SDC subset (set_units, set_input_transition, set_load)");
        }
    }
    if (!units)
        fail(path, ": no set_units line");
    return ports;
}

void write_sdc(const std::string& path, const PortConstraints& ports, double slew_derate,
               const std::string& generator)
{
    std::ostringstream text;
    text << "# generated by: " << generator << "; rerun that command instead of editing this file\n";
    text << "set_units -time ns -capacitance pF\n";
    auto number = [](double value) { return spice_number(value); };
    auto table = [&](double slew) { return number(slew / slew_derate * 1e9); };
    for (const auto& [port, slew] : ports.input_slew_rise) {
        auto fall = ports.input_slew_fall.find(port);
        if (fall != ports.input_slew_fall.end() && fall->second == slew) {
            text << "set_input_transition " << table(slew) << " [get_ports {" << port << "}]\n";
            continue;
        }
        text << "set_input_transition -rise " << table(slew) << " [get_ports {" << port << "}]\n";
    }
    for (const auto& [port, slew] : ports.input_slew_fall) {
        auto rise = ports.input_slew_rise.find(port);
        if (rise == ports.input_slew_rise.end() || rise->second != slew)
            text << "set_input_transition -fall " << table(slew) << " [get_ports {" << port << "}]\n";
    }
    for (const auto& [port, load] : ports.output_load)
        text << "set_load " << number(load * 1e12) << " [get_ports {" << port << "}]\n";
    write_file(path, text.str());
}

// design

namespace {

bool contains(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

// Loads of every net: instance pins as u2/A, output ports by name.
std::map<std::string, std::vector<std::string>> net_loads(const Netlist& netlist)
{
    std::map<std::string, std::vector<std::string>> loads;
    for (const Instance& instance : netlist.instances)
        for (const auto& [pin, net] : instance.pins)
            if (!is_constant(net))
                loads[net].push_back(instance.name + "/" + pin);
    for (const auto& [port, net] : netlist.assigns)
        loads[net].push_back(port);
    return loads;
}

}  // namespace

Design read_design(const std::string& netlist_path, const std::string& trees_dir, const std::string& sdc_path,
                   double slew_derate)
{
    Design design;
    design.netlist = read_verilog(netlist_path);
    design.ports = read_sdc(sdc_path, slew_derate);
    const Netlist& netlist = design.netlist;

    for (const std::string& port : netlist.inputs)
        if (!design.ports.input_slew_rise.count(port) || !design.ports.input_slew_fall.count(port))
            fail(sdc_path, ": input ", port, " has no rise and fall slew");
    for (const std::string& port : netlist.outputs)
        if (!design.ports.output_load.count(port))
            fail(sdc_path, ": output ", port, " has no set_load");
    for (const auto* map : {&design.ports.input_slew_rise, &design.ports.input_slew_fall})
        for (const auto& [port, slew] : *map)
            if (!contains(netlist.inputs, port))
                fail(sdc_path, ": slew for ", port, ", which is not an input of ", netlist.module);
    for (const auto& [port, load] : design.ports.output_load)
        if (!contains(netlist.outputs, port))
            fail(sdc_path, ": load on ", port, ", which is not an output of ", netlist.module);

    // a tree for every wire, none for an input port
    std::map<std::string, std::vector<std::string>> loads = net_loads(netlist);
    for (const std::string& port : netlist.inputs)
        if (fs::exists(trees_dir + "/" + port + ".tree"))
            fail(trees_dir, "/", port, ".tree: ", port, " is an input port, which drives its pins with no wire");
    for (const std::string& port : netlist.inputs)
        if (loads[port].empty())
            fail(netlist_path, ": input ", port, " drives nothing");
    for (const std::string& net : netlist.wires) {
        std::string path = trees_dir + "/" + net + ".tree";
        if (!fs::exists(path))
            fail(path, ": net ", net, " has no tree");
        Tree tree = read_tree(path);
        if (tree.name != net)
            fail(path, ": the tree is named ", tree.name, ", not ", net);
        std::vector<std::string> sinks;
        for (const Sink& sink : tree.sinks) {
            if (sink.c != 0)
                fail(path, ": sink ", sink.pin, " carries ", sink.c,
                     " F; a netlist tree's sinks take their load from the cell tables or set_load");
            sinks.push_back(sink.pin);
        }
        // every connection but one, the driver's
        std::vector<std::string> connected = loads[net];
        std::sort(sinks.begin(), sinks.end());
        std::sort(connected.begin(), connected.end());
        std::vector<std::string> rest;
        std::set_difference(connected.begin(), connected.end(), sinks.begin(), sinks.end(), std::back_inserter(rest));
        bool subset = std::includes(connected.begin(), connected.end(), sinks.begin(), sinks.end());
        if (!subset || rest.size() != 1 || rest[0].find('/') == std::string::npos) {
            std::ostringstream text;
            for (const std::string& pin : connected)
                text << " " << pin;
            fail(path, ": its sinks are not the loads of net ", net, ", which connects", text.str(),
                 " (one instance pin drives, each other connection is a sink)");
        }
        design.drivers[net] = rest[0];
        design.trees[net] = tree;
    }
    return design;
}

namespace {

std::pair<std::string, std::string> split_pin(const std::string& name)
{
    size_t slash = name.find('/');
    if (slash == std::string::npos)
        return {"", name};
    return {name.substr(0, slash), name.substr(slash + 1)};
}

const Instance& instance_named(const Netlist& netlist, const std::string& name)
{
    for (const Instance& instance : netlist.instances)
        if (instance.name == name)
            return instance;
    fail(netlist.module, ": no instance ", name);
}

}  // namespace

Tree model_tree(const Design& design, const std::string& net, const std::map<std::string, CellChar>& tables)
{
    Tree tree = design.trees.at(net);
    for (Sink& sink : tree.sinks) {
        auto [instance, pin] = split_pin(sink.pin);
        if (instance.empty()) {
            sink.c = design.ports.output_load.at(pin);
            continue;
        }
        const std::string& cell = instance_named(design.netlist, instance).cell;
        auto table = tables.find(cell);
        if (table == tables.end())
            fail(design.netlist.module, ": no tables for ", cell, " of ", instance);
        sink.c = table->second.capacitance(pin);
    }
    return tree;
}

Tree spice_tree(const Design& design, const std::string& net)
{
    Tree tree = design.trees.at(net);
    for (Sink& sink : tree.sinks) {
        auto [instance, pin] = split_pin(sink.pin);
        sink.c = instance.empty() ? design.ports.output_load.at(pin) : 0.0;
    }
    return tree;
}

const InstanceTiming& DesignTiming::instance(const std::string& name) const
{
    for (const InstanceTiming& timing : instances)
        if (timing.instance == name)
            return timing;
    fail("no timing for instance ", name);
}

const NetResult& DesignTiming::net(const std::string& name) const
{
    for (const NetResult& result : nets)
        if (result.net == name)
            return result;
    fail("no timing for net ", name);
}

long long femtoseconds(double seconds)
{
    if (!std::isfinite(seconds))
        fail("delay ", seconds, " s is not finite");
    return std::llround(seconds * 1e15);
}

// timing

namespace {

Edge other(Edge edge)
{
    return edge == Edge::rise ? Edge::fall : Edge::rise;
}

int index_of(Edge edge)
{
    return edge == Edge::rise ? 0 : 1;
}

// Does every level of the when (or state) hold on the tied pins?
bool holds(const std::string& when, const std::map<std::string, bool>& tied)
{
    for (const auto& [pin, level] : side_levels(when)) {
        auto found = tied.find(pin);
        if (found == tied.end() || found->second != level)
            return false;
    }
    return true;
}

std::string tied_text(const std::map<std::string, bool>& tied)
{
    std::ostringstream text;
    for (const auto& [pin, level] : tied)
        text << " " << pin << "=" << level;
    return tied.empty() ? " none" : text.str();
}

}  // namespace

DesignTiming time_design(const Design& design, const TimingSetup& setup)
{
    const Netlist& netlist = design.netlist;
    std::set<std::string> supported(setup.supported.begin(), setup.supported.end());
    if (!(setup.max_slew > 0))
        fail(netlist.module, ": slew limit ", setup.max_slew, " s is not positive");

    // drivers and pin roles
    std::map<std::string, std::string> driver_of;     // net to u1/X
    struct Role {
        const Instance* instance = nullptr;
        const CellChar* cell = nullptr;
        std::string input;
        std::string output;
        std::map<std::string, bool> tied;
    };
    std::vector<Role> roles;
    for (const Instance& instance : netlist.instances) {
        auto table = setup.tables.find(instance.cell);
        if (table == setup.tables.end())
            fail(netlist.module, ": instance ", instance.name, " is a ", instance.cell, ", which has no tables");
        const CellChar& cell = table->second;
        Role role{&instance, &cell, "", "", {}};
        for (const auto& [pin, net] : instance.pins) {
            bool is_input = false, is_output = false;
            for (const auto& entry : cell.pin_cap)
                is_input = is_input || entry.first == pin;
            for (const auto& entry : cell.output_cap)
                is_output = is_output || entry.first == pin;
            if (is_output) {
                if (is_constant(net))
                    fail(netlist.module, ": output ", instance.name, "/", pin, " is tied to ", net);
                if (!role.output.empty())
                    fail(netlist.module, ": ", instance.name, " has a second output ", pin);
                if (!driver_of.insert({net, instance.name + "/" + pin}).second)
                    fail(netlist.module, ": net ", net, " has a second driver ", instance.name, "/", pin);
                auto tree_driver = design.drivers.find(net);
                if (tree_driver == design.drivers.end() || tree_driver->second != instance.name + "/" + pin)
                    fail(netlist.module, ": net ", net, " is driven by ", instance.name, "/", pin,
                         ", which its tree takes for a sink");
                role.output = pin;
            } else if (!is_input) {
                fail(netlist.module, ": ", instance.name, "/", pin, " is no pin of the tables of ", instance.cell);
            } else if (is_constant(net)) {
                role.tied[pin] = constant_level(net);
            } else if (!role.input.empty()) {
                fail(netlist.module, ": ", instance.name, " has two pins driven by nets (", role.input, " and ",
                     pin, "); each instance takes one");
            } else {
                role.input = pin;
            }
        }
        for (const auto& entry : cell.pin_cap)
            if (instance.net_of(entry.first).empty())
                fail(netlist.module, ": input ", instance.name, "/", entry.first, " is not connected");
        if (role.input.empty())
            fail(netlist.module, ": ", instance.name, " has no pin driven by a net");
        if (role.output.empty())
            fail(netlist.module, ": ", instance.name, " has no output connected");
        roles.push_back(role);
    }
    for (const std::string& net : netlist.wires)
        if (!driver_of.count(net))
            fail(netlist.module, ": wire ", net, " has no driver");

    DesignTiming timing;
    std::map<std::string, size_t> done_nets;            // net to its index in timing.nets
    std::vector<bool> done(roles.size(), false);
    CeffSettings settings;
    settings.km_numerator = setup.method.primary == Estimator::thesis_step ? setup.method.km_numerator_step
                                                                          : setup.method.km_numerator_ramp;

    // input slew of a pin, by the input edge
    std::vector<double> ramp;
    const std::vector<double>* waveform = &ramp;
    auto slew_at = [&](const Role& role, Edge edge, double& slew) {
        const std::string& net = role.instance->net_of(role.input);
        waveform = &ramp;
        if (contains(netlist.inputs, net)) {
            slew = edge == Edge::rise ? design.ports.input_slew_rise.at(net) : design.ports.input_slew_fall.at(net);
            return true;
        }
        auto found = done_nets.find(net);
        if (found == done_nets.end())
            return false;
        const NetResult& result = timing.nets[found->second];
        std::string pin = role.instance->name + "/" + role.input;
        for (size_t k = 0; k < result.sinks.size(); ++k)
            if (result.sinks[k] == pin) {
                slew = result.edge[index_of(edge)].sink_slew[k];
                waveform = &result.edge[index_of(edge)].sink_waveform[k];
                return true;
            }
        fail(netlist.module, ": net ", net, " has no sink ", pin);
    };

    while (timing.instances.size() < roles.size()) {
        bool progressed = false;
        for (size_t index = 0; index < roles.size(); ++index) {
            if (done[index])
                continue;
            const Role& role = roles[index];
            double probe = 0;
            if (!slew_at(role, Edge::rise, probe))
                continue;
            const Instance& instance = *role.instance;
            const std::string& out_net = instance.net_of(role.output);
            Tree tree = model_tree(design, out_net, setup.tables);
            Pi pi = reduce_tree(tree).at(0);

            // senses of the arc, the active one first
            std::vector<const ArcTables*> senses;
            for (const ArcTables& arc : role.cell->arcs)
                if (arc.key.related_pin == role.input && arc.key.pin == role.output && arc.key.edge == Edge::rise)
                    senses.push_back(&arc);
            if (senses.empty())
                fail(netlist.module, ": ", instance.cell, " has no arc from ", role.input, " to ", role.output);
            std::stable_partition(senses.begin(), senses.end(),
                                  [&](const ArcTables* arc) { return holds(arc->key.when, role.tied); });
            if (!holds(senses.front()->key.when, role.tied))
                fail(netlist.module, ": ", instance.name, " ", role.input, " to ", role.output,
                     " is sensitised by no arc of the tables at the tied pins", tied_text(role.tied));
            if (senses.size() > 1 && holds(senses[1]->key.when, role.tied))
                fail(netlist.module, ": ", instance.name, " ", role.input, " to ", role.output,
                     ": two senses hold at the tied pins", tied_text(role.tied));

            InstanceTiming result;
            result.instance = instance.name;
            result.cell = instance.cell;
            result.input = role.input;
            result.output = role.output;
            for (const auto& [pin, level] : role.tied)
                result.tied.push_back(pin);

            NetResult net;
            net.net = out_net;
            net.driver = instance.name + "/" + role.output;
            for (const Sink& sink : tree.sinks)
                net.sinks.push_back(sink.pin);

            for (size_t s = 0; s < senses.size(); ++s) {
                bool active = s == 0;
                ArcTiming arc_timing;
                arc_timing.key = senses[s]->key;
                arc_timing.active = active;
                for (Edge edge : {Edge::rise, Edge::fall}) {
                    const ArcTables& arc = role.cell->arc(role.input, senses[s]->key.sense, edge, senses[s]->key.when);
                    if (!supported.count(arc.key.name()))
                        fail(netlist.module, ": ", instance.name, " refused: ", arc.key.name(),
                             " is not in the supported set");
                    Edge input_edge = arc.key.sense == Sense::positive ? edge : other(edge);
                    double slew = 0;
                    slew_at(role, input_edge, slew);
                    if (slew > arc.delay.slew.back() || slew < arc.delay.slew.front()) {
                        std::ostringstream text;
                        for (const std::string& line : timing.violations)
                            text << "\n  design violation: " << line;
                        fail(netlist.module, ": ", instance.name, "/", role.input, " on net ",
                             instance.net_of(role.input), ": ", edge_name(input_edge), " input slew ",
                             slew * 1e12, " ps is outside the slew axis of ", arc.key.name(), " (",
                             arc.delay.slew.front() * 1e12, " to ", arc.delay.slew.back() * 1e12, " ps)",
                             text.str());
                    }
                    int e = index_of(edge);
                    arc_timing.input_slew[e] = slew;
                    EquivalentRamp ramp = equivalent_ramp(arc, pi, slew, *waveform, setup.method);
                    if (ramp.held)
                        timing.violations.push_back("net " + instance.net_of(role.input) + " sink " + instance.name +
                                                    "/" + role.input + ": equivalent ramp held at the slew axis end " +
                                                    spice_number(ramp.slew * 1e12) + " ps (" + arc.key.name() + ")");
                    slew = ramp.slew;
                    arc_timing.ramp_slew[e] = slew;
                    NetEstimate estimate = estimate_net(setup.method.primary, arc, active ? &tree : nullptr, pi, slew,
                                                        settings, active);
                    arc_timing.ceff[e] = estimate.ceff.ceff;
                    if (!active) {
                        arc_timing.delay[e] = estimate.timing.delay;
                        continue;
                    }
                    // an interpolation can reach any grid point, so each must be the tied state
                    for (const std::string& state : arc.state)
                        if (!holds(state, role.tied))
                            fail(netlist.module, ": ", instance.name, " ", arc.key.name(), ": the tied pins",
                                 tied_text(role.tied), " are not the tables' side state ", state);
                    const NetTiming& model = estimate.timing;
                    arc_timing.delay[e] = model.delay;
                    NetEdgeTiming& out = net.edge[e];
                    out.driver_slew = model.slew;
                    for (const SinkTiming& sink : model.sinks) {
                        out.wire_delay.push_back(sink.wire_delay);
                        out.sink_slew.push_back(sink.slew);
                        out.sink_waveform.push_back(sink.level_time);
                    }
                    for (const std::string& line : slew_violations(out_net, tree, model, setup.max_slew))
                        timing.violations.push_back(line + " (" + edge_name(edge) + ")");
                    if (model.beyond_axis)
                        timing.violations.push_back("net " + out_net + " driver pin: ran past the load axis end's waveform (" +
                                                    edge_name(edge) + ", " + arc.key.name() + ")");
                }
                result.arcs.push_back(arc_timing);
            }
            done_nets[out_net] = timing.nets.size();
            timing.nets.push_back(net);
            timing.instances.push_back(result);
            done[index] = true;
            progressed = true;
        }
        if (!progressed) {
            std::ostringstream text;
            for (size_t index = 0; index < roles.size(); ++index)
                if (!done[index])
                    text << " " << roles[index].instance->name;
            fail(netlist.module, ": no input slew reaches", text.str(), " (a loop, or a net from nowhere)");
        }
    }
    return timing;
}

TimedDesign time_files(const DesignFiles& files)
{
    fs::path netlist(files.netlist);
    std::string trees = files.trees.empty() ? (netlist.parent_path() / "trees").string() : files.trees;
    std::string sdc = files.sdc.empty() ? fs::path(netlist).replace_extension(".sdc").string() : files.sdc;
    std::string char_dir = files.char_dir.empty() ? "data/char/" + files.corner : files.char_dir;
    std::string method = files.method.empty() ? "data/method/" + files.corner + ".csv" : files.method;
    std::string supported = files.supported.empty() ? "data/supported/" + files.corner + ".csv" : files.supported;

    TimedDesign timed;
    std::string library;
    for (const Instance& instance : read_verilog(files.netlist).instances) {
        std::string own = library_of_cell(instance.cell);
        if (!library.empty() && own != library)
            fail(files.netlist, ": cells of two libraries (", library, " and ", own, ")");
        library = own;
    }
    if (library.empty())
        fail(files.netlist, ": no instance");
    timed.header = load_kit_header("sky130", library, files.corner);
    timed.design = read_design(files.netlist, trees, sdc, timed.header.slew_derate);
    for (const Instance& instance : timed.design.netlist.instances)
        if (!timed.tables.count(instance.cell))
            timed.tables[instance.cell] = read_cell_tables(char_dir, instance.cell, timed.header);

    TimingSetup setup;
    setup.tables = timed.tables;
    setup.method = read_method(method);
    setup.supported = read_supported(supported);
    setup.max_slew = timed.header.max_physical_transition();
    timed.timing = time_design(timed.design, setup);
    return timed;
}

EquivalentRamp equivalent_ramp(const ArcTables& arc, const Pi& pi, double slew, const std::vector<double>& waveform,
                               const Method& method)
{
    if (waveform.empty())
        return {slew, false};
    if (waveform.size() != sink_levels.size())
        fail(arc.key.name(), ": a waveform of ", waveform.size(), " levels for ", sink_levels.size());

    // waveform time at fraction p, in ln(1 - p) or ln(p) in the outer intervals, where the tails
    // are nearly exponential, and linear in p between 20% and 80%
    auto time_at = [&](double p) {
        size_t k = 1;
        while (k + 1 < sink_levels.size() && sink_levels[k] < p)
            ++k;
        double low = sink_levels[k - 1], high = sink_levels[k];
        double share = (p - low) / (high - low);
        if (low >= 0.8)
            share = std::log((1 - p) / (1 - low)) / std::log((1 - high) / (1 - low));
        else if (high <= 0.2)
            share = std::log(p / low) / std::log(high / low);
        return waveform[k - 1] + share * (waveform[k] - waveform[k - 1]);
    };
    auto ramp_at = [&](double p) { return 0.6 * time_at(p) / (p - 0.5); };

    CeffSettings settings;
    settings.km_numerator = method.primary == Estimator::thesis_step ? method.km_numerator_step : method.km_numerator_ramp;
    const std::vector<double>& axis = arc.delay.slew;
    double first = axis.front(), last = axis.back();

    // the ramp that the switching fraction at ramp S asks for, held to the axis
    bool outside = false;
    auto rule = [&](double ramp) {
        double ceff = estimate_ceff(method.primary, pi, arc, ramp, settings).ceff;
        double low = std::max(first, ramp * 0.99), high = std::min(last, ramp * 1.01);
        double slope = (arc.delay.lookup(high, ceff, arc.key, "delay") - arc.delay.lookup(low, ceff, arc.key, "delay")) /
                       (high - low);
        double p = std::clamp(0.5 + 0.6 * slope, sink_levels.front(), sink_levels.back());
        // within 10% of the middle the two ends are blended, as the quotient loses its accuracy there
        double next = std::fabs(p - 0.5) < 0.1 ? ramp_at(0.4) + (p - 0.4) / 0.2 * (ramp_at(0.6) - ramp_at(0.4))
                                                : ramp_at(p);
        if (!(next > 0) || !std::isfinite(next))
            fail(arc.key.name(), ": no equivalent ramp at switching fraction ", p, " of a ", slew * 1e12, " ps waveform");
        outside = next < first || next > last;
        return std::clamp(next, first, last);
    };

    // Repeated substitution, then bisection once a step has crossed the root: where the table's
    // slope jumps at a grid slew the substitution can swap between two ramps for ever.
    double ramp = std::clamp(slew, first, last);
    double below = 0, above = 0;       // rule(below) > below, rule(above) < above
    for (int round = 0; round < 60; ++round) {
        double next = rule(ramp);
        if (std::fabs(next - ramp) <= 1e-3 * ramp)
            return {next, outside};
        (next > ramp ? below : above) = ramp;
        if (below > 0 && above > 0) {
            ramp = std::sqrt(below * above);
            if (above / below - 1 <= 1e-3)
                return {ramp, false};
        } else {
            ramp = next;
        }
    }
    fail(arc.key.name(), ": the equivalent ramp of a ", slew * 1e12, " ps waveform did not settle in 60 rounds");
}

}  // namespace numpisheet
