#pragma once

#include <unistd.h>

#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <system_error>
#include <vector>

#include <gtest/gtest.h>

#include "ceff.hpp"
#include "cli.hpp"
#include "driver.hpp"
#include "error.hpp"
#include "pending.hpp"
#include "spice.hpp"
#include "table.hpp"

namespace numpisheet::testing {

// One sub-command run in the process, its output captured; stderr goes to errors.
inline int run_command(std::vector<std::string> words, std::string& errors)
{
    words.insert(words.begin(), "numpisheet");
    std::vector<char*> argv;
    for (std::string& word : words)
        argv.push_back(word.data());
    ::testing::internal::CaptureStdout();
    ::testing::internal::CaptureStderr();
    int status = dispatch(static_cast<int>(argv.size()), argv.data());
    ::testing::internal::GetCapturedStdout();
    errors = ::testing::internal::GetCapturedStderr();
    return status;
}

// A tree of the fitting set named net, with one 100 ps slew
inline Tree net_tree(int nodes, std::vector<Wire> wires, std::vector<Sink> sinks)
{
    Tree tree;
    tree.name = "net";
    tree.set = "fit";
    tree.node_count = nodes;
    tree.wires = std::move(wires);
    tree.sinks = std::move(sinks);
    tree.slews.assign(1, 100e-12);
    return tree;
}

// Every table of the arc, level tables at waveform_levels included, on these axes and empty
inline void set_axes(ArcTables& arc, const std::vector<double>& slews, const std::vector<double>& loads)
{
    arc.levels = waveform_levels;
    arc.level_time.resize(arc.levels.size());
    std::vector<Table2D*> tables = {&arc.delay, &arc.t90, &arc.transition};
    for (Table2D& table : arc.level_time)
        tables.push_back(&table);
    for (Table2D* table : tables) {
        table->slew = slews;
        table->load = loads;
    }
}

// Tables of an ideal Thevenin driver: the input ramp itself through rs after a fixed
// intrinsic delay, on log grids from 10 ps (200 times) and from 1 fF (load_span times),
// load 0 first.
inline ArcTables ideal_driver_tables(const ArcKey& key, double rs, double intrinsic, int slew_steps, int load_steps,
                                     double load_span)
{
    ArcTables arc;
    arc.key = key;
    std::vector<double> slews, loads = {0};
    for (int i = 0; i <= slew_steps; ++i)
        slews.push_back(10e-12 * std::pow(200.0, double(i) / slew_steps));
    for (int j = 0; j <= load_steps; ++j)
        loads.push_back(1e-15 * std::pow(load_span, double(j) / load_steps));
    set_axes(arc, slews, loads);
    for (double slew : slews)
        for (double c : loads) {
            double tr = slew / 0.6;
            double start = intrinsic - 0.5 * tr;
            arc.delay.value.push_back(start + lumped_trip_time(c, rs, tr, 0.5));
            arc.t90.value.push_back(start + lumped_trip_time(c, rs, tr, 0.9));
            arc.transition.value.push_back(lumped_trip_time(c, rs, tr, 0.8) - lumped_trip_time(c, rs, tr, 0.2));
            for (size_t k = 0; k < arc.levels.size(); ++k)
                arc.level_time[k].value.push_back(start + lumped_trip_time(c, rs, tr, arc.levels[k]));
        }

    // an ideal source has no output capacitance of its own
    arc.driver = current_driver(arc, 0);
    return arc;
}

// IOPATH or INTERCONNECT values of one line of an SDF, in ps
inline std::vector<double> sdf_values(const std::string& sdf, const std::string& line_start)
{
    size_t at = sdf.find(line_start);
    if (at == std::string::npos)
        return {};
    std::string line = sdf.substr(at, sdf.find('\n', at) - at);
    std::vector<double> values;
    std::regex value(R"(\((-?[0-9]+\.[0-9]{3})\))");
    for (auto match = std::sregex_iterator(line.begin(), line.end(), value); match != std::sregex_iterator(); ++match)
        values.push_back(std::stod((*match)[1]));
    return values;
}

// The text between INSTANCE name) and the next CELL
inline std::string sdf_cell(const std::string& sdf, const std::string& instance)
{
    size_t at = sdf.find("(INSTANCE " + instance + ")");
    if (at == std::string::npos)
        return "";
    return sdf.substr(at, sdf.find("(CELL", at) - at);
}

// Message of the Error that action throws; "" when it throws none.
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// A fresh folder under one folder a process, removed at exit, so parallel runs of the
// tests do not collide.
inline std::filesystem::path scratch_folder(const std::string& suite, const std::string& name)
{
    namespace fs = std::filesystem;
    struct Root {
        fs::path path;
        ~Root()
        {
            std::error_code ignored;
            fs::remove_all(path, ignored);
        }
    };
    static Root root{fs::path(::testing::TempDir()) / ("numpisheet_" + std::to_string(getpid()))};
    fs::path dir = root.path / suite / name;
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// listed misses

// A pending list of the given text in a scratch folder of the suite.
inline std::string pending_file(const std::string& suite, const std::string& name, const std::string& text)
{
    std::string path = (scratch_folder(suite, name) / "pending").string();
    write_file(path, text);
    return path;
}

// Rows of the pending list by key, as the product reads them, and a miss: row must name a
// Suite.Name test that can run. Any fault is an error naming the file and line.
inline std::map<std::string, std::string> read_pending(const std::string& path)
{
    auto identifier = [](const std::string& text) {
        if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0])) || text.rfind("DISABLED_", 0) == 0)
            return false;
        for (char c : text)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                return false;
        return true;
    };

    std::map<std::string, std::string> rows;
    for (const OpenItem& row : read_open_item_rows(path)) {
        const std::string& key = row.key;
        std::string lower = key.substr(0, 5);
        for (char& c : lower)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (lower == "miss:") {
            std::string test = key.substr(5);
            size_t dot = test.find('.');
            if (key.rfind("miss:", 0) != 0 || dot == std::string::npos || !identifier(test.substr(0, dot)) ||
                !identifier(test.substr(dot + 1)))
                fail(path, ":", row.line, ": row ", key, " names no test that can run (miss:Suite.Name)");
        }
        rows[key] = row.reason;
    }
    return rows;
}

enum class MissVerdict { pass, skip, fail };

struct ListedMiss {
    MissVerdict verdict = MissVerdict::fail;
    std::string message;
};

// A test whose bound is missed may skip only while the pending list holds miss:TEST with
// the measured miss quoted in its reason, so a miss that grows or shrinks fails until the
// row is brought up to date. A test that meets its bound fails while its row stands. miss
// is "" when the bound is met.
inline ListedMiss judge_listed_miss(const std::string& pending, const std::string& test, const std::string& miss)
{
    std::map<std::string, std::string> rows;
    try {
        rows = read_pending(pending);
    } catch (const Error& error) {
        return {MissVerdict::fail, error.what()};
    }
    std::string key = "miss:" + test;
    auto row = rows.find(key);
    bool listed = row != rows.end();
    if (miss.empty() && !listed)
        return {MissVerdict::pass, ""};
    if (miss.empty())
        return {MissVerdict::fail, test + " meets its bound now; remove the row " + key + " from " + pending};
    if (!listed)
        return {MissVerdict::fail, test + " misses its bound: " + miss + " (no row " + key + " in " + pending + ")"};
    if (row->second.find(miss) == std::string::npos)
        return {MissVerdict::fail, test + " misses its bound by " + miss + ", which the row " + key + " in " + pending +
                                       " does not state; update the row with the measured miss"};
    return {MissVerdict::skip, "listed miss: " + miss + " (" + pending + ": " + row->second + ")"};
}

// Tests of this process that asked the pending list.
inline std::set<std::string>& consulted_tests()
{
    static std::set<std::string> tests;
    return tests;
}

// miss: rows of tests that ran without asking the list. Such a row could never come off,
// because only the list's own check fails a listed test that passes.
inline std::vector<std::string> unconsulted_rows(const std::map<std::string, std::string>& rows,
                                                 const std::set<std::string>& ran,
                                                 const std::set<std::string>& consulted)
{
    std::vector<std::string> keys;
    for (const auto& [key, reason] : rows)
        if (key.rfind("miss:", 0) == 0 && ran.count(key.substr(5)) && !consulted.count(key.substr(5)))
            keys.push_back(key);
    return keys;
}

inline std::string pending_list() { return std::string(NUMPISHEET_ROOT) + "/signoff/pending"; }

inline std::string current_test()
{
    const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
    return std::string(info->test_suite_name()) + "." + info->name();
}

}  // namespace numpisheet::testing

// Ends the test: passes when miss is "", skips or fails as judge_listed_miss says.
#define MET_OR_LISTED_IN(pending, miss)                                                                \
    do {                                                                                               \
        ::numpisheet::testing::consulted_tests().insert(::numpisheet::testing::current_test());       \
        ::numpisheet::testing::ListedMiss listed_ = ::numpisheet::testing::judge_listed_miss(          \
            (pending), ::numpisheet::testing::current_test(), (miss));                                 \
        if (listed_.verdict == ::numpisheet::testing::MissVerdict::skip)                               \
            GTEST_SKIP() << listed_.message;                                                           \
        if (listed_.verdict == ::numpisheet::testing::MissVerdict::fail)                               \
            FAIL() << listed_.message;                                                                 \
    } while (0)

#define MET_OR_LISTED(miss) MET_OR_LISTED_IN(::numpisheet::testing::pending_list(), (miss))

#define EXPECT_ERROR_HAS(action, ...)                                                   \
    do {                                                                                \
        std::string text_ = ::numpisheet::testing::error_of([&] { action; });           \
        ASSERT_FALSE(text_.empty()) << "no error from " #action;                        \
        for (const char* part_ : {__VA_ARGS__})                                         \
            EXPECT_NE(text_.find(part_), std::string::npos)                             \
                << "'" << part_ << "' is not in: " << text_;                            \
    } while (0)
