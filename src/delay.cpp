#include "delay.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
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

struct ShapeMap {
    std::vector<double> log_x;    // ramp in units of tau
    std::vector<double> share;    // (t90 - t50) / (t80 - t20), falling
    std::vector<double> width;    // t80 - t20 in units of tau
};

// One capacitor behind a ramp of x tau, tabulated once on 4001 log-spaced x from the flat
// part's end to 20. The share falls to its least value near x = 9.03 and then rises again
// towards 2/3, so the map stops at its least value.
const ShapeMap& shape_map()
{
    static const ShapeMap map = [] {
        ShapeMap built;
        const int points = 4001;
        double first = std::log(flat_ramp_end()), last = std::log(20.0);
        for (int i = 0; i < points; ++i) {
            double log_x = first + (last - first) * i / (points - 1);
            double x = std::exp(log_x);
            double t20 = lumped_trip_time(1, 1, x, 0.2), t50 = lumped_trip_time(1, 1, x, 0.5);
            double t80 = lumped_trip_time(1, 1, x, 0.8), t90 = lumped_trip_time(1, 1, x, 0.9);
            double share = (t90 - t50) / (t80 - t20);
            if (i > 0 && !(share < built.share.back()))
                break;
            built.log_x.push_back(log_x);
            built.share.push_back(share);
            built.width.push_back(t80 - t20);
        }
        if (built.share.size() < 2 || built.log_x.back() >= last)
            fail("the tail share of a ramp into one capacitor has no least value below x = 20");
        return built;
    }();
    return map;
}

NetTiming timing_of(const ArcTables& arc, const Tree* tree, const Pi& pi, double slew, double ceff)
{
    NetTiming timing;
    timing.delay = arc.delay.lookup(slew, ceff, arc.key, "delay");

    bool resistive = !pi.lumped && pi.r > 0;
    if (resistive) {
        timing.source = waveform_source(arc, slew, ceff, &timing.source_at_end);
        resistive = pi.r * pi.c2 >= 1e-6 * timing.source.rs * pi.c_total;
    }
    if (!resistive) {
        timing.source = {};
        timing.source_at_end = false;
        timing.slew = arc.transition.lookup(slew, pi.c_total, arc.key, "transition");
        if (!tree)
            return timing;
        std::vector<double> elmore = elmore_delays(*tree, 0);
        for (const Sink& sink : tree->sinks)
            timing.sinks.push_back({sink.node, sink.pin, elmore[sink.node], timing.slew});
        return timing;
    }

    NetTiming response = source_response(tree, pi, timing.source);
    response.delay = timing.delay;
    response.source_at_end = timing.source_at_end;
    return response;
}

}  // namespace

NetTiming source_response(const Tree* tree, const Pi& pi, const TheveninSource& source)
{
    if (pi.lumped || !(pi.r > 0))
        fail("net response of a pi without resistance (r = ", pi.r, " ohm)");
    if (!(source.rs > 0) || !std::isfinite(source.rs) || !(source.tr >= 0) || !std::isfinite(source.tr))
        fail("net response behind a source of ", source.rs, " ohm and a ", source.tr, " s ramp");
    NetTiming timing;
    timing.source = source;
    Response pin = pi_response(pi, source.rs);
    Crossings driver = crossings(pin, source.tr);
    timing.slew = driver.high - driver.low;
    if (!tree)
        return timing;
    std::vector<double> elmore = elmore_delays(*tree, source.rs);
    for (const Sink& sink : tree->sinks) {
        Crossings far = crossings(sink_response(pin, elmore[sink.node]), source.tr);
        timing.sinks.push_back({sink.node, sink.pin, far.middle - driver.middle, far.high - far.low});
    }
    return timing;
}

TheveninSource waveform_source(const ArcTables& arc, double slew, double c, bool* at_end)
{
    if (!std::isfinite(c) || c <= 0)
        fail(arc.key.name(), ": waveform source at load ", c, " F: the load must be positive");
    double width = arc.transition.lookup(slew, c, arc.key, "transition");
    double tail = arc.t90.lookup(slew, c, arc.key, "t90") - arc.delay.lookup(slew, c, arc.key, "delay");
    if (!(width > 0) || !(tail > 0))
        fail(arc.key.name(), ": a 20-80 time of ", width, " s and a 50-to-90 tail of ", tail, " s at slew ", slew,
             " s and load ", c, " F");

    // the share falls with x, so the first entry below it brackets the root
    const ShapeMap& map = shape_map();
    double share = tail / width;
    double log_x, unit;
    bool end = share >= map.share.front() || share <= map.share.back();
    if (share >= map.share.front()) {
        log_x = map.log_x.front();
        unit = map.width.front();
    } else if (share <= map.share.back()) {
        log_x = map.log_x.back();
        unit = map.width.back();
    } else {
        size_t high = std::upper_bound(map.share.begin(), map.share.end(), share, std::greater<double>()) -
                      map.share.begin();
        size_t low = high - 1;
        double f = (map.share[low] - share) / (map.share[low] - map.share[high]);
        log_x = map.log_x[low] + f * (map.log_x[high] - map.log_x[low]);
        unit = map.width[low] + f * (map.width[high] - map.width[low]);
    }
    if (at_end)
        *at_end = end;

    double tau = width / unit;
    TheveninSource source;
    source.rs = tau / c;
    source.tr = std::exp(log_x) * tau;
    return source;
}

double shape_ramp_end()
{
    return std::exp(shape_map().log_x.back());
}

NetTiming net_timing(const ArcTables& arc, const Tree& tree, const Pi& pi, double slew, double ceff)
{
    return timing_of(arc, &tree, pi, slew, ceff);
}

NetTiming driver_timing(const ArcTables& arc, const Pi& pi, double slew, double ceff)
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
