/*
 * olva_5v0__tt_025C_5v00: written by olva char 0.1.0 from signoff/olva_5v0.toml.
 * Run: olva char signoff/olva_5v0.toml --out build/lib, ngspice decks in build/runs/olva_5v0/tt_025C_5v00.
 * Models: sky130 libs.tech/combined, section tt.
 * Units, thresholds and slew derate: sky130_fd_sc_hd tt_025C_1v80 Liberty header.
 */
library ("olva_5v0__tt_025C_5v00") {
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
    nom_voltage : 5.00000;
    operating_conditions ("tt_025C_5v00") {
        process : 1.00000;
        temperature : 25.0000;
        voltage : 5.00000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_5v00";
    voltage_map ("VPWR", 5.00000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 5.00000);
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
        cell_leakage_power : 0.0455757;
        leakage_power () {
            when : "!A";
            value : 0.0578632;
        }
        leakage_power () {
            when : "A";
            value : 0.0332881;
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
            capacitance : 0.0104001;
            rise_capacitance : 0.0104004;
            fall_capacitance : 0.0103998;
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
                    values ("0.0194780, 0.0233025, 0.0280876, 0.0325855, 0.0371616, 0.0445840, 0.0558253, 0.0935185, 0.168867, 0.319294, 0.619873, 1.22084", \
                        "0.0255557, 0.0304451, 0.0372480, 0.0432466, 0.0487760, 0.0568607, 0.0673785, 0.103163, 0.176791, 0.325971, 0.625779, 1.22632", \
                        "0.0347365, 0.0414406, 0.0506528, 0.0584695, 0.0654408, 0.0754763, 0.0890207, 0.127754, 0.197961, 0.343570, 0.640412, 1.23892", \
                        "0.0476813, 0.0567407, 0.0691653, 0.0796831, 0.0890209, 0.102316, 0.119803, 0.167424, 0.244943, 0.384639, 0.674714, 1.26732", \
                        "0.0681620, 0.0803108, 0.0970792, 0.111311, 0.123940, 0.141915, 0.165464, 0.228436, 0.324346, 0.479145, 0.757926, 1.33695", \
                        "0.0914215, 0.106358, 0.127144, 0.144874, 0.160644, 0.183115, 0.212567, 0.291140, 0.409066, 0.589389, 0.883186, 1.44577", \
                        "0.112693, 0.129692, 0.153525, 0.173949, 0.192160, 0.218152, 0.252267, 0.343320, 0.479550, 0.684156, 1.00742, 1.56517", \
                        "0.137858, 0.156857, 0.183721, 0.206866, 0.227564, 0.257172, 0.296105, 0.400189, 0.555813, 0.787969, 1.14284, 1.72322", \
                        "0.166869, 0.187738, 0.217520, 0.243332, 0.266490, 0.299704, 0.343478, 0.460778, 0.636302, 0.897363, 1.28953, 1.91519", \
                        "0.190439, 0.212569, 0.244375, 0.272066, 0.296976, 0.332774, 0.380043, 0.506963, 0.697106, 0.979648, 1.40159, 2.06109");
                }
                rise_transition ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0158072, 0.0184488, 0.0236615, 0.0294250, 0.0355676, 0.0460934, 0.0627249, 0.118178, 0.229074, 0.450860, 0.894434, 1.78158", \
                        "0.0234667, 0.0281597, 0.0352382, 0.0403047, 0.0452345, 0.0538786, 0.0678330, 0.118708, 0.229071, 0.450860, 0.894435, 1.78158", \
                        "0.0364999, 0.0425601, 0.0507371, 0.0577802, 0.0644401, 0.0745635, 0.0879356, 0.131887, 0.232091, 0.450859, 0.894434, 1.78158", \
                        "0.0579159, 0.0662702, 0.0775932, 0.0869991, 0.0952463, 0.106909, 0.122526, 0.169848, 0.257721, 0.457693, 0.894434, 1.78158", \
                        "0.0958661, 0.107063, 0.122746, 0.135937, 0.147487, 0.163664, 0.184500, 0.239531, 0.332802, 0.509316, 0.908756, 1.78158", \
                        "0.143564, 0.156514, 0.175829, 0.192525, 0.207300, 0.228119, 0.254943, 0.324397, 0.427995, 0.607152, 0.971136, 1.79199", \
                        "0.190968, 0.204055, 0.225460, 0.244626, 0.261812, 0.286244, 0.317896, 0.399962, 0.518522, 0.708473, 1.05790, 1.83563", \
                        "0.251273, 0.262963, 0.285328, 0.306548, 0.326000, 0.353995, 0.390601, 0.486134, 0.623358, 0.827287, 1.18199, 1.91690", \
                        "0.325464, 0.334357, 0.355947, 0.378439, 0.399761, 0.431026, 0.472454, 0.581695, 0.738988, 0.965409, 1.33662, 2.04082", \
                        "0.388355, 0.394919, 0.414682, 0.437393, 0.459685, 0.493000, 0.537719, 0.656853, 0.829186, 1.07543, 1.45931, 2.15733");
                }
                cell_fall ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0205324, 0.0247911, 0.0303047, 0.0357535, 0.0411707, 0.0497344, 0.0624119, 0.103876, 0.185661, 0.348350, 0.673181, 1.32253", \
                        "0.0224684, 0.0280408, 0.0359040, 0.0427891, 0.0490725, 0.0582580, 0.0703988, 0.111110, 0.192528, 0.355070, 0.679845, 1.32918", \
                        "0.0234108, 0.0308042, 0.0410947, 0.0499681, 0.0579642, 0.0695517, 0.0851950, 0.129319, 0.208910, 0.370150, 0.694102, 1.34296", \
                        "0.0219822, 0.0315782, 0.0449507, 0.0564325, 0.0667415, 0.0815933, 0.101382, 0.156138, 0.244726, 0.402422, 0.723488, 1.37038", \
                        "0.0148938, 0.0272942, 0.0446834, 0.0596557, 0.0730919, 0.0924204, 0.118093, 0.188349, 0.298176, 0.475333, 0.789429, 1.43015", \
                        "0.00214055, 0.0170254, 0.0380654, 0.0562600, 0.0726124, 0.0961616, 0.127429, 0.212764, 0.344900, 0.551845, 0.886760, 1.51738", \
                        "-0.0122750, 0.00443195, 0.0282085, 0.0488561, 0.0674519, 0.0942676, 0.129896, 0.227097, 0.377163, 0.609533, 0.980637, 1.61081", \
                        "-0.0315041, -0.0130476, 0.0134338, 0.0365429, 0.0574099, 0.0875493, 0.127652, 0.237122, 0.405873, 0.665955, 1.07315, 1.73399", \
                        "-0.0555813, -0.0355040, -0.00644375, 0.0190611, 0.0421590, 0.0755938, 0.120161, 0.241981, 0.429694, 0.718220, 1.16491, 1.88207", \
                        "-0.0761559, -0.0549975, -0.0241613, 0.00302058, 0.0276962, 0.0634819, 0.111254, 0.242019, 0.443563, 0.752950, 1.23009, 1.98754");
                }
                fall_transition ("olva_delay_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.0119649, 0.0146372, 0.0199281, 0.0256315, 0.0319355, 0.0423242, 0.0579050, 0.109884, 0.213847, 0.421775, 0.837636, 1.66936", \
                        "0.0195874, 0.0237760, 0.0299065, 0.0353049, 0.0398464, 0.0478933, 0.0610724, 0.109881, 0.213847, 0.421775, 0.837636, 1.66936", \
                        "0.0330208, 0.0387888, 0.0465280, 0.0530553, 0.0590067, 0.0680077, 0.0806227, 0.120924, 0.215321, 0.421775, 0.837635, 1.66936", \
                        "0.0555555, 0.0636112, 0.0742928, 0.0831094, 0.0908023, 0.101658, 0.116012, 0.158740, 0.238860, 0.425956, 0.837636, 1.66936", \
                        "0.0960929, 0.107157, 0.122176, 0.134597, 0.145395, 0.160443, 0.179752, 0.230620, 0.315275, 0.474761, 0.847259, 1.66936", \
                        "0.146512, 0.160095, 0.179118, 0.195098, 0.209066, 0.228573, 0.253521, 0.317700, 0.412973, 0.576522, 0.905762, 1.67458", \
                        "0.195485, 0.210498, 0.232363, 0.251075, 0.267557, 0.290674, 0.320315, 0.396315, 0.505706, 0.678746, 0.992957, 1.71231", \
                        "0.256254, 0.271939, 0.296237, 0.317567, 0.336567, 0.363426, 0.398037, 0.486961, 0.613465, 0.800729, 1.12411, 1.78963", \
                        "0.329537, 0.344807, 0.370735, 0.394377, 0.415771, 0.446292, 0.485928, 0.588336, 0.733603, 0.942323, 1.28051, 1.91263", \
                        "0.391251, 0.405455, 0.431875, 0.456887, 0.479846, 0.512912, 0.556147, 0.668512, 0.828074, 1.05486, 1.40522, 2.03329");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("0.209454, 0.209003, 0.208818, 0.209033, 0.209380, 0.210034, 0.211004, 0.213339, 0.215514, 0.217054, 0.217999, 0.218499", \
                        "0.250792, 0.247902, 0.244194, 0.241387, 0.239160, 0.236389, 0.233464, 0.228344, 0.224559, 0.222124, 0.220699, 0.219899", \
                        "0.340734, 0.335696, 0.328657, 0.322814, 0.317799, 0.310989, 0.302719, 0.284434, 0.265629, 0.249269, 0.237049, 0.229099", \
                        "0.514164, 0.507479, 0.497589, 0.488854, 0.481029, 0.469979, 0.455889, 0.421324, 0.379054, 0.334584, 0.294849, 0.264599", \
                        "0.864494, 0.856439, 0.844204, 0.833004, 0.822579, 0.807209, 0.786614, 0.732539, 0.658759, 0.568339, 0.472449, 0.385999", \
                        "1.33333, 1.32434, 1.31055, 1.29778, 1.28574, 1.26768, 1.24275, 1.17309, 1.07164, 0.936974, 0.777399, 0.614599", \
                        "1.80281, 1.79324, 1.77847, 1.76470, 1.75168, 1.73200, 1.70454, 1.62536, 1.50387, 1.33580, 1.12425, 0.891249", \
                        "2.39007, 2.37999, 2.36434, 2.34970, 2.33579, 2.31470, 2.28508, 2.19804, 2.05829, 1.85695, 1.59200, 1.28095", \
                        "3.09506, 3.08455, 3.06814, 3.05273, 3.03804, 3.01570, 2.98419, 2.89056, 2.73536, 2.50195, 2.18425, 1.79190", \
                        "3.68269, 3.67191, 3.65502, 3.63909, 3.62389, 3.60073, 3.56799, 3.47013, 3.30535, 3.05010, 2.69485, 2.24300");
                }
                fall_power ("olva_energy_10x12") {
                    index_1 ("0.0300000, 0.0700000, 0.150000, 0.300000, 0.600000, 1.00000, 1.40000, 1.90000, 2.50000, 3.00000");
                    index_2 ("0.00100000, 0.00250000, 0.00500000, 0.00750000, 0.0100000, 0.0140000, 0.0200000, 0.0400000, 0.0800000, 0.160000, 0.320000, 0.640000");
                    values ("-0.0935202, -0.0922247, -0.0894697, -0.0868517, -0.0846832, -0.0820557, -0.0790012, -0.0736132, -0.0698587, -0.0676277, -0.0664067, -0.0657657", \
                        "-0.0654807, -0.0682282, -0.0704722, -0.0716577, -0.0722672, -0.0726162, -0.0724682, -0.0710662, -0.0690577, -0.0674222, -0.0663652, -0.0657642", \
                        "0.0151857, 0.00440986, -0.00798910, -0.0155967, -0.0207391, -0.0266609, -0.0329341, -0.0438891, -0.0521252, -0.0576147, -0.0609927, -0.0629337", \
                        "0.184948, 0.169311, 0.146646, 0.127681, 0.112135, 0.0934443, 0.0751153, 0.0419922, 0.0103514, -0.0162353, -0.0358496, -0.0487178", \
                        "0.533599, 0.514889, 0.486206, 0.459950, 0.435758, 0.400924, 0.356989, 0.268784, 0.192603, 0.119089, 0.0555658, 0.00766135", \
                        "1.00190, 0.981509, 0.949609, 0.919724, 0.891459, 0.849109, 0.791349, 0.642284, 0.491455, 0.358892, 0.232280, 0.125932", \
                        "1.47125, 1.44996, 1.41629, 1.38442, 1.35400, 1.30782, 1.24340, 1.06286, 0.833944, 0.636939, 0.449298, 0.280120", \
                        "2.05848, 2.03650, 2.00144, 1.96798, 1.93583, 1.88664, 1.81716, 1.61426, 1.31530, 1.01930, 0.758539, 0.510219", \
                        "2.76349, 2.74100, 2.70486, 2.67013, 2.63659, 2.58498, 2.51148, 2.29186, 1.94095, 1.52239, 1.16842, 0.827584", \
                        "3.35115, 3.32837, 3.29160, 3.25611, 3.22172, 3.16863, 3.09268, 2.86319, 2.48342, 1.97787, 1.53384, 1.11859");
                }
            }
        }
    }
}
