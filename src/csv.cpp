#include "csv.hpp"

#include <cctype>
#include <sstream>

#include "spice.hpp"

namespace numpisheet {

std::vector<CsvRecord> read_csv_records(const std::string& path)
{
    std::istringstream in(read_file(path));
    std::vector<CsvRecord> records;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        CsvRecord record;
        record.line = number;
        std::istringstream split(line);
        for (std::string field; std::getline(split, field, ',');)
            record.fields.push_back(field);
        if (line.back() == ',')
            record.fields.push_back("");
        records.push_back(record);
    }
    return records;
}

std::vector<std::string> words_before_comment(const std::string& line)
{
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::string trim(const std::string& text)
{
    size_t begin = 0, end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin])))
        ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1])))
        --end;
    return text.substr(begin, end - begin);
}

std::string upper(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace numpisheet
