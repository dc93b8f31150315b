#include <gtest/gtest.h>
#include <unistd.h>
#include <zlib.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>

#include "support.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "spice.hpp"

using namespace numpisheet;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(NUMPISHEET_ROOT) + "/tests/cases/kit/";


fs::path scratch(const std::string& name) { return numpisheet::testing::scratch_folder("kit", name); }

// Points PDK_ROOT at another folder for one test.
class PdkRoot {
public:
    explicit PdkRoot(const std::string& root)
    {
        const char* old = std::getenv("PDK_ROOT");
        had_ = old != nullptr;
        if (had_)
            old_ = old;
        setenv("PDK_ROOT", root.c_str(), 1);
    }
    ~PdkRoot()
    {
        if (had_)
            setenv("PDK_ROOT", old_.c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

private:
    bool had_ = false;
    std::string old_;
};

}  // namespace

// Kit headers of both libraries at the project corner

TEST(KitHeader, HdAtSsN40C1v44)
{
    KitHeader header = load_kit_header("sky130", "hd", "ss_n40C_1v44");
    EXPECT_EQ(header.library, "sky130_fd_sc_hd__ss_n40C_1v44");
    EXPECT_EQ(header.operating_conditions, "ss_n40C_1v44");
    EXPECT_EQ(header.process, "ss");
    EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(header.voltage, 1.44);
    EXPECT_DOUBLE_EQ(header.temperature, -40);
    EXPECT_DOUBLE_EQ(header.max_transition, 5e-9);
    EXPECT_DOUBLE_EQ(header.max_physical_transition(), 5e-9);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.cap_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.res_unit, 1e3);
    for (double threshold : {header.input_threshold_rise, header.input_threshold_fall,
                             header.output_threshold_rise, header.output_threshold_fall})
        EXPECT_DOUBLE_EQ(threshold, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.8);
    EXPECT_NO_THROW(check_corner(header, "ss_n40C_1v44", "ss", 1.44, -40));
}

TEST(KitHeader, HdllAtSsN40C1v44IsGzipAndDerated)
{
    KitHeader header = load_kit_header("sky130", "hdll", "ss_n40C_1v44");
    EXPECT_NE(header.file.find(".lib.gz"), std::string::npos);
    EXPECT_EQ(header.library, "sky130_fd_sc_hdll__ss_n40C_1v44");
    EXPECT_EQ(header.process, "ss");
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.75);
    EXPECT_DOUBLE_EQ(header.voltage, 1.44);
    EXPECT_DOUBLE_EQ(header.temperature, -40);
    EXPECT_DOUBLE_EQ(header.max_transition, 5e-9);
    EXPECT_DOUBLE_EQ(header.max_physical_transition(), 3.75e-9);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.cap_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.res_unit, 1e3);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(header.table_to_physical_slew(100e-12), 75e-12);
    EXPECT_DOUBLE_EQ(header.physical_to_table_slew(75e-12), 100e-12);
    EXPECT_NO_THROW(check_corner(header, "ss_n40C_1v44", "ss", 1.44, -40));
}

// Wrong corner or kit

TEST(KitHeader, TtHeaderStopsTheSsCorner)
{
    KitHeader tt = load_kit_header("sky130", "hd", "tt_025C_1v80");
    EXPECT_EQ(tt.process, "tt");
    EXPECT_ERROR_HAS(check_corner(tt, "ss_n40C_1v44", "ss", 1.44, -40), tt.file.c_str(),
                     "default_operating_conditions", "tt_025C_1v80", "ss_n40C_1v44");

    // the tt file placed where the ss header belongs
    fs::path root = scratch("tt_as_ss");
    fs::path lib = root / "sky130A/libs.ref/sky130_fd_sc_hd/lib";
    fs::create_directories(lib);
    fs::create_symlink(tt.file, lib / "sky130_fd_sc_hd__ss_n40C_1v44.lib");
    PdkRoot pdk(root.string());
    EXPECT_ERROR_HAS(load_kit_header("sky130", "hd", "ss_n40C_1v44"),
                     "sky130_fd_sc_hd__ss_n40C_1v44.lib", "sky130_fd_sc_hd__tt_025C_1v80",
                     "ss_n40C_1v44");
}

TEST(KitHeader, NokitAndUnknownLibraryStop)
{
    EXPECT_ERROR_HAS(kit_header_path("nokit", "hd", "ss_n40C_1v44"), "nokit", "not on this machine");
    EXPECT_ERROR_HAS(load_kit_header("nokit", "hd", "ss_n40C_1v44"), "nokit");
    EXPECT_ERROR_HAS(kit_header_path("sky130", "ls", "ss_n40C_1v44"), "library 'ls'");
    EXPECT_ERROR_HAS(tech_lef_path("nokit"), "nokit", "not on this machine");
}

TEST(KitHeader, MissingCornerFileIsNamed)
{
    // hdll ships no ss_n40C_1v28
    EXPECT_ERROR_HAS(kit_header_path("sky130", "hdll", "ss_n40C_1v28"),
                     "sky130_fd_sc_hdll__ss_n40C_1v28.lib.gz", "missing");
}

TEST(KitHeader, CheckCornerLimits)
{
    KitHeader header = read_kit_header(cases + "good.lib");
    EXPECT_NO_THROW(check_corner(header, "ss_n40C_1v44", "ss", 1.44, -40));

    // relative 1e-9 on voltage and temperature, just inside and just past, both sides
    EXPECT_NO_THROW(check_corner(header, "ss_n40C_1v44", "ss", 1.44 * (1 + 0.5e-9), -40));
    EXPECT_NO_THROW(check_corner(header, "ss_n40C_1v44", "ss", 1.44 * (1 - 0.5e-9), -40 * (1 + 0.5e-9)));
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v44", "ss", 1.44 * (1 + 2e-9), -40),
                     "good.lib", "nom_voltage");
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v44", "ss", 1.44 * (1 - 2e-9), -40),
                     "good.lib", "nom_voltage");
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v44", "ss", 1.44, -40 * (1 + 2e-9)),
                     "good.lib", "nom_temperature");
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v44", "ss", 1.44, 25), "good.lib",
                     "nom_temperature", "-40", "25");
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v44", "ss", 1.8, -40), "good.lib",
                     "nom_voltage", "1.44", "1.8");
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v44", "tt", 1.44, -40), "good.lib",
                     "default_operating_conditions", "'ss'", "'tt'");
    EXPECT_ERROR_HAS(check_corner(header, "ss_n40C_1v28", "ss", 1.44, -40), "good.lib",
                     "default_operating_conditions", "ss_n40C_1v44", "ss_n40C_1v28");
}

// Our own small headers

TEST(KitHeader, SmallHeaderSkipsNestedGroupsAndStopsAtCell)
{
    KitHeader header = read_kit_header(cases + "good.lib");
    EXPECT_EQ(header.library, "sky130_fd_sc_hd__ss_n40C_1v44");
    EXPECT_EQ(header.process, "ss");
    // 9.9 V and 99 C sit in operating_conditions, 9.9 V in a cell and 7.7 V after it
    EXPECT_DOUBLE_EQ(header.voltage, 1.44);
    EXPECT_DOUBLE_EQ(header.temperature, -40);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.75);
    EXPECT_DOUBLE_EQ(header.max_transition, 5e-9);
    EXPECT_DOUBLE_EQ(header.cap_unit, 1e-12);
}

TEST(KitHeader, MissingAttributeNamesFileAndAttribute)
{
    // the nom_voltage after the cell group must not be read
    EXPECT_ERROR_HAS(read_kit_header(cases + "missing_nom_voltage.lib"),
                     "missing_nom_voltage.lib: attribute nom_voltage is missing");
}

TEST(KitHeader, GarbledValuesNameFileLineAndAttribute)
{
    EXPECT_ERROR_HAS(read_kit_header(cases + "garbled_nom_temperature.lib"),
                     "garbled_nom_temperature.lib line 28: attribute nom_temperature: "
                     "'-4O.000000000' is not a number");
    EXPECT_ERROR_HAS(read_kit_header(cases + "garbled_operating_conditions.lib"),
                     "garbled_operating_conditions.lib line 11: attribute default_operating_conditions",
                     "'slow_n40C_1v44'");
    EXPECT_ERROR_HAS(read_kit_header(cases + "mismatching_library_name.lib"),
                     "mismatching_library_name.lib line 2", "sky130_fd_sc_hd__tt_025C_1v80",
                     "default_operating_conditions");
    EXPECT_ERROR_HAS(read_kit_header(cases + "garbled_time_unit.lib"),
                     "garbled_time_unit.lib line 6: attribute time_unit: '1nsec' is not a known unit");
    EXPECT_ERROR_HAS(read_kit_header(cases + "garbled_capacitive_load_unit.lib"),
                     "garbled_capacitive_load_unit.lib line 9: attribute capacitive_load_unit");
    EXPECT_ERROR_HAS(read_kit_header(cases + "no_such_header.lib"), "no_such_header.lib");
}

namespace {

// good.lib with one line replaced, written to a scratch folder
std::string variant(const std::string& name, const std::string& from, const std::string& to)
{
    std::string text = read_file(cases + "good.lib");
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("'" + from + "' is not in good.lib");
    text.replace(at, from.size(), to);
    std::string path = (scratch("variants") / name).string();
    write_file(path, text);
    return path;
}

}  // namespace

TEST(KitHeader, ValueLimits)
{
    const std::string derate = "slew_derate_from_library : 0.7500000000;";
    EXPECT_DOUBLE_EQ(read_kit_header(variant("derate_small.lib", derate, "slew_derate_from_library : 1e-6;"))
                         .slew_derate, 1e-6);
    EXPECT_ERROR_HAS(read_kit_header(variant("derate_zero.lib", derate, "slew_derate_from_library : 0;")),
                     "derate_zero.lib line 33: attribute slew_derate_from_library", "not positive");
    EXPECT_ERROR_HAS(read_kit_header(variant("derate_negative.lib", derate, "slew_derate_from_library : -0.75;")),
                     "derate_negative.lib line 33: attribute slew_derate_from_library");

    const std::string max = "default_max_transition : 5.0000000000;";
    EXPECT_ERROR_HAS(read_kit_header(variant("max_zero.lib", max, "default_max_transition : 0;")),
                     "max_zero.lib line 10: attribute default_max_transition", "not positive");

    const std::string input = "input_threshold_pct_rise : 50.000000000;";
    EXPECT_DOUBLE_EQ(read_kit_header(variant("input_low.lib", input, "input_threshold_pct_rise : 0.001;"))
                         .input_threshold_rise, 0.00001);
    EXPECT_DOUBLE_EQ(read_kit_header(variant("input_high.lib", input, "input_threshold_pct_rise : 99.999;"))
                         .input_threshold_rise, 0.99999);
    EXPECT_ERROR_HAS(read_kit_header(variant("input_zero.lib", input, "input_threshold_pct_rise : 0;")),
                     "input_zero.lib line 27: attribute input_threshold_pct_rise");
    EXPECT_ERROR_HAS(read_kit_header(variant("input_full.lib", input, "input_threshold_pct_rise : 100;")),
                     "input_full.lib line 27: attribute input_threshold_pct_rise");

    const std::string lower = "slew_lower_threshold_pct_fall : 20.000000000;";
    EXPECT_DOUBLE_EQ(read_kit_header(variant("lower_near.lib", lower, "slew_lower_threshold_pct_fall : 79.999;"))
                         .slew_lower_fall, 0.79999);
    EXPECT_ERROR_HAS(read_kit_header(variant("lower_equal.lib", lower, "slew_lower_threshold_pct_fall : 80;")),
                     "lower_equal.lib", "slew_upper_threshold_pct_fall", "slew_lower_threshold_pct_fall");

    // a repeated attribute is taken once when it agrees and refused when it does not
    EXPECT_NO_THROW(read_kit_header(variant("repeat_same.lib", max, max + "\n    " + max)));
    EXPECT_ERROR_HAS(read_kit_header(variant("repeat_other.lib", max,
                                             max + "\n    default_max_transition : 1.5;")),
                     "repeat_other.lib line 11: attribute default_max_transition", "line 10");

    const std::string time = "time_unit : \"1ns\";";
    EXPECT_DOUBLE_EQ(read_kit_header(variant("time_ps.lib", time, "time_unit : \"100ps\";")).time_unit, 1e-10);
    EXPECT_ERROR_HAS(read_kit_header(variant("time_bare.lib", time, "time_unit : \"ns\";")),
                     "time_bare.lib line 6: attribute time_unit: 'ns' is not a known unit");
    const std::string cap = "capacitive_load_unit(1.0000000000, \"pf\");";
    EXPECT_DOUBLE_EQ(read_kit_header(variant("cap_ff.lib", cap, "capacitive_load_unit(1, ff);")).cap_unit, 1e-15);
    EXPECT_ERROR_HAS(read_kit_header(variant("cap_nf.lib", cap, "capacitive_load_unit(1, \"xf\");")),
                     "cap_nf.lib line 9: attribute capacitive_load_unit", "not a known unit");
}

TEST(KitHeader, GzipCopyReadsLikeThePlainFile)
{
    std::string text = read_file(cases + "good.lib");
    fs::path gz = scratch("gzip") / "good.lib.gz";
    gzFile file = gzopen(gz.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
    ASSERT_NE(read_file(gz.string()).substr(0, 2), text.substr(0, 2));   // really compressed

    KitHeader plain = read_kit_header(cases + "good.lib");
    KitHeader packed = read_kit_header(gz.string());
    EXPECT_EQ(packed.library, plain.library);
    EXPECT_EQ(packed.operating_conditions, plain.operating_conditions);
    EXPECT_EQ(packed.voltage, plain.voltage);
    EXPECT_EQ(packed.temperature, plain.temperature);
    EXPECT_EQ(packed.slew_derate, plain.slew_derate);
    EXPECT_EQ(packed.max_transition, plain.max_transition);
    EXPECT_EQ(packed.slew_upper_fall, plain.slew_upper_fall);

    // a garbled value inside a gzip file still names the file and line
    std::string garbled = read_file(cases + "garbled_nom_temperature.lib");
    fs::path bad = gz.parent_path() / "garbled_nom_temperature.lib.gz";
    file = gzopen(bad.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    gzwrite(file, garbled.data(), static_cast<unsigned>(garbled.size()));
    gzclose(file);
    EXPECT_ERROR_HAS(read_kit_header(bad.string()),
                     "garbled_nom_temperature.lib.gz line 28: attribute nom_temperature");
}

// Technology LEF

TEST(TechLef, Met1AgainstHandCalculation)
{
    auto layers = read_tech_lef(tech_lef_path("sky130"));
    ASSERT_TRUE(layers.count("met1"));
    // met1: WIDTH 0.14, RESISTANCE RPERSQ 0.125, CAPACITANCE CPERSQDIST 25.7784E-6,
    // EDGECAPACITANCE 40.567E-6 (pF)
    //   r = 0.125 / 0.14 = 0.892857 ohm/um
    //   c = 25.7784e-6 * 0.14 + 2 * 40.567e-6 = 3.6090e-6 + 81.134e-6 = 84.743e-6 pF/um
    EXPECT_NEAR(layers["met1"].r_per_um, 0.893, 0.0005);
    EXPECT_NEAR(layers["met1"].c_per_um, 84.743e-18, 0.0005e-18);
    for (const char* name : {"li1", "met2", "met3", "met4", "met5"})
        EXPECT_TRUE(layers.count(name)) << name;
    EXPECT_FALSE(layers.count("mcon"));
    EXPECT_FALSE(layers.count("via"));
    // li1 resists about 84 times more than met1 per um
    EXPECT_GT(layers["li1"].r_per_um, 80 * layers["met1"].r_per_um);
}

TEST(TechLef, SmallLefAgainstHandCalculation)
{
    auto layers = read_tech_lef(cases + "good.tlef");
    ASSERT_EQ(layers.size(), 2u);
    // wire1: the spacing-table rows and the second WIDTH are skipped, WIDTH 0.2
    //   r = 0.1 / 0.2 = 0.5 ohm/um, c = 10e-6 * 0.2 + 2 * 30e-6 = 62e-6 pF/um
    EXPECT_DOUBLE_EQ(layers["wire1"].r_per_um, 0.5);
    EXPECT_NEAR(layers["wire1"].c_per_um, 62e-18, 1e-27);
    // wire2: r = 0.02 / 1 = 0.02 ohm/um, c = 5e-6 * 1 + 2 * 20e-6 = 45e-6 pF/um
    EXPECT_DOUBLE_EQ(layers["wire2"].r_per_um, 0.02);
    EXPECT_NEAR(layers["wire2"].c_per_um, 45e-18, 1e-27);
}

TEST(TechLef, GarbledAndIncompleteLayersNameFileAndLine)
{
    EXPECT_ERROR_HAS(read_tech_lef(cases + "garbled_rpersq.tlef"),
                     "garbled_rpersq.tlef line 42: RESISTANCE RPERSQ: '0.O2' is not a number");
    EXPECT_ERROR_HAS(read_tech_lef(cases + "missing_edgecapacitance.tlef"),
                     "missing_edgecapacitance.tlef line 37", "wire2", "EDGECAPACITANCE");
    EXPECT_ERROR_HAS(read_tech_lef(cases + "good.lib"), "good.lib", "no routing layer");
}

TEST(TechLef, ZeroWidthIsRefused)
{
    std::string text = read_file(cases + "good.tlef");
    text.replace(text.find("WIDTH 1 ;"), 9, "WIDTH 0 ;");
    std::string path = (scratch("lef") / "zero_width.tlef").string();
    write_file(path, text);
    EXPECT_ERROR_HAS(read_tech_lef(path), "zero_width.tlef line 39: WIDTH", "not positive");
}

TEST(TechLef, LibraryOfCell)
{
    EXPECT_EQ(library_of_cell("sky130_fd_sc_hdll__buf_8"), "hdll");
    EXPECT_EQ(library_of_cell("sky130_fd_sc_hd__buf_8"), "hd");
    EXPECT_ERROR_HAS(library_of_cell("sky130_fd_sc_ls__buf_8"), "sky130_fd_sc_ls__buf_8");
    EXPECT_ERROR_HAS(library_of_cell("sky130_fd_sc_hd__"), "sky130_fd_sc_hd__");
    EXPECT_ERROR_HAS(library_of_cell("buf_8"), "buf_8");
}
