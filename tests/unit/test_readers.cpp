#include <cstdio>
#include <regex>

#include "characterise.hpp"
#include "netlist.hpp"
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

// femtoseconds of the IOPATH (posedge|negedge A) of u2
std::vector<long long> xor2_iopath(const std::string& sdf, const std::string& edge)
{
    size_t cell = sdf.find("(INSTANCE u2)");
    size_t at = sdf.find("(IOPATH (" + edge + " A) X", cell);
    std::string line = sdf.substr(at, sdf.find('\n', at) - at);
    std::smatch match;
    std::regex values(R"(\(([0-9]+)\.([0-9]{3})\) \(([0-9]+)\.([0-9]{3})\))");
    if (at == std::string::npos || !std::regex_search(line, match, values))
        return {};
    return {std::stoll(match[1]) * 1000 + std::stoll(match[2]), std::stoll(match[3]) * 1000 + std::stoll(match[4])};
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

        std::vector<long long> posedge = xor2_iopath(written.sdf, "posedge");
        std::vector<long long> negedge = xor2_iopath(written.sdf, "negedge");
        ASSERT_EQ(posedge.size(), 2u);
        ASSERT_EQ(negedge.size(), 2u);
        EXPECT_EQ(printed.at("0^^"), posedge[0]) << library;   // positive sense, X rises
        EXPECT_EQ(printed.at("1^v"), posedge[1]) << library;   // negative sense, X falls
        EXPECT_EQ(printed.at("1v^"), negedge[0]) << library;
        EXPECT_EQ(printed.at("0vv"), negedge[1]) << library;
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
