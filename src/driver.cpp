#include "driver.hpp"

#include <algorithm>
#include <cmath>

#include "error.hpp"

namespace numpisheet {

namespace {

const int dense_levels = 256;
const int steps_per_span = 100;
const int max_steps = 40 * steps_per_span;

size_t level_index(double level)
{
    for (size_t k = 0; k < sink_levels.size(); ++k)
        if (sink_levels[k] == level)
            return k;
    fail("level ", level, " is not a sink level");
}

// Fritsch-Carlson slopes of a monotone cubic through (x, y)
std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y)
{
    size_t n = x.size();
    std::vector<double> secant(n - 1), slope(n);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    slope[0] = secant[0];
    slope[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0) {
            slope[i] = 0;
            continue;
        }
        double h0 = x[i] - x[i - 1], h1 = x[i + 1] - x[i];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        slope[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
    }
    return slope;
}

struct Cursor {
    double current = 0;       // (C + Co) du/dt, F/s
    bool beyond_axis = false;
};

// The families of the grid slews either side of the input slew, w of the way to the second.
struct Blend {
    const LevelFamily* first = nullptr;
    const LevelFamily* second = nullptr;
    double w = 0;
};

// Driver current at (t, u); bracket is the load interval of the last call, where the search
// starts.
Cursor current_at(const CurrentDriver& driver, const Blend& blend, double t, double u, size_t& bracket)
{
    double scale = 1;
    if (u > driver.last_level) {
        // past the last level the output transistor is taken as a resistor to the rail
        scale = std::max(0.0, (1 - u) / (1 - driver.last_level));
        u = driver.last_level;
    }
    u = std::max(u, driver.first_level);
    double position = (u - driver.first_level) / (driver.last_level - driver.first_level) * (driver.levels - 1);
    int k = std::min(static_cast<int>(position), driver.levels - 2);
    double f = position - k;

    size_t loads = driver.load.size();
    auto at = [&](const std::vector<double>& values, size_t i) {
        const double* row = &values[i * driver.levels];
        return row[k] + f * (row[k + 1] - row[k]);
    };
    auto time_of = [&](size_t i) {
        double a = at(blend.first->time, i);
        return a + blend.w * (at(blend.second->time, i) - a);
    };
    auto slope_of = [&](size_t i) {
        double a = at(blend.first->slope, i);
        return a + blend.w * (at(blend.second->slope, i) - a);
    };

    Cursor cursor;
    size_t low = std::min(bracket, loads - 2);
    while (low > 0 && t < time_of(low))
        --low;
    while (low + 2 < loads && t > time_of(low + 1))
        ++low;
    double before = time_of(low), after = time_of(low + 1);
    double w = (t - before) / (after - before);
    if (low == 0 && w < 0)
        w = 0;
    cursor.beyond_axis = w > 1;
    bracket = low;
    // Past the axis end the load goes on linearly, but the slope is held at the end's own,
    // because a slope run on in load can reach zero and stall the pin.
    double c = driver.load[low] + w * (driver.load[low + 1] - driver.load[low]);
    double held = std::min(w, 1.0);
    double slope = slope_of(low) + held * (slope_of(low + 1) - slope_of(low));
    cursor.current = slope > 0 ? scale * (c + driver.output_cap) / slope : 0;
    return cursor;
}

// First upward crossings of the sink levels, found step by step
struct Crossings {
    std::vector<double> times = std::vector<double>(sink_levels.size(), -1);
    size_t found = 0;

    void step(double t_before, double before, double t, double now)
    {
        while (found < sink_levels.size() && now >= sink_levels[found]) {
            double level = sink_levels[found];
            times[found++] = t_before + (level - before) / (now - before) * (t - t_before);
        }
    }
    bool passed(size_t level) const { return found > level; }
    double at(double level) const { return times[level_index(level)]; }
};

}  // namespace

std::shared_ptr<const CurrentDriver> current_driver(const ArcTables& arc, double output_cap)
{
    const std::string name = arc.key.name();
    if (arc.levels.size() < 3 || arc.level_time.size() != arc.levels.size())
        fail(name, ": no level tables (", arc.levels.size(), " levels, ", arc.level_time.size(),
             " tables); characterise the cell again");
    if (!(output_cap >= 0) || !std::isfinite(output_cap))
        fail(name, ": output capacitance ", output_cap, " F");

    auto driver = std::make_shared<CurrentDriver>();
    driver->key = arc.key;
    driver->slew = arc.delay.slew;
    driver->load = arc.delay.load;
    driver->output_cap = output_cap;
    driver->last_level = arc.levels.back();
    driver->levels = dense_levels;
    size_t slews = driver->slew.size(), loads = driver->load.size();
    if (slews < 2 || loads < 2)
        fail(name, ": level tables of ", slews, " slews and ", loads, " loads");
    for (const Table2D& table : arc.level_time)
        if (table.slew != driver->slew || table.load != driver->load)
            fail(name, ": a level table on other axes than the delay's");

    // At a fast input the input's own coupling sets the lowest level times, and a heavier load
    // can cross them sooner. The family starts above the highest such level, which must lie
    // below 20%.
    size_t lowest = 0;
    for (size_t k = 0; k < arc.levels.size(); ++k)
        for (size_t i = 0; i < slews; ++i)
            for (size_t j = 1; j < loads; ++j)
                if (!(arc.level_time[k].at(i, j) > arc.level_time[k].at(i, j - 1)))
                    lowest = std::max(lowest, k + 1);
    if (arc.levels.front() > 0.2)
        fail(name, ": the lowest level is ", arc.levels.front(), ", so the driver has no family from 20%");
    if (lowest >= arc.levels.size() || arc.levels[lowest] > 0.2)
        fail(name, ": a heavier load crosses the level ", arc.levels[lowest - 1],
             " no later than a lighter one, so the driver has no family from 20%");
    std::vector<double> levels(arc.levels.begin() + lowest, arc.levels.end());
    driver->first_level = levels.front();

    for (size_t i = 0; i < slews; ++i) {
        LevelFamily family;
        family.time.resize(loads * dense_levels);
        family.slope.resize(loads * dense_levels);
        for (size_t j = 0; j < loads; ++j) {
            std::vector<double> times;
            for (size_t k = lowest; k < arc.levels.size(); ++k)
                times.push_back(arc.level_time[k].at(i, j));
            for (size_t k = 1; k < times.size(); ++k)
                if (!(times[k] > times[k - 1]))
                    fail(name, ": at slew ", driver->slew[i], " s and load ", driver->load[j], " F the level ",
                         levels[k], " is crossed no later than the level ", levels[k - 1]);
            std::vector<double> slopes = monotone_slopes(levels, times);

            // dense monotone cubic
            size_t segment = 0;
            for (int k = 0; k < dense_levels; ++k) {
                double u = driver->first_level + (driver->last_level - driver->first_level) * k / (dense_levels - 1);
                while (segment + 2 < levels.size() && u > levels[segment + 1])
                    ++segment;
                double h = levels[segment + 1] - levels[segment];
                double x = (u - levels[segment]) / h;
                double y0 = times[segment], y1 = times[segment + 1];
                double d0 = slopes[segment] * h, d1 = slopes[segment + 1] * h;
                double value = (2 * x * x * x - 3 * x * x + 1) * y0 + (x * x * x - 2 * x * x + x) * d0 +
                               (-2 * x * x * x + 3 * x * x) * y1 + (x * x * x - x * x) * d1;
                double slope = ((6 * x * x - 6 * x) * y0 + (3 * x * x - 4 * x + 1) * d0 + (-6 * x * x + 6 * x) * y1 +
                                (3 * x * x - 2 * x) * d1) / h;
                family.time[j * dense_levels + k] = value;
                family.slope[j * dense_levels + k] = slope;
            }
        }

        // a heavier load crosses every level later
        for (size_t j = 1; j < loads; ++j)
            for (int k = 0; k < dense_levels; ++k)
                if (!(family.time[j * dense_levels + k] > family.time[(j - 1) * dense_levels + k]))
                    fail(name, ": at slew ", driver->slew[i], " s the load ", driver->load[j],
                         " F crosses a level no later than the load ", driver->load[j - 1], " F");
        driver->families.push_back(std::move(family));
    }
    return driver;
}

namespace {

// drive_net, run until the pin has passed pin_level and every sink its last level
DrivenNet run_net(const CurrentDriver& driver, double slew, const Pi& pi, const std::vector<TransferMoments>& sinks,
                  bool tail, double pin_level)
{
    const std::vector<double>& grid = driver.slew;
    if (!(slew >= grid.front() && slew <= grid.back()))
        fail(driver.key.name(), ": input slew ", slew * 1e12, " ps is outside the slew axis ", grid.front() * 1e12,
             " to ", grid.back() * 1e12, " ps");
    size_t low = std::min<size_t>(std::upper_bound(grid.begin(), grid.end(), slew) - grid.begin(), grid.size() - 1) - 1;
    Blend family{&driver.families[low], &driver.families[low + 1], (slew - grid[low]) / (grid[low + 1] - grid[low])};
    bool resistive = !pi.lumped && pi.r > 0 && pi.c2 > 0;
    double near = (resistive ? pi.c1 : pi.c_total) + driver.output_cap;
    if (!(pi.c_total >= 0) || !std::isfinite(pi.c_total) || !(near > 0))
        fail(driver.key.name(), ": a pi of ", pi.c_total, " F");

    // span: the lightest load's first level to the pin's own load at the last level
    size_t loads = driver.load.size();
    size_t heavy = std::upper_bound(driver.load.begin(), driver.load.end(), pi.c_total) - driver.load.begin();
    heavy = std::min(heavy, loads - 1);
    auto blended = [&](size_t index) {
        return family.first->time[index] + family.w * (family.second->time[index] - family.first->time[index]);
    };
    double start = blended(0);
    double span = blended(heavy * driver.levels + driver.levels - 1) - start;
    double h = span / steps_per_span;

    // Sink transfers from the pin, a2 y'' + a1 y' + y = u + b u' (as y' = z). First two real
    // poles and a zero fitted to m1, m2 and m3. Where those are not real and stable: two real
    // poles on m1 and m2 (b = 0, a1 = -m1, a2 = m1^2 - m2); a pole and a zero on m1 and m2
    // where m2 >= m1^2 (a1 = -m2 / m1, b = a1 + m1, a2 = 0); two equal poles keeping a1 where
    // the pair on m1 and m2 would be complex.
    struct Filter {
        double a1 = 0, a2 = 0, b = 0;
        double y = 0, z = 0, y_before = 0, z_before = 0;
        Crossings crossings;
    };
    std::vector<Filter> filters;
    for (const TransferMoments& moment : sinks) {
        Filter filter;
        double m1 = moment.m1, m2 = moment.m2, m3 = moment.m3;
        if (!(m1 <= 0) || !(m2 >= 0) || !(m3 <= 0) || !std::isfinite(m1) || !std::isfinite(m2) || !std::isfinite(m3))
            fail(driver.key.name(), ": sink moments m1 ", m1, " s, m2 ", m2, " s^2 and m3 ", m3, " s^3");
        double spread = m2 - m1 * m1;
        double a1 = spread != 0 ? (m1 * m2 - m3) / spread : 0;
        double a2 = -a1 * m1 - m2, b = a1 + m1;
        if (m1 < 0 && a1 > 0 && a2 > 0 && a1 * a1 >= 4 * a2 && b >= 0) {
            filter.a1 = a1;
            filter.a2 = a2;
            filter.b = b;
        } else if (m1 < 0 && spread >= 0) {
            filter.a1 = -m2 / m1;
            filter.b = filter.a1 + m1;
        } else {
            filter.a1 = -m1;
            filter.a2 = std::min(-spread, 0.25 * m1 * m1);
        }
        filters.push_back(filter);
    }

    DrivenNet net;
    double t = start;
    Crossings pin;
    double u1 = 0, u2 = 0, u1_before = 0, u2_before = 0;
    size_t bracket = 0;
    double slope = 0;
    bool slow = true;
    double g = resistive ? 1 / pi.r : 0;
    size_t pin_last = level_index(pin_level);
    size_t sink_last = level_index(tail ? sink_levels.back() : 0.8);
    auto settled = [&] {
        if (!pin.passed(pin_last))
            return false;
        for (const Filter& filter : filters)
            if (!filter.crossings.passed(sink_last))
                return false;
        return true;
    };

    // BDF2, its first step backward Euler
    int step = 0;
    for (; step < max_steps && !settled(); ++step) {
        double next = t + h;
        bool first = step == 0;
        double beta = first ? h : 2 * h / 3;
        auto history = [first](double now, double before) { return first ? now : (4 * now - before) / 3; };
        double u1_history = history(u1, u1_before), u2_history = history(u2, u2_before);

        // Pin by chord Newton with the far capacitor eliminated, the slope of the current found
        // again only where the last step was slow, then full Newton with limited moves where
        // the chord does not converge.
        double a = resistive ? beta * g / pi.c2 : 0;
        double predicted = first ? u1 : 2 * u1 - u1_before;
        double x = predicted;
        int used = 0;
        bool beyond = false;
        auto iterate = [&](int limit, bool fresh) {
            for (int iteration = 0; iteration < limit; ++iteration) {
                Cursor here = current_at(driver, family, next, x, bracket);
                if (fresh || (iteration == 0 && (first || slow))) {
                    size_t probe = bracket;
                    slope = (current_at(driver, family, next, x + 1e-6, probe).current - here.current) / 1e-6;
                }
                double far_next = (u2_history + a * x) / (1 + a);
                double residual = near * (x - u1_history) / beta - here.current + g * (x - far_next);
                double move = residual / (near / beta - slope + g / (1 + a));
                if (fresh)
                    move = std::max(-0.05, std::min(0.05, move));
                x -= move;
                beyond = here.beyond_axis;
                ++used;
                if (std::fabs(move) < 1e-8)
                    return true;
            }
            return false;
        };
        bool converged = iterate(8, false);
        if (!converged) {
            x = predicted;
            converged = iterate(60, true);
        }
        if (!converged)
            fail(driver.key.name(), ": the pin's Newton iteration did not converge at ", next, " s (step ", step,
                 ", u near ", x, ")");
        net.beyond_axis = net.beyond_axis || beyond;
        net.iterations += used;
        slow = used > 2;
        u1_before = u1;
        u2_before = u2;
        u1 = x;
        u2 = resistive ? (u2_history + a * x) / (1 + a) : x;
        pin.step(t, u1_before, next, u1);

        for (Filter& filter : filters) {
            double y_history = history(filter.y, filter.y_before), z_history = history(filter.z, filter.z_before);
            double z = (filter.a2 * z_history + beta * (u1 - y_history) + filter.b * (u1 - u1_history)) /
                       (filter.a2 + beta * beta + beta * filter.a1);
            filter.z_before = filter.z;
            filter.z = z;
            double y = y_history + beta * z;
            filter.y_before = filter.y;
            filter.y = y;
            filter.crossings.step(t, filter.y_before, next, filter.y);
        }
        t = next;
    }
    if (!settled())
        fail(driver.key.name(), ": the pin or a sink had not passed ", tail ? sink_levels.back() * 100 : pin_level * 100,
             "% after ", step, " steps of ", h, " s");
    net.steps = step;

    net.pin_low = pin.at(0.2);
    net.pin_middle = pin.at(0.5);
    net.pin_high = pin.at(0.8);
    for (const Filter& filter : filters) {
        net.sink_middle.push_back(filter.crossings.at(0.5));
        net.sink_slew.push_back(filter.crossings.at(0.8) - filter.crossings.at(0.2));
        if (tail)
            net.sink_level_time.push_back(filter.crossings.times);
    }
    return net;
}

}  // namespace

DrivenNet drive_net(const CurrentDriver& driver, double slew, const Pi& pi, const std::vector<TransferMoments>& sinks,
                    bool tail)
{
    return run_net(driver, slew, pi, sinks, tail, 0.8);
}

double pin_middle_time(const CurrentDriver& driver, double slew, const Pi& pi)
{
    return run_net(driver, slew, pi, {}, false, 0.5).pin_middle;
}

}  // namespace numpisheet
