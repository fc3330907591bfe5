/* marrow__tt_025C_1v80.lib with the S to X timing group given twice, for the stage check tests */
library ("marrow__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_leakage_power_density : 0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    lu_table_template ("del_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0, 1, 2, 3, 4");
        index_2("0, 1, 2, 3, 4");
    }
    power_lut_template ("power_outputs_5_5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0, 1, 2, 3, 4");
        index_2("0, 1, 2, 3, 4");
    }
    power_lut_template ("power_inputs_5") {
        variable_1 : "input_transition_time";
        index_1("0, 1, 2, 3, 4");
    }
    cell ("ma_spl_mux2_1") {
        area : 17.5168;
        cell_footprint : "ma_spl_mux2";
        cell_leakage_power : 0.159678;
        leakage_power () {
            value : 0.233844;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.25651;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.244236;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0791101;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0564437;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.266902;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0588544;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0815209;
            when : "A0&A1&S";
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
        pin ("A0") {
            /* Diffusion input: its arcs are characterised with sky130_fd_sc_hd__buf_1 driving the pin.
               index_1 is the pin's own 20 to 80 % transition, set by a net capacitance added at the pin
               with the pin deselected, and delays start at the pin's 50 % point. Rise and fall
               capacitance are those of the selected state. */
            direction : "input";
            capacitance : 0.00783733;
            rise_capacitance : 0.00446603;
            fall_capacitance : 0.00783733;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-4.20172e-07, 1.35471e-07, -4.03668e-07, -3.16484e-07, -1.24552e-07");
                }
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.000214599, 0.000214822, 0.000215042, 0.000215326, 0.000215308");
                }
            }
        }
        pin ("A1") {
            /* Diffusion input: its arcs are characterised with sky130_fd_sc_hd__buf_1 driving the pin.
               index_1 is the pin's own 20 to 80 % transition, set by a net capacitance added at the pin
               with the pin deselected, and delays start at the pin's 50 % point. Rise and fall
               capacitance are those of the selected state. */
            direction : "input";
            capacitance : 0.00780928;
            rise_capacitance : 0.00434053;
            fall_capacitance : 0.00780928;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-7.2787e-05, -7.24557e-05, -7.24158e-05, -7.25502e-05, -7.2509e-05");
                }
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.000255961, 0.000255955, 0.000255545, 0.000256093, 0.000256188");
                }
            }
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00328358;
            rise_capacitance : 0.00328358;
            fall_capacitance : 0.00328049;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.00026747, 8.07384e-05, -6.36701e-05, 0.000354451, 0.00244346");
                }
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.00966711, 0.00941166, 0.00939205, 0.00988973, 0.011837");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(S & A1) | (!S & A0)";
            max_capacitance : 0.05;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A0";
                rise_power ("power_outputs_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0130176, 0.0131138, 0.013298, 0.0135597, 0.0137793", \
                        "0.0133127, 0.013387, 0.0135446, 0.0138004, 0.0140436", \
                        "0.014274, 0.0143126, 0.0144179, 0.0146541, 0.0149145", \
                        "0.0172974, 0.0173078, 0.0173477, 0.0175217, 0.0177923", \
                        "0.0253581, 0.025343, 0.0253099, 0.0253851, 0.0256182");
                }
                fall_power ("power_outputs_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.023045, 0.0231339, 0.0233237, 0.023524, 0.0236239", \
                        "0.0237677, 0.0238394, 0.0240146, 0.0242175, 0.02433", \
                        "0.0260347, 0.0260534, 0.0261844, 0.026389, 0.0265204", \
                        "0.0318671, 0.0318017, 0.0318562, 0.0320318, 0.0321778", \
                        "0.0450463, 0.0448807, 0.0448409, 0.0449624, 0.0451073");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0170421, 0.0171282, 0.0173052, 0.0175687, 0.0177929", \
                        "0.01725, 0.0173206, 0.0174731, 0.0177291, 0.0179744", \
                        "0.0180619, 0.0180984, 0.0181998, 0.0184359, 0.0186987", \
                        "0.020768, 0.0207759, 0.0208096, 0.0209806, 0.0212484", \
                        "0.0285078, 0.0284956, 0.0284594, 0.0285326, 0.028766");
                }
                fall_power ("power_outputs_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.019441, 0.019529, 0.0197187, 0.0199195, 0.0200204", \
                        "0.0202091, 0.0202773, 0.02045, 0.0206539, 0.0207684", \
                        "0.0226103, 0.0226266, 0.0227544, 0.0229582, 0.023091", \
                        "0.0287501, 0.0286831, 0.0287387, 0.02891, 0.0290565", \
                        "0.0421047, 0.041936, 0.0418934, 0.0420136, 0.0421556");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.023972, 0.0240712, 0.02427, 0.0245485, 0.0247445", \
                        "0.0236866, 0.0237844, 0.0239804, 0.02426, 0.0244594", \
                        "0.0236314, 0.0237272, 0.0239197, 0.0242007, 0.0244015", \
                        "0.0244192, 0.0245042, 0.0246714, 0.0249357, 0.0251692", \
                        "0.0275161, 0.0274107, 0.0272837, 0.0273791, 0.0276272");
                }
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0301387, 0.0302377, 0.0304354, 0.0306309, 0.0307232", \
                        "0.0299099, 0.030009, 0.0302064, 0.0304017, 0.0304944", \
                        "0.0299984, 0.0300975, 0.0302949, 0.0304902, 0.0305831", \
                        "0.0309364, 0.031034, 0.0312302, 0.031426, 0.0315197", \
                        "0.0337435, 0.0338389, 0.0340308, 0.0342266, 0.0343234");
                }
            }
            timing () {
                /* A1 held through sky130_fd_sc_hd__buf_1; the slowest side state is kept. */
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0649108, 0.0788684, 0.113182, 0.213781, 0.478863", \
                        "0.0631063, 0.0772579, 0.11153, 0.212083, 0.477241", \
                        "0.0491963, 0.0642024, 0.0984831, 0.198917, 0.46419", \
                        "0.00159757, 0.0191912, 0.054394, 0.154481, 0.419744", \
                        "-0.1012, -0.0783243, -0.0384264, 0.0617295, 0.326857");
                }
                rise_transition ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0250255, 0.0413849, 0.0892987, 0.23747, 0.632106", \
                        "0.026207, 0.0420781, 0.0894688, 0.237454, 0.632127", \
                        "0.029692, 0.0443713, 0.0900956, 0.237638, 0.63218", \
                        "0.0369736, 0.0508164, 0.0924796, 0.237786, 0.632291", \
                        "0.0482465, 0.0634809, 0.100276, 0.238929, 0.632822");
                }
                cell_fall ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.208024, 0.220634, 0.244039, 0.293537, 0.401282", \
                        "0.239792, 0.252692, 0.276544, 0.326493, 0.434477", \
                        "0.318161, 0.33221, 0.357648, 0.409573, 0.518897", \
                        "0.457587, 0.473776, 0.502638, 0.55866, 0.670806", \
                        "0.699364, 0.718197, 0.751429, 0.81351, 0.930182");
                }
                fall_transition ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0240601, 0.0324162, 0.0501792, 0.0971082, 0.224262", \
                        "0.0250294, 0.0334262, 0.0511469, 0.0978623, 0.224579", \
                        "0.0285878, 0.0371909, 0.054856, 0.100925, 0.22643", \
                        "0.0353104, 0.0446403, 0.0628271, 0.107927, 0.230656", \
                        "0.043447, 0.0539148, 0.0735676, 0.1183, 0.237272");
                }
            }
            timing () {
                /* A0 held through sky130_fd_sc_hd__buf_1; the slowest side state is kept. */
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0719729, 0.0861881, 0.120538, 0.22118, 0.486267", \
                        "0.0676498, 0.0820251, 0.116318, 0.216909, 0.482088", \
                        "0.0512289, 0.0663396, 0.100655, 0.201127, 0.466347", \
                        "0.00235902, 0.0199665, 0.0552005, 0.155255, 0.42055", \
                        "-0.101347, -0.0784684, -0.0385541, 0.0616079, 0.326685");
                }
                rise_transition ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0261127, 0.0420492, 0.0894706, 0.237524, 0.632133", \
                        "0.026954, 0.042582, 0.0896033, 0.237537, 0.632102", \
                        "0.0299685, 0.0446293, 0.0901732, 0.237667, 0.632188", \
                        "0.0370991, 0.0508984, 0.0925505, 0.237828, 0.632294", \
                        "0.0482861, 0.0636652, 0.10034, 0.238924, 0.632771");
                }
                cell_fall ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.204161, 0.216741, 0.240144, 0.289611, 0.397343", \
                        "0.235959, 0.248859, 0.272694, 0.322686, 0.430686", \
                        "0.31451, 0.328617, 0.354125, 0.406091, 0.515457", \
                        "0.455206, 0.471424, 0.500321, 0.556398, 0.668585", \
                        "0.697583, 0.716408, 0.749657, 0.811739, 0.928483");
                }
                fall_transition ("del_5_5") {
                    index_1("0.06, 0.12, 0.3, 0.7, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0240057, 0.0323988, 0.050184, 0.097099, 0.224292", \
                        "0.0250644, 0.0334634, 0.0512045, 0.0978577, 0.224475", \
                        "0.0287376, 0.0373257, 0.0550211, 0.101044, 0.226475", \
                        "0.0353974, 0.0447286, 0.0628888, 0.107994, 0.230655", \
                        "0.0435099, 0.0539677, 0.0736168, 0.118383, 0.237255");
                }
            }
            timing () {
                /* A0 and A1 held through sky130_fd_sc_hd__buf_1; the slowest side state is kept. */
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.158481, 0.172614, 0.20703, 0.307748, 0.572655", \
                        "0.169598, 0.183734, 0.218113, 0.318792, 0.583782", \
                        "0.216628, 0.230772, 0.265172, 0.365889, 0.630832", \
                        "0.37964, 0.395528, 0.429906, 0.530091, 0.795339", \
                        "0.865947, 0.890535, 0.931884, 1.03151, 1.29608");
                }
                rise_transition ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0256159, 0.0417544, 0.0893958, 0.237503, 0.632112", \
                        "0.0256148, 0.0417559, 0.0894007, 0.237535, 0.632083", \
                        "0.0257015, 0.0417918, 0.0893889, 0.23748, 0.632066", \
                        "0.032873, 0.0467222, 0.0907304, 0.237657, 0.632197", \
                        "0.0536194, 0.0691446, 0.103289, 0.238889, 0.632359");
                }
                cell_fall ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.232219, 0.244724, 0.267982, 0.317306, 0.424943", \
                        "0.243445, 0.255947, 0.279213, 0.328539, 0.436169", \
                        "0.288212, 0.300714, 0.323963, 0.373293, 0.48094", \
                        "0.379186, 0.3917, 0.41499, 0.464276, 0.571944", \
                        "0.531985, 0.544537, 0.567868, 0.617287, 0.725");
                }
                fall_transition ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0236576, 0.0320077, 0.0498569, 0.096861, 0.224233", \
                        "0.0236612, 0.0320155, 0.0498088, 0.0968614, 0.224111", \
                        "0.023631, 0.0319909, 0.0498512, 0.0968599, 0.224173", \
                        "0.023859, 0.0322003, 0.0500159, 0.0969874, 0.224183", \
                        "0.0241957, 0.0325596, 0.0503332, 0.0971957, 0.224348");
                }
            }
            timing () {
                /* A0 and A1 held through sky130_fd_sc_hd__buf_1; the slowest side state is kept. */
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.158481, 0.172614, 0.20703, 0.307748, 0.572655", \
                        "0.169598, 0.183734, 0.218113, 0.318792, 0.583782", \
                        "0.216628, 0.230772, 0.265172, 0.365889, 0.630832", \
                        "0.37964, 0.395528, 0.429906, 0.530091, 0.795339", \
                        "0.865947, 0.890535, 0.931884, 1.03151, 1.29608");
                }
                rise_transition ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0256159, 0.0417544, 0.0893958, 0.237503, 0.632112", \
                        "0.0256148, 0.0417559, 0.0894007, 0.237535, 0.632083", \
                        "0.0257015, 0.0417918, 0.0893889, 0.23748, 0.632066", \
                        "0.032873, 0.0467222, 0.0907304, 0.237657, 0.632197", \
                        "0.0536194, 0.0691446, 0.103289, 0.238889, 0.632359");
                }
                cell_fall ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.232219, 0.244724, 0.267982, 0.317306, 0.424943", \
                        "0.243445, 0.255947, 0.279213, 0.328539, 0.436169", \
                        "0.288212, 0.300714, 0.323963, 0.373293, 0.48094", \
                        "0.379186, 0.3917, 0.41499, 0.464276, 0.571944", \
                        "0.531985, 0.544537, 0.567868, 0.617287, 0.725");
                }
                fall_transition ("del_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values("0.0236576, 0.0320077, 0.0498569, 0.096861, 0.224233", \
                        "0.0236612, 0.0320155, 0.0498088, 0.0968614, 0.224111", \
                        "0.023631, 0.0319909, 0.0498512, 0.0968599, 0.224173", \
                        "0.023859, 0.0322003, 0.0500159, 0.0969874, 0.224183", \
                        "0.0241957, 0.0325596, 0.0503332, 0.0971957, 0.224348");
                }
            }
        }
    }
}
