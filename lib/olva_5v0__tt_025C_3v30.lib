/*
 * olva_5v0__tt_025C_3v30: written by olva char 0.1.0 from signoff/olva_5v0.toml.
 * Run: olva char signoff/olva_5v0.toml --out build/lib, ngspice decks in build/runs/olva_5v0/tt_025C_3v30.
 * Models: sky130 libs.tech/combined, section tt.
 * Units, thresholds and slew derate: sky130_fd_sc_hd tt_025C_1v80 Liberty header.
 */
library ("olva_5v0__tt_025C_3v30") {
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
    nom_voltage : 3.30000;
    operating_conditions ("tt_025C_3v30") {
        process : 1.00000;
        temperature : 25.0000;
        voltage : 3.30000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_3v30";
    voltage_map ("VPWR", 3.30000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 3.30000);
    voltage_map ("VNB", 0);
    lu_table_template ("olva_delay_10x12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
        index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
    }
    power_lut_template ("olva_energy_10x12") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
        index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
    }

    cell ("olva_inv_5v") {
        cell_leakage_power : 0.0172010;
        leakage_power () {
            when : "!A";
            value : 0.0234506;
        }
        leakage_power () {
            when : "A";
            value : 0.0109514;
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
            capacitance : 0.00996995;
            rise_capacitance : 0.00997024;
            fall_capacitance : 0.00996967;
            max_transition : 3.00000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.640000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0279147, 0.0324984, 0.0400863, 0.0475752, 0.0549419, 0.0665240, 0.0835842, 0.139235, 0.248967, 0.467328, 0.903397, 1.77518", \
                        "0.0369460, 0.0439644, 0.0535963, 0.0613628, 0.0683337, 0.0795307, 0.0963315, 0.151903, 0.261873, 0.480497, 0.916749, 1.78864", \
                        "0.0494215, 0.0583410, 0.0710362, 0.0821527, 0.0921384, 0.106386, 0.125013, 0.179463, 0.288890, 0.507413, 0.943721, 1.81568", \
                        "0.0690439, 0.0807396, 0.0969267, 0.110832, 0.123403, 0.141770, 0.166504, 0.233540, 0.342211, 0.559486, 0.995155, 1.86682", \
                        "0.101490, 0.117206, 0.138862, 0.157278, 0.173679, 0.197170, 0.228361, 0.315326, 0.450554, 0.667637, 1.10063, 1.97061", \
                        "0.139274, 0.158784, 0.185748, 0.208674, 0.229059, 0.258138, 0.296398, 0.400291, 0.564476, 0.815892, 1.24507, 2.11154", \
                        "0.174245, 0.196660, 0.227764, 0.254263, 0.277830, 0.311436, 0.355573, 0.474291, 0.658438, 0.947232, 1.39240, 2.25477", \
                        "0.215863, 0.241181, 0.276509, 0.306692, 0.333569, 0.371913, 0.422260, 0.557187, 0.762829, 1.08606, 1.57897, 2.43632", \
                        "0.264010, 0.292127, 0.331620, 0.365490, 0.395704, 0.438854, 0.495543, 0.647303, 0.876528, 1.23175, 1.78484, 2.65701", \
                        "0.303187, 0.333242, 0.375686, 0.412204, 0.444830, 0.491476, 0.552803, 0.716988, 0.964190, 1.34273, 1.93663, 2.84269");
                }
                rise_transition ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0148437, 0.0196463, 0.0294445, 0.0393181, 0.0491559, 0.0649199, 0.0885694, 0.167370, 0.324974, 0.640180, 1.27059, 2.53140", \
                        "0.0252933, 0.0306876, 0.0368488, 0.0442073, 0.0522924, 0.0661975, 0.0885708, 0.167370, 0.324975, 0.640180, 1.27059, 2.53140", \
                        "0.0334481, 0.0414387, 0.0529504, 0.0627795, 0.0711181, 0.0822147, 0.100529, 0.169769, 0.324974, 0.640179, 1.27059, 2.53140", \
                        "0.0496799, 0.0590302, 0.0722960, 0.0843170, 0.0954775, 0.111776, 0.133486, 0.194555, 0.331707, 0.640179, 1.27059, 2.53140", \
                        "0.0784497, 0.0909699, 0.107989, 0.122449, 0.135452, 0.154679, 0.181453, 0.257841, 0.382173, 0.655521, 1.27059, 2.53140", \
                        "0.112510, 0.128190, 0.149627, 0.167625, 0.183524, 0.206160, 0.236377, 0.324288, 0.467990, 0.718089, 1.28340, 2.53140", \
                        "0.144307, 0.162327, 0.187274, 0.208296, 0.226805, 0.252987, 0.287246, 0.382624, 0.542694, 0.798661, 1.32883, 2.53140", \
                        "0.182514, 0.202690, 0.231151, 0.255318, 0.276644, 0.306774, 0.345940, 0.451190, 0.624377, 0.906810, 1.41051, 2.55069", \
                        "0.227272, 0.249207, 0.280947, 0.308236, 0.332428, 0.366662, 0.411121, 0.528733, 0.713968, 1.02325, 1.52727, 2.61020", \
                        "0.264139, 0.287034, 0.320928, 0.350391, 0.376637, 0.413884, 0.462299, 0.589790, 0.785024, 1.11085, 1.63239, 2.67936");
                }
                cell_fall ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0256459, 0.0300654, 0.0372431, 0.0441707, 0.0509218, 0.0614591, 0.0769070, 0.127181, 0.226347, 0.423811, 0.818255, 1.60689", \
                        "0.0286256, 0.0355291, 0.0452194, 0.0534856, 0.0606139, 0.0709749, 0.0863689, 0.136820, 0.236279, 0.433972, 0.828557, 1.61727", \
                        "0.0296067, 0.0387378, 0.0515166, 0.0626319, 0.0726620, 0.0870802, 0.106044, 0.157724, 0.256980, 0.454700, 0.849355, 1.63812", \
                        "0.0266441, 0.0387065, 0.0554423, 0.0697827, 0.0826406, 0.101199, 0.126060, 0.194100, 0.297876, 0.494753, 0.888986, 1.67754", \
                        "0.0145875, 0.0305235, 0.0526537, 0.0715856, 0.0885057, 0.112773, 0.144897, 0.232881, 0.370079, 0.578167, 0.970279, 1.75754", \
                        "-0.00623303, 0.0132563, 0.0404251, 0.0637040, 0.0845059, 0.114327, 0.153741, 0.260644, 0.426429, 0.682409, 1.08188, 1.86623", \
                        "-0.0295341, -0.00734503, 0.0237125, 0.0503755, 0.0742210, 0.108409, 0.153582, 0.275902, 0.463609, 0.755649, 1.19619, 1.97685", \
                        "-0.0605447, -0.0356585, -0.000650711, 0.0294819, 0.0564624, 0.0951692, 0.146325, 0.284751, 0.496226, 0.822623, 1.32497, 2.11734", \
                        "-0.0994052, -0.0719082, -0.0330078, 0.000587025, 0.0307149, 0.0739774, 0.131185, 0.285981, 0.522054, 0.883061, 1.44348, 2.28863", \
                        "-0.132669, -0.103356, -0.0616928, -0.0256156, 0.00678254, 0.0533472, 0.114961, 0.281717, 0.535872, 0.922975, 1.52292, 2.43236");
                }
                fall_transition ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0121887, 0.0159698, 0.0233855, 0.0313963, 0.0393864, 0.0521847, 0.0713922, 0.135409, 0.263452, 0.519542, 1.03173, 2.05610", \
                        "0.0201826, 0.0253050, 0.0320419, 0.0376020, 0.0438365, 0.0546228, 0.0720821, 0.135409, 0.263451, 0.519542, 1.03173, 2.05610", \
                        "0.0309977, 0.0377047, 0.0472012, 0.0554877, 0.0629511, 0.0736867, 0.0875334, 0.140665, 0.263450, 0.519541, 1.03173, 2.05610", \
                        "0.0490634, 0.0579269, 0.0699677, 0.0802832, 0.0896749, 0.103490, 0.122144, 0.173051, 0.277179, 0.519542, 1.03173, 2.05610", \
                        "0.0801999, 0.0924826, 0.108974, 0.122711, 0.134808, 0.152040, 0.175067, 0.240716, 0.344082, 0.550430, 1.03195, 2.05610", \
                        "0.116943, 0.132573, 0.153706, 0.171283, 0.186648, 0.208252, 0.236324, 0.312922, 0.437485, 0.635473, 1.06589, 2.05610", \
                        "0.151060, 0.169287, 0.194155, 0.214898, 0.233034, 0.258464, 0.291274, 0.378136, 0.516094, 0.736872, 1.13415, 2.06502", \
                        "0.191771, 0.212530, 0.241234, 0.265326, 0.286434, 0.316029, 0.354121, 0.453530, 0.604997, 0.850695, 1.24444, 2.11377", \
                        "0.239049, 0.262117, 0.294564, 0.322043, 0.346202, 0.380135, 0.423817, 0.537110, 0.704615, 0.971952, 1.39606, 2.20803", \
                        "0.277724, 0.302241, 0.337268, 0.367164, 0.393547, 0.430689, 0.478546, 0.602466, 0.783337, 1.06537, 1.51925, 2.30593");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0766602, 0.0778518, 0.0795991, 0.0810521, 0.0822266, 0.0836664, 0.0851534, 0.0875584, 0.0891325, 0.0900367, 0.0905185, 0.0907825", \
                        "0.0800347, 0.0800093, 0.0802430, 0.0806568, 0.0811369, 0.0819213, 0.0829948, 0.0854332, 0.0876211, 0.0891325, 0.0900235, 0.0905185", \
                        "0.0896259, 0.0886533, 0.0875591, 0.0868387, 0.0863476, 0.0858685, 0.0855659, 0.0858490, 0.0870865, 0.0885088, 0.0895945, 0.0902545", \
                        "0.110185, 0.108211, 0.105700, 0.103787, 0.102250, 0.100303, 0.0981491, 0.0942475, 0.0916570, 0.0906340, 0.0905185, 0.0906835", \
                        "0.153769, 0.150788, 0.146673, 0.143283, 0.140405, 0.136561, 0.131970, 0.121915, 0.111672, 0.103276, 0.0977125, 0.0945445", \
                        "0.213215, 0.209521, 0.204244, 0.199707, 0.195709, 0.190159, 0.183258, 0.167187, 0.148665, 0.130300, 0.115236, 0.104874", \
                        "0.273189, 0.269032, 0.263001, 0.257723, 0.252987, 0.246265, 0.237666, 0.216806, 0.191459, 0.164105, 0.139095, 0.119922", \
                        "0.348493, 0.343916, 0.337203, 0.331257, 0.325858, 0.318083, 0.307913, 0.282212, 0.249572, 0.212265, 0.175164, 0.144078", \
                        "0.439111, 0.434167, 0.426841, 0.420294, 0.414305, 0.405589, 0.394013, 0.363739, 0.323578, 0.275741, 0.225060, 0.179256", \
                        "0.514753, 0.509569, 0.501840, 0.494891, 0.488505, 0.479166, 0.466662, 0.433316, 0.387684, 0.331943, 0.270699, 0.212685");
                }
                fall_power ("olva_energy_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("-0.0417294, -0.0399622, -0.0376192, -0.0359013, -0.0345941, -0.0330623, -0.0315843, -0.0293963, -0.0280851, -0.0273740, -0.0270041, -0.0268159", \
                        "-0.0398999, -0.0395055, -0.0385347, -0.0376031, -0.0367140, -0.0354597, -0.0340500, -0.0313450, -0.0293329, -0.0280772, -0.0273783, -0.0270101", \
                        "-0.0317286, -0.0325484, -0.0332731, -0.0335889, -0.0336860, -0.0335988, -0.0332190, -0.0317710, -0.0300132, -0.0285997, -0.0276971, -0.0271856", \
                        "-0.0121632, -0.0143160, -0.0169529, -0.0188368, -0.0202635, -0.0219165, -0.0235567, -0.0259140, -0.0269298, -0.0270765, -0.0269484, -0.0268136", \
                        "0.0307507, 0.0272906, 0.0225693, 0.0187311, 0.0155186, 0.0113407, 0.00658608, -0.00282367, -0.0111054, -0.0172154, -0.0212166, -0.0236524", \
                        "0.0898644, 0.0854939, 0.0792942, 0.0740056, 0.0693737, 0.0629905, 0.0551801, 0.0380385, 0.0204758, 0.00494033, -0.00701540, -0.0152330", \
                        "0.149675, 0.144723, 0.137575, 0.131355, 0.125801, 0.117960, 0.108000, 0.0845550, 0.0586167, 0.0336502, 0.0126697, -0.00288002", \
                        "0.224856, 0.219392, 0.211397, 0.204343, 0.197964, 0.188814, 0.176908, 0.147260, 0.111906, 0.0756846, 0.0429932, 0.0170722", \
                        "0.315388, 0.309478, 0.300733, 0.292935, 0.285819, 0.275502, 0.261862, 0.226522, 0.181324, 0.132419, 0.0857130, 0.0464199", \
                        "0.390980, 0.384783, 0.375546, 0.367257, 0.359657, 0.348566, 0.333778, 0.294656, 0.242395, 0.183542, 0.125407, 0.0746035");
                }
            }
        }
    }
}
