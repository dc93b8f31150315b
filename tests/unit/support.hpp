#pragma once

#include <unistd.h>

#include <filesystem>
#include <functional>
#include <string>
#include <system_error>

#include <gtest/gtest.h>

#include "error.hpp"

namespace numpisheet::testing {

// Message of the Error that action throws; "" when it throws none.
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// A fresh folder under one folder a process, removed at exit, so parallel runs of the
// tests do not collide.
inline std::filesystem::path scratch_folder(const std::string& suite, const std::string& name)
{
    namespace fs = std::filesystem;
    struct Root {
        fs::path path;
        ~Root()
        {
            std::error_code ignored;
            fs::remove_all(path, ignored);
        }
    };
    static Root root{fs::path(::testing::TempDir()) / ("numpisheet_" + std::to_string(getpid()))};
    fs::path dir = root.path / suite / name;
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

}  // namespace numpisheet::testing

#define EXPECT_ERROR_HAS(action, ...)                                                   \
    do {                                                                                \
        std::string text_ = ::numpisheet::testing::error_of([&] { action; });           \
        ASSERT_FALSE(text_.empty()) << "no error from " #action;                        \
        for (const char* part_ : {__VA_ARGS__})                                         \
            EXPECT_NE(text_.find(part_), std::string::npos)                             \
                << "'" << part_ << "' is not in: " << text_;                            \
    } while (0)
