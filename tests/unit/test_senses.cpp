#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "error.hpp"
#include "spice.hpp"
#include "table.hpp"

namespace fs = std::filesystem;
using namespace numpisheet;

namespace {

const std::string root = NUMPISHEET_ROOT;
const std::string corner = "ss_n40C_1v44";
const std::string hd_xor = "sky130_fd_sc_hd__xor2_1";

// The hand deck's input slew and its two loads, grid points of the committed hd xor2_1
// A tables nearest to 79 ps and 14 fF: the positive sense's load on x1, the negative
// sense's on x2. The deck holds the same numbers.
const double deck_slew = 79.37e-12;
const double deck_loads[2] = {18.03e-15, 12.64e-15};

// Tolerances
const double agreement = 0.01;
const double least_sense_ratio = 1.5;
const double least_state_spread = 1.05;

const std::string hd_o21ai = "sky130_fd_sc_hd__o21ai_2";

// A grid point of the hd o21ai_2 B1 fall table, near the middle of both axes. The o21ai_2
// deck holds the same numbers.
const double o21ai_slew = 223.6e-12;
const double o21ai_load = 40.75e-15;

std::string substitute(std::string text, const std::string& mark, const std::string& value,
                       const std::string& path)
{
    size_t at = text.find(mark);
    if (at == std::string::npos)
        fail(path, ": placeholder ", mark, " is missing");
    for (; at != std::string::npos; at = text.find(mark, at + value.size()))
        text.replace(at, mark.size(), value);
    return text;
}

size_t nearest(const std::vector<double>& axis, double value)
{
    auto closer = [value](double a, double b) { return std::abs(a - value) < std::abs(b - value); };
    return static_cast<size_t>(std::min_element(axis.begin(), axis.end(), closer) - axis.begin());
}

struct HandRun {
    double delay[2];
    double transition[2];
};

HandRun run_hand_deck(const CharSetup& setup, int b_level, const std::string& dir)
{
    std::string path = root + "/tests/cases/senses/xor2_a_to_x_fall.sp";
    std::string text = read_file(path);
    text = substitute(text, "@NETLIST@", setup.netlist, path);
    text = substitute(text, "@B_LEVEL@", std::to_string(b_level), path);
    std::string deck = "xor2_b" + std::to_string(b_level) + ".sp";
    write_file(dir + "/" + deck, text);
    SpiceResult result = run_ngspice(dir, deck);

    HandRun run;
    for (int k = 0; k < 2; ++k) {
        run.delay[k] = result.value("delay_" + std::to_string(k + 1));
        run.transition[k] = result.value("transition_" + std::to_string(k + 1));
    }
    return run;
}

struct StateRun {
    double delay;
    double transition;
};

StateRun run_o21ai_deck(const CharSetup& setup, int a1_level, int a2_level, const std::string& dir)
{
    std::string path = root + "/tests/cases/senses/o21ai2_b1_to_y_fall.sp";
    std::string text = read_file(path);
    text = substitute(text, "@NETLIST@", setup.netlist, path);
    text = substitute(text, "@A1_LEVEL@", std::to_string(a1_level), path);
    text = substitute(text, "@A2_LEVEL@", std::to_string(a2_level), path);
    std::string deck = "o21ai2_a" + std::to_string(a1_level) + std::to_string(a2_level) + ".sp";
    write_file(dir + "/" + deck, text);
    SpiceResult result = run_ngspice(dir, deck);
    return {result.value("delay"), result.value("transition")};
}

}  // namespace

// DR-3: xor2_1's two senses differ by a factor of about 2.6 at the same load, so a table
// that swapped them, or held B at the wrong level, would be far off. We run the cell from a
// hand-written deck (not the tool's templates), falling output, B = 0 for the positive
// sense and B = 1 for the negative, at one grid point of each sense's table. The two
// senses were refined onto different load axes, so the deck loads two copies of the cell,
// one at each table's grid load, and the ratio of the senses is taken at both loads.
TEST(Senses, XorSensesMatchAHandDeck)
{
    CharSetup setup = make_char_setup("sky130", corner, hd_xor, root + "/build/extracted", root + "/decks");
    CellChar table = read_cell_char(root + "/data/char/" + corner, hd_xor, setup.header);
    ASSERT_EQ(table.netlist_sha256, setup.netlist_sha256) << "the tables are not of this netlist";

    struct SenseCase {
        Sense sense;
        std::string when;
        int b_level;
    };
    const SenseCase cases[2] = {{Sense::positive, "!B", 0}, {Sense::negative, "B", 1}};

    // grid points of the deck
    const Table2D* delays[2];
    const Table2D* transitions[2];
    for (int s = 0; s < 2; ++s) {
        const ArcTables& tables = table.arc("A", cases[s].sense, Edge::fall, cases[s].when);
        delays[s] = &tables.delay;
        transitions[s] = &tables.transition;
        const Table2D& delay = tables.delay;
        size_t i = nearest(delay.slew, 79e-12), j = nearest(delay.load, 14e-15);
        std::string name = sense_name(cases[s].sense);
        ASSERT_NEAR(delay.slew[i], deck_slew, 1e-6 * deck_slew)
            << name << ": the grid slew nearest 79 ps is " << delay.slew[i] * 1e12 << " ps, not the deck's";
        ASSERT_NEAR(delay.load[j], deck_loads[s], 1e-6 * deck_loads[s])
            << name << ": the grid load nearest 14 fF is " << delay.load[j] * 1e15 << " fF, not the deck's";
        ASSERT_GT(i, 0u);
        ASSERT_LT(i + 1, delay.slew.size());
        ASSERT_GT(j, 0u);
        ASSERT_LT(j + 1, delay.load.size());
    }

    std::string dir = root + "/build/char-test/senses";
    fs::remove_all(dir);
    prepare_char_folder(setup, dir);
    HandRun runs[2];
    for (int s = 0; s < 2; ++s)
        runs[s] = run_hand_deck(setup, cases[s].b_level, dir);

    // each sense at its own grid point
    for (int s = 0; s < 2; ++s) {
        std::string name = std::string(sense_name(cases[s].sense)) + " (B = " + std::to_string(cases[s].b_level) + ")";
        double delay = delays[s]->lookup(deck_slew, deck_loads[s], name);
        double transition = transitions[s]->lookup(deck_slew, deck_loads[s], name);
        const HandRun& run = runs[s];
        std::cout << "hd xor2_1 A fall, " << name << " at " << deck_slew * 1e12 << " ps, " << deck_loads[s] * 1e15
                  << " fF: delay " << delay * 1e12 << " ps in the table, " << run.delay[s] * 1e12
                  << " ps by the hand-written deck; transition " << transition * 1e12 << " ps in the table, "
                  << run.transition[s] * 1e12 << " ps by the deck\n";
        EXPECT_NEAR(run.delay[s], delay, agreement * delay) << name;
        EXPECT_NEAR(run.transition[s], transition, agreement * transition) << name;
    }

    // ratio of the senses at each load
    for (int k = 0; k < 2; ++k) {
        double load = deck_loads[k];
        double table_ratio = delays[0]->lookup(deck_slew, load, "positive") /
                             delays[1]->lookup(deck_slew, load, "negative");
        double hand_ratio = runs[0].delay[k] / runs[1].delay[k];
        std::cout << "hd xor2_1 A fall at " << load * 1e15 << " fF: positive over negative sense delay " << table_ratio
                  << " in the tables, " << hand_ratio << " by the hand-written deck (" << runs[0].delay[k] * 1e12 << " ps against "
                  << runs[1].delay[k] * 1e12 << " ps)\n";
        EXPECT_NEAR(table_ratio, hand_ratio, agreement * hand_ratio) << load * 1e15 << " fF";
        EXPECT_GE(std::max(hand_ratio, 1 / hand_ratio), least_sense_ratio) << load * 1e15 << " fF";
    }
}

// B1 of o21ai_2 pulls Y down through the B1 devices in series with A1 and A2 in parallel,
// so the three side states that let B1 switch Y differ on the fall, and the table must keep
// the slowest one point by point. The hand-written deck runs each state alone at one grid
// point, and the table's delay, its fall_state record and its transition must all agree
// with the slowest of the three.
TEST(Senses, O21aiB1TableKeepsTheSlowestSideState)
{
    CharSetup setup = make_char_setup("sky130", corner, hd_o21ai, root + "/build/extracted", root + "/decks");
    std::string file = root + "/data/char/" + corner + "/" + char_file_name(hd_o21ai, "B1", Sense::negative);
    CellChar table = read_char_csv(file, setup.header);
    ASSERT_EQ(table.netlist_sha256, setup.netlist_sha256) << "the table is not of this netlist";

    // grid point of the deck
    const ArcTables& tables = table.arc("B1", Sense::negative, Edge::fall);
    const Table2D& delay = tables.delay;
    size_t i = nearest(delay.slew, o21ai_slew), j = nearest(delay.load, o21ai_load);
    ASSERT_NEAR(delay.slew[i], o21ai_slew, 1e-6 * o21ai_slew)
        << "the grid slew nearest the deck's is " << delay.slew[i] * 1e12 << " ps";
    ASSERT_NEAR(delay.load[j], o21ai_load, 1e-6 * o21ai_load)
        << "the grid load nearest the deck's is " << delay.load[j] * 1e15 << " fF";
    ASSERT_GT(i, 0u);
    ASSERT_LT(i + 1, delay.slew.size());
    ASSERT_GT(j, 0u);
    ASSERT_LT(j + 1, delay.load.size());
    ASSERT_EQ(tables.state.size(), delay.value.size()) << file << ": no fall_state record at every point";
    double table_delay = delay.at(i, j);
    double table_transition = tables.transition.at(i, j);
    std::string table_state = tables.state[i * delay.load.size() + j];

    struct SideState {
        std::string name;
        int a1_level;
        int a2_level;
    };
    const SideState states[3] = {{"A1&!A2", 1, 0}, {"!A1&A2", 0, 1}, {"A1&A2", 1, 1}};

    std::string dir = root + "/build/char-test/senses-o21ai";
    fs::remove_all(dir);
    prepare_char_folder(setup, dir);
    StateRun runs[3];
    for (int s = 0; s < 3; ++s) {
        runs[s] = run_o21ai_deck(setup, states[s].a1_level, states[s].a2_level, dir);
        std::cout << "hd o21ai_2 B1 fall with " << states[s].name << " at " << o21ai_slew * 1e12 << " ps, "
                  << o21ai_load * 1e15 << " fF: delay " << runs[s].delay * 1e12 << " ps, transition "
                  << runs[s].transition * 1e12 << " ps by the hand-written deck\n";
    }

    // slowest of the three against the table
    int slowest = 0, fastest = 0;
    for (int s = 1; s < 3; ++s) {
        if (runs[s].delay > runs[slowest].delay)
            slowest = s;
        if (runs[s].delay < runs[fastest].delay)
            fastest = s;
    }
    const std::string& name = states[slowest].name;
    std::cout << "hd o21ai_2 B1 fall at " << o21ai_slew * 1e12 << " ps, " << o21ai_load * 1e15 << " fF: the table keeps "
              << table_state << " with delay " << table_delay * 1e12 << " ps and transition " << table_transition * 1e12
              << " ps; the deck's slowest is " << name << "\n";
    EXPECT_NEAR(table_delay, runs[slowest].delay, agreement * runs[slowest].delay) << name;
    EXPECT_EQ(table_state, name);
    EXPECT_NEAR(table_transition, runs[slowest].transition, agreement * runs[slowest].transition) << name;

    // the states must be far enough apart to tell
    double spread = runs[slowest].delay / runs[fastest].delay;
    std::cout << "hd o21ai_2 B1 fall: slowest over fastest state delay " << spread << " (" << name << " against "
              << states[fastest].name << ")\n";
    EXPECT_GE(spread, least_state_spread);
}
