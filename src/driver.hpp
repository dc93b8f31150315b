#pragma once

#include <memory>
#include <vector>

#include "pimodel.hpp"
#include "table.hpp"
#include "tree.hpp"

namespace numpisheet {

// The cell's output as a current source read from its lumped-load waveforms. At each grid
// slew, the level tables give every load's crossing time of each fraction u of the swing. A
// pin at u at time t lies between two loads' waveforms, and the driver's current there is
// (C + Co) du/dt of the load that would pass (t, u), interpolated linearly in load at that
// level. Co is the cell's own output capacitance.
struct LevelFamily {
    std::vector<double> time;     // [load * levels + k], s from the input's 50% crossing
    std::vector<double> slope;    // dt/du at the same points
};

struct CurrentDriver {
    ArcKey key;
    std::vector<double> slew;             // grid slews, physical s
    std::vector<double> load;             // F, ascending
    double output_cap = 0;                // F
    double first_level = 0;               // fractions of the swing
    double last_level = 0;
    int levels = 0;                       // dense levels from first to last
    std::vector<LevelFamily> families;    // one a grid slew
};

// Dense families of every grid slew, a monotone cubic in level through the tables' levels,
// from above the highest level that some heavier load crosses no later than a lighter one.
// An arc without level tables, such a level at 20% or above, a crossing time that does not
// rise with level, or a negative output capacitance is an error.
std::shared_ptr<const CurrentDriver> current_driver(const ArcTables& arc, double output_cap);

// Fractions of the swing at which drive_net times the sinks.
inline const std::vector<double> sink_levels = {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95};

// One pi and its sinks under the driver. The families of the grid slews either side of the
// input slew are blended linearly in slew; a slew off the axis is an error.
struct DrivenNet {
    double pin_low = 0;                   // s from the input's 50%: pin 20%, 50% and 80%
    double pin_middle = 0;
    double pin_high = 0;
    std::vector<double> sink_middle;      // s from the input's 50%, in the order of the moments
    std::vector<double> sink_slew;        // 20-80, s
    std::vector<std::vector<double>> sink_level_time;   // with the tail: by sink, at sink_levels, s from the input's 50%
    bool beyond_axis = false;             // at some accepted step the pin lagged the axis end's waveform
    int steps = 0;
    int iterations = 0;
};

// Each sink follows the pin through two real poles and a zero fitted to m1, m2 and m3, or where
// those are not real and stable through two real poles on m1 and m2, a pole and a zero on them
// where m2 >= m1^2, or two equal poles keeping a1 = -m1. The run goes on until the pin and every
// sink have passed 80%, or with the tail until every sink has passed the last sink level. A pin whose
// Newton iteration does not converge, or a run that does not get there within the step limit, is an error.
DrivenNet drive_net(const CurrentDriver& driver, double slew, const Pi& pi, const std::vector<TransferMoments>& sinks,
                    bool tail = false);

// The pin's 50% time alone, s from the input's 50%: drive_net without sinks, stopped once the
// pin has passed 50%. The steps are those of drive_net, so the time is its pin_middle.
double pin_middle_time(const CurrentDriver& driver, double slew, const Pi& pi);

}  // namespace numpisheet
