#include <gtest/gtest-spi.h>
#include <gtest/gtest.h>

#include <set>
#include <string>

#include "support.hpp"
#include "spice.hpp"

using namespace numpisheet;
using namespace numpisheet::testing;

namespace {

const std::string rows = "# open items\n"
                         "todo:sdf  SDF writer not built\n"
                         "\n"
                         "miss:Suite.Listed  TR +1.64% at 990 fF (bound 1%); slope from the last load interval\n";

const std::string measured = "TR +1.64% at 990 fF (bound 1%)";

// Suite.Name of every test of this build, or of those this run selected
std::set<std::string> test_names(bool selected_only)
{
    std::set<std::string> names;
    const ::testing::UnitTest& unit = *::testing::UnitTest::GetInstance();
    for (int s = 0; s < unit.total_test_suite_count(); ++s) {
        const ::testing::TestSuite& suite = *unit.GetTestSuite(s);
        for (int t = 0; t < suite.total_test_count(); ++t)
            if (!selected_only || suite.GetTestInfo(t)->should_run())
                names.insert(std::string(suite.name()) + "." + suite.GetTestInfo(t)->name());
    }
    return names;
}

// At the end of every run: a miss: row of a test that ran without asking the list fails.
class ListedMissAudit : public ::testing::Environment {
public:
    void TearDown() override
    {
        std::string error = error_of([&] {
            for (const std::string& key :
                 unconsulted_rows(read_pending(pending_list()), test_names(true), consulted_tests()))
                ADD_FAILURE() << pending_list() << ": row " << key
                              << " names a test that ran without asking the pending list, so the row can never come off";
        });
        if (!error.empty())
            ADD_FAILURE() << error;
    }
};

const ::testing::Environment* const audit = ::testing::AddGlobalTestEnvironment(new ListedMissAudit);

}  // namespace

TEST(ListedMiss, ListedAndMissingSkips)
{
    ListedMiss verdict = judge_listed_miss(pending_file("ListedMiss", "skip", rows), "Suite.Listed", measured);
    EXPECT_EQ(verdict.verdict, MissVerdict::skip);
    EXPECT_NE(verdict.message.find(measured), std::string::npos) << verdict.message;
    EXPECT_NE(verdict.message.find("slope from the last load interval"), std::string::npos) << verdict.message;
}

TEST(ListedMiss, MissOtherThanTheRowStatesFails)
{
    std::string path = pending_file("ListedMiss", "moved", rows);
    for (const char* miss : {"TR +2.10% at 990 fF (bound 1%)", "TR +1.20% at 990 fF (bound 1%)", "TR +1.64%x"}) {
        ListedMiss verdict = judge_listed_miss(path, "Suite.Listed", miss);
        EXPECT_EQ(verdict.verdict, MissVerdict::fail) << miss;
        EXPECT_NE(verdict.message.find("update the row"), std::string::npos) << verdict.message;
    }
}

TEST(ListedMiss, ListedAndPassingFails)
{
    ListedMiss verdict = judge_listed_miss(pending_file("ListedMiss", "passing", rows), "Suite.Listed", "");
    EXPECT_EQ(verdict.verdict, MissVerdict::fail);
    EXPECT_NE(verdict.message.find("remove the row miss:Suite.Listed"), std::string::npos) << verdict.message;
}

TEST(ListedMiss, UnlistedAndMissingFails)
{
    std::string path = pending_file("ListedMiss", "unlisted", rows);
    ListedMiss verdict = judge_listed_miss(path, "Suite.Other", "worst 0.31%");
    EXPECT_EQ(verdict.verdict, MissVerdict::fail);
    EXPECT_NE(verdict.message.find("worst 0.31%"), std::string::npos) << verdict.message;
    EXPECT_NE(verdict.message.find("no row miss:Suite.Other"), std::string::npos) << verdict.message;

    // a row for a longer or shorter name, or a todo row, does not list it
    for (const char* test : {"Suite.Listedx", "Suite.List", "Suite.listed", "sdf"})
        EXPECT_EQ(judge_listed_miss(path, test, measured).verdict, MissVerdict::fail) << test;
}

TEST(ListedMiss, UnlistedAndPassingPasses)
{
    ListedMiss verdict = judge_listed_miss(pending_file("ListedMiss", "clean", rows), "Suite.Other", "");
    EXPECT_EQ(verdict.verdict, MissVerdict::pass);
    EXPECT_TRUE(verdict.message.empty());
}

TEST(ListedMiss, GarbledOrAbsentListFails)
{
    const std::pair<const char*, const char*> garbled[] = {
        {"no_reason", "miss:Suite.Listed\n"},
        {"no_reason_blank", "todo:sdf  \n"},
        {"twice", "miss:Suite.Listed  first\nmiss:Suite.Listed  second\n"},
        {"no_colon", "todo  no colon\n"},
        {"no_test", "miss:Listed  no dot\n"},
        {"no_name", "miss:Suite.  empty name\n"},
        {"bad_suite", "miss:1Suite.Listed  digit first\n"},
        {"bad_name", "miss:Suite.Listed/0  parameter\n"},
        {"capital", "Miss:Suite.Other  capital\n"},
        {"disabled", "miss:Suite.DISABLED_Other  never runs\n"},
        {"disabled_suite", "miss:DISABLED_Suite.Other  never runs\n"},
    };
    for (auto [name, text] : garbled) {
        std::string path = pending_file("ListedMiss", name, rows + text);
        for (const std::string& miss : {std::string(), measured}) {
            ListedMiss verdict = judge_listed_miss(path, "Suite.Listed", miss);
            EXPECT_EQ(verdict.verdict, MissVerdict::fail) << name;
            EXPECT_NE(verdict.message.find(path + ":5"), std::string::npos) << name << ": " << verdict.message;
        }
    }

    std::string absent = (scratch_folder("ListedMiss", "absent") / "pending").string();
    for (const std::string& miss : {std::string(), measured}) {
        ListedMiss verdict = judge_listed_miss(absent, "Suite.Listed", miss);
        EXPECT_EQ(verdict.verdict, MissVerdict::fail);
        EXPECT_NE(verdict.message.find(absent), std::string::npos) << verdict.message;
    }
}

// The tests read the list with the product's own reader, where a tab is no separator.
TEST(ListedMiss, WindowsLineEndsReadAndATabIsNoSeparator)
{
    std::string path = pending_file("ListedMiss", "crlf", "todo:sdf  not built\r\n\r\nmiss:Suite.Listed  " + measured + " \r\n");
    std::map<std::string, std::string> read = read_pending(path);
    EXPECT_EQ(read.at("todo:sdf"), "not built");
    EXPECT_EQ(read.at("miss:Suite.Listed"), measured + " ");
    EXPECT_EQ(judge_listed_miss(path, "Suite.Listed", measured).verdict, MissVerdict::skip);

    std::string tab = pending_file("ListedMiss", "tab", "todo:sdf\tnot built\r\n");
    std::string first_line = tab + ":1";
    EXPECT_ERROR_HAS(read_pending(tab), first_line.c_str(), "no two spaces");
    EXPECT_EQ(judge_listed_miss(tab, "Suite.Listed", measured).verdict, MissVerdict::fail);
}

TEST(ListedMiss, RowsOfTestsThatNeverAskAreFound)
{
    std::map<std::string, std::string> listed = {{"miss:Suite.Asked", "a"},
                                                 {"miss:Suite.Silent", "b"},
                                                 {"miss:Suite.NotRun", "c"},
                                                 {"todo:Suite.Silent", "d"}};
    std::set<std::string> ran = {"Suite.Asked", "Suite.Silent", "Suite.Plain"};
    EXPECT_EQ(unconsulted_rows(listed, ran, {"Suite.Asked"}), (std::vector<std::string>{"miss:Suite.Silent"}));
    EXPECT_TRUE(unconsulted_rows(listed, ran, {"Suite.Asked", "Suite.Silent"}).empty());
    EXPECT_TRUE(unconsulted_rows(listed, {}, {}).empty());
}

namespace {

// EXPECT_FATAL_FAILURE's statement can read only globals
std::string macro_pending;

}  // namespace

TEST(ListedMiss, MacroFailsPassesAndRecordsTheAsk)
{
    macro_pending = pending_file("ListedMiss", "macro", rows);
    consulted_tests().erase(current_test());
    EXPECT_FATAL_FAILURE(MET_OR_LISTED_IN(macro_pending, "worst 2%"), "no row miss:ListedMiss.MacroFails");
    EXPECT_TRUE(consulted_tests().count(current_test()));

    macro_pending = pending_file("ListedMiss", "macro_listed", rows + "miss:ListedMiss.MacroFailsPassesAndRecordsTheAsk  worst 1%\n");
    EXPECT_FATAL_FAILURE(MET_OR_LISTED_IN(macro_pending, ""), "meets its bound now");
    EXPECT_FATAL_FAILURE(MET_OR_LISTED_IN(macro_pending, "worst 3%"), "update the row");

    macro_pending = pending_file("ListedMiss", "macro_clean", rows);
    EXPECT_NO_FATAL_FAILURE(MET_OR_LISTED_IN(macro_pending, ""));
    EXPECT_FALSE(::testing::Test::IsSkipped());
}

// A row left behind by a renamed test would never come off the list.
TEST(ListedMiss, ProjectRowsNameRegisteredTests)
{
    std::set<std::string> tests = test_names(false);
    for (const auto& [key, reason] : read_pending(pending_list())) {
        if (key.rfind("miss:", 0) == 0) {
            EXPECT_TRUE(tests.count(key.substr(5))) << key << " names no test of this build";
        }
    }
}

TEST(PendingGates, EveryKindOfAccuracyRowOnACopyFails)
{
    const std::string root = NUMPISHEET_ROOT;
    const std::string config = root + "/signoff/numpisheet.toml";
    std::vector<SpecRow> specs = spec_rows(config);
    std::string list = read_file(root + "/signoff/pending");
    std::string copy = (std::filesystem::temp_directory_path() / "numpisheet_pending_gates").string();

    // the committed list holds none
    EXPECT_TRUE(gates_on_list(read_open_item_rows(root + "/signoff/pending"), specs).empty());

    for (const char* key : {"numpisheet:spec:unseen_delay", "numpisheet:spec:unseen_points", "numpisheet:spec:pi_playback",
                            "numpisheet:spec:extractable_cells", "numpisheet:spec:sink_arrival",
                            "numpisheet:spec:driver_slew", "numpisheet:spec:sink_slew", "numpisheet:spec:path_delay",
                            "numpisheet:spec:timed_paths", "numpisheet:spec:*", "numpisheet:spec",
                            "numpisheet:arcs:sky130_fd_sc_hd__buf_8", "numpisheet:reference:ss_n40C_1v44"}) {
        write_file(copy, list + key + "  not met yet\n");
        std::vector<OpenItem> gates = gates_on_list(read_open_item_rows(copy), specs);
        ASSERT_EQ(gates.size(), 1u) << key;
        EXPECT_EQ(gates[0].key, key);
        std::string errors;
        EXPECT_EQ(run_command({"pending", "--list", copy, "--config", config}, errors), 1) << key;
        EXPECT_NE(errors.find(std::string(key) + " holds back an accuracy gate"), std::string::npos) << errors;
    }

    // a stretch row, a tool fault and a project row stay
    for (const char* row : {"numpisheet:spec:ceff_error  5% not met", "numpisheet:spec:unseen_delay  tool: signoff cannot run it",
                            "figure:path_delay  a project row"}) {
        write_file(copy, list + row + "\n");
        EXPECT_TRUE(gates_on_list(read_open_item_rows(copy), specs).empty()) << row;
    }
}

TEST(PendingGates, GarbledConfigurationFails)
{
    std::string path = (std::filesystem::temp_directory_path() / "numpisheet_gates.toml").string();
    write_file(path, "[[spec]]\nfigure = \"b.x\"\n");
    EXPECT_NE(error_of([&] { spec_rows(path); }).find("without a name"), std::string::npos);
    write_file(path, "[[spec]]\nname = \"a\"\n[[spec]]\nname = \"a\"\n");
    EXPECT_NE(error_of([&] { spec_rows(path); }).find("given twice"), std::string::npos);
    write_file(path, "[[spec]]\nname = \"a\"\nstretch = yes\n");
    EXPECT_NE(error_of([&] { spec_rows(path); }).find("neither true nor false"), std::string::npos);
    write_file(path, "include = \"/nonexistent/limits.toml\"\n");
    EXPECT_NE(error_of([&] { spec_rows(path); }), "");
    EXPECT_NE(error_of([&] { spec_rows("/nonexistent/numpisheet.toml"); }), "");
}
