#include "drive.hpp"

#include <cmath>

#include "error.hpp"

namespace numpisheet {

double drive_resistance(double t50, double t90, double c)
{
    if (!std::isfinite(t50) || !std::isfinite(t90) || !std::isfinite(c))
        fail("drive resistance from t50 = ", t50, ", t90 = ", t90, ", c = ", c);
    if (c <= 0)
        fail("drive resistance at load ", c, " F: the load must be positive");
    if (t90 <= t50)
        fail("drive resistance with t90 = ", t90, " s not after t50 = ", t50, " s");

    // v = exp(-t / Rs C) falls from 0.5 to 0.1 in Rs C ln 5
    return (t90 - t50) / (c * std::log(5.0));
}

double drive_resistance(const ArcTables& arc, double slew, double c)
{
    double t50 = arc.delay.lookup(slew, c, arc.key, "delay");
    double t90 = arc.t90.lookup(slew, c, arc.key, "t90");
    try {
        return drive_resistance(t50, t90, c);
    } catch (const Error& error) {
        fail(arc.key.name(), ": ", error.what());
    }
}

}  // namespace numpisheet
