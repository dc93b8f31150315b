#include "pending.hpp"

#include <algorithm>
#include <fstream>
#include <iostream>

#include "cli.hpp"
#include "csv.hpp"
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

namespace {

// The quoted value of a key = "value" line, or "" when the line sets another key
std::string quoted_value(const std::string& line, const std::string& key, const std::string& where)
{
    std::string text = trim(line.substr(0, line.find('#')));
    if (text.rfind(key, 0) != 0)
        return "";
    std::string rest = trim(text.substr(key.size()));
    if (rest.empty() || rest[0] != '=')
        return "";
    rest = trim(rest.substr(1));
    if (rest.size() < 2 || rest.front() != '"' || rest.back() != '"')
        fail(where, ": ", key, " is not a quoted string");
    return rest.substr(1, rest.size() - 2);
}

void read_spec_rows(const std::string& path, std::vector<SpecRow>& rows, int depth)
{
    if (depth > 4)
        fail(path, ": includes nested past four files");
    std::ifstream in(path);
    if (!in)
        fail(path, ": cannot read the signoff configuration");
    std::vector<std::string> includes;
    bool in_spec = false;
    bool top = true;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string where = path + ":" + std::to_string(number);
        std::string text = trim(line.substr(0, line.find('#')));
        if (text.empty())
            continue;
        if (text[0] == '[') {
            top = false;
            in_spec = text == "[[spec]]";
            if (in_spec)
                rows.push_back({"", false, path, number});
            continue;
        }
        if (top) {
            std::string include = quoted_value(text, "include", where);
            if (!include.empty())
                includes.push_back(include);
        }
        if (!in_spec)
            continue;
        std::string name = quoted_value(text, "name", where);
        if (!name.empty())
            rows.back().name = name;
        if (text.rfind("stretch", 0) == 0) {
            std::string value = trim(text.substr(text.find('=') + 1));
            if (value != "true" && value != "false")
                fail(where, ": stretch is neither true nor false");
            rows.back().stretch = value == "true";
        }
    }
    for (const std::string& include : includes)
        read_spec_rows(include, rows, depth + 1);
}

}  // namespace

std::vector<SpecRow> spec_rows(const std::string& config)
{
    std::vector<SpecRow> rows;
    read_spec_rows(config, rows, 0);
    std::map<std::string, const SpecRow*> seen;
    for (const SpecRow& row : rows) {
        if (row.name.empty())
            fail(row.file, ":", row.line, ": [[spec]] row without a name");
        if (!seen.emplace(row.name, &row).second)
            fail(row.file, ":", row.line, ": [[spec]] row ", row.name, " given twice");
    }
    return rows;
}

std::vector<OpenItem> gates_on_list(const std::vector<OpenItem>& items, const std::vector<SpecRow>& rows)
{
    std::vector<OpenItem> gates;
    for (const OpenItem& item : items) {
        std::vector<std::string> parts;
        size_t start = 0;
        for (size_t colon; (colon = item.key.find(':', start)) != std::string::npos; start = colon + 1)
            parts.push_back(item.key.substr(start, colon - start));
        parts.push_back(item.key.substr(start));
        if (parts.size() < 2)
            continue;
        const std::string& check = parts[1];
        if (check == "arcs" || check == "reference") {
            gates.push_back(item);
            continue;
        }
        if (check != "spec" || item.reason.rfind("tool:", 0) == 0)
            continue;
        std::string row = parts.size() > 2 ? parts[2] : "*";
        for (const SpecRow& spec : rows)
            if (!spec.stretch && (row == "*" || row == spec.name)) {
                gates.push_back(item);
                break;
            }
    }
    return gates;
}

namespace {

int run_pending(const std::vector<std::string>& words)
{
    Args args(words, {}, {"config", "list"});
    std::string list = args.get("list", "signoff/pending");
    std::vector<OpenItem> items = read_open_item_rows(list);
    std::vector<OpenItem> gates = gates_on_list(items, spec_rows(args.get("config", "signoff/numpisheet.toml")));
    for (const OpenItem& item : items)
        std::cout << item.key << "  " << item.reason << "\n";
    for (const OpenItem& item : gates)
        std::cerr << list << ":" << item.line << ": " << item.key
                  << " holds back an accuracy gate; it must be met, not listed\n";
    return gates.empty() ? 0 : 1;
}

const bool registered = register_command(
    "pending", "print the open-items list; fails where a row holds back an accuracy gate ([--list F] [--config F])",
    run_pending);

}  // namespace

}  // namespace numpisheet
