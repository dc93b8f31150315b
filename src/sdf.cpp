#include "sdf.hpp"

#include <cstdio>
#include <cstdlib>
#include <sstream>

#include "error.hpp"

namespace numpisheet {

std::string sdf_value(long long femtoseconds)
{
    char text[48];
    long long whole = std::llabs(femtoseconds);
    std::snprintf(text, sizeof text, "%s%lld.%03lld", femtoseconds < 0 ? "-" : "", whole / 1000, whole % 1000);
    return text;
}

namespace {

std::string pair(double rise, double fall)
{
    return "(" + sdf_value(femtoseconds(rise)) + ") (" + sdf_value(femtoseconds(fall)) + ")";
}

std::string number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

std::string sdf_text(const Design& design, const DesignTiming& timing, const KitHeader& header,
                     const std::string& version)
{
    const Netlist& netlist = design.netlist;
    std::ostringstream text;
    text << "(DELAYFILE\n"
         << "  (SDFVERSION \"3.0\")\n"
         << "  (DESIGN \"" << netlist.module << "\")\n"
         << "  (VENDOR \"numpisheet\")\n"
         << "  (PROGRAM \"numpisheet sdf\")\n"
         << "  (VERSION \"" << version << "\")\n"
         << "  (DIVIDER /)\n"
         << "  (VOLTAGE " << number(header.voltage) << "::" << number(header.voltage) << ")\n"
         << "  (PROCESS \"" << header.process << "\")\n"
         << "  (TEMPERATURE " << number(header.temperature) << "::" << number(header.temperature) << ")\n"
         << "  (TIMESCALE 1ps)\n";

    // interconnect
    text << "  (CELL\n    (CELLTYPE \"" << netlist.module << "\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n";
    for (const Instance& instance : netlist.instances)
        for (const auto& [pin, net] : instance.pins)
            for (const std::string& port : netlist.inputs)
                if (net == port)
                    text << "        (INTERCONNECT " << port << " " << instance.name << "/" << pin << " "
                         << pair(0, 0) << ")\n";
    for (const NetResult& net : timing.nets)
        for (size_t k = 0; k < net.sinks.size(); ++k)
            text << "        (INTERCONNECT " << net.driver << " " << net.sinks[k] << " "
                 << pair(net.edge[0].wire_delay.at(k), net.edge[1].wire_delay.at(k)) << ")\n";
    text << "      )\n    )\n  )\n";

    // instance arcs
    for (const InstanceTiming& instance : timing.instances) {
        text << "  (CELL\n    (CELLTYPE \"" << instance.cell << "\")\n    (INSTANCE " << instance.instance
             << ")\n    (DELAY\n      (ABSOLUTE\n";
        const std::string& in = instance.input;
        const std::string& out = instance.output;
        if (instance.arcs.size() == 1) {
            const ArcTiming& arc = instance.arcs[0];
            text << "        (IOPATH " << in << " " << out << " " << pair(arc.delay[0], arc.delay[1]) << ")\n";
        } else if (instance.arcs.size() == 2) {
            const ArcTiming* positive = nullptr;
            const ArcTiming* negative = nullptr;
            for (const ArcTiming& arc : instance.arcs)
                (arc.key.sense == Sense::positive ? positive : negative) = &arc;
            if (!positive || !negative)
                fail(instance.instance, ": two arcs from ", in, " of one sense");
            text << "        (IOPATH (posedge " << in << ") " << out << " "
                 << pair(positive->delay[0], negative->delay[1]) << ")\n"
                 << "        (IOPATH (negedge " << in << ") " << out << " "
                 << pair(negative->delay[0], positive->delay[1]) << ")\n";
        } else {
            fail(instance.instance, ": ", instance.arcs.size(), " arcs from ", in, "; SDF takes one or two senses");
        }
        text << "      )\n    )\n  )\n";
    }
    text << ")\n";
    return text.str();
}

}  // namespace numpisheet
