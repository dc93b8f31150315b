#pragma once

#include <memory>
#include <string>
#include <vector>

#include "kit.hpp"

namespace numpisheet {

enum class Edge { rise, fall };              // output edge
enum class Sense { positive, negative };     // timing_sense of one table set

const char* edge_name(Edge edge);            // "rise", "fall"
const char* sense_name(Sense sense);         // "positive_unate", "negative_unate"
Edge parse_edge(const std::string& text);
Sense parse_sense(const std::string& text);

struct CurrentDriver;

struct ArcKey {
    std::string cell;
    std::string related_pin;
    std::string pin;
    Sense sense = Sense::positive;
    std::string when;                        // side-input state, "" when there is none
    Edge edge = Edge::rise;

    // sky130_fd_sc_hd__buf_8/A/X/positive_unate/rise, the key of the pending list
    std::string name() const;
};

// Two-dimensional table on input slew (physical 20-80 time, s) and load (F), values SI.
// Lookups interpolate linearly between points and never extrapolate.
struct Table2D {
    std::vector<double> slew;
    std::vector<double> load;
    std::vector<double> value;               // row-major, value[i * load.size() + j]

    double at(size_t slew_index, size_t load_index) const;
    double lookup(double slew_query, double load_query, const std::string& context) const;

    // The same for one table of an arc, whose errors begin "ARC TABLE:"
    // (sky130_fd_sc_hd__buf_8/A/X/positive_unate/rise transition). The name is built only
    // for an error, because lookups sit in the inner loops of Ceff and net timing.
    double lookup(double slew_query, double load_query, const ArcKey& arc, const char* table) const;

    // lookup split in two for a caller that reads one table many times: check() holds the
    // axes, the size and every value, and interpolate() checks the query alone.
    void check(const ArcKey& arc, const char* table) const;
    double interpolate(double slew_query, double load_query, const ArcKey& arc, const char* table) const;
};

// Fractions of the output swing at which the characterisation measures the output's
// crossing times, the same for every arc.
inline const std::vector<double> waveform_levels = {0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5,
                                                    0.6,  0.7,  0.8, 0.85, 0.9, 0.95, 0.98};

struct ArcTables {
    ArcKey key;
    Table2D delay;        // input 50% to output 50%: cell_rise / cell_fall
    Table2D transition;   // output 20-80 time, physical: rise_transition / fall_transition
    Table2D t90;          // input 50% to output 90% (10% on a fall): rise_t90 / fall_t90
    Table2D max_step;     // transient maximum step of each point: max_step; empty in older files

    // Output waveform: fractions of the swing, ascending, and for each one the time from the
    // input 50% to the output's last crossing of level * vdd on a rise, (1 - level) * vdd on
    // a fall, on the axes of delay: rise_levels / fall_levels. Both empty in older files.
    std::vector<double> levels;
    std::vector<Table2D> level_time;

    // Where the arc has several side states of its sense, the one kept at each point
    // (the slowest), row-major like the tables: rise_state / fall_state. Empty otherwise.
    std::vector<std::string> state;

    // current source built from the level tables by read_cell_char; null without them
    std::shared_ptr<const CurrentDriver> driver;

    // The state kept at the grid point nearest to the query, log slew and linear load
    // scaled by their axes; "" without states.
    std::string state_near(double slew_query, double load_query) const;
};

struct CellChar {
    std::string cell;
    std::string corner;
    std::string netlist_sha256;              // of the subcircuit text the tables came from
    std::vector<std::pair<std::string, double>> pin_cap;   // F
    std::vector<std::pair<std::string, double>> output_cap;   // F, by output pin; empty in older files
    std::vector<ArcTables> arcs;

    const ArcTables& arc(const std::string& related_pin, Sense sense, Edge edge,
                         const std::string& when = "") const;
    double capacitance(const std::string& pin) const;
    double output_capacitance(const std::string& pin) const;
};

// CSV in library units and table slews; the header supplies units and derate.
CellChar read_char_csv(const std::string& path, const KitHeader& header);
void write_char_csv(const std::string& path, const CellChar& cell, const KitHeader& header,
                    const std::string& generator);

// One file for each cell, related pin and sense: CELL.RELATED.SENSE.csv, e.g.
// sky130_fd_sc_hd__xor2_1.A.negative_unate.csv. It holds both edges of that arc, the
// related pin's capacitance and the output pin's.
std::string char_file_name(const std::string& cell, const std::string& related_pin, Sense sense);

// Every file of the cell in dir, merged. No file, a file whose content is not the arc
// its name gives, or two files that disagree on the netlist, the levels or a pin's
// capacitance is an error naming the file.
CellChar read_cell_char(const std::string& dir, const std::string& cell, const KitHeader& header);

// Splits the cell into its files; returns their paths, sorted.
std::vector<std::string> write_cell_char(const std::string& dir, const CellChar& cell, const KitHeader& header,
                                         const std::string& generator);

}  // namespace numpisheet
