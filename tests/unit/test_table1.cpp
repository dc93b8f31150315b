#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <sstream>

#include "support.hpp"
#include "ceff.hpp"
#include "error.hpp"
#include "spice.hpp"

using namespace numpisheet;

namespace {

struct Table1Row {
    int line = 0;
    double rs = 0;            // ohm
    double c_near = 0;        // F
    double r_pi = 0;          // ohm
    double c_far = 0;         // F
    double tramp = 0;         // s
    double ceff_algorithm = 0;
    double ceff_model = 0;
};

const int table1_columns = 10;

std::vector<Table1Row> read_table1(const std::string& path)
{
    std::istringstream in(read_file(path));
    std::vector<Table1Row> rows;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (line.empty() || line[0] == '#')
            continue;
        std::vector<double> fields;
        std::istringstream cells(line);
        std::string cell;
        while (std::getline(cells, cell, ',')) {
            char* end = nullptr;
            double value = std::strtod(cell.c_str(), &end);
            if (cell.empty() || *end != '\0' || !std::isfinite(value))
                fail(path, " line ", number, ": '", cell, "' is not a number");
            fields.push_back(value);
        }
        if (fields.size() != table1_columns)
            fail(path, " line ", number, ": ", fields.size(), " fields, expected ", table1_columns);
        Table1Row row;
        row.line = number;
        row.rs = fields[0];
        row.c_near = fields[1] * 1e-15;
        row.r_pi = fields[2];
        row.c_far = fields[3] * 1e-15;
        row.tramp = fields[4] * 1e-9;
        row.ceff_algorithm = fields[5] * 1e-15;
        row.ceff_model = fields[7] * 1e-15;
        rows.push_back(row);
    }
    return rows;
}

std::string fixture_path() { return std::string(NUMPISHEET_ROOT) + "/tests/fixtures/thesis_table1.csv"; }

Pi row_pi(const Table1Row& row)
{
    Pi pi;
    pi.lumped = false;
    pi.c1 = row.c_near;
    pi.r = row.r_pi;
    pi.c2 = row.c_far;
    pi.c_total = row.c_near + row.c_far;
    pi.y = {pi.c_total, -pi.r * pi.c2 * pi.c2, pi.r * pi.r * pi.c2 * pi.c2 * pi.c2};
    return pi;
}

}  // namespace

TEST(Table1, ReaderRejectsMissingAndGarbledFiles)
{
    EXPECT_THROW(read_table1(std::string(NUMPISHEET_ROOT) + "/tests/cases/ceff/no_such_table1.csv"), Error);
    for (const char* name : {"table1_garbled_number.csv", "table1_short_row.csv"}) {
        std::string path = std::string(NUMPISHEET_ROOT) + "/tests/cases/ceff/" + name;
        try {
            read_table1(path);
            FAIL() << name << " accepted";
        } catch (const Error& error) {
            std::string text = error.what();
            EXPECT_NE(text.find(name), std::string::npos) << text;
            EXPECT_NE(text.find("line 3"), std::string::npos) << text;
        }
    }
}

TEST(Table1, EmpiricalModelColumn)
{
    std::vector<Table1Row> rows = read_table1(fixture_path());
    ASSERT_EQ(rows.size(), 15u);
    double worst = 0;
    for (const Table1Row& row : rows) {
        double ceff = empirical_ceff(row_pi(row), row.rs, row.tramp);
        worst = std::max(worst, std::abs(ceff - row.ceff_model));
        EXPECT_NEAR(ceff, row.ceff_model, 1e-15) << "line " << row.line << ": " << ceff * 1e15 << " fF";
    }
    std::printf("empirical against the model column: worst %.3f fF\n", worst * 1e15);
}

TEST(Table1, AlgorithmColumnShieldingRatio)
{
    std::vector<Table1Row> rows = read_table1(fixture_path());
    ASSERT_EQ(rows.size(), 15u);
    std::vector<std::string> misses;
    int checked = 0;
    int index = 0;
    for (const Table1Row& row : rows) {
        ++index;
        Pi pi = row_pi(row);
        double th = pi_trip_time(pi, row.rs, row.tramp);
        double c_ramp = th / (ramp_k2(th, row.tramp) * row.rs);
        double shielded = pi.c_total - c_ramp;
        double ratio = (pi.c_total - row.ceff_algorithm) / shielded;
        bool counted = shielded > 5e-15;
        std::printf("row %2d (line %2d): Ctotal %.0f fF, Cramp %.2f fF, algorithm %.0f fF, ratio %.3f%s\n", index, row.line,
                    pi.c_total * 1e15, c_ramp * 1e15, row.ceff_algorithm * 1e15, ratio,
                    counted ? "" : " (Ctotal - Cramp under 5 fF, not counted)");
        if (!counted)
            continue;
        ++checked;
        if (!(ratio >= 4.6 && ratio <= 4.9)) {
            std::ostringstream text;
            text << "row " << index << " ratio " << ratio;
            misses.push_back(text.str());
        }
    }
    EXPECT_EQ(checked, 6);
    std::string list;
    for (const std::string& miss : misses)
        list += (list.empty() ? "" : "; ") + miss;
    MET_OR_LISTED(list.empty() ? "" : "shielding ratio outside 4.6 to 4.9 on " + list);
}
