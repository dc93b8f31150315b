#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "support.hpp"
#include "bench.hpp"
#include "characterise.hpp"
#include "cli.hpp"
#include "driver.hpp"
#include "pairs.hpp"
#include "pimodel.hpp"
#include "spice.hpp"

using namespace numpisheet;
using numpisheet::testing::pending_file;
namespace fs = std::filesystem;

namespace {

const std::string root = NUMPISHEET_ROOT;

// met1 stand-in without resistance, so every net is lumped: 0.125 fF/um
LayerRC made_up_layer()
{
    LayerRC layer;
    layer.name = "met1";
    layer.r_per_um = 0;
    layer.c_per_um = 0.125e-15;
    return layer;
}

// One rise arc on slews 10 ps to 2 ns and loads 0 to axis_end. The delay is intrinsic plus
// per_ff for each fF of load at every slew, so a lookup is exact by hand.
CellChar made_up_cell(const std::string& cell, double pin_c, double axis_end, double intrinsic, double per_ff)
{
    CellChar table;
    table.cell = cell;
    table.pin_cap = {{"A", pin_c}};
    ArcTables arc;
    arc.key = {cell, "A", "X", Sense::positive, "", Edge::rise};
    for (Table2D* grid : {&arc.delay, &arc.transition, &arc.t90}) {
        grid->slew = {10e-12, 2e-9};
        grid->load = {0, axis_end};
    }
    for (int i = 0; i < 2; ++i)
        for (double load : arc.delay.load) {
            double delay = intrinsic + per_ff * load * 1e15;
            arc.delay.value.push_back(delay);
            arc.t90.value.push_back(2 * delay);
            arc.transition.value.push_back(delay);
        }

    // output crossings a fixed 100 ps a level apart around the delay
    arc.levels = waveform_levels;
    for (double level : arc.levels) {
        Table2D grid = arc.delay;
        for (double& value : grid.value)
            value += (level - 0.5) * 100e-12;
        arc.level_time.push_back(grid);
    }
    arc.driver = current_driver(arc, 1e-15);
    table.arcs = {arc};
    return table;
}

}  // namespace

// nets of a pair

TEST(PairNets, LongNetCutToTheWeakerTwinInEitherOrder)
{
    LayerRC layer = made_up_layer();

    // hd: (202 - 2) fF / 0.125 fF/um = 1600 um; hdll: (123 - 3) / 0.125 = 960 um
    CellChar hd = made_up_cell("sky130_fd_sc_hd__buf_8", 2e-15, 202e-15, 20e-12, 1e-12);
    CellChar hdll = made_up_cell("sky130_fd_sc_hdll__buf_8", 3e-15, 123e-15, 30e-12, 2e-12);
    EXPECT_NEAR(longest_wire_um(hd, layer), 1600, 1e-9);
    EXPECT_NEAR(longest_wire_um(hdll, layer), 960, 1e-9);
    PairNets nets = pair_nets(hd, hdll, layer, 10, 2000);
    EXPECT_NEAR(nets.short_um, 10, 1e-12);
    EXPECT_NEAR(nets.long_um, 960, 1e-9);
    EXPECT_EQ(nets.limiting_cell, hdll.cell);

    // the axes swapped: hd (123 - 2) / 0.125 = 968 um, hdll (202 - 3) / 0.125 = 1592 um
    hd = made_up_cell(hd.cell, 2e-15, 123e-15, 20e-12, 1e-12);
    hdll = made_up_cell(hdll.cell, 3e-15, 202e-15, 30e-12, 2e-12);
    nets = pair_nets(hd, hdll, layer, 10, 2000);
    EXPECT_NEAR(nets.long_um, 968, 1e-9);
    EXPECT_EQ(nets.limiting_cell, hd.cell);

    // the long net stays inside the weaker axis with its own sink
    Tree net = straight_net("long", hd, layer, nets.long_um, {50e-12});
    EXPECT_LE(net.total_c(), 123e-15);
    EXPECT_GT(net.total_c() + 0.1 * layer.c_per_um, 123e-15);
}

TEST(PairNets, JustInsideAndJustPastTheAxis)
{
    LayerRC layer = made_up_layer();
    CellChar wide = made_up_cell("sky130_fd_sc_hdll__buf_8", 3e-15, 1e-12, 30e-12, 2e-12);

    // an axis that takes 2000.05 um keeps the asked 2000 um, one of 1999.95 um cuts it to 1999.9
    CellChar hd = made_up_cell("sky130_fd_sc_hd__buf_8", 2e-15, 2e-15 + 2000.05 * 0.125e-15, 20e-12, 1e-12);
    PairNets nets = pair_nets(hd, wide, layer, 10, 2000);
    EXPECT_NEAR(nets.long_um, 2000, 1e-9);
    EXPECT_EQ(nets.limiting_cell, "");
    hd = made_up_cell(hd.cell, 2e-15, 2e-15 + 1999.95 * 0.125e-15, 20e-12, 1e-12);
    nets = pair_nets(hd, wide, layer, 10, 2000);
    EXPECT_NEAR(nets.long_um, 1999.9, 1e-9);
    EXPECT_EQ(nets.limiting_cell, hd.cell);

    // a short net of 10 um fits an axis of 10.05 um and fails one of 9.95 um
    hd = made_up_cell(hd.cell, 2e-15, 2e-15 + 10.05 * 0.125e-15, 20e-12, 1e-12);
    nets = pair_nets(hd, wide, layer, 10, 2000);
    EXPECT_NEAR(nets.long_um, 10, 1e-9);
    hd = made_up_cell(hd.cell, 2e-15, 2e-15 + 9.95 * 0.125e-15, 20e-12, 1e-12);
    EXPECT_ERROR_HAS(pair_nets(hd, wide, layer, 10, 2000), "sky130_fd_sc_hd__buf_8: the short net of 10 um",
                     "at most 9.9 um");

    // a pin that fills the axis alone, and nets given the wrong way round
    CellChar full = made_up_cell(hd.cell, 2e-15, 2e-15, 20e-12, 1e-12);
    EXPECT_ERROR_HAS(longest_wire_um(full, layer), "fills the load axis");
    EXPECT_ERROR_HAS(pair_nets(wide, wide, layer, 2000, 10), "the short net must be positive and shorter");
}

TEST(PairNets, SlewMustLieOnEveryTable)
{
    CellChar cell = made_up_cell("sky130_fd_sc_hdll__buf_8", 3e-15, 100e-15, 30e-12, 2e-12);
    KitHeader header;
    header.slew_derate = 0.75;
    check_slew_covered(cell, header, 10e-12);
    check_slew_covered(cell, header, 2e-9);
    // 2001 ps is a table slew of 2668 ps in a library that derates by 0.75
    EXPECT_ERROR_HAS(check_slew_covered(cell, header, 2.001e-9), "sky130_fd_sc_hdll__buf_8: an input slew of 2001 ps",
                     "table slew 2668 ps", "cover 10 to 2000 ps");
    EXPECT_ERROR_HAS(check_slew_covered(cell, header, 9.99e-12), "an input slew of 9.99 ps");
}

TEST(PairNets, NetIsOneWireToTheCellsOwnFirstPin)
{
    LayerRC layer = made_up_layer();
    layer.r_per_um = 0.892857;
    CellChar cell = made_up_cell("sky130_fd_sc_hd__buf_8", 2e-15, 100e-15, 20e-12, 1e-12);
    Tree net = straight_net("short", cell, layer, 10, {50e-12, 1e-9});
    ASSERT_EQ(net.wires.size(), 1u);
    EXPECT_EQ(net.wires[0].from, 0);
    EXPECT_EQ(net.wires[0].to, 1);
    EXPECT_NEAR(net.wires[0].r, 8.92857, 1e-9);
    EXPECT_NEAR(net.wires[0].c, 1.25e-15, 1e-27);
    ASSERT_EQ(net.sinks.size(), 1u);
    EXPECT_EQ(net.sinks[0].node, 1);
    EXPECT_EQ(net.sinks[0].pin, "sky130_fd_sc_hd__buf_8/A");
    EXPECT_NEAR(net.total_c(), 3.25e-15, 1e-27);

    // written and read back unchanged
    std::string path = (numpisheet::testing::scratch_folder("PairNets", "file") / "short.tree").string();
    write_tree(path, net, "test");
    Tree back = read_tree(path);
    EXPECT_EQ(back.wires[0].r, net.wires[0].r);
    EXPECT_EQ(back.wires[0].c, net.wires[0].c);
    EXPECT_EQ(back.sinks[0].c, net.sinks[0].c);
}

// ratio of the twins

TEST(TwinRatio, NgspiceAndPrimaryAgainstHandCalculation)
{
    // 10 um at 0.125 fF/um: hd 1.25 + 2 = 3.25 fF gives 20 + 3.25 = 23.25 ps, hdll 1.25 + 3 =
    // 4.25 fF gives 30 + 2 x 4.25 = 38.5 ps, so the estimate ratio is 38.5 / 23.25 = 1.655914;
    // made-up ngspice delays of 25 and 40 ps give 1.6
    LayerRC layer = made_up_layer();
    CellChar hd = made_up_cell("sky130_fd_sc_hd__buf_8", 2e-15, 100e-15, 20e-12, 1e-12);
    CellChar hdll = made_up_cell("sky130_fd_sc_hdll__buf_8", 3e-15, 100e-15, 30e-12, 2e-12);
    Method method;
    std::vector<BenchPoint> points;
    for (const auto& [cell, reference] : {std::pair<const CellChar*, double>{&hd, 25e-12}, {&hdll, 40e-12}}) {
        BenchPoint point;
        point.arc = cell->arcs[0].key;
        point.slew = 50e-12;
        point.pi = reduce_tree(straight_net("short", *cell, layer, 10, {50e-12})).front();
        point.reference.tree_delay = reference;
        point.reference.ceff = point.pi.c_total;
        evaluate_estimates(point, twin_arc(*cell, cell->arcs[0].key), method);
        points.push_back(point);
    }
    TwinRatio ratio = twin_ratio(points[0], points[1], Estimator::iterated);
    EXPECT_NEAR(ratio.reference, 1.6, 1e-12);
    EXPECT_NEAR(ratio.estimate, 38.5 / 23.25, 1e-9);

    // hd first, so a slower hdll gives a ratio above 1 and the swapped pair its inverse
    TwinRatio swapped = twin_ratio(points[1], points[0], Estimator::iterated);
    EXPECT_NEAR(swapped.reference, 25.0 / 40, 1e-12);
    EXPECT_NEAR(swapped.estimate, 23.25 / 38.5, 1e-9);

    // a failed estimate on either side leaves no estimate ratio
    for (size_t side : {0u, 1u}) {
        std::vector<BenchPoint> failed = points;
        for (Estimate& estimate : failed[side].estimates)
            estimate.ok = estimate.estimator != Estimator::iterated;
        TwinRatio broken = twin_ratio(failed[0], failed[1], Estimator::iterated);
        EXPECT_TRUE(std::isnan(broken.estimate)) << side;
        EXPECT_NEAR(broken.reference, 1.6, 1e-12);
    }
    points[1].estimates.clear();
    EXPECT_ERROR_HAS(twin_ratio(points[0], points[1], Estimator::iterated), "no iterated estimate");
}

TEST(TwinRatio, MissingTwinArcFails)
{
    CellChar hd = made_up_cell("sky130_fd_sc_hd__buf_8", 2e-15, 100e-15, 20e-12, 1e-12);
    ArcKey fall = hd.arcs[0].key;
    fall.edge = Edge::fall;
    EXPECT_ERROR_HAS(twin_arc(hd, fall), "no arc from A", "fall");
}

// pairs with one twin in the library

namespace {

const std::vector<std::string> library = {"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hdll__buf_8",
                                          "sky130_fd_sc_hd__a21oi_2"};
const std::string refused = "tool: signoff extract refuses the cell (5 nfets | 3)";

}  // namespace

TEST(PairSelection, KindWithOneTwinIsNamedWithItsReason)
{
    std::string pending = pending_file("PairSelection", "one", "# open items\ntodo:sdf  SDF writer not built\n"
                                              "todo:cell:sky130_fd_sc_hdll__a21oi_2  " + refused + "\n");
    PairSelection selection = select_pairs(library, {}, pending);
    EXPECT_EQ(selection.kinds, std::vector<std::string>{"buf_8"});
    ASSERT_EQ(selection.not_run.size(), 1u);
    EXPECT_EQ(selection.not_run[0].cell, "sky130_fd_sc_hdll__a21oi_2");
    EXPECT_EQ(selection.not_run[0].reason, refused);

    std::string section = not_run_section(selection.not_run);
    EXPECT_EQ(section.rfind("Pairs not run\n-------------\n\n", 0), 0u) << section;
    EXPECT_NE(section.find("| a21oi_2 | sky130_fd_sc_hdll__a21oi_2 | tool: signoff extract refuses the cell "
                           "(5 nfets \\| 3) |\n"),
              std::string::npos)
        << section;
    EXPECT_EQ(not_run_section({}), "");

    // both twins in the library: the list is not needed, so an absent one is not read
    selection = select_pairs({library[0], library[1]}, {}, pending + ".absent");
    EXPECT_EQ(selection.kinds, std::vector<std::string>{"buf_8"});
    EXPECT_TRUE(selection.not_run.empty());
}

TEST(PairSelection, AskedKindWithMissingTwinIsStated)
{
    std::string pending = pending_file("PairSelection", "asked", "todo:cell:sky130_fd_sc_hdll__a21oi_2  " + refused + "\n"
                                                "todo:cell:sky130_fd_sc_hd__o21ai_2  B1 failed its step halving\n"
                                                "todo:cell:sky130_fd_sc_hdll__o21ai_2  see the hd row\n");
    PairSelection selection = select_pairs(library, {"a21oi_2", "buf_8", "o21ai_2"}, pending);
    EXPECT_EQ(selection.kinds, std::vector<std::string>{"buf_8"});
    ASSERT_EQ(selection.not_run.size(), 3u);
    EXPECT_EQ(selection.not_run[0].cell, "sky130_fd_sc_hdll__a21oi_2");
    EXPECT_EQ(selection.not_run[1].cell, "sky130_fd_sc_hd__o21ai_2");
    EXPECT_EQ(selection.not_run[1].reason, "B1 failed its step halving");
    EXPECT_EQ(selection.not_run[2].cell, "sky130_fd_sc_hdll__o21ai_2");

    // a run of that kind alone stops before any simulation and gives the reason
    std::string config = (numpisheet::testing::scratch_folder("PairSelection", "config") / "numpisheet.toml").string();
    write_file(config, "[library]\ncells = [\"sky130_fd_sc_hd__buf_8\", \"sky130_fd_sc_hdll__buf_8\", "
                       "\"sky130_fd_sc_hd__a21oi_2\"]\n");
    std::string out = (numpisheet::testing::scratch_folder("PairSelection", "out") / "pairs.md").string();
    std::string errors;
    EXPECT_EQ(numpisheet::testing::run_command({"pairs", "--kinds", "a21oi_2", "--config", config, "--pending",
                                                pending, "--method", root + "/data/method/ss_n40C_1v44.csv",
                                                "--out", out},
                                               errors),
              1);
    EXPECT_NE(errors.find("a21oi_2 not run, sky130_fd_sc_hdll__a21oi_2: " + refused), std::string::npos) << errors;
    EXPECT_NE(errors.find("no cell pair to run"), std::string::npos) << errors;
    EXPECT_FALSE(fs::exists(out));
}

TEST(PairSelection, MissingReasonFileOrGarbledRowFails)
{
    const std::string row = "todo:cell:sky130_fd_sc_hdll__a21oi_2  " + refused + "\n";
    EXPECT_ERROR_HAS(select_pairs(library, {}, pending_file("PairSelection", "no_row", "todo:sdf  SDF writer not built\n")),
                     "sky130_fd_sc_hdll__a21oi_2 is not run", "no row todo:cell:sky130_fd_sc_hdll__a21oi_2");
    std::string absent = (numpisheet::testing::scratch_folder("PairSelection", "absent") / "pending").string();
    EXPECT_ERROR_HAS(select_pairs(library, {}, absent), absent.c_str(), "cannot read the open-items list");
    EXPECT_ERROR_HAS(select_pairs(library, {}, pending_file("PairSelection", "garbled", row + "todo:sdf SDF writer not built\n")),
                     "pending:2: row 'todo:sdf SDF writer not built' has no two spaces");
    EXPECT_ERROR_HAS(select_pairs(library, {"buf_8", "o21ai_2"}, pending_file("PairSelection", "asked_no_row", row)),
                     "no row todo:cell:sky130_fd_sc_hd__o21ai_2");

    // the same through the command, before any simulation
    std::string config = (numpisheet::testing::scratch_folder("PairSelection", "config_fail") / "numpisheet.toml").string();
    write_file(config, "[library]\ncells = [\"sky130_fd_sc_hd__buf_8\", \"sky130_fd_sc_hdll__buf_8\", "
                       "\"sky130_fd_sc_hd__a21oi_2\"]\n");
    std::string errors;
    EXPECT_EQ(numpisheet::testing::run_command({"pairs", "--config", config, "--pending",
                                                pending_file("PairSelection", "command", "todo:sdf  SDF writer not built\n"),
                                                "--method", root + "/data/method/ss_n40C_1v44.csv", "--out",
                                                (fs::path(config).parent_path() / "pairs.md").string()},
                                               errors),
              1);
    EXPECT_NE(errors.find("no row todo:cell:sky130_fd_sc_hdll__a21oi_2"), std::string::npos) << errors;
}

// Each of the ten cells of the two libraries is in the [library] or has its reason in the
// project's own pending list.
TEST(PairSelection, EveryCellIsInTheLibraryOrPending)
{
    const std::vector<std::string> kinds = {"buf_8", "xor2_1", "mux2_1", "o21ai_2", "a21oi_2"};
    std::vector<std::string> cells = configured_cells(root + "/signoff/numpisheet.toml");
    PairSelection selection = select_pairs(cells, kinds, root + "/signoff/pending");
    for (const std::string& kind : kinds)
        for (const std::string& cell : {"sky130_fd_sc_hd__" + kind, "sky130_fd_sc_hdll__" + kind}) {
            bool listed = std::find(cells.begin(), cells.end(), cell) != cells.end();
            bool pending = std::any_of(selection.not_run.begin(), selection.not_run.end(),
                                       [&](const CellNotRun& item) { return item.cell == cell; });
            EXPECT_NE(listed, pending) << cell;
        }
}

// one ngspice point of the pairs run against a direct reference run of the same net file

TEST(PairPoint, MatchesTheReferenceCommand)
{
    const std::string cell = "sky130_fd_sc_hd__buf_8";
    const std::string netlist = root + "/build/extracted/" + cell + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing: run signoff extract first";
    fs::path dir = numpisheet::testing::scratch_folder("PairPoint", "buf_8");

    KitHeader header = load_kit_header("sky130", "hd", "ss_n40C_1v44");
    CellChar tables = read_cell_tables(root + "/data/char/ss_n40C_1v44", cell, header);
    LayerRC met1 = read_tech_lef(tech_lef_path("sky130")).at("met1");
    std::string path = (dir / "net.tree").string();
    write_tree(path, straight_net(cell + ".long", tables, met1, 2000, {50e-12, 1e-9}), "test");
    Tree net = read_tree(path);

    RefSetup setup;
    setup.vdd = header.voltage;
    setup.netlist_file = netlist;
    setup.header_file = (dir / "header.spice").string();
    write_file(setup.header_file, model_header_text("sky130", {"ss_n40C_1v44", header.process, header.voltage,
                                                               header.temperature}));
    std::string runs = (dir / "pairs").string();
    prepare_run_folder(runs);
    Method method = read_method(root + "/data/method/ss_n40C_1v44.csv");
    BenchPoint point = pair_point(tables.arc("A", Sense::positive, Edge::rise), net, 50e-12, setup, runs, method);

    std::vector<std::string> words = {"numpisheet", "reference", "--tree",  path,    "--cell",
                                      cell,         "--edge",    "rise",    "--slew", "50e-12",
                                      "--netlist",  netlist,     "--runs",  (dir / "direct").string()};
    std::vector<char*> argv;
    for (std::string& word : words)
        argv.push_back(word.data());
    ::testing::internal::CaptureStdout();
    int status = dispatch(static_cast<int>(argv.size()), argv.data());
    std::string printed = ::testing::internal::GetCapturedStdout();
    ASSERT_EQ(status, 0);
    std::map<std::string, double> values = parse_spice_values(printed);
    ASSERT_TRUE(values.count("tree_delay")) << printed;

    std::printf("pairs %.6g s, reference command %.6g s, c_total %.6g F\n", point.reference.tree_delay,
                values["tree_delay"], net.total_c());
    EXPECT_NEAR(values["c_total"], net.total_c(), 1e-6 * net.total_c());
    EXPECT_NEAR(point.reference.tree_delay, values["tree_delay"], 1e-3 * values["tree_delay"]);
    EXPECT_NEAR(point.reference.ceff, values["ceff"], 2e-3 * values["ceff"]);
}
