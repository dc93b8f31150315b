#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <sstream>

#include "support.hpp"
#include "bench.hpp"
#include "cli.hpp"
#include "kit.hpp"
#include "error.hpp"
#include "report.hpp"
#include "spice.hpp"

using namespace numpisheet;
using numpisheet::testing::error_of;

namespace {

const std::string root = NUMPISHEET_ROOT;

BenchPoint point(const std::string& cell, Edge edge, double reference_ps, double primary_ps,
                 double pi_ps, double empirical_ps)
{
    BenchPoint p;
    p.arc = {cell, "A", "X", Sense::positive, "", edge};
    p.tree = "t";
    p.slew = 100e-12;
    p.reference.tree_delay = reference_ps * 1e-12;
    p.reference.pi_delay = pi_ps * 1e-12;
    p.reference.ceff = 100e-15;
    p.reference.tree_slew = 140e-12;
    p.reference.sink_delay = {20e-12};
    p.reference.sink_slew = {150e-12};
    p.sinks = {{1, "", 21e-12, 152e-12, {}}};
    p.net_estimator = "iterated";
    for (Estimator estimator : all_estimators()) {
        Estimate e;
        e.estimator = estimator;
        e.ok = true;
        double delay = estimator == Estimator::empirical ? empirical_ps : primary_ps;
        e.delay = delay * 1e-12;
        e.ratio = delay_ratio(e.delay, p.reference.tree_delay);
        e.ceff = 100e-15 * delay / reference_ps;
        e.ceff_error = (e.ceff - p.reference.ceff) / p.reference.ceff;
        e.slew = 141e-12;
        p.estimates.push_back(e);
    }
    return p;
}

const std::string hd = "sky130_fd_sc_hd__buf_8";
const std::string hdll = "sky130_fd_sc_hdll__buf_8";

}  // namespace

TEST(DelayRatio, FloorOfTwoPicosecondsAndFivePercent)
{
    // 40 ps is where 5% equals the 2 ps floor
    EXPECT_NEAR(delay_ratio(12e-12, 10e-12), 1.0, 1e-12);        // 2 ps off, floor applies
    EXPECT_GT(delay_ratio(12.01e-12, 10e-12), 1.0);
    EXPECT_NEAR(delay_ratio(105e-12, 100e-12), 1.0, 1e-12);      // 5% of 100 ps
    EXPECT_GT(delay_ratio(105.01e-12, 100e-12), 1.0);
    EXPECT_NEAR(delay_ratio(95e-12, 100e-12), 1.0, 1e-12);       // sign does not matter
    EXPECT_NEAR(delay_ratio(42e-12, 40e-12), 1.0, 1e-12);
}

TEST(Figures, WorstIsTakenInEitherOrder)
{
    std::vector<std::string> supported = {hd + "/A/X/positive_unate/rise",
                                           hd + "/A/X/positive_unate/fall"};
    BenchPoint small = point(hd, Edge::rise, 100, 102, 100.5, 103);
    BenchPoint large = point(hd, Edge::fall, 100, 104, 101, 101);
    for (int order = 0; order < 2; ++order) {
        std::vector<BenchPoint> points = order ? std::vector<BenchPoint>{small, large}
                                               : std::vector<BenchPoint>{large, small};
        Figures f = compute_figures(points, supported, Estimator::iterated, {hd});
        EXPECT_EQ(f.points, 2u);
        EXPECT_EQ(f.cells, 1u);
        EXPECT_NEAR(f.worst_delay_ratio, 0.8, 1e-9);            // 4 ps of 5 ps
        EXPECT_NEAR(f.pi_worst_delay_ratio, 0.2, 1e-9);         // 1 ps of 5 ps
        EXPECT_NEAR(f.empirical_worst_delay_ratio, 0.6, 1e-9);  // 3 ps of 5 ps
        EXPECT_NEAR(f.ceff_worst_pct, 4.0, 1e-9);
        EXPECT_NEAR(f.empirical_ceff_worst_pct, 3.0, 1e-9);
    }
}

// Reference: pin slew 140 ps, sink 20 ps after the pin's 100 ps with a 150 ps slew. Each
// figure's worst is taken from a different point, in both orders.
TEST(Figures, NetWorstsInEitherOrder)
{
    std::vector<std::string> supported = {hd + "/A/X/positive_unate/rise", hd + "/A/X/positive_unate/fall"};
    BenchPoint slow_pin = point(hd, Edge::rise, 100, 100, 100, 100);
    BenchPoint late_sink = point(hd, Edge::fall, 100, 100, 100, 100);
    BenchPoint slow_sink = point(hd, Edge::fall, 100, 100, 100, 100);
    for (Estimate& e : slow_pin.estimates)
        e.slew = 147e-12;                          // 7 ps of 7 ps
    late_sink.reference.sink_delay = {30e-12, 20e-12};
    late_sink.reference.sink_slew = {150e-12, 150e-12};
    late_sink.sinks = {{1, "", 21e-12, 150e-12, {}}, {2, "", 30e-12, 150e-12, {}}};   // 9 of 6.5 ps, 10 of 6 ps
    slow_sink.sinks[0].slew = 153e-12;             // 3 ps of 7.5 ps
    for (bool swap : {false, true}) {
        std::vector<BenchPoint> points = {slow_pin, late_sink, slow_sink};
        if (swap)
            std::reverse(points.begin(), points.end());
        Figures f = compute_figures(points, supported, Estimator::iterated, {hd});
        EXPECT_NEAR(f.net.driver_slew, 1.0, 1e-9);
        EXPECT_NEAR(f.net.sink_arrival, 10.0 / 6.0, 1e-9);
        EXPECT_NEAR(f.net.sink_slew, 0.4, 1e-9);
        std::ostringstream out;
        print_figures(out, f);
        EXPECT_NE(out.str().find("worst_sink_arrival_ratio = 1.66667\n"), std::string::npos) << out.str();
        EXPECT_NE(out.str().find("worst_driver_slew_ratio = 1\n"), std::string::npos);
        EXPECT_NE(out.str().find("worst_sink_slew_ratio = 0.4\n"), std::string::npos);
    }

    // the sinks of one estimator's net model never stand for another's
    BenchPoint other = slow_sink;
    other.net_estimator = "unblended";
    EXPECT_ERROR_HAS(compute_figures({other}, supported, Estimator::iterated, {hd}),
                     "its sinks come from the unblended net model, not the iterated one");

    // a point whose primary estimate failed, or that has no model sinks, is infinite
    BenchPoint no_model = slow_sink;
    no_model.sinks.clear();
    no_model.net_estimator.clear();
    Figures f = compute_figures({slow_pin, no_model}, supported, Estimator::iterated, {hd});
    EXPECT_NEAR(f.net.driver_slew, 1.0, 1e-9);
    EXPECT_TRUE(std::isinf(f.net.sink_arrival));
    EXPECT_TRUE(std::isinf(f.net.sink_slew));
    BenchPoint failed = slow_sink;
    for (Estimate& e : failed.estimates)
        e.ok = false;
    f = compute_figures({failed}, supported, Estimator::iterated, {hd});
    EXPECT_TRUE(std::isinf(f.net.driver_slew));

    // an arc out of the supported set keeps its net figures under its own name
    f = compute_figures({late_sink}, {supported[0]}, Estimator::iterated, {hd});
    std::ostringstream out;
    print_figures(out, f);
    EXPECT_NE(out.str().find("dropped_" + figure_name(supported[1]) + "_worst_sink_arrival_ratio = 1.66667\n"),
              std::string::npos)
        << out.str();
}

TEST(Figures, NetMissesJustPastTheBound)
{
    std::vector<std::string> supported = {hd + "/A/X/positive_unate/rise"};
    BenchPoint at = point(hd, Edge::rise, 100, 100, 100, 100);
    at.sinks[0].wire_delay = 25.99e-12;            // arrival 125.99 ps against 120 ps, just under 6 ps
    BenchPoint past = at;
    past.sinks[0].wire_delay = 26.01e-12;
    past.sinks[0].slew = 157.51e-12;
    for (Estimate& e : past.estimates)
        e.slew = 147.01e-12;
    std::ostringstream out;
    print_misses(out, {at, past}, supported, Estimator::iterated);
    EXPECT_NE(out.str().find("# misses: 3\n"), std::string::npos) << out.str();
    EXPECT_EQ(out.str().find(" 0.0 ps)"), std::string::npos) << out.str();
    EXPECT_NE(out.str().find("driver slew ratio 1.001 (147.0 ps against 140.0 ps)"), std::string::npos) << out.str();
    EXPECT_NE(out.str().find("sink 0 on node 1 arrival ratio 1.002 (126.0 ps against 120.0 ps)"), std::string::npos);
    EXPECT_NE(out.str().find("sink 0 on node 1 slew ratio 1.001 (157.5 ps against 150.0 ps)"), std::string::npos);
}

// hdll's slew derate of 0.75 puts its 5 ns max_transition at 3.75 ns at the pin
TEST(Figures, SlewViolationsAtTheLibrarysOwnLimit)
{
    const std::string hdll_cell = "sky130_fd_sc_hdll__buf_8";
    double limit = load_kit_header("sky130", "hdll", "ss_n40C_1v44").max_physical_transition();
    Tree tree;
    tree.name = "net";
    tree.node_count = 2;
    tree.wires = {{0, 1, "met1", 100, 100, 10e-15}};
    tree.sinks = {{1, hdll_cell + "/A", 2e-15}};
    BenchPoint p = point(hdll_cell, Edge::fall, 100, 100, 100, 100);
    auto lines = [&](double driver, double sink) {
        for (Estimate& e : p.estimates)
            e.slew = driver;
        p.sinks[0].slew = sink;
        return net_violations(p, tree, Estimator::iterated, limit, "net");
    };
    EXPECT_TRUE(lines(3.749e-9, 3.749e-9).empty());
    ASSERT_EQ(lines(3.751e-9, 3.749e-9).size(), 1u);
    EXPECT_EQ(lines(3.751e-9, 3.749e-9)[0], "net net driver pin: slew 3751 ps past 3750 ps");
    ASSERT_EQ(lines(3.749e-9, 3.751e-9).size(), 1u);
    EXPECT_NE(lines(3.749e-9, 3.751e-9)[0].find("sink 0 " + hdll_cell + "/A on node 1"), std::string::npos);

    for (Estimate& e : p.estimates)
        e.ok = false;
    EXPECT_TRUE(net_violations(p, tree, Estimator::iterated, limit, "net").empty());
    p.estimates.clear();
    EXPECT_ERROR_HAS(net_violations(p, tree, Estimator::iterated, limit, "net"), "has no iterated estimate");
}

TEST(Figures, UnsupportedArcsAreReportedUnderTheirOwnNames)
{
    std::vector<std::string> supported = {hd + "/A/X/positive_unate/fall"};
    std::vector<BenchPoint> points = {point(hd, Edge::fall, 100, 101, 100, 100),
                                      point(hd, Edge::rise, 100, 108, 100, 100)};
    Figures f = compute_figures(points, supported, Estimator::iterated, {hd, hdll});
    EXPECT_EQ(f.points, 1u);
    EXPECT_EQ(f.cells, 0u);                                    // one arc of the cell is out
    EXPECT_NEAR(f.worst_delay_ratio, 0.2, 1e-9);
    std::string name = figure_name(hd + "/A/X/positive_unate/rise");
    EXPECT_EQ(name, "sky130_fd_sc_hd__buf_8_A_X_positive_unate_rise");
    ASSERT_EQ(f.dropped_worst.count(name), 1u);
    EXPECT_NEAR(f.dropped_worst.at(name), 1.6, 1e-9);

    std::ostringstream out;
    print_figures(out, f);
    EXPECT_NE(out.str().find("dropped_" + name + "_worst_delay_ratio = 1.6\n"), std::string::npos);
}

TEST(Figures, NoSupportedPointPrintsNoRatio)
{
    std::vector<BenchPoint> points = {point(hd, Edge::fall, 100, 101, 100, 100)};
    Figures f = compute_figures(points, {}, Estimator::iterated, {hd});
    std::ostringstream out;
    print_figures(out, f);
    EXPECT_NE(out.str().find("points = 0\n"), std::string::npos);
    EXPECT_EQ(out.str().find("\nworst_delay_ratio"), std::string::npos);
    EXPECT_EQ(out.str().find("pi_worst_delay_ratio"), std::string::npos);
}

TEST(Figures, FailedEstimateIsInfiniteNotZero)
{
    std::vector<std::string> supported = {hd + "/A/X/positive_unate/rise"};
    BenchPoint p = point(hd, Edge::rise, 100, 101, 100, 100);
    for (Estimate& e : p.estimates)
        if (e.estimator == Estimator::iterated) {
            e.ok = false;
            e.failure = "lookup off the table";
        }
    Figures f = compute_figures({p}, supported, Estimator::iterated, {hd});
    EXPECT_TRUE(std::isinf(f.worst_delay_ratio));
    std::ostringstream out;
    print_figures(out, f);
    EXPECT_NE(out.str().find("worst_delay_ratio = inf\n"), std::string::npos);
    std::ostringstream misses;
    print_misses(misses, {p}, supported, Estimator::iterated);
    EXPECT_NE(misses.str().find("iterated failed: lookup off the table"), std::string::npos);
}

TEST(Figures, MissListTakesPointsJustPastTheBound)
{
    std::vector<std::string> supported = {hd + "/A/X/positive_unate/rise"};
    std::vector<BenchPoint> points = {point(hd, Edge::rise, 100, 105, 100, 100),
                                      point(hd, Edge::rise, 100, 105.01, 100, 100)};
    for (BenchPoint& p : points)
        p.sinks[0].wire_delay = 15e-12;
    std::ostringstream out;
    print_misses(out, points, supported, Estimator::iterated);
    EXPECT_NE(out.str().find("# misses: 1\n"), std::string::npos);
}

TEST(Method, ReadsWhatItWrites)
{
    std::string path = std::filesystem::temp_directory_path() / "numpisheet_method.csv";
    Method method;
    method.primary = Estimator::unblended;
    method.km_numerator_step = 3.25;
    method.km_numerator_ramp = -1.5;
    write_method(path, method, "test");
    Method back = read_method(path);
    EXPECT_EQ(back.primary, Estimator::unblended);
    EXPECT_DOUBLE_EQ(back.km_numerator_step, 3.25);
    EXPECT_DOUBLE_EQ(back.km_numerator_ramp, -1.5);
}

TEST(Method, MissingOrGarbledFails)
{
    for (const char* name : {"method_missing_key.csv", "method_garbled.csv", "method_unknown_estimator.csv",
                             "no_such_method.csv"}) {
        std::string path = root + "/tests/cases/bench/" + name;
        try {
            read_method(path);
            ADD_FAILURE() << name << " was accepted";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
        }
    }
    EXPECT_THROW(read_supported(root + "/tests/cases/bench/supported_garbled.csv"), Error);
}

TEST(PointsFile, RoundTripAndGarbledRows)
{
    std::string path = std::filesystem::temp_directory_path() / "numpisheet_points.csv";
    std::vector<BenchPoint> points = {point(hd, Edge::rise, 300, 310, 301, 320)};
    points[0].pi = {false, 10e-15, 500, 90e-15, 100e-15, {}};
    write_points_csv(path, points, "test");
    EXPECT_EQ(points_generator(path), "test");
    std::vector<BenchPoint> back = read_points_csv(path);
    ASSERT_EQ(back.size(), 1u);
    EXPECT_EQ(back[0].arc.name(), points[0].arc.name());
    EXPECT_NEAR(back[0].reference.tree_delay, 300e-12, 1e-18);
    EXPECT_NEAR(back[0].pi.r, 500, 1e-9);
    ASSERT_EQ(back[0].estimates.size(), all_estimators().size());
    EXPECT_NEAR(back[0].estimates[0].delay, points[0].estimates[0].delay, 1e-18);

    ASSERT_EQ(back[0].sinks.size(), 1u);
    EXPECT_EQ(back[0].sinks[0].node, 1);
    EXPECT_NEAR(back[0].sinks[0].wire_delay, 21e-12, 1e-18);
    EXPECT_NEAR(back[0].sinks[0].slew, 152e-12, 1e-18);
    ASSERT_EQ(back[0].reference.sink_delay.size(), 1u);
    EXPECT_NEAR(back[0].reference.sink_delay[0], 20e-12, 1e-18);
    EXPECT_NEAR(back[0].reference.sink_slew[0], 150e-12, 1e-18);

    std::string text = read_file(path);
    write_file(path, text + "estimate,iterated,1,abc,0,0,0,0,0,\n");
    EXPECT_THROW(read_points_csv(path), Error);
    write_file(path, text + "point,short\n");
    EXPECT_THROW(read_points_csv(path), Error);

    // two sinks, one without the model where the primary failed
    EXPECT_EQ(back[0].net_estimator, "iterated");
    EXPECT_FALSE(back[0].net_beyond_axis);

    BenchPoint failed = points[0];
    failed.reference.sink_delay = {20e-12, 30e-12};
    failed.reference.sink_slew = {150e-12, 160e-12};
    failed.sinks.clear();
    failed.net_estimator.clear();
    points[0].net_beyond_axis = true;
    write_points_csv(path, {failed, points[0]}, "test");
    back = read_points_csv(path);
    ASSERT_EQ(back.size(), 2u);
    EXPECT_TRUE(back[0].sinks.empty());
    EXPECT_EQ(back[0].reference.sink_delay.size(), 2u);
    EXPECT_NEAR(back[0].reference.sink_slew[1], 160e-12, 1e-18);
    EXPECT_EQ(back[1].sinks.size(), 1u);
    EXPECT_TRUE(back[0].net_estimator.empty());
    EXPECT_TRUE(back[1].net_beyond_axis);
    std::string two = read_file(path);

    auto garbled = [&](const std::string& from, const std::string& to) {
        std::string changed = two;
        size_t at = changed.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        changed.replace(at, from.size(), to);
        write_file(path, changed);
        return error_of([&] { read_points_csv(path); });
    };
    EXPECT_NE(garbled("sink,1,0,,30,160,,\n", "").find("has 1 of its 2 sink rows"), std::string::npos);
    EXPECT_NE(garbled("sink,0,0,,20,150,,\n", "").find("sink row 1 where sink 0 is due"), std::string::npos);
    EXPECT_NE(garbled("sink,1,0,,30,160,,\n", "sink,1,0,,30,160,,\nsink,2,0,,30,160,,\n").find("more sink rows"),
              std::string::npos);
    EXPECT_NE(garbled("sink,1,0,,30,160,,", "sink,1,0,4,30,160,,").find("holds model fields"), std::string::npos);
    EXPECT_NE(garbled("sink,1,0,,30,160,,", "sink,1,1,4,30,160,31,161").find("with the model after one without"),
              std::string::npos);
    EXPECT_NE(garbled("sink,1,0,,30,160,,", "sink,1,2,,30,160,,").find("ok is '2'"), std::string::npos);
    EXPECT_NE(garbled("sink,1,0,,30,160,,", "sink,1,0,,x,160,,").find("x"), std::string::npos);
    EXPECT_NE(garbled("sink,1,0,,30,160,,", "sink,1,0,,30,160").find("a sink row has 7 fields"), std::string::npos);
    EXPECT_NE(garbled(",0,2\n", ",0,0\n").find("a point with 0 sinks"), std::string::npos);
    EXPECT_NE(garbled("sink,0,1,1,", "sink,0,1,2.5,").find("sink node '2.5' is not a node number"), std::string::npos);
    EXPECT_NE(garbled("sink,0,1,1,", "sink,0,1,-7,").find("sink node '-7'"), std::string::npos);
    EXPECT_NE(garbled("net,iterated,1\n", "").find("a sink row before the net row"), std::string::npos);
    EXPECT_NE(garbled("net,,0\n", "").find("a sink row before the net row"), std::string::npos);
    EXPECT_NE(garbled("net,iterated,1\n", "net,iterated,1\nnet,iterated,1\n").find("a second net row"),
              std::string::npos);
    EXPECT_NE(garbled("net,iterated,1\n", "net,fastest,1\n").find("unknown estimator 'fastest'"), std::string::npos);
    EXPECT_NE(garbled("net,iterated,1\n", "net,iterated,2\n").find("beyond_axis is '2'"), std::string::npos);
    EXPECT_NE(garbled("net,iterated,1\n", "net,,1\n").find("whose net row names no estimator"), std::string::npos);
    EXPECT_NE(garbled("net,,0\n", "net,iterated,0\n").find("has a net row that names an estimator"),
              std::string::npos);

    // Rs at Ctotal that the tables could not give is written empty and read back as NaN, never 0
    BenchPoint no_rs = points[0];
    no_rs.rs_total = std::nan("");
    write_points_csv(path, {no_rs}, "test");
    EXPECT_NE(read_file(path).find(",0,,1\n"), std::string::npos);
    EXPECT_TRUE(std::isnan(read_points_csv(path).at(0).rs_total));
    write_file(path, read_file(path).replace(read_file(path).find(",0,,1\n"), 6, ",0,x,1\n"));
    EXPECT_ERROR_HAS(read_points_csv(path), "'x' is not a number");

    // the last point's rows are counted at the end of the file too
    std::string last = two.substr(0, two.rfind("sink,0,1,"));
    write_file(path, last);
    EXPECT_NE(error_of([&] { read_points_csv(path); }).find("at its end"), std::string::npos);
}

TEST(Fit, NumeratorAgainstHandCalculation)
{
    // Ceff = a + b N with a = 80, b = 10 at both points (fF); references 100 and 110 fF.
    // Relative weights w = b/ref: 0.1 and 1/11; residuals (ref - a)/ref: 0.2 and 30/110.
    // N = (0.1 * 0.2 + (1/11) * (30/110)) / (0.01 + 1/121) = 0.0447934 / 0.0182645 = 2.45249
    double n = least_squares_numerator({80e-15, 80e-15}, {10e-15, 10e-15}, {100e-15, 110e-15});
    EXPECT_NEAR(n, 2.45249, 1e-4);
    EXPECT_THROW(least_squares_numerator({80e-15}, {0}, {100e-15}), Error);
    EXPECT_THROW(least_squares_numerator({80e-15}, {10e-15}, {0}), Error);
    EXPECT_THROW(least_squares_numerator({80e-15}, {10e-15, 1e-15}, {100e-15}), Error);
}

// Primary delays of 100.5 to 102.5 ps against 100 ps give ratios 0.1 to 0.5 (5 ps is 1).
TEST(Fit, MedianOfAnOddAndAnEvenCount)
{
    std::vector<BenchPoint> points;
    for (double primary : {102.0, 100.5, 102.5, 101.0, 101.5})
        points.push_back(point(hd, Edge::rise, 100, primary, 100, 100));
    EXPECT_NEAR(score_estimator(points, Estimator::iterated).median, 0.3, 1e-9);

    // without 0.5 the median is the mean of 0.2 and 0.3
    points.erase(points.begin() + 2);
    EstimatorScore even = score_estimator(points, Estimator::iterated);
    EXPECT_NEAR(even.median, 0.25, 1e-9);
    EXPECT_NEAR(even.worst, 0.4, 1e-9);
}

TEST(Fit, PrimaryIsTheLeastWorstInEitherOrder)
{
    EstimatorScore lumped{Estimator::lumped, 5.0, 0.4};
    EstimatorScore ramp{Estimator::thesis_ramp, 1.2, 0.2};
    EstimatorScore iterated{Estimator::iterated, 1.1, 0.3};
    EstimatorScore empirical{Estimator::empirical, 0.5, 0.1};   // not a candidate
    EXPECT_EQ(choose_primary({lumped, ramp, iterated, empirical}), Estimator::iterated);
    EXPECT_EQ(choose_primary({empirical, iterated, ramp, lumped}), Estimator::iterated);

    // a worse median than the baseline takes a candidate out, even with the least worst
    EstimatorScore unblended{Estimator::unblended, 0.9, 0.41};
    EXPECT_EQ(choose_primary({lumped, ramp, iterated, unblended}), Estimator::iterated);
    unblended.median = 0.39;
    EXPECT_EQ(choose_primary({unblended, lumped, ramp, iterated}), Estimator::unblended);

    // the current-source match against the iterated source, either one the less worst
    EstimatorScore matched{Estimator::current_source, 0.3, 0.02};
    EXPECT_EQ(choose_primary({lumped, iterated, matched}), Estimator::current_source);
    EXPECT_EQ(choose_primary({matched, iterated, lumped}), Estimator::current_source);
    matched.worst = 1.15;
    EXPECT_EQ(choose_primary({lumped, iterated, matched}), Estimator::iterated);
    EXPECT_EQ(choose_primary({matched, iterated, lumped}), Estimator::iterated);

    EstimatorScore poor{Estimator::thesis_step, 6.0, 0.2};
    EXPECT_THROW(choose_primary({lumped, poor}), Error);
    EXPECT_THROW(choose_primary({ramp, iterated}), Error);
}

TEST(Fit, CandidateBeatsTheBaselineOnlyWhenStrictlyBetter)
{
    EstimatorScore lumped{Estimator::lumped, 5.0, 0.4};
    auto beats = [&](double worst, double median) {
        return beats_lumped({Estimator::iterated, worst, median}, lumped);
    };
    EXPECT_TRUE(beats(4.9, 0.39));
    EXPECT_FALSE(beats(4.9, 0.4));
    EXPECT_FALSE(beats(5.0, 0.39));
    EXPECT_FALSE(beats(5.0, 0.4));
    EXPECT_FALSE(beats(5.1, 0.39));
    EXPECT_FALSE(beats(4.9, 0.41));
    EXPECT_FALSE(beats_lumped({Estimator::lumped, 1.0, 0.1}, lumped));

    // a tie in the median leaves no candidate
    EXPECT_THROW(choose_primary({lumped, {Estimator::iterated, 1.0, 0.4}}), Error);
}

TEST(Netlist, OnlyTheCharacterisedNetlistIsAccepted)
{
    KitHeader header = load_kit_header("sky130", "hd", "ss_n40C_1v44");
    CellChar table =
        read_cell_char(root + "/data/char/ss_n40C_1v44", "sky130_fd_sc_hd__buf_8", header);
    std::string extracted = root + "/build/extracted/sky130_fd_sc_hd__buf_8.spice";
    ASSERT_TRUE(std::filesystem::exists(extracted)) << "run signoff extract first";
    EXPECT_NO_THROW(check_characterised_netlist(table, extracted));

    std::string other = root + "/tests/cases/bench/other_buf_8.spice";
    try {
        check_characterised_netlist(table, other);
        ADD_FAILURE() << "another netlist was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("differs from the netlist"), std::string::npos);
    }
    table.cell = "sky130_fd_sc_hd__buf_4";
    EXPECT_THROW(check_characterised_netlist(table, extracted), Error);
}

// jobs of a tree set

namespace {

CellChar two_edges(const std::string& cell)
{
    CellChar table;
    table.cell = cell;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        ArcTables arc;
        arc.key = {cell, "A", "X", Sense::positive, "", edge};
        table.arcs.push_back(arc);
    }
    return table;
}

struct SenseOf {
    std::string pin;
    Sense sense;
    std::string when;
};

// four senses, both edges: xor2_1 and mux2_1 have 8 arc-edges each
CellChar eight_arcs(const std::string& cell, const std::vector<SenseOf>& senses)
{
    CellChar table;
    table.cell = cell;
    for (const SenseOf& sense : senses)
        for (Edge edge : {Edge::rise, Edge::fall}) {
            ArcTables arc;
            arc.key = {cell, sense.pin, "X", sense.sense, sense.when, edge};
            table.arcs.push_back(arc);
        }
    return table;
}

Tree slewed(const std::string& name, std::vector<double> slews, std::uint64_t seed = 0)
{
    Tree tree;
    tree.name = name;
    tree.seed = seed;
    tree.slews = slews;
    return tree;
}

// count trees of seeds first, first + 1, ..., given out of order
std::vector<Tree> shuffled_set(std::uint64_t first, size_t count)
{
    std::vector<Tree> trees;
    for (size_t i = 0; i < count; ++i) {
        std::uint64_t seed = first + (i * 7) % count;
        trees.push_back(slewed("unseen_" + std::to_string(seed), {1e-12 * seed, 2e-12 * seed}, seed));
    }
    return trees;
}

}  // namespace

TEST(SetJobs, EveryArcOnEveryTreeOfItsOwnCell)
{
    CellChar first = two_edges(hd), second = two_edges(hdll);
    std::vector<CellTrees> sets = {
        {&first, {slewed("t0", {10e-12, 20e-12}), slewed("t1", {30e-12})}},
        {&second, {slewed("u0", {40e-12, 50e-12, 60e-12})}},
    };

    std::vector<SetJob> all = set_jobs(sets, false);
    ASSERT_EQ(all.size(), 2u * 3u + 2u * 3u);
    struct Expected {
        const ArcTables* arc;
        const Tree* tree;
        double slew;
    };
    const Tree& t0 = sets[0].trees[0];
    const Tree& t1 = sets[0].trees[1];
    const Tree& u0 = sets[1].trees[0];
    const std::vector<Expected> expected = {
        {&first.arcs[0], &t0, 10e-12},  {&first.arcs[0], &t0, 20e-12},  {&first.arcs[0], &t1, 30e-12},
        {&first.arcs[1], &t0, 10e-12},  {&first.arcs[1], &t0, 20e-12},  {&first.arcs[1], &t1, 30e-12},
        {&second.arcs[0], &u0, 40e-12}, {&second.arcs[0], &u0, 50e-12}, {&second.arcs[0], &u0, 60e-12},
        {&second.arcs[1], &u0, 40e-12}, {&second.arcs[1], &u0, 50e-12}, {&second.arcs[1], &u0, 60e-12},
    };
    for (size_t n = 0; n < all.size(); ++n) {
        EXPECT_EQ(all[n].arc, expected[n].arc) << n;
        EXPECT_EQ(all[n].tree, expected[n].tree) << n;
        EXPECT_EQ(all[n].slew, expected[n].slew) << n;
    }

    // jobs point into the sets, so the swapped copy must outlive them
    std::vector<CellTrees> swapped = {sets[1], sets[0]};
    std::vector<SetJob> sample = set_jobs(swapped, true);
    ASSERT_EQ(sample.size(), 2u * 1u + 2u * 2u);
    for (size_t n = 0; n < sample.size(); ++n) {
        EXPECT_EQ(sample[n].arc->key.cell, n < 2 ? hdll : hd) << n;
        EXPECT_EQ(sample[n].tree->name, n < 2 ? "u0" : (n % 2 ? "t1" : "t0")) << n;
        EXPECT_EQ(sample[n].slew, sample[n].tree->slews.front()) << n;
    }
}

TEST(SetJobs, TreeWithoutSlewsFails)
{
    CellChar table = two_edges(hd);
    std::vector<Tree> trees = {slewed("t0", {10e-12}), slewed("bare", {})};
    std::string message = "tree bare of " + hd + " has no input slews";
    for (bool first_only : {false, true})
        EXPECT_ERROR_HAS(set_jobs({{&table, trees}}, first_only), message.c_str());
    EXPECT_TRUE(set_jobs({{&table, {}}}, false).empty());
}

TEST(SetJobs, TwelveTreesPerCellGiveEveryArcEdgeTwelvePoints)
{
    const Sense positive = Sense::positive, negative = Sense::negative;
    std::vector<CellChar> cells = {two_edges(hd), two_edges(hdll)};
    for (const char* cell : {"sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hdll__xor2_1"})
        cells.push_back(eight_arcs(cell, {{"A", positive, "!B"}, {"A", negative, "B"}, {"B", positive, "!A"},
                                          {"B", negative, "A"}}));
    for (const char* cell : {"sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hdll__mux2_1"})
        cells.push_back(eight_arcs(cell, {{"A0", positive, "!S"}, {"A1", positive, "S"}, {"S", positive, "!A0&A1"},
                                          {"S", negative, "A0&!A1"}}));

    std::vector<CellTrees> sets;
    std::uint64_t first = 1001;
    for (const CellChar& cell : cells) {
        size_t size = cell.arcs.size() == 2 ? 100 : 25;
        sets.push_back({&cell, first_trees(shuffled_set(first, size), 12, cell.cell)});
        first += 1000;
    }
    std::vector<SetJob> jobs = set_jobs(sets, true);
    EXPECT_EQ(jobs.size(), 432u);

    std::map<std::string, std::set<std::uint64_t>> seeds;
    for (const SetJob& job : jobs) {
        seeds[job.arc->key.name()].insert(job.tree->seed);
        EXPECT_EQ(job.slew, job.tree->slews.front());
    }
    EXPECT_EQ(seeds.size(), 2u * 2u + 4u * 8u);
    first = 1001;
    for (const CellChar& cell : cells) {
        std::set<std::uint64_t> lowest;
        for (std::uint64_t seed = first; seed < first + 12; ++seed)
            lowest.insert(seed);
        for (const ArcTables& arc : cell.arcs)
            EXPECT_EQ(seeds[arc.key.name()], lowest) << arc.key.name();
        first += 1000;
    }
}

TEST(SetJobs, FirstTreesBySeedInEitherOrder)
{
    std::vector<Tree> trees = {slewed("b", {1e-12}, 12), slewed("a", {1e-12}, 9), slewed("c", {1e-12}, 100)};
    for (bool reverse : {false, true}) {
        std::vector<Tree> given = trees;
        if (reverse)
            std::reverse(given.begin(), given.end());
        std::vector<Tree> two = first_trees(given, 2, hd);
        ASSERT_EQ(two.size(), 2u);
        EXPECT_EQ(two[0].seed, 9u);
        EXPECT_EQ(two[1].seed, 12u);
    }
    EXPECT_EQ(first_trees(trees, 3, hd).size(), 3u);
    EXPECT_ERROR_HAS(first_trees(trees, 4, hd), hd.c_str(), "4 trees asked for, 3 in its set");
    EXPECT_ERROR_HAS(first_trees(trees, 0, hd), "is empty");
}

TEST(TreeSet, ReadBySeedAndRefuseStrays)
{
    namespace fs = std::filesystem;
    fs::path dir = numpisheet::testing::scratch_folder("TreeSet", "set");
    auto tree_text = [](const std::string& set, int seed) {
        return "tree " + set + "_" + std::to_string(seed) + "\nset " + set + "\nseed " + std::to_string(seed) +
               "\nnodes 2\nwire 0 1 met1 10 8.9 8.5e-16\nsink 1 a/A 1e-15\nslews 1e-10\nend\n";
    };
    // 999 sorts after 1000 by name, not by seed
    for (int seed : {1000, 999, 1001})
        write_file((dir / ("unseen_" + std::to_string(seed) + ".tree")).string(), tree_text("unseen", seed));
    write_file((dir / "fit_5.tree").string(), tree_text("fit", 5));
    write_file((dir / "notes.txt").string(), "not a tree\n");

    std::vector<Tree> unseen = read_tree_set(dir.string(), "unseen");
    ASSERT_EQ(unseen.size(), 3u);
    EXPECT_EQ(unseen[0].seed, 999u);
    EXPECT_EQ(unseen[1].seed, 1000u);
    EXPECT_EQ(unseen[2].seed, 1001u);
    EXPECT_EQ(read_tree_set(dir.string(), "fit").size(), 1u);

    EXPECT_ERROR_HAS(read_tree_set((dir / "absent").string(), "unseen"), "no tree folder");
    fs::path empty = numpisheet::testing::scratch_folder("TreeSet", "empty");
    EXPECT_ERROR_HAS(read_tree_set(empty.string(), "unseen"), "no unseen trees in");

    write_file((dir / "unseen_7.tree").string(), tree_text("fit", 7));
    EXPECT_ERROR_HAS(read_tree_set(dir.string(), "unseen"), "unseen_7.tree: a tree of the fit set");
    write_file((dir / "unseen_7.tree").string(), "tree unseen_7\nset unseen\n");
    EXPECT_ERROR_HAS(read_tree_set(dir.string(), "unseen"), "unseen_7.tree", "no 'end' line");
}

// arc lines of the bench

TEST(ArcLines, EveryArcUnderItsOwnNameSupportedOrNot)
{
    std::string rise = hd + "/A/X/positive_unate/rise";
    std::string fall = hd + "/A/X/positive_unate/fall";
    std::string idle = hdll + "/A/X/positive_unate/rise";
    BenchPoint small = point(hd, Edge::rise, 100, 102, 100, 100);
    BenchPoint large = point(hd, Edge::rise, 100, 104, 100, 100);
    BenchPoint other = point(hd, Edge::fall, 100, 101, 100, 100);
    for (bool swap : {false, true}) {
        std::vector<BenchPoint> points = swap ? std::vector<BenchPoint>{large, other, small}
                                              : std::vector<BenchPoint>{small, other, large};
        std::ostringstream out;
        print_arcs(out, points, {rise, fall, idle}, {fall}, Estimator::iterated);
        // the sink comes 21 ps after the model's pin and 20 ps after ngspice's 100 ps, so the
        // worst rise point arrives at 125 ps against 120 ps (5 of 6 ps) and the fall at 122 ps;
        // the slews are 1 ps of 7 ps at the pin and 2 ps of 7.5 ps at the sink
        const std::string net = " worst_driver_slew_ratio 0.142857 worst_sink_slew_ratio 0.266667";
        EXPECT_EQ(out.str(), "arc " + rise + " points 2 worst_delay_ratio 0.8 worst_sink_arrival_ratio 0.833333" + net +
                                 " not_supported\n" +
                                 "arc " + fall + " points 1 worst_delay_ratio 0.2 worst_sink_arrival_ratio 0.333333" + net +
                                 " supported\n" + "arc " + idle +
                                 " points 0 worst_delay_ratio none worst_sink_arrival_ratio none"
                                 " worst_driver_slew_ratio none worst_sink_slew_ratio none not_supported\n");
    }

    // a failed estimate is infinite, and an arc missing from the list still gets its line
    BenchPoint failed = point(hdll, Edge::fall, 100, 101, 100, 100);
    for (Estimate& e : failed.estimates)
        if (e.estimator == Estimator::iterated)
            e.ok = false;
    std::ostringstream out;
    print_arcs(out, {failed}, {}, {}, Estimator::iterated);
    EXPECT_EQ(out.str(), "arc " + hdll + "/A/X/positive_unate/fall points 1 worst_delay_ratio inf worst_sink_arrival_ratio inf"
                         " worst_driver_slew_ratio inf worst_sink_slew_ratio inf not_supported\n");
}

// the bench's sample options, refused before any run

namespace {

int command(const std::vector<std::string>& words, std::string& errors)
{
    return numpisheet::testing::run_command(words, errors);
}

}  // namespace

TEST(HeldoutOptions, TreesPerCellNeedsATreeTheFirstSlewAndEnoughTrees)
{
    std::string runs = numpisheet::testing::scratch_folder("HeldoutOptions", "runs").string();
    std::string errors;
    std::vector<std::string> base = {"heldout", "--runs", runs, "--out", runs + "/points.csv", "--workers", "1"};
    auto with = [&](std::vector<std::string> more) {
        std::vector<std::string> words = base;
        words.insert(words.end(), more.begin(), more.end());
        return words;
    };

    EXPECT_EQ(command(with({"--trees-per-cell", "0"}), errors), 1);
    EXPECT_NE(errors.find("--trees-per-cell needs at least 1 tree"), std::string::npos) << errors;
    EXPECT_EQ(command(with({"--trees-per-cell", "2", "--slews", "all"}), errors), 1);
    EXPECT_NE(errors.find("--slews all contradicts it"), std::string::npos) << errors;
    EXPECT_EQ(command(with({"--trees-per-cell", "x"}), errors), 1);
    EXPECT_NE(errors.find("is not a number"), std::string::npos) << errors;

    // one tree past the committed 100 unseen trees of the buf_8 pair
    ASSERT_TRUE(std::filesystem::exists(root + "/build/extracted/" + hd + ".spice")) << "run signoff extract first";
    EXPECT_EQ(command(with({"--trees-per-cell", "101", "--cells", hd}), errors), 1);
    EXPECT_NE(errors.find(hd + ": 101 trees asked for, 100 in its set"), std::string::npos) << errors;
    EXPECT_EQ(command(with({"--trees-per-cell", "1", "--cells", "sky130_fd_sc_hd__nokit_1"}), errors), 1);
    EXPECT_NE(errors.find("no table file of sky130_fd_sc_hd__nokit_1"), std::string::npos) << errors;
}

// side state of a reference point

TEST(ReferencePoint, StateOfTheNearestGridPoint)
{
    ArcTables arc;
    arc.key = {"sky130_fd_sc_hd__mux2_1", "A0", "X", Sense::positive, "!S", Edge::rise};
    arc.delay.slew = {10e-12, 1e-9};
    arc.delay.load = {0, 100e-15};
    arc.delay.value.assign(4, 1e-10);
    arc.state = {"!A1", "A1", "A1", "!A1"};
    arc.t90 = arc.delay;
    arc.t90.value = {100e-12, 300e-12, 200e-12, 700e-12};

    auto held = [&](double slew, double c) {
        Tree tree = slewed("t", {slew});
        tree.sinks = {{0, "a/A", c}};
        return reference_point({&arc, &tree, slew}).held;
    };
    // log slew: 99 ps lies just under the middle of 10 ps and 1 ns, 101 ps just over
    EXPECT_EQ(held(99e-12, 10e-15), "!A1");
    EXPECT_EQ(held(99e-12, 90e-15), "A1");
    EXPECT_EQ(held(101e-12, 10e-15), "A1");
    EXPECT_EQ(held(101e-12, 90e-15), "!A1");

    Tree tree = slewed("t", {99e-12});
    tree.sinks = {{0, "a/A", 10e-15}};
    RefPoint point = reference_point({&arc, &tree, 99e-12});
    EXPECT_EQ(point.arc.name(), arc.key.name());
    EXPECT_EQ(point.tree, &tree);
    EXPECT_EQ(point.slew, 99e-12);

    // the stop follows the driver's own t90, bilinear at (99 ps, 10 fF): u = 89/990, v = 0.1
    double u = 89.0 / 990.0, v = 0.1;
    double t90 = (1 - u) * (1 - v) * 100 + (1 - u) * v * 300 + u * (1 - v) * 200 + u * v * 700;
    EXPECT_NEAR(point.driver_t90, t90 * 1e-12, 1e-17);

    // an arc without states holds only its when; a state grid of the wrong size fails
    arc.state.clear();
    EXPECT_EQ(reference_point({&arc, &tree, 99e-12}).held, "");
    arc.state = {"A1", "!A1", "A1"};
    EXPECT_ERROR_HAS(reference_point({&arc, &tree, 99e-12}), "3 side states on a 2 by 2 table");
}

// fitting over several cells, each from its own table files

namespace {

ArcTables ideal_arc(const ArcKey& key, double rs, double intrinsic)
{
    return numpisheet::testing::ideal_driver_tables(key, rs, intrinsic, 20, 40, 500.0);
}

struct IdealArc {
    std::string pin;
    Sense sense;
    std::string when;
    double rs;
};

void write_ideal_cell(const std::string& dir, const std::string& cell, const std::vector<IdealArc>& arcs)
{
    KitHeader header = load_kit_header("sky130", library_of_cell(cell), "ss_n40C_1v44");
    CellChar table;
    table.cell = cell;
    table.corner = "ss_n40C_1v44";
    table.netlist_sha256 = "0";
    for (const IdealArc& arc : arcs) {
        if (std::none_of(table.pin_cap.begin(), table.pin_cap.end(), [&](const auto& pin) { return pin.first == arc.pin; }))
            table.pin_cap.emplace_back(arc.pin, 2e-15);
        for (Edge edge : {Edge::rise, Edge::fall})
            table.arcs.push_back(ideal_arc({cell, arc.pin, "X", arc.sense, arc.when, edge}, arc.rs, 30e-12));
    }
    // an ideal source has no output capacitance, but a table file needs a positive one
    table.output_cap.emplace_back("X", 1e-18);
    write_cell_char(dir, table, header, "test_bench write_ideal_cell");
}

const std::string xor_hd = "sky130_fd_sc_hd__xor2_1";
const std::string mux_hdll = "sky130_fd_sc_hdll__mux2_1";

// Points on three pi models at two slews for every arc of the tables; the reference is the
// iterated estimate on the point's own arc, so that only that arc reproduces it.
std::vector<BenchPoint> ideal_points(const std::map<std::string, CellChar>& tables)
{
    const Pi pis[] = {{false, 5e-15, 500, 40e-15, 45e-15, {}},
                      {false, 10e-15, 2000, 60e-15, 70e-15, {}},
                      {false, 2e-15, 100, 20e-15, 22e-15, {}}};
    std::vector<BenchPoint> points;
    for (const auto& [cell, table] : tables)
        for (const ArcTables& arc : table.arcs)
            for (const Pi& pi : pis)
                for (double slew : {50e-12, 300e-12}) {
                    BenchPoint point;
                    point.arc = arc.key;
                    point.tree = "t";
                    point.slew = slew;
                    point.pi = pi;
                    point.reference.ceff = estimate_ceff(Estimator::iterated, pi, arc, slew, {}).ceff;
                    point.reference.tree_delay = arc.delay.lookup(slew, point.reference.ceff, "reference");
                    points.push_back(point);
                }
    return points;
}

}  // namespace

TEST(FitSet, EveryPointOnItsOwnCellsArc)
{
    std::string dir = numpisheet::testing::scratch_folder("FitSet", "char").string();
    // the two xor2_1 senses of pin A differ only by when, and by a drive of 2.5 times
    write_ideal_cell(dir, xor_hd, {{"A", Sense::positive, "!B", 2e3}, {"A", Sense::negative, "B", 5e3}});
    write_ideal_cell(dir, mux_hdll, {{"A0", Sense::positive, "!S", 3e3}, {"S", Sense::negative, "A0&!A1", 4e3}});

    std::vector<BenchPoint> seed_points = {BenchPoint{}, BenchPoint{}};
    seed_points[0].arc.cell = mux_hdll;
    seed_points[1].arc.cell = xor_hd;
    std::map<std::string, CellChar> tables = tables_of_points(seed_points, dir, "sky130", "ss_n40C_1v44");
    ASSERT_EQ(tables.size(), 2u);
    EXPECT_EQ(tables.at(xor_hd).arcs.size(), 4u);
    EXPECT_EQ(tables.at(mux_hdll).arcs.size(), 4u);

    std::vector<BenchPoint> points = ideal_points(tables);
    ASSERT_EQ(points.size(), 8u * 6u);
    for (bool reverse : {false, true}) {
        std::vector<BenchPoint> given = points;
        if (reverse)
            std::reverse(given.begin(), given.end());
        FitResult fit = fit_method(given, tables);
        EXPECT_EQ(fit.method.primary, Estimator::iterated);
        ASSERT_EQ(fit.points.size(), given.size());
        for (const BenchPoint& point : fit.points)
            for (const Estimate& estimate : point.estimates) {
                if (estimate.estimator != Estimator::iterated)
                    continue;
                EXPECT_TRUE(estimate.ok) << point.arc.name();
                EXPECT_LT(estimate.ratio, 1e-9) << point.arc.name();
            }
        EXPECT_GT(fit.scores.back().worst, 0.1);   // lumped
    }

    // the other sense of the same pin would not have given the reference
    auto positive = std::find_if(points.begin(), points.end(), [](const BenchPoint& point) {
        return point.arc.name() == xor_hd + "/A/X/positive_unate[!B]/rise";
    });
    ASSERT_NE(positive, points.end());
    BenchPoint moved = *positive;
    moved.arc.sense = Sense::negative;
    moved.arc.when = "B";
    FitResult fit = fit_method({moved, points[1], points[2]}, tables);
    for (const Estimate& estimate : fit.points[0].estimates) {
        if (estimate.estimator == Estimator::iterated) {
            EXPECT_GT(estimate.ratio, 1.0);
        }
    }
}

TEST(FitSet, MissingCellOrArcFails)
{
    std::string dir = numpisheet::testing::scratch_folder("FitSet", "missing").string();
    write_ideal_cell(dir, xor_hd, {{"A", Sense::positive, "!B", 2e3}});
    BenchPoint point;
    point.arc = {xor_hd, "A", "X", Sense::positive, "!B", Edge::rise};
    std::map<std::string, CellChar> tables = tables_of_points({point}, dir, "sky130", "ss_n40C_1v44");

    BenchPoint other = point;
    other.arc.cell = mux_hdll;
    EXPECT_ERROR_HAS(tables_of_points({point, other}, dir, "sky130", "ss_n40C_1v44"), "no table file of", mux_hdll.c_str());
    EXPECT_ERROR_HAS(fit_method({point, other}, tables), "fit: no tables of", mux_hdll.c_str());
    BenchPoint unknown_state = point;
    unknown_state.arc.when = "B";
    EXPECT_ERROR_HAS(fit_method({unknown_state}, tables), "no arc from A positive_unate when B");
    EXPECT_ERROR_HAS(fit_method({}, tables), "fit: no points");
}

// cells of the signoff configuration

TEST(ConfiguredCells, LibraryCellsInTheirOrder)
{
    std::string cases = root + "/tests/cases/bench/";
    EXPECT_EQ(configured_cells(cases + "config_good.toml"),
              (std::vector<std::string>{"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hdll__xor2_1", "sky130_fd_sc_hd__mux2_1"}));

    std::vector<std::string> project = configured_cells(root + "/signoff/numpisheet.toml");
    EXPECT_TRUE(std::count(project.begin(), project.end(), hd)) << hd;
    EXPECT_TRUE(std::count(project.begin(), project.end(), hdll)) << hdll;
}

TEST(ConfiguredCells, MissingOrGarbledFails)
{
    std::string cases = root + "/tests/cases/bench/";
    EXPECT_ERROR_HAS(configured_cells(cases + "config_absent.toml"), "config_absent.toml");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_no_library.toml"), "config_no_library.toml: no cells key");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_unclosed.toml"), "config_unclosed.toml line 3:",
                     "not closed before line 6");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_truncated.toml"), "config_truncated.toml line 3:", "not closed");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_unquoted.toml"), "config_unquoted.toml line 3:",
                     "'sky130_fd_sc_hdll__buf_8' in [library] cells is not one quoted cell name");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_twice.toml"), "config_twice.toml line 3:", "listed twice");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_empty.toml"), "config_empty.toml line 3:", "is empty");
    EXPECT_ERROR_HAS(configured_cells(cases + "config_second_key.toml"), "config_second_key.toml line 4:",
                     "first on line 3");
}

TEST(CellKind, SharedByTheTwins)
{
    EXPECT_EQ(cell_kind("sky130_fd_sc_hd__xor2_1"), "xor2_1");
    EXPECT_EQ(cell_kind("sky130_fd_sc_hdll__xor2_1"), "xor2_1");
    EXPECT_EQ(cell_kind(hd), "buf_8");
    for (const char* bad : {"buf_8", "__buf_8", "sky130_fd_sc_hd__"})
        EXPECT_ERROR_HAS(cell_kind(bad), "is not LIBRARY__KIND");
}

// one report a cell pair from a points file of several pairs

TEST(Report, OnePairFromSeveralWithEveryEstimatorsHistogram)
{
    const std::string xor_hdll = "sky130_fd_sc_hdll__xor2_1";
    std::vector<BenchPoint> points = {point(hd, Edge::rise, 100, 102, 100, 103), point(xor_hd, Edge::rise, 50, 51, 50, 70),
                                      point(hdll, Edge::fall, 100, 101, 100, 100), point(xor_hdll, Edge::fall, 60, 61, 60, 60),
                                      point(xor_hd, Edge::fall, 50, 49, 50, 50)};
    std::vector<BenchPoint> xors = points_of_kind(points, "xor2_1");
    ASSERT_EQ(xors.size(), 3u);
    for (const BenchPoint& kept : xors)
        EXPECT_EQ(cell_kind(kept.arc.cell), "xor2_1");
    EXPECT_EQ(points_of_kind(points, "buf_8").size(), 2u);
    EXPECT_ERROR_HAS(points_of_kind(points, "mux2_1"), "no point of a mux2_1 cell among the 5 points");

    std::string path = (numpisheet::testing::scratch_folder("Report", "xor") / "unseen_xor2_1.md").string();
    Method method;
    write_report(path, xors, {}, method, "`test` from the points of `made-up`");
    std::string text = read_file(path);
    EXPECT_EQ(text.rfind("Unseen-set report: xor2_1\n=========================\n\nGenerated by `test` from the points of `made-up`.", 0), 0u)
        << text;
    EXPECT_NE(text.find(xor_hd + "\n"), std::string::npos);
    EXPECT_NE(text.find(xor_hdll + "\n"), std::string::npos);
    EXPECT_EQ(text.find("buf_8"), std::string::npos);
    EXPECT_NE(text.find("Points: 2."), std::string::npos);
    EXPECT_NE(text.find("Points: 1."), std::string::npos);

    // every estimator has a histogram row in both cells' sections; the empirical form is 40% slow
    // on the hd rise point (70 ps against 50 ps)
    for (Estimator estimator : all_estimators()) {
        std::string row = std::string("| ") + estimator_name(estimator);
        size_t count = 0;
        for (size_t at = text.find(row); at != std::string::npos; at = text.find(row, at + 1))
            ++count;
        EXPECT_EQ(count, 4u) << estimator_name(estimator);   // figures and histogram, two cells
    }
    EXPECT_NE(text.find("| empirical      |    0 |        0 |       0 |      0 |     0 |    1 |    0 |     0 |      0 |   1 |      0 |"),
              std::string::npos)
        << text;

    // a report of several kinds keeps the plain title
    write_report(path, points, {}, method, "`test`");
    EXPECT_EQ(read_file(path).rfind("Unseen-set report\n=================\n", 0), 0u);
}

// the bench's sample of the committed cells and trees

TEST(HeldoutSample, TwelveTreesOfEachConfiguredCellGive648Points)
{
    std::vector<std::string> cells = configured_cells(root + "/signoff/numpisheet.toml");
    ASSERT_EQ(cells.size(), 9u);
    std::vector<CellChar> tables;
    for (const std::string& cell : cells)
        tables.push_back(read_cell_char(root + "/data/char/ss_n40C_1v44", cell,
                                        load_kit_header("sky130", library_of_cell(cell), "ss_n40C_1v44")));
    std::vector<CellTrees> sets;
    for (const CellChar& table : tables)
        sets.push_back({&table, first_trees(read_tree_set(root + "/tests/cases/trees/" + table.cell, "unseen"), 12,
                                            table.cell)});

    std::vector<SetJob> jobs = set_jobs(sets, true);
    EXPECT_EQ(jobs.size(), 648u);
    std::map<std::string, size_t> per_arc;
    for (const SetJob& job : jobs)
        ++per_arc[job.arc->key.name()];
    EXPECT_EQ(per_arc.size(), 54u);
    for (const auto& [arc, count] : per_arc)
        EXPECT_EQ(count, 12u) << arc;
}

TEST(Figures, FailedRsAtCtotalIsCountedAndNamedNeverANumber)
{
    // the lookup at Ctotal past the load axis fails and says why
    ArcKey key{"sky130_fd_sc_hd__buf_8", "A", "X", Sense::positive, "", Edge::rise};
    ArcTables arc = numpisheet::testing::ideal_driver_tables(key, 1000, 50e-12, 8, 6, 100);
    BenchPoint heavy;
    heavy.arc = key;
    heavy.tree = "heavy";
    heavy.slew = 100e-12;
    heavy.pi.c_total = 300e-15;
    heavy.reference.ceff = 300e-15;
    evaluate_estimates(heavy, arc, Method{});
    EXPECT_TRUE(std::isnan(heavy.rs_total));
    EXPECT_NE(heavy.rs_failure, "");

    // three points of one arc, the middle one failed, in both orders of the other two
    auto point = [&](const std::string& tree, double rs_total, double rs) {
        BenchPoint p;
        p.arc = key;
        p.tree = tree;
        p.slew = 100e-12;
        p.rs_total = rs_total;
        if (std::isnan(rs_total))
            p.rs_failure = "lookup off the table";
        Estimate estimate;
        estimate.estimator = Estimator::iterated;
        estimate.ok = true;
        estimate.rs = rs;
        p.estimates = {estimate};
        return p;
    };
    double nan = std::numeric_limits<double>::quiet_NaN();
    for (bool swapped : {false, true}) {
        std::vector<BenchPoint> points = {point("low", swapped ? 3000 : 1000, 500), point("gone", nan, 7),
                                          point("high", swapped ? 1000 : 3000, 700)};
        std::string table = drive_resistance_table(points);
        EXPECT_NE(table.find("| " + key.name() + " | 3 | 1 | 3000 | 700 |"), std::string::npos) << table;
        EXPECT_NE(table.find("- " + key.name() + " tree gone at 100 ps: lookup off the table"), std::string::npos) << table;
        EXPECT_EQ(table.find("| 0 |"), std::string::npos);
    }
}
