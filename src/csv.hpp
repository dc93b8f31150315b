#pragma once

#include <string>
#include <vector>

namespace numpisheet {

// One line of a comma-separated file, split as written (a trailing comma gives an empty
// last field).
struct CsvRecord {
    std::vector<std::string> fields;
    int line = 0;
};

// Every line that is neither blank nor a '#' comment; an unreadable file is an error.
std::vector<CsvRecord> read_csv_records(const std::string& path);

// Whitespace-separated words of a line, up to a '#' comment.
std::vector<std::string> words_before_comment(const std::string& line);

// Whitespace-separated words of a line, all of it.
std::vector<std::string> split_words(const std::string& line);

// The text without leading and trailing whitespace.
std::string trim(const std::string& text);

std::string upper(std::string text);
std::string lower(std::string text);

}  // namespace numpisheet
