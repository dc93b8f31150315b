#include <gtest/gtest.h>

#include <sstream>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <map>
#include <vector>

#include "support.hpp"
#include "exact_ladder.hpp"
#include "error.hpp"
#include "pimodel.hpp"
#include "reference.hpp"
#include "spice.hpp"

using numpisheet::testing::error_of;

using namespace numpisheet;
namespace fs = std::filesystem;

namespace {

const std::string root = NUMPISHEET_ROOT;
const std::string cases = root + "/tests/cases/reference/";

// left in place after the run, so the deck and log can be read
std::string run_folder(const std::string& name)
{
    std::string dir = root + "/build/ref-unit/" + name;
    fs::remove_all(dir);
    prepare_run_folder(dir);
    return dir;
}

ArcKey arc_of(const std::string& cell, Edge edge, Sense sense = Sense::positive)
{
    ArcKey arc;
    arc.cell = cell;
    arc.related_pin = "A";
    arc.pin = "X";
    arc.sense = sense;
    arc.edge = edge;
    return arc;
}

Tree single_wire(double r, double c, double sink_c)
{
    Tree tree;
    tree.name = "single_wire";
    tree.set = "fit";
    tree.node_count = 2;
    tree.wires = {{0, 1, "met1", 100, r, c}};
    tree.sinks = {{1, "open", sink_c}};
    tree.slews = {1e-10};
    return tree;
}

Tree lumped_tree(double c)
{
    Tree tree;
    tree.name = "lumped";
    tree.set = "fit";
    tree.node_count = 1;
    tree.sinks = {{0, "load", c}};
    tree.slews = {1e-10};
    return tree;
}

// linear stand-in driver, no kit models
RefSetup resistor_setup()
{
    RefSetup setup;
    setup.netlist_file = cases + "resistor_driver.spice";
    setup.vdd = 1.44;
    return setup;
}

}  // namespace

// deck text

TEST(ReferenceDeck, EdgesFollowTheSense)
{
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    Pi pi = reduce_tree(tree).at(0);
    RefSetup setup = resistor_setup();

    RefPoint point{arc_of("rdriver", Edge::fall), &tree, 1e-10, ""};
    std::string falling = reference_deck(point, pi, setup);
    EXPECT_EQ(falling.rfind("* numpisheet reference: rdriver ", 0), 0u);
    EXPECT_NE(falling.find("PWL(0 1.44 1e-10 1.44"), std::string::npos);
    EXPECT_NE(falling.find("meas tran t_in when v(in)=0.72 fall=1"), std::string::npos);
    EXPECT_NE(falling.find("meas tran t_tree when v(n0)=0.72 fall=1"), std::string::npos);

    point.arc = arc_of("rdriver", Edge::rise, Sense::negative);
    std::string inverted = reference_deck(point, pi, setup);
    EXPECT_NE(inverted.find("meas tran t_in when v(in)=0.72 fall=1"), std::string::npos);
    EXPECT_NE(inverted.find("meas tran t_tree when v(n0)=0.72 rise=1"), std::string::npos);
    EXPECT_EQ(inverted.find("{{"), std::string::npos);
}

// A weak driver needs a longer run than the 5 kohm that a point without table t90 assumes.
TEST(ReferenceDeck, StopFollowsTheDriverT90)
{
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    Pi pi = reduce_tree(tree).at(0);
    RefSetup setup = resistor_setup();
    auto stop_of = [&](const RefPoint& point) {
        std::string deck = reference_deck(point, pi, setup);
        size_t at = deck.find("\ntran ");
        EXPECT_NE(at, std::string::npos);
        std::istringstream line(deck.substr(at + 6));
        std::string step, stop;
        line >> step >> stop;
        return std::strtod(stop.c_str(), nullptr);
    };
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 1e-10, ""};
    double assumed = stop_of(point);
    point.driver_t90 = 10e-9;
    double driven = stop_of(point);
    // 2.5 times the difference between 10 ns and 5 kohm x 101 fF
    EXPECT_NEAR(driven - assumed, 2.5 * (10e-9 - 5e3 * 101e-15), 1e-12);
}

// A trunk of 300 ohm and 40 fF, then a met1 branch of 1500 ohm and 60 fF to "far" (5 fF) and a
// li1 stub of 2500 ohm and 5 fF to "stub" (3 fF), with "near" (2 fF) on the driver pin
Tree branched_tree(double slew)
{
    Tree tree;
    tree.name = "branched";
    tree.set = "fit";
    tree.node_count = 4;
    tree.wires = {{0, 1, "met1", 300, 300, 40e-15}, {1, 2, "met1", 500, 1500, 60e-15}, {1, 3, "li1", 20, 2500, 5e-15}};
    tree.sinks = {{2, "far", 5e-15}, {3, "stub", 3e-15}, {0, "near", 2e-15}};
    tree.slews = {slew};
    return tree;
}

// Hand calculation of the estimated stop, 100 ps + ramp + 2.5 (t90 + Elmore) + 0.5 ns. Below
// node 1 hang 60 + 5 + 5 + 3 = 73 fF, so the Elmore delay is 300 (20 + 73) fF = 27.9 ps at
// node 1, 27.9 + 1500 (30 + 5) fF = 80.4 ps at node 2 and 27.9 + 2500 (2.5 + 3) fF = 41.65 ps
// at node 3. A 60 ps slew is a 100 ps ramp and the t90 is 1 ns:
// 0.2 + 2.5 (1 + 0.0804) + 0.5 = 3.401 ns.
TEST(ReferenceDeck, StopCoversTheLargestElmoreDelay)
{
    Tree tree = branched_tree(60e-12);
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 60e-12, "", 1e-9};
    std::string deck = reference_deck(point, reduce_tree(tree).at(0), resistor_setup());
    size_t at = deck.find("\ntran ");
    ASSERT_NE(at, std::string::npos);
    std::istringstream line(deck.substr(at + 6));
    std::string step, stop;
    line >> step >> stop;
    EXPECT_NEAR(std::stod(stop), 3.401e-9, 1e-18) << stop;
}

// At 1.44 V the 20% and 80% trips are 0.288 and 1.152 V, and a 60 ps 20-80 slew is a ramp
// of 60 / 0.6 = 100 ps from 100 to 200 ps.
TEST(ReferenceDeck, SlewTripsAtTwentyAndEightyPercent)
{
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 60e-12, ""};
    std::string deck = reference_deck(point, reduce_tree(tree).at(0), resistor_setup());
    for (const char* text : {"Vin in 0 PWL(0 0 1e-10 0 2e-10 1.44)", "meas tran t_tree_low when v(n0)=0.288 rise=1",
                             "meas tran t_tree_high when v(n0)=1.152 rise=1",
                             "meas tran t_sink_low_0 when v(n1)=0.288 rise=1",
                             "meas tran t_sink_high_0 when v(n1)=1.152 rise=1"})
        EXPECT_NE(deck.find(text), std::string::npos) << text;
}

TEST(ReferenceDeck, LadderCarriesTheWireTotals)
{
    Tree tree = single_wire(1e3, 100e-15, 2e-15);
    RefSetup setup = resistor_setup();
    setup.sections_per_wire = 7;
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 1e-10, ""};
    std::string deck = reference_deck(point, reduce_tree(tree).at(0), setup);

    double r = 0;
    double c = 0;
    int resistors = 0;
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, a, b, value;
        words >> name >> a >> b >> value;
        if (name.rfind("Rw", 0) == 0) {
            r += std::stod(value);
            ++resistors;
        } else if (name.rfind("Ct", 0) == 0) {
            c += std::stod(value);
        }
    }
    EXPECT_EQ(resistors, 7);
    EXPECT_NEAR(r, 1e3, 1e-6);
    EXPECT_NEAR(c, 102e-15, 1e-21);
}

TEST(ReferenceDeck, SideInputsFollowWhen)
{
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    RefSetup setup = resistor_setup();
    setup.netlist_file = cases + "side_input_driver.spice";
    RefPoint point{arc_of("rside", Edge::rise), &tree, 1e-10, ""};

    point.arc.when = "!B";
    EXPECT_NE(reference_deck(point, reduce_tree(tree).at(0), setup).find("Xtree in 0 0 0 vpwr vpwr n0 rside"),
              std::string::npos);
    point.arc.when = "B";
    EXPECT_NE(reference_deck(point, reduce_tree(tree).at(0), setup).find("Xtree in vpwr 0 0 vpwr vpwr n0 rside"),
              std::string::npos);
    point.arc.when = "";
    std::string message = error_of([&] { reference_deck(point, reduce_tree(tree).at(0), setup); });
    EXPECT_NE(message.find("port B"), std::string::npos) << message;
    point.arc.when = "B|!B";
    EXPECT_THROW(reference_deck(point, reduce_tree(tree).at(0), setup), Error);
}

TEST(ReferenceDeck, SideStateHoldsTheOtherDataInput)
{
    // ports of rmux: A0 A1 S VGND VNB VPB VPWR X
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    Pi pi = reduce_tree(tree).at(0);
    RefSetup setup = resistor_setup();
    setup.netlist_file = cases + "mux_driver.spice";
    RefPoint point{arc_of("rmux", Edge::rise), &tree, 1e-10, "A1"};
    point.arc.related_pin = "A0";
    point.arc.when = "!S";

    std::string high = reference_deck(point, pi, setup);
    EXPECT_NE(high.find("Xtree in vpwr 0 0 0 vpwr vpwr n0 rmux"), std::string::npos) << high;
    EXPECT_NE(high.find("Xpi in vpwr 0 0 0 vpwr vpwr pi0 rmux"), std::string::npos);
    EXPECT_NE(high.find("Xlumped in vpwr 0 0 0 vpwr vpwr lumped rmux"), std::string::npos);
    point.held = "!A1";
    EXPECT_NE(reference_deck(point, pi, setup).find("Xtree in 0 0 0 0 vpwr vpwr n0 rmux"), std::string::npos);

    // a side input left without a level, a state against when, and a level of no input
    point.held = "";
    EXPECT_ERROR_HAS(reference_deck(point, pi, setup), "port A1 is neither", "when '!S'");
    point.held = "A1&S";
    EXPECT_ERROR_HAS(reference_deck(point, pi, setup), "side state 'A1&S' contradicts when '!S' on pin S");
    point.held = "A1&B";
    EXPECT_ERROR_HAS(reference_deck(point, pi, setup), "side level B names no other input");
    point.held = "A0&A1";
    EXPECT_ERROR_HAS(reference_deck(point, pi, setup), "side level A0 names no other input");
    point.held = "!";
    EXPECT_ERROR_HAS(reference_deck(point, pi, setup), "a '!' names no pin");
}

TEST(ReferenceDeck, GarbledTemplateNamesTheFile)
{
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    RefSetup setup = resistor_setup();
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 1e-10, ""};
    std::string dir = run_folder("template");
    std::string original = read_file(root + "/decks/tree_ref.sp");

    setup.deck_template = dir + "/no_tree.sp";
    std::string without = original;
    without.replace(without.find("{{TREE_NETLIST}}"), 16, "");
    write_file(setup.deck_template, without);
    std::string message = error_of([&] { reference_deck(point, reduce_tree(tree).at(0), setup); });
    EXPECT_NE(message.find(setup.deck_template), std::string::npos) << message;
    EXPECT_NE(message.find("TREE_NETLIST"), std::string::npos) << message;

    setup.deck_template = dir + "/unknown.sp";
    write_file(setup.deck_template, original + "* {{SPARE}}\n");
    message = error_of([&] { reference_deck(point, reduce_tree(tree).at(0), setup); });
    EXPECT_NE(message.find(setup.deck_template + " line "), std::string::npos) << message;
    EXPECT_NE(message.find("{{SPARE}}"), std::string::npos) << message;

    setup.deck_template = dir + "/absent.sp";
    message = error_of([&] { reference_deck(point, reduce_tree(tree).at(0), setup); });
    EXPECT_NE(message.find("absent.sp"), std::string::npos) << message;
}

TEST(ReferenceDeck, NetlistWithoutTheDriverFails)
{
    Tree tree = single_wire(1e3, 100e-15, 1e-15);
    RefSetup setup = resistor_setup();
    RefPoint point{arc_of("sky130_fd_sc_hd__buf_8", Edge::rise), &tree, 1e-10, ""};
    std::string message = error_of([&] { run_reference(point, reduce_tree(tree).at(0), setup, run_folder("nodriver")); });
    EXPECT_NE(message.find("resistor_driver.spice"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd__buf_8"), std::string::npos) << message;
}

// runs with the linear driver

TEST(ReferenceRun, OpenWireMatchesElmore)
{
    // Hand calculation. A 1 kohm driver R_d feeds an open wire of R = 1 kohm and C = 100 fF.
    // Under a linear ramp much slower than the circuit, each node lags the input by its
    // Elmore delay: the driver pin by R_d C = 1e3 * 100e-15 = 100 ps, and the far end the
    // pin by R C / 2 = 1e3 * 100e-15 / 2 = 50 ps. The ramp is 10 ns (20-80 slew 6 ns), so
    // its midpoint comes 5 ns after the start, at least 25 times the slowest time constant,
    // which is below (R_d + R) C = 200 ps. A pi-section ladder keeps the Elmore delay of the
    // line exactly: with N sections the far end sees sum_k (R/N)(C - (k - 1/2) C/N) = R C / 2.
    Tree tree = single_wire(1e3, 100e-15, 0);
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 6e-9, ""};
    RefResult result = run_reference(point, reduce_tree(tree).at(0), resistor_setup(), run_folder("elmore"));

    ASSERT_EQ(result.sink_delay.size(), 1u);
    std::printf("open wire: sink delay %.6g s, driver delay %.6g s, pi %.6g s, ceff %.6g F\n",
                result.sink_delay[0], result.tree_delay, result.pi_delay, result.ceff);
    EXPECT_NEAR(result.sink_delay[0], 50e-12, 50e-12 * 1e-3);
    EXPECT_NEAR(result.tree_delay, 100e-12, 100e-12 * 1e-3);
    EXPECT_NEAR(result.pi_delay, 100e-12, 100e-12 * 1e-3);
    EXPECT_NEAR(result.ceff, 100e-15, 100e-15 * 1e-3);
}

// Second simulation of the deck's sink figures: the 1 kohm driver on a branched tree, with
// the same 20 pi-sections a wire, solved exactly from its eigenmodes.
TEST(ReferenceRun, SinkFiguresMatchAnExactLadder)
{
    Tree tree = branched_tree(50e-12);
    const double slew = 50e-12, tr = slew / 0.6;
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, slew, ""};
    RefResult result = run_reference(point, reduce_tree(tree).at(0), resistor_setup(), run_folder("branched"));

    numpisheet::testing::ExactLadder ladder(tree, 1e3, 20);
    auto at = [&](int node, double vth) { return ladder.crossing(node, vth, tr, 0.1e-12); };
    double pin = at(0, 0.5);
    EXPECT_NEAR(result.tree_delay, pin - 0.5 * tr, 0.02e-12);
    EXPECT_NEAR(result.tree_slew, at(0, 0.8) - at(0, 0.2), 0.02e-12);
    ASSERT_EQ(result.sink_delay.size(), 3u);
    const int nodes[] = {2, 3, 0};
    for (size_t k = 0; k < 3; ++k) {
        double delay = at(nodes[k], 0.5) - pin;
        double slew_k = at(nodes[k], 0.8) - at(nodes[k], 0.2);
        std::printf("sink %zu: delay %.4f ps (exact %.4f), slew %.4f ps (exact %.4f)\n", k,
                    result.sink_delay[k] * 1e12, delay * 1e12, result.sink_slew[k] * 1e12, slew_k * 1e12);
        EXPECT_NEAR(result.sink_delay[k], delay, 0.02e-12) << k;
        EXPECT_NEAR(result.sink_slew[k], slew_k, 0.02e-12) << k;
    }
    EXPECT_GT(result.sink_delay[0], 50e-12);
    EXPECT_GT(result.sink_slew[0], result.tree_slew);
}

// Hand calculation. The 1 kohm driver on one 100 fF capacitor, tau = 100 ps, behind a 1.2 ps
// slew (a 2 ps ramp). Once the ramp has ended the pin is 1 - K exp(-t / tau) for a constant K,
// so any two crossings lie tau ln((1 - low) / (1 - high)) apart: 20-80 is tau ln 4 = 138.63 ps
// whatever K is. The 20% crossing comes about 22 ps after the start, well past the ramp's end.
// An ideal ramp would not do here, since its 20-80 is the slew whatever trips the deck used
// to build it.
TEST(ReferenceRun, SlewOfOneCapacitorIsTauLnFour)
{
    Tree tree = lumped_tree(100e-15);
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 1.2e-12, ""};
    RefResult result = run_reference(point, reduce_tree(tree).at(0), resistor_setup(), run_folder("tau_ln4"));
    double expected = 1e3 * 100e-15 * std::log(4.0);
    std::printf("one capacitor: driver slew %.6g s, sink slew %.6g s, tau ln 4 %.6g s\n", result.tree_slew,
                result.sink_slew.at(0), expected);
    EXPECT_NEAR(result.tree_slew, expected, 1e-3 * expected);
    EXPECT_NEAR(result.sink_slew.at(0), expected, 1e-3 * expected);
}

TEST(ReferenceRun, ShortStopFailsAfterItsRetries)
{
    Tree tree = single_wire(1e3, 100e-15, 0);
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 6e-9, ""};
    RefSetup setup = resistor_setup();
    // the ramp starts at 100 ps, so 40 ps and its one doubling see no crossing
    setup.stop_time = 40e-12;
    setup.stop_retries = 1;
    std::string message = error_of([&] { run_reference(point, reduce_tree(tree).at(0), setup, run_folder("short")); });
    EXPECT_NE(message.find("failed"), std::string::npos) << message;
    EXPECT_NE(message.find("after 1 longer stops"), std::string::npos) << message;
    EXPECT_NE(message.find("rdriver/A/X"), std::string::npos) << message;

    // a stop that covers the edge after two doublings
    setup.stop_time = 3e-9;
    setup.stop_retries = 2;
    RefResult result = run_reference(point, reduce_tree(tree).at(0), setup, run_folder("retried"));
    EXPECT_NEAR(result.sink_delay[0], 50e-12, 50e-12 * 1e-3);
}

TEST(ReferenceRun, SecantOutOfRunsIsAnError)
{
    // a 10 kohm wire behind a 1 kohm driver shields most of its 100 fF from a fast edge
    Tree tree = single_wire(10e3, 100e-15, 0);
    RefPoint point{arc_of("rdriver", Edge::rise), &tree, 20e-12, ""};
    RefSetup setup = resistor_setup();
    setup.max_secant_runs = 2;
    std::string message = error_of([&] { run_reference(point, reduce_tree(tree).at(0), setup, run_folder("secant")); });
    EXPECT_NE(message.find("within 2 runs"), std::string::npos) << message;

    setup.max_secant_runs = 12;
    RefResult result = run_reference(point, reduce_tree(tree).at(0), setup, run_folder("secant12"));
    EXPECT_LT(result.ceff, 0.9 * tree.total_c());
    EXPECT_GT(result.secant_runs, 2);
    EXPECT_LE(result.secant_runs, 12);
}

// the kit's buf_8 on a small met1 tree

TEST(ReferenceRun, SecantCeffReproducesTheTreeDelay)
{
    std::string cell = "sky130_fd_sc_hd__buf_8";
    std::string netlist = root + "/build/extracted/" + cell + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing: run signoff extract first";

    // upper-case letters in the path, as signoff's run folders have
    std::string dir = run_folder("buf8_ss_n40C_1v44");
    RefSetup setup;
    setup.netlist_file = netlist;
    setup.vdd = 1.44;
    setup.header_file = dir + "/header.spice";
    write_file(setup.header_file, model_header_text("sky130", {"ss_n40C_1v44", "ss", 1.44, -40}));

    // 600 um of met1 (0.892857 ohm/um, 84.743 aF/um) to two sinks of 2.3 fF
    Tree tree;
    tree.name = "met1_small";
    tree.set = "fit";
    tree.node_count = 4;
    tree.wires = {{0, 1, "met1", 300, 267.857, 25.4229e-15},
                  {1, 2, "met1", 200, 178.571, 16.9486e-15},
                  {1, 3, "met1", 100, 89.2857, 8.4743e-15}};
    tree.sinks = {{2, "sky130_fd_sc_hd__buf_8/A", 2.3e-15}, {3, "sky130_fd_sc_hd__buf_8/A", 2.3e-15}};
    tree.slews = {150e-12};
    Pi pi = reduce_tree(tree).at(0);

    RefPoint point{arc_of(cell, Edge::rise), &tree, 150e-12, ""};
    RefResult result = run_reference(point, pi, setup, dir);
    EXPECT_GT(result.tree_delay, 0);
    EXPECT_LT(result.ceff, tree.total_c());
    EXPECT_LE(result.secant_runs, 12);
    ASSERT_EQ(result.sink_delay.size(), 2u);
    EXPECT_GT(result.sink_delay[0], 0);
    EXPECT_GT(result.sink_slew[1], 0);

    // the same driver on a lumped load equal to the secant's Ceff
    Tree lumped = lumped_tree(result.ceff);
    RefPoint again{arc_of(cell, Edge::rise), &lumped, 150e-12, ""};
    RefResult check = run_reference(again, reduce_tree(lumped).at(0), setup, dir);
    std::printf("buf_8 rise on %s: tree %.6g s, pi %.6g s, lumped %.6g s, ceff %.6g of %.6g F in %d runs, "
                "lumped at ceff %.6g s\n",
                tree.name.c_str(), result.tree_delay, result.pi_delay, result.lumped_delay, result.ceff,
                tree.total_c(), result.secant_runs, check.tree_delay);
    EXPECT_NEAR(check.tree_delay, result.tree_delay, 1e-3 * result.tree_delay);
}

// figures of a finished run

namespace {

SpiceResult finished_run()
{
    SpiceResult result;
    result.log_path = "reference.log";
    result.values = {{"tree_delay", 101e-12}, {"tree_slew", 202e-12},   {"pi_delay", 103e-12},
                     {"lumped_delay", 134e-12}, {"ceff", 55e-15},      {"secant_runs", 4},
                     {"sink_delay_0", 7e-12},  {"sink_slew_0", 250e-12}, {"sink_delay_1", 0},
                     {"sink_slew_1", 203e-12}};
    return result;
}

}  // namespace

TEST(ReferenceResult, FiguresLandInTheirFields)
{
    RefResult out = read_reference_result(finished_run(), 2, RefSetup{}, "point");
    EXPECT_EQ(out.tree_delay, 101e-12);
    EXPECT_EQ(out.tree_slew, 202e-12);
    EXPECT_EQ(out.pi_delay, 103e-12);
    EXPECT_EQ(out.lumped_delay, 134e-12);
    EXPECT_EQ(out.ceff, 55e-15);
    EXPECT_EQ(out.secant_runs, 4);
    EXPECT_EQ(out.sink_delay, (std::vector<double>{7e-12, 0}));
    EXPECT_EQ(out.sink_slew, (std::vector<double>{250e-12, 203e-12}));
}

TEST(ReferenceResult, DriverFiguresMustBePositiveAndFinite)
{
    for (const char* name : {"tree_delay", "tree_slew", "pi_delay", "lumped_delay", "ceff"}) {
        SpiceResult result = finished_run();
        result.values[name] = 1e-21;
        EXPECT_NO_THROW(read_reference_result(result, 2, RefSetup{}, "point")) << name;
        for (double bad : {0.0, -1e-21, std::nan(""), std::numeric_limits<double>::infinity()}) {
            result.values[name] = bad;
            std::string error = error_of([&] { read_reference_result(result, 2, RefSetup{}, "hd point"); });
            EXPECT_NE(error.find("hd point"), std::string::npos) << name << " " << bad << ": " << error;
            EXPECT_NE(error.find("reference.log"), std::string::npos) << name << " " << bad << ": " << error;
        }
    }
}

TEST(ReferenceResult, SinkFiguresMustBeFinite)
{
    for (const char* name : {"sink_delay_1", "sink_slew_0"}) {
        SpiceResult result = finished_run();
        result.values[name] = -1e-18;
        EXPECT_NO_THROW(read_reference_result(result, 2, RefSetup{}, "point")) << name;
        for (double bad : {std::nan(""), -std::numeric_limits<double>::infinity()}) {
            result.values[name] = bad;
            std::string error = error_of([&] { read_reference_result(result, 2, RefSetup{}, "hd point"); });
            EXPECT_NE(error.find("hd point: sink"), std::string::npos) << name << " " << bad << ": " << error;
        }
    }
}

TEST(ReferenceResult, MissingFigureFails)
{
    for (const char* name : {"tree_delay", "tree_slew", "pi_delay", "lumped_delay", "sink_delay_1", "sink_slew_0"}) {
        SpiceResult result = finished_run();
        result.values.erase(name);
        std::string error = error_of([&] { read_reference_result(result, 2, RefSetup{}, "hd point"); });
        EXPECT_NE(error.find("hd point"), std::string::npos) << name << ": " << error;
        EXPECT_NE(error.find(name), std::string::npos) << name << ": " << error;
    }
    RefSetup setup;
    setup.max_secant_runs = 9;
    for (const char* name : {"ceff", "secant_runs"}) {
        SpiceResult result = finished_run();
        result.values.erase(name);
        std::string error = error_of([&] { read_reference_result(result, 2, setup, "hd point"); });
        EXPECT_NE(error.find("within 9 runs"), std::string::npos) << name << ": " << error;
    }

    // a third sink that the run never measured
    EXPECT_NE(error_of([] { read_reference_result(finished_run(), 3, RefSetup{}, "p"); }).find("sink_delay_2"),
              std::string::npos);
}

// ladder convergence

namespace {

// Secant Ceff of the 1 kohm driver on tree: the capacitor whose 50% crossing is the exact
// ladder's, by bisection over [0, Ctotal].
double exact_ceff(const Tree& tree, int sections, double tr)
{
    numpisheet::testing::ExactLadder ladder(tree, 1e3, sections);
    double target = ladder.crossing(0, 0.5, tr, 0.1e-12);
    double low = 0, high = tree.total_c();
    for (int step = 0; step < 100; ++step) {
        double middle = 0.5 * (low + high);
        (lumped_trip_time(middle, 1e3, tr, 0.5) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

// The ladder report on a made-up buf_8 of 1 kohm, one and two sections a wire, against the
// Ceff of the exact ladders. One section leaves half of a wire's capacitance at the driver
// pin, so its Ceff is about 40% above that of two.
TEST(ReferenceLadder, CeffChangeMatchesTheExactLadders)
{
    std::string dir = run_folder("ladder");
    std::string cell = "sky130_fd_sc_hd__buf_8";
    write_file(dir + "/netlists/" + cell + ".spice", ".subckt " + cell + " A VGND VNB VPB VPWR X\nR1 A X 1k\n.ends\n");
    std::map<std::string, Tree> trees;
    trees["met1"] = single_wire(2e3, 100e-15, 5e-15);
    trees["li1"] = single_wire(5e3, 30e-15, 2e-15);
    for (auto& [layer, tree] : trees) {
        tree.name = layer + "_wire";
        tree.wires[0].layer = layer;
        tree.slews = {20e-12};
        write_tree(dir + "/trees/" + tree.name + ".tree", tree, "test_reference");
    }

    std::string out = dir + "/ladder.txt";
    std::string errors;
    numpisheet::testing::run_command({"ladder", "--cells", cell, "--trees", dir + "/trees", "--netlists",
                                      dir + "/netlists", "--runs", dir + "/runs", "--sections", "1", "--out", out},
                                     errors);
    ASSERT_TRUE(fs::exists(out)) << errors;

    // rows: cell tree layer length edge slew delay_lo delay_hi delay sink_max ceff
    int rows = 0;
    std::istringstream lines(read_file(out));
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind(cell, 0) != 0)
            continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        ASSERT_EQ(fields.size(), 11u) << line;
        const Tree& tree = trees.at(fields[2]);
        double tr = tree.slews[0] / 0.6;
        double one = exact_ceff(tree, 1, tr);
        double two = exact_ceff(tree, 2, tr);
        double expected = (one - two) / two * 100;
        std::printf("%s %s: ceff change %s%%, exact ladders %.4f%% (%.6g against %.6g F)\n", fields[2].c_str(),
                    fields[4].c_str(), fields[10].c_str(), expected, one, two);
        // each secant Ceff is within its 0.1% tolerance
        EXPECT_NEAR(std::stod(fields[10]), expected, 0.2 * one / two) << line;
        ++rows;
    }
    EXPECT_EQ(rows, 4);
}
