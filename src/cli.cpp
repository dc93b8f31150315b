#include "cli.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>

#include "error.hpp"

namespace numpisheet {

Args::Args(const std::vector<std::string>& words, const std::vector<std::string>& flags,
           const std::vector<std::string>& options)
{
    for (size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0)
            fail("unexpected argument '", word, "'");
        std::string key = word.substr(2);
        if (std::find(flags.begin(), flags.end(), key) != flags.end()) {
            values_[key].push_back("1");
            continue;
        }
        if (std::find(options.begin(), options.end(), key) == options.end()) {
            std::string known;
            for (const std::string& name : flags)
                known += " --" + name;
            for (const std::string& name : options)
                known += " --" + name;
            fail("unknown option --", key, " (known:", known, ")");
        }
        if (i + 1 >= words.size())
            fail("option --", key, " needs a value");
        values_[key].push_back(words[++i]);
    }
}

bool Args::has(const std::string& key) const { return values_.count(key) != 0; }

std::string Args::get(const std::string& key) const
{
    auto found = values_.find(key);
    if (found == values_.end())
        fail("option --", key, " is required");
    return found->second.back();
}

std::string Args::get(const std::string& key, const std::string& fallback) const
{
    return has(key) ? get(key) : fallback;
}

std::vector<std::string> Args::list(const std::string& key) const
{
    std::vector<std::string> items;
    auto found = values_.find(key);
    if (found == values_.end())
        return items;
    for (const std::string& value : found->second) {
        std::stringstream stream(value);
        std::string item;
        while (std::getline(stream, item, ','))
            if (!item.empty())
                items.push_back(item);
    }
    return items;
}

int Args::get_int(const std::string& key, int fallback) const
{
    if (!has(key))
        return fallback;
    double number = parse_number(get(key), "--" + key);
    if (number != std::floor(number))
        fail("option --", key, " needs a whole number, not '", get(key), "'");
    return static_cast<int>(number);
}

double Args::get_double(const std::string& key, double fallback) const
{
    return has(key) ? parse_number(get(key), "--" + key) : fallback;
}

double parse_number(const std::string& text, const std::string& context)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double number = std::strtod(begin, &end);
    while (end && *end && std::isspace(static_cast<unsigned char>(*end)))
        ++end;
    if (text.empty() || end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        fail(context, ": '", text, "' is not a number");
    return number;
}

namespace {

struct Entry {
    std::string summary;
    Command command;
};

std::map<std::string, Entry>& commands()
{
    static std::map<std::string, Entry> table;
    return table;
}

}  // namespace

bool register_command(const std::string& name, const std::string& summary, Command command)
{
    commands()[name] = {summary, std::move(command)};
    return true;
}

int dispatch(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) == "help" || std::string(argv[1]) == "--help") {
        std::cout << "usage: numpisheet COMMAND [--option value ...]\n\n";
        for (const auto& [name, entry] : commands())
            std::cout << "  " << name << std::string(name.size() < 14 ? 14 - name.size() : 1, ' ')
                      << entry.summary << "\n";
        return argc < 2 ? 2 : 0;
    }
    auto found = commands().find(argv[1]);
    if (found == commands().end()) {
        std::cerr << "numpisheet: unknown command '" << argv[1] << "'\n";
        return 2;
    }
    std::vector<std::string> words(argv + 2, argv + argc);
    try {
        return found->second.command(words);
    } catch (const Error& error) {
        std::cerr << "numpisheet " << argv[1] << ": error: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace numpisheet
