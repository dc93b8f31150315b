#include "pending.hpp"

#include <algorithm>
#include <fstream>

#include "error.hpp"
#include "kit.hpp"

namespace numpisheet {

std::vector<OpenItem> read_open_item_rows(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail(path, ": cannot read the open-items list");

    std::vector<OpenItem> rows;
    std::map<std::string, int> seen;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;

        std::string where = path + ":" + std::to_string(number);
        size_t split = line.find("  ");
        if (split == std::string::npos)
            fail(where, ": row '", line, "' has no two spaces between its key and its reason");
        std::string key = line.substr(0, split);
        size_t start = line.find_first_not_of(' ', split);
        std::string reason = start == std::string::npos ? "" : line.substr(start);
        if (key.empty() || key.find_first_of(" \t") != std::string::npos)
            fail(where, ": row '", line, "' does not begin with its key");
        if (key.find(':') == std::string::npos)
            fail(where, ": row ", key, " has no colon in its key");
        if (reason.find_first_not_of(" \t") == std::string::npos)
            fail(where, ": row ", key, " gives no reason");
        if (!seen.emplace(key, number).second)
            fail(where, ": row ", key, " is listed twice");
        rows.push_back({key, reason, number});
    }
    return rows;
}

std::map<std::string, std::string> read_open_items(const std::string& path)
{
    std::map<std::string, std::string> rows;
    for (const OpenItem& row : read_open_item_rows(path))
        rows.emplace(row.key, row.reason);
    return rows;
}

std::vector<CellNotRun> reasons_not_run(const std::vector<std::string>& cells, const std::string& path)
{
    std::vector<CellNotRun> found;
    if (cells.empty())
        return found;
    std::map<std::string, std::string> rows = read_open_items(path);
    for (const std::string& cell : cells) {
        auto row = rows.find("todo:cell:" + cell);
        if (row == rows.end())
            fail(cell, " is not run, and ", path, " has no row todo:cell:", cell, " to give the reason");
        found.push_back({cell, row->second});
    }
    return found;
}

std::vector<CellNotRun> missing_twins(const std::vector<std::string>& cells, const std::string& path)
{
    std::vector<std::string> missing;
    for (const std::string& cell : cells) {
        std::string twin = twin_cell(cell);
        if (std::find(cells.begin(), cells.end(), twin) == cells.end() &&
            std::find(missing.begin(), missing.end(), twin) == missing.end())
            missing.push_back(twin);
    }
    return reasons_not_run(missing, path);
}

}  // namespace numpisheet
