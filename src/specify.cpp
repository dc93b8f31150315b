#include "specify.hpp"

#include <cctype>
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

std::string delays(const ArcTiming& arc)
{
    return "(" + std::to_string(femtoseconds(arc.delay[0])) + ", " + std::to_string(femtoseconds(arc.delay[1])) + ")";
}

}  // namespace

std::string specify_text(const Design& design, const DesignTiming& timing,
                         const std::map<std::string, std::map<std::string, std::string>>& functions)
{
    const Netlist& netlist = design.netlist;
    std::ostringstream text;
    text << "`timescale 1fs/1fs\n";

    std::map<std::string, std::string> module_of;
    for (const InstanceTiming& instance : timing.instances) {
        const Instance* cell_instance = nullptr;
        for (const Instance& candidate : netlist.instances)
            if (candidate.name == instance.instance)
                cell_instance = &candidate;
        if (!cell_instance)
            fail(netlist.module, ": timing of ", instance.instance, ", which the netlist lacks");
        std::string module = instance.cell + "__" + instance.instance;
        module_of[instance.instance] = module;

        auto cell = functions.find(instance.cell);
        if (cell == functions.end() || !cell->second.count(instance.output))
            fail(instance.cell, ": no function for output ", instance.output);

        std::string inputs;
        for (const auto& [pin, net] : cell_instance->pins)
            if (pin != instance.output)
                inputs += (inputs.empty() ? "" : ", ") + pin;
        text << "\nmodule " << module << " (" << inputs << ", " << instance.output << ");\n"
             << "  input " << inputs << ";\n"
             << "  output " << instance.output << ";\n"
             << "  assign " << instance.output << " = "
             << verilog_expression(cell->second.at(instance.output), instance.cell + "/" + instance.output) << ";\n"
             << "  specify\n";
        for (const ArcTiming& arc : instance.arcs) {
            text << "    ";
            if (instance.arcs.size() > 1) {
                if (arc.key.when.empty())
                    fail(instance.instance, ": a sense of ", instance.input, " without a when among two");
                text << "if (" << condition(arc.key.when) << ") ";
            }
            text << "(" << instance.input << " => " << instance.output << ") = " << delays(arc) << ";\n";
        }
        text << "  endspecify\nendmodule\n";
    }

    // top, its instances on their own modules
    Netlist top = netlist;
    for (Instance& instance : top.instances) {
        auto module = module_of.find(instance.name);
        if (module == module_of.end())
            fail(netlist.module, ": instance ", instance.name, " has no timing");
        instance.cell = module->second;
    }
    text << "\n" << verilog_module(top);
    return text.str();
}

}  // namespace numpisheet
