#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <limits>
#include <sstream>

#include "support.hpp"
#include "error.hpp"
#include "spice.hpp"
#include "table.hpp"

using namespace numpisheet;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(NUMPISHEET_ROOT) + "/tests/cases/tables/";
constexpr double ps = 1e-12;
constexpr double fF = 1e-15;


// 3 slews by 4 loads, every corner different and the surface not a plane
//            0 fF   5 fF   20 fF   80 fF
//   10 ps     20     31     62     170
//   40 ps     35     47     80     195
//  160 ps     70     85    121     252     (ps)
Table2D grid_3x4()
{
    Table2D table;
    table.slew = {10 * ps, 40 * ps, 160 * ps};
    table.load = {0, 5 * fF, 20 * fF, 80 * fF};
    table.value = {20, 31, 62, 170, 35, 47, 80, 195, 70, 85, 121, 252};
    for (double& value : table.value)
        value *= ps;
    return table;
}

const std::string arc_context = "sky130_fd_sc_hd__buf_8/A/X/positive_unate/rise cell_rise";

KitHeader hdll_like_header()
{
    KitHeader header;
    header.file = "hand-made header";
    header.library = "sky130_fd_sc_hdll__ss_n40C_1v44";
    header.operating_conditions = "ss_n40C_1v44";
    header.process = "ss";
    header.time_unit = 1e-9;
    header.cap_unit = 1e-12;
    header.res_unit = 1e3;
    header.slew_derate = 0.75;
    header.max_transition = 5e-9;
    return header;
}

fs::path scratch(const std::string& name) { return numpisheet::testing::scratch_folder("table", name); }

}  // namespace

// Names

TEST(TableNames, EdgeSenseAndArcKey)
{
    EXPECT_STREQ(edge_name(Edge::rise), "rise");
    EXPECT_STREQ(edge_name(Edge::fall), "fall");
    EXPECT_STREQ(sense_name(Sense::positive), "positive_unate");
    EXPECT_STREQ(sense_name(Sense::negative), "negative_unate");
    EXPECT_EQ(parse_edge("fall"), Edge::fall);
    EXPECT_EQ(parse_sense("negative_unate"), Sense::negative);
    EXPECT_ERROR_HAS(parse_edge("rising"), "'rising'");
    EXPECT_ERROR_HAS(parse_edge(""), "''");
    EXPECT_ERROR_HAS(parse_sense("non_unate"), "'non_unate'");

    ArcKey key{"sky130_fd_sc_hd__xor2_1", "A", "X", Sense::negative, "B=1", Edge::fall};
    EXPECT_EQ(key.name(), "sky130_fd_sc_hd__xor2_1/A/X/negative_unate[B=1]/fall");
    key.when.clear();
    key.sense = Sense::positive;
    key.edge = Edge::rise;
    EXPECT_EQ(key.name(), "sky130_fd_sc_hd__xor2_1/A/X/positive_unate/rise");
}

// Interpolation

TEST(TableLookup, GridPointsExactly)
{
    Table2D table = grid_3x4();
    EXPECT_DOUBLE_EQ(table.lookup(10 * ps, 0, arc_context), 20 * ps);
    EXPECT_DOUBLE_EQ(table.lookup(10 * ps, 80 * fF, arc_context), 170 * ps);
    EXPECT_DOUBLE_EQ(table.lookup(160 * ps, 0, arc_context), 70 * ps);
    EXPECT_DOUBLE_EQ(table.lookup(160 * ps, 80 * fF, arc_context), 252 * ps);
    EXPECT_DOUBLE_EQ(table.lookup(40 * ps, 20 * fF, arc_context), 80 * ps);
    EXPECT_DOUBLE_EQ(table.lookup(40 * ps, 5 * fF, arc_context), 47 * ps);
    EXPECT_DOUBLE_EQ(table.at(2, 1), 85 * ps);
}

TEST(TableLookup, BilinearOffTheGridInBothAxes)
{
    Table2D table = grid_3x4();

    // 25 ps, 12 fF: u = (25-10)/30 = 0.5, v = (12-5)/15 = 7/15, around 31 62 / 47 80
    //   0.5 (8/15 * 31 + 7/15 * 62) + 0.5 (8/15 * 47 + 7/15 * 80)
    //   = 0.5 * 682/15 + 0.5 * 936/15 = 809/15 = 53.9333 ps
    EXPECT_NEAR(table.lookup(25 * ps, 12 * fF, arc_context), 809.0 / 15 * ps, 1e-6 * ps);

    // last interval of both axes, 130 ps, 35 fF: u = 90/120 = 0.75, v = 15/60 = 0.25,
    // around 80 195 / 121 252
    //   0.25*0.75*80 + 0.25*0.25*195 + 0.75*0.75*121 + 0.75*0.25*252
    //   = 15 + 12.1875 + 68.0625 + 47.25 = 142.5 ps
    EXPECT_NEAR(table.lookup(130 * ps, 35 * fF, arc_context), 142.5 * ps, 1e-6 * ps);
    // the plane through three of those corners would give 80 + 0.75*41 + 0.25*115 = 139.5 ps
    EXPECT_GT(std::fabs(table.lookup(130 * ps, 35 * fF, arc_context) - 139.5 * ps), 2 * ps);

    // first slew interval, last load interval, 25 ps, 65 fF: u = 0.5, v = 45/60 = 0.75,
    // around 62 170 / 80 195
    //   0.5 (0.25*62 + 0.75*170) + 0.5 (0.25*80 + 0.75*195) = 71.5 + 83.125 = 154.625 ps
    EXPECT_NEAR(table.lookup(25 * ps, 65 * fF, arc_context), 154.625 * ps, 1e-6 * ps);

    // last slew interval, first load interval, 70 ps, 1 fF: u = 30/120 = 0.25, v = 0.2,
    // around 35 47 / 70 85
    //   0.75 (0.8*35 + 0.2*47) + 0.25 (0.8*70 + 0.2*85) = 0.75*37.4 + 0.25*73 = 28.05 + 18.25
    //   = 46.3 ps
    EXPECT_NEAR(table.lookup(70 * ps, 1 * fF, arc_context), 46.3 * ps, 1e-6 * ps);
}

TEST(TableLookup, EdgesAreInsideAndJustPastIsAnError)
{
    Table2D table = grid_3x4();
    const double hair = 1e-9;

    // on and a hair inside each edge
    EXPECT_NO_THROW(table.lookup(10 * ps, 12 * fF, arc_context));
    EXPECT_NO_THROW(table.lookup(160 * ps, 12 * fF, arc_context));
    EXPECT_NO_THROW(table.lookup(10 * ps * (1 + hair), 12 * fF, arc_context));
    EXPECT_NO_THROW(table.lookup(160 * ps * (1 - hair), 12 * fF, arc_context));
    EXPECT_NO_THROW(table.lookup(25 * ps, 0, arc_context));
    EXPECT_NO_THROW(table.lookup(25 * ps, 80 * fF, arc_context));
    EXPECT_NO_THROW(table.lookup(25 * ps, 1e-30, arc_context));
    EXPECT_NO_THROW(table.lookup(25 * ps, 80 * fF * (1 - hair), arc_context));
    EXPECT_NEAR(table.lookup(160 * ps * (1 - hair), 80 * fF * (1 - hair), arc_context), 252 * ps, 1e-3 * ps);

    // just past each edge
    EXPECT_ERROR_HAS(table.lookup(10 * ps * (1 - hair), 12 * fF, arc_context), arc_context.c_str(),
                     "slew", "10 to 160 ps");
    EXPECT_ERROR_HAS(table.lookup(160 * ps * (1 + hair), 12 * fF, arc_context), arc_context.c_str(),
                     "slew", "160 ps is outside", "10 to 160 ps");
    EXPECT_ERROR_HAS(table.lookup(25 * ps, -1e-30, arc_context), arc_context.c_str(), "load",
                     "0 to 80 fF");
    EXPECT_ERROR_HAS(table.lookup(25 * ps, 80 * fF * (1 + hair), arc_context), arc_context.c_str(),
                     "load", "80 fF is outside", "0 to 80 fF");

    // well past, with the value printed
    EXPECT_ERROR_HAS(table.lookup(200 * ps, 12 * fF, arc_context), "input slew 200 ps");
    EXPECT_ERROR_HAS(table.lookup(25 * ps, 95 * fF, arc_context), "load 95 fF");
    EXPECT_ERROR_HAS(table.lookup(5 * ps, 95 * fF, arc_context), "slew 5 ps");

    // not a number
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_ERROR_HAS(table.lookup(nan, 12 * fF, arc_context), arc_context.c_str(), "slew");
    EXPECT_ERROR_HAS(table.lookup(25 * ps, nan, arc_context), arc_context.c_str(), "load");
}

TEST(TableLookup, MalformedTablesAreErrors)
{
    Table2D table = grid_3x4();
    table.slew = {10 * ps, 10 * ps, 160 * ps};
    EXPECT_ERROR_HAS(table.lookup(50 * ps, 1 * fF, arc_context), arc_context.c_str(), "slew axis",
                     "increasing");

    table = grid_3x4();
    table.load = {0, 20 * fF, 5 * fF, 80 * fF};
    EXPECT_ERROR_HAS(table.lookup(50 * ps, 1 * fF, arc_context), "load axis", "increasing");

    table = grid_3x4();
    table.value.pop_back();
    EXPECT_ERROR_HAS(table.lookup(50 * ps, 1 * fF, arc_context), "11 values");
    EXPECT_ERROR_HAS(table.at(0, 0), "11 values");

    Table2D single;
    single.slew = {10 * ps};
    single.load = {0, 5 * fF};
    single.value = {1 * ps, 2 * ps};
    EXPECT_ERROR_HAS(single.lookup(10 * ps, 1 * fF, arc_context), "slew axis has 1 points");

    EXPECT_ERROR_HAS(grid_3x4().at(3, 0), "outside");
    EXPECT_ERROR_HAS(grid_3x4().at(0, 4), "outside");
}

// Cell characterisation in memory

namespace {

ArcTables make_arc(const std::string& cell, const std::string& related, const std::string& pin,
                   Sense sense, const std::string& when, Edge edge, double offset)
{
    ArcTables arc;
    arc.key = {cell, related, pin, sense, when, edge};
    arc.delay = grid_3x4();
    arc.transition = grid_3x4();
    arc.t90 = grid_3x4();
    for (size_t n = 0; n < arc.delay.value.size(); ++n) {
        arc.delay.value[n] += offset;
        arc.transition.value[n] = 1.5 * arc.transition.value[n] + offset;
        arc.t90.value[n] = 2.5 * arc.t90.value[n] + offset;
    }
    return arc;
}

// Level times of an arc: delay x (0.25 + 1.5 level) at every point
void add_levels(ArcTables& arc)
{
    arc.levels = waveform_levels;
    arc.level_time.clear();
    for (double level : waveform_levels) {
        Table2D table = arc.delay;
        for (double& value : table.value)
            value *= 0.25 + 1.5 * level;
        arc.level_time.push_back(table);
    }
}

CellChar make_cell()
{
    CellChar cell;
    cell.cell = "sky130_fd_sc_hdll__xor2_1";
    cell.corner = "ss_n40C_1v44";
    cell.netlist_sha256 = sha256_hex("xor2_1 netlist text");
    cell.pin_cap = {{"B", 2.25 * fF}, {"A", 1.75 * fF}};
    // deliberately out of the file order
    cell.arcs.push_back(make_arc(cell.cell, "A", "X", Sense::positive, "B=0", Edge::fall, 3 * ps));
    cell.arcs.push_back(make_arc(cell.cell, "A", "X", Sense::negative, "B=1", Edge::rise, 7 * ps));
    cell.arcs.push_back(make_arc(cell.cell, "A", "X", Sense::positive, "B=0", Edge::rise, 1 * ps));
    cell.arcs.push_back(make_arc(cell.cell, "A", "X", Sense::negative, "B=1", Edge::fall, 9 * ps));
    return cell;
}

}  // namespace

TEST(CellChar, ArcAndCapacitanceLookups)
{
    CellChar cell = make_cell();
    EXPECT_DOUBLE_EQ(cell.arc("A", Sense::negative, Edge::fall, "B=1").delay.at(0, 0), 29 * ps);
    EXPECT_DOUBLE_EQ(cell.arc("A", Sense::positive, Edge::fall, "B=0").delay.at(0, 0), 23 * ps);
    EXPECT_DOUBLE_EQ(cell.capacitance("A"), 1.75 * fF);
    EXPECT_DOUBLE_EQ(cell.capacitance("B"), 2.25 * fF);

    EXPECT_ERROR_HAS(cell.arc("A", Sense::negative, Edge::fall), "sky130_fd_sc_hdll__xor2_1",
                     "A negative_unate", "fall");
    EXPECT_ERROR_HAS(cell.arc("B", Sense::positive, Edge::rise, "B=0"), "sky130_fd_sc_hdll__xor2_1",
                     "from B");
    EXPECT_ERROR_HAS(cell.capacitance("X"), "sky130_fd_sc_hdll__xor2_1", "pin X");

    cell.arcs.push_back(make_arc(cell.cell, "A", "Y", Sense::positive, "B=0", Edge::rise, 0));
    EXPECT_ERROR_HAS(cell.arc("A", Sense::positive, Edge::rise, "B=0"), "ambiguous");
}

// CSV

TEST(CharCsv, RoundTripKeepsValuesAndDeratesTransitions)
{
    KitHeader header = hdll_like_header();
    CellChar cell = make_cell();
    fs::path path = scratch("round_trip") / "xor2_1.csv";
    write_char_csv(path.string(), cell, header, "numpisheet characterise --test");

    // stored numbers in library units, slews as table slews (physical / 0.75)
    std::string text = read_file(path.string());
    EXPECT_EQ(text.rfind("# generated by: numpisheet characterise --test; rerun", 0), 0u);
    EXPECT_NE(text.find("\ncapacitance,A,0.00175\ncapacitance,B,0.00225\n"), std::string::npos);
    // A X positive B=0 rise: first slew 10 ps -> 0.01 / 0.75 = 0.01333333 ns;
    // delay 20 + 1 ps, not derated; transition 1.5 * 20 + 1 = 31 ps -> 0.031 / 0.75 ns;
    // t90 2.5 * 20 + 1 = 51 ps, not derated
    EXPECT_NE(text.find("\ncell_rise,A,X,positive_unate,B=0,0.01333333,0,0.021\n"), std::string::npos);
    EXPECT_NE(text.find("\nrise_transition,A,X,positive_unate,B=0,0.01333333,0,0.04133333\n"),
              std::string::npos);
    EXPECT_NE(text.find("\nrise_t90,A,X,positive_unate,B=0,0.01333333,0,0.051\n"), std::string::npos);
    EXPECT_NE(text.find("\ncell_fall,A,X,negative_unate,B=1,0.2133333,0.08,0.261\n"), std::string::npos);

    // order: arc (negative sorts after positive), table, index_1, index_2
    size_t first = text.find("cell_rise,A,X,positive_unate");
    EXPECT_LT(first, text.find("rise_transition,A,X,positive_unate"));
    EXPECT_LT(text.find("rise_t90,A,X,positive_unate"), text.find("cell_fall,A,X,positive_unate"));
    EXPECT_LT(text.find("fall_t90,A,X,positive_unate"), text.find("cell_rise,A,X,negative_unate"));
    EXPECT_LT(text.find(",0.01333333,0.08,"), text.find(",0.05333333,0,"));

    // written twice, the same bytes
    write_char_csv(path.string() + ".again", cell, header, "numpisheet characterise --test");
    EXPECT_EQ(read_file(path.string() + ".again"), text);

    CellChar back = read_char_csv(path.string(), header);
    EXPECT_EQ(back.cell, cell.cell);
    EXPECT_EQ(back.corner, cell.corner);
    EXPECT_EQ(back.netlist_sha256, cell.netlist_sha256);
    EXPECT_NEAR(back.capacitance("A"), 1.75 * fF, 1e-6 * fF);
    EXPECT_NEAR(back.capacitance("B"), 2.25 * fF, 1e-6 * fF);
    ASSERT_EQ(back.arcs.size(), 4u);
    for (const ArcTables& original : cell.arcs) {
        const ArcTables& read =
            back.arc(original.key.related_pin, original.key.sense, original.key.edge, original.key.when);
        EXPECT_EQ(read.key.name(), original.key.name());
        for (auto member : {&ArcTables::delay, &ArcTables::transition, &ArcTables::t90}) {
            const Table2D& a = original.*member;
            const Table2D& b = read.*member;
            ASSERT_EQ(b.slew.size(), a.slew.size());
            ASSERT_EQ(b.load.size(), a.load.size());
            // %.7g keeps 7 significant digits
            for (size_t i = 0; i < a.slew.size(); ++i)
                EXPECT_NEAR(b.slew[i], a.slew[i], 5e-7 * a.slew[i]);
            for (size_t j = 0; j < a.load.size(); ++j)
                EXPECT_NEAR(b.load[j], a.load[j], 5e-7 * a.load[j]);
            for (size_t n = 0; n < a.value.size(); ++n)
                EXPECT_NEAR(b.value[n], a.value[n], 5e-7 * a.value[n]);
        }
    }
}

TEST(CharCsv, RealHdllHeaderDeratesBy075)
{
    KitHeader header = load_kit_header("sky130", "hdll", "ss_n40C_1v44");
    CellChar cell = make_cell();
    fs::path path = scratch("hdll") / "xor2_1.csv";
    write_char_csv(path.string(), cell, header, "test");
    std::string text = read_file(path.string());
    // physical 160 ps -> 0.16 / 0.75 = 0.2133333 ns on the slew axis
    EXPECT_NE(text.find("\ncell_rise,A,X,positive_unate,B=0,0.2133333,0,0.071\n"), std::string::npos);
    CellChar back = read_char_csv(path.string(), header);
    // within the 7 printed digits
    EXPECT_NEAR(back.arcs[0].delay.slew.back(), 160 * ps, 5e-7 * 160 * ps);
    EXPECT_NEAR(back.arcs[0].transition.at(2, 3), 1.5 * 252 * ps + 1 * ps, 5e-7 * 379 * ps);

    // the hd derate is 1.0, so the slew axis is stored as the physical time
    KitHeader hd = load_kit_header("sky130", "hd", "ss_n40C_1v44");
    cell.cell = "sky130_fd_sc_hd__xor2_1";
    for (ArcTables& arc : cell.arcs)
        arc.key.cell = cell.cell;
    write_char_csv(path.string(), cell, hd, "test");
    EXPECT_NE(read_file(path.string()).find("\ncell_rise,A,X,positive_unate,B=0,0.16,0,0.071\n"),
              std::string::npos);
}

TEST(CharCsv, GoodCaseReads)
{
    CellChar cell = read_char_csv(cases + "good.csv", hdll_like_header());
    EXPECT_EQ(cell.cell, "sky130_fd_sc_hdll__buf_8");
    ASSERT_EQ(cell.arcs.size(), 2u);
    const ArcTables& rise = cell.arc("A", Sense::positive, Edge::rise);
    EXPECT_EQ(rise.key.name(), "sky130_fd_sc_hdll__buf_8/A/X/positive_unate/rise");
    // index_1 0.01 ns table -> 7.5 ps physical; transition 0.3 ns table -> 225 ps physical
    EXPECT_DOUBLE_EQ(rise.delay.slew.front(), 0.01 * 0.75 * 1e-9);
    EXPECT_DOUBLE_EQ(rise.delay.load.back(), 10 * fF);
    EXPECT_DOUBLE_EQ(rise.delay.at(1, 1), 0.27e-9);
    EXPECT_DOUBLE_EQ(rise.transition.at(0, 1), 0.3 * 0.75 * 1e-9);
    EXPECT_DOUBLE_EQ(rise.t90.at(1, 0), 0.19e-9);
    EXPECT_DOUBLE_EQ(cell.arc("A", Sense::positive, Edge::fall).t90.at(1, 1), 0.39e-9);
    EXPECT_DOUBLE_EQ(cell.capacitance("A"), 2 * fF);
}

TEST(CharCsv, GarbledCasesNameFileAndLine)
{
    KitHeader header = hdll_like_header();
    EXPECT_ERROR_HAS(read_char_csv(cases + "unknown_record.csv", header),
                     "unknown_record.csv line 6: unknown record 'pincap'");
    EXPECT_ERROR_HAS(read_char_csv(cases + "field_count.csv", header),
                     "field_count.csv line 9", "7 fields, 8 expected");
    EXPECT_ERROR_HAS(read_char_csv(cases + "garbled_number.csv", header),
                     "garbled_number.csv line 14: value: '0.3e' is not a number");
    EXPECT_ERROR_HAS(read_char_csv(cases + "garbled_index.csv", header),
                     "garbled_index.csv line 8: index_2: '0.0l' is not a number");
    EXPECT_ERROR_HAS(read_char_csv(cases + "garbled_sense.csv", header),
                     "garbled_sense.csv line 15", "'unate'");
    EXPECT_ERROR_HAS(read_char_csv(cases + "duplicate_point.csv", header),
                     "duplicate_point.csv line 9", "given twice");
    EXPECT_ERROR_HAS(read_char_csv(cases + "not_full_grid.csv", header),
                     "not_full_grid.csv line 19", "cell_fall",
                     "sky130_fd_sc_hdll__buf_8/A/X/positive_unate/fall", "not a full grid");
    EXPECT_ERROR_HAS(read_char_csv(cases + "missing_table.csv", header), "missing_table.csv",
                     "sky130_fd_sc_hdll__buf_8/A/X/positive_unate/fall", "no fall_t90");
    EXPECT_ERROR_HAS(read_char_csv(cases + "missing_corner.csv", header), "missing_corner.csv",
                     "record corner is missing");
    EXPECT_ERROR_HAS(read_char_csv(cases + "other_corner.csv", header), "other_corner.csv",
                     "tt_025C_1v80", "ss_n40C_1v44");
    EXPECT_ERROR_HAS(read_char_csv(cases + "no_such_table.csv", header), "no_such_table.csv");
}

TEST(CharCsv, WrongLibraryHeaderIsRefused)
{
    // hdll tables read with the hd header would take the wrong derate
    KitHeader hd = hdll_like_header();
    hd.library = "sky130_fd_sc_hd__ss_n40C_1v44";
    hd.slew_derate = 1.0;
    EXPECT_ERROR_HAS(read_char_csv(cases + "good.csv", hd), "good.csv",
                     "sky130_fd_sc_hdll__buf_8", "sky130_fd_sc_hd__ss_n40C_1v44");
    fs::path path = scratch("wrong_library") / "buf_8.csv";
    CellChar cell = read_char_csv(cases + "good.csv", hdll_like_header());
    EXPECT_ERROR_HAS(write_char_csv(path.string(), cell, hd, "test"), "sky130_fd_sc_hdll__buf_8");

    KitHeader empty;
    EXPECT_ERROR_HAS(read_char_csv(cases + "good.csv", empty), "good.csv", "derate");
}

TEST(CharCsv, WriterRefusesBadInput)
{
    KitHeader header = hdll_like_header();
    fs::path dir = scratch("writer");
    CellChar cell = make_cell();
    cell.arcs[1].key.when = "B=1,C=0";
    cell.arcs[3].key.when = "B=1,C=0";
    EXPECT_ERROR_HAS(write_char_csv((dir / "a.csv").string(), cell, header, "test"), "comma");

    cell = make_cell();
    cell.arcs.push_back(cell.arcs[0]);
    EXPECT_ERROR_HAS(write_char_csv((dir / "b.csv").string(), cell, header, "test"),
                     "sky130_fd_sc_hdll__xor2_1/A/X/positive_unate[B=0]/fall", "twice");

    cell = make_cell();
    cell.arcs.erase(cell.arcs.begin() + 1);
    EXPECT_ERROR_HAS(write_char_csv((dir / "d.csv").string(), cell, header, "test"),
                     "sky130_fd_sc_hdll__xor2_1/A/X/negative_unate[B=1]/fall", "other output edge");
    EXPECT_FALSE(fs::exists(dir / "d.csv"));

    cell = make_cell();
    cell.arcs[2].t90.value.pop_back();
    EXPECT_ERROR_HAS(write_char_csv((dir / "c.csv").string(), cell, header, "test"),
                     "sky130_fd_sc_hdll__xor2_1/A/X/positive_unate[B=0]/rise", "rise_t90");
    EXPECT_FALSE(fs::exists(dir / "c.csv"));
}

// output levels

namespace {

CellChar cell_with_levels()
{
    CellChar cell = make_cell();
    for (ArcTables& arc : cell.arcs)
        add_levels(arc);
    cell.output_cap = {{"X", 10.5 * fF}};
    return cell;
}

}  // namespace

TEST(CharLevels, RoundTripKeepsLevelsAndOutputCapacitance)
{
    KitHeader header = hdll_like_header();
    CellChar cell = cell_with_levels();
    fs::path path = scratch("levels_round_trip") / "xor2_1.csv";
    write_char_csv(path.string(), cell, header, "test");

    // times in ns and not derated, the slew in table units
    std::string text = read_file(path.string());
    EXPECT_NE(text.find("\nlevels,0.01,0.05,0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.85,0.9,0.95,0.98\n"), std::string::npos);
    EXPECT_NE(text.find("\noutput_capacitance,X,0.0105\n"), std::string::npos);
    // A X positive B=0 rise at 10 ps, 0 fF: delay 21 ps, first level 21 x 0.265 = 5.565 ps
    EXPECT_NE(text.find("\nrise_levels,A,X,positive_unate,B=0,0.01333333,0,0.005565,"), std::string::npos);
    EXPECT_LT(text.find("rise_t90,A,X,positive_unate"), text.find("rise_levels,A,X,positive_unate"));
    EXPECT_LT(text.find("rise_levels,A,X,positive_unate"), text.find("cell_fall,A,X,positive_unate"));

    CellChar back = read_char_csv(path.string(), header);
    EXPECT_NEAR(back.output_capacitance("X"), 10.5 * fF, 1e-6 * fF);
    for (const ArcTables& original : cell.arcs) {
        const ArcTables& read =
            back.arc(original.key.related_pin, original.key.sense, original.key.edge, original.key.when);
        EXPECT_EQ(read.levels, waveform_levels);
        ASSERT_EQ(read.level_time.size(), waveform_levels.size());
        for (size_t k = 0; k < waveform_levels.size(); ++k) {
            EXPECT_EQ(read.level_time[k].slew, read.delay.slew);
            EXPECT_EQ(read.level_time[k].load, read.delay.load);
            for (size_t n = 0; n < 12; ++n)
                EXPECT_NEAR(read.level_time[k].value[n], original.level_time[k].value[n],
                            5e-7 * original.level_time[k].value[n]);
        }
    }
}

TEST(CharLevels, GoodCaseReads)
{
    CellChar cell = read_char_csv(cases + "good_levels.csv", hdll_like_header());
    const ArcTables& fall = cell.arc("A", Sense::positive, Edge::fall);
    EXPECT_EQ(fall.levels, waveform_levels);
    ASSERT_EQ(fall.level_time.size(), 14u);
    // fall_levels at 0.1 ns table, 0 pF: 0.0424 ns at level 0.01, 0.2752 ns at 0.98
    EXPECT_DOUBLE_EQ(fall.level_time.front().at(1, 0), 0.0424e-9);
    EXPECT_DOUBLE_EQ(fall.level_time.back().at(1, 0), 0.2752e-9);
    EXPECT_DOUBLE_EQ(fall.level_time.back().slew.front(), 0.01 * 0.75 * 1e-9);
    EXPECT_DOUBLE_EQ(cell.output_capacitance("X"), 10.5 * fF);
}

TEST(CharLevels, OldFileReadsWithoutLevels)
{
    CellChar cell = read_char_csv(cases + "good.csv", hdll_like_header());
    EXPECT_TRUE(cell.arcs[0].levels.empty());
    EXPECT_TRUE(cell.arcs[0].level_time.empty());
    EXPECT_TRUE(cell.output_cap.empty());
    EXPECT_ERROR_HAS(cell.output_capacitance("X"), "sky130_fd_sc_hdll__buf_8", "pin X");
}

TEST(CharLevels, WrongCountFails)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_count.csv", hdll_like_header()),
                     "levels_count.csv line 5: levels: 13 levels, 14 expected");
}

TEST(CharLevels, DescendingLevelFails)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_order.csv", hdll_like_header()),
                     "levels_order.csv line 5: levels: level 0.2 does not follow 0.3 upwards");
}

TEST(CharLevels, LevelOutsideTheSwingFails)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_range.csv", hdll_like_header()),
                     "levels_range.csv line 5: levels: level 1 is not between 0 and 1");
}

TEST(CharLevels, PointWithoutItsRowFails)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_missing_row.csv", hdll_like_header()),
                     "levels_missing_row.csv line 23: point (0.1, 0) of arc "
                     "sky130_fd_sc_hdll__buf_8/A/X/positive_unate/fall has no fall_levels row");
}

TEST(CharLevels, DuplicateRowFails)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_duplicate.csv", hdll_like_header()),
                     "levels_duplicate.csv line 35: point (0.01, 0.01) of rise_levels is given twice");
}

TEST(CharLevels, GarbledTimeFails)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_garbled.csv", hdll_like_header()),
                     "levels_garbled.csv line 35: time at level 5: '0.105x' is not a number");
}

TEST(CharLevels, TimesThatDoNotRiseAlongTheLevelsFail)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_not_increasing.csv", hdll_like_header()),
                     "levels_not_increasing.csv line 38: the time at level 0.5 (0.1785) is not later than at "
                     "level 0.4 (0.21)");
}

TEST(CharLevels, TimesWithoutTheLevelsRecordFail)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_without_record.csv", hdll_like_header()),
                     "levels_without_record.csv line 31: level times without a levels record");
}

TEST(CharLevels, LevelsWithoutTheOutputCapacitanceFail)
{
    EXPECT_ERROR_HAS(read_char_csv(cases + "levels_without_output_capacitance.csv", hdll_like_header()),
                     "levels_without_output_capacitance.csv", "no output_capacitance record of pin X");
}

TEST(CharLevels, OutputCapacitanceThatDiffersBetweenFilesFails)
{
    EXPECT_ERROR_HAS(read_cell_char(cases + "output_capacitance_differs", "sky130_fd_sc_hdll__xor2_1",
                                    hdll_like_header()),
                     "sky130_fd_sc_hdll__xor2_1.A.positive_unate.csv line 8: output capacitance of pin X differs",
                     "sky130_fd_sc_hdll__xor2_1.A.negative_unate.csv");
}

TEST(CharLevels, LevelsThatDifferBetweenFilesFail)
{
    KitHeader header = hdll_like_header();
    CellChar cell = cell_with_levels();
    fs::path dir = scratch("levels_differ");
    std::vector<std::string> paths = write_cell_char(dir.string(), cell, header, "test");
    std::string text = read_file(paths[0]);
    size_t at = text.find(",0.85,");
    ASSERT_NE(at, std::string::npos);
    write_file(paths[0], text.replace(at, 6, ",0.86,"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), cell.cell, header), ".A.positive_unate.csv",
                     "levels differ");
}

TEST(CharLevels, WriterRefusesIncompleteLevels)
{
    KitHeader header = hdll_like_header();
    fs::path dir = scratch("levels_writer");

    CellChar cell = cell_with_levels();
    cell.output_cap.clear();
    EXPECT_ERROR_HAS(write_char_csv((dir / "a.csv").string(), cell, header, "test"), "no output capacitance of pin X");

    cell = make_cell();
    cell.output_cap = {{"X", 10.5 * fF}};
    EXPECT_ERROR_HAS(write_char_csv((dir / "b.csv").string(), cell, header, "test"), "without levels");

    cell = cell_with_levels();
    cell.arcs[1].levels.back() = 0.99;
    EXPECT_ERROR_HAS(write_char_csv((dir / "c.csv").string(), cell, header, "test"), "other levels");

    cell = cell_with_levels();
    std::swap(cell.arcs[2].level_time[4], cell.arcs[2].level_time[5]);
    EXPECT_ERROR_HAS(write_char_csv((dir / "d.csv").string(), cell, header, "test"),
                     "positive_unate[B=0]/rise rise_levels at point (0, 0)", "level 0.4");
    EXPECT_FALSE(fs::exists(dir / "d.csv"));
}

// one file an arc

namespace {

CellChar cell_with_steps_and_states()
{
    CellChar cell = make_cell();
    for (ArcTables& arc : cell.arcs) {
        arc.max_step = grid_3x4();
        for (double& value : arc.max_step.value)
            value /= 10;
        if (arc.key.sense == Sense::positive)
            for (size_t n = 0; n < arc.delay.value.size(); ++n)
                arc.state.push_back((n + static_cast<size_t>(arc.key.edge)) % 3 ? "!C" : "C");
    }
    return cell;
}

}  // namespace

TEST(CellFiles, SplitByRelatedPinAndSenseAndMergedBack)
{
    KitHeader header = hdll_like_header();
    CellChar cell = cell_with_steps_and_states();
    fs::path dir = scratch("cell_files");
    std::vector<std::string> paths = write_cell_char(dir.string(), cell, header, "test");
    ASSERT_EQ(paths.size(), 2u);
    EXPECT_EQ(fs::path(paths[0]).filename().string(), "sky130_fd_sc_hdll__xor2_1.A.negative_unate.csv");
    EXPECT_EQ(fs::path(paths[1]).filename().string(), "sky130_fd_sc_hdll__xor2_1.A.positive_unate.csv");
    EXPECT_EQ(char_file_name("sky130_fd_sc_hd__mux2_1", "S", Sense::negative),
              "sky130_fd_sc_hd__mux2_1.S.negative_unate.csv");

    // each file holds its related pin's capacitance, the step once, and the states it has
    std::string positive = read_file(paths[1]);
    EXPECT_NE(positive.find("\ncapacitance,A,"), std::string::npos);
    EXPECT_EQ(positive.find("\ncapacitance,B,"), std::string::npos);
    EXPECT_NE(positive.find("\nmax_step,A,X,positive_unate,B=0,0.01333333,0,0.002\n"), std::string::npos);
    EXPECT_NE(positive.find("\nrise_state,A,X,positive_unate,B=0,0.01333333,0,C\n"), std::string::npos);
    EXPECT_NE(positive.find("\nfall_state,A,X,positive_unate,B=0,0.01333333,0,!C\n"), std::string::npos);
    size_t steps = 0;
    for (size_t at = positive.find("\nmax_step,"); at != std::string::npos; at = positive.find("\nmax_step,", at + 1))
        ++steps;
    EXPECT_EQ(steps, 12u);
    EXPECT_EQ(read_file(paths[0]).find("_state,"), std::string::npos);

    CellChar back = read_cell_char(dir.string(), cell.cell, header);
    EXPECT_EQ(back.arcs.size(), 4u);
    EXPECT_NEAR(back.capacitance("A"), 1.75 * fF, 1e-6 * fF);
    EXPECT_ERROR_HAS(back.capacitance("B"), "pin B");
    for (const ArcTables& original : cell.arcs) {
        const ArcTables& read =
            back.arc(original.key.related_pin, original.key.sense, original.key.edge, original.key.when);
        EXPECT_EQ(read.state, original.state) << original.key.name();
        ASSERT_EQ(read.max_step.value.size(), 12u);
        for (size_t n = 0; n < 12; ++n)
            EXPECT_NEAR(read.max_step.value[n], original.max_step.value[n], 5e-7 * original.max_step.value[n]);
    }
}

TEST(CellFiles, FileThatIsNotItsArcOrDisagreesFails)
{
    KitHeader header = hdll_like_header();
    CellChar cell = cell_with_steps_and_states();
    const std::string name = cell.cell;
    fs::path dir = scratch("cell_files_bad");

    EXPECT_ERROR_HAS(read_cell_char((dir / "none").string(), name, header), "none");
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), name, header), "no table file of sky130_fd_sc_hdll__xor2_1");

    // a file under another arc's name
    std::vector<std::string> paths = write_cell_char(dir.string(), cell, header, "test");
    fs::rename(paths[0], dir / (name + ".B.negative_unate.csv"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), name, header), ".B.negative_unate.csv",
                     "exactly the arc of its name");
    fs::remove(dir / (name + ".B.negative_unate.csv"));

    // two files, two capacitances of A
    paths = write_cell_char(dir.string(), cell, header, "test");
    std::string text = read_file(paths[0]);
    size_t at = text.find("capacitance,A,0.00175");
    ASSERT_NE(at, std::string::npos);
    write_file(paths[0], text.replace(at, 21, "capacitance,A,0.00176"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), name, header), "capacitance of pin A differs");

    // two netlists
    paths = write_cell_char(dir.string(), cell, header, "test");
    CellChar other = cell;
    other.netlist_sha256 = sha256_hex("another netlist");
    write_char_csv(paths[0], [&] {
        CellChar part = other;
        part.arcs.erase(std::remove_if(part.arcs.begin(), part.arcs.end(),
                                       [](const ArcTables& arc) { return arc.key.sense == Sense::positive; }),
                        part.arcs.end());
        part.pin_cap = {{"A", 1.75 * fF}};
        return part;
    }(), header, "test");
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), name, header), "netlist differs");
}

TEST(CellFiles, StepsAndStatesMustCoverTheGrid)
{
    KitHeader header = hdll_like_header();
    CellChar cell = cell_with_steps_and_states();
    fs::path dir = scratch("cell_files_grid");
    std::vector<std::string> paths = write_cell_char(dir.string(), cell, header, "test");
    std::string text = read_file(paths[1]);

    auto without_line = [&](const std::string& line) {
        std::string changed = text;
        size_t at = changed.find("\n" + line + "\n");
        EXPECT_NE(at, std::string::npos) << line;
        return changed.erase(at, line.size() + 1);
    };
    write_file(paths[1], without_line("max_step,A,X,positive_unate,B=0,0.01333333,0,0.002"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), cell.cell, header), "max_step points");
    write_file(paths[1], without_line("fall_state,A,X,positive_unate,B=0,0.01333333,0,!C"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), cell.cell, header), "fall_state points");

    std::string empty_state = text;
    size_t at = empty_state.find(",0.01333333,0,C\n");
    ASSERT_NE(at, std::string::npos);
    write_file(paths[1], empty_state.replace(at, 16, ",0.01333333,0,\n"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), cell.cell, header), "empty side state");

    // a state on one edge only
    ArcTables& fall = cell.arcs[0];
    ASSERT_EQ(fall.key.edge, Edge::fall);
    fall.state.clear();
    EXPECT_NO_THROW(write_cell_char(dir.string(), cell, header, "test"));
    EXPECT_ERROR_HAS(read_cell_char(dir.string(), cell.cell, header), "fall_state points");
}

// 3 by 4 grid, states named by their index; queries off the grid in both axes and in the
// last interval
TEST(CellFiles, StateNearTakesTheNearestGridPoint)
{
    ArcTables arc;
    arc.key = {"sky130_fd_sc_hd__mux2_1", "A0", "X", Sense::positive, "!S", Edge::rise};
    arc.delay = grid_3x4();
    for (size_t n = 0; n < 12; ++n)
        arc.state.push_back("s" + std::to_string(n));
    EXPECT_EQ(arc.state_near(10 * ps, 0), "s0");
    EXPECT_EQ(arc.state_near(160 * ps, 80 * fF), "s11");
    EXPECT_EQ(arc.state_near(19 * ps, 6 * fF), "s1");          // log-near 10 ps, load-near 5 fF
    EXPECT_EQ(arc.state_near(21 * ps, 6 * fF), "s5");          // past the log middle, 40 ps
    EXPECT_EQ(arc.state_near(150 * ps, 70 * fF), "s11");       // last interval of both
    EXPECT_EQ(arc.state_near(150 * ps, 45 * fF), "s10");
    arc.state.pop_back();
    EXPECT_ERROR_HAS(arc.state_near(10 * ps, 0), "11 side states");
    arc.state.clear();
    EXPECT_EQ(arc.state_near(10 * ps, 0), "");
}
