#include <gtest/gtest.h>

#include <cmath>

#include "support.hpp"
#include "exact_ladder.hpp"
#include "delay.hpp"
#include "pimodel.hpp"
#include "response.hpp"

using namespace numpisheet;
using numpisheet::testing::ExactLadder;
using numpisheet::testing::error_of;
using numpisheet::testing::net_tree;

namespace {

ArcTables driver_tables()
{
    ArcKey key{"sky130_fd_sc_hd__buf_8", "A", "X", Sense::positive, "", Edge::rise};
    return numpisheet::testing::ideal_driver_tables(key, 1000, 30e-12, 12, 12, 2000);
}

TheveninSource source(double rs, double tr)
{
    TheveninSource result;
    result.rs = rs;
    result.tr = tr;
    return result;
}

}  // namespace

// A step through Rs into an open wire with R = Rs: the pi (C/6, 12R/25, 5C/6) crosses 20%,
// 50% and 80% at 0.051, 0.512 and 1.750 Rs C. The distributed line crosses 20% and 80% at
// its pin at 0.0447 and 1.749 Rs C (a 200, 400 and 800-section ladder agree to 1e-5), a 20-80
// time of 1.704 Rs C, against 1.02 Rs C for a lumped 0.739 C.
TEST(Delay, OpenWireStepHandCalculation)
{
    const double r = 1e3, c = 100e-15, rc = r * c;
    Tree tree = net_tree(2, {{0, 1, "met1", 100, r, c}}, {{1, "open", 0}});
    Pi pi = reduce_tree(tree).front();

    Crossings model = crossings(pi_response(pi, r), 0);
    EXPECT_NEAR(model.low / rc, 0.051, 1e-3);
    EXPECT_NEAR(model.middle / rc, 0.512, 1e-3);
    EXPECT_NEAR(model.high / rc, 1.750, 1e-3);

    ExactLadder ladder(tree, r, 200);
    double low = ladder.crossing(0, 0.2, 0, 1e-3 * rc);
    double high = ladder.crossing(0, 0.8, 0, 1e-3 * rc);
    EXPECT_NEAR(low / rc, 0.0447, 1e-4);
    EXPECT_NEAR(high / rc, 1.749, 1e-3);

    NetTiming timing = source_response(nullptr, pi, source(r, 0));
    EXPECT_NEAR(timing.slew / rc, 1.699, 1e-3);
    EXPECT_NEAR(timing.slew, high - low, 0.005 * (high - low));
    EXPECT_TRUE(timing.sinks.empty());
}

// Second review, case 1: a tap 60% along a uniform open wire. Both poles come from the root
// admittance, so they are real and negative whatever the tap, and the tap's 50% time stays
// within 0.25% of a 200-section ladder. The wire delay alone (tap less pin) is held at Rs = R;
// at Rs = R/2 the pi's pin leads the line's by 0.02 RC and the wire delay is 3.9% long.
TEST(Delay, TapAtSixtyPercentHasStablePolesAndTheLadderDelay)
{
    const double r = 1e3, c = 100e-15, rc = r * c;
    for (double rs : {0.5 * r, r, 2 * r}) {
        Tree tree = net_tree(3, {{0, 1, "met1", 60, 0.6 * r, 0.6 * c}, {1, 2, "met1", 40, 0.4 * r, 0.4 * c}},
                              {{1, "tap", 0}, {2, "end", 0}});
        Pi pi = reduce_tree(tree).front();
        Response pin = pi_response(pi, rs);
        ASSERT_EQ(pin.poles, 2);
        EXPECT_LT(pin.s[0], 0);
        EXPECT_LT(pin.s[1], pin.s[0]);
        EXPECT_TRUE(std::isfinite(pin.s[1]));

        NetTiming timing = source_response(&tree, pi, source(rs, 0));
        ASSERT_EQ(timing.sinks.size(), 2u);
        ExactLadder ladder(tree, rs, 100);   // 60 + 40 um in 200 sections of 0.5 um
        double pin_middle = ladder.crossing(0, 0.5, 0, 1e-3 * rc);
        double tap_middle = ladder.crossing(1, 0.5, 0, 1e-3 * rc);
        double model_pin = crossings(pin, 0).middle;
        EXPECT_NEAR(model_pin + timing.sinks[0].wire_delay, tap_middle, 0.0025 * tap_middle) << rs;
        if (rs == r) {
            EXPECT_NEAR(timing.sinks[0].wire_delay, tap_middle - pin_middle, 0.01 * (tap_middle - pin_middle));
        }
    }
}

TEST(Delay, SinkOnTheDriverPinFollowsThePin)
{
    Tree tree = net_tree(2, {{0, 1, "met1", 500, 400, 60e-15}}, {{1, "far", 3e-15}, {0, "near", 2e-15}});
    Pi pi = reduce_tree(tree).front();
    NetTiming timing = source_response(&tree, pi, source(2000, 150e-12));
    ASSERT_EQ(timing.sinks.size(), 2u);
    EXPECT_EQ(timing.sinks[1].node, 0);
    EXPECT_EQ(timing.sinks[1].pin, "near");
    EXPECT_EQ(timing.sinks[1].wire_delay, 0);
    EXPECT_EQ(timing.sinks[1].slew, timing.slew);
    EXPECT_GT(timing.sinks[0].wire_delay, 0);
    EXPECT_GT(timing.sinks[0].slew, timing.slew);
}

// Hand calculation on a branched tree behind 1500 ohm: below node 1 hang 20 + 5 + 10 + 3 =
// 38 fF, and Ctotal is 78 fF. Elmore: pin 1500 x 78 fF = 117 ps; node 1 adds 500 x (20 + 38)
// fF = 29 ps; node 2 adds 1000 x (10 + 5) fF = 15 ps; node 3 adds 2000 x (5 + 3) fF = 16 ps.
// Under a ramp far slower than the net every node lags the source by its Elmore delay, so the
// wire delays tend to 44 and 45 ps and every slew to the ramp's own 20-80 time.
TEST(Delay, SlowRampGivesTheElmoreDifferences)
{
    Tree tree = net_tree(4,
                          {{0, 1, "met1", 100, 500, 40e-15}, {1, 2, "met1", 100, 1000, 20e-15},
                           {1, 3, "met1", 100, 2000, 10e-15}},
                          {{2, "b", 5e-15}, {3, "c", 3e-15}});
    std::vector<double> elmore = elmore_delays(tree, 1500);
    ASSERT_EQ(elmore.size(), 4u);
    EXPECT_NEAR(elmore[0], 117e-12, 1e-18);
    EXPECT_NEAR(elmore[1], 146e-12, 1e-18);
    EXPECT_NEAR(elmore[2], 161e-12, 1e-18);
    EXPECT_NEAR(elmore[3], 162e-12, 1e-18);
    EXPECT_ERROR_HAS(elmore_delays(tree, -1), "Elmore delays behind -1 ohm");

    const double tr = 200e-9;
    Pi pi = reduce_tree(tree).front();
    NetTiming timing = source_response(&tree, pi, source(1500, tr));
    ASSERT_EQ(timing.sinks.size(), 2u);
    EXPECT_NEAR(timing.sinks[0].wire_delay, 44e-12, 0.05e-12);
    EXPECT_NEAR(timing.sinks[1].wire_delay, 45e-12, 0.05e-12);
    EXPECT_NEAR(timing.slew, 0.6 * tr, 1e-4 * tr);
    EXPECT_NEAR(timing.sinks[0].slew, 0.6 * tr, 1e-4 * tr);
}

// No resistance, or 1 mohm: the driver on the whole load gives the table's slew at Ctotal
// within the step's error, and the sinks follow the pin after their Elmore difference.
TEST(Delay, NetWithoutResistanceFollowsTheTable)
{
    ArcTables arc = driver_tables();
    const double slew = 100e-12;
    Tree lumped = net_tree(1, {}, {{0, "a", 20e-15}, {0, "b", 30e-15}});
    Pi pi = reduce_tree(lumped).front();
    ASSERT_TRUE(pi.lumped);
    CeffResult result = estimate_ceff(Estimator::iterated, pi, arc, slew, {});
    NetTiming timing = net_timing(arc, lumped, pi, slew, result.ceff);
    double table = arc.transition.lookup(slew, 50e-15, "slew");
    EXPECT_NEAR(timing.slew, table, 0.005 * table);
    EXPECT_DOUBLE_EQ(timing.delay, arc.delay.lookup(slew, 50e-15, "delay"));
    ASSERT_EQ(timing.sinks.size(), 2u);
    for (const SinkTiming& sink : timing.sinks) {
        EXPECT_EQ(sink.wire_delay, 0);
        EXPECT_EQ(sink.slew, timing.slew);
    }

    // 1 mohm: 1e-3 x (5 + 40) fF at the far sink
    Tree shorted = net_tree(2, {{0, 1, "met1", 1, 1e-3, 10e-15}}, {{1, "far", 40e-15}});
    pi = reduce_tree(shorted).front();
    ASSERT_FALSE(pi.lumped);
    result = estimate_ceff(Estimator::iterated, pi, arc, slew, {});
    EXPECT_DOUBLE_EQ(result.ceff, 50e-15);
    timing = net_timing(arc, shorted, pi, slew, result.ceff);
    EXPECT_NEAR(timing.slew, table, 0.005 * table);
    ASSERT_EQ(timing.sinks.size(), 1u);
    EXPECT_NEAR(timing.sinks[0].wire_delay, 45e-18, 0.05e-12);

    // the response itself needs resistance and a source
    EXPECT_ERROR_HAS(source_response(&lumped, reduce_tree(lumped).front(), source(1e3, 0)), "without resistance");
    EXPECT_ERROR_HAS(source_response(&shorted, pi, source(0, 0)), "behind a source of 0 ohm");
    EXPECT_ERROR_HAS(source_response(&shorted, pi, source(1e3, -1e-12)), "a -1e-12 s ramp");
}

TEST(Delay, SlewViolationsEitherSideOfTheLimit)
{
    const double limit = 5e-9;
    Tree tree = net_tree(2, {{0, 1, "met1", 100, 100, 10e-15}},
                          {{1, "sky130_fd_sc_hd__buf_8/A", 2e-15}, {0, "sky130_fd_sc_hd__inv_2/A", 2e-15}});
    NetTiming timing;
    timing.sinks = {{1, "", 0, 0, {}}, {0, "", 0, 0, {}}};
    auto lines = [&](double driver, double far, double near) {
        timing.slew = driver;
        timing.sinks[0].slew = far;
        timing.sinks[1].slew = near;
        return slew_violations("net_7", tree, timing, limit);
    };

    EXPECT_TRUE(lines(4.999e-9, 4.999e-9, 4.999e-9).empty());
    EXPECT_TRUE(lines(5e-9, 5e-9, 5e-9).empty());

    std::vector<std::string> past = lines(5.001e-9, 4.999e-9, 4.999e-9);
    ASSERT_EQ(past.size(), 1u);
    EXPECT_EQ(past[0], "net net_7 driver pin: slew 5001 ps past 5000 ps");

    past = lines(4.999e-9, 5.001e-9, 4.999e-9);
    ASSERT_EQ(past.size(), 1u);
    EXPECT_EQ(past[0], "net net_7 sink 0 sky130_fd_sc_hd__buf_8/A on node 1: slew 5001 ps past 5000 ps");

    past = lines(4.999e-9, 4.999e-9, 5.001e-9);
    ASSERT_EQ(past.size(), 1u);
    EXPECT_NE(past[0].find("sink 1 sky130_fd_sc_hd__inv_2/A on node 0"), std::string::npos) << past[0];

    EXPECT_EQ(lines(6e-9, 7e-9, 8e-9).size(), 3u);

    // a slew that is not a number, a bad limit or a sink count that is not the tree's
    EXPECT_ERROR_HAS(lines(NAN, 1e-9, 1e-9), "net net_7 driver pin: slew nan s");
    EXPECT_ERROR_HAS(slew_violations("net_7", tree, timing, 0), "slew limit 0 s");
    timing.sinks.pop_back();
    EXPECT_ERROR_HAS(slew_violations("net_7", tree, timing, limit), "1 sink timings for 2 sinks");
}
