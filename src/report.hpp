#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "pending.hpp"

namespace numpisheet {

// Worst net figures of the primary estimator over some points.
struct NetWorst {
    double sink_arrival = 0;
    double driver_slew = 0;
    double sink_slew = 0;

    void add(const NetRatios& ratios);
};

// The figures that the locked rows and our own rows name, over the supported arcs.
struct Figures {
    size_t points = 0;                     // supported points simulated
    size_t cells = 0;                      // cells with every arc supported and simulated
    double worst_delay_ratio = 0;          // primary estimator
    double pi_worst_delay_ratio = 0;
    double ceff_worst_pct = 0;             // primary, |Ceff error|
    double empirical_worst_delay_ratio = 0;
    double empirical_ceff_worst_pct = 0;
    NetWorst net;                          // primary, sink arrival and slews
    std::map<std::string, double> dropped_worst;   // arcs out of the supported set
    std::map<std::string, size_t> dropped_points;
    std::map<std::string, NetWorst> dropped_net;
};

// The point's estimate by one estimator; none is an error naming the point.
const Estimate& estimate_of(const BenchPoint& point, Estimator estimator);

// A failed estimate makes its figure infinite, which no bound accepts.
Figures compute_figures(const std::vector<BenchPoint>& points,
                        const std::vector<std::string>& supported, Estimator primary,
                        const std::vector<std::string>& cells);

// name = value lines; with no supported point, no ratio is printed.
void print_figures(std::ostream& out, const Figures& figures);

// One line an arc sense and edge, supported or not, under its ArcKey::name(): its point
// count and the worst delay, sink arrival, driver slew and sink slew ratios of the primary
// estimator. The lines are not name = value,
// so no bench reads them as figures. Arcs of points outside arcs follow at the end.
void print_arcs(std::ostream& out, const std::vector<BenchPoint>& points,
                const std::vector<std::string>& arcs, const std::vector<std::string>& supported,
                Estimator primary);

// Every point over a bound, primary estimator (delay, driver slew, each sink's arrival and
// slew) and pi playback, supported or not.
void print_misses(std::ostream& out, const std::vector<BenchPoint>& points,
                  const std::vector<std::string>& supported, Estimator primary);

// The points of one cell kind ("xor2_1"), over both libraries. No such point is an error.
std::vector<BenchPoint> points_of_kind(const std::vector<BenchPoint>& points, const std::string& kind);

// One estimator over the points of one cell, as the reports show it. A failed estimate makes
// the worst ratio and the worst Ceff error infinite and counts as a miss; the medians are
// over the estimates that came out (NaN when none did). No point of the cell is an error.
struct CellFigures {
    size_t points = 0;
    size_t failed = 0;
    size_t misses = 0;
    double worst_ratio = 0;
    double median_ratio = 0;
    double worst_ceff_pct = 0;     // signed, the largest magnitude
    double median_ceff_pct = 0;
};

CellFigures cell_figures(const std::vector<BenchPoint>& points, const std::string& cell,
                         Estimator estimator);

// Title, then for each cell its estimators' figures and error histograms, then the arcs and
// the misses. A report of one cell kind names the kind in its title.
void write_report(const std::string& path, const std::vector<BenchPoint>& points,
                  const std::vector<std::string>& supported, const Method& method,
                  const std::string& command);

// One table of every cell in the points, one row a cell in the order of the points: its
// point count and, for each estimator, the worst and median delay ratio and the worst Ceff
// error. A cell of not_run has a row beside its twin that reads "not run", and its reason
// follows the table. No point is an error.
void write_summary(const std::string& path, const std::vector<BenchPoint>& points,
                   const Method& method, const std::string& command,
                   const std::vector<CellNotRun>& not_run = {});

// One markdown row a cell, in the order of the points: the worst and median driver slew,
// sink arrival and sink slew ratios of the primary estimator and the values past 1. A failed
// estimate counts as infinite.
std::string net_table(const std::vector<BenchPoint>& points, Estimator primary);

// Text for one cell of a markdown table, with its '|' escaped.
std::string markdown_cell(const std::string& text);

// Name of a figure for an arc: letters, digits and underscores only.
std::string figure_name(const std::string& arc_name);

// Commit of the working tree, with "-dirty" when it has changes; "unknown" outside git.
// It is read once, at the first call, which each long command makes before its runs,
// because the checkout can move on while a run goes on.
std::string source_commit();

}  // namespace numpisheet
