/* tests/cases/char/truncated.lib -- planted fault for the make corners verdict (tests/test_char.sh):
   the head of a generated Liberty, cut off inside a cell (as a killed writer would leave it). */
/* batik__tt_025C_1v80.lib -- written by char/liberty.tcl from batik's own ngspice runs
   (char/char.tcl: sky130 models, corner tt, 25 C, 1.80 V).
   Header in the style of sky130_fd_sc_hd__tt_025C_1v80.lib. */
library ("batik__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8000;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    voltage_map("VGND", 0.0000);
    voltage_map("VNB", 0.0000);
    voltage_map("VPB", 1.8000);
    voltage_map("VPWR", 1.8000);
    lu_table_template ("batik_tt_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
        index_2("0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697, 0.0514623, 0.1300150");
    }
    power_lut_template ("batik_pwr_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
        index_2("0.0005000, 0.0012632, 0.0031914, 0.0080627, 0.0203697, 0.0514623, 0.1300150");
    }

    cell ("batik__dmlnand2b_1") {
        area : 4.6000; /* LEF SIZE */
        cell_leakage_power : 0.0091396;
        leakage_power () {
            value : 0.0065728;
            when : "!A&!B&!CLK";
        }
        leakage_power () {
            value : 284995.8000000;
            when : "!A&!B&CLK";
        }
        leakage_power () {
            value : 0.0065888;
            when : "!A&B&!CLK";
        }
        leakage_power () {
            value : 187297.2000000;
            when : "!A&B&CLK";
        }
        leakage_power () {
            value : 0.0115033;
            when : "A&!B&!CLK";
        }
        leakage_power () {
            value : 187297.2000000;
            when : "A&!B&CLK";
        }
        leakage_power () {
            value : 0.0118936;
            when : "A&B&!CLK";
        }
        leakage_power () {
            value : 0.0118935;
            when : "A&B&CLK";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024203;
            rise_capacitance : 0.0024208;
            fall_capacitance : 0.0024197;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021792;
            rise_capacitance : 0.0021876;
            fall_capacitance : 0.0021708;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5000000;
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0011317;
            rise_capacitance : 0.0011319;
            fall_capacitance : 0.0011314;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            /* DML: function in static mode (CLK held low); CLK arcs = dynamic-mode precharge/evaluate */
            max_capacitance : 0.1666360;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                when : "B&!CLK";
                rise_power ("batik_pwr_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0095449, 0.0109332, 0.0144964, 0.0237273, 0.0479062, 0.1114980, 0.2789075", \
                        "0.0093658, 0.0107781, 0.0143911, 0.0236781, 0.0478939, 0.1115052, 0.2789273", \
                        "0.0091416, 0.0105544, 0.0142016, 0.0235568, 0.0478382, 0.1114872, 0.2789273", \
                        "0.0089965, 0.0103744, 0.0139730, 0.0233559, 0.0477181, 0.1114332, 0.2789057", \
                        "0.0090111, 0.0103450, 0.0138718, 0.0231578, 0.0475305, 0.1113234, 0.2788571", \
                        "0.0093352, 0.0106186, 0.0140507, 0.0232002, 0.0473950, 0.1111794, 0.2787707", \
                        "0.0103980, 0.0116110, 0.0148922, 0.0237930, 0.0477123, 0.1111668, 0.2787005");
                }
                fall_power ("batik_pwr_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("-0.0004981, -0.0017750, -0.0052049, -0.0143371, -0.0384658, -0.1020428, -0.2694675", \
                        "-0.0006844, -0.0019294, -0.0053069, -0.0143889, -0.0384872, -0.1020506, -0.2694681", \
                        "-0.0009471, -0.0021749, -0.0054965, -0.0145012, -0.0385389, -0.1020719, -0.2694773", \
                        "-0.0011820, -0.0024306, -0.0057567, -0.0146968, -0.0386450, -0.1021185, -0.2694918", \
                        "-0.0012590, -0.0025525, -0.0059514, -0.0149347, -0.0388241, -0.1022083, -0.2695331", \
                        "-0.0010295, -0.0023756, -0.0058821, -0.0150204, -0.0390039, -0.1023506, -0.2696032", \
                        "-0.0000634, -0.0014997, -0.0051757, -0.0145777, -0.0388718, -0.1024090, -0.2696740");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&!CLK";
                sdf_cond : "B && ~CLK";
                cell_rise ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0372591, 0.0449651, 0.0645911, 0.1152207, 0.2475756, 0.5955441, 1.5110960", \
                        "0.0423609, 0.0501601, 0.0700183, 0.1209238, 0.2534591, 0.6013631, 1.5174480", \
                        "0.0552749, 0.0630142, 0.0829515, 0.1341325, 0.2669661, 0.6152103, 1.5308300", \
                        "0.0836531, 0.0933162, 0.1140226, 0.1652092, 0.2983516, 0.6468354, 1.5630290", \
                        "0.1296663, 0.1449595, 0.1773172, 0.2382217, 0.3711659, 0.7199386, 1.6359930", \
                        "0.2033255, 0.2277378, 0.2794433, 0.3760738, 0.5408166, 0.8891760, 1.8052480", \
                        "0.3250815, 0.3624556, 0.4434669, 0.5977226, 0.8595478, 1.2814560, 2.1963420");
                }
                rise_transition ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
