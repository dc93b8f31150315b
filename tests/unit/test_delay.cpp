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

namespace {

Tree make_tree(int nodes, std::vector<Wire> wires, std::vector<Sink> sinks)
{
    Tree tree;
    tree.name = "net";
    tree.set = "fit";
    tree.node_count = nodes;
    tree.wires = std::move(wires);
    tree.sinks = std::move(sinks);
    tree.slews = {100e-12};
    return tree;
}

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
    Tree tree = make_tree(2, {{0, 1, "met1", 100, r, c}}, {{1, "open", 0}});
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
        Tree tree = make_tree(3, {{0, 1, "met1", 60, 0.6 * r, 0.6 * c}, {1, 2, "met1", 40, 0.4 * r, 0.4 * c}},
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
    Tree tree = make_tree(2, {{0, 1, "met1", 500, 400, 60e-15}}, {{1, "far", 3e-15}, {0, "near", 2e-15}});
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
    Tree tree = make_tree(4,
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

// No resistance, or R C2 below 1e-6 of Rs Ctotal: the table's slew at Ctotal, and the sinks
// follow the pin after their Elmore difference.
TEST(Delay, NetWithoutResistanceFollowsTheTable)
{
    ArcTables arc = driver_tables();
    const double slew = 100e-12;
    Tree lumped = make_tree(1, {}, {{0, "a", 20e-15}, {0, "b", 30e-15}});
    Pi pi = reduce_tree(lumped).front();
    ASSERT_TRUE(pi.lumped);
    CeffResult result = estimate_ceff(Estimator::iterated, pi, arc, slew, {});
    NetTiming timing = net_timing(arc, lumped, pi, slew, result.ceff);
    EXPECT_DOUBLE_EQ(timing.slew, arc.transition.lookup(slew, 50e-15, "slew"));
    EXPECT_DOUBLE_EQ(timing.delay, arc.delay.lookup(slew, 50e-15, "delay"));
    ASSERT_EQ(timing.sinks.size(), 2u);
    for (const SinkTiming& sink : timing.sinks) {
        EXPECT_EQ(sink.wire_delay, 0);
        EXPECT_EQ(sink.slew, timing.slew);
    }

    // 1 mohm: 1e-3 x (5 + 40) fF at the far sink
    Tree shorted = make_tree(2, {{0, 1, "met1", 1, 1e-3, 10e-15}}, {{1, "far", 40e-15}});
    pi = reduce_tree(shorted).front();
    ASSERT_FALSE(pi.lumped);
    result = estimate_ceff(Estimator::iterated, pi, arc, slew, {});
    EXPECT_DOUBLE_EQ(result.ceff, 50e-15);
    timing = net_timing(arc, shorted, pi, slew, result.ceff);
    EXPECT_DOUBLE_EQ(timing.slew, arc.transition.lookup(slew, 50e-15, "slew"));
    ASSERT_EQ(timing.sinks.size(), 1u);
    EXPECT_NEAR(timing.sinks[0].wire_delay, 45e-18, 1e-24);
    EXPECT_EQ(timing.source.rs, 0);

    // the response itself needs resistance and a source
    EXPECT_ERROR_HAS(source_response(&lumped, reduce_tree(lumped).front(), source(1e3, 0)), "without resistance");
    EXPECT_ERROR_HAS(source_response(&shorted, pi, source(0, 0)), "behind a source of 0 ohm");
    EXPECT_ERROR_HAS(source_response(&shorted, pi, source(1e3, -1e-12)), "a -1e-12 s ramp");
}

namespace {

// 20-80 time and 50-to-90 tail of one capacitor c behind the source
std::pair<double, double> lumped_shape(const TheveninSource& found, double c)
{
    auto at = [&](double vth) { return lumped_trip_time(c, found.rs, found.tr, vth); };
    return {at(0.8) - at(0.2), at(0.9) - at(0.5)};
}

// One point of an arc whose 20-80 time and tail are given, every table 2 by 2 with its corners
// apart, so that only the middle of the table holds them.
ArcTables shaped_arc(double width, double tail)
{
    ArcTables arc;
    arc.key = {"sky130_fd_sc_hd__buf_8", "A", "X", Sense::positive, "", Edge::rise};
    for (Table2D* table : {&arc.delay, &arc.transition, &arc.t90}) {
        table->slew = {100e-12, 200e-12};
        table->load = {0, 100e-15};
    }
    arc.delay.value = {1e-10, 2e-10, 3e-10, 6e-10};
    arc.transition.value = {width - 1e-12, width + 2e-12, width - 3e-12, width + 2e-12};
    arc.t90.value = {1e-10 + tail - 2e-12, 2e-10 + tail + 5e-12, 3e-10 + tail - 4e-12, 6e-10 + tail + 1e-12};
    return arc;
}

// the same for one capacitor of tau = 1 ns behind a ramp of x tau
ArcTables one_capacitor_arc(double x)
{
    double tau = 1e-9;
    return shaped_arc((lumped_trip_time(1, 1, x, 0.8) - lumped_trip_time(1, 1, x, 0.2)) * tau,
                      (lumped_trip_time(1, 1, x, 0.9) - lumped_trip_time(1, 1, x, 0.5)) * tau);
}

}  // namespace

// On the tables of an ideal Thevenin driver (the input ramp through 2 kohm) the waveform
// source gives back each grid point's own 20-80 time and tail, and where the ramp is neither
// in the flat part nor near the least share (1 to 8 tau), the driver itself.
TEST(WaveformSource, IdealDriverGivesItsOwnSource)
{
    ArcTables arc = numpisheet::testing::ideal_driver_tables(
        {"sky130_fd_sc_hd__buf_8", "A", "X", Sense::positive, "", Edge::rise}, 2000, 30e-12, 12, 12, 2000);
    int inside = 0;
    for (size_t i = 0; i < arc.delay.slew.size(); ++i)
        for (size_t j = 1; j < arc.delay.load.size(); ++j) {
            double slew = arc.delay.slew[i], c = arc.delay.load[j];
            double x = slew / 0.6 / (2000 * c);
            TheveninSource found = waveform_source(arc, slew, c);
            auto [width, tail] = lumped_shape(found, c);
            double table_width = arc.transition.value[i * arc.delay.load.size() + j];
            double table_tail = arc.t90.value[i * arc.delay.load.size() + j] - arc.delay.value[i * arc.delay.load.size() + j];
            EXPECT_NEAR(width, table_width, 1e-5 * table_width) << x;
            EXPECT_NEAR(tail, table_tail, 1e-5 * table_tail) << x;
            if (x >= 1 && x <= 8) {
                ++inside;
                EXPECT_NEAR(found.rs, 2000, 2000 * 1e-5) << x;
                EXPECT_NEAR(found.tr, slew / 0.6, 1e-5 * slew) << x;
            }
        }
    EXPECT_GT(inside, 10);

    // the net timing is the response to that source, with the delay at Ceff
    Tree tree = make_tree(2, {{0, 1, "met1", 500, 1500, 60e-15}}, {{1, "far", 4e-15}});
    Pi pi = reduce_tree(tree).front();
    double slew = arc.delay.slew[8], c = arc.delay.load[9];
    ASSERT_GT(slew / 0.6 / (2000 * c), 1);
    ASSERT_LT(slew / 0.6 / (2000 * c), 8);
    NetTiming timing = net_timing(arc, tree, pi, slew, c);
    NetTiming exact = source_response(&tree, pi, source(2000, slew / 0.6));
    EXPECT_DOUBLE_EQ(timing.delay, arc.delay.lookup(slew, c, "delay"));
    EXPECT_NEAR(timing.slew, exact.slew, 1e-5 * exact.slew);
    ASSERT_EQ(timing.sinks.size(), 1u);
    EXPECT_NEAR(timing.sinks[0].wire_delay, exact.sinks[0].wire_delay, 1e-5 * exact.sinks[0].wire_delay);
    EXPECT_NEAR(timing.sinks[0].slew, exact.sinks[0].slew, 1e-5 * exact.sinks[0].slew);
    NetTiming pin = driver_timing(arc, pi, slew, c);
    EXPECT_EQ(pin.slew, timing.slew);
    EXPECT_TRUE(pin.sinks.empty());
}

// The tail share is read back from its map between the map's own points: near the flat part,
// in the middle and in the last interval before the least share. The share is flat at both
// ends, so there only the waveform is held, and in the middle the ramp too.
TEST(WaveformSource, ShareMapOffItsPoints)
{
    EXPECT_NEAR(shape_ramp_end(), 9.03, 0.01);
    double first = std::log(flat_ramp_end()), step = (std::log(20.0) - first) / 4000;
    double last = std::log(shape_ramp_end());
    for (double log_x : {first + 0.5 * step, first + 1000.37 * step, last - 0.5 * step}) {
        double x = std::exp(log_x);
        ArcTables arc = one_capacitor_arc(x);
        TheveninSource found = waveform_source(arc, 150e-12, 50e-15);
        auto [width, tail] = lumped_shape(found, 50e-15);
        double table_width = arc.transition.lookup(150e-12, 50e-15, "width");
        double table_tail = arc.t90.lookup(150e-12, 50e-15, "t90") - arc.delay.lookup(150e-12, 50e-15, "delay");
        EXPECT_NEAR(width, table_width, 1e-6 * table_width) << x;
        EXPECT_NEAR(tail, table_tail, 1e-6 * table_tail) << x;
        if (x > 1 && x < 8) {
            EXPECT_NEAR(found.rs * 50e-15, 1e-9, 1e-6 * 1e-9) << x;
            EXPECT_NEAR(found.tr / (found.rs * 50e-15), x, 1e-6 * x) << x;
        }
    }

    // past either end of the family: the step's share and beyond, and below the least share
    bool at_end = false;
    TheveninSource end = waveform_source(shaped_arc(100e-12, 120e-12), 150e-12, 50e-15, &at_end);
    EXPECT_TRUE(at_end);
    EXPECT_NEAR(end.tr / (end.rs * 50e-15), flat_ramp_end(), 1e-9);
    at_end = false;
    end = waveform_source(shaped_arc(100e-12, 65e-12), 150e-12, 50e-15, &at_end);
    EXPECT_TRUE(at_end);
    EXPECT_NEAR(end.tr / (end.rs * 50e-15), shape_ramp_end(), 1e-9);
    EXPECT_NEAR(lumped_shape(end, 50e-15).first, 100e-12, 1e-6 * 100e-12);
}

TEST(WaveformSource, BadTablesOrLoadFail)
{
    ArcTables arc = one_capacitor_arc(3);
    EXPECT_ERROR_HAS(waveform_source(arc, 150e-12, 0), "load 0 F: the load must be positive");
    EXPECT_ERROR_HAS(waveform_source(arc, 150e-12, -1e-15), "the load must be positive");
    ArcTables flat = arc;
    flat.t90.value = arc.delay.value;
    EXPECT_ERROR_HAS(waveform_source(flat, 150e-12, 50e-15), "sky130_fd_sc_hd__buf_8/A/X/positive_unate/rise",
                     "a 50-to-90 tail of 0 s");
    ArcTables falling = arc;
    for (double& value : falling.transition.value)
        value = -value;
    EXPECT_ERROR_HAS(waveform_source(falling, 150e-12, 50e-15), "a 20-80 time of -");
    EXPECT_ERROR_HAS(waveform_source(arc, 150e-12, 200e-15), "load");
}

TEST(Delay, SlewViolationsEitherSideOfTheLimit)
{
    const double limit = 5e-9;
    Tree tree = make_tree(2, {{0, 1, "met1", 100, 100, 10e-15}},
                          {{1, "sky130_fd_sc_hd__buf_8/A", 2e-15}, {0, "sky130_fd_sc_hd__inv_2/A", 2e-15}});
    NetTiming timing;
    timing.sinks = {{1, "", 0, 0}, {0, "", 0, 0}};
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
