#include <gtest/gtest.h>

#include <cmath>

#include "support.hpp"
#include "ceff.hpp"
#include "delay.hpp"
#include "driver.hpp"
#include "exact_ladder.hpp"
#include "kit.hpp"
#include "pimodel.hpp"

using namespace numpisheet;
using numpisheet::testing::ExactLadder;
using numpisheet::testing::error_of;
using numpisheet::testing::net_tree;

namespace {

ArcTables ideal_arc(double rs)
{
    ArcKey key{"sky130_fd_sc_hd__buf_8", "A", "X", Sense::positive, "", Edge::rise};
    return numpisheet::testing::ideal_driver_tables(key, rs, 30e-12, 12, 12, 2000);
}

// Every wire cut into sections, m1 and m2 by the lumped recursion.
std::vector<TransferMoments> sectioned_moments(const Tree& tree, int sections)
{
    std::vector<int> parent{-1};
    std::vector<double> r{0}, c(1, 0.0);
    std::vector<int> node_of(tree.node_count, 0);
    for (const Wire& wire : tree.wires) {
        int previous = node_of[wire.from];
        for (int k = 0; k < sections; ++k) {
            parent.push_back(previous);
            r.push_back(wire.r / sections);
            c.push_back(0.5 * wire.c / sections);
            c[previous] += 0.5 * wire.c / sections;
            previous = static_cast<int>(parent.size()) - 1;
        }
        node_of[wire.to] = previous;
    }
    for (const Sink& sink : tree.sinks)
        c[node_of[sink.node]] += sink.c;

    // wires are listed parent first, so a node's index exceeds its parent's
    size_t count = parent.size();
    auto next = [&](const std::vector<double>& weight) {
        std::vector<double> below(count), moment(count, 0.0);
        for (size_t n = 0; n < count; ++n)
            below[n] = c[n] * weight[n];
        for (size_t n = count - 1; n > 0; --n)
            below[parent[n]] += below[n];
        for (size_t n = 1; n < count; ++n)
            moment[n] = moment[parent[n]] - r[n] * below[n];
        return moment;
    };
    std::vector<double> m1 = next(std::vector<double>(count, 1.0));
    std::vector<double> m2 = next(m1);
    std::vector<double> m3 = next(m2);
    std::vector<TransferMoments> result(tree.node_count);
    for (int node = 0; node < tree.node_count; ++node)
        result[node] = {m1[node_of[node]], m2[node_of[node]], m3[node_of[node]]};
    return result;
}

}  // namespace

// An open uniform wire: m1 = -RC/2, m2 = 5 (RC)^2 / 24 and m3 = -61 (RC)^3 / 720 at its far
// end, the series of 1 / cosh(sqrt(s RC)). A branched tree against its wires cut into 400
// sections each, and m1 against the Elmore delays.
TEST(Driver, TransferMomentsHandCalculation)
{
    const double r = 1e3, c = 100e-15, rc = r * c;
    Tree open = net_tree(2, {{0, 1, "met1", 100, r, c}}, {{1, "far", 0}});
    std::vector<TransferMoments> far = transfer_moments(open);
    EXPECT_NEAR(far[1].m1, -0.5 * rc, 1e-9 * rc);
    EXPECT_NEAR(far[1].m2, 5.0 / 24 * rc * rc, 1e-9 * rc * rc);
    EXPECT_NEAR(far[1].m3, -61.0 / 720 * rc * rc * rc, 1e-9 * rc * rc * rc);

    Tree tree = net_tree(4,
                          {{0, 1, "met1", 100, 500, 40e-15}, {1, 2, "met1", 100, 1000, 20e-15},
                           {1, 3, "met1", 100, 2000, 10e-15}},
                          {{2, "b", 5e-15}, {3, "c", 3e-15}, {1, "a", 7e-15}});
    std::vector<TransferMoments> exact = transfer_moments(tree);
    std::vector<TransferMoments> cut = sectioned_moments(tree, 400);
    std::vector<double> elmore = elmore_delays(tree, 0);
    for (int node = 1; node < 4; ++node) {
        EXPECT_NEAR(exact[node].m1, -elmore[node], 1e-12 * elmore[node]) << node;
        EXPECT_NEAR(exact[node].m1, cut[node].m1, 1e-5 * std::fabs(cut[node].m1)) << node;
        EXPECT_NEAR(exact[node].m2, cut[node].m2, 1e-5 * cut[node].m2) << node;
        EXPECT_NEAR(exact[node].m3, cut[node].m3, 1e-5 * std::fabs(cut[node].m3)) << node;
    }
}

// The second review's case 1 under the current-source driver: an ideal 1 kohm driver into an
// open wire of 1 kohm and 100 fF with a tap 60% along it. The tap's transfer has two real
// poles, and the pin's slew, each sink's wire delay and slew and the tap's arrival agree with
// a 200-section ladder behind the same driver within 1% (0.7% at most when written). A single
// pole puts the open end's slew 3 to 5% long.
TEST(Driver, TapAtSixtyPercentAgainstTheLadder)
{
    const double r = 1e3, c = 100e-15;
    ArcTables arc = ideal_arc(r);
    Tree tree = net_tree(3, {{0, 1, "met1", 60, 0.6 * r, 0.6 * c}, {1, 2, "met1", 40, 0.4 * r, 0.4 * c}},
                          {{1, "tap", 0}, {2, "end", 0}});
    TransferMoments tap = transfer_moments(tree)[1];
    double a1 = -tap.m1, a2 = tap.m1 * tap.m1 - tap.m2;
    EXPECT_GT(a2, 0);
    EXPECT_GE(a1 * a1, 4 * a2);

    Pi pi = reduce_tree(tree).front();
    ExactLadder ladder(tree, r, 100);
    for (size_t i : {size_t(0), size_t(6)}) {
        double slew = arc.delay.slew[i], tr = slew / 0.6;
        CeffResult ceff = estimate_ceff(Estimator::iterated, pi, arc, slew, {});
        NetTiming timing = net_timing(arc, tree, pi, slew, ceff.ceff);
        double start = 30e-12 - 0.5 * tr;
        double pin_low = ladder.crossing(0, 0.2, tr, 1e-3 * r * c);
        double pin_middle = ladder.crossing(0, 0.5, tr, 1e-3 * r * c);
        double pin_high = ladder.crossing(0, 0.8, tr, 1e-3 * r * c);
        double tap_middle = ladder.crossing(1, 0.5, tr, 1e-3 * r * c);
        EXPECT_NEAR(timing.slew, pin_high - pin_low, 0.01 * (pin_high - pin_low)) << slew;
        double arrival = timing.delay + timing.sinks[0].wire_delay;
        EXPECT_NEAR(arrival, start + tap_middle, 0.01 * (start + tap_middle)) << slew;
        EXPECT_NEAR(timing.sinks[0].wire_delay, tap_middle - pin_middle, 0.01 * (tap_middle - pin_middle)) << slew;

        // the open end, and both sinks' slews
        double end_middle = ladder.crossing(2, 0.5, tr, 1e-3 * r * c);
        EXPECT_NEAR(timing.sinks[1].wire_delay, end_middle - pin_middle, 0.01 * (end_middle - pin_middle)) << slew;
        for (int node : {1, 2}) {
            double width = ladder.crossing(node, 0.8, tr, 1e-3 * r * c) - ladder.crossing(node, 0.2, tr, 1e-3 * r * c);
            EXPECT_NEAR(timing.sinks[node - 1].slew, width, 0.01 * width) << slew << " node " << node;
        }
    }
}

// A lumped load between two grid loads, at a slew in the last interval of the axis, against
// the ideal driver's own closed form.
TEST(Driver, OffTheGridInBothAxesAndTheLastInterval)
{
    const double rs = 2000;
    ArcTables arc = ideal_arc(rs);
    const std::vector<double>& slews = arc.delay.slew;
    const std::vector<double>& loads = arc.delay.load;
    double slew = 0.4 * slews[slews.size() - 2] + 0.6 * slews.back();
    double load = 0.5 * (loads[6] + loads[7]);
    Tree lumped = net_tree(1, {}, {{0, "a", load}});
    Pi pi = reduce_tree(lumped).front();
    NetTiming timing = net_timing(arc, lumped, pi, slew, load);
    double tr = slew / 0.6;
    double exact = lumped_trip_time(load, rs, tr, 0.8) - lumped_trip_time(load, rs, tr, 0.2);
    EXPECT_NEAR(timing.slew, exact, 0.005 * exact);
    EXPECT_FALSE(timing.beyond_axis);
}

// The pin's 50% time alone is the full run's, bit for bit, on a pi and on a lumped load
TEST(Driver, PinMiddleTimeIsTheFullRunsOwn)
{
    ArcTables arc = ideal_arc(2000);
    Tree tree = net_tree(2, {{0, 1, "met1", 100, 1500, 40e-15}}, {{0, "a", 20e-15}, {1, "b", 60e-15}});
    Pi pi = reduce_tree(tree).front();
    Tree one = net_tree(1, {}, {{0, "a", 70e-15}});
    Pi load = reduce_tree(one).front();
    for (double slew : {arc.delay.slew[1], 300e-12, arc.delay.slew.back()}) {
        EXPECT_EQ(pin_middle_time(*arc.driver, slew, pi), drive_net(*arc.driver, slew, pi, {}).pin_middle) << slew;
        EXPECT_EQ(pin_middle_time(*arc.driver, slew, load), drive_net(*arc.driver, slew, load, {}).pin_middle) << slew;
    }
    EXPECT_ERROR_HAS(pin_middle_time(*arc.driver, 1e-12, pi), "outside the slew axis");
}

TEST(Driver, BadTablesFail)
{
    ArcTables arc = ideal_arc(1000);
    ArcTables bare = arc;
    bare.levels.clear();
    bare.level_time.clear();
    EXPECT_ERROR_HAS(current_driver(bare, 1e-15), "no level tables");
    EXPECT_ERROR_HAS(current_driver(arc, -1e-15), "output capacitance -1e-15 F");

    ArcTables high = arc;
    high.levels[0] = 0.25;
    high.levels[1] = 0.26;
    high.levels[2] = 0.27;
    high.levels[3] = 0.28;
    EXPECT_ERROR_HAS(current_driver(high, 1e-15), "the lowest level is 0.25");

    ArcTables crossed = arc;
    crossed.level_time[5].value[40] = crossed.level_time[4].value[40];
    EXPECT_ERROR_HAS(current_driver(crossed, 1e-15), "is crossed no later than the level 0.3");

    // a heavier load crossing the lowest level sooner only moves the family's start
    ArcTables early = arc;
    early.level_time[0].value[14 + 3] = early.level_time[0].value[14 + 2];
    EXPECT_EQ(current_driver(early, 1e-15)->first_level, 0.05);
    ArcTables heavy = arc;
    heavy.level_time[3].value[14 + 3] = heavy.level_time[3].value[14 + 2];
    EXPECT_ERROR_HAS(current_driver(heavy, 1e-15), "crosses the level 0.2 no later than a lighter one");

    bare.driver = nullptr;
    Tree tree = net_tree(2, {{0, 1, "met1", 100, 500, 40e-15}}, {{1, "b", 5e-15}});
    Pi pi = reduce_tree(tree).front();
    EXPECT_ERROR_HAS(net_timing(bare, tree, pi, 100e-12, 40e-15), "no current-source driver");
    EXPECT_ERROR_HAS(net_timing(arc, tree, pi, 5e-12, 40e-15), "outside the slew axis");
}

// A lumped load on a grid point, driven by the committed buf_8 tables, against that point's
// own table 20-80 time, within 1%. The pin starts at the lightest load's first level, and
// not on its own waveform, so it runs on a heavier load's currents and misses (review CS-2).
TEST(Driver, LumpedLoadOnTheGridGivesItsOwnTable)
{
    std::string misses;
    for (const char* cell : {"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hdll__buf_8"}) {
        KitHeader header = load_kit_header("sky130", library_of_cell(cell), "ss_n40C_1v44");
        CellChar tables = read_cell_char(std::string(NUMPISHEET_ROOT) + "/data/char/ss_n40C_1v44", cell, header);
        for (const ArcTables& arc : tables.arcs) {
            double worst = 0, at_slew = 0, at_load = 0;
            for (size_t i = 0; i < arc.delay.slew.size(); ++i)
                for (size_t j = 1; j < arc.delay.load.size(); ++j) {
                    double slew = arc.delay.slew[i], load = arc.delay.load[j];
                    Tree lumped = net_tree(1, {}, {{0, "a", load}});
                    NetTiming timing = net_timing(arc, lumped, reduce_tree(lumped).front(), slew, load);
                    double error = timing.slew / arc.transition.at(i, j) - 1;
                    if (std::fabs(error) > std::fabs(worst)) {
                        worst = error;
                        at_slew = slew;
                        at_load = load;
                    }
                }
            if (std::fabs(worst) > 0.01) {
                char line[200];
                std::snprintf(line, sizeof line, "%s %+.2f%% at %.4g ps and %.4g fF", arc.key.name().c_str(),
                              100 * worst, at_slew * 1e12, at_load * 1e15);
                misses += (misses.empty() ? "" : "; ") + std::string(line);
            }
        }
    }
    MET_OR_LISTED(misses);
}

// A sink on a short branch 10% along a long trunk loaded at its end (m2 / m1^2 of 6.7, past
// the 1.83 of any fitting tree), behind an ideal 200 ohm driver at its fastest input, against
// a ladder of 100 sections a wire within 1%. The two poles and zero of its three moments miss there, by
// less than the pole and zero of two did (review CS-6).
TEST(Driver, NearSinkOffALoadedTrunkAgainstTheLadder)
{
    const double rs = 200;
    ArcTables arc = ideal_arc(rs);
    Tree tree = net_tree(4,
                          {{0, 1, "met1", 100, 100, 20e-15}, {1, 2, "met1", 900, 900, 180e-15},
                           {1, 3, "met1", 10, 5, 1e-15}},
                          {{3, "near", 2e-15}, {2, "far", 300e-15}});
    TransferMoments near = transfer_moments(tree)[3];
    double shape = near.m2 / (near.m1 * near.m1);
    EXPECT_GT(shape, 2.5);

    Pi pi = reduce_tree(tree).front();
    double slew = arc.delay.slew[0], tr = slew / 0.6;
    CeffResult ceff = estimate_ceff(Estimator::iterated, pi, arc, slew, {});
    NetTiming timing = net_timing(arc, tree, pi, slew, ceff.ceff);
    ExactLadder ladder(tree, rs, 100);
    double step = 1e-3 * rs * 500e-15;
    double pin_middle = ladder.crossing(0, 0.5, tr, step);
    double wire = ladder.crossing(3, 0.5, tr, step) - pin_middle;
    double width = ladder.crossing(3, 0.8, tr, step) - ladder.crossing(3, 0.2, tr, step);

    std::string misses;
    char line[200];
    if (!(std::fabs(timing.sinks[0].wire_delay - wire) <= 0.01 * wire)) {
        std::snprintf(line, sizeof line, "near sink's wire delay %.3g ps against %.3g ps (m2/m1^2 %.2f)",
                      timing.sinks[0].wire_delay * 1e12, wire * 1e12, shape);
        misses += line;
    }
    if (!(std::fabs(timing.sinks[0].slew - width) <= 0.01 * width)) {
        std::snprintf(line, sizeof line, "%snear sink's slew %.4g ps against %.4g ps", misses.empty() ? "" : "; ",
                      timing.sinks[0].slew * 1e12, width * 1e12);
        misses += line;
    }
    MET_OR_LISTED(misses);
}
