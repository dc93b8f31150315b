#pragma once

#include <map>
#include <string>
#include <vector>

namespace numpisheet {

// One row of the open-items list (signoff/pending) and its line in the file.
struct OpenItem {
    std::string key;
    std::string reason;
    int line = 0;
};

// Rows of the open-items list in file order. A row is its key, two spaces and its reason,
// and blank lines and '#' lines are skipped. A missing file, a row without the two spaces,
// a key with a blank or without a colon, an empty reason or a repeated key is an error
// naming the file and line.
std::vector<OpenItem> read_open_item_rows(const std::string& path);

// The same rows by key.
std::map<std::string, std::string> read_open_items(const std::string& path);

// A cell with no results, and the reason from its todo:cell:CELL row.
struct CellNotRun {
    std::string cell;
    std::string reason;
};

// The reason of each cell from the list at path, which is read only when cells is not
// empty. A cell without a row is an error naming it.
std::vector<CellNotRun> reasons_not_run(const std::vector<std::string>& cells, const std::string& path);

// The hd or hdll twin of every cell that is not itself among the cells, in the order of
// the cells, with its reason.
std::vector<CellNotRun> missing_twins(const std::vector<std::string>& cells, const std::string& path);

// One [[spec]] row of a signoff configuration or of a file that it includes.
struct SpecRow {
    std::string name;
    bool stretch = false;
    std::string file;
    int line = 0;
};

// Every [[spec]] row of the configuration and its includes, in file order. A missing file, a
// row without a name, a name given twice or an include that cannot be read is an error naming
// the file and line.
std::vector<SpecRow> spec_rows(const std::string& config);

// Rows of the open-items list that hold back an accuracy gate: a key NAME:spec:ROW (or ROW *,
// or no ROW) of a row that is not a stretch row, and any NAME:arcs or NAME:reference key. A spec
// row whose reason begins with 'tool:' is signoff's own fault and stays.
std::vector<OpenItem> gates_on_list(const std::vector<OpenItem>& items, const std::vector<SpecRow>& rows);

}  // namespace numpisheet
