#include "ceff.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <vector>

#include "drive.hpp"
#include "driver.hpp"
#include "error.hpp"
#include "response.hpp"

namespace numpisheet {

namespace {

bool finite(double value) { return std::isfinite(value); }

void check_source(double rs, double tr, double vth)
{
    if (!finite(rs) || rs < 0)
        fail("source resistance ", rs, " ohm");
    if (!finite(tr) || tr < 0)
        fail("source ramp time ", tr, " s");
    if (!finite(vth) || vth <= 0 || vth >= 1)
        fail("trip fraction ", vth, " outside (0, 1)");
}

}  // namespace

const std::vector<Estimator>& all_estimators()
{
    static const std::vector<Estimator> list = {Estimator::thesis_step, Estimator::thesis_ramp,
                                                Estimator::unblended,   Estimator::empirical,
                                                Estimator::iterated,    Estimator::current_source,
                                                Estimator::lumped};
    return list;
}

const char* estimator_name(Estimator estimator)
{
    switch (estimator) {
    case Estimator::thesis_step: return "thesis_step";
    case Estimator::thesis_ramp: return "thesis_ramp";
    case Estimator::unblended: return "unblended";
    case Estimator::empirical: return "empirical";
    case Estimator::iterated: return "iterated";
    case Estimator::current_source: return "current_source";
    case Estimator::lumped: return "lumped";
    }
    fail("estimator ", static_cast<int>(estimator), " has no name");
}

Estimator parse_estimator(const std::string& text)
{
    for (Estimator estimator : all_estimators())
        if (text == estimator_name(estimator))
            return estimator;
    fail("unknown estimator '", text,
         "' (thesis_step, thesis_ramp, unblended, empirical, iterated, current_source or lumped)");
}

namespace {

double pi_trip_time_limited(const Pi& pi, double rs, double tr, double vth, int max_steps)
{
    check_source(rs, tr, vth);
    if (!finite(pi.c_total) || pi.c_total < 0)
        fail("pi model with total capacitance ", pi.c_total, " F");
    if (pi.lumped || pi.r * pi.c2 < 1e-6 * rs * pi.c_total)
        return lumped_trip_time(pi.c_total, rs, tr, vth);
    if (!finite(pi.c1) || !finite(pi.r) || !finite(pi.c2) || pi.c1 < 0 || pi.r < 0 || pi.c2 < 0)
        fail("pi model with c1 = ", pi.c1, ", r = ", pi.r, ", c2 = ", pi.c2);
    return crossing_time(pi_response(pi, rs), tr, vth, max_steps);
}

}  // namespace

double pi_trip_time(const Pi& pi, double rs, double tr, double vth)
{
    return pi_trip_time_limited(pi, rs, tr, vth, 50);
}

double lumped_trip_time(double c, double rs, double tr, double vth)
{
    check_source(rs, tr, vth);
    if (!finite(c) || c < 0)
        fail("load capacitance ", c, " F");
    double tau = rs * c;
    if (tau == 0)
        return vth * tr;

    // past the ramp the crossing has a closed form
    if (tr == 0)
        return -tau * std::log1p(-vth);
    double after = tau * std::log(tau * std::expm1(tr / tau) / ((1 - vth) * tr));
    if (finite(after) && after > tr)
        return after;
    return crossing_time(lumped_response(c, rs), tr, vth, 50);
}

double ramp_k2(double th, double tr)
{
    if (!finite(th) || th <= 0)
        fail("k2 for a trip time of ", th, " s");
    if (!finite(tr) || tr < 0)
        fail("k2 for a ramp time of ", tr, " s");
    if (tr == 0)
        return std::log(2.0);
    if (th <= 0.5 * tr)
        fail("k2 for a trip time of ", th, " s, not after the input's own 50% at ", 0.5 * tr, " s");

    // Halving to a pair of neighbouring doubles, where 200 halvings always suffice. Newton's
    // method finds the root first, and the halving then runs on a few ulps around it, which
    // ends on the same pair as halving the whole bracket wherever the rounded function changes
    // sign only once there, at a fraction of the cost.
    auto solve = [](double low, double high, auto&& rising, auto&& slope) {
        auto halve = [&rising](double below, double above) {
            for (int step = 0; step < 200; ++step) {
                double middle = 0.5 * (below + above);
                if (middle <= below || middle >= above)
                    return middle;
                double value = rising(middle);
                if (value == 0)
                    return middle;
                if (value < 0)
                    below = middle;
                else
                    above = middle;
            }
            return 0.5 * (below + above);
        };

        double left = low, right = high, k = 0.5 * (low + high);
        for (int step = 0; step < 50; ++step) {
            double value = rising(k);
            if (value == 0)
                break;
            (value < 0 ? left : right) = k;
            double next = k - value / slope(k);
            if (!(next > left && next < right))
                next = 0.5 * (left + right);
            bool settled = std::abs(next - k) <= 1e-15 * k;
            k = next;
            if (settled)
                break;
        }
        for (double width = 4e-16 * k;; width *= 64) {
            double below = std::max(low, k - width), above = std::min(high, k + width);
            if ((below == low || rising(below) < 0) && (above == high || rising(above) > 0))
                return halve(below, above);
        }
    };

    if (th <= tr) {
        // TH - tau (1 - exp(-TH/tau)) = TR/2 with tau = TH/k2: k2 = alpha (1 - exp(-k2)).
        // The root lies between ln(alpha) and alpha for every alpha > 1.
        double alpha = th / (th - 0.5 * tr);
        return solve(
            std::log(alpha), alpha, [alpha](double k) { return k + alpha * std::expm1(-k); },
            [alpha](double k) { return 1 - alpha * std::exp(-k); });
    }

    // 1 - (tau/TR) exp(-TH/tau) (exp(TR/tau) - 1) = 1/2, so with rho = TR/TH
    // exp(-k2) expm1(k2 rho) / (k2 rho) = 1/2, whose root runs from ln 2 (rho = 0) to 1.594 (rho = 1).
    double rho = tr / th;
    return solve(
        std::log(2.0), 2.0,
        [rho](double k) { return std::log(0.5) + k - std::log(std::expm1(k * rho) / (k * rho)); },
        [rho](double k) { return 1 + 1 / k - rho * std::exp(k * rho) / std::expm1(k * rho); });
}

double km_blend(double c_total, double c_x, double dld, double dnl, double numerator)
{
    if (!finite(c_total) || !finite(c_x) || !finite(dld) || !finite(dnl) || !finite(numerator))
        fail("Kahng-Muddu blend of c_total = ", c_total, ", c_x = ", c_x, ", DLD = ", dld,
             ", DNL = ", dnl, ", N = ", numerator);
    if (dnl <= 0 || dld <= 0)
        fail("Kahng-Muddu blend with DLD = ", dld, " s and DNL = ", dnl, " s: both must be positive");
    double shielded = c_total - c_x;
    return c_total - 5 * shielded + shielded * numerator / (1 + dld / dnl);
}

double empirical_ceff(const Pi& pi, double rs, double tr)
{
    if (!finite(rs) || rs <= 0)
        fail("empirical Ceff with rs = ", rs, " ohm");
    if (!finite(tr) || tr < 0)
        fail("empirical Ceff with a ramp time of ", tr, " s");
    if (!finite(pi.c_total) || pi.c_total < 0)
        fail("empirical Ceff of a pi model with total capacitance ", pi.c_total, " F");
    if (pi.lumped || pi.r == 0)
        return pi.c_total;
    if (!finite(pi.c1) || !finite(pi.r) || !finite(pi.c2) || pi.r < 0 || pi.c2 < 0)
        fail("empirical Ceff of a pi model with c1 = ", pi.c1, ", r = ", pi.r, ", c2 = ", pi.c2);
    if (tr == 0)
        return pi.c1;
    return pi.c1 + pi.c2 / (1 + 8.5 * pi.r * pi.r * pi.c2 / (rs * tr));
}

namespace {

double lumped_slew(double c, double rs, double tr)
{
    return lumped_trip_time(c, rs, tr, 0.8) - lumped_trip_time(c, rs, tr, 0.2);
}

// 20-80 slew of one capacitor behind a ramp, in units of tau, against x = TR / tau
double unit_slew(double x)
{
    return lumped_slew(1, 1, x);
}

// (C / slew) d slew / dC at a fixed ramp, which is 1 - x f'(x) / f(x) for f = unit_slew.
// It is exactly 1 while the ramp ends before the 20% crossing (x up to flat_ramp_end()),
// and it falls towards 0 for a slow ramp, whose output follows the input.
double unit_slew_load_slope(double x)
{
    if (x == 0)
        return 1;
    const double step = 1e-4;
    return 1 - (unit_slew(x * (1 + step)) - unit_slew(x * (1 - step))) / (2 * step * unit_slew(x));
}

}  // namespace

// Longest ramp that ends before the output reaches 20%: (1 - exp(-x)) / x = 0.8, x = 0.4642.
// Every ramp up to it gives the step's slew, so the table cannot tell them apart.
double flat_ramp_end()
{
    static const double end = [] {
        double low = 0.01, high = 2;
        for (int step = 0; step < 100; ++step) {
            double middle = 0.5 * (low + high);
            if ((1 - std::exp(-middle)) / middle > 0.8)
                low = middle;
            else
                high = middle;
        }
        return 0.5 * (low + high);
    }();
    return end;
}


namespace {

// Ramp x whose relative load slope is target, by geometric bisection to 1e-12.
double bisected_ramp(double target, const ArcKey& arc)
{
    double below = flat_ramp_end();
    double above = 1;
    for (int growth = 0; unit_slew_load_slope(above) > target; ++growth) {
        if (growth > 60)
            fail(arc.name(), " transition: no source ramp gives a relative load slope of ", target);
        below = above;
        above *= 2;
    }
    for (int step = 0; step < 200 && above > below * (1 + 1e-12); ++step) {
        double middle = std::sqrt(below * above);
        if (unit_slew_load_slope(middle) > target)
            below = middle;
        else
            above = middle;
    }
    return std::sqrt(below * above);
}

// The relative load slope S on a grid uniform in ln x from the flat part's end to x = 16,
// with dS/d ln x at every node, for one cubic Hermite polynomial a cell. Past x = 16, where S
// is below 0.007, its rounding noise of a few 1e-12 moves the root by 1e-10 and more, so
// those ramps keep the bisection.
struct SlopeTable {
    double first = 0;               // ln x of node 0
    double step = 0;
    std::vector<double> slope;      // falling
    std::vector<double> rate;       // dS/d ln x
    std::vector<char> smooth;       // a cell whose midpoint holds S to 1e-10
};

double hermite(const SlopeTable& table, size_t cell, double t, double* rate)
{
    double s0 = table.slope[cell], s1 = table.slope[cell + 1];
    double m0 = table.rate[cell] * table.step, m1 = table.rate[cell + 1] * table.step;
    double t2 = t * t, t3 = t2 * t;
    if (rate)
        *rate = ((6 * t2 - 6 * t) * (s0 - s1) + (3 * t2 - 4 * t + 1) * m0 + (3 * t2 - 2 * t) * m1) / table.step;
    return (2 * t3 - 3 * t2 + 1) * s0 + (t3 - 2 * t2 + t) * m0 + (-2 * t3 + 3 * t2) * s1 + (t3 - t2) * m1;
}

const SlopeTable& slope_table()
{
    static const SlopeTable table = [] {
        SlopeTable built;
        const int cells = 900;
        built.first = std::log(flat_ramp_end());
        built.step = (std::log(16.0) - built.first) / cells;
        for (int i = 0; i <= cells; ++i)
            built.slope.push_back(unit_slew_load_slope(std::exp(built.first + i * built.step)));

        // fourth-order differences, one-sided at the ends
        const std::vector<double>& s = built.slope;
        double h12 = 12 * built.step;
        for (int i = 0; i <= cells; ++i) {
            double rate;
            if (i < 2)
                rate = i == 0 ? (-25 * s[0] + 48 * s[1] - 36 * s[2] + 16 * s[3] - 3 * s[4]) / h12
                              : (-3 * s[0] - 10 * s[1] + 18 * s[2] - 6 * s[3] + s[4]) / h12;
            else if (i > cells - 2)
                rate = i == cells ? (25 * s[i] - 48 * s[i - 1] + 36 * s[i - 2] - 16 * s[i - 3] + 3 * s[i - 4]) / h12
                                  : (3 * s[i + 1] + 10 * s[i] - 18 * s[i - 1] + 6 * s[i - 2] - s[i - 3]) / h12;
            else
                rate = (-s[i + 2] + 8 * s[i + 1] - 8 * s[i - 1] + s[i - 2]) / h12;
            built.rate.push_back(rate);
        }

        for (int i = 0; i < cells; ++i) {
            double middle = unit_slew_load_slope(std::exp(built.first + (i + 0.5) * built.step));
            bool falling = s[i + 1] < s[i] && built.rate[i] < 0 && built.rate[i + 1] < 0;
            built.smooth.push_back(falling && std::abs(hermite(built, i, 0.5, nullptr) - middle) <= 1e-10);
        }
        return built;
    }();
    return table;
}

struct Ramp {
    double x = 0;       // TR / tau
    double slew = 0;    // unit_slew(x)
};

// The Hermite cell gives x to about 1e-10, and one exact S at that x corrects it by a Newton
// step on the cell's own slope, which leaves it within the rounding noise of the bisection's
// root. A rough cell, a target off the table, a slope that does not fall or a step above
// 1e-6 takes the bisection.
Ramp ramp_for_slope(double target, const ArcKey& arc)
{
    const SlopeTable& table = slope_table();
    auto bisected = [&] {
        Ramp ramp;
        ramp.x = bisected_ramp(target, arc);
        ramp.slew = unit_slew(ramp.x);
        return ramp;
    };
    if (!(target < table.slope.front() && target > table.slope.back()))
        return bisected();
    size_t cell = std::upper_bound(table.slope.begin(), table.slope.end(), target, std::greater<double>()) -
                  table.slope.begin() - 1;
    if (!table.smooth[cell])
        return bisected();

    // Newton on the cell's polynomial from the chord
    double t = (table.slope[cell] - target) / (table.slope[cell] - table.slope[cell + 1]);
    double rate = 0;
    for (int step = 0; step < 8; ++step) {
        double change = (hermite(table, cell, t, &rate) - target) / (rate * table.step);
        t = std::min(1.0, std::max(0.0, t - change));
        if (std::abs(change) < 1e-13)
            break;
    }
    hermite(table, cell, t, &rate);
    double x0 = std::exp(table.first + (cell + t) * table.step);

    // exact S and unit slew at x0, as unit_slew_load_slope forms them
    const double step = 1e-4;
    double slew0 = unit_slew(x0);
    double slope0 = 1 - (unit_slew(x0 * (1 + step)) - unit_slew(x0 * (1 - step))) / (2 * step * slew0);
    double change = (slope0 - target) / rate;
    if (!(rate < 0) || !(std::abs(change) <= 1e-6))
        return bisected();
    Ramp ramp;
    ramp.x = x0 * std::exp(-change);
    ramp.slew = slew0 * std::exp(-(1 - slope0) * change);
    return ramp;
}

// thevenin_source on a transition table that has passed its check. The load slope is a
// central difference over 5% either side, narrowed to stay centred near the ends of the load
// axis, and one-sided within 0.1% of an end.
TheveninSource checked_source(const ArcTables& arc, double slew, double c)
{
    auto name = [&] { return arc.key.name() + " transition"; };
    if (!finite(c) || c <= 0)
        fail(arc.key.name(), ": Thevenin source at load ", c, " F: the load must be positive");
    const Table2D& table = arc.transition;
    double output = table.interpolate(slew, c, arc.key, "transition");
    if (!finite(output) || output <= 0)
        fail(name(), ": slew ", output, " s at load ", c, " F");
    double half = std::min({0.05 * c, c - table.load.front(), table.load.back() - c});
    double low = c - half;
    double high = c + half;
    if (half < 1e-3 * c) {
        low = std::max(0.95 * c, table.load.front());
        high = std::min(1.05 * c, table.load.back());
    }
    if (!(high > low))
        fail(name(), ": no load interval around ", c, " F");
    double gradient = (table.interpolate(slew, high, arc.key, "transition") -
                       table.interpolate(slew, low, arc.key, "transition")) /
                      (high - low);
    double target = c * gradient / output;
    if (!finite(target) || target <= 0)
        fail(name(), ": slew ", output, " s does not rise with load at ", c, " F (slope ", gradient,
             " s/F)");

    // A relative slope within 1e-6 of 1 (the table's own rounding) takes the longest ramp of
    // the flat part, so the source moves continuously as the slope leaves 1.
    if (target > 1 + 1e-6)
        fail(name(), ": slew ", output, " s rises faster than in proportion to load at ", c,
             " F (relative slope ", target, "); no Thevenin source gives that");
    Ramp ramp;
    if (target < 1 - 1e-6) {
        ramp = ramp_for_slope(target, arc.key);
    } else {
        ramp.x = flat_ramp_end();
        ramp.slew = unit_slew(ramp.x);
    }

    double tau = output / ramp.slew;
    TheveninSource source;
    source.rs = tau / c;
    source.tr = ramp.x * tau;
    return source;
}

}  // namespace

TheveninSource thevenin_source(const ArcTables& arc, double slew, double c)
{
    if (!finite(c) || c <= 0)
        fail(arc.key.name(), ": Thevenin source at load ", c, " F: the load must be positive");
    arc.transition.check(arc.key, "transition");
    return checked_source(arc, slew, c);
}

double delay_load(const ArcTables& arc, double slew, double t)
{
    const std::vector<double>& load = arc.delay.load;
    arc.delay.check(arc.key, "delay");
    if (!finite(t))
        fail(arc.key.name(), " delay: no load gives a delay of ", t, " s");
    double before = arc.delay.interpolate(slew, load.front(), arc.key, "delay");
    for (size_t j = 1; j < load.size(); ++j) {
        double after = arc.delay.interpolate(slew, load[j], arc.key, "delay");
        if (!(after > before))
            fail(arc.key.name(), " delay: at slew ", slew, " s the delay does not rise with load from ", load[j - 1],
                 " to ", load[j], " F");
        if (t <= after) {
            if (t < before)
                break;
            return load[j - 1] + (t - before) / (after - before) * (load[j] - load[j - 1]);
        }
        before = after;
    }
    fail(arc.key.name(), " delay: ", t * 1e12, " ps lies outside the row at slew ", slew * 1e12, " ps (",
         arc.delay.interpolate(slew, load.front(), arc.key, "delay") * 1e12, " to ", before * 1e12,
         " ps), so no load on the axis gives it");
}

namespace {

void check_settings(const CeffSettings& settings)
{
    if (!std::isfinite(settings.km_numerator))
        fail("Kahng-Muddu numerator ", settings.km_numerator);
    if (settings.max_newton_steps < 1 || settings.max_rounds < 1)
        fail("Ceff limits of ", settings.max_newton_steps, " Newton steps and ", settings.max_rounds,
             " rounds");
    if (!(settings.round_tolerance > 0))
        fail("Ceff round tolerance ", settings.round_tolerance);
}

}  // namespace

CeffResult current_source_ceff(const ArcTables& arc, double slew, double c_total, double pin_middle,
                               const CeffSettings& settings)
{
    if (!arc.driver)
        fail(arc.key.name(), ": no current-source driver, because its tables have no level times");
    arc.delay.check(arc.key, "delay");
    if (!finite(pin_middle))
        fail(arc.key.name(), ": pin 50% time ", pin_middle, " s");
    CeffResult result;
    result.estimator = Estimator::current_source;
    result.th = pin_middle;

    // The driver on a lumped load misses the table's own delay, by up to tens of ps, because its pin
    // starts at the lightest load's first level. Each round takes the load whose table delay,
    // less that miss at the last load, is the pi's time, so the miss cancels.
    double c = c_total;
    for (int round = 1; round <= settings.max_rounds; ++round) {
        Pi load;
        load.c1 = c;
        load.c_total = c;
        double miss = pin_middle_time(*arc.driver, slew, load) - arc.delay.interpolate(slew, c, arc.key, "delay");
        double next = delay_load(arc, slew, result.th - miss);
        result.rounds = round;
        result.ceff = next;
        if (std::abs(next - c) < settings.round_tolerance * std::abs(c))
            return result;
        c = next;
    }
    fail(arc.key.name(), ": current-source Ceff did not settle in ", settings.max_rounds, " rounds (last ", c,
         " F)");
}

CeffResult estimate_ceff(Estimator estimator, const Pi& pi, const ArcTables& arc, double slew,
                         const CeffSettings& settings, double pin_middle)
{
    check_settings(settings);
    if (!finite(slew) || slew < 0)
        fail(arc.key.name(), ": input slew ", slew, " s");
    if (!finite(pi.c_total) || pi.c_total < 0)
        fail(arc.key.name(), ": pi model with total capacitance ", pi.c_total, " F");

    CeffResult result;
    result.estimator = estimator;
    result.ceff = pi.c_total;
    if (estimator == Estimator::lumped || pi.lumped)
        return result;

    double c_total = pi.c_total;
    double tr = slew / 0.6;
    result.rs = drive_resistance(arc, slew, c_total);
    result.tr = estimator == Estimator::thesis_step ? 0 : tr;
    if (pi.r * pi.c2 < 1e-6 * result.rs * c_total)
        return result;

    int steps = settings.max_newton_steps;
    auto blend = [&](double c_x) {
        double dld = arc.delay.lookup(slew, c_total, arc.key, "delay");
        double dnl = arc.delay.lookup(slew, 0, arc.key, "delay");
        return km_blend(c_total, c_x, dld, dnl, settings.km_numerator);
    };

    switch (estimator) {
    case Estimator::thesis_step:
        result.th = pi_trip_time_limited(pi, result.rs, 0, 0.5, steps);
        result.ceff = blend(result.th / (result.rs * std::log(2.0)));
        return result;

    case Estimator::thesis_ramp:
    case Estimator::unblended: {
        result.th = pi_trip_time_limited(pi, result.rs, tr, 0.5, steps);
        double c_ramp = result.th / (ramp_k2(result.th, tr) * result.rs);
        result.ceff = estimator == Estimator::unblended ? c_ramp : blend(c_ramp);
        return result;
    }

    case Estimator::empirical:
        result.ceff = empirical_ceff(pi, result.rs, tr);
        return result;

    case Estimator::iterated: {
        double c = c_total;
        arc.transition.check(arc.key, "transition");
        for (int round = 1; round <= settings.max_rounds; ++round) {
            TheveninSource source = checked_source(arc, slew, c);
            double th = pi_trip_time_limited(pi, source.rs, source.tr, 0.5, steps);
            double next = th / (ramp_k2(th, source.tr) * source.rs);
            // Rs is the one at the last round's C, within the tolerance of the result
            result.rs = source.rs;
            result.tr = source.tr;
            result.th = th;
            result.rounds = round;
            result.ceff = next;
            if (std::abs(next - c) < settings.round_tolerance * std::abs(c))
                return result;
            c = next;
        }
        fail(arc.key.name(), ": iterated Ceff did not settle in ", settings.max_rounds, " rounds (last ",
             c, " F)");
    }

    case Estimator::current_source: {
        if (!arc.driver)
            fail(arc.key.name(), ": no current-source driver, because its tables have no level times");
        return current_source_ceff(arc, slew, c_total,
                                   finite(pin_middle) ? pin_middle : pin_middle_time(*arc.driver, slew, pi), settings);
    }

    case Estimator::lumped:
        break;
    }
    return result;
}

}  // namespace numpisheet
