#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace numpisheet {

// --key value and --flag arguments of one sub-command; anything else is an error.
class Args {
public:
    // An option outside flags and options is an error, so a mistyped one is not ignored.
    Args(const std::vector<std::string>& words, const std::vector<std::string>& flags,
         const std::vector<std::string>& options);

    bool has(const std::string& key) const;
    std::string get(const std::string& key) const;                 // required
    std::string get(const std::string& key, const std::string& fallback) const;
    std::vector<std::string> list(const std::string& key) const;   // repeated or comma-separated
    int get_int(const std::string& key, int fallback) const;
    double get_double(const std::string& key, double fallback) const;

private:
    std::map<std::string, std::vector<std::string>> values_;
};

using Command = std::function<int(const std::vector<std::string>&)>;

// Each module registers its own sub-command from a static initialiser.
bool register_command(const std::string& name, const std::string& summary, Command command);
int dispatch(int argc, char** argv);

// Numbers in files and on the command line; garbage is an error naming the context.
double parse_number(const std::string& text, const std::string& context);

}  // namespace numpisheet
