#include <gtest/gtest.h>

#include "error.hpp"
#include "spice.hpp"

using namespace numpisheet;

TEST(Spice, Sha256KnownVectors)
{
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(sha256_hex(std::string(1000, 'a')),
              "41edece42d63e8d9bf515a9ba6932e1c20cbc9f5a5d134645adb5db1b9737ea3");
}

TEST(Spice, ParsesMeasureAndEchoLines)
{
    auto values = parse_spice_values(
        "tin                 =  1.083350e-09\n"
        "delay = 7.25469E-10\n"
        "tdel = 2.0e-10 targ= 1.3e-09 trig= 1.1e-09\n"
        "No. of Data Rows : 211\n"
        "broken = abc\n");
    ASSERT_EQ(values.size(), 3u);
    EXPECT_DOUBLE_EQ(values["tin"], 1.083350e-09);
    EXPECT_DOUBLE_EQ(values["delay"], 7.25469e-10);
    EXPECT_DOUBLE_EQ(values["tdel"], 2.0e-10);
}

TEST(Spice, HeaderExpandsTheProcessSection)
{
    std::string header = model_header_text("sky130", {"ss_n40C_1v44", "ss", 1.44, -40});
    EXPECT_EQ(header.rfind("* ss_n40C_1v44\n", 0), 0u);
    EXPECT_NE(header.find("continuous/parameters_fet_ss.spice"), std::string::npos);
    EXPECT_NE(header.find(".temp -40\n.param vdd=1.44\n"), std::string::npos);
    size_t includes = 0;
    for (size_t at = header.find(".include"); at != std::string::npos; at = header.find(".include", at + 1))
        ++includes;
    EXPECT_EQ(includes, 13u);
}

TEST(Spice, UnknownKitOrSectionFails)
{
    EXPECT_THROW(model_header_text("nokit", {"ss_n40C_1v44", "ss", 1.44, -40}), Error);
    EXPECT_THROW(model_header_text("sky130", {"xx_n40C_1v44", "xx", 1.44, -40}), Error);
}
