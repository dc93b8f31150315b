#include <algorithm>
#include <iterator>
#include <regex>
#include <set>

#include "characterise.hpp"
#include "csv.hpp"
#include "delay.hpp"
#include "netlist.hpp"
#include "pimodel.hpp"
#include "sdf.hpp"
#include "specify.hpp"
#include "support.hpp"

namespace numpisheet::testing {

namespace {

namespace fs = std::filesystem;

const std::string cases = std::string(NUMPISHEET_ROOT) + "/tests/cases/paths";

// A copy of the small netlist's files in a fresh folder, for one edit.
std::string copy_cases(const std::string& name)
{
    fs::path dir = fs::temp_directory_path() / ("numpisheet_netlist_" + name);
    fs::remove_all(dir);
    fs::copy(cases, dir, fs::copy_options::recursive);
    return dir.string();
}

void replace_in(const std::string& path, const std::string& from, const std::string& to)
{
    std::string text = read_file(path);
    size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from << " not in " << path;
    text.replace(at, from.size(), to);
    write_file(path, text);
}

DesignFiles files_of(const std::string& dir, const std::string& library)
{
    DesignFiles files;
    files.netlist = dir + "/" + library + ".v";
    files.char_dir = std::string(NUMPISHEET_ROOT) + "/data/char/ss_n40C_1v44";
    files.method = std::string(NUMPISHEET_ROOT) + "/data/method/ss_n40C_1v44.csv";
    files.supported = std::string(NUMPISHEET_ROOT) + "/data/supported/ss_n40C_1v44.csv";
    return files;
}

}  // namespace

TEST(Netlist, VerilogReadsBackAsWritten)
{
    Netlist first = read_verilog(cases + "/hd.v");
    std::string copy = (fs::temp_directory_path() / "numpisheet_netlist_round.v").string();
    write_verilog(copy, first, "test");
    Netlist second = read_verilog(copy);
    EXPECT_EQ(second.module, "paths_hd");
    EXPECT_EQ(second.inputs, first.inputs);
    EXPECT_EQ(second.outputs, first.outputs);
    EXPECT_EQ(second.wires, first.wires);
    EXPECT_EQ(second.assigns, first.assigns);
    ASSERT_EQ(second.instances.size(), first.instances.size());
    for (size_t i = 0; i < first.instances.size(); ++i) {
        EXPECT_EQ(second.instances[i].name, first.instances[i].name);
        EXPECT_EQ(second.instances[i].cell, first.instances[i].cell);
        EXPECT_EQ(second.instances[i].pins, first.instances[i].pins);
    }
}

TEST(Netlist, BadVerilogFails)
{
    const std::string head = "module top (a, y);\n  input a;\n  output y;\n  wire n;\n";
    const std::string cell = "  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(n));\n";
    const std::string tail = "  assign y = n;\nendmodule\n";
    std::vector<std::pair<std::string, std::string>> bad = {
        {head + "  sky130_fd_sc_hd__buf_8 u1 (.A(b), .X(n));\n" + tail, "not declared"},
        {head + "  sky130_fd_sc_hd__buf_8 u1 (.A(a), .A(a), .X(n));\n" + tail, "connected twice"},
        {head + cell + cell + tail, "given twice"},
        {head + cell + "endmodule\n", "no assign"},
        {head + cell + "  assign a = n;\n" + tail, "not an output"},
        {head + cell + tail + "module other;\n", "after endmodule"},
        {"module top (a, y, z);\n  input a;\n  output y;\n  wire n;\n" + cell + tail, "port list"},
        {head + "  always @(a) y = a;\n" + tail, "outside the structural subset"},
        {head + cell + "  assign y = n\nendmodule\n", "expected ';'"},
        {head + cell, "ends early"},
        {"module top (a, y);\n  inout a;\n  output y;\n  wire n;\n" + cell + tail, "'inout' is outside"},
    };
    std::string path = (fs::temp_directory_path() / "numpisheet_netlist_bad.v").string();
    for (const auto& [text, says] : bad) {
        write_file(path, text);
        std::string error = error_of([&] { read_verilog(path); });
        EXPECT_NE(error.find(says), std::string::npos) << text << "\ngave: " << error;
    }
    EXPECT_NE(error_of([] { read_verilog("/nonexistent/netlist.v"); }), "");
}

TEST(Netlist, SdcSubsetReadsAndRefusesTheRest)
{
    std::string path = (fs::temp_directory_path() / "numpisheet_netlist.sdc").string();
    write_file(path, "set_units -time ns -capacitance pF\nset_input_transition -rise 0.06 [get_ports {a}]\n"
                     "set_input_transition -fall 0.08 [get_ports a]\nset_load 0.005 [get_ports {y}]\n");
    PortConstraints ports = read_sdc(path, 0.75);
    EXPECT_DOUBLE_EQ(ports.input_slew_rise.at("a"), 45e-12);
    EXPECT_DOUBLE_EQ(ports.input_slew_fall.at("a"), 60e-12);
    EXPECT_DOUBLE_EQ(ports.output_load.at("y"), 5e-15);

    std::vector<std::pair<std::string, std::string>> bad = {
        {"set_input_transition 0.06 [get_ports {a}]\n", "set_units must come first"},
        {"set_units -time ps -capacitance pF\n", "only 'set_units"},
        {"set_units -time ns -capacitance pF\nset_input_transition -0.06 [get_ports {a}]\n", "not positive"},
        {"set_units -time ns -capacitance pF\nset_input_transition 0.06 a\n", "get_ports"},
        {"set_units -time ns -capacitance pF\nset_load 0.005 [get_ports {y}]\nset_load 0.004 [get_ports {y}]\n",
         "second load"},
        {"set_units -time ns -capacitance pF\ncreate_clock -period 1 [get_ports {a}]\n", "outside the SDC subset"},
        {"set_units -time ns -capacitance pF\nset_load many [get_ports {y}]\n", "load"},
        {"", "no set_units"},
    };
    for (const auto& [text, says] : bad) {
        write_file(path, text);
        std::string error = error_of([&] { read_sdc(path, 1); });
        EXPECT_NE(error.find(says), std::string::npos) << text << "\ngave: " << error;
    }
}

TEST(Netlist, TreesMustBeTheNetsLoads)
{
    std::string dir = copy_cases("trees");
    auto read = [&] { read_design(dir + "/hd.v", dir + "/trees", dir + "/hd.sdc", 1); };
    EXPECT_EQ(error_of(read), "");

    replace_in(dir + "/trees/n2.tree", "sink 3 o1_2 0", "sink 3 o1_2 1e-15");
    EXPECT_NE(error_of(read).find("take their load"), std::string::npos);
    replace_in(dir + "/trees/n2.tree", "sink 3 o1_2 1e-15", "sink 3 o1_3 0");
    EXPECT_NE(error_of(read).find("not the loads of net n2"), std::string::npos);
    replace_in(dir + "/trees/n2.tree", "sink 3 o1_3 0", "sink 3 o1_2 0");
    EXPECT_EQ(error_of(read), "");

    fs::remove(dir + "/trees/n7.tree");
    EXPECT_NE(error_of(read).find("net n7 has no tree"), std::string::npos);
    fs::copy(cases + "/trees/n7.tree", dir + "/trees/n7.tree");

    replace_in(dir + "/trees/n7.tree", "tree n7", "tree n8");
    EXPECT_NE(error_of(read).find("named n8, not n7"), std::string::npos);
    replace_in(dir + "/trees/n7.tree", "tree n8", "tree n7");

    replace_in(dir + "/hd.sdc", "set_load 0.005 [get_ports {o2_1}]\n", "");
    EXPECT_NE(error_of(read).find("output o2_1 has no set_load"), std::string::npos);
}

TEST(Netlist, InputPortThatDrivesNothingFails)
{
    std::string dir = copy_cases("unused");
    replace_in(dir + "/hd.v", "module paths_hd (i1,", "module paths_hd (spare, i1,");
    replace_in(dir + "/hd.v", "  input i1;", "  input spare;\n  input i1;");
    replace_in(dir + "/hd.sdc", "set_input_transition", "set_input_transition 0.1 [get_ports {spare}]\nset_input_transition");
    std::string error = error_of([&] { read_design(dir + "/hd.v", dir + "/trees", dir + "/hd.sdc", 1); });
    EXPECT_NE(error.find("input spare drives nothing"), std::string::npos) << error;
}

// A stage that takes a slew past its table stops there, naming the instance and the net,
// with the slews past the limit that led to it.
TEST(Netlist, SlewPastTheAxisStopsAtTheStageThatTakesIt)
{
    std::string dir = copy_cases("slow");
    TimedDesign clean = time_files(files_of(dir, "hd"));

    // the first net into an instance with 20 fF of wire, its resistance raised to an RC of 20 ns
    std::string chosen;
    for (const NetResult& net : clean.timing.nets) {
        Tree tree = clean.design.trees.at(net.net);
        double r = 0, c = 0;
        for (const Wire& wire : tree.wires) {
            r += wire.r;
            c += wire.c;
        }
        bool feeds = false;
        for (const Sink& sink : tree.sinks)
            feeds = feeds || sink.pin.find('/') != std::string::npos;
        if (!feeds || c < 20e-15)
            continue;
        for (Wire& wire : tree.wires)
            wire.r *= 20e-9 / (r * c);
        write_tree(dir + "/trees/" + net.net + ".tree", tree, "test");
        chosen = net.net;
        break;
    }
    ASSERT_NE(chosen, "");
    std::string error = error_of([&] { time_files(files_of(dir, "hd")); });
    EXPECT_NE(error.find("on net " + chosen + ": "), std::string::npos) << error;
    EXPECT_NE(error.find("is outside the slew axis"), std::string::npos) << error;
    EXPECT_NE(error.find("design violation: net " + chosen), std::string::npos) << error;
}

TEST(Netlist, TiedPinsMustSensitiseTheArcOfTheTables)
{
    // mux2_1 A0 with S high
    std::string dir = copy_cases("mux");
    replace_in(dir + "/hd.v", "u4 (.A0(n3), .A1(1'b1), .S(1'b0)", "u4 (.A0(n3), .A1(1'b1), .S(1'b1)");
    std::string error = error_of([&] { time_files(files_of(dir, "hd")); });
    EXPECT_NE(error.find("u4 A0 to X is sensitised by no arc"), std::string::npos) << error;

    // o21ai_2 B1 with both A pins high: sensitised, but not the state of the tables
    dir = copy_cases("state");
    replace_in(dir + "/hd.v", "u13 (.A1(1'b1), .A2(1'b0)", "u13 (.A1(1'b1), .A2(1'b1)");
    error = error_of([&] { time_files(files_of(dir, "hd")); });
    EXPECT_NE(error.find("not the tables' side state A1&!A2"), std::string::npos) << error;

    // two pins of one instance on nets
    dir = copy_cases("two");
    replace_in(dir + "/hd.v", "u2 (.A(n1), .B(1'b0)", "u2 (.A(n1), .B(i1)");
    error = error_of([&] { time_files(files_of(dir, "hd")); });
    EXPECT_NE(error.find("u2 has two pins driven by nets"), std::string::npos) << error;
}

TEST(Netlist, ArcOutsideTheSupportedSetIsRefusedByName)
{
    std::string dir = copy_cases("supported");
    DesignFiles files = files_of(dir, "hd");
    files.supported = dir + "/supported.csv";
    std::string text = read_file(std::string(NUMPISHEET_ROOT) + "/data/supported/ss_n40C_1v44.csv");
    const std::string arc = "sky130_fd_sc_hd__xor2_1/A/X/negative_unate[B]/fall";
    size_t at = text.find(arc + "\n");
    ASSERT_NE(at, std::string::npos);
    text.erase(at, arc.size() + 1);
    write_file(files.supported, text);

    // u2 ties B low, so its negative sense is written though not active; both are refused
    std::string error = error_of([&] { time_files(files); });
    EXPECT_NE(error.find("u2 refused: " + arc + " is not in the supported set"), std::string::npos) << error;
}

// Hand check: u5 (hd xor2_1 B with A low, positive) from input port i2 at 400 ps onto 29.65 um of
// met1 (26 ohm) and u6/B, so that Ceff is within 1% of Ctotal, and the posedge rise and negedge
// fall are the table at that Ceff.
TEST(Sdf, IopathAgainstTheTablesAndCtotalByHand)
{
    TimedDesign timed = time_files(files_of(cases, "hd"));
    std::string sdf = sdf_text(timed.design, timed.timing, timed.header, "test");

    double ctotal = 2.51262924e-15 + 0.00394477e-12;
    const InstanceTiming& u5 = timed.timing.instance("u5");
    ASSERT_EQ(u5.arcs.size(), 2u);
    const ArcTiming& positive = u5.arcs[0];
    ASSERT_EQ(positive.key.sense, Sense::positive);
    for (int e = 0; e < 2; ++e) {
        EXPECT_NEAR(positive.ceff[e] / ctotal, 1, 0.01);
        EXPECT_DOUBLE_EQ(positive.ramp_slew[e], 400e-12);
    }

    // bilinear between the grid points either side, read from the committed file
    std::map<std::string, std::map<std::pair<double, double>, double>> grid;
    std::set<double> slews, loads;
    for (const CsvRecord& record :
         read_csv_records(std::string(NUMPISHEET_ROOT) + "/data/char/ss_n40C_1v44/sky130_fd_sc_hd__xor2_1.B.positive_unate.csv"))
        if (record.fields[0] == "cell_rise" || record.fields[0] == "cell_fall") {
            double slew = std::stod(record.fields[5]), load = std::stod(record.fields[6]);
            grid[record.fields[0]][{slew, load}] = std::stod(record.fields[7]);
            slews.insert(slew);
            loads.insert(load);
        }
    auto by_hand = [&](const std::string& table, double slew, double load) {
        double s1 = *slews.upper_bound(slew), s0 = *std::prev(slews.upper_bound(slew));
        double l1 = *loads.upper_bound(load), l0 = *std::prev(loads.upper_bound(load));
        double u = (slew - s0) / (s1 - s0), v = (load - l0) / (l1 - l0);
        auto at = [&](double x, double y) { return grid[table].at({x, y}); };
        double low = at(s0, l0) * (1 - v) + at(s0, l1) * v;
        double high = at(s1, l0) * (1 - v) + at(s1, l1) * v;
        return (low * (1 - u) + high * u) * 1e3;   // ps
    };
    std::string cell = sdf_cell(sdf, "u5");
    std::vector<double> posedge = sdf_values(cell, "(IOPATH (posedge B) X");
    std::vector<double> negedge = sdf_values(cell, "(IOPATH (negedge B) X");
    ASSERT_EQ(posedge.size(), 2u);
    ASSERT_EQ(negedge.size(), 2u);
    double rise = by_hand("cell_rise", 0.4, positive.ceff[0] * 1e12);
    double fall = by_hand("cell_fall", 0.4, positive.ceff[1] * 1e12);
    EXPECT_NEAR(posedge[0], rise, 0.002);
    EXPECT_NEAR(negedge[1], fall, 0.002);
    EXPECT_GT(std::fabs(rise - fall), 50);   // a swap would show
}

// Hand check: the INTERCONNECT of the long met1 net to o1_1 is the sink model's wire delay of
// u1 (hd buf_8, input port i1 at 60 ps) at its own Ceff, rise first.
TEST(Sdf, InterconnectIsTheSinkModel)
{
    TimedDesign timed = time_files(files_of(cases, "hd"));
    std::string sdf = sdf_text(timed.design, timed.timing, timed.header, "test");
    Tree tree = model_tree(timed.design, "n1", timed.tables);
    Pi pi = reduce_tree(tree).at(0);
    const CellChar& buf = timed.tables.at("sky130_fd_sc_hd__buf_8");
    const InstanceTiming& u1 = timed.timing.instance("u1");

    size_t sink = 0;
    while (tree.sinks[sink].pin != "o1_1")
        ++sink;
    std::vector<double> interconnect = sdf_values(sdf, "(INTERCONNECT u1/X o1_1");
    ASSERT_EQ(interconnect.size(), 2u);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        int e = edge == Edge::rise ? 0 : 1;
        NetTiming model = net_timing(buf.arc("A", Sense::positive, edge), tree, pi, 60e-12, u1.arcs[0].ceff[e]);
        EXPECT_NEAR(interconnect[e], model.sinks[sink].wire_delay * 1e12, 0.0006);
    }
    // a 2.9 mm met1 line: the far end lags by a large share of the rise
    EXPECT_GT(interconnect[0], 100);
    EXPECT_NE(interconnect[0], interconnect[1]);
}

// u3 (hd xor2_1 A, B high) is negative: its output rise takes n2's falling waveform at u3/A,
// whose slew is several times shorter than the rising one there.
TEST(Sdf, NegativeStageTakesTheOtherInputEdge)
{
    TimedDesign timed = time_files(files_of(cases, "hd"));
    const NetResult& n2 = timed.timing.net("n2");
    size_t sink = 0;
    while (n2.sinks[sink] != "u3/A")
        ++sink;
    double rising = n2.edge[0].sink_slew[sink], falling = n2.edge[1].sink_slew[sink];
    EXPECT_GT(rising, 2 * falling);

    const InstanceTiming& u3 = timed.timing.instance("u3");
    ASSERT_EQ(u3.arcs[0].key.sense, Sense::negative);
    EXPECT_DOUBLE_EQ(u3.arcs[0].input_slew[0], falling);
    EXPECT_DOUBLE_EQ(u3.arcs[0].input_slew[1], rising);
    const CellChar& xor2 = timed.tables.at("sky130_fd_sc_hd__xor2_1");
    Pi pi = reduce_tree(model_tree(timed.design, "n3", timed.tables)).at(0);
    Method method = read_method(std::string(NUMPISHEET_ROOT) + "/data/method/ss_n40C_1v44.csv");
    for (Edge edge : {Edge::rise, Edge::fall}) {
        int e = edge == Edge::rise ? 0 : 1;
        const ArcTables& arc = xor2.arc("A", Sense::negative, edge, "B");
        const std::vector<double>& waveform = n2.edge[1 - e].sink_waveform[sink];
        EXPECT_DOUBLE_EQ(u3.arcs[0].ramp_slew[e], equivalent_ramp(arc, pi, e ? rising : falling, waveform, method).slew);
        EXPECT_DOUBLE_EQ(u3.arcs[0].delay[e], arc.delay.lookup(u3.arcs[0].ramp_slew[e], u3.arcs[0].ceff[e], "u3"));
    }
}

TEST(Sdf, NonUnateArcsByInputEdge)
{
    TimedDesign timed = time_files(files_of(cases, "hd"));
    std::string sdf = sdf_text(timed.design, timed.timing, timed.header, "test");
    for (const char* name : {"u2", "u3"}) {
        const InstanceTiming& xor2 = timed.timing.instance(name);
        ASSERT_EQ(xor2.arcs.size(), 2u);
        const ArcTiming& positive = xor2.arcs[0].key.sense == Sense::positive ? xor2.arcs[0] : xor2.arcs[1];
        const ArcTiming& negative = xor2.arcs[0].key.sense == Sense::positive ? xor2.arcs[1] : xor2.arcs[0];
        std::string cell = sdf_cell(sdf, name);
        std::vector<double> posedge = sdf_values(cell, "(IOPATH (posedge A) X");
        std::vector<double> negedge = sdf_values(cell, "(IOPATH (negedge A) X");
        ASSERT_EQ(posedge.size(), 2u);
        ASSERT_EQ(negedge.size(), 2u);
        EXPECT_DOUBLE_EQ(posedge[0], femtoseconds(positive.delay[0]) / 1000.0);
        EXPECT_DOUBLE_EQ(posedge[1], femtoseconds(negative.delay[1]) / 1000.0);
        EXPECT_DOUBLE_EQ(negedge[0], femtoseconds(negative.delay[0]) / 1000.0);
        EXPECT_DOUBLE_EQ(negedge[1], femtoseconds(positive.delay[1]) / 1000.0);
        EXPECT_EQ(cell.find("IOPATH B"), std::string::npos);
        EXPECT_EQ(cell.find("edge B)"), std::string::npos);
    }
    EXPECT_TRUE(timed.timing.instance("u2").arcs[0].key.sense == Sense::positive);
    EXPECT_TRUE(timed.timing.instance("u3").arcs[0].key.sense == Sense::negative);
}

TEST(Sdf, ValuesToTheFemtosecond)
{
    EXPECT_EQ(sdf_value(123456), "123.456");
    EXPECT_EQ(sdf_value(5), "0.005");
    EXPECT_EQ(sdf_value(-1005), "-1.005");
    EXPECT_EQ(sdf_value(0), "0.000");
    EXPECT_EQ(femtoseconds(1.2345e-12), 1235);
    EXPECT_EQ(femtoseconds(-2.0004e-15), -2);
    EXPECT_THROW(femtoseconds(std::nan("")), Error);
}

TEST(Sdf, HeaderFromTheKit)
{
    TimedDesign timed = time_files(files_of(cases, "hdll"));
    std::string sdf = sdf_text(timed.design, timed.timing, timed.header, "test");
    for (const char* line : {"(SDFVERSION \"3.0\")", "(DESIGN \"paths_hdll\")", "(VOLTAGE 1.44::1.44)",
                             "(PROCESS \"ss\")", "(TEMPERATURE -40::-40)", "(TIMESCALE 1ps)", "(DIVIDER /)"})
        EXPECT_NE(sdf.find(line), std::string::npos) << line;
    EXPECT_NE(sdf.find("(INTERCONNECT i2 u5/B (0.000) (0.000))"), std::string::npos);
}

TEST(Specify, LibertyFunctionsAsVerilog)
{
    EXPECT_EQ(verilog_expression("(A&!B) | (!A&B)", "xor"), "(A&!B) | (!A&B)");
    EXPECT_EQ(verilog_expression("(!A1&!B1) | (!A2&!B1)", "a21oi"), "(!A1&!B1) | (!A2&!B1)");
    EXPECT_THROW(verilog_expression("A B", "implicit"), Error);
    EXPECT_THROW(verilog_expression("(A) (B)", "implicit"), Error);
    EXPECT_THROW(verilog_expression("A'", "postfix"), Error);
    EXPECT_THROW(verilog_expression("A+B", "plus"), Error);
    EXPECT_THROW(verilog_expression("  ", "empty"), Error);
}

TEST(Specify, WholeFemtosecondsAndStateDependentPaths)
{
    TimedDesign timed = time_files(files_of(cases, "hd"));
    std::map<std::string, std::map<std::string, std::string>> functions;
    for (const auto& [cell, table] : timed.tables)
        functions[cell] = cell_functions(timed.header.file, cell);
    std::string text = specify_text(timed.design, timed.timing, functions);
    EXPECT_EQ(text.rfind("`timescale 1fs/1fs\n", 0), 0u);

    // each path is the IOPATH plus the wire into A at the edge that makes the output's
    const InstanceTiming& u3 = timed.timing.instance("u3");
    const ArcTiming& negative = u3.arcs[0];
    const ArcTiming& positive = u3.arcs[1];
    const NetResult& n2 = timed.timing.net("n2");
    size_t sink = std::find(n2.sinks.begin(), n2.sinks.end(), "u3/A") - n2.sinks.begin();
    ASSERT_LT(sink, n2.sinks.size());
    long long wire_rise = femtoseconds(n2.edge[0].wire_delay[sink]);
    long long wire_fall = femtoseconds(n2.edge[1].wire_delay[sink]);
    ASSERT_NE(wire_rise, wire_fall);
    std::string expected_negative = "if (B) (A => X) = (" + std::to_string(femtoseconds(negative.delay[0]) + wire_fall) +
                                    ", " + std::to_string(femtoseconds(negative.delay[1]) + wire_rise) + ");";
    std::string expected_positive = "if (!B) (A => X) = (" + std::to_string(femtoseconds(positive.delay[0]) + wire_rise) +
                                    ", " + std::to_string(femtoseconds(positive.delay[1]) + wire_fall) + ");";
    size_t module = text.find("module sky130_fd_sc_hd__xor2_1__u3 (A, B, X);");
    ASSERT_NE(module, std::string::npos);
    std::string body = text.substr(module, text.find("endmodule", module) - module);
    EXPECT_NE(body.find(expected_negative), std::string::npos) << body;
    EXPECT_NE(body.find(expected_positive), std::string::npos) << body;
    EXPECT_NE(body.find("assign X = (A&!B) | (!A&B);"), std::string::npos);

    // no fraction anywhere in a delay
    std::regex delay(R"(\) = \(([0-9]+), ([0-9]+)\);)");
    size_t paths = 0;
    for (auto match = std::sregex_iterator(text.begin(), text.end(), delay); match != std::sregex_iterator(); ++match)
        ++paths;
    size_t arrows = 0;
    for (size_t at = text.find("=>"); at != std::string::npos; at = text.find("=>", at + 2))
        ++arrows;
    EXPECT_EQ(paths, arrows);
    EXPECT_GT(paths, 18u);
    EXPECT_NE(text.find("module paths_hd ("), std::string::npos);

    // an output port's own wire, in place of its assign
    const NetResult& n1 = timed.timing.net("n1");
    size_t port = std::find(n1.sinks.begin(), n1.sinks.end(), "o1_1") - n1.sinks.begin();
    ASSERT_LT(port, n1.sinks.size());
    std::string o1_1 = "(A => Y) = (" + std::to_string(femtoseconds(n1.edge[0].wire_delay[port])) + ", " +
                       std::to_string(femtoseconds(n1.edge[1].wire_delay[port])) + ");";
    module = text.find("module paths_hd__o1_1 (A, Y);");
    ASSERT_NE(module, std::string::npos);
    EXPECT_NE(text.substr(module, text.find("endmodule", module) - module).find(o1_1), std::string::npos);
    EXPECT_NE(text.find("  paths_hd__o1_1 o1_1_wire (.A(n1), .Y(o1_1));\n"), std::string::npos);
    EXPECT_EQ(text.find("assign o1_1"), std::string::npos);
}

TEST(Specify, MissingFunctionFails)
{
    TimedDesign timed = time_files(files_of(cases, "hdll"));
    std::map<std::string, std::map<std::string, std::string>> functions;
    EXPECT_THROW(specify_text(timed.design, timed.timing, functions), Error);
    EXPECT_THROW(cell_functions(timed.header.file, "sky130_fd_sc_hdll__nokit_1"), Error);
}

TEST(Specify, PortWireNameTakenOrSinkMissingFails)
{
    TimedDesign timed = time_files(files_of(cases, "hdll"));
    std::map<std::string, std::map<std::string, std::string>> functions;
    for (const auto& [cell, table] : timed.tables)
        functions[cell] = cell_functions(timed.header.file, cell);
    ASSERT_NO_THROW(specify_text(timed.design, timed.timing, functions));

    Design taken = timed.design;
    taken.netlist.wires.push_back("o1_1_wire");
    EXPECT_ERROR_HAS(specify_text(taken, timed.timing, functions), "o1_1_wire", "already a name");

    Design named = timed.design;
    named.netlist.module = "sky130_fd_sc_hdll__buf_8__u1";
    EXPECT_ERROR_HAS(specify_text(named, timed.timing, functions), "would be both the top and instance u1");

    // a port, then an instance pin, that its net's timing lacks
    for (const char* sink : {"o1_1", "u2/A"}) {
        DesignTiming lacking = timed.timing;
        for (NetResult& net : lacking.nets)
            if (net.net == "n1")
                for (std::string& name : net.sinks)
                    if (name == sink)
                        name = "u99/A";
        EXPECT_ERROR_HAS(specify_text(timed.design, lacking, functions), "n1 has no sink", sink);
    }
}

}  // namespace numpisheet::testing

namespace numpisheet::testing {

namespace {

// Tables whose delay is d0 + slope S + 1 kohm C, so that a ramp switches the cell at the
// fraction 0.5 + 0.6 slope of its swing, on slews from 10 ps to 5 ns.
ArcTables linear_tables(double slope)
{
    ArcKey key{"sky130_fd_sc_hd__buf_8", "A", "X", Sense::positive, "", Edge::rise};
    ArcTables arc = ideal_driver_tables(key, 1000, 50e-12, 12, 8, 100);
    for (size_t i = 0; i < arc.delay.slew.size(); ++i)
        for (size_t j = 0; j < arc.delay.load.size(); ++j)
            arc.delay.value[i * arc.delay.load.size() + j] = 100e-12 + slope * arc.delay.slew[i] + 1000 * arc.delay.load[j];
    return arc;
}

// Times of 1 - exp(-t / tau) at the sink levels, from its own 50%
std::vector<double> exponential(double tau)
{
    std::vector<double> times;
    for (double level : sink_levels)
        times.push_back(-tau * std::log(1 - level) - tau * std::log(2.0));
    return times;
}

}  // namespace

TEST(Netlist, EquivalentRampByHand)
{
    Method method;
    Pi lumped;
    lumped.c_total = 20e-15;
    const double tau = 200e-12;
    auto ramp_of = [&](double slope, double slew, const std::vector<double>& waveform) {
        return equivalent_ramp(linear_tables(slope), lumped, slew, waveform, method).slew;
    };

    // a ramp of 300 ps keeps its slew at every switching fraction
    std::vector<double> ramp;
    for (double level : sink_levels)
        ramp.push_back((level - 0.5) * 300e-12 / 0.6);
    for (double slope : {-0.3, 0.0, 0.05, 0.4, 0.9})
        EXPECT_NEAR(ramp_of(slope, 123e-12, ramp) / 300e-12, 1, 1e-9) << slope;

    // switching at 90%: 0.6 tau ln 5 / 0.4; at 30%: 0.6 tau ln(7/5) / 0.2, unequal either side of 50%
    double late = ramp_of(0.4 / 0.6, tau * std::log(4.0), exponential(tau));
    EXPECT_NEAR(late / (0.6 * tau * std::log(5.0) / 0.4), 1, 1e-3);
    double early = ramp_of(-0.2 / 0.6, tau * std::log(4.0), exponential(tau));
    EXPECT_NEAR(early / (0.6 * tau * std::log(7.0 / 5.0) / 0.2), 1, 1e-3);
    EXPECT_GT(late, 2 * early);

    // at 92%, between levels, the tail is read in ln(1 - p): 0.6 tau ln(0.5 / 0.08) / 0.42
    double between = ramp_of(0.42 / 0.6, tau, exponential(tau));
    EXPECT_NEAR(between / (0.6 * tau * std::log(0.5 / 0.08) / 0.42), 1, 1e-3);

    // at 53% the ends of the middle band blended: 1.0939 tau at 40%, 1.3389 tau at 60%
    double at40 = 0.6 * tau * std::log(0.6 / 0.5) / 0.1, at60 = 0.6 * tau * std::log(0.5 / 0.4) / 0.1;
    double middle = ramp_of(0.05, tau, exponential(tau));
    EXPECT_NEAR(middle / (at40 + 0.65 * (at60 - at40)), 1, 1e-3);
    double inside = ramp_of(0.0999 / 0.6, tau, exponential(tau));
    double outside = ramp_of(0.1001 / 0.6, tau, exponential(tau));
    EXPECT_NEAR(inside / outside, 1, 2e-3);

    // past the last level the last level
    double clamped = ramp_of(1.2, tau, exponential(tau));
    EXPECT_NEAR(clamped / (0.6 * tau * std::log(0.5 / 0.05) / 0.45), 1, 1e-3);

    // a port's ramp is its slew; a waveform of other levels is an error
    EXPECT_DOUBLE_EQ(ramp_of(0.4, 77e-12, {}), 77e-12);
    EXPECT_THROW(ramp_of(0.4, tau, {0, 1e-12}), Error);
}

// Slope 0.2 below the grid slew of 141 ps and 0.1 above it: below, the rule asks for the 62%
// ramp (1.372 tau), above for the blended 56% ramp (1.290 tau), and with tau = 141 ps / 1.33 both
// lie across the node, so the substitution would swap for ever. The root is the node itself.
TEST(Netlist, EquivalentRampWhereTheSlopeJumps)
{
    ArcTables arc = linear_tables(0);
    double node = arc.delay.slew[6];
    ASSERT_NEAR(node, 141.42e-12, 0.01e-12);
    for (size_t i = 0; i < arc.delay.slew.size(); ++i)
        for (size_t j = 0; j < arc.delay.load.size(); ++j) {
            double slew = arc.delay.slew[i];
            arc.delay.value[i * arc.delay.load.size() + j] =
                100e-12 + 0.2 * std::min(slew, node) + 0.1 * std::max(0.0, slew - node) + 1000 * arc.delay.load[j];
        }
    Pi lumped;
    lumped.c_total = 20e-15;
    double tau = node / 1.33;
    EquivalentRamp ramp = equivalent_ramp(arc, lumped, tau * std::log(4.0), exponential(tau), Method{});
    EXPECT_NEAR(ramp.slew / node, 1, 2e-3);
    EXPECT_FALSE(ramp.held);

    // a tail that asks for more than the axis holds at its end and says so
    EquivalentRamp held = equivalent_ramp(linear_tables(0.4 / 0.6), lumped, 1e-9, exponential(3e-9), Method{});
    EXPECT_DOUBLE_EQ(held.slew, arc.delay.slew.back());
    EXPECT_TRUE(held.held);
}

}  // namespace numpisheet::testing
