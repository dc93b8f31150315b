#include <cmath>
#include <cstdio>
#include <regex>

#include "characterise.hpp"
#include "netlist.hpp"
#include "paths.hpp"
#include "sdf.hpp"
#include "specify.hpp"
#include "support.hpp"

namespace numpisheet::testing {

namespace {

namespace fs = std::filesystem;

const std::string root = NUMPISHEET_ROOT;

// stdout and stderr of a shell command, and its exit status
int run_tool(const std::string& command, std::string& output)
{
    output.clear();
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return -1;
    char buffer[4096];
    while (size_t count = fread(buffer, 1, sizeof buffer, pipe))
        output.append(buffer, count);
    return pclose(pipe);
}

struct Written {
    TimedDesign timed;
    std::string sdf_path;
    std::string sdf;
    std::string specify_path;
};

Written write_outputs(const std::string& library)
{
    DesignFiles files;
    files.netlist = root + "/tests/cases/paths/" + library + ".v";
    files.char_dir = root + "/data/char/ss_n40C_1v44";
    files.method = root + "/data/method/ss_n40C_1v44.csv";
    files.supported = root + "/data/supported/ss_n40C_1v44.csv";
    TimedDesign timed = time_files(files);

    fs::path dir = fs::temp_directory_path() / ("numpisheet_readers_" + library);
    fs::create_directories(dir);
    Written written;
    written.timed = timed;
    written.sdf_path = (dir / (library + ".sdf")).string();
    written.sdf = sdf_text(timed.design, timed.timing, timed.header, "test");
    write_file(written.sdf_path, written.sdf);

    std::map<std::string, std::map<std::string, std::string>> functions;
    for (const auto& [cell, table] : timed.tables)
        functions[cell] = cell_functions(timed.header.file, cell);
    written.specify_path = (dir / (library + ".specify.v")).string();
    write_file(written.specify_path, specify_text(timed.design, timed.timing, functions));
    return written;
}

// One SDF value in whole femtoseconds: an INTERCONNECT ("u1/X u2/A") or an instance's
// IOPATH ("A X", or "posedge A X" for one by input edge)
long long sdf_entry(const std::string& sdf, const std::string& instance, const std::string& path, Edge edge)
{
    std::string where = instance.empty() ? sdf : sdf_cell(sdf, instance);
    std::string start = instance.empty() ? "(INTERCONNECT " + path + " " : "(IOPATH " + path + " ";
    if (path.rfind("posedge ", 0) == 0 || path.rfind("negedge ", 0) == 0)
        start = "(IOPATH (" + path.substr(0, path.rfind(' ')) + ")" + path.substr(path.rfind(' ')) + " ";
    std::vector<double> values = sdf_values(where, start);
    if (values.size() != 2)
        throw Error("no SDF entry " + start + " of '" + instance + "'");
    return std::llround(values[edge == Edge::rise ? 0 : 1] * 1000);
}

// The path's SDF entries summed by hand: back from the output port through each driving
// instance to the input port, then forward through the active senses.
long long sdf_path_sum(const Written& written, const PathTiming& path, Edge& output_edge)
{
    const Design& design = written.timed.design;
    const Netlist& netlist = design.netlist;
    std::string net;
    for (const auto& [port, wire] : netlist.assigns)
        if (port == path.output)
            net = wire;

    std::vector<std::string> hops = {path.output};   // sinks, output first
    std::vector<const InstanceTiming*> stages;
    while (std::find(netlist.inputs.begin(), netlist.inputs.end(), net) == netlist.inputs.end()) {
        std::string driver = design.drivers.at(net);
        const InstanceTiming& instance = written.timed.timing.instance(driver.substr(0, driver.find('/')));
        stages.push_back(&instance);
        hops.push_back(instance.instance + "/" + instance.input);
        for (const Instance& cell : netlist.instances)
            if (cell.name == instance.instance)
                net = cell.net_of(instance.input);
    }
    if (net != path.input)
        throw Error(path.name() + " starts at " + net);

    const std::string& sdf = written.sdf;
    Edge edge = path.input_edge;
    long long sum = sdf_entry(sdf, "", net + " " + hops.back(), edge);
    for (size_t k = stages.size(); k-- > 0;) {
        const InstanceTiming& instance = *stages[k];
        Edge out = instance.arcs[0].key.sense == Sense::positive ? edge : (edge == Edge::rise ? Edge::fall : Edge::rise);
        std::string plain = instance.input + " " + instance.output;
        std::string by_edge = (edge == Edge::rise ? "posedge " : "negedge ") + plain;
        bool unate = instance.arcs.size() == 1;
        sum += sdf_entry(sdf, instance.instance, unate ? plain : by_edge, out);
        sum += sdf_entry(sdf, "", instance.instance + "/" + instance.output + " " + hops[k], out);
        edge = out;
    }
    output_edge = edge;
    return sum;
}

// A bench for the top module: every input rises at once, then falls, and each output
// change is printed with its delay.
std::string ports_bench(const Netlist& netlist)
{
    std::ostringstream text;
    text << "`timescale 1fs/1fs\nmodule ports_bench;\n  reg armed, rising;\n  time started;\n";
    for (const std::string& port : netlist.inputs)
        text << "  reg " << port << ";\n";
    for (const std::string& port : netlist.outputs)
        text << "  wire " << port << ";\n";
    text << "  " << netlist.module << " dut (";
    std::vector<std::string> ports = netlist.inputs;
    ports.insert(ports.end(), netlist.outputs.begin(), netlist.outputs.end());
    for (size_t k = 0; k < ports.size(); ++k)
        text << (k ? ", " : "") << "." << ports[k] << "(" << ports[k] << ")";
    text << ");\n";
    for (const std::string& port : netlist.outputs)
        text << "  always @(" << port << ") if (armed) $display(\"%s " << port << " %b delay_fs=%0d\", rising ? \"rise\" : "
             << "\"fall\", " << port << ", $time - started);\n";
    text << "  task drive(input value);\n    begin\n      rising = value;\n      started = $time;\n";
    for (const std::string& port : netlist.inputs)
        text << "      " << port << " = value;\n";
    text << "      #100000000;\n    end\n  endtask\n"
         << "  initial begin\n    armed = 0;\n";
    for (const std::string& port : netlist.inputs)
        text << "    " << port << " = 0;\n";
    text << "    #100000000;\n    armed = 1;\n    drive(1);\n    drive(0);\n    $finish;\n  end\nendmodule\n";
    return text.str();
}

}  // namespace

TEST(Readers, YosysReadsTheSpecifyWithNoWarning)
{
    for (const char* library : {"hd", "hdll"}) {
        Written written = write_outputs(library);
        std::string output;
        // -e '.*' turns every warning into an error
        int status = run_tool("yosys -q -e '.*' -p 'read_verilog -specify " + written.specify_path +
                                  "; hierarchy -check -top paths_" + library + "'",
                              output);
        EXPECT_EQ(status, 0) << output;
        EXPECT_EQ(output, "") << library;
    }
}

TEST(Readers, IcarusXor2PathInBothSensesIsTheSdf)
{
    for (const char* library : {"hd", "hdll"}) {
        Written written = write_outputs(library);
        std::string module = std::string("sky130_fd_sc_") + library + "__xor2_1__u2";
        std::string vvp = written.specify_path + ".vvp";
        std::string output;
        int status = run_tool("iverilog -gspecify -s xor2_bench -DXOR2=" + module + " -o " + vvp + " " +
                                  root + "/tests/cases/paths/xor2_bench.v " + written.specify_path,
                              output);
        ASSERT_EQ(status, 0) << output;
        EXPECT_EQ(output, "") << library;
        status = run_tool("vvp -n " + vvp, output);
        ASSERT_EQ(status, 0) << output;

        std::map<std::string, long long> printed;
        std::regex line(R"(B=([01]) A([\^v]) X([\^v]) delay_fs=([0-9]+))");
        for (auto match = std::sregex_iterator(output.begin(), output.end(), line); match != std::sregex_iterator();
             ++match)
            printed[(*match)[1].str() + (*match)[2].str() + (*match)[3].str()] = std::stoll((*match)[4]);
        ASSERT_EQ(printed.size(), 4u) << output;

        // u2's paths carry the wire from u1/X into A at the input's edge
        const std::string& sdf = written.sdf;
        long long wire_rise = sdf_entry(sdf, "", "u1/X u2/A", Edge::rise);
        long long wire_fall = sdf_entry(sdf, "", "u1/X u2/A", Edge::fall);
        EXPECT_EQ(printed.at("0^^"), sdf_entry(sdf, "u2", "posedge A X", Edge::rise) + wire_rise) << library;   // positive
        EXPECT_EQ(printed.at("1^v"), sdf_entry(sdf, "u2", "posedge A X", Edge::fall) + wire_rise) << library;   // negative
        EXPECT_EQ(printed.at("1v^"), sdf_entry(sdf, "u2", "negedge A X", Edge::rise) + wire_fall) << library;
        EXPECT_EQ(printed.at("0vv"), sdf_entry(sdf, "u2", "negedge A X", Edge::fall) + wire_fall) << library;
    }
}

// Every path of the top module from port to port in Icarus against the sum of the path's SDF
// entries, IOPATH and INTERCONNECT, in both edges.
TEST(Readers, IcarusPortToPortIsTheSdfPathSum)
{
    for (const char* library : {"hd", "hdll"}) {
        Written written = write_outputs(library);
        std::string bench = written.specify_path + ".ports.v";
        write_file(bench, ports_bench(written.timed.design.netlist));
        std::string vvp = written.specify_path + ".ports.vvp";
        std::string output;
        int status = run_tool("iverilog -gspecify -s ports_bench -o " + vvp + " " + bench + " " + written.specify_path,
                              output);
        ASSERT_EQ(status, 0) << output;
        EXPECT_EQ(output, "") << library;
        status = run_tool("vvp -n " + vvp, output);
        ASSERT_EQ(status, 0) << output;

        // one change of each output in each phase
        std::map<std::string, std::pair<Edge, long long>> printed;
        std::regex line(R"((rise|fall) (\S+) ([01]) delay_fs=([0-9]+))");
        size_t lines = 0;
        for (auto match = std::sregex_iterator(output.begin(), output.end(), line); match != std::sregex_iterator();
             ++match, ++lines)
            printed[(*match)[1].str() + " " + (*match)[2].str()] = {(*match)[3] == "1" ? Edge::rise : Edge::fall,
                                                                      std::stoll((*match)[4])};
        std::vector<PathTiming> paths = model_paths(written.timed.design, written.timed.timing);
        ASSERT_EQ(paths.size(), 2 * written.timed.design.netlist.outputs.size()) << library;
        EXPECT_EQ(lines, paths.size()) << output;

        for (const PathTiming& path : paths) {
            Edge output_edge = Edge::rise;
            long long expected = sdf_path_sum(written, path, output_edge);
            EXPECT_EQ(output_edge, path.output_edge) << library << " " << path.name();
            auto found = printed.find(std::string(edge_name(path.input_edge)) + " " + path.output);
            ASSERT_NE(found, printed.end()) << library << " " << path.name() << "\n" << output;
            EXPECT_EQ(found->second.first, path.output_edge) << library << " " << path.name();
            EXPECT_EQ(found->second.second, expected) << library << " " << path.name();
        }
    }
}

TEST(Readers, IcarusBenchWithoutSpecifyFails)
{
    Written written = write_outputs("hd");
    std::string output;
    int status = run_tool("iverilog -gspecify -s xor2_bench -DXOR2=sky130_fd_sc_hd__xor2_1__nokit -o " +
                              written.specify_path + ".bad.vvp " + root + "/tests/cases/paths/xor2_bench.v " +
                              written.specify_path,
                          output);
    EXPECT_NE(status, 0);
}

}  // namespace numpisheet::testing
