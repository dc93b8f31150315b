#pragma once

#include <map>
#include <string>
#include <vector>

#include "ceff.hpp"
#include "delay.hpp"
#include "reference.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

// One driver arc on one tree at one slew, with its reference and every estimate.
struct Estimate {
    Estimator estimator = Estimator::lumped;
    bool ok = false;
    std::string failure;       // why no delay came out (lookup off the table, no convergence)
    double ceff = 0;
    double rs = 0;
    double delay = 0;
    double slew = 0;           // driver pin 20-80 of the net model at this estimator's Ceff
    double ratio = 0;          // |delay - ngspice| / max(2 ps, 5% of ngspice)
    double ceff_error = 0;     // (ceff - reference) / reference
};

struct BenchPoint {
    ArcKey arc;
    std::string tree;
    double slew = 0;
    Pi pi;
    RefResult reference;
    double rs_total = 0;       // Rs at Ctotal, from the tables; NaN where they give none
    std::string rs_failure;    // why not, as the lookup said it
    std::vector<Estimate> estimates;
    std::vector<SinkTiming> sinks;   // net model of net_estimator, beside reference.sink_*
    std::string net_estimator;       // whose Ceff drove the sinks; "" without sinks
    bool net_beyond_axis = false;    // its driver ran slower than the load axis end
};

double delay_ratio(double delay, double reference);

// Method chosen on the fitting set.
struct Method {
    Estimator primary = Estimator::iterated;
    double km_numerator_step = 1.0;
    double km_numerator_ramp = 1.0;
};

Method read_method(const std::string& path);
void write_method(const std::string& path, const Method& method, const std::string& generator);

// Arcs in the supported set, by ArcKey::name().
std::vector<std::string> read_supported(const std::string& path);

// The cells of a signoff configuration's [library] table, in their order. A missing file,
// table or key, an array that is not closed or holds anything but quoted names, or a name
// given twice is an error naming the file and line.
std::vector<std::string> configured_cells(const std::string& path);

// Stops when the cell's subcircuit in the netlist is not the one its tables came from.
void check_characterised_netlist(const CellChar& table, const std::string& netlist);

// Ceff of a blended estimator is a + b N; the N that minimises the summed squared
// relative Ceff error over the points.
double least_squares_numerator(const std::vector<double>& a, const std::vector<double>& b,
                               const std::vector<double>& reference);

struct EstimatorScore {
    Estimator estimator = Estimator::lumped;
    double worst = 0;          // delay ratio, infinite when a point failed
    double median = 0;
    double worst_ceff_pct = 0;
    size_t misses = 0;
    size_t failed = 0;
};

EstimatorScore score_estimator(const std::vector<BenchPoint>& points, Estimator estimator);

// A candidate must beat the lumped baseline in worst and median ratio; among those the
// least worst ratio wins. No candidate left is an error.
bool beats_lumped(const EstimatorScore& score, const EstimatorScore& lumped);
Estimator choose_primary(const std::vector<EstimatorScore>& scores);

// Every estimator's Ceff, driver delay and driver slew, and with a tree the primary
// estimator's sinks; without one the point is left with no sinks.
void evaluate_estimates(BenchPoint& point, const ArcTables& arc, const Method& method,
                        const Tree* tree = nullptr);

// |model - ngspice| / max(2 ps, 5% of ngspice) of the primary estimator: the driver slew and,
// at each sink, the arrival (input 50% to sink 50%) and the slew. A failed estimate, or a
// point without the model's sinks, gives infinity; sinks of another estimator are an error.
struct NetRatios {
    double driver_slew = 0;
    std::vector<double> sink_arrival;
    std::vector<double> sink_slew;
};

NetRatios net_ratios(const BenchPoint& point, Estimator primary);

// Slews of the primary estimator's net model past max_slew, one line each naming the net; a
// failed estimate has none.
std::vector<std::string> net_violations(const BenchPoint& point, const Tree& tree, Estimator primary,
                                        double max_slew, const std::string& net);

// Tables of every cell that the points name, each read from its own files in char_dir with
// its own library's header.
std::map<std::string, CellChar> tables_of_points(const std::vector<BenchPoint>& points,
                                                 const std::string& char_dir, const std::string& kit,
                                                 const std::string& corner);

// Median drive resistance of each arc at Ctotal (thesis forms) and of the iterated source at its
// final Ceff, as a Markdown table, then one line a point whose Rs at Ctotal failed, which is
// counted in its arc's row and never enters a median.
std::string drive_resistance_table(const std::vector<BenchPoint>& points);

struct FitResult {
    Method method;
    size_t used_step = 0;                // points in the least-squares fit of each form
    size_t used_ramp = 0;
    std::vector<BenchPoint> points;      // every estimate again, with the fitted numerators
    std::vector<EstimatorScore> scores;  // all_estimators() order
};

// Kahng-Muddu numerators by least squares, then the primary estimator, each point on its
// own cell's arc. A point whose cell or arc has no table is an error naming it.
FitResult fit_method(const std::vector<BenchPoint>& points, const std::map<std::string, CellChar>& tables);

// The trees of one driver cell, from its own folder.
struct CellTrees {
    const CellChar* cell = nullptr;
    std::vector<Tree> trees;
};

// One reference run of a set: an arc of the driver tables, a tree of its cell and one of the
// tree's slews.
struct SetJob {
    const ArcTables* arc = nullptr;
    const Tree* tree = nullptr;
    double slew = 0;
};

// Every arc of each cell on every tree of that cell, at each of the tree's slews or at its
// first only; cells, then arcs, outermost. A tree without slews is an error.
std::vector<SetJob> set_jobs(const std::vector<CellTrees>& cells, bool first_slew_only);

// The reference point of a job. Its side inputs are held at the arc's when and, for an arc
// with several side states, at the state kept at the grid point nearest the job's slew and
// the tree's Ctotal.
RefPoint reference_point(const SetJob& job);

// Every SET_*.tree of a folder, by seed. No folder, no tree or a tree of another set is an
// error naming the file.
std::vector<Tree> read_tree_set(const std::string& dir, const std::string& set);

// The first count trees by seed; fewer than count is an error naming the cell.
std::vector<Tree> first_trees(std::vector<Tree> trees, size_t count, const std::string& cell);

// The first line names the run that made the points: command and commit.
void write_points_csv(const std::string& path, const std::vector<BenchPoint>& points,
                      const std::string& generator);
std::string points_generator(const std::string& path);
std::vector<BenchPoint> read_points_csv(const std::string& path);

}  // namespace numpisheet
