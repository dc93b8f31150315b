/* Small Liberty header for the kit reader tests; written for these tests, not taken from a kit. */
library ("sky130_fd_sc_hd__ss_n40C_1v44") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 5.0000000000;
    default_operating_conditions : "ss_n40C_1v44";
    operating_conditions ("ss_n40C_1v44") {
        voltage : 9.9000000000;
        process : 1.0000000000;
        temperature : 99.000000000;
    }
    /* the nested group above must not be read
       as library attributes */
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
    }
    voltage_map("VPWR", 1.4400000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        nom_voltage : 9.9;
    }
    nom_voltage : 7.7;
}
