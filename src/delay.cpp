#include "delay.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>

#include "driver.hpp"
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

DrivenNet run_driver(const ArcTables& arc, const Tree* tree, const Pi& pi, double slew, bool tail)
{
    if (!arc.driver)
        fail(arc.key.name(), ": no current-source driver, because its tables have no level times");
    std::vector<TransferMoments> moments;
    if (tree) {
        std::vector<TransferMoments> nodes = transfer_moments(*tree);
        for (const Sink& sink : tree->sinks)
            moments.push_back(nodes[sink.node]);
    }
    return drive_net(*arc.driver, slew, pi, moments, tail);
}

NetTiming timing_from(const ArcTables& arc, const Tree* tree, const DrivenNet& driven, double slew, double ceff,
                      bool tail)
{
    NetTiming timing;
    timing.delay = arc.delay.lookup(slew, ceff, arc.key, "delay");
    timing.slew = driven.pin_high - driven.pin_low;
    timing.beyond_axis = driven.beyond_axis;
    if (!tree)
        return timing;
    for (size_t k = 0; k < tree->sinks.size(); ++k) {
        const Sink& sink = tree->sinks[k];
        timing.sinks.push_back({sink.node, sink.pin, driven.sink_middle[k] - driven.pin_middle, driven.sink_slew[k], {}});
        if (tail)
            for (double time : driven.sink_level_time[k])
                timing.sinks.back().level_time.push_back(time - driven.sink_middle[k]);
    }
    return timing;
}

NetTiming timing_of(const ArcTables& arc, const Tree* tree, const Pi& pi, double slew, double ceff, bool tail)
{
    return timing_from(arc, tree, run_driver(arc, tree, pi, slew, tail), slew, ceff, tail);
}

}  // namespace

NetTiming source_response(const Tree* tree, const Pi& pi, const TheveninSource& source)
{
    if (pi.lumped || !(pi.r > 0))
        fail("net response of a pi without resistance (r = ", pi.r, " ohm)");
    if (!(source.rs > 0) || !std::isfinite(source.rs) || !(source.tr >= 0) || !std::isfinite(source.tr))
        fail("net response behind a source of ", source.rs, " ohm and a ", source.tr, " s ramp");
    NetTiming timing;
    Response pin = pi_response(pi, source.rs);
    Crossings driver = crossings(pin, source.tr);
    timing.slew = driver.high - driver.low;
    if (!tree)
        return timing;
    std::vector<double> elmore = elmore_delays(*tree, source.rs);
    for (const Sink& sink : tree->sinks) {
        Crossings far = crossings(sink_response(pin, elmore[sink.node]), source.tr);
        timing.sinks.push_back({sink.node, sink.pin, far.middle - driver.middle, far.high - far.low, {}});
    }
    return timing;
}

NetTiming net_timing(const ArcTables& arc, const Tree& tree, const Pi& pi, double slew, double ceff, bool tail)
{
    return timing_of(arc, &tree, pi, slew, ceff, tail);
}

NetTiming driver_timing(const ArcTables& arc, const Pi& pi, double slew, double ceff)
{
    return timing_of(arc, nullptr, pi, slew, ceff, false);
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

NetEstimate estimate_net(Estimator estimator, const ArcTables& arc, const Tree* tree, const Pi& pi, double slew,
                         const CeffSettings& settings, bool tail)
{
    NetEstimate estimate;
    if (estimator != Estimator::current_source) {
        estimate.ceff = estimate_ceff(estimator, pi, arc, slew, settings);
        estimate.timing = timing_of(arc, tree, pi, slew, estimate.ceff.ceff, tail);
        return estimate;
    }
    DrivenNet driven = run_driver(arc, tree, pi, slew, tail);
    estimate.ceff = estimate_ceff(estimator, pi, arc, slew, settings, driven.pin_middle);
    estimate.timing = timing_from(arc, tree, driven, slew, estimate.ceff.ceff, tail);
    return estimate;
}

}  // namespace numpisheet
