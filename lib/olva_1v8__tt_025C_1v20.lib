/*
 * olva_1v8__tt_025C_1v20: written by olva char 0.1.0 from signoff/olva_1v8.toml.
 * Run: olva char signoff/olva_1v8.toml --out build/lib, ngspice decks in build/runs/olva_1v8/tt_025C_1v20.
 * Models: sky130 libs.tech/combined, section tt.
 * Units, thresholds and slew derate: sky130_fd_sc_hd tt_025C_1v80 Liberty header.
 */
library ("olva_1v8__tt_025C_1v20") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.00000, "pf");
    input_threshold_pct_rise : 50.0000;
    input_threshold_pct_fall : 50.0000;
    output_threshold_pct_rise : 50.0000;
    output_threshold_pct_fall : 50.0000;
    slew_lower_threshold_pct_rise : 20.0000;
    slew_lower_threshold_pct_fall : 20.0000;
    slew_upper_threshold_pct_rise : 80.0000;
    slew_upper_threshold_pct_fall : 80.0000;
    slew_derate_from_library : 1.00000;
    nom_process : 1.00000;
    nom_temperature : 25.0000;
    nom_voltage : 1.20000;
    operating_conditions ("tt_025C_1v20") {
        process : 1.00000;
        temperature : 25.0000;
        voltage : 1.20000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v20";
    voltage_map ("VPWR", 1.20000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.20000);
    voltage_map ("VNB", 0);
    lu_table_template ("olva_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
        index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
    }
    power_lut_template ("olva_energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
        index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
    }

    cell ("olva_inv_svt") {
        cell_leakage_power : 0.0474013;
        leakage_power () {
            when : "!A";
            value : 0.00158966;
        }
        leakage_power () {
            when : "A";
            value : 0.0932130;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00338528;
            rise_capacitance : 0.00338646;
            fall_capacitance : 0.00338411;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0800000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0228623, 0.0312084, 0.0462486, 0.0713945, 0.120876, 0.268480, 0.584349", \
                        "0.0331750, 0.0412085, 0.0562923, 0.0816704, 0.131400, 0.279223, 0.595192", \
                        "0.0545937, 0.0628070, 0.0774742, 0.102764, 0.152623, 0.300698, 0.616821", \
                        "0.0878128, 0.101924, 0.121169, 0.146177, 0.195725, 0.343844, 0.660128", \
                        "0.136263, 0.159177, 0.190095, 0.226640, 0.278000, 0.425356, 0.741551", \
                        "0.199820, 0.235457, 0.282937, 0.338272, 0.411935, 0.562559, 0.877844", \
                        "0.270894, 0.322688, 0.390773, 0.469075, 0.572028, 0.756791, 1.06973");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0142916, 0.0245545, 0.0449857, 0.0807440, 0.152286, 0.366899, 0.826776", \
                        "0.0143291, 0.0245464, 0.0449692, 0.0807528, 0.152289, 0.366899, 0.826776", \
                        "0.0193106, 0.0265973, 0.0450061, 0.0807515, 0.152287, 0.366899, 0.826777", \
                        "0.0355230, 0.0428752, 0.0549958, 0.0838855, 0.152286, 0.366899, 0.826776", \
                        "0.0634116, 0.0736559, 0.0886295, 0.108715, 0.162455, 0.366898, 0.826777", \
                        "0.108453, 0.122327, 0.142231, 0.167434, 0.206663, 0.376714, 0.826776", \
                        "0.169976, 0.187974, 0.213219, 0.244861, 0.290724, 0.422476, 0.829547");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0175421, 0.0224163, 0.0312160, 0.0459736, 0.0750813, 0.162031, 0.348173", \
                        "0.0277921, 0.0327300, 0.0417783, 0.0567618, 0.0860278, 0.173090, 0.359277", \
                        "0.0472136, 0.0538436, 0.0633800, 0.0784891, 0.107931, 0.195156, 0.381417", \
                        "0.0779822, 0.0888002, 0.103942, 0.122474, 0.152005, 0.239357, 0.425710", \
                        "0.124462, 0.142003, 0.166021, 0.194828, 0.234399, 0.322535, 0.508871", \
                        "0.187364, 0.215072, 0.252113, 0.295447, 0.353688, 0.461988, 0.647806", \
                        "0.259938, 0.300891, 0.354666, 0.416257, 0.497273, 0.644520, 0.843001");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00794450, 0.0133667, 0.0243242, 0.0435395, 0.0819632, 0.197262, 0.444336", \
                        "0.00805365, 0.0133540, 0.0243416, 0.0435284, 0.0819659, 0.197261, 0.444336", \
                        "0.0131298, 0.0168767, 0.0255606, 0.0435471, 0.0819634, 0.197260, 0.444335", \
                        "0.0230507, 0.0288446, 0.0373324, 0.0503547, 0.0833620, 0.197262, 0.444335", \
                        "0.0405166, 0.0489585, 0.0609527, 0.0761543, 0.100658, 0.199085, 0.444335", \
                        "0.0684503, 0.0803437, 0.0966477, 0.116887, 0.146209, 0.222747, 0.445086", \
                        "0.106399, 0.122374, 0.143497, 0.169130, 0.205855, 0.280886, 0.466715");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00387370, 0.00400148, 0.00408201, 0.00412354, 0.00414754, 0.00416290, 0.00416890", \
                        "0.00376814, 0.00387187, 0.00397250, 0.00404866, 0.00410458, 0.00414622, 0.00416374", \
                        "0.00370629, 0.00378229, 0.00386756, 0.00395182, 0.00403330, 0.00410986, 0.00414694", \
                        "0.00366565, 0.00372097, 0.00378668, 0.00385750, 0.00394234, 0.00404938, 0.00411430", \
                        "0.00363958, 0.00367964, 0.00373052, 0.00378622, 0.00385726, 0.00397066, 0.00406258", \
                        "0.00363036, 0.00365757, 0.00369555, 0.00373930, 0.00379594, 0.00389494, 0.00399814", \
                        "0.00363780, 0.00365431, 0.00368046, 0.00371350, 0.00375862, 0.00384022, 0.00393790");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00148413, -0.00136368, -0.00128808, -0.00125425, -0.00123729, -0.00122709, -0.00122328", \
                        "-0.00167575, -0.00153786, -0.00140483, -0.00132273, -0.00127427, -0.00124320, -0.00123128", \
                        "-0.00181842, -0.00169550, -0.00154464, -0.00142519, -0.00133656, -0.00127093, -0.00124401", \
                        "-0.00192081, -0.00182367, -0.00169602, -0.00156159, -0.00143481, -0.00132121, -0.00126804", \
                        "-0.00198583, -0.00191617, -0.00181751, -0.00170126, -0.00156287, -0.00140041, -0.00130956", \
                        "-0.00203010, -0.00197858, -0.00190197, -0.00180984, -0.00168629, -0.00150150, -0.00137043", \
                        "-0.00205380, -0.00201465, -0.00195492, -0.00188028, -0.00177720, -0.00159927, -0.00144128");
                }
            }
        }
    }

    cell ("olva_inv_lvt") {
        cell_leakage_power : 0.0481447;
        leakage_power () {
            when : "!A";
            value : 0.00307641;
        }
        leakage_power () {
            when : "A";
            value : 0.0932130;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00335779;
            rise_capacitance : 0.00335833;
            fall_capacitance : 0.00335726;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0800000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0219720, 0.0304430, 0.0456851, 0.0709900, 0.120585, 0.268269, 0.584171", \
                        "0.0323739, 0.0403693, 0.0555064, 0.0810190, 0.130917, 0.278913, 0.594965", \
                        "0.0536787, 0.0620690, 0.0766766, 0.101972, 0.151941, 0.300236, 0.616510", \
                        "0.0864490, 0.100838, 0.120349, 0.145403, 0.194937, 0.343200, 0.659683", \
                        "0.134359, 0.157657, 0.188942, 0.225766, 0.277243, 0.424592, 0.740943", \
                        "0.197554, 0.233621, 0.281492, 0.337148, 0.411096, 0.561799, 0.877117", \
                        "0.268950, 0.320990, 0.389315, 0.467854, 0.571058, 0.756117, 1.06898");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0137112, 0.0238989, 0.0443485, 0.0801203, 0.151658, 0.366268, 0.826145", \
                        "0.0137035, 0.0239016, 0.0443540, 0.0801125, 0.151655, 0.366266, 0.826145", \
                        "0.0192564, 0.0263035, 0.0444768, 0.0801174, 0.151657, 0.366268, 0.826144", \
                        "0.0355544, 0.0429550, 0.0549031, 0.0834988, 0.151658, 0.366267, 0.826145", \
                        "0.0634029, 0.0738582, 0.0888728, 0.108783, 0.162131, 0.366267, 0.826144", \
                        "0.107639, 0.122216, 0.142435, 0.167679, 0.206721, 0.376275, 0.826145", \
                        "0.166472, 0.186343, 0.212740, 0.244854, 0.290862, 0.422280, 0.828981");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0133120, 0.0167458, 0.0229426, 0.0333262, 0.0538203, 0.115031, 0.246077", \
                        "0.0220610, 0.0259757, 0.0323337, 0.0428788, 0.0634805, 0.124770, 0.255848", \
                        "0.0348631, 0.0413517, 0.0506069, 0.0621576, 0.0828417, 0.144224, 0.275345", \
                        "0.0535341, 0.0638586, 0.0784261, 0.0963923, 0.121784, 0.183239, 0.314373", \
                        "0.0791791, 0.0955167, 0.118022, 0.145299, 0.183266, 0.256810, 0.387725", \
                        "0.109877, 0.135174, 0.169104, 0.209207, 0.263916, 0.367749, 0.510476", \
                        "0.140116, 0.176986, 0.225418, 0.281379, 0.356093, 0.494979, 0.678380");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00563409, 0.00943518, 0.0171791, 0.0307611, 0.0579696, 0.139635, 0.314641", \
                        "0.00722253, 0.0102051, 0.0172224, 0.0307562, 0.0579627, 0.139633, 0.314641", \
                        "0.0124732, 0.0164196, 0.0222965, 0.0329755, 0.0581174, 0.139634, 0.314640", \
                        "0.0215501, 0.0272858, 0.0357799, 0.0469360, 0.0663260, 0.139950, 0.314639", \
                        "0.0372996, 0.0454510, 0.0571854, 0.0723709, 0.0950012, 0.153949, 0.314849", \
                        "0.0625790, 0.0736973, 0.0892181, 0.109042, 0.138522, 0.200000, 0.333160", \
                        "0.0970530, 0.111635, 0.131194, 0.155728, 0.192103, 0.268315, 0.386947");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00371775, 0.00386757, 0.00397847, 0.00404121, 0.00407865, 0.00410325, 0.00411297", \
                        "0.00361983, 0.00372531, 0.00383801, 0.00393417, 0.00401205, 0.00407469, 0.00410205", \
                        "0.00356859, 0.00364150, 0.00372741, 0.00381753, 0.00391521, 0.00401985, 0.00407517", \
                        "0.00353955, 0.00358931, 0.00365183, 0.00372117, 0.00380913, 0.00393681, 0.00402633", \
                        "0.00353096, 0.00356185, 0.00360555, 0.00365661, 0.00372417, 0.00384189, 0.00395457", \
                        "0.00354682, 0.00356191, 0.00358767, 0.00362229, 0.00367137, 0.00376413, 0.00387489", \
                        "0.00358568, 0.00358797, 0.00359765, 0.00361617, 0.00364833, 0.00371709, 0.00381045");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00149138, -0.00137405, -0.00129333, -0.00125688, -0.00123852, -0.00122750, -0.00122343", \
                        "-0.00168103, -0.00154715, -0.00140835, -0.00132387, -0.00127440, -0.00124316, -0.00123125", \
                        "-0.00182220, -0.00170100, -0.00154982, -0.00142829, -0.00133785, -0.00127127, -0.00124411", \
                        "-0.00191751, -0.00182951, -0.00170223, -0.00156623, -0.00143615, -0.00132181, -0.00126821", \
                        "-0.00197511, -0.00191292, -0.00181863, -0.00170331, -0.00156440, -0.00140102, -0.00130975", \
                        "-0.00200243, -0.00196118, -0.00189408, -0.00180621, -0.00168497, -0.00150108, -0.00137017", \
                        "-0.00199910, -0.00197579, -0.00193081, -0.00186600, -0.00176961, -0.00159594, -0.00143957");
                }
            }
        }
    }

    cell ("olva_inv_hvt") {
        cell_leakage_power : 0.00152503;
        leakage_power () {
            when : "!A";
            value : 0.00158962;
        }
        leakage_power () {
            when : "A";
            value : 0.00146043;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00318146;
            rise_capacitance : 0.00318283;
            fall_capacitance : 0.00318010;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0800000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0408399, 0.0561197, 0.0843145, 0.131942, 0.225973, 0.506784, 1.10787", \
                        "0.0520237, 0.0670478, 0.0954684, 0.143562, 0.238060, 0.519278, 1.12055", \
                        "0.0767107, 0.0913276, 0.119469, 0.167627, 0.262487, 0.544237, 1.14581", \
                        "0.127591, 0.141761, 0.169479, 0.217338, 0.312180, 0.594365, 1.19637", \
                        "0.215005, 0.235751, 0.264944, 0.312320, 0.406782, 0.688949, 1.29134", \
                        "0.342113, 0.374855, 0.419281, 0.472131, 0.565938, 0.847573, 1.45002", \
                        "0.500745, 0.549132, 0.613512, 0.688369, 0.789952, 1.07065, 1.67274");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0276706, 0.0463850, 0.0838002, 0.149287, 0.280261, 0.673184, 1.51516", \
                        "0.0276810, 0.0463712, 0.0838024, 0.149284, 0.280262, 0.673184, 1.51516", \
                        "0.0276902, 0.0463734, 0.0838015, 0.149286, 0.280262, 0.673185, 1.51516", \
                        "0.0310164, 0.0470987, 0.0837958, 0.149284, 0.280261, 0.673184, 1.51516", \
                        "0.0507631, 0.0619827, 0.0899876, 0.149670, 0.280261, 0.673184, 1.51516", \
                        "0.0836985, 0.0991226, 0.121087, 0.166224, 0.282041, 0.673184, 1.51516", \
                        "0.129179, 0.148895, 0.176833, 0.212254, 0.304824, 0.673184, 1.51516");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0177547, 0.0224066, 0.0310049, 0.0456514, 0.0746971, 0.161610, 0.347738", \
                        "0.0282665, 0.0330676, 0.0418547, 0.0566268, 0.0857502, 0.172713, 0.358861", \
                        "0.0480729, 0.0544968, 0.0637521, 0.0786167, 0.107829, 0.194862, 0.381040", \
                        "0.0794670, 0.0899947, 0.104760, 0.122900, 0.152156, 0.239209, 0.425406", \
                        "0.126926, 0.143965, 0.167453, 0.195771, 0.234864, 0.322599, 0.508688", \
                        "0.191228, 0.218085, 0.254292, 0.296984, 0.354634, 0.462281, 0.647792", \
                        "0.265372, 0.305099, 0.357686, 0.418391, 0.498692, 0.645138, 0.843161");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00824211, 0.0136563, 0.0246049, 0.0438177, 0.0822431, 0.197540, 0.444614", \
                        "0.00832946, 0.0136596, 0.0246205, 0.0438086, 0.0822444, 0.197539, 0.444614", \
                        "0.0130174, 0.0168659, 0.0257443, 0.0438284, 0.0822430, 0.197539, 0.444613", \
                        "0.0226902, 0.0284309, 0.0370793, 0.0504281, 0.0836344, 0.197540, 0.444614", \
                        "0.0395821, 0.0480120, 0.0602070, 0.0756970, 0.100653, 0.199376, 0.444614", \
                        "0.0666187, 0.0785540, 0.0952280, 0.115887, 0.145689, 0.222898, 0.445377", \
                        "0.103541, 0.119567, 0.141257, 0.167524, 0.204862, 0.280647, 0.466976");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00363274, 0.00372930, 0.00379692, 0.00383470, 0.00385726, 0.00387202, 0.00387778", \
                        "0.00352042, 0.00360456, 0.00369196, 0.00376174, 0.00381430, 0.00385414, 0.00387106", \
                        "0.00345406, 0.00351790, 0.00359216, 0.00366910, 0.00374554, 0.00381874, 0.00385438", \
                        "0.00340695, 0.00345758, 0.00351534, 0.00357934, 0.00365830, 0.00376018, 0.00382270", \
                        "0.00337113, 0.00341316, 0.00346048, 0.00351130, 0.00357682, 0.00368410, 0.00377242", \
                        "0.00334435, 0.00338034, 0.00342099, 0.00346354, 0.00351706, 0.00361066, 0.00370966", \
                        "0.00332586, 0.00335707, 0.00339331, 0.00343090, 0.00347686, 0.00355630, 0.00365050");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00110408, -0.00103339, -0.000997600, -0.000984100, -0.000977740, -0.000973689, -0.000972059", \
                        "-0.00124145, -0.00113656, -0.00105857, -0.00101823, -0.000996191, -0.000982553, -0.000977404", \
                        "-0.00136479, -0.00124703, -0.00113760, -0.00106877, -0.00102482, -0.000994894, -0.000983103", \
                        "-0.00146143, -0.00136200, -0.00124527, -0.00115003, -0.00107430, -0.00101753, -0.000993609", \
                        "-0.00153507, -0.00145578, -0.00135455, -0.00125049, -0.00114989, -0.00105648, -0.00101242", \
                        "-0.00158950, -0.00152545, -0.00144115, -0.00134759, -0.00123840, -0.00111209, -0.00104155", \
                        "-0.00162672, -0.00157247, -0.00150169, -0.00142069, -0.00131836, -0.00117468, -0.00107843");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75360;
        cell_leakage_power : 0.00149416;
        leakage_power () {
            when : "!A";
            value : 0.00152723;
        }
        leakage_power () {
            when : "A";
            value : 0.00146110;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00181275;
            rise_capacitance : 0.00181370;
            fall_capacitance : 0.00181181;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0800000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0508471, 0.0788726, 0.131516, 0.221792, 0.401269, 0.938697, 2.08985", \
                        "0.0613043, 0.0892740, 0.142509, 0.233388, 0.413322, 0.951089, 2.10238", \
                        "0.0852280, 0.112677, 0.165816, 0.257062, 0.437519, 0.975812, 2.12736", \
                        "0.135015, 0.161897, 0.214561, 0.305678, 0.486431, 1.02535, 2.17731", \
                        "0.224747, 0.256039, 0.308064, 0.398721, 0.579287, 1.11859, 2.27106", \
                        "0.354706, 0.403453, 0.465554, 0.555524, 0.735559, 1.27468, 2.42752", \
                        "0.516288, 0.587080, 0.675459, 0.776343, 0.955596, 1.49409, 2.64693");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0376099, 0.0732898, 0.144677, 0.269603, 0.519457, 1.26901, 2.87521", \
                        "0.0376007, 0.0732942, 0.144677, 0.269604, 0.519456, 1.26901, 2.87521", \
                        "0.0376113, 0.0732857, 0.144680, 0.269605, 0.519457, 1.26901, 2.87521", \
                        "0.0392836, 0.0732936, 0.144679, 0.269604, 0.519457, 1.26901, 2.87521", \
                        "0.0577602, 0.0819586, 0.145391, 0.269604, 0.519456, 1.26901, 2.87521", \
                        "0.0930877, 0.117583, 0.164120, 0.272523, 0.519457, 1.26901, 2.87521", \
                        "0.140617, 0.171922, 0.213682, 0.298920, 0.521617, 1.26901, 2.87521");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0183598, 0.0254504, 0.0389942, 0.0624109, 0.109102, 0.249048, 0.548871", \
                        "0.0289728, 0.0362547, 0.0499328, 0.0734217, 0.120151, 0.260121, 0.559955", \
                        "0.0490835, 0.0581112, 0.0718729, 0.0954245, 0.142202, 0.282204, 0.582051", \
                        "0.0809603, 0.0957833, 0.115248, 0.139642, 0.186390, 0.326391, 0.626240", \
                        "0.129045, 0.152923, 0.183603, 0.219470, 0.269618, 0.409382, 0.709151", \
                        "0.194198, 0.231501, 0.278208, 0.331509, 0.402776, 0.548123, 0.847517", \
                        "0.269394, 0.324161, 0.391140, 0.465884, 0.563785, 0.743143, 1.04162");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00945119, 0.0183162, 0.0361149, 0.0672644, 0.129578, 0.316512, 0.717093", \
                        "0.00949724, 0.0183256, 0.0361237, 0.0672723, 0.129579, 0.316511, 0.717093", \
                        "0.0143835, 0.0207353, 0.0364675, 0.0672666, 0.129578, 0.316512, 0.717092", \
                        "0.0247497, 0.0330791, 0.0453311, 0.0704174, 0.129574, 0.316512, 0.717093", \
                        "0.0427600, 0.0546904, 0.0710737, 0.0916768, 0.138707, 0.316512, 0.717093", \
                        "0.0713163, 0.0878770, 0.109825, 0.136752, 0.176233, 0.325096, 0.717092", \
                        "0.110065, 0.131908, 0.159967, 0.193748, 0.242238, 0.364020, 0.719407");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00202200, 0.00208488, 0.00212007, 0.00213683, 0.00214607, 0.00215195, 0.00212423", \
                        "0.00194586, 0.00201067, 0.00206766, 0.00210467, 0.00212879, 0.00214535, 0.00212099", \
                        "0.00189947, 0.00195013, 0.00200630, 0.00205631, 0.00209747, 0.00213083, 0.00211223", \
                        "0.00186740, 0.00190686, 0.00195152, 0.00199943, 0.00205103, 0.00210479, 0.00209423", \
                        "0.00184335, 0.00187587, 0.00191144, 0.00194999, 0.00199871, 0.00206615, 0.00206051", \
                        "0.00182561, 0.00185339, 0.00188337, 0.00191481, 0.00195503, 0.00202223, 0.00200183", \
                        "0.00181340, 0.00183769, 0.00186409, 0.00189125, 0.00192515, 0.00198455, 0.00190127");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.000540991, -0.000508466, -0.000497360, -0.000493403, -0.000491326, -0.000490000, -0.000489499", \
                        "-0.000604909, -0.000546286, -0.000516890, -0.000503877, -0.000497065, -0.000492929, -0.000491374", \
                        "-0.000674317, -0.000596245, -0.000545395, -0.000519860, -0.000505599, -0.000496526, -0.000493031", \
                        "-0.000732914, -0.000658815, -0.000591970, -0.000549206, -0.000522272, -0.000503696, -0.000496309", \
                        "-0.000779680, -0.000717692, -0.000649193, -0.000592690, -0.000549247, -0.000516151, -0.000502065", \
                        "-0.000813244, -0.000762562, -0.000702985, -0.000642800, -0.000586353, -0.000535247, -0.000511287", \
                        "-0.000835988, -0.000793957, -0.000742567, -0.000687062, -0.000625499, -0.000558891, -0.000523496");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.75360;
        cell_leakage_power : 0.00298833;
        leakage_power () {
            when : "!A";
            value : 0.00305445;
        }
        leakage_power () {
            when : "A";
            value : 0.00292221;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00362563;
            rise_capacitance : 0.00362758;
            fall_capacitance : 0.00362368;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0800000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0431126, 0.0581450, 0.0855835, 0.131516, 0.221792, 0.490884, 1.06661", \
                        "0.0538610, 0.0684833, 0.0960544, 0.142509, 0.233388, 0.503045, 1.07904", \
                        "0.0780523, 0.0922220, 0.119398, 0.165816, 0.257062, 0.527395, 1.10381", \
                        "0.128106, 0.141813, 0.168531, 0.214561, 0.305678, 0.576458, 1.15344", \
                        "0.213874, 0.233992, 0.262551, 0.308064, 0.398721, 0.669351, 1.24676", \
                        "0.337586, 0.369157, 0.412966, 0.465554, 0.555524, 0.825509, 1.40289", \
                        "0.491052, 0.537439, 0.600722, 0.675459, 0.776343, 1.04534, 1.62226");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0286905, 0.0465288, 0.0822120, 0.144677, 0.269603, 0.644383, 1.44748", \
                        "0.0286650, 0.0465196, 0.0822181, 0.144677, 0.269604, 0.644383, 1.44748", \
                        "0.0286988, 0.0465312, 0.0822140, 0.144680, 0.269605, 0.644383, 1.44748", \
                        "0.0318988, 0.0472655, 0.0822126, 0.144679, 0.269604, 0.644383, 1.44748", \
                        "0.0519258, 0.0628166, 0.0891618, 0.145391, 0.269604, 0.644383, 1.44748", \
                        "0.0848617, 0.100210, 0.122281, 0.164120, 0.272523, 0.644383, 1.44748", \
                        "0.129992, 0.149751, 0.178180, 0.213682, 0.298920, 0.644383, 1.44748");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0164147, 0.0201994, 0.0271668, 0.0389942, 0.0624109, 0.132432, 0.282363", \
                        "0.0269714, 0.0308699, 0.0379945, 0.0499328, 0.0734217, 0.143489, 0.293439", \
                        "0.0459863, 0.0517222, 0.0598777, 0.0718729, 0.0954245, 0.165550, 0.315525", \
                        "0.0758500, 0.0853131, 0.0987252, 0.115248, 0.139642, 0.209736, 0.359711", \
                        "0.120694, 0.136105, 0.157595, 0.183603, 0.219470, 0.292882, 0.442684", \
                        "0.180920, 0.205337, 0.238700, 0.278208, 0.331509, 0.430552, 0.581341", \
                        "0.249619, 0.285874, 0.334590, 0.391140, 0.465884, 0.601459, 0.776227");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00732838, 0.0117041, 0.0205718, 0.0361149, 0.0672644, 0.160733, 0.361021", \
                        "0.00762428, 0.0117097, 0.0205691, 0.0361237, 0.0672723, 0.160731, 0.361021", \
                        "0.0125913, 0.0158799, 0.0225148, 0.0364675, 0.0672666, 0.160734, 0.361021", \
                        "0.0220661, 0.0271247, 0.0348216, 0.0453311, 0.0704174, 0.160730, 0.361021", \
                        "0.0387753, 0.0462119, 0.0571135, 0.0710737, 0.0916768, 0.165863, 0.361021", \
                        "0.0655969, 0.0761760, 0.0911611, 0.109825, 0.136752, 0.196922, 0.365950", \
                        "0.102291, 0.116566, 0.136160, 0.159967, 0.193748, 0.262058, 0.398816");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00396901, 0.00409189, 0.00418507, 0.00424017, 0.00427377, 0.00429609, 0.00430485", \
                        "0.00383449, 0.00393407, 0.00404243, 0.00413529, 0.00420945, 0.00426813, 0.00429345", \
                        "0.00375626, 0.00383092, 0.00391855, 0.00401265, 0.00411261, 0.00421533, 0.00426789", \
                        "0.00370105, 0.00375994, 0.00382780, 0.00390309, 0.00399885, 0.00413265, 0.00422109", \
                        "0.00365918, 0.00370759, 0.00376315, 0.00382293, 0.00389997, 0.00403137, 0.00414957", \
                        "0.00362840, 0.00366899, 0.00371649, 0.00376677, 0.00382965, 0.00394029, 0.00406473", \
                        "0.00360757, 0.00364208, 0.00368398, 0.00372813, 0.00378249, 0.00387573, 0.00398901");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00113369, -0.00105352, -0.00101127, -0.000994721, -0.000986807, -0.000981780, -0.000979777", \
                        "-0.00128013, -0.00116430, -0.00107926, -0.00103378, -0.00100775, -0.000991378, -0.000985167", \
                        "-0.00141551, -0.00129434, -0.00117116, -0.00109079, -0.00103972, -0.00100523, -0.000991506", \
                        "-0.00152690, -0.00141833, -0.00129297, -0.00118394, -0.00109841, -0.00103260, -0.00100414", \
                        "-0.00160428, -0.00152099, -0.00141242, -0.00129839, -0.00118538, -0.00107774, -0.00102621", \
                        "-0.00166247, -0.00159550, -0.00150744, -0.00140597, -0.00128560, -0.00114220, -0.00106035", \
                        "-0.00170177, -0.00164668, -0.00157197, -0.00148514, -0.00137412, -0.00121377, -0.00110326");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.25600;
        cell_leakage_power : 0.00597657;
        leakage_power () {
            when : "!A";
            value : 0.00610880;
        }
        leakage_power () {
            when : "A";
            value : 0.00584434;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00725088;
            rise_capacitance : 0.00725413;
            fall_capacitance : 0.00724763;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0800000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0389546, 0.0470571, 0.0616947, 0.0855835, 0.131516, 0.266720, 0.554877", \
                        "0.0499645, 0.0576269, 0.0720095, 0.0960544, 0.142509, 0.278485, 0.567093", \
                        "0.0743374, 0.0816720, 0.0956720, 0.119398, 0.165816, 0.302326, 0.591527", \
                        "0.124515, 0.131578, 0.145190, 0.168531, 0.214561, 0.350996, 0.640686", \
                        "0.207530, 0.219561, 0.238180, 0.262551, 0.308064, 0.443934, 0.733622", \
                        "0.327541, 0.346559, 0.375669, 0.412966, 0.465554, 0.600546, 0.889732", \
                        "0.476153, 0.504301, 0.546924, 0.600722, 0.675459, 0.821084, 1.10946");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0242054, 0.0331532, 0.0509887, 0.0822120, 0.144677, 0.332068, 0.733615", \
                        "0.0242260, 0.0331346, 0.0509819, 0.0822181, 0.144677, 0.332067, 0.733616", \
                        "0.0242394, 0.0331552, 0.0509911, 0.0822140, 0.144680, 0.332068, 0.733616", \
                        "0.0285555, 0.0354958, 0.0514070, 0.0822126, 0.144679, 0.332067, 0.733616", \
                        "0.0485642, 0.0550007, 0.0656640, 0.0891618, 0.145391, 0.332067, 0.733616", \
                        "0.0801714, 0.0891406, 0.103462, 0.122281, 0.164120, 0.332431, 0.733616", \
                        "0.123888, 0.135529, 0.153910, 0.178180, 0.213682, 0.350351, 0.733616");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0153564, 0.0173870, 0.0210876, 0.0271668, 0.0389942, 0.0740919, 0.149094", \
                        "0.0259139, 0.0279750, 0.0317870, 0.0379945, 0.0499328, 0.0851175, 0.160155", \
                        "0.0441959, 0.0476020, 0.0529279, 0.0598777, 0.0718729, 0.107138, 0.182221", \
                        "0.0728883, 0.0785238, 0.0872876, 0.0987252, 0.115248, 0.151341, 0.226407", \
                        "0.115808, 0.125068, 0.139296, 0.157595, 0.183603, 0.233624, 0.309513", \
                        "0.173094, 0.187888, 0.210336, 0.238700, 0.278208, 0.352229, 0.448498", \
                        "0.237901, 0.260015, 0.293232, 0.334590, 0.391140, 0.494556, 0.625686");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00620900, 0.00840495, 0.0128116, 0.0205718, 0.0361149, 0.0828466, 0.182987", \
                        "0.00667388, 0.00856743, 0.0128143, 0.0205691, 0.0361237, 0.0828474, 0.182986", \
                        "0.0116135, 0.0134975, 0.0166224, 0.0225148, 0.0364675, 0.0828445, 0.182985", \
                        "0.0205413, 0.0234635, 0.0282251, 0.0348216, 0.0453311, 0.0844540, 0.182987", \
                        "0.0364931, 0.0408477, 0.0477913, 0.0571135, 0.0710737, 0.102080, 0.186135", \
                        "0.0622573, 0.0685908, 0.0783824, 0.0911611, 0.109825, 0.147752, 0.213127", \
                        "0.0976726, 0.106377, 0.119488, 0.136160, 0.159967, 0.207468, 0.275107");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00782361, 0.00802257, 0.00822006, 0.00837018, 0.00848034, 0.00856206, 0.00859554", \
                        "0.00759030, 0.00773135, 0.00790410, 0.00808482, 0.00827058, 0.00845526, 0.00854754", \
                        "0.00745455, 0.00755889, 0.00768930, 0.00783714, 0.00802518, 0.00828390, 0.00845274", \
                        "0.00735676, 0.00743873, 0.00754134, 0.00765558, 0.00780606, 0.00806502, 0.00829914", \
                        "0.00728267, 0.00734813, 0.00743286, 0.00752634, 0.00764574, 0.00785850, 0.00810354", \
                        "0.00722778, 0.00728140, 0.00735318, 0.00743298, 0.00753342, 0.00770658, 0.00791874", \
                        "0.00719155, 0.00723567, 0.00729750, 0.00736794, 0.00745638, 0.00760518, 0.00778434");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00235490, -0.00220504, -0.00208738, -0.00202255, -0.00198944, -0.00197037, -0.00196268", \
                        "-0.00266667, -0.00247855, -0.00229383, -0.00215853, -0.00206756, -0.00200467, -0.00198000", \
                        "-0.00291876, -0.00275874, -0.00254398, -0.00234232, -0.00218158, -0.00205716, -0.00200443", \
                        "-0.00311854, -0.00298960, -0.00279576, -0.00258594, -0.00236788, -0.00215596, -0.00205286", \
                        "-0.00326286, -0.00316214, -0.00300855, -0.00282484, -0.00259677, -0.00230737, -0.00213382", \
                        "-0.00336801, -0.00328478, -0.00316501, -0.00301489, -0.00281194, -0.00249388, -0.00225128", \
                        "-0.00343810, -0.00337167, -0.00327094, -0.00314394, -0.00297027, -0.00266895, -0.00238550");
                }
            }
        }
    }
}
