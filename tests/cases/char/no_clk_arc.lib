/* tests/cases/char/no_clk_arc.lib -- planted fault for tests/test_char.sh:
   batik__dmlnand2b_1 cut from a generated tt Liberty with its CLK timing group removed
   (a timer would not see the DML cell's dynamic-mode arcs). */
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
                    values("0.0347989, 0.0451678, 0.0726509, 0.1451686, 0.3359472, 0.8381254, 2.1608210", \
                        "0.0347411, 0.0452085, 0.0726357, 0.1451583, 0.3360076, 0.8385373, 2.1612710", \
                        "0.0357360, 0.0453207, 0.0726736, 0.1450290, 0.3358962, 0.8380589, 2.1608750", \
                        "0.0486967, 0.0556794, 0.0776248, 0.1451274, 0.3358989, 0.8382520, 2.1609000", \
                        "0.0781307, 0.0878012, 0.1096461, 0.1622363, 0.3366064, 0.8382515, 2.1615660", \
                        "0.1289218, 0.1439161, 0.1761110, 0.2384574, 0.3777545, 0.8392708, 2.1619640", \
                        "0.2129955, 0.2375351, 0.2895900, 0.3857097, 0.5527466, 0.9246457, 2.1609270");
                }
                cell_fall ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0386583, 0.0465542, 0.0667908, 0.1191682, 0.2562490, 0.6168263, 1.5660090", \
                        "0.0422601, 0.0503074, 0.0708171, 0.1234446, 0.2607363, 0.6214019, 1.5705780", \
                        "0.0516252, 0.0597225, 0.0804410, 0.1334712, 0.2710234, 0.6318929, 1.5811350", \
                        "0.0704299, 0.0810108, 0.1040026, 0.1570979, 0.2950446, 0.6561251, 1.6056230", \
                        "0.0931837, 0.1092814, 0.1441928, 0.2120953, 0.3510386, 0.7122594, 1.6618510", \
                        "0.1135935, 0.1382346, 0.1917305, 0.2952765, 0.4790478, 0.8427267, 1.7919880", \
                        "0.1137099, 0.1507205, 0.2318770, 0.3904510, 0.6712073, 1.1434350, 2.0939080");
                }
                fall_transition ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0348054, 0.0450167, 0.0718677, 0.1425091, 0.3288776, 0.8195051, 2.1110180", \
                        "0.0347590, 0.0449853, 0.0718345, 0.1425853, 0.3287186, 0.8192729, 2.1109460", \
                        "0.0359787, 0.0453571, 0.0718282, 0.1425886, 0.3288850, 0.8194128, 2.1110080", \
                        "0.0495465, 0.0575119, 0.0786406, 0.1432041, 0.3288102, 0.8194296, 2.1096430", \
                        "0.0765404, 0.0873675, 0.1122122, 0.1664054, 0.3317623, 0.8189355, 2.1110850", \
                        "0.1241851, 0.1403783, 0.1751894, 0.2448242, 0.3885029, 0.8245123, 2.1110680", \
                        "0.2051735, 0.2297222, 0.2829493, 0.3853213, 0.5713546, 0.9478286, 2.1173290");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&!CLK";
                rise_power ("batik_pwr_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0112163, 0.0125572, 0.0160709, 0.0252744, 0.0494544, 0.1130640, 0.2804969", \
                        "0.0111083, 0.0124637, 0.0159987, 0.0252258, 0.0494213, 0.1130388, 0.2804807", \
                        "0.0109587, 0.0123267, 0.0158907, 0.0251540, 0.0493806, 0.1130154, 0.2804663", \
                        "0.0108482, 0.0122056, 0.0157553, 0.0250456, 0.0493158, 0.1129830, 0.2804501", \
                        "0.0108656, 0.0121996, 0.0157100, 0.0249475, 0.0492247, 0.1129308, 0.2804249", \
                        "0.0111619, 0.0124569, 0.0159001, 0.0250470, 0.0491948, 0.1128804, 0.2803907", \
                        "0.0121751, 0.0134120, 0.0167396, 0.0256639, 0.0495804, 0.1129794, 0.2804123");
                }
                fall_power ("batik_pwr_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("-0.0004455, -0.0017371, -0.0051840, -0.0143281, -0.0384627, -0.1020421, -0.2694678", \
                        "-0.0005956, -0.0018595, -0.0052637, -0.0143685, -0.0384795, -0.1020479, -0.2694707", \
                        "-0.0008252, -0.0020683, -0.0054209, -0.0144598, -0.0385211, -0.1020651, -0.2694753", \
                        "-0.0010568, -0.0023087, -0.0056512, -0.0146271, -0.0386104, -0.1021044, -0.2694866", \
                        "-0.0011984, -0.0024798, -0.0058659, -0.0148531, -0.0387707, -0.1021843, -0.2695235", \
                        "-0.0011553, -0.0024708, -0.0059230, -0.0150032, -0.0389619, -0.1023192, -0.2695907", \
                        "-0.0005447, -0.0019375, -0.0055268, -0.0147992, -0.0389623, -0.1024246, -0.2696744");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CLK";
                sdf_cond : "A && ~CLK";
                cell_rise ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0436725, 0.0512719, 0.0708475, 0.1215232, 0.2539703, 0.6020911, 1.5176980", \
                        "0.0491031, 0.0567769, 0.0764414, 0.1272176, 0.2597649, 0.6077311, 1.5239140", \
                        "0.0623049, 0.0699994, 0.0897487, 0.1406995, 0.2733839, 0.6215812, 1.5372380", \
                        "0.0930576, 0.1015579, 0.1212293, 0.1721627, 0.3050003, 0.6532640, 1.5694550", \
                        "0.1459021, 0.1592038, 0.1882406, 0.2456808, 0.3783507, 0.7266444, 1.6424910", \
                        "0.2307571, 0.2517582, 0.2980773, 0.3886879, 0.5485005, 0.8963458, 1.8121030", \
                        "0.3692283, 0.4016853, 0.4745991, 0.6192311, 0.8727455, 1.2892390, 2.2035660");
                }
                rise_transition ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0418391, 0.0522037, 0.0795950, 0.1519024, 0.3426514, 0.8454692, 2.1677170", \
                        "0.0417549, 0.0521467, 0.0795007, 0.1518666, 0.3427616, 0.8454684, 2.1687140", \
                        "0.0418193, 0.0520110, 0.0796052, 0.1520295, 0.3429270, 0.8452329, 2.1677930", \
                        "0.0517271, 0.0598298, 0.0830483, 0.1520598, 0.3429680, 0.8455344, 2.1684190", \
                        "0.0812973, 0.0908005, 0.1120693, 0.1671935, 0.3433374, 0.8449428, 2.1686050", \
                        "0.1331052, 0.1475405, 0.1788891, 0.2407336, 0.3824279, 0.8463748, 2.1691060", \
                        "0.2182717, 0.2424945, 0.2934084, 0.3882556, 0.5551032, 0.9291238, 2.1678200");
                }
                cell_fall ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0433240, 0.0511317, 0.0712444, 0.1235267, 0.2605884, 0.6211433, 1.5703170", \
                        "0.0471603, 0.0551086, 0.0754376, 0.1279385, 0.2651113, 0.6257700, 1.5749480", \
                        "0.0552592, 0.0633240, 0.0839266, 0.1367836, 0.2742191, 0.6350129, 1.5842350", \
                        "0.0713690, 0.0808038, 0.1031581, 0.1565669, 0.2944921, 0.6555251, 1.6050080", \
                        "0.0947677, 0.1082429, 0.1379587, 0.2003834, 0.3409251, 0.7026870, 1.6523400", \
                        "0.1177494, 0.1390724, 0.1851317, 0.2743583, 0.4426514, 0.8107160, 1.7613530", \
                        "0.1211695, 0.1549746, 0.2279727, 0.3677619, 0.6124196, 1.0496190, 2.0121450");
                }
                fall_transition ("batik_tt_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0347963, 0.0450543, 0.0718499, 0.1426123, 0.3289296, 0.8194375, 2.1109160", \
                        "0.0348652, 0.0450548, 0.0718164, 0.1425918, 0.3288735, 0.8191288, 2.1108650", \
                        "0.0355157, 0.0452744, 0.0718834, 0.1426144, 0.3289215, 0.8193411, 2.1109370", \
                        "0.0432171, 0.0518610, 0.0756813, 0.1431500, 0.3287904, 0.8194389, 2.1096130", \
                        "0.0639883, 0.0732996, 0.0967752, 0.1564717, 0.3309317, 0.8191568, 2.1111890", \
                        "0.1054882, 0.1176908, 0.1463243, 0.2097965, 0.3645382, 0.8237061, 2.1111560", \
                        "0.1807854, 0.1986539, 0.2389044, 0.3211564, 0.4905714, 0.8967875, 2.1168510");
                }
            }
            internal_power () {
                related_pin : "CLK";
                when : "!A&B";
                rise_power ("batik_pwr_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("0.0100609, 0.0115366, 0.0152323, 0.0245850, 0.0488359, 0.1124610, 0.2798813", \
                        "0.0097362, 0.0112003, 0.0149356, 0.0243971, 0.0487506, 0.1124340, 0.2798867", \
                        "0.0094754, 0.0108940, 0.0145857, 0.0240839, 0.0485636, 0.1123512, 0.2798579", \
                        "0.0093772, 0.0107447, 0.0143290, 0.0237390, 0.0482585, 0.1121766, 0.2797805", \
                        "0.0094853, 0.0108086, 0.0143101, 0.0235552, 0.0479382, 0.1118958, 0.2796239", \
                        "0.0100041, 0.0112749, 0.0146780, 0.0237671, 0.0478727, 0.1116384, 0.2793863", \
                        "0.0115515, 0.0127345, 0.0159713, 0.0247866, 0.0485549, 0.1118112, 0.2792621");
                }
                fall_power ("batik_pwr_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013166, 0.0034666, 0.0091279, 0.0240345, 0.0632852, 0.1666360");
                    values("-0.0006718, -0.0019334, -0.0053441, -0.0144626, -0.0385851, -0.1021601, -0.2695834", \
                        "-0.0008886, -0.0021162, -0.0054674, -0.0145258, -0.0386110, -0.1021702, -0.2695846", \
                        "-0.0011797, -0.0023936, -0.0056855, -0.0146577, -0.0386725, -0.1021954, -0.2695957", \
                        "-0.0014273, -0.0026608, -0.0059666, -0.0148763, -0.0387953, -0.1022473, -0.2696122", \
                        "-0.0014597, -0.0027560, -0.0061571, -0.0151261, -0.0389834, -0.1023447, -0.2696580", \
                        "-0.0010408, -0.0024135, -0.0059574, -0.0151344, -0.0391329, -0.1024731, -0.2697186", \
                        "0.0005055, -0.0009830, -0.0047759, -0.0143353, -0.0387805, -0.1024090, -0.2697185");
                }
            }
        }
    }
}
