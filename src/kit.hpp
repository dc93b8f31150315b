#pragma once

#include <map>
#include <string>

namespace numpisheet {

// Header of one shipped Liberty file, in SI units and fractions of the swing.
struct KitHeader {
    std::string file;
    std::string library;                 // sky130_fd_sc_hd__ss_n40C_1v44
    std::string operating_conditions;    // default_operating_conditions
    std::string process;                 // ss, from the corner and library names
    double voltage = 0;                  // V
    double temperature = 0;              // degC
    double time_unit = 0;                // s per Liberty time unit
    double cap_unit = 0;                 // F per Liberty capacitance unit
    double res_unit = 0;                 // ohm per Liberty resistance unit
    double input_threshold_rise = 0;
    double input_threshold_fall = 0;
    double output_threshold_rise = 0;
    double output_threshold_fall = 0;
    double slew_lower_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_rise = 0;
    double slew_upper_fall = 0;
    double slew_derate = 0;              // measured 20-80 time = table slew * derate
    double max_transition = 0;           // s, table slew

    double table_to_physical_slew(double table_slew) const { return table_slew * slew_derate; }
    double physical_to_table_slew(double slew) const { return slew / slew_derate; }

    // the design-violation limit of a pin's 20-80 time
    double max_physical_transition() const { return table_to_physical_slew(max_transition); }
};

// Short library names of the kit: "hd", "hdll".
std::string kit_header_path(const std::string& kit, const std::string& library,
                            const std::string& corner);
KitHeader read_kit_header(const std::string& path);
KitHeader load_kit_header(const std::string& kit, const std::string& library,
                          const std::string& corner);

// Output pin to its function, as the cell's group in a Liberty file gives it ("(A&!B) | (!A&B)").
// No such cell, or a cell without a function, is an error naming the file.
std::map<std::string, std::string> cell_functions(const std::string& path, const std::string& cell);

// Stops (throws) when the header disagrees with the corner that signoff simulates.
void check_corner(const KitHeader& header, const std::string& corner, const std::string& process,
                  double vdd, double temperature);

// Per-micron wire resistance and capacitance at minimum width, from the technology LEF.
struct LayerRC {
    std::string name;
    double r_per_um = 0;   // ohm/um
    double c_per_um = 0;   // F/um
};

std::string tech_lef_path(const std::string& kit);
std::map<std::string, LayerRC> read_tech_lef(const std::string& path);

// "hd" for sky130_fd_sc_hd__buf_8, "hdll" for sky130_fd_sc_hdll__buf_8.
std::string library_of_cell(const std::string& cell);

// Kind of a cell, shared by its twins: "xor2_1" for sky130_fd_sc_hd__xor2_1.
std::string cell_kind(const std::string& cell);

// The same kind in the other library: sky130_fd_sc_hdll__buf_8 for sky130_fd_sc_hd__buf_8.
std::string twin_cell(const std::string& cell);

}  // namespace numpisheet
