#include "specify.hpp"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>

#include "error.hpp"

namespace numpisheet {

std::string verilog_expression(const std::string& function, const std::string& context)
{
    // operands side by side would be Liberty's implicit AND, which Verilog has no form for
    std::string text;
    char last = ' ';
    bool space = false;
    for (char c : function) {
        bool operand = std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        if (c == ' ') {
            space = true;
            continue;
        }
        if (!operand && std::string("!&|^()").find(c) == std::string::npos)
            fail(context, ": function '", function, "': '", c, "' is not taken");
        bool last_operand = std::isalnum(static_cast<unsigned char>(last)) || last == '_' || last == ')';
        if (space && last_operand && (operand || c == '(' || c == '!'))
            fail(context, ": function '", function, "' has an implicit AND");
        if (space && !text.empty())
            text += ' ';
        text += c;
        last = c;
        space = false;
    }
    if (text.empty())
        fail(context, ": empty function");
    return text;
}

namespace {

std::string condition(const std::string& when)
{
    std::string text;
    for (char c : when)
        text += c == '&' ? std::string(" & ") : std::string(1, c);
    return text;
}

// The SDF's INTERCONNECT to one sink, rise then fall at the sink
struct WireDelay {
    std::string from;            // u1/X, or an input port
    long long delay[2] = {0, 0};
};

WireDelay wire_to(const Netlist& netlist, const DesignTiming& timing, const std::string& net, const std::string& sink)
{
    if (std::find(netlist.inputs.begin(), netlist.inputs.end(), net) != netlist.inputs.end())
        return {net, {0, 0}};
    const NetResult& result = timing.net(net);
    for (size_t k = 0; k < result.sinks.size(); ++k)
        if (result.sinks[k] == sink)
            return {result.driver,
                    {femtoseconds(result.edge[0].wire_delay.at(k)), femtoseconds(result.edge[1].wire_delay.at(k))}};
    fail(netlist.module, ": net ", net, " has no sink ", sink);
}

std::string pair(long long rise, long long fall)
{
    return "(" + std::to_string(rise) + ", " + std::to_string(fall) + ")";
}

// The output edge of a negative sense comes from the other edge at the pin.
std::string delays(const ArcTiming& arc, const WireDelay& wire)
{
    bool positive = arc.key.sense == Sense::positive;
    return pair(femtoseconds(arc.delay[0]) + wire.delay[positive ? 0 : 1],
                femtoseconds(arc.delay[1]) + wire.delay[positive ? 1 : 0]);
}

}  // namespace

std::string specify_text(const Design& design, const DesignTiming& timing,
                         const std::map<std::string, std::map<std::string, std::string>>& functions)
{
    const Netlist& netlist = design.netlist;
    std::ostringstream text;
    text << "`timescale 1fs/1fs\n";

    // every module name, to what it times
    std::map<std::string, std::string> modules;
    auto claim = [&](const std::string& module, const std::string& what) {
        if (!modules.insert({module, what}).second)
            fail(netlist.module, ": module ", module, " would be both ", modules.at(module), " and ", what);
    };
    claim(netlist.module, "the top");

    std::map<std::string, std::string> module_of;
    for (const InstanceTiming& instance : timing.instances) {
        const Instance* cell_instance = nullptr;
        for (const Instance& candidate : netlist.instances)
            if (candidate.name == instance.instance)
                cell_instance = &candidate;
        if (!cell_instance)
            fail(netlist.module, ": timing of ", instance.instance, ", which the netlist lacks");
        std::string module = instance.cell + "__" + instance.instance;
        claim(module, "instance " + instance.instance);
        module_of[instance.instance] = module;

        auto cell = functions.find(instance.cell);
        if (cell == functions.end() || !cell->second.count(instance.output))
            fail(instance.cell, ": no function for output ", instance.output);

        std::string inputs;
        for (const auto& [pin, net] : cell_instance->pins)
            if (pin != instance.output)
                inputs += (inputs.empty() ? "" : ", ") + pin;
        WireDelay wire =
            wire_to(netlist, timing, cell_instance->net_of(instance.input), instance.instance + "/" + instance.input);
        text << "\nmodule " << module << " (" << inputs << ", " << instance.output << ");\n"
             << "  input " << inputs << ";\n"
             << "  output " << instance.output << ";\n"
             << "  assign " << instance.output << " = "
             << verilog_expression(cell->second.at(instance.output), instance.cell + "/" + instance.output) << ";\n"
             << "  specify\n"
             << "    // with the wire from " << wire.from << " to " << instance.input << ", " << wire.delay[0]
             << " rising and " << wire.delay[1] << " falling\n";
        for (const ArcTiming& arc : instance.arcs) {
            text << "    ";
            if (instance.arcs.size() > 1) {
                if (arc.key.when.empty())
                    fail(instance.instance, ": a sense of ", instance.input, " without a when among two");
                text << "if (" << condition(arc.key.when) << ") ";
            }
            text << "(" << instance.input << " => " << instance.output << ") = " << delays(arc, wire) << ";\n";
        }
        text << "  endspecify\nendmodule\n";
    }

    // one wire module for each output port, in place of its assign
    std::set<std::string> names(netlist.inputs.begin(), netlist.inputs.end());
    names.insert(netlist.outputs.begin(), netlist.outputs.end());
    names.insert(netlist.wires.begin(), netlist.wires.end());
    for (const Instance& instance : netlist.instances)
        names.insert(instance.name);
    std::vector<Instance> port_wires;
    for (const auto& [port, net] : netlist.assigns) {
        WireDelay wire = wire_to(netlist, timing, net, port);
        std::string module = netlist.module + "__" + port;
        Instance instance{port + "_wire", module, {{"A", net}, {"Y", port}}};
        if (names.count(instance.name))
            fail(netlist.module, ": ", instance.name, " is already a name of the netlist");
        claim(module, "port " + port);
        text << "\nmodule " << module << " (A, Y);\n"
             << "  input A;\n"
             << "  output Y;\n"
             << "  assign Y = A;\n"
             << "  specify\n"
             << "    // the wire from " << wire.from << "\n"
             << "    (A => Y) = " << pair(wire.delay[0], wire.delay[1]) << ";\n"
             << "  endspecify\nendmodule\n";
        port_wires.push_back(instance);
    }

    // top, its instances on their own modules
    Netlist top = netlist;
    for (Instance& instance : top.instances) {
        auto module = module_of.find(instance.name);
        if (module == module_of.end())
            fail(netlist.module, ": instance ", instance.name, " has no timing");
        instance.cell = module->second;
    }
    top.instances.insert(top.instances.end(), port_wires.begin(), port_wires.end());
    top.assigns.clear();
    text << "\n" << verilog_module(top);
    return text.str();
}

}  // namespace numpisheet
