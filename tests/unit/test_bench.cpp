#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <sstream>

#include "support.hpp"
#include "bench.hpp"
#include "kit.hpp"
#include "error.hpp"
#include "report.hpp"
#include "spice.hpp"

using namespace numpisheet;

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
    for (Estimator estimator : all_estimators()) {
        Estimate e;
        e.estimator = estimator;
        e.ok = true;
        double delay = estimator == Estimator::empirical ? empirical_ps : primary_ps;
        e.delay = delay * 1e-12;
        e.ratio = delay_ratio(e.delay, p.reference.tree_delay);
        e.ceff = 100e-15 * delay / reference_ps;
        e.ceff_error = (e.ceff - p.reference.ceff) / p.reference.ceff;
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

    std::string text = read_file(path);
    write_file(path, text + "estimate,iterated,1,abc,0,0,0,0,0,\n");
    EXPECT_THROW(read_points_csv(path), Error);
    write_file(path, text + "point,short\n");
    EXPECT_THROW(read_points_csv(path), Error);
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

Tree slewed(const std::string& name, std::vector<double> slews)
{
    Tree tree;
    tree.name = name;
    tree.slews = slews;
    return tree;
}

}  // namespace

TEST(SetJobs, EveryArcTreeAndSlewOnceArcsOutermost)
{
    CellChar first = two_edges(hd), second = two_edges(hdll);
    std::vector<Tree> trees = {slewed("t0", {10e-12, 20e-12}), slewed("t1", {30e-12}),
                               slewed("t2", {40e-12, 50e-12, 60e-12})};

    std::vector<SetJob> all = set_jobs({&first, &second}, trees, false);
    ASSERT_EQ(all.size(), 4u * 6u);
    const std::vector<std::pair<size_t, double>> per_arc = {{0, 10e-12}, {0, 20e-12}, {1, 30e-12},
                                                            {2, 40e-12}, {2, 50e-12}, {2, 60e-12}};
    const ArcTables* arcs[] = {&first.arcs[0], &first.arcs[1], &second.arcs[0], &second.arcs[1]};
    for (size_t n = 0; n < all.size(); ++n) {
        EXPECT_EQ(all[n].arc, arcs[n / 6]) << n;
        EXPECT_EQ(all[n].tree, per_arc[n % 6].first) << n;
        EXPECT_EQ(all[n].slew, per_arc[n % 6].second) << n;
    }

    std::vector<SetJob> sample = set_jobs({&second, &first}, trees, true);
    ASSERT_EQ(sample.size(), 4u * 3u);
    for (size_t n = 0; n < sample.size(); ++n) {
        EXPECT_EQ(sample[n].arc->key.cell, n < 6 ? hdll : hd) << n;
        EXPECT_EQ(sample[n].tree, n % 3) << n;
        EXPECT_EQ(sample[n].slew, trees[n % 3].slews.front()) << n;
    }
}

TEST(SetJobs, TreeWithoutSlewsFails)
{
    CellChar table = two_edges(hd);
    std::vector<Tree> trees = {slewed("t0", {10e-12}), slewed("bare", {})};
    for (bool first_only : {false, true})
        EXPECT_ERROR_HAS(set_jobs({&table}, trees, first_only), "tree bare has no input slews");
    EXPECT_TRUE(set_jobs({&table}, {}, false).empty());
}
