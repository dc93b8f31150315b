#pragma once

#include "table.hpp"

namespace numpisheet {

// Rs = (t90 - t50) / (C ln 5), both times from the tables at (slew, c).
double drive_resistance(double t50, double t90, double c);
double drive_resistance(const ArcTables& arc, double slew, double c);

}  // namespace numpisheet
