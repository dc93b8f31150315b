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
