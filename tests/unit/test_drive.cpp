#include <gtest/gtest.h>

#include <cmath>

#include "drive.hpp"
#include "error.hpp"

using namespace numpisheet;

namespace {

// An ideal resistor stepping into the load after an intrinsic delay that grows with the
// input slew. Both times are linear in slew and load, so the tables interpolate exactly
// and no two corners are equal.
ArcTables ideal_rc_tables(double r)
{
    ArcTables arc;
    arc.key.cell = "ideal_rc";
    arc.key.related_pin = "A";
    arc.key.pin = "X";
    std::vector<double> slews = {10e-12, 200e-12, 1e-9};
    std::vector<double> loads = {0, 50e-15, 100e-15, 200e-15};
    for (Table2D* table : {&arc.delay, &arc.t90, &arc.transition}) {
        table->slew = slews;
        table->load = loads;
    }
    for (double slew : slews)
        for (double c : loads) {
            double intrinsic = 10e-12 + 0.3 * slew;
            arc.delay.value.push_back(intrinsic + r * c * std::log(2.0));
            arc.t90.value.push_back(intrinsic + r * c * std::log(10.0));
            arc.transition.value.push_back(r * c * std::log(4.0));
        }
    return arc;
}

}  // namespace

TEST(Drive, IdealRcStepHandCalculation)
{
    // 1 kohm into 100 fF: tau = 100 ps. A step gives v = 1 - exp(-t/tau), so
    //   t50 = tau ln 2 = 69.315 ps, t90 = tau ln 10 = 230.259 ps
    //   Rs = (230.259 - 69.315) ps / (100 fF ln 5) = 160.944 ps / 160.944 fF = 1 kohm
    const double tau = 1e3 * 100e-15;
    double rs = drive_resistance(tau * std::log(2.0), tau * std::log(10.0), 100e-15);
    EXPECT_NEAR(rs, 1e3, 0.01 * 1e3);
}

TEST(Drive, IdealRcFromTablesOffTheGrid)
{
    ArcTables arc = ideal_rc_tables(1e3);
    // off the grid in both axes, first and last interval
    EXPECT_NEAR(drive_resistance(arc, 70e-12, 30e-15), 1e3, 0.01 * 1e3);
    EXPECT_NEAR(drive_resistance(arc, 700e-12, 170e-15), 1e3, 0.01 * 1e3);
}

TEST(Drive, BadInputFails)
{
    EXPECT_THROW(drive_resistance(1e-10, 2e-10, 0), Error);
    EXPECT_THROW(drive_resistance(1e-10, 2e-10, -1e-15), Error);
    EXPECT_THROW(drive_resistance(2e-10, 2e-10, 1e-15), Error);
    EXPECT_THROW(drive_resistance(2e-10, 1e-10, 1e-15), Error);
    EXPECT_THROW(drive_resistance(std::nan(""), 2e-10, 1e-15), Error);
    EXPECT_THROW(drive_resistance(1e-10, INFINITY, 1e-15), Error);

    ArcTables arc = ideal_rc_tables(1e3);
    try {
        drive_resistance(arc, 300e-12, 250e-15);
        FAIL() << "load past the axis accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("ideal_rc"), std::string::npos) << error.what();
    }
    try {
        drive_resistance(arc, 300e-12, 0);
        FAIL() << "zero load accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("ideal_rc/A/X"), std::string::npos) << error.what();
    }
}
