#include "report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <limits>
#include <ostream>
#include <set>
#include <sstream>

#include "error.hpp"
#include "kit.hpp"
#include "spice.hpp"

namespace numpisheet {

const Estimate& estimate_of(const BenchPoint& point, Estimator estimator)
{
    for (const Estimate& estimate : point.estimates)
        if (estimate.estimator == estimator)
            return estimate;
    fail("point ", point.arc.name(), " ", point.tree, " has no ", estimator_name(estimator),
         " estimate");
}

namespace {

const double infinity = std::numeric_limits<double>::infinity();

bool is_supported(const std::vector<std::string>& supported, const ArcKey& arc)
{
    return std::find(supported.begin(), supported.end(), arc.name()) != supported.end();
}

double ratio_or_infinity(const Estimate& estimate) { return estimate.ok ? estimate.ratio : infinity; }

double ceff_pct_or_infinity(const Estimate& estimate)
{
    return estimate.ok ? std::fabs(estimate.ceff_error) * 100 : infinity;
}

double median(std::vector<double> values)
{
    if (values.empty())
        return std::nan("");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

std::string fixed(double value, int digits)
{
    if (std::isinf(value))
        return "failed";
    if (std::isnan(value))
        return "-";
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

}  // namespace

std::string markdown_cell(const std::string& text)
{
    std::string escaped;
    for (char c : text) {
        if (c == '|')
            escaped += '\\';
        escaped += c;
    }
    return escaped;
}

std::string figure_name(const std::string& arc_name)
{
    std::string name;
    for (char c : arc_name)
        name += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    while (!name.empty() && name.back() == '_')
        name.pop_back();
    return name;
}

namespace {

std::string read_source_commit()
{
    std::string commit = "unknown";
    if (FILE* pipe = popen("git rev-parse --short=12 HEAD 2>/dev/null", "r")) {
        char buffer[64] = {0};
        if (fgets(buffer, sizeof buffer, pipe))
            commit = std::string(buffer);
        pclose(pipe);
    }
    commit.erase(commit.find_last_not_of(" \n\r") + 1);
    if (commit.empty())
        commit = "unknown";
    if (commit != "unknown") {
        if (FILE* pipe = popen("git status --porcelain --untracked-files=no 2>/dev/null", "r")) {
            char buffer[8] = {0};
            if (fgets(buffer, sizeof buffer, pipe))
                commit += "-dirty";
            pclose(pipe);
        }
    }
    return commit;
}

}  // namespace

std::string source_commit()
{
    static const std::string commit = read_source_commit();
    return commit;
}

void NetWorst::add(const NetRatios& ratios)
{
    driver_slew = std::max(driver_slew, ratios.driver_slew);
    for (double ratio : ratios.sink_arrival)
        sink_arrival = std::max(sink_arrival, ratio);
    for (double ratio : ratios.sink_slew)
        sink_slew = std::max(sink_slew, ratio);
}

Figures compute_figures(const std::vector<BenchPoint>& points,
                        const std::vector<std::string>& supported, Estimator primary,
                        const std::vector<std::string>& cells)
{
    Figures figures;
    std::map<std::string, std::set<std::string>> arcs_seen;
    for (const BenchPoint& point : points) {
        arcs_seen[point.arc.cell].insert(point.arc.name());
        const Estimate& main = estimate_of(point, primary);
        const Estimate& empirical = estimate_of(point, Estimator::empirical);
        if (!is_supported(supported, point.arc)) {
            std::string name = figure_name(point.arc.name());
            double& worst = figures.dropped_worst[name];
            worst = std::max(worst, ratio_or_infinity(main));
            ++figures.dropped_points[name];
            figures.dropped_net[name].add(net_ratios(point, primary));
            continue;
        }
        figures.net.add(net_ratios(point, primary));
        ++figures.points;
        figures.worst_delay_ratio = std::max(figures.worst_delay_ratio, ratio_or_infinity(main));
        figures.ceff_worst_pct = std::max(figures.ceff_worst_pct, ceff_pct_or_infinity(main));
        figures.pi_worst_delay_ratio =
            std::max(figures.pi_worst_delay_ratio,
                     delay_ratio(point.reference.pi_delay, point.reference.tree_delay));
        figures.empirical_worst_delay_ratio =
            std::max(figures.empirical_worst_delay_ratio, ratio_or_infinity(empirical));
        figures.empirical_ceff_worst_pct =
            std::max(figures.empirical_ceff_worst_pct, ceff_pct_or_infinity(empirical));
    }
    for (const std::string& cell : cells) {
        auto found = arcs_seen.find(cell);
        if (found == arcs_seen.end())
            continue;
        bool all = std::all_of(found->second.begin(), found->second.end(), [&](const std::string& arc) {
            return std::find(supported.begin(), supported.end(), arc) != supported.end();
        });
        if (all)
            ++figures.cells;
    }
    return figures;
}

void print_figures(std::ostream& out, const Figures& figures)
{
    auto line = [&](const std::string& name, double value) {
        out << name << " = ";
        if (std::isinf(value))
            out << "inf";
        else
            out << std::setprecision(6) << value;
        out << "\n";
    };
    line("points", static_cast<double>(figures.points));
    line("cells", static_cast<double>(figures.cells));
    if (figures.points > 0) {
        line("worst_delay_ratio", figures.worst_delay_ratio);
        line("pi_worst_delay_ratio", figures.pi_worst_delay_ratio);
        line("ceff_worst_pct", figures.ceff_worst_pct);
        line("empirical_worst_delay_ratio", figures.empirical_worst_delay_ratio);
        line("empirical_ceff_worst_pct", figures.empirical_ceff_worst_pct);
        line("worst_sink_arrival_ratio", figures.net.sink_arrival);
        line("worst_driver_slew_ratio", figures.net.driver_slew);
        line("worst_sink_slew_ratio", figures.net.sink_slew);
    }
    for (const auto& [name, worst] : figures.dropped_worst) {
        const NetWorst& net = figures.dropped_net.at(name);
        line("dropped_" + name + "_points", static_cast<double>(figures.dropped_points.at(name)));
        line("dropped_" + name + "_worst_delay_ratio", worst);
        line("dropped_" + name + "_worst_sink_arrival_ratio", net.sink_arrival);
        line("dropped_" + name + "_worst_driver_slew_ratio", net.driver_slew);
        line("dropped_" + name + "_worst_sink_slew_ratio", net.sink_slew);
    }
}

namespace {

struct ArcWorst {
    std::string arc;
    size_t count = 0;
    double worst = 0;            // delay ratio of the primary estimator
    NetWorst net;
};

// The arcs named, then those of the points in their order, each with its points.
std::vector<ArcWorst> arc_worsts(const std::vector<BenchPoint>& points, std::vector<std::string> names,
                                 Estimator primary)
{
    for (const BenchPoint& point : points)
        if (std::find(names.begin(), names.end(), point.arc.name()) == names.end())
            names.push_back(point.arc.name());
    std::vector<ArcWorst> rows;
    for (const std::string& name : names) {
        ArcWorst row{name, 0, 0, {}};
        for (const BenchPoint& point : points) {
            if (point.arc.name() != name)
                continue;
            ++row.count;
            row.worst = std::max(row.worst, ratio_or_infinity(estimate_of(point, primary)));
            row.net.add(net_ratios(point, primary));
        }
        rows.push_back(row);
    }
    return rows;
}

}  // namespace

void print_arcs(std::ostream& out, const std::vector<BenchPoint>& points,
                const std::vector<std::string>& arcs, const std::vector<std::string>& supported,
                Estimator primary)
{
    for (const auto& [name, count, worst, net] : arc_worsts(points, arcs, primary)) {
        bool in = std::find(supported.begin(), supported.end(), name) != supported.end();
        out << "arc " << name << " points " << count;
        auto figure = [&](const char* label, double value) {
            out << " " << label << " ";
            if (count == 0)
                out << "none";
            else if (std::isinf(value))
                out << "inf";
            else
                out << std::setprecision(6) << value;
        };
        figure("worst_delay_ratio", worst);
        figure("worst_sink_arrival_ratio", net.sink_arrival);
        figure("worst_driver_slew_ratio", net.driver_slew);
        figure("worst_sink_slew_ratio", net.sink_slew);
        out << (in ? " supported" : " not_supported") << "\n";
    }
}

void print_misses(std::ostream& out, const std::vector<BenchPoint>& points,
                  const std::vector<std::string>& supported, Estimator primary)
{
    std::vector<std::string> lines;
    for (const BenchPoint& point : points) {
        const Estimate& main = estimate_of(point, primary);
        double pi_ratio = delay_ratio(point.reference.pi_delay, point.reference.tree_delay);
        std::string where = point.arc.name() + " tree " + point.tree + " slew " +
                            fixed(point.slew * 1e12, 1) + " ps" +
                            (is_supported(supported, point.arc) ? "" : " (arc not supported)");
        if (!main.ok)
            lines.push_back(where + ": " + estimator_name(primary) + " failed: " + main.failure);
        else if (main.ratio > 1)
            lines.push_back(where + ": " + estimator_name(primary) + " ratio " + fixed(main.ratio, 3) +
                            " (" + fixed(main.delay * 1e12, 1) + " ps against " +
                            fixed(point.reference.tree_delay * 1e12, 1) + " ps)");
        if (pi_ratio > 1)
            lines.push_back(where + ": pi playback ratio " + fixed(pi_ratio, 3));
        if (!main.ok)
            continue;

        NetRatios net = net_ratios(point, primary);
        const RefResult& ref = point.reference;
        if (net.driver_slew > 1)
            lines.push_back(where + ": driver slew ratio " + fixed(net.driver_slew, 3) + " (" +
                            fixed(main.slew * 1e12, 1) + " ps against " + fixed(ref.tree_slew * 1e12, 1) + " ps)");
        if (point.sinks.size() != ref.sink_delay.size()) {
            lines.push_back(where + ": no sink figures of the " + estimator_name(primary) + " model");
            continue;
        }
        for (size_t k = 0; k < point.sinks.size(); ++k) {
            std::string sink = where + ": sink " + std::to_string(k) + " on node " + std::to_string(point.sinks[k].node);
            if (net.sink_arrival[k] > 1)
                lines.push_back(sink + " arrival ratio " + fixed(net.sink_arrival[k], 3) + " (" +
                                fixed((main.delay + point.sinks[k].wire_delay) * 1e12, 1) + " ps against " +
                                fixed((ref.tree_delay + ref.sink_delay[k]) * 1e12, 1) + " ps)");
            if (net.sink_slew[k] > 1)
                lines.push_back(sink + " slew ratio " + fixed(net.sink_slew[k], 3) + " (" +
                                fixed(point.sinks[k].slew * 1e12, 1) + " ps against " +
                                fixed(ref.sink_slew[k] * 1e12, 1) + " ps)");
        }
    }
    out << "# misses: " << lines.size() << "\n";
    for (const std::string& line : lines)
        out << "#   " << line << "\n";
}

std::string net_table(const std::vector<BenchPoint>& points, Estimator primary)
{
    std::vector<std::string> cells;
    for (const BenchPoint& point : points)
        if (std::find(cells.begin(), cells.end(), point.arc.cell) == cells.end())
            cells.push_back(point.arc.cell);

    std::ostringstream text;
    text << "| cell | points | sinks | driver slew worst | median | sink arrival worst | median | sink slew worst | median | past 1 | beyond the load axis |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const std::string& cell : cells) {
        std::vector<double> driver, arrival, slew;
        size_t count = 0, past = 0, beyond = 0;
        for (const BenchPoint& point : points) {
            if (point.arc.cell != cell)
                continue;
            ++count;
            beyond += point.net_beyond_axis;
            NetRatios ratios = net_ratios(point, primary);
            driver.push_back(ratios.driver_slew);
            arrival.insert(arrival.end(), ratios.sink_arrival.begin(), ratios.sink_arrival.end());
            slew.insert(slew.end(), ratios.sink_slew.begin(), ratios.sink_slew.end());
        }
        for (const std::vector<double>* values : {&driver, &arrival, &slew})
            past += std::count_if(values->begin(), values->end(), [](double ratio) { return ratio > 1; });
        auto worst = [](const std::vector<double>& values) {
            return values.empty() ? std::string("-") : fixed(*std::max_element(values.begin(), values.end()), 3);
        };
        text << "| " << cell << " | " << count << " | " << arrival.size() << " | " << worst(driver) << " | "
             << fixed(median(driver), 3) << " | " << worst(arrival) << " | " << fixed(median(arrival), 3) << " | "
             << worst(slew) << " | " << fixed(median(slew), 3) << " | " << past << " | " << beyond << " |\n";
    }
    return text.str();
}

std::vector<BenchPoint> points_of_kind(const std::vector<BenchPoint>& points, const std::string& kind)
{
    std::vector<BenchPoint> kept;
    for (const BenchPoint& point : points)
        if (cell_kind(point.arc.cell) == kind)
            kept.push_back(point);
    if (kept.empty())
        fail("no point of a ", kind, " cell among the ", points.size(), " points");
    return kept;
}

CellFigures cell_figures(const std::vector<BenchPoint>& points, const std::string& cell,
                         Estimator estimator)
{
    CellFigures figures;
    std::vector<double> ratios, errors;
    for (const BenchPoint& point : points) {
        if (point.arc.cell != cell)
            continue;
        ++figures.points;
        const Estimate& estimate = estimate_of(point, estimator);
        double ratio = ratio_or_infinity(estimate);
        figures.worst_ratio = std::max(figures.worst_ratio, ratio);
        figures.misses += ratio > 1;
        if (!estimate.ok) {
            ++figures.failed;
            figures.worst_ceff_pct = infinity;
            continue;
        }
        ratios.push_back(estimate.ratio);
        errors.push_back(estimate.ceff_error * 100);
        if (std::fabs(estimate.ceff_error * 100) > std::fabs(figures.worst_ceff_pct))
            figures.worst_ceff_pct = estimate.ceff_error * 100;
    }
    if (figures.points == 0)
        fail("no point of ", cell, " among the ", points.size(), " points");
    figures.median_ratio = median(ratios);
    figures.median_ceff_pct = median(errors);
    return figures;
}

void write_report(const std::string& path, const std::vector<BenchPoint>& points,
                  const std::vector<std::string>& supported, const Method& method,
                  const std::string& command)
{
    std::set<std::string> kinds;
    for (const BenchPoint& point : points)
        kinds.insert(cell_kind(point.arc.cell));
    std::string title = "Unseen-set report";
    if (kinds.size() == 1)
        title += ": " + *kinds.begin();

    std::ostringstream text;
    text << title << "\n" << std::string(title.size(), '=') << "\n\n";
    text << "Generated by " << command << ". Rerun instead of editing this file.\n\n";
    text << "Primary estimator: " << estimator_name(method.primary)
         << ". Kahng-Muddu numerator N: " << spice_number(method.km_numerator_step)
         << " (step), " << spice_number(method.km_numerator_ramp) << " (ramp).\n";
    text << "Delay ratio = |delay - ngspice| / max(2 ps, 5% of ngspice); a point misses above 1.\n";
    text << "Ceff error = (Ceff - reference Ceff) / reference Ceff.\n\n";

    std::vector<std::string> cells;
    for (const BenchPoint& point : points)
        if (std::find(cells.begin(), cells.end(), point.arc.cell) == cells.end())
            cells.push_back(point.arc.cell);

    // summary table
    for (const std::string& cell : cells) {
        text << cell << "\n" << std::string(cell.size(), '-') << "\n\n";
        size_t count = 0;
        for (const BenchPoint& point : points)
            count += point.arc.cell == cell;
        text << "Points: " << count << ".\n\n";
        text << "| estimator      | worst ratio | median ratio | misses | worst Ceff err % | median Ceff err % |\n";
        text << "|----------------|-------------|--------------|--------|------------------|-------------------|\n";
        for (Estimator estimator : all_estimators()) {
            CellFigures figures = cell_figures(points, cell, estimator);
            char row[200];
            std::snprintf(row, sizeof row, "| %-14s | %11s | %12s | %6zu | %16s | %17s |\n",
                          estimator_name(estimator), fixed(figures.worst_ratio, 3).c_str(),
                          fixed(figures.median_ratio, 3).c_str(), figures.misses,
                          fixed(figures.worst_ceff_pct, 2).c_str(),
                          fixed(figures.median_ceff_pct, 2).c_str());
            text << row;
        }
        text << "\n";

        // histograms of signed delay error
        const std::vector<double> edges = {-20, -10, -5, -2, 0, 2, 5, 10, 20};
        text << "Signed driver delay error (%), points per bin:\n\n";
        text << "| estimator      | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 | failed |\n";
        text << "|----------------|------|----------|---------|--------|-------|------|------|-------|--------|-----|--------|\n";
        for (Estimator estimator : all_estimators()) {
            std::vector<size_t> bins(edges.size() + 1, 0);
            size_t failed = 0;
            for (const BenchPoint& point : points) {
                if (point.arc.cell != cell)
                    continue;
                const Estimate& estimate = estimate_of(point, estimator);
                if (!estimate.ok) {
                    ++failed;
                    continue;
                }
                double error = (estimate.delay - point.reference.tree_delay) /
                               point.reference.tree_delay * 100;
                size_t bin = std::upper_bound(edges.begin(), edges.end(), error) - edges.begin();
                ++bins[bin];
            }
            char row[240];
            std::snprintf(row, sizeof row,
                          "| %-14s | %4zu | %8zu | %7zu | %6zu | %5zu | %4zu | %4zu | %5zu | %6zu | %3zu | %6zu |\n",
                          estimator_name(estimator), bins[0], bins[1], bins[2], bins[3], bins[4],
                          bins[5], bins[6], bins[7], bins[8], bins[9], failed);
            text << row;
        }
        text << "\n";

        double pi_worst = 0;
        for (const BenchPoint& point : points)
            if (point.arc.cell == cell)
                pi_worst = std::max(pi_worst, delay_ratio(point.reference.pi_delay,
                                                          point.reference.tree_delay));
        text << "Pi playback worst ratio: " << fixed(pi_worst, 3) << ".\n\n";

        // net figures of the primary estimator, signed error against ngspice
        struct NetSeries {
            const char* name;
            std::vector<double> ratios, errors;
            size_t failed = 0;
        };
        NetSeries series[] = {{"driver slew", {}, {}, 0}, {"sink arrival", {}, {}, 0}, {"sink slew", {}, {}, 0}};
        for (const BenchPoint& point : points) {
            if (point.arc.cell != cell)
                continue;
            const Estimate& main = estimate_of(point, method.primary);
            const RefResult& ref = point.reference;
            NetRatios ratios = net_ratios(point, method.primary);
            if (!main.ok) {
                series[0].failed += 1;
                series[1].failed += ref.sink_delay.size();
                series[2].failed += ref.sink_delay.size();
                continue;
            }
            series[0].ratios.push_back(ratios.driver_slew);
            series[0].errors.push_back((main.slew - ref.tree_slew) / ref.tree_slew * 100);
            for (size_t k = 0; k < ref.sink_delay.size(); ++k) {
                if (point.sinks.size() != ref.sink_delay.size()) {
                    series[1].failed += 1;
                    series[2].failed += 1;
                    continue;
                }
                double arrival = ref.tree_delay + ref.sink_delay[k];
                series[1].ratios.push_back(ratios.sink_arrival[k]);
                series[1].errors.push_back((main.delay + point.sinks[k].wire_delay - arrival) / arrival * 100);
                series[2].ratios.push_back(ratios.sink_slew[k]);
                series[2].errors.push_back((point.sinks[k].slew - ref.sink_slew[k]) / ref.sink_slew[k] * 100);
            }
        }
        text << "Net figures of " << estimator_name(method.primary)
             << " (sink arrival from the input's 50% to the sink's, slews 20-80), signed error (%), values per bin:\n\n";
        text << "| figure         | worst ratio | median ratio | misses | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 | failed |\n";
        text << "|----------------|-------------|--------------|--------|------|----------|---------|--------|-------|------|------|-------|--------|-----|--------|\n";
        for (const NetSeries& item : series) {
            std::vector<size_t> bins(edges.size() + 1, 0);
            for (double error : item.errors)
                ++bins[std::upper_bound(edges.begin(), edges.end(), error) - edges.begin()];
            double worst = item.failed ? infinity : 0;
            size_t misses = item.failed;
            for (double ratio : item.ratios) {
                worst = std::max(worst, ratio);
                misses += ratio > 1;
            }
            char row[300];
            std::snprintf(row, sizeof row,
                          "| %-14s | %11s | %12s | %6zu | %4zu | %8zu | %7zu | %6zu | %5zu | %4zu | %4zu | %5zu | %6zu | %3zu | %6zu |\n",
                          item.name, fixed(worst, 3).c_str(), fixed(median(item.ratios), 3).c_str(), misses,
                          bins[0], bins[1], bins[2], bins[3], bins[4], bins[5], bins[6], bins[7], bins[8], bins[9],
                          item.failed);
            text << row;
        }
        text << "\n";
    }

    // arcs
    text << "Arcs\n----\n\nWorst ratios of " << estimator_name(method.primary) << ".\n\n"
         << "| arc | supported | points | delay | sink arrival | driver slew | sink slew |\n|---|---|---|---|---|---|---|\n";
    for (const auto& [arc, count, worst, net] : arc_worsts(points, {}, method.primary)) {
        bool in = std::find(supported.begin(), supported.end(), arc) != supported.end();
        text << "| " << arc << " | " << (in ? "yes" : "no") << " | " << count << " | " << fixed(worst, 3) << " | "
             << fixed(net.sink_arrival, 3) << " | " << fixed(net.driver_slew, 3) << " | " << fixed(net.sink_slew, 3)
             << " |\n";
    }
    text << "\n";

    std::ostringstream misses;
    print_misses(misses, points, supported, method.primary);
    text << "Misses\n------\n\n```\n" << misses.str() << "```\n";
    write_file(path, text.str());
}

void write_summary(const std::string& path, const std::vector<BenchPoint>& points,
                   const Method& method, const std::string& command,
                   const std::vector<CellNotRun>& not_run)
{
    if (points.empty())
        fail("no points to summarise for ", path);
    std::vector<std::string> cells;
    for (const BenchPoint& point : points)
        if (std::find(cells.begin(), cells.end(), point.arc.cell) == cells.end())
            cells.push_back(point.arc.cell);

    // a cell not run goes beside its twin, hd first
    std::vector<std::string> order;
    auto is_not_run = [&](const std::string& cell) {
        return std::any_of(not_run.begin(), not_run.end(), [&](const CellNotRun& item) { return item.cell == cell; });
    };
    for (const std::string& cell : cells) {
        std::string twin = twin_cell(cell);
        bool beside = is_not_run(twin);
        if (beside && library_of_cell(twin) == "hd")
            order.push_back(twin);
        order.push_back(cell);
        if (beside && library_of_cell(twin) == "hdll")
            order.push_back(twin);
    }
    for (const CellNotRun& item : not_run)
        if (std::find(order.begin(), order.end(), item.cell) == order.end())
            order.push_back(item.cell);

    // A failed estimate is shown as "failed" in the worst columns, with the count of failed
    // estimates beside the worst ratio, because the medians leave those points out.
    auto worst_ratio = [](const CellFigures& figures) {
        std::string text = fixed(figures.worst_ratio, 3);
        if (figures.failed)
            text += " (" + std::to_string(figures.failed) + ")";
        return text;
    };
    auto median_ratio = [](const CellFigures& figures) {
        return figures.failed == figures.points ? std::string("failed") : fixed(figures.median_ratio, 3);
    };

    std::vector<std::vector<std::string>> rows;
    std::vector<std::string> header = {"cell", "points"};
    for (Estimator estimator : all_estimators()) {
        std::string name = estimator_name(estimator);
        header.insert(header.end(), {name + " worst", name + " median", name + " Ceff %"});
    }
    rows.push_back(header);
    for (const std::string& cell : order) {
        std::vector<std::string> row = {cell};
        if (is_not_run(cell)) {
            row.push_back("0");
            row.resize(header.size(), "not run");
            rows.push_back(row);
            continue;
        }
        for (Estimator estimator : all_estimators()) {
            CellFigures figures = cell_figures(points, cell, estimator);
            if (row.size() == 1)
                row.push_back(std::to_string(figures.points));
            row.insert(row.end(), {worst_ratio(figures), median_ratio(figures),
                                   fixed(figures.worst_ceff_pct, 2)});
        }
        rows.push_back(row);
    }

    // columns padded to their widest entry, names left and figures right
    std::vector<size_t> widths(header.size(), 0);
    for (const auto& row : rows)
        for (size_t i = 0; i < row.size(); ++i)
            widths[i] = std::max(widths[i], row[i].size());
    auto line = [&](const std::vector<std::string>& row) {
        std::string text = "|";
        for (size_t i = 0; i < row.size(); ++i) {
            std::string pad(widths[i] - row[i].size(), ' ');
            text += " " + (i == 0 ? row[i] + pad : pad + row[i]) + " |";
        }
        return text + "\n";
    };

    std::ostringstream text;
    const std::string title = "Summary of every cell";
    text << title << "\n" << std::string(title.size(), '=') << "\n\n";
    text << "Generated by " << command << ". Rerun instead of editing this file.\n\n";
    text << "One row a cell, over every arc, edge and slew of its points. The primary estimator is "
         << estimator_name(method.primary) << ".\n\n";
    text << "Delay ratio = |delay - ngspice| / max(2 ps, 5% of ngspice), and a point misses above 1.\n";
    text << "Ceff error = (Ceff - reference Ceff) / reference Ceff, in %. The worst is the error of "
            "largest magnitude, with its sign.\n";
    text << "A worst figure reads \"failed\" when an estimate of that cell failed (a Ceff off the "
            "table, for example), and the number of failed estimates follows the worst ratio in "
            "parentheses. Medians are taken over the estimates that came out.\n\n";
    text << line(rows.front());
    std::string rule = "|";
    for (size_t i = 0; i < widths.size(); ++i)
        rule += std::string(widths[i] + 2, '-') + "|";
    text << rule << "\n";
    for (size_t i = 1; i < rows.size(); ++i)
        text << line(rows[i]);

    if (!not_run.empty()) {
        text << "\nA cell that reads \"not run\" has no points, although its twin has. The reason is "
                "its todo:cell row in the open-items list.\n\n";
        text << "| cell | not run because |\n|---|---|\n";
        for (const CellNotRun& item : not_run)
            text << "| " << item.cell << " | " << markdown_cell(item.reason) << " |\n";
    }
    write_file(path, text.str());
}

}  // namespace numpisheet
