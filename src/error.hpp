#pragma once

#include <sstream>
#include <stdexcept>
#include <string>

namespace numpisheet {

// Every failure the tool reports: bad input, a failed run, a lookup off the table.
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

template <typename... Parts>
[[noreturn]] void fail(const Parts&... parts)
{
    std::ostringstream text;
    (text << ... << parts);
    throw Error(text.str());
}

}  // namespace numpisheet
