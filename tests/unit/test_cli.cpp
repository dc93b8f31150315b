#include <gtest/gtest.h>

#include "cli.hpp"
#include "csv.hpp"
#include "spice.hpp"
#include "error.hpp"

using namespace numpisheet;

TEST(Args, KnownOptionsAndFlags)
{
    Args args({"--workers", "3", "--signoff", "--cells", "a,b", "--cells", "c"}, {"signoff"},
              {"workers", "cells"});
    EXPECT_TRUE(args.has("signoff"));
    EXPECT_EQ(args.get_int("workers", 1), 3);
    EXPECT_EQ(args.list("cells"), (std::vector<std::string>{"a", "b", "c"}));
    EXPECT_EQ(args.get("missing", "fallback"), "fallback");
    EXPECT_THROW(args.get("missing"), Error);
}

TEST(Args, UnknownMissingOrGarbledFails)
{
    EXPECT_THROW(Args({"--worker", "3"}, {}, {"workers"}), Error);
    EXPECT_THROW(Args({"--workers"}, {}, {"workers"}), Error);
    EXPECT_THROW(Args({"workers", "3"}, {}, {"workers"}), Error);
    Args args({"--workers", "3.5", "--slew", "1e-1O"}, {}, {"workers", "slew"});
    EXPECT_THROW(args.get_int("workers", 1), Error);
    EXPECT_THROW(args.get_double("slew", 0), Error);
    EXPECT_THROW(parse_number("", "empty"), Error);
    EXPECT_THROW(parse_number("nan", "nan"), Error);
    EXPECT_DOUBLE_EQ(parse_number(" 2.5e-12 ", "spaced"), 2.5e-12);
}

TEST(Csv, WordsAndRecords)
{
    EXPECT_EQ(words_before_comment("  wire 0 1 met1 # trunk"),
              (std::vector<std::string>{"wire", "0", "1", "met1"}));
    EXPECT_TRUE(words_before_comment("# only a comment").empty());

    std::string path = std::string(::testing::TempDir()) + "/numpisheet_records.csv";
    write_file(path, "# comment\n\na,b,\r\nc\n");
    std::vector<CsvRecord> records = read_csv_records(path);
    ASSERT_EQ(records.size(), 2u);
    EXPECT_EQ(records[0].fields, (std::vector<std::string>{"a", "b", ""}));
    EXPECT_EQ(records[0].line, 3);
    EXPECT_EQ(records[1].line, 4);
    EXPECT_THROW(read_csv_records(path + ".missing"), Error);
}
