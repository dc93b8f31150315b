#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "support.hpp"
#include "kit.hpp"
#include "netlist.hpp"
#include "paths.hpp"
#include "sdf.hpp"

using namespace numpisheet;
using numpisheet::testing::error_of;
using numpisheet::testing::scratch_folder;

namespace {

const std::string root = NUMPISHEET_ROOT;
const std::string cases = root + "/tests/cases/paths";

const Design& hd_design()
{
    static const Design design = read_design(cases + "/hd.v", cases + "/trees", cases + "/hd.sdc",
                                             load_kit_header("sky130", "hd", "ss_n40C_1v44").slew_derate);
    return design;
}

const TimedDesign& hd_timed()
{
    static const TimedDesign timed = [] {
        DesignFiles files;
        files.netlist = cases + "/hd.v";
        files.char_dir = root + "/data/char/ss_n40C_1v44";
        files.method = root + "/data/method/ss_n40C_1v44.csv";
        files.supported = root + "/data/supported/ss_n40C_1v44.csv";
        return time_files(files);
    }();
    return timed;
}

bool has(const std::vector<std::string>& list, const std::string& item)
{
    return std::find(list.begin(), list.end(), item) != list.end();
}

// OpenSTA's report on hd with our SDF, as sta/paths.tcl printed it
const std::string hd_summary =
    "                                                          Not   \n"
    "Delay type                        Total    Annotated   Annotated\n"
    "----------------------------------------------------------------\n"
    "cell arcs                            54          24          30\n"
    "internal net arcs                    14          14           0\n"
    "net arcs from primary inputs          4           4           0\n"
    "net arcs to primary outputs          15          15           0\n"
    "----------------------------------------------------------------\n"
    "                                     87          57          30\n"
    "\n"
    "Unannotated Arcs\n";

const std::string hd_list =
    " delay              u10/A0 -> u10/X \n"
    " delay              u10/S -> u10/X \n"
    " delay              u10/S -> u10/X \n"
    " delay              u11/A2 -> u11/Y \n"
    " delay              u11/B1 -> u11/Y \n"
    " delay              u12/A1 -> u12/Y \n"
    " delay              u12/B1 -> u12/Y \n"
    " delay              u13/A1 -> u13/Y \n"
    " delay              u13/A2 -> u13/Y \n"
    " delay              u15/A2 -> u15/Y \n"
    " delay              u15/B1 -> u15/Y \n"
    " delay              u16/A1 -> u16/Y \n"
    " delay              u16/B1 -> u16/Y \n"
    " delay              u17/A1 -> u17/Y \n"
    " delay              u17/A2 -> u17/Y \n"
    " delay              u2/B -> u2/X \n"
    " delay              u2/B -> u2/X \n"
    " delay              u3/B -> u3/X \n"
    " delay              u3/B -> u3/X \n"
    " delay              u4/A1 -> u4/X \n"
    " delay              u4/S -> u4/X \n"
    " delay              u4/S -> u4/X \n"
    " delay              u5/A -> u5/X \n"
    " delay              u5/A -> u5/X \n"
    " delay              u6/A -> u6/X \n"
    " delay              u6/A -> u6/X \n"
    " delay              u7/A0 -> u7/X \n"
    " delay              u7/A1 -> u7/X \n"
    " delay              u8/A0 -> u8/X \n"
    " delay              u8/A1 -> u8/X \n";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        ADD_FAILURE() << "'" << from << "' is not in the text";
    else
        text.replace(at, from.size(), to);
    return text;
}

// the hd report with u1/A -> u1/X unannotated as well
std::string hd_report_with_driven_arc()
{
    std::string summary = replaced(hd_summary, "cell arcs                            54          24          30",
                                   "cell arcs                            54          23          31");
    summary = replaced(summary, "                                     87          57          30",
                       "                                     87          56          31");
    return summary + " delay              u1/A -> u1/X \n" + hd_list;
}

PathTiming path(const std::string& input, Edge input_edge, const std::string& output, Edge output_edge, double arrival)
{
    return {input, input_edge, output, output_edge, arrival};
}

StaRun hd_sta_run(const std::string& folder, const std::string& sdf)
{
    StaRun run;
    run.script = root + "/sta/paths.tcl";
    run.liberty = kit_header_path("sky130", "hd", "ss_n40C_1v44");
    run.netlist = cases + "/hd.v";
    run.top = "paths_hd";
    run.sdf = sdf;
    run.sdc = cases + "/hd.sdc";
    run.log = folder + "/sta.log";
    return run;
}

}  // namespace

// annotation

TEST(Paths, CleanHdReportPassesAndNamesTheTiedArcs)
{
    Annotation annotation = check_annotation(hd_summary + hd_list, hd_design());
    EXPECT_TRUE(annotation.offending.empty());

    // each arc once, though the report lists a non-unate arc twice
    EXPECT_EQ(annotation.tied.size(), 24u);
    for (const char* arc : {"u2/B -> u2/X", "u10/S -> u10/X", "u13/A2 -> u13/Y", "u17/A1 -> u17/Y"})
        EXPECT_TRUE(has(annotation.tied, arc)) << arc;
    EXPECT_EQ(std::count(annotation.tied.begin(), annotation.tied.end(), "u2/B -> u2/X"), 1);
}

TEST(Paths, DrivenArcInTheListFailsNamingIt)
{
    Annotation annotation = check_annotation(hd_report_with_driven_arc(), hd_design());
    EXPECT_EQ(annotation.offending, std::vector<std::string>{"u1/A -> u1/X"});
    EXPECT_EQ(annotation.tied.size(), 24u);

    // a net arc is never expected
    std::string summary = replaced(hd_summary, "internal net arcs                    14          14           0",
                                   "internal net arcs                    14          13           1");
    summary = replaced(summary, "                                     87          57          30",
                       "                                     87          56          31");
    annotation = check_annotation(summary + " internal net       u1/X -> u2/A \n" + hd_list, hd_design());
    EXPECT_EQ(annotation.offending, std::vector<std::string>{"internal net u1/X -> u2/A"});
}

TEST(Paths, GarbledReportFails)
{
    EXPECT_ERROR_HAS(check_annotation("Unannotated Arcs\n" + hd_list, hd_design()), "before the summary table");
    EXPECT_ERROR_HAS(check_annotation("", hd_design()), "no row 'cell arcs'");
    EXPECT_ERROR_HAS(check_annotation(hd_summary, hd_design()), "30 cell arcs not annotated", "0 'delay'");
    EXPECT_ERROR_HAS(check_annotation(hd_summary + hd_list + " loop               u1/A -> u1/X \n", hd_design()),
                     "no known label");
    EXPECT_ERROR_HAS(check_annotation(hd_summary + replaced(hd_list, "u2/B -> u2/X", "u2/B u2/X"), hd_design()),
                     "is not 'LABEL FROM -> TO'");
    EXPECT_ERROR_HAS(check_annotation(hd_summary + replaced(hd_list, "u2/B -> u2/X", "u99/B -> u99/X"), hd_design()),
                     "no instance u99");
    std::string uneven = replaced(hd_summary, "          24          30", "          24          31");
    EXPECT_ERROR_HAS(check_annotation(uneven + hd_list, hd_design()), "does not add up");
    std::string renamed = replaced(hd_summary, "internal net arcs", "internal arcs");
    EXPECT_ERROR_HAS(check_annotation(renamed + hd_list, hd_design()), "unknown row 'internal arcs'");
}

// The design's required test: a copy of the SDF without one driven IOPATH fails the bench.
TEST(Paths, SdfWithoutOneDrivenArcFailsTheBench)
{
    std::string folder = scratch_folder("Paths", "SdfWithoutOneDrivenArc").string();
    const TimedDesign& timed = hd_timed();
    std::string text = sdf_text(timed.design, timed.timing, timed.header, "test");
    write_file(folder + "/clean.sdf", text);

    std::string line = "        (IOPATH A X (";
    size_t cell = text.find("(INSTANCE u1)");
    ASSERT_NE(cell, std::string::npos);
    size_t start = text.find(line, cell);
    ASSERT_NE(start, std::string::npos);
    size_t end = text.find('\n', start);
    write_file(folder + "/cut.sdf", text.substr(0, start) + text.substr(end + 1));

    StaPaths clean;
    ASSERT_NO_THROW(clean = run_sta_paths(hd_sta_run(folder + "/clean", folder + "/clean.sdf"), timed.design));
    EXPECT_EQ(clean.paths.size(), 30u);
    EXPECT_TRUE(has(clean.annotation.tied, "u2/B -> u2/X"));

    EXPECT_ERROR_HAS(run_sta_paths(hd_sta_run(folder + "/cut", folder + "/cut.sdf"), timed.design),
                     "not annotated", "u1/A -> u1/X");
}

TEST(Paths, MissingStaFails)
{
    std::string folder = scratch_folder("Paths", "MissingSta").string();
    const TimedDesign& timed = hd_timed();
    write_file(folder + "/hd.sdf", sdf_text(timed.design, timed.timing, timed.header, "test"));
    StaRun run = hd_sta_run(folder, folder + "/hd.sdf");
    run.sta = folder + "/no_such_sta";
    EXPECT_ERROR_HAS(run_sta_paths(run, timed.design), "not on PATH");
}

// OpenSTA's output

TEST(Paths, StaOutputIsReadStrictly)
{
    std::string good = "begin annotation\n" + hd_summary + hd_list + "end annotation\n" +
                       "path i1 rise o1_1 ^ 981.681\npath i1 fall o1_3 ^ 3120.063\nend paths\n";
    StaOutput output = read_sta_output(good, "sta.log");
    ASSERT_EQ(output.paths.size(), 2u);
    EXPECT_EQ(output.paths[1].name(), "i1 fall -> o1_3 rise");
    EXPECT_NEAR(output.paths[0].arrival, 981.681e-12, 1e-18);
    EXPECT_EQ(output.annotation, hd_summary + hd_list);

    EXPECT_ERROR_HAS(read_sta_output("Warning: sdf.sdf line 3, instance u99 not found.\n" + good, "sta.log"),
                     "sta.log line 1", "Warning");
    EXPECT_ERROR_HAS(read_sta_output(replaced(good, "end paths", "Error: something"), "sta.log"), "Error: something");
    EXPECT_ERROR_HAS(read_sta_output(replaced(good, "end paths\n", ""), "sta.log"), "before the end of the paths");
    EXPECT_ERROR_HAS(read_sta_output(replaced(good, "end annotation\n", ""), "sta.log"),
                     "inside the annotation report");
    EXPECT_ERROR_HAS(read_sta_output(replaced(good, "^ 981.681", "^ 981.681 ps"), "sta.log"), "unparsed line");
    EXPECT_ERROR_HAS(read_sta_output(replaced(good, "^ 981.681", "up 981.681"), "sta.log"), "neither ^ nor v");
    EXPECT_ERROR_HAS(read_sta_output(replaced(good, "fall o1_3", "rise o1_1"), "sta.log"), "a second path");
    EXPECT_ERROR_HAS(read_sta_output("", "sta.log"), "before the annotation report");
}

// model

TEST(Paths, ModelPathsFollowTheSensesAndSumTheSdf)
{
    const TimedDesign& timed = hd_timed();
    std::vector<PathTiming> paths = model_paths(timed.design, timed.timing);
    ASSERT_EQ(paths.size(), 30u);
    EXPECT_EQ(paths[0].name(), "i1 rise -> o1_1 rise");

    // buf_8, xor2_1 with B low, xor2_1 with B high, mux2_1 on A0
    std::map<std::string, Edge> i1_rise;
    for (const PathTiming& path : paths)
        if (path.input == "i1" && path.input_edge == Edge::rise)
            i1_rise[path.output] = path.output_edge;
    EXPECT_EQ(i1_rise.at("o1_2"), Edge::rise);
    EXPECT_EQ(i1_rise.at("o1_3"), Edge::fall);
    EXPECT_EQ(i1_rise.at("o1_4"), Edge::fall);

    // the arrival is the sum of the SDF entries on the path: u1's IOPATH and u1/X to o1_1
    const InstanceTiming& u1 = timed.timing.instance("u1");
    const NetResult& n1 = timed.timing.net("n1");
    size_t port = std::find(n1.sinks.begin(), n1.sinks.end(), "o1_1") - n1.sinks.begin();
    ASSERT_LT(port, n1.sinks.size());
    long long expected = femtoseconds(u1.arcs[0].delay[0]) + femtoseconds(n1.edge[0].wire_delay[port]);
    EXPECT_NEAR(paths[0].arrival, expected * 1e-15, 1e-19);

    std::vector<StageTiming> stages = model_stages(timed.design, timed.timing, Edge::fall);
    ASSERT_FALSE(stages.empty());
    EXPECT_EQ(stages[0].from, "u1/A");
    EXPECT_EQ(stages[0].to, "u1/X");
    EXPECT_FALSE(stages[0].wire);
    EXPECT_EQ(stages[0].edge, Edge::fall);
    EXPECT_EQ(stages.back().input, "i4");
}

TEST(Paths, DeckTiesSidePinsRampsTheInputsAndMeasuresThePathEdges)
{
    const TimedDesign& timed = hd_timed();
    PathsDeckSetup setup;
    setup.vdd = 1.44;
    setup.header_file = "model_header.spice";
    setup.deck_template = root + "/decks/paths.sp";
    for (const auto& [cell, ports] : std::map<std::string, std::string>{
             {"sky130_fd_sc_hd__buf_8", "A VGND VNB VPB VPWR X"},
             {"sky130_fd_sc_hd__xor2_1", "A B VGND VNB VPB VPWR X"},
             {"sky130_fd_sc_hd__mux2_1", "A0 A1 S VGND VNB VPB VPWR X"},
             {"sky130_fd_sc_hd__o21ai_2", "A1 A2 B1 VGND VNB VPB VPWR Y"},
             {"sky130_fd_sc_hd__a21oi_2", "A1 A2 B1 VGND VNB VPB VPWR Y"}})
        setup.subckts[cell] = ".subckt " + cell + " " + ports + "\n.ends " + cell + "\n";

    std::string deck = paths_deck(timed.design, timed.timing, Edge::rise, setup);
    EXPECT_EQ(deck.rfind("* numpisheet paths: paths_hd with every input rising\n", 0), 0u);
    EXPECT_NE(deck.find("\n.include model_header.spice\n"), std::string::npos);
    EXPECT_NE(deck.find("\nXcell_u2 snk_n1_2 0 0 0 vpwr vpwr drv_n2 sky130_fd_sc_hd__xor2_1\n"), std::string::npos);
    EXPECT_NE(deck.find("\nXcell_u10 vpwr in_i3 vpwr 0 0 vpwr vpwr drv_n10 sky130_fd_sc_hd__mux2_1\n"),
              std::string::npos);

    // 0.4 ns 20-80 is a full ramp of 0.667 ns
    EXPECT_NE(deck.find("\nVin_i2 in_i2 0 PWL(0 0 1e-10 0 7.66666667e-10 1.44)\n"), std::string::npos);

    // the net n1 as its own subcircuit, the port o1_1 with its set_load and u2/A with none
    const Tree& n1 = timed.design.trees.at("n1");
    EXPECT_NE(deck.find("\n.subckt paths_wire_n1 n0 n2 n3\n"), std::string::npos);
    EXPECT_NE(deck.find("\nXwire_n1 drv_n1 snk_n1_2 snk_n1_3 paths_wire_n1\n"), std::string::npos);
    std::string block = deck.substr(deck.find(".subckt paths_wire_n1"));
    block = block.substr(0, block.find(".ends"));
    double c_total = 0;
    std::istringstream lines(block);
    for (std::string line; std::getline(lines, line);)
        if (line[0] == 'C')
            c_total += std::stod(line.substr(line.rfind(' ') + 1));
    double wires = 0;
    for (const Wire& wire : n1.wires)
        wires += wire.c;
    EXPECT_NEAR(c_total, wires + 5e-15, 1e-20);

    // the edges of the path: u3 inverts, so n3 and o1_3 fall
    EXPECT_NE(deck.find("\nmeas tran t_snk_n1_2 when v(snk_n1_2)=0.72 rise=1\n"), std::string::npos);
    EXPECT_NE(deck.find("\nmeas tran t_snk_n4_2 when v(snk_n4_2)=0.72 fall=1\n"), std::string::npos);
    EXPECT_NE(deck.find("\nmeas tran v_start_in_i1 find v(in_i1) at=1e-10\n"), std::string::npos);

    setup.subckts.erase("sky130_fd_sc_hd__a21oi_2");
    EXPECT_ERROR_HAS(paths_deck(timed.design, timed.timing, Edge::rise, setup),
                     "no subcircuit for sky130_fd_sc_hd__a21oi_2");
}

// comparison

TEST(Paths, PctIsRelativeToNgspiceInBothOrders)
{
    EXPECT_NEAR(path_pct(110e-12, 100e-12), 10.0, 1e-9);
    EXPECT_NEAR(path_pct(100e-12, 110e-12), 100.0 / 11.0, 1e-9);
    EXPECT_NEAR(path_pct(2000e-12, 2000e-12), 0.0, 1e-12);
    EXPECT_ERROR_HAS(path_pct(100e-12, 0), "not positive");
    EXPECT_ERROR_HAS(path_pct(100e-12, -5e-12), "not positive");
    EXPECT_ERROR_HAS(path_pct(NAN, 100e-12), "not finite");
}

TEST(Paths, ComparisonNeedsEveryPathAndItsEdge)
{
    std::vector<PathTiming> model = {path("i1", Edge::rise, "o1_1", Edge::rise, 990e-12),
                                     path("i1", Edge::rise, "o1_3", Edge::fall, 3800e-12)};
    std::vector<PathTiming> sta = {path("i1", Edge::rise, "o1_1", Edge::rise, 990e-12),
                                   path("i1", Edge::rise, "o1_3", Edge::fall, 3800e-12)};
    std::vector<PathTiming> spice = {path("i1", Edge::rise, "o1_1", Edge::rise, 900e-12),
                                     path("i1", Edge::rise, "o1_3", Edge::fall, 4000e-12)};
    std::vector<PathComparison> compared = compare_paths(model, sta, spice, "hd");
    ASSERT_EQ(compared.size(), 2u);
    EXPECT_NEAR(compared[0].pct, 10.0, 1e-9);
    EXPECT_NEAR(compared[1].pct, 5.0, 1e-9);

    EXPECT_ERROR_HAS(compare_paths(model, {sta[0]}, spice, "hd"), "OpenSTA has no path i1 rise o1_3");
    EXPECT_ERROR_HAS(compare_paths(model, sta, {spice[1]}, "hd"), "ngspice has no path i1 rise o1_1");
    std::vector<PathTiming> flipped = sta;
    flipped[1].output_edge = Edge::rise;
    EXPECT_ERROR_HAS(compare_paths(model, flipped, spice, "hd"), "OpenSTA ends i1 rise o1_3 in a rise");
    std::vector<PathTiming> extra = spice;
    extra.push_back(path("i2", Edge::fall, "o2_1", Edge::rise, 1e-9));
    EXPECT_ERROR_HAS(compare_paths(model, sta, extra, "hd"), "ngspice has a path i2 fall o2_1");
    EXPECT_ERROR_HAS(compare_paths(model, {sta[0], sta[0], sta[1]}, spice, "hd"), "OpenSTA gives i1 rise o1_1 twice");

    // OpenSTA's arrival against the sum of the SDF entries: 4 fs either way passes, 6 fs fails
    for (double off : {4e-15, -4e-15}) {
        std::vector<PathTiming> near = sta;
        near[1].arrival += off;
        EXPECT_EQ(compare_paths(model, near, spice, "hd").size(), 2u) << off;
    }
    for (double off : {6e-15, -6e-15}) {
        std::vector<PathTiming> far = sta;
        far[1].arrival += off;
        EXPECT_ERROR_HAS(compare_paths(model, far, spice, "hd"), "OpenSTA gives i1 rise o1_3", "SDF entries on it sum to");
    }
}
