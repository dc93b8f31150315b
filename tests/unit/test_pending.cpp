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
                         "miss:Suite.Listed  bound 1% missed by 1.6% at 990 fF\n";

std::string pending_file(const std::string& name, const std::string& text)
{
    std::string path = (scratch_folder("ListedMiss", name) / "pending").string();
    write_file(path, text);
    return path;
}

}  // namespace

TEST(ListedMiss, ListedAndMissingSkips)
{
    ListedMiss verdict = judge_listed_miss(pending_file("skip", rows), "Suite.Listed", "TR +1.64%");
    EXPECT_EQ(verdict.verdict, MissVerdict::skip);
    EXPECT_NE(verdict.message.find("TR +1.64%"), std::string::npos) << verdict.message;
    EXPECT_NE(verdict.message.find("missed by 1.6% at 990 fF"), std::string::npos) << verdict.message;
}

TEST(ListedMiss, ListedAndPassingFails)
{
    ListedMiss verdict = judge_listed_miss(pending_file("passing", rows), "Suite.Listed", "");
    EXPECT_EQ(verdict.verdict, MissVerdict::fail);
    EXPECT_NE(verdict.message.find("remove the row miss:Suite.Listed"), std::string::npos) << verdict.message;
}

TEST(ListedMiss, UnlistedAndMissingFails)
{
    std::string path = pending_file("unlisted", rows);
    ListedMiss verdict = judge_listed_miss(path, "Suite.Other", "worst 0.31%");
    EXPECT_EQ(verdict.verdict, MissVerdict::fail);
    EXPECT_NE(verdict.message.find("worst 0.31%"), std::string::npos) << verdict.message;
    EXPECT_NE(verdict.message.find("no row miss:Suite.Other"), std::string::npos) << verdict.message;

    // a row for another test, or a todo row, does not list it
    EXPECT_EQ(judge_listed_miss(path, "Suite.Listedx", "worst").verdict, MissVerdict::fail);
    EXPECT_EQ(judge_listed_miss(path, "sdf", "worst").verdict, MissVerdict::fail);
}

TEST(ListedMiss, UnlistedAndPassingPasses)
{
    ListedMiss verdict = judge_listed_miss(pending_file("clean", rows), "Suite.Other", "");
    EXPECT_EQ(verdict.verdict, MissVerdict::pass);
    EXPECT_TRUE(verdict.message.empty());
}

TEST(ListedMiss, GarbledOrAbsentListFails)
{
    const std::pair<const char*, const char*> garbled[] = {
        {"no_reason", "miss:Suite.Listed\n"},
        {"no_reason_blank", "todo:sdf  \n"},
        {"twice", "miss:Suite.Listed  first\nmiss:Suite.Listed  second\n"},
        {"no_test", "miss:Listed  no dot\n"},
        {"no_name", "miss:Suite.  empty name\n"},
        {"bad_suite", "miss:1Suite.Listed  digit first\n"},
        {"bad_name", "miss:Suite.Listed/0  parameter\n"},
    };
    for (auto [name, text] : garbled) {
        std::string path = pending_file(name, rows + text);
        for (const char* miss : {"", "worst 2%"}) {
            ListedMiss verdict = judge_listed_miss(path, "Suite.Listed", miss);
            EXPECT_EQ(verdict.verdict, MissVerdict::fail) << name;
            EXPECT_NE(verdict.message.find(path + ":5"), std::string::npos) << name << ": " << verdict.message;
        }
    }

    std::string absent = (scratch_folder("ListedMiss", "absent") / "pending").string();
    for (const char* miss : {"", "worst 2%"}) {
        ListedMiss verdict = judge_listed_miss(absent, "Suite.Listed", miss);
        EXPECT_EQ(verdict.verdict, MissVerdict::fail);
        EXPECT_NE(verdict.message.find(absent), std::string::npos) << verdict.message;
    }
}

// A row left behind by a renamed test would never come off the list.
TEST(ListedMiss, ProjectRowsNameRegisteredTests)
{
    std::set<std::string> tests;
    const ::testing::UnitTest& unit = *::testing::UnitTest::GetInstance();
    for (int s = 0; s < unit.total_test_suite_count(); ++s) {
        const ::testing::TestSuite& suite = *unit.GetTestSuite(s);
        for (int t = 0; t < suite.total_test_count(); ++t)
            tests.insert(std::string(suite.name()) + "." + suite.GetTestInfo(t)->name());
    }
    for (const auto& [key, reason] : read_pending(pending_list())) {
        if (key.rfind("miss:", 0) == 0) {
            EXPECT_TRUE(tests.count(key.substr(5))) << key << " names no test of this build";
        }
    }
}
