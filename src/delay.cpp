#include "delay.hpp"

#include <cmath>
#include <sstream>

#include "error.hpp"
#include "response.hpp"
#include "spice.hpp"

namespace numpisheet {

namespace {

const int max_steps = 50;

// Two residues of a sink on the pin's poles: unit gain and the sink's Elmore delay.
Response sink_response(const Response& pin, double elmore)
{
    double tau_slow = -1 / pin.s[0];
    double tau_fast = std::isfinite(pin.s[1]) ? -1 / pin.s[1] : 0;
    double slow = (elmore - tau_fast) / (tau_slow - tau_fast);
    Response sink = pin;
    sink.a[0] = -slow;
    sink.a[1] = slow - 1;
    return sink;
}

}  // namespace

Crossings crossings(const Response& response, double tr)
{
    Crossings times;
    times.low = crossing_time(response, tr, 0.2, max_steps);
    times.middle = crossing_time(response, tr, 0.5, max_steps);
    times.high = crossing_time(response, tr, 0.8, max_steps);
    return times;
}

namespace {

NetTiming timing_of(const ArcTables& arc, const Tree* tree, const Pi& pi, double slew, const CeffResult& ceff)
{
    std::string context = arc.key.name();
    NetTiming timing;
    timing.delay = arc.delay.lookup(slew, ceff.ceff, context + " delay");

    bool resistive = !pi.lumped && ceff.rs > 0 && pi.r * pi.c2 >= 1e-6 * ceff.rs * pi.c_total;
    if (!resistive) {
        timing.slew = arc.transition.lookup(slew, pi.c_total, context + " transition");
        if (!tree)
            return timing;
        std::vector<double> elmore = elmore_delays(*tree, 0);
        for (const Sink& sink : tree->sinks)
            timing.sinks.push_back({sink.node, sink.pin, elmore[sink.node], timing.slew});
        return timing;
    }

    Response pin = pi_response(pi, ceff.rs);
    Crossings driver = crossings(pin, ceff.tr);
    timing.slew = driver.high - driver.low;
    if (!tree)
        return timing;
    std::vector<double> elmore = elmore_delays(*tree, ceff.rs);
    for (const Sink& sink : tree->sinks) {
        Crossings far = crossings(sink_response(pin, elmore[sink.node]), ceff.tr);
        timing.sinks.push_back({sink.node, sink.pin, far.middle - driver.middle, far.high - far.low});
    }
    return timing;
}

}  // namespace

NetTiming net_timing(const ArcTables& arc, const Tree& tree, const Pi& pi, double slew,
                     const CeffResult& ceff)
{
    return timing_of(arc, &tree, pi, slew, ceff);
}

NetTiming driver_timing(const ArcTables& arc, const Pi& pi, double slew, const CeffResult& ceff)
{
    return timing_of(arc, nullptr, pi, slew, ceff);
}

std::vector<std::string> slew_violations(const std::string& net, const Tree& tree,
                                         const NetTiming& timing, double max_slew)
{
    if (!(max_slew > 0) || !std::isfinite(max_slew))
        fail("net ", net, ": slew limit ", max_slew, " s");
    if (timing.sinks.size() != tree.sinks.size())
        fail("net ", net, ": ", timing.sinks.size(), " sink timings for ", tree.sinks.size(), " sinks");

    auto line = [&](const std::string& where, double value) {
        std::ostringstream text;
        text << "net " << net << " " << where << ": slew " << spice_number(value * 1e12) << " ps past "
             << spice_number(max_slew * 1e12) << " ps";
        return text.str();
    };
    std::vector<std::string> lines;
    auto check = [&](const std::string& where, double value) {
        if (!std::isfinite(value))
            fail("net ", net, " ", where, ": slew ", value, " s");
        if (value > max_slew)
            lines.push_back(line(where, value));
    };
    check("driver pin", timing.slew);
    for (size_t k = 0; k < timing.sinks.size(); ++k)
        check("sink " + std::to_string(k) + " " + tree.sinks[k].pin + " on node " + std::to_string(tree.sinks[k].node),
              timing.sinks[k].slew);
    return lines;
}

}  // namespace numpisheet
