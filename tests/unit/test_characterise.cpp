#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "support.hpp"
#include "characterise.hpp"
#include "error.hpp"
#include "spice.hpp"
#include "table.hpp"

using numpisheet::testing::error_of;

namespace fs = std::filesystem;
using namespace numpisheet;

namespace {

const std::string root = NUMPISHEET_ROOT;
const std::string corner = "ss_n40C_1v44";
const std::string hd_buf = "sky130_fd_sc_hd__buf_8";
const std::string hdll_buf = "sky130_fd_sc_hdll__buf_8";

std::string fresh_folder(const std::string& name)
{
    std::string dir = root + "/build/char-test/" + name;
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// Extracted netlists come from signoff extract; a missing one fails the test.
CharSetup setup_of(const std::string& cell)
{
    return make_char_setup("sky130", corner, cell, root + "/build/extracted", root + "/decks");
}

std::string replace_once(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

}  // namespace

// arcs and setup

TEST(Characterise, WhenListsSideLevels)
{
    ArcSpec arc{"A1", "Y", Sense::negative, {{"B1", 1}, {"A2", 0}}, {}};
    EXPECT_EQ(arc.when(), "!A2&B1");
    EXPECT_EQ((ArcSpec{"A", "X", Sense::positive, {}, {}}).when(), "");
}

TEST(Characterise, ArcsOfBufferOnly)
{
    auto arcs = cell_arcs(hd_buf);
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
    EXPECT_EQ(arcs[0].pin, "X");
    EXPECT_EQ(arcs[0].sense, Sense::positive);
    EXPECT_TRUE(arcs[0].side.empty());
    EXPECT_NE(error_of([] { cell_arcs("sky130_fd_sc_hd__nand2_1"); }).find("nand2_1"), std::string::npos);
    EXPECT_FALSE(error_of([] { cell_arcs("nokit__buf_8"); }).empty());
}

TEST(Characterise, ArcsOfXorAndMuxHoldEachSenseApart)
{
    std::vector<std::string> xor_arcs;
    for (const ArcSpec& arc : cell_arcs("sky130_fd_sc_hdll__xor2_1")) {
        EXPECT_TRUE(arc.states.empty());
        xor_arcs.push_back(arc.related_pin + " " + sense_name(arc.sense) + " " + arc.when());
    }
    EXPECT_EQ(xor_arcs, (std::vector<std::string>{"A positive_unate !B", "A negative_unate B", "B positive_unate !A",
                                                  "B negative_unate A"}));

    std::vector<ArcSpec> mux = cell_arcs("sky130_fd_sc_hd__mux2_1");
    ASSERT_EQ(mux.size(), 4u);
    EXPECT_EQ(mux[0].name("m"), "m/A0/X/positive_unate[!S]");
    EXPECT_EQ(levels_text(run_levels(mux[0], 0)), "!A1&!S");
    EXPECT_EQ(levels_text(run_levels(mux[0], 1)), "A1&!S");
    EXPECT_EQ(levels_text(run_levels(mux[1], 1)), "A0&S");
    EXPECT_EQ(mux[2].sense, Sense::positive);
    EXPECT_EQ(mux[2].when(), "!A0&A1");
    EXPECT_EQ(mux[3].sense, Sense::negative);
    EXPECT_EQ(mux[3].when(), "A0&!A1");
    EXPECT_EQ(state_count(mux[0]), 2u);
    EXPECT_EQ(state_count(mux[2]), 1u);
    EXPECT_EQ(levels_text(run_levels(mux[2], 0)), "!A0&A1");

    EXPECT_NE(error_of([&] { run_levels(mux[0], 2); }).find("no side state 2"), std::string::npos);
    EXPECT_NE(error_of([&] { run_levels(mux[2], 1); }).find("no side state 1"), std::string::npos);
    ArcSpec twice{"A0", "X", Sense::positive, {{"S", 0}}, {{{"S", 1}}}};
    EXPECT_NE(error_of([&] { run_levels(twice, 0); }).find("S is held twice"), std::string::npos);
}

TEST(Characterise, ArcsOfO21aiAndA21oiAreNegativeWithB1OverThreeStates)
{
    std::vector<ArcSpec> o21ai = cell_arcs("sky130_fd_sc_hdll__o21ai_2");
    ASSERT_EQ(o21ai.size(), 3u);
    EXPECT_EQ(o21ai[0].name("o"), "o/A1/Y/negative_unate[!A2&B1]");
    EXPECT_EQ(o21ai[1].name("o"), "o/A2/Y/negative_unate[!A1&B1]");
    EXPECT_EQ(o21ai[2].name("o"), "o/B1/Y/negative_unate");
    std::vector<std::string> states;
    for (size_t state = 0; state < state_count(o21ai[2]); ++state)
        states.push_back(levels_text(run_levels(o21ai[2], state)));
    EXPECT_EQ(states, (std::vector<std::string>{"A1&!A2", "!A1&A2", "A1&A2"}));

    std::vector<ArcSpec> a21oi = cell_arcs("sky130_fd_sc_hd__a21oi_2");
    ASSERT_EQ(a21oi.size(), 3u);
    EXPECT_EQ(a21oi[0].when(), "A2&!B1");
    EXPECT_EQ(a21oi[1].when(), "A1&!B1");
    states.clear();
    for (size_t state = 0; state < state_count(a21oi[2]); ++state)
        states.push_back(levels_text(run_levels(a21oi[2], state)));
    EXPECT_EQ(states, (std::vector<std::string>{"!A1&!A2", "!A1&A2", "A1&!A2"}));
    for (const ArcSpec& arc : a21oi)
        EXPECT_EQ(arc.sense, Sense::negative);
}

TEST(Characterise, SlowestStateKeepsItsOwnFigures)
{
    GridKey first{0, 10e-12, 0};
    GridKey second{1, 10e-12, 5e-15};
    std::vector<GridValues> states(2);
    states[0][first] = {100e-12, 30e-12, 150e-12, {60e-12, 100e-12, 170e-12}};
    states[1][first] = {120e-12, 20e-12, 140e-12, {70e-12, 120e-12, 160e-12}};
    states[0][second] = {90e-12, 40e-12, 160e-12, {50e-12, 90e-12, 180e-12}};     // the other order
    states[1][second] = {80e-12, 50e-12, 170e-12, {40e-12, 80e-12, 190e-12}};
    GridValues kept;
    std::map<GridKey, size_t> winners;
    keep_slowest(states, {first, second}, kept, winners, "test");
    EXPECT_EQ(winners.at(first), 1u);
    EXPECT_EQ(kept.at(first).transition, 20e-12);
    EXPECT_EQ(kept.at(first).t90, 140e-12);
    EXPECT_EQ(kept.at(first).level_times, states[1][first].level_times);
    EXPECT_EQ(winners.at(second), 0u);
    EXPECT_EQ(kept.at(second).transition, 40e-12);
    EXPECT_EQ(kept.at(second).level_times, states[0][second].level_times);

    // a tie keeps the lower state
    states[1][first] = {100e-12, 1e-12, 1e-12, {}};
    keep_slowest(states, {first}, kept, winners, "test");
    EXPECT_EQ(winners.at(first), 0u);
    EXPECT_EQ(kept.at(first).transition, 30e-12);

    // a state without the point, a delay that is not a number, no state at all
    states[1].erase(second);
    EXPECT_NE(error_of([&] { keep_slowest(states, {second}, kept, winners, "arc x"); }).find("arc x: side state 2 has no value"),
              std::string::npos);
    states[1][second] = {std::nan(""), 1e-12, 1e-12, {}};
    EXPECT_NE(error_of([&] { keep_slowest(states, {second}, kept, winners, "arc x"); }).find("not a number"),
              std::string::npos);
    EXPECT_NE(error_of([&] { keep_slowest({}, {second}, kept, winners, "arc x"); }).find("no side state"),
              std::string::npos);
}

// The step of a point, by hand: 2.5 ps x min(1, max(0.5, slew / 400 ps)) x max(1, slew / 2.5 ns) x
// (1 + min(1, slew / 100 ps) x load / 250 fF).
TEST(Characterise, StepIsAFunctionOfSlewAndLoad)
{
    EXPECT_EQ(char_step(7.5e-12, 0), 1.25e-12);
    EXPECT_EQ(char_step(100e-12, 0), 1.25e-12);
    EXPECT_EQ(char_step(200e-12, 0), 1.25e-12);
    EXPECT_DOUBLE_EQ(char_step(198e-12, 0), 1.25e-12);
    EXPECT_DOUBLE_EQ(char_step(204e-12, 0), 1.275e-12);
    EXPECT_EQ(char_step(300e-12, 0), 1.875e-12);
    EXPECT_DOUBLE_EQ(char_step(396e-12, 0), 2.475e-12);
    EXPECT_EQ(char_step(400e-12, 0), 2.5e-12);
    EXPECT_DOUBLE_EQ(char_step(404e-12, 0), 2.5e-12);
    EXPECT_DOUBLE_EQ(char_step(98e-12, 100e-15), 1.74e-12);
    EXPECT_DOUBLE_EQ(char_step(102e-12, 100e-15), 1.75e-12);
    EXPECT_DOUBLE_EQ(char_step(300e-12, 100e-15), 2.625e-12);
    EXPECT_EQ(char_step(2.5e-9, 0), 2.5e-12);
    EXPECT_EQ(char_step(5e-9, 0), 5e-12);
    EXPECT_EQ(char_step(100e-12, 250e-15), 2.5e-12);
    EXPECT_EQ(char_step(10e-12, 1000e-15), 1.75e-12);
    EXPECT_EQ(char_step(5e-9, 1310e-15), 31.2e-12);
    EXPECT_EQ(char_step(3.75e-9, 60e-15), 4.65e-12);
    EXPECT_EQ(char_step(1e-9, 1e-15), char_step(1e-9, 1e-15));
    EXPECT_NE(error_of([] { char_step(0, 1e-15); }).find("no transient step"), std::string::npos);
    EXPECT_NE(error_of([] { char_step(1e-9, -1e-18); }).find("no transient step"), std::string::npos);
    EXPECT_NE(error_of([] { char_step(std::nan(""), 0); }).find("no transient step"), std::string::npos);
}

// Allowed change: 0.1% or 0.1 ps, whichever is larger; both orders of coarse and fine.
TEST(Characterise, HalvingRatioAtItsLimits)
{
    EXPECT_GT(halving_ratio(1e-9 * (1 + 1.001e-3), 1e-9), 1);
    EXPECT_LT(halving_ratio(1e-9 * (1 + 0.999e-3), 1e-9), 1);
    EXPECT_GT(halving_ratio(1e-9, 1e-9 * (1 + 1.002e-3)), 1);
    EXPECT_LT(halving_ratio(1e-9, 1e-9 * (1 + 0.999e-3)), 1);
    EXPECT_GT(halving_ratio(20.1001e-12, 20e-12), 1);
    EXPECT_LT(halving_ratio(20.0999e-12, 20e-12), 1);
    EXPECT_GT(halving_ratio(20e-12, 20.1001e-12), 1);
    EXPECT_NE(error_of([] { halving_ratio(std::nan(""), 1e-9); }).find("not a number"), std::string::npos);
    EXPECT_NE(error_of([] { halving_ratio(1e-9, INFINITY); }).find("not a number"), std::string::npos);
}

TEST(Characterise, SetupReadsHeaderAndNetlist)
{
    CharSetup setup = setup_of(hd_buf);
    EXPECT_EQ(setup.header.process, "ss");
    EXPECT_DOUBLE_EQ(setup.header.voltage, 1.44);
    EXPECT_EQ(setup.netlist_sha256, sha256_hex(read_subckt(setup.netlist, hd_buf)));
    EXPECT_EQ(setup.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));

    std::string missing = root + "/build/char-test/no-netlists";
    std::string error = error_of([&] { make_char_setup("sky130", corner, hd_buf, missing, root + "/decks"); });
    EXPECT_NE(error.find(missing), std::string::npos) << error;
    EXPECT_FALSE(error_of([] { make_char_setup("nokit", corner, hd_buf, root + "/build/extracted", "decks"); }).empty());
}

// deck templates

TEST(Characterise, TemplateErrorsNameTheFile)
{
    std::string dir = fresh_folder("templates");
    std::string good = read_file(root + "/decks/char_arc.sp");

    std::string missing = dir + "/absent.sp";
    EXPECT_NE(error_of([&] { fill_template(missing, {}); }).find(missing), std::string::npos);

    std::string untitled = dir + "/untitled.sp";
    write_file(untitled, good.substr(good.find('\n') + 1));
    std::string error = error_of([&] { fill_template(untitled, {}); });
    EXPECT_NE(error.find(untitled + " line 1"), std::string::npos) << error;

    std::string leftover = dir + "/leftover.sp";
    write_file(leftover, "* title\nR1 a 0 1k\nR2 a b @RESISTANCE@\n");
    error = error_of([&] { fill_template(leftover, {}); });
    EXPECT_NE(error.find(leftover + " line 3"), std::string::npos) << error;
    EXPECT_NE(error.find("@RESISTANCE@"), std::string::npos) << error;

    EXPECT_EQ(fill_template(leftover, {{"RESISTANCE", "2k"}}), "* title\nR1 a 0 1k\nR2 a b 2k\n");
    error = error_of([&] { fill_template(leftover, {{"RESISTANCE", "2k"}, {"CAPACITANCE", "1f"}}); });
    EXPECT_NE(error.find(leftover), std::string::npos) << error;
    EXPECT_NE(error.find("@CAPACITANCE@"), std::string::npos) << error;
}

TEST(Characterise, GarbledOrMissingArcTemplateStopsTheRun)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("garbled");
    prepare_char_folder(setup, dir);
    ArcSpec arc = cell_arcs(hd_buf).front();
    std::vector<CharPoint> point{{100e-12, 0, 2e-9}};

    // no template
    setup.decks = dir + "/empty";
    fs::create_directories(setup.decks);
    std::string error = error_of([&] { simulate_points(setup, arc, 0, Edge::rise, point, dir, "missing"); });
    EXPECT_NE(error.find(setup.decks + "/char_arc.sp"), std::string::npos) << error;

    // a placeholder the code fills is gone
    setup.decks = dir + "/garbled";
    write_file(setup.decks + "/char_arc.sp", replace_once(read_file(root + "/decks/char_arc.sp"), "@SLEWS@", "1e-10"));
    error = error_of([&] { simulate_points(setup, arc, 0, Edge::rise, point, dir, "garbled"); });
    EXPECT_NE(error.find(setup.decks + "/char_arc.sp"), std::string::npos) << error;
    EXPECT_NE(error.find("@SLEWS@"), std::string::npos) << error;
}

// axes

TEST(Characterise, InitialAxesAreLogSpaced)
{
    auto slews = initial_slew_axis(10e-12, 5e-9, 7);
    ASSERT_EQ(slews.size(), 7u);
    EXPECT_EQ(slews.front(), 10e-12);
    EXPECT_EQ(slews.back(), 5e-9);
    double ratio = std::pow(500.0, 1.0 / 6);
    for (size_t i = 1; i < slews.size(); ++i)
        EXPECT_NEAR(slews[i] / slews[i - 1], ratio, 2e-3 * ratio) << i;

    auto loads = initial_load_axis(1.31e-12, 7);
    ASSERT_EQ(loads.size(), 7u);
    EXPECT_EQ(loads.front(), 0.0);
    EXPECT_EQ(loads.back(), 1.31e-12);
    EXPECT_DOUBLE_EQ(loads[1], 4.094e-14);   // 1.31 pF / 32, 4 digits
    for (size_t i = 2; i < loads.size(); ++i)
        EXPECT_NEAR(loads[i] / loads[i - 1], 2.0, 1e-3) << i;

    EXPECT_THROW(initial_slew_axis(10e-12, 5e-9, 1), Error);
    EXPECT_THROW(initial_slew_axis(5e-9, 5e-9, 7), Error);
    EXPECT_THROW(initial_load_axis(0, 7), Error);

    EXPECT_DOUBLE_EQ(grid_midpoint(0, 2e-15), 1e-15);
    EXPECT_DOUBLE_EQ(grid_midpoint(1e-11, 4e-11), 2e-11);
    EXPECT_DOUBLE_EQ(grid_midpoint(1e-11, 3e-11), 1.732e-11);
}

TEST(Characterise, LoadAxisEndIsTheLesserRoundedDown)
{
    EXPECT_DOUBLE_EQ(axis_load_end(1.3179e-12, 1.4e-12), 1.31e-12);
    EXPECT_DOUBLE_EQ(axis_load_end(1.4e-12, 1.3179e-12), 1.31e-12);
    EXPECT_DOUBLE_EQ(axis_load_end(1.31e-12, 2e-12), 1.31e-12);
    EXPECT_DOUBLE_EQ(axis_load_end(9.999e-14, 2e-12), 9.99e-14);
}

TEST(Characterise, LoadSearchFindsTheTransitionLimit)
{
    const double target = 5e-9;
    int runs = 0;
    // 0.1 ns + 4 ns/pF: the limit is at 1.225 pF
    auto linear = [&](double load) {
        ++runs;
        return 0.1e-9 + 4e3 * load;
    };
    double load = find_load_end(linear, target, 0.25e-12, "linear");
    EXPECT_NEAR(load, 1.225e-12, 1.25e-15);   // 0.1% of 5 ns over 4 ns/pF
    EXPECT_LE(runs, 2 + 3 + 12);

    auto curved = [](double load) { return 0.05e-9 + 5e-9 * std::pow(load / 2e-12, 1.3); };
    EXPECT_NEAR(curved(find_load_end(curved, target, 0.25e-12, "curved")), target, 1e-3 * target);

    // reached after the eighth doubling (64 pF), and just not
    auto reached = [&](double load) { return target * load / 60e-12; };
    EXPECT_NEAR(find_load_end(reached, target, 0.25e-12, "reached"), 60e-12, 0.06e-12);
    auto short_of = [&](double load) { return target * load / 65e-12; };
    std::string error = error_of([&] { find_load_end(short_of, target, 0.25e-12, "short of"); });
    EXPECT_NE(error.find("short of"), std::string::npos) << error;

    // at the limit with no load
    auto saturated = [&](double) { return target; };
    EXPECT_NE(error_of([&] { find_load_end(saturated, target, 0.25e-12, "saturated"); }).find("no load"),
              std::string::npos);
}

// The third run lands exactly 0.1% off the target, on either side, and is taken. One
// double further out it is not, and the search goes on to a fourth run.
TEST(Characterise, LoadSearchTakesExactlyTheTolerance)
{
    const double target = 1000;
    ASSERT_EQ(1001.0 - target, 1e-3 * target);
    ASSERT_EQ(target - 999.0, 1e-3 * target);

    auto search = [&](double third, std::vector<double>& loads) {
        const std::vector<double> script{500, 2000, third, target};
        auto transition = [&](double load) {
            loads.push_back(load);
            return script[std::min(loads.size(), script.size()) - 1];
        };
        return find_load_end(transition, target, 1.0, "scripted");
    };
    for (double third : {1001.0, 999.0}) {
        std::vector<double> loads;
        double load = search(third, loads);
        ASSERT_EQ(loads.size(), 3u) << third;
        EXPECT_EQ(load, loads[2]) << third;
    }
    for (double third : {std::nextafter(1001.0, 2000.0), std::nextafter(999.0, 0.0)}) {
        std::vector<double> loads;
        double load = search(third, loads);
        ASSERT_EQ(loads.size(), 4u) << third;
        EXPECT_EQ(load, loads[3]) << third;
    }
}

// refinement on made-up values

namespace {

GridSimulator simulator(const std::function<double(double slew, double load)>& delay)
{
    return [delay](const std::set<GridKey>& wanted, GridValues& values) {
        for (const GridKey& key : wanted) {
            double value = delay(std::get<1>(key), std::get<2>(key));
            values[key] = {value, value, 2 * value, {}};
        }
    };
}

CharOptions few_points(int max_points)
{
    CharOptions options;
    options.max_points = max_points;
    return options;
}

}  // namespace

TEST(Characterise, RefinementLeavesAPlaneAlone)
{
    GridValues values;
    auto plane = simulator([](double slew, double load) { return 1e-10 + 0.5 * slew + 2e3 * load; });
    Refinement grid = refine_grid({1e-11, 1e-10, 1e-9}, {0, 1e-13, 1e-12}, few_points(25), plane, values, "plane");
    EXPECT_EQ(grid.rounds, 1);
    EXPECT_EQ(grid.slews.size(), 3u);
    EXPECT_EQ(grid.loads.size(), 3u);
    EXPECT_FALSE(grid.stopped_by_limit);
    EXPECT_LT(grid.worst_error, 1e-12);
}

TEST(Characterise, RefinementThresholdIsHalfAPercent)
{
    // 1 + c x^2 on [0, 1]: the midpoint misses by (c/4) / (1 + c/4)
    auto bowl = [](double miss) {
        double c = 4 * miss / (1 - miss);
        return simulator([c](double, double load) {
            double x = load / 1e-12;
            return 1e-10 * (1 + c * x * x);
        });
    };
    GridValues past;
    Refinement grid = refine_grid({1e-11, 2e-11}, {0, 1e-12}, few_points(25), bowl(0.0051), past, "past");
    EXPECT_EQ(grid.loads, (std::vector<double>{0, 0.5e-12, 1e-12}));
    EXPECT_EQ(grid.slews.size(), 2u);
    EXPECT_EQ(grid.rounds, 2);

    GridValues inside;
    grid = refine_grid({1e-11, 2e-11}, {0, 1e-12}, few_points(25), bowl(0.0049), inside, "inside");
    EXPECT_EQ(grid.loads.size(), 2u);
    EXPECT_NEAR(grid.worst_error, 0.0049, 1e-6);
}

TEST(Characterise, RefinementSplitsTheLargerMissFirst)
{
    // a bump in each load interval, zero at the grid points
    auto bumps = [](double first, double second) {
        return simulator([first, second](double, double load) {
            double x = load / 1e-12;
            double bump = x <= 1 ? first * x * (1 - x) : second * (x - 1) * (2 - x);
            return 1e-10 * (1 + bump);
        });
    };
    for (bool larger_first : {true, false}) {
        GridValues values;
        Refinement grid = refine_grid({1e-11, 2e-11}, {0, 1e-12, 2e-12}, few_points(4),
                                      larger_first ? bumps(0.1, 0.05) : bumps(0.05, 0.1), values, "bumps");
        ASSERT_EQ(grid.loads.size(), 4u);
        EXPECT_DOUBLE_EQ(grid.loads[larger_first ? 1 : 2], larger_first ? 0.5e-12 : grid_midpoint(1e-12, 2e-12));
        EXPECT_TRUE(grid.stopped_by_limit);
        EXPECT_GT(grid.worst_error, 0.005);
    }
}

namespace {

// 1e-10 (1 + a x (1 - x)) with its own amplitude a for each edge, x the position in the
// first interval of one axis: log on slews 10 to 40 ps, linear on loads 0 to 1 pF.
GridSimulator edge_bumps(double rise, double fall, bool on_loads)
{
    return [=](const std::set<GridKey>& wanted, GridValues& values) {
        for (const GridKey& key : wanted) {
            double x = on_loads ? std::get<2>(key) / 1e-12 : std::log(std::get<1>(key) / 1e-11) / std::log(4.0);
            double value = 1e-10 * (1 + (std::get<0>(key) == 0 ? rise : fall) * x * (1 - x));
            values[key] = {value, value, 2 * value, {}};
        }
    };
}

}  // namespace

// A tie goes to the first in scan order: rise before fall, then the lower point of the
// other axis, then delay.
TEST(Characterise, RefinementNamesTheWorstEdge)
{
    struct Case {
        double rise, fall;
        bool on_loads;
        std::string at;
    };
    const std::vector<Case> cases{
        {0.08, 0.04, false, "rise delay at table slew 20 ps, load 0 fF"},
        {0.04, 0.08, false, "fall delay at table slew 20 ps, load 0 fF"},
        {0.08, 0.08, false, "rise delay at table slew 20 ps, load 0 fF"},
        {0.08, 0.04, true, "rise delay at table slew 10 ps, load 500 fF"},
        {0.04, 0.08, true, "fall delay at table slew 10 ps, load 500 fF"},
        {0.08, 0.08, true, "rise delay at table slew 10 ps, load 500 fF"},
    };
    for (const Case& c : cases) {
        GridValues values;
        Refinement grid = refine_grid({1e-11, 4e-11}, {0, 1e-12}, few_points(2),
                                      edge_bumps(c.rise, c.fall, c.on_loads), values, "edges");
        double a = std::max(c.rise, c.fall);
        EXPECT_EQ(grid.rounds, 1) << c.at;
        EXPECT_TRUE(grid.stopped_by_limit) << c.at;
        EXPECT_EQ(grid.worst_at, c.at);
        EXPECT_NEAR(grid.worst_error, (a / 4) / (1 + a / 4), 1e-9) << c.at;
    }
}

TEST(Characterise, RefinementNeedsEveryValue)
{
    GridValues values;
    GridSimulator lazy = [](const std::set<GridKey>&, GridValues&) {};
    std::string error = error_of([&] { refine_grid({1e-11, 2e-11}, {0, 1e-12}, few_points(25), lazy, values, "lazy"); });
    EXPECT_NE(error.find("lazy"), std::string::npos) << error;
}

// options and stop times

TEST(Characterise, OptionsNeedAGridAndAWorker)
{
    CharOptions smallest;
    smallest.initial_points = 3;
    smallest.max_points = 3;
    smallest.workers = 1;
    smallest.chunk = 1;
    EXPECT_NO_THROW(check_char_options(smallest));
    EXPECT_NO_THROW(check_char_options(CharOptions{}));

    auto error_with = [&](const std::function<void(CharOptions&)>& change) {
        CharOptions options = smallest;
        change(options);
        return error_of([&] { check_char_options(options); });
    };
    EXPECT_NE(error_with([](CharOptions& o) { o.initial_points = 2; }).find("2 initial"), std::string::npos);
    EXPECT_NE(error_with([](CharOptions& o) { o.max_points = 2; }).find("2 most"), std::string::npos);
    EXPECT_NE(error_with([](CharOptions& o) { o.workers = 0; }).find("0 workers"), std::string::npos);
    EXPECT_NE(error_with([](CharOptions& o) { o.chunk = 0; }).find("0 points a deck"), std::string::npos);
}

// The output's 90% crossing comes slew / 0.6 / 2 after the ramp start plus t90, with
// table slews converted to physical ones by read_char_csv.
TEST(Characterise, SearchStopIsPastTheCommittedT90)
{
    for (const std::string& cell : {hd_buf, hdll_buf}) {
        CharSetup setup = setup_of(cell);
        CellChar table = read_cell_char(root + "/data/char/" + corner, cell, setup.header);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            const Table2D& t90 = table.arc("A", Sense::positive, edge).t90;
            ASSERT_EQ(t90.load.front(), 0.0) << cell;
            for (size_t i = 0; i < t90.slew.size(); ++i)
                for (size_t j = 0; j < t90.load.size(); ++j) {
                    double slew = t90.slew[i], load = t90.load[j];
                    double crossing = char_ramp_start + slew / 0.6 / 2 + t90.at(i, j);
                    double stop = search_stop(slew, load);
                    std::ostringstream at;
                    at << cell << " " << edge_name(edge) << " at " << slew * 1e12 << " ps, " << load * 1e15 << " fF";
                    EXPECT_TRUE(std::isfinite(stop)) << at.str();
                    EXPECT_GT(stop, crossing) << at.str();
                }
        }
    }
}

// The stop of every committed grid point lies past its output's 90% crossing, so no
// committed point needed a retry to be measured.
TEST(Characterise, GridStopIsPastTheCommittedT90)
{
    size_t files = 0;
    for (const auto& entry : fs::directory_iterator(root + "/data/char/" + corner)) {
        std::string name = entry.path().filename().string();
        std::string cell = name.substr(0, name.find('.'));
        CharSetup setup = setup_of(cell);
        CellChar table = read_char_csv(entry.path().string(), setup.header);
        double limit = setup.header.table_to_physical_slew(setup.header.max_transition);
        ++files;
        for (const ArcTables& arc : table.arcs) {
            const Table2D& t90 = arc.t90;
            for (size_t i = 0; i < t90.slew.size(); ++i)
                for (size_t j = 0; j < t90.load.size(); ++j) {
                    double slew = t90.slew[i], load = t90.load[j];
                    double crossing = char_ramp_start + slew / 0.6 / 2 + t90.at(i, j);
                    EXPECT_GT(grid_stop(slew, load, t90.load.back(), limit), crossing)
                        << arc.key.name() << " at " << slew * 1e12 << " ps, " << load * 1e15 << " fF";
                }
        }
    }
    EXPECT_GE(files, 2u);
    EXPECT_NE(error_of([] { grid_stop(1e-9, 1e-15, 0, 5e-9); }).find("no transient stop"), std::string::npos);
    EXPECT_NE(error_of([] { grid_stop(1e-9, 1e-15, 1e-13, 0); }).find("no transient stop"), std::string::npos);
}

// The halving run at the corners of a short load axis on hd buf_8. A rise compared with
// a fall would move the delay by far more than the 0.1% allowed. We cut the slowest
// input to 0.5 ns because its long transients took most of the run time.
TEST(Characterise, HalvingComparesLikeEdges)
{
    CharSetup setup = setup_of(hd_buf);
    setup.header.max_transition = setup.header.physical_to_table_slew(0.5e-9);
    CharOptions options;
    options.runs = fresh_folder("steps");
    options.workers = 2;
    HalvingRun run = halving_run(setup, cell_arcs(hd_buf).front(), {10e-12, 0.5e-9}, 20e-15, options);
    std::cout << "hd buf_8 halving: " << run.worst_change * 1e12 << " ps (" << run.worst_relative * 100 << "%) at "
              << run.worst_at << "\n";
    EXPECT_EQ(run.largest_step, char_step(0.5e-9, 20e-15));
    EXPECT_TRUE(run.passed) << run.worst_at;
    EXPECT_GT(run.worst_change, 0);
}

// A made-up buf_8 whose output is its input ramp. No step moves a figure of it, so every
// comparison ties at 0 and the run names the first: the rise delay at the fast, unloaded corner.
TEST(Characterise, HalvingRunsAtHalfTheStepAndNamesTheFirstTie)
{
    CharSetup setup = setup_of(hd_buf);
    CharOptions options;
    options.runs = fresh_folder("halving-ideal");
    options.workers = 2;
    setup.netlist = options.runs + "/ideal_buffer.spice";
    write_file(setup.netlist, ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\nEfollow X VGND A VGND 1\n.ends\n");
    double fast = setup.header.table_to_physical_slew(10e-12);
    HalvingRun run = halving_run(setup, cell_arcs(hd_buf).front(), {10e-12, 0.5e-9}, 20e-15, options);
    std::cout << "ideal buffer halving: " << run.worst_ratio << " at " << run.worst_at << "; levels "
              << run.level_worst_ratio << " at " << run.level_worst_at << "\n";
    EXPECT_EQ(run.worst_ratio, 0);
    EXPECT_EQ(run.level_worst_ratio, 0);
    char first[120];
    std::snprintf(first, sizeof first, "rise delay, input %.4g ps, load 0 fF, step %.4g ps", fast * 1e12,
                  char_step(fast, 0) * 1e12);
    EXPECT_EQ(run.worst_at, first);
    EXPECT_EQ(run.level_worst_at.rfind("rise level 0.01, input ", 0), 0u) << run.level_worst_at;

    // each deck's steps, and those of its half-step twin
    auto steps_of = [](const std::string& deck) {
        std::string text = read_file(deck);
        size_t at = text.find("set steps = ( ");
        EXPECT_NE(at, std::string::npos) << deck;
        std::istringstream words(text.substr(at + 14, text.find(')', at) - at - 14));
        std::vector<double> steps;
        for (double step; words >> step;)
            steps.push_back(step);
        return steps;
    };
    std::string base = options.runs + "/" + hd_buf + "/halving_A_positive_unate/";
    for (const char* edge : {"rise", "fall"}) {
        bool rise = std::string(edge) == "rise";
        std::vector<double> coarse = steps_of(base + (rise ? "r0" : "r1") + "/halving_" + edge + ".sp");
        std::vector<double> fine = steps_of(base + (rise ? "r2" : "r3") + "/halving_" + edge + "_half.sp");
        ASSERT_EQ(coarse.size(), 4u) << edge;
        ASSERT_EQ(fine.size(), 4u) << edge;
        for (size_t k = 0; k < 4; ++k)
            EXPECT_NEAR(fine[k], coarse[k] / 2, 1e-6 * coarse[k]) << edge << " point " << k + 1;
    }
}

// An infinite stop would leave ngspice running without end.
TEST(Characterise, PointWithoutAFiniteStopFailsBeforeAnyRun)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("bad-points");
    prepare_char_folder(setup, dir);
    ArcSpec arc = cell_arcs(hd_buf).front();
    const CharPoint good{100e-12, 10e-15, 2e-9};
    const double infinity = std::numeric_limits<double>::infinity();
    const double nan = std::nan("");
    const CharPoint bad[] = {{100e-12, 10e-15, infinity}, {100e-12, 10e-15, 0},   {100e-12, 10e-15, -2e-9},
                             {100e-12, 10e-15, nan},      {0, 10e-15, 2e-9},      {infinity, 10e-15, 2e-9},
                             {100e-12, -1e-18, 2e-9},     {100e-12, nan, 2e-9},   {100e-12, 10e-15, 2e-9, 0},
                             {100e-12, 10e-15, 2e-9, nan}, {100e-12, 10e-15, 2e-9, 3e-9}};
    for (const CharPoint& point : bad) {
        std::string error = error_of([&] { simulate_points(setup, arc, 0, Edge::rise, {good, point}, dir, "bad"); });
        EXPECT_NE(error.find(dir + "/bad: point 2 has slew"), std::string::npos) << error;
    }
    EXPECT_FALSE(fs::exists(dir + "/bad.sp"));
}

TEST(Characterise, ShortStopIsRetriedTwiceThenFails)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("retry");
    prepare_char_folder(setup, dir);
    ArcSpec arc = cell_arcs(hd_buf).front();
    CharPoint point{10e-12, 0, 2e-9};
    CharValues full = simulate_points(setup, arc, 0, Edge::rise, {point}, dir, "full")[0];
    double last_time = char_ramp_start + point.slew / 0.6 / 2 + full.level_times.back();

    // two doublings reach the output's crossing of the last level, and just do not
    point.stop = last_time / 4 * 1.05;
    CharValues retried = simulate_points(setup, arc, 0, Edge::rise, {point}, dir, "reached")[0];
    EXPECT_NEAR(retried.delay, full.delay, 1e-3 * full.delay);
    EXPECT_NEAR(retried.t90, full.t90, 1e-3 * full.t90);

    point.stop = last_time / 4 * 0.95;
    std::string error = error_of([&] { simulate_points(setup, arc, 0, Edge::rise, {point}, dir, "short"); });
    EXPECT_NE(error.find("after 2 retries"), std::string::npos) << error;
}

// The 50% and 90% levels are measured at the delay's and t90's own trip voltages, so on
// either edge they must give the same numbers, and the levels must follow each other.
TEST(Characterise, LevelTimesMeetDelayAndT90)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("levels");
    prepare_char_folder(setup, dir);
    ArcSpec arc = cell_arcs(hd_buf).front();
    CharPoint point{100e-12, 50e-15, 4e-9};
    for (Edge edge : {Edge::rise, Edge::fall}) {
        CharValues values = simulate_points(setup, arc, 0, edge, {point}, dir, edge_name(edge))[0];
        ASSERT_EQ(values.level_times.size(), waveform_levels.size());
        size_t half = std::find(waveform_levels.begin(), waveform_levels.end(), 0.5) - waveform_levels.begin();
        size_t ninety = std::find(waveform_levels.begin(), waveform_levels.end(), 0.9) - waveform_levels.begin();
        EXPECT_EQ(values.level_times[half], values.delay) << edge_name(edge);
        EXPECT_EQ(values.level_times[ninety], values.t90) << edge_name(edge);
        for (size_t k = 1; k < values.level_times.size(); ++k)
            EXPECT_GT(values.level_times[k], values.level_times[k - 1]) << edge_name(edge) << " level " << k;
    }
}

// A stop between the 90% and the 98% crossing leaves only the last level missing; the point
// is run again with a longer stop and gives the figures of a run that was long enough.
TEST(Characterise, MissingLastLevelIsRetried)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("levels-retry");
    prepare_char_folder(setup, dir);
    ArcSpec arc = cell_arcs(hd_buf).front();
    CharPoint point{10e-12, 500e-15, 8e-9};
    CharValues full = simulate_points(setup, arc, 0, Edge::fall, {point}, dir, "full")[0];
    double start = char_ramp_start + point.slew / 0.6 / 2;
    point.stop = start + 0.5 * (full.t90 + full.level_times.back());
    CharValues retried = simulate_points(setup, arc, 0, Edge::fall, {point}, dir, "short")[0];
    EXPECT_TRUE(fs::exists(dir + "/short_retry1.sp"));
    EXPECT_EQ(retried.delay, full.delay);
    EXPECT_EQ(retried.t90, full.t90);
    EXPECT_EQ(retried.level_times, full.level_times);
}

TEST(Characterise, DeckTroubleSeparatesSliversFromFailures)
{
    std::vector<CharPoint> points{{1e-10, 0, 2e-9}, {1e-10, 1e-13, 4e-9}};
    auto stopped = [](double time) {
        char line[200];
        std::snprintf(line, sizeof line,
                      "doAnalyses: TRAN:  Timestep too small; time = %.5g, timestep = 3.125e-24: trouble with node "
                      "\"vin#branch\"\n\ntran simulation(s) aborted\n",
                      time);
        return std::string(line);
    };
    std::string first = "char_point = 1\ndelay_1 = 1e-10\n";
    std::string tail = "delay_2 = 2e-10\nError: incomplete or empty netlist\n";

    // at the stop time, and just short of the 1e-4 window
    DeckTrouble trouble = read_deck_trouble(first + "char_point = 2\n" + stopped(4e-9 * (1 - 0.5e-4)) + tail, points);
    EXPECT_TRUE(trouble.points.empty());
    EXPECT_EQ(trouble.slivers, 1u);
    EXPECT_TRUE(trouble.unexplained.empty()) << trouble.unexplained;

    trouble = read_deck_trouble(first + "char_point = 2\n" + stopped(4e-9 * (1 - 2e-4)) + tail, points);
    EXPECT_EQ(trouble.points, (std::set<size_t>{2}));
    EXPECT_EQ(trouble.slivers, 0u);
    EXPECT_TRUE(trouble.unexplained.empty()) << trouble.unexplained;

    // the first point's stop is not the second's
    trouble = read_deck_trouble("char_point = 1\n" + stopped(4e-9) + "char_point = 2\n", points);
    EXPECT_EQ(trouble.points, (std::set<size_t>{1}));

    // a failed measure and the errors it drags along
    trouble = read_deck_trouble(first + "char_point = 2\nError: measure  t50  when(WHEN) : out of interval\n"
                                        " meas tran t50 when v(x)=0.72 rise=1 failed!\nError: &t50: no such variable.\n",
                                points);
    EXPECT_EQ(trouble.points, (std::set<size_t>{2}));
    EXPECT_TRUE(trouble.unexplained.empty()) << trouble.unexplained;

    // anything else
    trouble = read_deck_trouble("Error: unknown model nokit_fet\n" + first, points);
    EXPECT_NE(trouble.unexplained.find("nokit_fet"), std::string::npos);
    trouble = read_deck_trouble(first + "Error: incomplete or empty netlist\n", points);
    EXPECT_NE(trouble.unexplained.find("incomplete"), std::string::npos);
}

// This point's transient ended with "Timestep too small" at its own stop time in a full
// run, and again at twice that stop.
TEST(Characterise, TransientStoppedAtItsStopTimeCounts)
{
    CharSetup setup = setup_of(hdll_buf);
    std::string dir = fresh_folder("sliver");
    prepare_char_folder(setup, dir);
    CharPoint point{2.23425e-09, 3.599e-13, 1.15749927e-08};
    CharValues values = simulate_points(setup, cell_arcs(hdll_buf).front(), 0, Edge::rise, {point}, dir, "sliver")[0];
    EXPECT_NE(read_file(dir + "/sliver.log").find("Timestep too small"), std::string::npos);
    EXPECT_FALSE(fs::exists(dir + "/sliver_retry1.log"));
    EXPECT_GT(values.delay, 0);
    EXPECT_GT(values.t90, values.delay);
}

TEST(Characterise, BrokenNetlistFailsWithoutRetry)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("broken");
    prepare_char_folder(setup, dir);
    std::string text = read_file(setup.netlist);
    size_t at = text.find("sky130_fd_pr__nfet_01v8");
    ASSERT_NE(at, std::string::npos);
    setup.netlist = dir + "/broken.spice";
    write_file(setup.netlist, text.replace(at, 23, "nokit_missing_model_fet"));

    std::string error = error_of([&] {
        simulate_points(setup, cell_arcs(hd_buf).front(), 0, Edge::rise, {{100e-12, 0, 2e-9}}, dir, "broken");
    });
    EXPECT_NE(error.find(dir + "/broken.log"), std::string::npos) << error;
    EXPECT_EQ(error.find("retries"), std::string::npos) << error;
}

// Charge over swing against the small-signal capacitance integrated over the input
// bias: for a quasi-static ramp both are (1/vdd) times the integral of C(v) dv, Miller
// peak at the input stage's trip point included. The AC integral moved by 0.3% between
// 145 and 289 bias points in a trial, so 2% holds the method with room and still
// catches a lost edge, a wrong window or a factor of 2. The rail-only AC average is
// not used because it misses that peak (7.6% low on hd buf_8).
namespace {

void expect_pin_capacitance_agrees_with_ac(const std::string& cell, const std::string& pin)
{
    std::string name = cell + " " + pin;
    CharSetup setup = setup_of(cell);
    std::string dir = fresh_folder("pin-" + cell + "-" + pin);
    prepare_char_folder(setup, dir);
    double charge = pin_capacitance_charge(setup, pin, 100e-12, dir);
    double ac = pin_capacitance_ac(setup, pin, 289, 1e5, dir);
    std::cout << name << ": charge over swing " << charge * 1e15 << " fF, AC over the bias " << ac * 1e15
              << " fF (" << (charge / ac - 1) * 100 << "%)\n";
    EXPECT_GT(charge, 1e-15) << name;
    EXPECT_LT(charge, 50e-15) << name;
    EXPECT_NEAR(charge, ac, 0.02 * ac) << name << ": charge " << charge * 1e15 << " fF, AC " << ac * 1e15 << " fF";
}

}  // namespace

TEST(Characterise, PinCapacitanceAgreesWithAc)
{
    for (const std::string& cell : {hd_buf, hdll_buf})
        expect_pin_capacitance_agrees_with_ac(cell, "A");
}

// Two pins of each new cell, the others at the levels of the pin's first arc: B = 0 for
// xor2_1 A, A = 0 for B, S = 0 and A1 = 0 for mux2_1 A0, A0 = 0 and A1 = 1 for S. The
// misses' AC integral moved with the bias count and with the frequency in a trial (hd
// xor2_1 B: 4.060 fF at 289 points and 3.985 fF at 577, 4.006 fF at 1 kHz and 3.728 fF at
// 10 MHz), while the charge stayed within 0.05% from a 100 ps to a 1 ns ramp.
TEST(Characterise, NewCellPinCapacitanceAgreesWithAc)
{
    std::string misses;
    for (const std::string library : {"hd", "hdll"})
        for (const auto& [kind, pin] : {std::pair<std::string, std::string>{"xor2_1", "A"}, {"xor2_1", "B"},
                                        {"mux2_1", "A0"}, {"mux2_1", "S"}}) {
            std::string cell = "sky130_fd_sc_" + library + "__" + kind;
            CharSetup setup = setup_of(cell);
            std::string dir = fresh_folder("pin-" + cell + "-" + pin);
            prepare_char_folder(setup, dir);
            double charge = pin_capacitance_charge(setup, pin, 100e-12, dir);
            double ac = pin_capacitance_ac(setup, pin, 289, 1e5, dir);
            std::cout << cell << " " << pin << ": charge over swing " << charge * 1e15 << " fF, AC over the bias "
                      << ac * 1e15 << " fF\n";
            EXPECT_GT(charge, 1e-15) << cell;
            EXPECT_LT(charge, 50e-15) << cell;
            if (!(std::abs(charge - ac) <= 0.02 * ac)) {
                char line[120];
                std::snprintf(line, sizeof line, "%s %s %s %+.1f%%", library.c_str(), kind.c_str(), pin.c_str(),
                              (charge / ac - 1) * 100);
                misses += (misses.empty() ? "" : "; ") + std::string(line);
            }
        }
    if (!misses.empty())
        misses += " (charge over swing against the AC integral, bound 2%)";
    MET_OR_LISTED(misses);
}

// B1 of o21ai_2 and a21oi_2, A1 and A2 at the first side state of the B1 arc (A1 = 1 and
// A2 = 0 for o21ai_2, both 0 for a21oi_2), so that Y switches with B1.
TEST(Characterise, OaiAoiPinCapacitanceAgreesWithAc)
{
    for (const std::string cell : {"sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hdll__o21ai_2", "sky130_fd_sc_hd__a21oi_2"})
        expect_pin_capacitance_agrees_with_ac(cell, "B1");
}

// Hand calculation on a made-up buf_8 whose pin A holds 4 fF to ground and 1 fF to the
// supply: 5 fF at every bias, so the two ends of the swing are enough.
TEST(Characterise, AcCapacitanceFromTheTwoEndsOfTheSwing)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("pin-ac-two-biases");
    prepare_char_folder(setup, dir);
    setup.netlist = dir + "/made_up.spice";
    write_file(setup.netlist, ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\n"
                              "Cground A VGND 4f\nCsupply A VPWR 1f\nRoutput X VGND 1k\n.ends\n");
    EXPECT_NEAR(pin_capacitance_ac(setup, "A", 2, 1e5, dir), 5e-15, 1e-6 * 5e-15);
    EXPECT_ERROR_HAS(pin_capacitance_ac(setup, "A", 1, 1e5, dir), "at least 2 bias points");
}

// Hand calculation on a made-up buf_8 whose output holds 10 fF to ground, 1 fF to the static
// input and 2 kohm to ground: 11 fF in both states, the resistor's current cancelling between
// the two rates. The real cell gives a few fF in each state.
TEST(Characterise, OutputCapacitanceOverTheSwingHandCalculation)
{
    CharSetup setup = setup_of(hd_buf);
    std::string dir = fresh_folder("output-capacitance");
    prepare_char_folder(setup, dir);
    OutputCapacitance real = output_capacitance_swing(setup, "X", dir);
    std::cout << hd_buf << " X: " << real.low * 1e15 << " fF driven low, " << real.high * 1e15 << " fF driven high\n";
    EXPECT_GT(real.low, 2e-15);
    EXPECT_LT(real.high, 30e-15);

    setup.netlist = dir + "/made_up.spice";
    write_file(setup.netlist, ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\n"
                              "Cground X VGND 10f\nCinput X A 1f\nRground X VGND 2k\n.ends\n");
    OutputCapacitance known = output_capacitance_swing(setup, "X", dir);
    EXPECT_NEAR(known.low, 11e-15, 0.002 * 11e-15);
    EXPECT_NEAR(known.high, 11e-15, 0.002 * 11e-15);
}

TEST(Characterise, StepFrom200To400PsHoldsAgainstAnEighthOfIt)
{
    struct Probe {
        std::string cell;
        std::string state;
        double slew;
        double load;
        double load_end;
    };
    const Probe probes[] = {{"sky130_fd_sc_hd__o21ai_2", "A1&!A2", 215e-12, 0, 326e-15},
                            {"sky130_fd_sc_hd__o21ai_2", "A1&!A2", 410e-12, 0, 326e-15},
                            {"sky130_fd_sc_hd__a21oi_2", "A1&!A2", 210e-12, 0, 144e-15},
                            {"sky130_fd_sc_hd__a21oi_2", "A1&!A2", 289.7e-12, 0, 144e-15},
                            {"sky130_fd_sc_hd__a21oi_2", "A1&!A2", 400e-12, 2e-15, 144e-15},
                            {"sky130_fd_sc_hd__a21oi_2", "A1&!A2", 410e-12, 0, 144e-15}};
    std::string misses;
    for (const Probe& probe : probes) {
        CharSetup setup = setup_of(probe.cell);
        const ArcSpec* b1 = nullptr;
        std::vector<ArcSpec> arcs = cell_arcs(probe.cell);
        for (const ArcSpec& arc : arcs)
            if (arc.related_pin == "B1")
                b1 = &arc;
        ASSERT_NE(b1, nullptr) << probe.cell;
        size_t state = 0;
        while (state < b1->states.size() && levels_text(b1->states[state]) != probe.state)
            ++state;
        ASSERT_LT(state, b1->states.size()) << probe.cell << " has no state " << probe.state;

        double step = char_step(probe.slew, probe.load);
        double limit = setup.header.table_to_physical_slew(setup.header.max_transition);
        double stop = grid_stop(probe.slew, probe.load, probe.load_end, limit);
        std::string dir = fresh_folder("step-200-to-400-" + probe.cell + "-" + std::to_string(probe.slew) + "-" +
                                       std::to_string(probe.load));
        prepare_char_folder(setup, dir);
        CharValues coarse = simulate_points(setup, *b1, state, Edge::fall, {{probe.slew, probe.load, stop, step}}, dir,
                                            "rule")[0];
        CharValues fine = simulate_points(setup, *b1, state, Edge::fall, {{probe.slew, probe.load, stop, step / 8}}, dir,
                                          "eighth")[0];
        const std::pair<const char*, double CharValues::*> figures[] = {
            {"delay", &CharValues::delay}, {"transition", &CharValues::transition}, {"t90", &CharValues::t90}};
        for (const auto& [name, member] : figures) {
            double ratio = halving_ratio(coarse.*member, fine.*member);
            std::cout << probe.cell << " B1 fall " << name << " at " << probe.slew * 1e12 << " ps, "
                      << probe.load * 1e15 << " fF: "
                      << coarse.*member * 1e12 << " ps against " << fine.*member * 1e12 << " ps, " << ratio
                      << " of the allowance\n";
            if (ratio > 1) {
                char line[160];
                std::snprintf(line, sizeof line, "%s B1 fall %s at %.1f ps, %.1f fF: %.4f against %.4f ps (%.2f)",
                              probe.cell.c_str(), name, probe.slew * 1e12, probe.load * 1e15, coarse.*member * 1e12,
                              fine.*member * 1e12, ratio);
                misses += (misses.empty() ? "" : "; ") + std::string(line);
            }
        }
    }
    MET_OR_LISTED(misses);
}

// A cell's tables must hold exactly the arcs that cell_arcs defines.
TEST(Characterise, CellTablesHoldEveryArcAndNoOther)
{
    const std::string cell = "sky130_fd_sc_hd__xor2_1";
    KitHeader header = load_kit_header("sky130", "hd", corner);
    std::string dir = fresh_folder("cell-tables");
    for (const auto& entry : fs::directory_iterator(root + "/data/char/" + corner))
        if (entry.path().filename().string().rfind(cell + ".", 0) == 0)
            fs::copy_file(entry.path(), dir + "/" + entry.path().filename().string());
    EXPECT_EQ(read_cell_tables(dir, cell, header).arcs.size(), 8u);

    fs::remove(dir + "/" + cell + ".B.negative_unate.csv");
    EXPECT_NE(error_of([&] { read_cell_tables(dir, cell, header); })
                  .find(dir + "/" + cell + ".B.negative_unate.csv: no tables of " + cell + "/B/X/negative_unate[A]/rise"),
              std::string::npos);

    // an arc of no definition, in a file of its own
    CellChar extra = read_char_csv(dir + "/" + cell + ".A.positive_unate.csv", header);
    for (ArcTables& arc : extra.arcs)
        arc.key.related_pin = "C";
    extra.pin_cap = {{"C", 1e-15}};
    fs::copy_file(root + "/data/char/" + corner + "/" + cell + ".B.negative_unate.csv",
                  dir + "/" + cell + ".B.negative_unate.csv");
    write_char_csv(dir + "/" + cell + ".C.positive_unate.csv", extra, header, "test");
    EXPECT_NE(error_of([&] { read_cell_tables(dir, cell, header); }).find("is not an arc of " + cell),
              std::string::npos);
}

// The transition and t90 tables of an arc share its delay table's axes.
TEST(Characterise, TablesOfOneArcShareTheirAxes)
{
    const std::string cell = "sky130_fd_sc_hd__xor2_1";
    KitHeader header = load_kit_header("sky130", "hd", corner);
    std::string dir = fresh_folder("shared-axes");
    std::string name = cell + ".A.positive_unate.csv";
    std::istringstream lines(read_file(root + "/data/char/" + corner + "/" + name));
    std::string text, line;
    while (std::getline(lines, line))
        if (line.rfind("fall_transition,A,X,positive_unate,!B,0.01,", 0) != 0)
            text += line + "\n";
    write_file(dir + "/" + name, text);
    EXPECT_NE(error_of([&] { read_char_csv(dir + "/" + name, header); }).find("do not share the axes"),
              std::string::npos);
}

namespace {

// buf_8-like cell, both edges, 2 by 2 tables with every corner different
CellChar two_by_two()
{
    CellChar cell;
    cell.cell = hd_buf;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        ArcTables arc;
        arc.key = {hd_buf, "A", "X", Sense::positive, "", edge};
        for (Table2D* table : {&arc.delay, &arc.transition, &arc.t90}) {
            table->slew = {10e-12, 1e-9};
            table->load = {0, 100e-15};
        }
        arc.delay.value = {100e-12, 300e-12, 200e-12, 700e-12};
        arc.transition.value = {20e-12, 80e-12, 60e-12, 90e-12};
        arc.t90.value = {150e-12, 450e-12, 250e-12, 950e-12};
        cell.arcs.push_back(arc);
    }
    return cell;
}

}  // namespace

TEST(Characterise, CompareTablesCountsChangesPastTheAllowance)
{
    CellChar reference = two_by_two();
    TableChange same = compare_tables(reference, reference);
    EXPECT_EQ(same.figures, 24u);
    EXPECT_EQ(same.over, 0u);
    EXPECT_EQ(same.worst_ratio, 0);

    // 700 ps: 0.1% is 0.7 ps; just past and just under, in both orders
    CellChar other = reference;
    other.arcs[1].delay.value[3] = 700e-12 * (1 + 1.002e-3);
    TableChange past = compare_tables(reference, other);
    EXPECT_EQ(past.over, 1u);
    EXPECT_GT(past.worst_ratio, 1);
    EXPECT_NE(past.worst_at.find("/fall delay at 1000 ps, 100 fF"), std::string::npos) << past.worst_at;
    EXPECT_EQ(compare_tables(other, reference).over, 1u);
    other.arcs[1].delay.value[3] = 700e-12 * (1 + 0.998e-3);
    EXPECT_EQ(compare_tables(reference, other).over, 0u);
    EXPECT_EQ(compare_tables(other, reference).over, 0u);

    // 20 ps: 0.1 ps governs
    other = reference;
    other.arcs[0].transition.value[0] = 20.1001e-12;
    EXPECT_EQ(compare_tables(reference, other).over, 1u);
    other.arcs[0].transition.value[0] = 20.0999e-12;
    EXPECT_EQ(compare_tables(reference, other).over, 0u);

    // the worst of two unequal changes, in either place
    other = reference;
    other.arcs[0].t90.value[1] = 450e-12 + 0.2e-12;
    other.arcs[1].t90.value[2] = 250e-12 + 0.1e-12;
    EXPECT_NE(compare_tables(reference, other).worst_at.find("/rise t90 at 10 ps, 100 fF"), std::string::npos);
    other.arcs[0].t90.value[1] = 450e-12 + 0.1e-12;
    other.arcs[1].t90.value[2] = 250e-12 + 0.2e-12;
    EXPECT_NE(compare_tables(reference, other).worst_at.find("/fall t90 at 1000 ps, 0 fF"), std::string::npos);
}

namespace {

// The levels of two_by_two: the delay scaled by 0.3 + 1.4 level
CellChar two_by_two_with_levels()
{
    CellChar cell = two_by_two();
    for (ArcTables& arc : cell.arcs) {
        arc.levels = waveform_levels;
        for (double level : waveform_levels) {
            Table2D table = arc.delay;
            for (double& value : table.value)
                value *= 0.3 + 1.4 * level;
            arc.level_time.push_back(table);
        }
    }
    cell.output_cap = {{"X", 11e-15}};
    return cell;
}

}  // namespace

TEST(Characterise, CompareTablesHoldsLevelsAndOutputCapacitance)
{
    CellChar reference = two_by_two_with_levels();
    TableChange same = compare_tables(reference, reference);
    EXPECT_TRUE(same.levels_compared);
    EXPECT_EQ(same.levels.figures, 2u * 4 * 14);
    EXPECT_EQ(same.levels.changed, 0u);
    EXPECT_EQ(same.output_cap.figures, 1u);

    // level 0.98 of the fall at 1 ns and 100 fF: 700 x 1.672 = 1170.4 ps, 0.1% is 1.1704 ps
    CellChar other = reference;
    other.arcs[1].level_time.back().value[3] += 1.18e-12;
    TableChange past = compare_tables(reference, other);
    EXPECT_EQ(past.over, 0u);
    EXPECT_EQ(past.levels.changed, 1u);
    EXPECT_EQ(past.levels.over, 1u);
    EXPECT_NE(past.levels.worst_at.find("/fall level 0.98 at 1000 ps, 100 fF"), std::string::npos)
        << past.levels.worst_at;
    other.arcs[1].level_time.back().value[3] -= 0.02e-12;
    EXPECT_EQ(compare_tables(reference, other).levels.over, 0u);

    // 0.1% of 11 fF
    other = reference;
    other.output_cap[0].second = 11.012e-15;
    EXPECT_EQ(compare_tables(reference, other).output_cap.over, 1u);
    other.output_cap[0].second = 11.01e-15;
    EXPECT_EQ(compare_tables(reference, other).output_cap.over, 0u);

    // older tables on either side leave the levels out
    EXPECT_FALSE(compare_tables(two_by_two(), reference).levels_compared);
    EXPECT_FALSE(compare_tables(reference, two_by_two()).levels_compared);
    EXPECT_EQ(compare_tables(two_by_two(), reference).figures, 24u);

    other = reference;
    other.arcs[0].levels.back() = 0.99;
    EXPECT_NE(error_of([&] { compare_tables(reference, other); }).find("different levels"), std::string::npos);
}

TEST(Characterise, CompareTablesWantsTheSameArcsAndAxes)
{
    CellChar reference = two_by_two();
    CellChar other = reference;
    other.arcs[1].t90.load = {0, 90e-15};
    EXPECT_NE(error_of([&] { compare_tables(reference, other); }).find("t90 tables have different axes"),
              std::string::npos);
    other = reference;
    other.arcs.pop_back();
    EXPECT_NE(error_of([&] { compare_tables(reference, other); }).find("1 arc-edges against 2"), std::string::npos);
    other = reference;
    other.arcs[1].key.when = "B";
    EXPECT_NE(error_of([&] { compare_tables(reference, other); }).find("no arc from A"), std::string::npos);
    CellChar empty;
    empty.cell = hd_buf;
    EXPECT_NE(error_of([&] { compare_tables(empty, empty); }).find("no table to compare"), std::string::npos);
}
