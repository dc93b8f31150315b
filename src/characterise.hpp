#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "kit.hpp"
#include "table.hpp"

namespace numpisheet {

using Levels = std::map<std::string, int>;     // side input to 0 or 1

// Liberty form of held levels, "A0&!A1"; "" for none.
std::string levels_text(const Levels& levels);

// One timing arc. The side levels are held in every run and make the table's when. Where
// the sense has several states of the other inputs, each state is simulated and the
// slowest kept point by point.
struct ArcSpec {
    std::string related_pin;
    std::string pin;
    Sense sense = Sense::positive;
    Levels side;
    std::vector<Levels> states;

    std::string when() const { return levels_text(side); }
    std::string name(const std::string& cell) const;   // CELL/A0/X/positive_unate[!S]
};

// The arcs we characterise for a cell; a cell we have no arcs for is an error.
std::vector<ArcSpec> cell_arcs(const std::string& cell);

// The cell's table files, with every arc that cell_arcs defines, both edges, and no other.
// A missing or extra arc is an error naming its file.
CellChar read_cell_tables(const std::string& dir, const std::string& cell, const KitHeader& header);

// The side levels of one run: the arc's own and those of one of its states.
Levels run_levels(const ArcSpec& arc, size_t state);
size_t state_count(const ArcSpec& arc);

// Everything the decks of one cell need.
struct CharSetup {
    std::string kit;
    std::string corner;
    std::string cell;
    KitHeader header;
    std::string netlist;                     // absolute path of the extracted netlist
    std::string netlist_sha256;              // of the cell's .subckt text
    std::vector<std::string> ports;          // .subckt port order
    std::string decks;                       // folder of the deck templates
    double pin_step = 2.5e-12;               // transient maximum step of the pin decks, s
};

CharSetup make_char_setup(const std::string& kit, const std::string& corner, const std::string& cell,
                          const std::string& netlists, const std::string& decks);

// Replaces every @KEY@ of a template. A missing file, a first line that is not a
// comment title, a key absent from the template or a placeholder left over is an
// error naming the file (and line).
std::string fill_template(const std::string& path, const std::map<std::string, std::string>& values);

// Run folder with .spiceinit and header.spice, the model section at the header's corner.
void prepare_char_folder(const CharSetup& setup, const std::string& dir);

struct CharPoint {
    double slew = 0;                         // physical 20-80 input time, s
    double load = 0;                         // F
    double stop = 0;                         // transient stop time, s
    double step = 2.5e-12;                   // transient maximum step, s
};

struct CharValues {
    double delay = 0;                        // input 50% to output 50%
    double transition = 0;                   // output 20-80, physical
    double t90 = 0;                          // input 50% to output 90% (10% falling)
    std::vector<double> level_times;         // input 50% to the first crossing of each waveform level
};

// Input ramp start in every characterisation deck, s.
constexpr double char_ramp_start = 50e-12;

// Transient stop for a point whose t90 is not known yet (load search), s. It is generous
// because a short stop costs a retry.
double search_stop(double slew, double load);

// Maximum transient step of a grid point, from its physical input slew and load alone:
// 2.5 ps x min(1, max(0.5, slew / 400 ps)) x max(1, slew / 2.5 ns) x
// (1 + min(1, slew / 100 ps) x load / 250 fF), 4 digits. The
// same point always gets the same step, so that a refined run and a rerun on the
// committed grid give the same numbers.
double char_step(double slew, double load);

// Transient stop of a grid point, from its slew and load and the arc's axis end and
// transition limit (physical), s: the ramp, 2 ns, and twice the transition that a load
// takes on a straight line to the limit at the axis end.
double grid_stop(double slew, double load, double load_end, double limit);

// One ngspice process for all points of one arc, side state and output edge. A point whose
// .measure fails (a level the output has not reached among them) or whose transient stops
// before its stop time is run again with twice the stop time, at most twice; then it
// fails. Any other error fails the whole deck.
std::vector<CharValues> simulate_points(const CharSetup& setup, const ArcSpec& arc, size_t state, Edge edge,
                                        const std::vector<CharPoint>& points, const std::string& dir,
                                        const std::string& deck_name);

// Wall time of every ngspice run of simulate_points since the start, one core each, s.
double ngspice_core_seconds();

// How the points of a deck (numbered from 1) fared, read from its log. ngspice can end
// a transient with "Timestep too small" when its last step shrinks to a rounding sliver
// just short of the stop time; such a run (within 1e-4 of its stop) covered its interval
// and counts as a sliver, not as trouble.
struct DeckTrouble {
    std::set<size_t> points;                 // transient stopped early or .measure failed
    size_t slivers = 0;
    std::string unexplained;                 // first error line that no point accounts for
};

DeckTrouble read_deck_trouble(const std::string& log, const std::vector<CharPoint>& points);

// Charge over swing on the driven pin, both edges averaged, over vdd; F.
double pin_capacitance_charge(const CharSetup& setup, const std::string& pin, double slew,
                              const std::string& dir);

// Small-signal C of the pin (imaginary input current at frequency) at bias_points evenly
// spaced input levels from 0 to vdd, integrated over the bias by trapezoids and divided
// by vdd; F. For a slow ramp this equals the charge over swing.
double pin_capacitance_ac(const CharSetup& setup, const std::string& pin, int bias_points,
                          double frequency, const std::string& dir);

// Output pin capacitance in the two static states of the first arc to the pin (its first side
// state, the related input at the level that drives the output low, then high), each the
// charge over the whole swing divided by vdd. The tables take the mean.
struct OutputCapacitance {
    std::string pin;
    double low = 0;                          // output driven low, F
    double high = 0;                         // output driven high, F
    double value() const { return 0.5 * (low + high); }
};

OutputCapacitance output_capacitance_swing(const CharSetup& setup, const std::string& pin, const std::string& dir);

struct CharOptions {
    std::string runs = "build/char";         // run folders, one a worker
    int workers = 1;
    int initial_points = 7;                  // on each axis, load 0 included
    int max_points = 25;                     // on each axis
    double tolerance = 0.005;                // midpoint against interpolation, relative
    double min_slew = 10e-12;                // table units, s
    double pin_slew = 100e-12;               // physical, s, for the pin capacitance
    int chunk = 8;                           // points a deck
    std::string axes_from;                   // folder of earlier tables whose axes are simulated again, no search
    double fixed_step = 0;                   // s; 0 takes char_step for every point
    bool halving = true;                     // step halving at the grid corners
};

// Options that cannot make a grid or a run are an error.
void check_char_options(const CharOptions& options);

// Load at which transition(load) reaches target: no load first, then first_high doubled
// at most 8 times to bracket it, then Illinois regula falsi to 0.1% of target in at most
// 12 steps. Failing any of these is an error naming context.
double find_load_end(const std::function<double(double)>& transition, double target, double first_high,
                     const std::string& context);

// End of the load axis: the lesser of the two edges' loads, rounded down to 3 digits.
double axis_load_end(double rise, double fall);

// Log-spaced, inner points rounded to 4 digits; the load axis starts at 0 and halves
// down from its end.
std::vector<double> initial_slew_axis(double first, double last, int points);
std::vector<double> initial_load_axis(double last, int points);

// Geometric midpoint of an interval, arithmetic when it starts at 0; 4 digits.
double grid_midpoint(double low, double high);

using GridKey = std::tuple<int, double, double>;            // edge (0 rise, 1 fall), table slew, load
using GridValues = std::map<GridKey, CharValues>;
using GridSimulator = std::function<void(const std::set<GridKey>&, GridValues&)>;

// Point by point, the state with the largest delay, with that state's transition and t90;
// on a tie the lower state. A key that some state lacks is an error naming context.
void keep_slowest(const std::vector<GridValues>& states, const std::set<GridKey>& keys, GridValues& into,
                  std::map<GridKey, size_t>& winners, const std::string& context);

struct Refinement {
    std::vector<double> slews;
    std::vector<double> loads;
    int rounds = 0;
    bool stopped_by_limit = false;
    double worst_error = 0;                  // of the last round, relative
    std::string worst_at;
};

// Midpoint refinement: every round tests the midpoint of every interval on both axes
// against linear interpolation at every point of the other axis, both edges, and adds
// the midpoints that miss by more than the tolerance, largest misses first, until none
// is added or the axis holds max_points.
Refinement refine_grid(std::vector<double> slews, std::vector<double> loads, const CharOptions& options,
                       const GridSimulator& simulate, GridValues& values, const std::string& label);

// Halving run at the four corners of an arc's grid (fastest and slowest input, no load and
// the axis end), both edges, every side state: each point at its own step and at half of
// it. It passes when no delay, transition, t90 or level time moves by more than 0.1% or
// 0.1 ps. The level times are reported apart.
struct HalvingRun {
    std::string arc;
    double largest_step = 0;                 // of the four corners, s
    double worst_ratio = 0;                  // delay, transition and t90, of the allowance
    double worst_change = 0;                 // s
    double worst_relative = 0;
    std::string worst_at;
    double level_worst_ratio = 0;            // level times
    double level_worst_change = 0;
    double level_worst_relative = 0;
    std::string level_worst_at;
    bool passed = false;
};

HalvingRun halving_run(const CharSetup& setup, const ArcSpec& arc, const std::vector<double>& table_slews,
                       double load_end, const CharOptions& options);

// The change of one figure between a step and its half, against 0.1% or 0.1 ps: the ratio
// of change to what is allowed (a pass is at most 1).
double halving_ratio(double coarse, double fine);

// Two characterisations of the same grids, figure by figure: delay, transition and t90 of
// other against reference, each change as halving_ratio(other, reference), and so the
// level times and, against 0.1%, the output capacitances, where both sides have them.
struct FigureChange {
    size_t figures = 0;
    size_t changed = 0;                      // not bit for bit the reference
    size_t over = 0;                         // past the allowance
    double worst_ratio = 0;
    std::string worst_at;
};

// The figures of the base are the delay, transition and t90.
struct TableChange : FigureChange {
    FigureChange levels;
    FigureChange output_cap;
    bool levels_compared = false;            // both sides have level times and output capacitances
};

// Both must hold the same arcs on the same axes and, where both have levels, the same
// levels; anything else is an error.
TableChange compare_tables(const CellChar& reference, const CellChar& other);

// What the grid search and refinement of one arc came to.
struct ArcGridReport {
    std::string arc;                         // sky130_fd_sc_hd__buf_8/A/X/positive_unate
    double load_end_rise = 0;                // load at which the output transition reaches the limit, F
    double load_end_fall = 0;
    double load_end = 0;                     // axis end: the lesser, rounded down
    int load_search_runs = 0;
    size_t slew_points = 0;
    size_t load_points = 0;
    int rounds = 0;
    bool stopped_by_limit = false;
    double worst_error = 0;                  // of the last round, relative
    std::string worst_at;
    size_t simulated_points = 0;
    size_t table_points = 0;                 // grid points times edges
    double grid_core_seconds = 0;            // ngspice time of the grid runs
    std::vector<std::pair<std::string, size_t>> kept;   // side state and the points it won
};

struct CellReport {
    std::string cell;
    std::vector<ArcGridReport> arcs;
    std::vector<HalvingRun> halving;
    std::vector<std::pair<std::string, double>> pin_cap;
    std::vector<OutputCapacitance> output_cap;
    double seconds = 0;
};

// The arcs of the cell whose RELATED/SENSE is in only (every arc when it is empty).
CellChar characterise_cell(const CharSetup& setup, const CharOptions& options, CellReport& report,
                           const std::set<std::string>& only = {});

}  // namespace numpisheet
