/*
 * olva_1v8__tt_025C_1v80: written by olva char 0.1.0 from signoff/olva_1v8.toml.
 * Run: olva char signoff/olva_1v8.toml --out build/lib, ngspice decks in build/runs/olva_1v8/tt_025C_1v80.
 * Models: sky130 libs.tech/combined, section tt.
 * Units, thresholds and slew derate: sky130_fd_sc_hd tt_025C_1v80 Liberty header.
 */
library ("olva_1v8__tt_025C_1v80") {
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
    nom_voltage : 1.80000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.00000;
        temperature : 25.0000;
        voltage : 1.80000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.80000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.80000);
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
        cell_leakage_power : 0.336815;
        leakage_power () {
            when : "!A";
            value : 0.00362798;
        }
        leakage_power () {
            when : "A";
            value : 0.670002;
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
            capacitance : 0.00378108;
            rise_capacitance : 0.00378351;
            fall_capacitance : 0.00377866;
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
                    values ("0.0108456, 0.0139825, 0.0199747, 0.0299864, 0.0494121, 0.106839, 0.229397", \
                        "0.0167398, 0.0212504, 0.0276353, 0.0374467, 0.0569117, 0.114543, 0.237250", \
                        "0.0226245, 0.0297613, 0.0400929, 0.0530881, 0.0727253, 0.130218, 0.253010", \
                        "0.0294250, 0.0397339, 0.0551803, 0.0748681, 0.102962, 0.162365, 0.284866", \
                        "0.0381440, 0.0517518, 0.0728741, 0.100890, 0.141788, 0.222095, 0.345519", \
                        "0.0491533, 0.0661759, 0.0930566, 0.129677, 0.185095, 0.296615, 0.448153", \
                        "0.0619091, 0.0820434, 0.114396, 0.159029, 0.228064, 0.371868, 0.569897");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00603829, 0.0100047, 0.0180189, 0.0320523, 0.0601616, 0.144464, 0.325101", \
                        "0.0112044, 0.0138176, 0.0196378, 0.0322244, 0.0601568, 0.144464, 0.325101", \
                        "0.0178509, 0.0227475, 0.0299512, 0.0393769, 0.0624402, 0.144465, 0.325102", \
                        "0.0278996, 0.0354621, 0.0462770, 0.0596886, 0.0794328, 0.148475, 0.325100", \
                        "0.0430238, 0.0532964, 0.0691402, 0.0891141, 0.116987, 0.176873, 0.330701", \
                        "0.0656799, 0.0780948, 0.0986240, 0.126347, 0.166069, 0.241927, 0.371015", \
                        "0.0960861, 0.109857, 0.133975, 0.168340, 0.220374, 0.320963, 0.456688");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00976238, 0.0121713, 0.0166128, 0.0239265, 0.0380824, 0.0799903, 0.169502", \
                        "0.0142256, 0.0179930, 0.0235897, 0.0310872, 0.0453945, 0.0874874, 0.177093", \
                        "0.0181360, 0.0240760, 0.0328922, 0.0441579, 0.0604390, 0.102582, 0.192281", \
                        "0.0211927, 0.0299380, 0.0430362, 0.0599289, 0.0843986, 0.133240, 0.222833", \
                        "0.0221338, 0.0343808, 0.0527877, 0.0768038, 0.112008, 0.182239, 0.280712", \
                        "0.0193258, 0.0355032, 0.0600179, 0.0922112, 0.139930, 0.236413, 0.369638", \
                        "0.0121913, 0.0320759, 0.0627107, 0.103277, 0.163788, 0.287680, 0.460298");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00394731, 0.00634852, 0.0114994, 0.0205191, 0.0386044, 0.0929377, 0.209377", \
                        "0.00727902, 0.00965676, 0.0133994, 0.0210561, 0.0386056, 0.0929382, 0.209376", \
                        "0.0122698, 0.0161552, 0.0217183, 0.0289993, 0.0424168, 0.0929431, 0.209378", \
                        "0.0203490, 0.0261050, 0.0344597, 0.0450386, 0.0604751, 0.100848, 0.209389", \
                        "0.0338355, 0.0415784, 0.0531379, 0.0681544, 0.0900162, 0.134233, 0.222832", \
                        "0.0548256, 0.0645198, 0.0794512, 0.0992200, 0.128729, 0.188465, 0.273697", \
                        "0.0833781, 0.0943775, 0.112441, 0.136870, 0.173795, 0.250218, 0.357436");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00898949, 0.00928491, 0.00965193, 0.00996081, 0.0101916, 0.0103636, 0.0104364", \
                        "0.00896456, 0.00906702, 0.00925197, 0.00951189, 0.00982257, 0.0101633, 0.0103428", \
                        "0.00925924, 0.00924574, 0.00926889, 0.00935277, 0.00954321, 0.00990231, 0.0101826", \
                        "0.0100601, 0.00993733, 0.00980475, 0.00969999, 0.00965157, 0.00976929, 0.0100152", \
                        "0.0118241, 0.0115485, 0.0112192, 0.0108864, 0.0105332, 0.0101712, 0.0100908", \
                        "0.0150203, 0.0145560, 0.0139640, 0.0133396, 0.0126111, 0.0115948, 0.0108666", \
                        "0.0196813, 0.0190387, 0.0181558, 0.0171828, 0.0160200, 0.0142560, 0.0126774");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00447470, -0.00410660, -0.00371017, -0.00341807, -0.00322540, -0.00309880, -0.00305121", \
                        "-0.00490665, -0.00467121, -0.00431188, -0.00393053, -0.00357353, -0.00326919, -0.00313451", \
                        "-0.00498261, -0.00489774, -0.00469522, -0.00438798, -0.00399571, -0.00352450, -0.00326667", \
                        "-0.00453731, -0.00466340, -0.00469204, -0.00459104, -0.00433643, -0.00385005, -0.00347011", \
                        "-0.00304327, -0.00349455, -0.00394979, -0.00421865, -0.00428461, -0.00405728, -0.00368515", \
                        "-0.0000123782, -0.000803614, -0.00181303, -0.00273873, -0.00343538, -0.00380287, -0.00371264", \
                        "0.00456461, 0.00348875, 0.00195859, 0.000285417, -0.00139137, -0.00280942, -0.00330249");
                }
            }
        }
    }

    cell ("olva_inv_lvt") {
        cell_leakage_power : 0.339235;
        leakage_power () {
            when : "!A";
            value : 0.00846805;
        }
        leakage_power () {
            when : "A";
            value : 0.670002;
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
            capacitance : 0.00372950;
            rise_capacitance : 0.00373094;
            fall_capacitance : 0.00372807;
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
                    values ("0.0105738, 0.0136446, 0.0196332, 0.0296809, 0.0491567, 0.106632, 0.229214", \
                        "0.0165197, 0.0210323, 0.0274150, 0.0371707, 0.0566201, 0.114292, 0.237039", \
                        "0.0231989, 0.0300595, 0.0401730, 0.0530290, 0.0725671, 0.129986, 0.252785", \
                        "0.0335261, 0.0426647, 0.0569467, 0.0758298, 0.103366, 0.162396, 0.284745", \
                        "0.0504730, 0.0619943, 0.0803276, 0.105745, 0.144512, 0.223083, 0.345883", \
                        "0.0761964, 0.0903437, 0.112946, 0.144541, 0.194593, 0.300854, 0.449824", \
                        "0.110293, 0.126797, 0.153623, 0.191169, 0.251062, 0.383532, 0.575126");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00581728, 0.00973777, 0.0177884, 0.0318257, 0.0599332, 0.144231, 0.324869", \
                        "0.0110528, 0.0137093, 0.0194776, 0.0320243, 0.0599268, 0.144232, 0.324867", \
                        "0.0167501, 0.0219684, 0.0295350, 0.0391392, 0.0622312, 0.144231, 0.324869", \
                        "0.0252505, 0.0327423, 0.0440996, 0.0582915, 0.0787312, 0.148201, 0.324868", \
                        "0.0392825, 0.0484019, 0.0635914, 0.0841777, 0.113677, 0.175662, 0.330338", \
                        "0.0614929, 0.0718372, 0.0898780, 0.116194, 0.156861, 0.236927, 0.369357", \
                        "0.0919617, 0.103000, 0.123224, 0.153662, 0.203677, 0.308421, 0.450744");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00847357, 0.0105492, 0.0144053, 0.0207772, 0.0331447, 0.0697892, 0.148064", \
                        "0.0105005, 0.0142324, 0.0197915, 0.0269215, 0.0393964, 0.0761811, 0.154532", \
                        "0.0103213, 0.0159795, 0.0245478, 0.0356418, 0.0518315, 0.0890718, 0.167479", \
                        "0.00657988, 0.0145644, 0.0266910, 0.0427526, 0.0665999, 0.114858, 0.193567", \
                        "-0.00387527, 0.00697034, 0.0234470, 0.0453528, 0.0784141, 0.146724, 0.242959", \
                        "-0.0243054, -0.0104151, 0.0109815, 0.0395639, 0.0828733, 0.173935, 0.304290", \
                        "-0.0550009, -0.0384088, -0.0122582, 0.0230610, 0.0768167, 0.190513, 0.356110");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00370436, 0.00564748, 0.0101136, 0.0180666, 0.0340222, 0.0819384, 0.184659", \
                        "0.00703051, 0.00951183, 0.0132432, 0.0194936, 0.0341393, 0.0819433, 0.184662", \
                        "0.0116200, 0.0155401, 0.0212962, 0.0287167, 0.0404472, 0.0825704, 0.184662", \
                        "0.0194364, 0.0248707, 0.0330404, 0.0437789, 0.0596401, 0.0952509, 0.186034", \
                        "0.0329005, 0.0400350, 0.0508197, 0.0652091, 0.0871548, 0.132599, 0.208310", \
                        "0.0542996, 0.0629139, 0.0765772, 0.0949494, 0.123134, 0.183469, 0.270486", \
                        "0.0837930, 0.0931773, 0.109364, 0.131763, 0.166163, 0.240578, 0.350484");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00869585, 0.00897047, 0.00933904, 0.00967690, 0.00994384, 0.0101503, 0.0102383", \
                        "0.00880543, 0.00887147, 0.00901126, 0.00924004, 0.00954676, 0.00991774, 0.0101267", \
                        "0.00934642, 0.00927734, 0.00922780, 0.00923608, 0.00935434, 0.00966808, 0.00995572", \
                        "0.0107438, 0.0105117, 0.0102504, 0.0100065, 0.00979480, 0.00971218, 0.00985672", \
                        "0.0137344, 0.0132668, 0.0127034, 0.0121317, 0.0114879, 0.0106871, 0.0102617", \
                        "0.0190396, 0.0183227, 0.0173548, 0.0163256, 0.0151284, 0.0133628, 0.0119069", \
                        "0.0266594, 0.0257482, 0.0243888, 0.0228135, 0.0209323, 0.0180588, 0.0152981");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00443586, -0.00408184, -0.00369143, -0.00341015, -0.00322387, -0.00309914, -0.00305153", \
                        "-0.00473282, -0.00454876, -0.00424110, -0.00387908, -0.00354661, -0.00326032, -0.00313174", \
                        "-0.00457462, -0.00458238, -0.00446619, -0.00423286, -0.00389442, -0.00348368, -0.00324795", \
                        "-0.00341924, -0.00375578, -0.00403948, -0.00413278, -0.00402830, -0.00368672, -0.00338776", \
                        "-0.000563521, -0.00124534, -0.00210794, -0.00287060, -0.00338092, -0.00354225, -0.00339992", \
                        "0.00467135, 0.00367683, 0.00224178, 0.000627752, -0.00103814, -0.00243628, -0.00291050", \
                        "0.0122588, 0.0110275, 0.00911161, 0.00672178, 0.00374935, 0.000230106, -0.00149684");
                }
            }
        }
    }

    cell ("olva_inv_hvt") {
        cell_leakage_power : 0.00456431;
        leakage_power () {
            when : "!A";
            value : 0.00362795;
        }
        leakage_power () {
            when : "A";
            value : 0.00550066;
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
            capacitance : 0.00363858;
            rise_capacitance : 0.00364037;
            fall_capacitance : 0.00363679;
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
                    values ("0.0140136, 0.0182489, 0.0262219, 0.0394927, 0.0653013, 0.141710, 0.304853", \
                        "0.0229363, 0.0272682, 0.0349223, 0.0481214, 0.0740844, 0.150809, 0.314153", \
                        "0.0352885, 0.0425208, 0.0530436, 0.0666321, 0.0924031, 0.169211, 0.332771", \
                        "0.0531398, 0.0644273, 0.0806874, 0.101026, 0.130138, 0.206609, 0.370213", \
                        "0.0784231, 0.0951405, 0.119478, 0.149846, 0.192631, 0.277714, 0.440940", \
                        "0.112949, 0.135727, 0.169696, 0.212748, 0.273481, 0.390307, 0.559687", \
                        "0.155516, 0.184159, 0.227720, 0.284071, 0.364649, 0.519493, 0.726253");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00793697, 0.0130448, 0.0233185, 0.0413381, 0.0773630, 0.185457, 0.417072", \
                        "0.0104501, 0.0142171, 0.0233452, 0.0413374, 0.0773710, 0.185457, 0.417072", \
                        "0.0175294, 0.0222910, 0.0293014, 0.0436446, 0.0773737, 0.185457, 0.417072", \
                        "0.0281579, 0.0350512, 0.0452041, 0.0585783, 0.0851203, 0.185458, 0.417072", \
                        "0.0435917, 0.0541165, 0.0689529, 0.0874327, 0.114952, 0.197052, 0.417071", \
                        "0.0635984, 0.0786773, 0.100300, 0.126540, 0.163260, 0.240521, 0.429965", \
                        "0.0871811, 0.106517, 0.135417, 0.171129, 0.220001, 0.314888, 0.478277");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00989864, 0.0122955, 0.0166864, 0.0239296, 0.0380258, 0.0798891, 0.169382", \
                        "0.0144467, 0.0181945, 0.0237523, 0.0311998, 0.0454347, 0.0874395, 0.177000", \
                        "0.0183476, 0.0242776, 0.0330821, 0.0443277, 0.0605444, 0.102602, 0.192228", \
                        "0.0204161, 0.0294861, 0.0428881, 0.0599474, 0.0844853, 0.133293, 0.222822", \
                        "0.0173546, 0.0307729, 0.0505372, 0.0756224, 0.111533, 0.182153, 0.280684", \
                        "0.00506239, 0.0238262, 0.0515366, 0.0867511, 0.137072, 0.235482, 0.369345", \
                        "-0.0180311, 0.00633765, 0.0425446, 0.0887739, 0.155002, 0.284285, 0.459089");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00410008, 0.00652280, 0.0116355, 0.0206618, 0.0387499, 0.0930842, 0.209524", \
                        "0.00738672, 0.00974266, 0.0134774, 0.0212045, 0.0387494, 0.0930848, 0.209522", \
                        "0.0126349, 0.0163459, 0.0217952, 0.0290420, 0.0425253, 0.0930901, 0.209525", \
                        "0.0211022, 0.0267640, 0.0348821, 0.0452345, 0.0605706, 0.100992, 0.209537", \
                        "0.0340892, 0.0424867, 0.0543830, 0.0692116, 0.0906192, 0.134471, 0.223017", \
                        "0.0524334, 0.0641824, 0.0808779, 0.101538, 0.130867, 0.189461, 0.274116", \
                        "0.0751644, 0.0903804, 0.112302, 0.139515, 0.177853, 0.253134, 0.358708");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00864033, 0.00893563, 0.00927969, 0.00955383, 0.00975741, 0.00991059, 0.00997557", \
                        "0.00846159, 0.00861388, 0.00884229, 0.00911157, 0.00940983, 0.00972807, 0.00989457", \
                        "0.00844449, 0.00851159, 0.00863061, 0.00880485, 0.00905433, 0.00944439, 0.00972717", \
                        "0.00857286, 0.00857850, 0.00861225, 0.00868587, 0.00882645, 0.00913929, 0.00948057", \
                        "0.00893724, 0.00887879, 0.00882537, 0.00879765, 0.00881475, 0.00895821, 0.00922857", \
                        "0.00968593, 0.00953739, 0.00937599, 0.00923073, 0.00910149, 0.00902445, 0.00911517", \
                        "0.0108752, 0.0106103, 0.0103104, 0.0100252, 0.00972879, 0.00939039, 0.00923937");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00378786, -0.00341238, -0.00305822, -0.00283505, -0.00270635, -0.00262267, -0.00259004", \
                        "-0.00424911, -0.00397605, -0.00361087, -0.00326316, -0.00297246, -0.00274622, -0.00265066", \
                        "-0.00445530, -0.00431978, -0.00404908, -0.00371415, -0.00333664, -0.00294543, -0.00275065", \
                        "-0.00443790, -0.00438503, -0.00426215, -0.00405619, -0.00373021, -0.00324054, -0.00291843", \
                        "-0.00414574, -0.00418604, -0.00419146, -0.00413213, -0.00396282, -0.00355352, -0.00314863", \
                        "-0.00344059, -0.00359456, -0.00374997, -0.00385445, -0.00388170, -0.00370771, -0.00336069", \
                        "-0.00226757, -0.00255042, -0.00288147, -0.00317851, -0.00342876, -0.00356630, -0.00342304");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75360;
        cell_leakage_power : 0.00471318;
        leakage_power () {
            when : "!A";
            value : 0.00346178;
        }
        leakage_power () {
            when : "A";
            value : 0.00596458;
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
            capacitance : 0.00205484;
            rise_capacitance : 0.00205576;
            fall_capacitance : 0.00205393;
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
                    values ("0.0171997, 0.0255846, 0.0412575, 0.0676415, 0.119556, 0.274369, 0.605621", \
                        "0.0261983, 0.0340463, 0.0495084, 0.0760334, 0.128257, 0.283417, 0.614847", \
                        "0.0402752, 0.0516543, 0.0676770, 0.0939362, 0.146158, 0.301603, 0.633281", \
                        "0.0603193, 0.0778556, 0.101760, 0.131136, 0.182987, 0.338361, 0.670256", \
                        "0.0884042, 0.114359, 0.149863, 0.192887, 0.253334, 0.408111, 0.739917", \
                        "0.126272, 0.161733, 0.211521, 0.272274, 0.356722, 0.525488, 0.856678", \
                        "0.172604, 0.217180, 0.281434, 0.361412, 0.473093, 0.687203, 1.02099");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0113486, 0.0218319, 0.0428039, 0.0795112, 0.152929, 0.373181, 0.845154", \
                        "0.0128313, 0.0218892, 0.0427867, 0.0795093, 0.152925, 0.373181, 0.845154", \
                        "0.0207675, 0.0283026, 0.0449490, 0.0795075, 0.152925, 0.373182, 0.845154", \
                        "0.0325664, 0.0438326, 0.0597888, 0.0871275, 0.153660, 0.373183, 0.845154", \
                        "0.0497061, 0.0664148, 0.0887577, 0.117067, 0.170439, 0.373318, 0.845154", \
                        "0.0714331, 0.0954641, 0.127362, 0.165341, 0.220503, 0.391823, 0.845154", \
                        "0.0964142, 0.127590, 0.170631, 0.221338, 0.291166, 0.447082, 0.855333");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0102737, 0.0139071, 0.0206312, 0.0320270, 0.0545912, 0.122081, 0.266602", \
                        "0.0151299, 0.0205242, 0.0279630, 0.0394619, 0.0621139, 0.129671, 0.274221", \
                        "0.0193672, 0.0279385, 0.0397948, 0.0543914, 0.0772666, 0.144859, 0.289434", \
                        "0.0218249, 0.0349231, 0.0529947, 0.0751611, 0.106474, 0.175422, 0.319932", \
                        "0.0192079, 0.0385138, 0.0651325, 0.0976858, 0.143409, 0.232668, 0.377401", \
                        "0.00724632, 0.0342444, 0.0715581, 0.117223, 0.181181, 0.305039, 0.473967", \
                        "-0.0158800, 0.0192884, 0.0681758, 0.128224, 0.212381, 0.374730, 0.593962");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00467983, 0.00879522, 0.0171924, 0.0319517, 0.0615105, 0.150207, 0.340288", \
                        "0.00816453, 0.0116035, 0.0182525, 0.0319831, 0.0615056, 0.150207, 0.340287", \
                        "0.0139187, 0.0191449, 0.0267410, 0.0373727, 0.0627794, 0.150206, 0.340288", \
                        "0.0230803, 0.0310051, 0.0418918, 0.0556705, 0.0767744, 0.152273, 0.340288", \
                        "0.0370966, 0.0487682, 0.0644566, 0.0837478, 0.111725, 0.175427, 0.342680", \
                        "0.0568077, 0.0731286, 0.0950170, 0.121539, 0.159174, 0.235509, 0.374399", \
                        "0.0810786, 0.102375, 0.131112, 0.165804, 0.214453, 0.311013, 0.450488");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00472612, 0.00496458, 0.00518332, 0.00532365, 0.00541329, 0.00547485, 0.00549897", \
                        "0.00457686, 0.00471431, 0.00489890, 0.00508479, 0.00525417, 0.00540213, 0.00547017", \
                        "0.00455021, 0.00461351, 0.00472329, 0.00486573, 0.00504717, 0.00527127, 0.00540177", \
                        "0.00461679, 0.00462815, 0.00466802, 0.00474153, 0.00486681, 0.00509721, 0.00528837", \
                        "0.00482562, 0.00478428, 0.00475645, 0.00475647, 0.00479859, 0.00494637, 0.00514437", \
                        "0.00526295, 0.00515124, 0.00504454, 0.00495987, 0.00490173, 0.00491289, 0.00503457", \
                        "0.00596470, 0.00575982, 0.00555644, 0.00537567, 0.00520251, 0.00504519, 0.00503277");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00182758, -0.00159584, -0.00144270, -0.00136807, -0.00132854, -0.00130512, -0.00129660", \
                        "-0.00209943, -0.00187494, -0.00165458, -0.00150584, -0.00140840, -0.00134209, -0.00131580", \
                        "-0.00223071, -0.00209796, -0.00188739, -0.00169345, -0.00153009, -0.00139904, -0.00134238", \
                        "-0.00223393, -0.00217845, -0.00205816, -0.00189078, -0.00169743, -0.00149349, -0.00138996", \
                        "-0.00206167, -0.00208951, -0.00207042, -0.00199393, -0.00184713, -0.00161476, -0.00145982", \
                        "-0.00163497, -0.00175937, -0.00185861, -0.00189954, -0.00186707, -0.00170491, -0.00153268", \
                        "-0.000921374, -0.00115489, -0.00139020, -0.00156872, -0.00168369, -0.00168148, -0.00156250");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.75360;
        cell_leakage_power : 0.00942632;
        leakage_power () {
            when : "!A";
            value : 0.00692351;
        }
        leakage_power () {
            when : "A";
            value : 0.0119291;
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
            capacitance : 0.00411079;
            rise_capacitance : 0.00411244;
            fall_capacitance : 0.00410914;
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
                    values ("0.0149936, 0.0193538, 0.0276010, 0.0412575, 0.0676415, 0.145402, 0.311187", \
                        "0.0239984, 0.0281681, 0.0359957, 0.0495084, 0.0760334, 0.154201, 0.320272", \
                        "0.0365297, 0.0435442, 0.0539858, 0.0676770, 0.0939362, 0.172155, 0.338503", \
                        "0.0545045, 0.0653824, 0.0814122, 0.101760, 0.131136, 0.208919, 0.375288", \
                        "0.0799258, 0.0958554, 0.119651, 0.149863, 0.192887, 0.279085, 0.444993", \
                        "0.114963, 0.136332, 0.169089, 0.211521, 0.272274, 0.390277, 0.562240", \
                        "0.158617, 0.185140, 0.226558, 0.281434, 0.361412, 0.517267, 0.726809");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00876346, 0.0139418, 0.0244251, 0.0428039, 0.0795112, 0.189635, 0.425624", \
                        "0.0109084, 0.0149036, 0.0244301, 0.0427867, 0.0795093, 0.189638, 0.425623", \
                        "0.0182153, 0.0230362, 0.0301449, 0.0449490, 0.0795075, 0.189637, 0.425623", \
                        "0.0288534, 0.0358163, 0.0461349, 0.0597888, 0.0871275, 0.189635, 0.425624", \
                        "0.0440608, 0.0546006, 0.0697317, 0.0887577, 0.117067, 0.201191, 0.425624", \
                        "0.0635500, 0.0783789, 0.100297, 0.127362, 0.165341, 0.244923, 0.438549", \
                        "0.0866042, 0.105235, 0.134036, 0.170631, 0.221338, 0.319529, 0.487312");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00927671, 0.0112048, 0.0147706, 0.0206312, 0.0320270, 0.0658496, 0.138141", \
                        "0.0133637, 0.0166865, 0.0216141, 0.0279630, 0.0394619, 0.0733933, 0.145738", \
                        "0.0165811, 0.0218209, 0.0296944, 0.0397947, 0.0543914, 0.0885530, 0.160930", \
                        "0.0175428, 0.0255820, 0.0375975, 0.0529947, 0.0751611, 0.119060, 0.191477", \
                        "0.0128882, 0.0247487, 0.0424619, 0.0651325, 0.0976858, 0.161668, 0.249317", \
                        "-0.00157268, 0.0149877, 0.0397729, 0.0715581, 0.117223, 0.206639, 0.327972", \
                        "-0.0273020, -0.00582368, 0.0265163, 0.0681758, 0.128224, 0.245834, 0.404664");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00369294, 0.00569821, 0.00984932, 0.0171924, 0.0319517, 0.0762823, 0.171325", \
                        "0.00700108, 0.00918701, 0.0123517, 0.0182526, 0.0319831, 0.0762897, 0.171327", \
                        "0.0121661, 0.0153797, 0.0202291, 0.0267410, 0.0373727, 0.0766878, 0.171325", \
                        "0.0203956, 0.0253850, 0.0326183, 0.0418918, 0.0556705, 0.0878368, 0.172284", \
                        "0.0331315, 0.0404966, 0.0511155, 0.0644566, 0.0837478, 0.123267, 0.191994", \
                        "0.0513093, 0.0615499, 0.0764047, 0.0950170, 0.121539, 0.174454, 0.250231", \
                        "0.0740084, 0.0872399, 0.106677, 0.131112, 0.165804, 0.233992, 0.329350");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00927164, 0.00959885, 0.0100101, 0.0103667, 0.0106473, 0.0108662, 0.0109601", \
                        "0.00907235, 0.00923419, 0.00948521, 0.00979787, 0.0101698, 0.0105973, 0.0108323", \
                        "0.00906540, 0.00913378, 0.00925787, 0.00944651, 0.00973127, 0.0102139, 0.0105947", \
                        "0.00923420, 0.00923649, 0.00926489, 0.00933599, 0.00948305, 0.00983693, 0.0102635", \
                        "0.00968937, 0.00962295, 0.00955649, 0.00951293, 0.00951275, 0.00964883, 0.00995213", \
                        "0.0106203, 0.0104532, 0.0102653, 0.0100891, 0.00991973, 0.00978671, 0.00985133", \
                        "0.0120963, 0.0117978, 0.0114501, 0.0111130, 0.0107513, 0.0103078, 0.0100673");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00386146, -0.00349226, -0.00312783, -0.00288541, -0.00273615, -0.00264131, -0.00260642", \
                        "-0.00433811, -0.00406457, -0.00367010, -0.00330916, -0.00301168, -0.00277386, -0.00267263", \
                        "-0.00453529, -0.00439147, -0.00413205, -0.00377479, -0.00338690, -0.00297892, -0.00277366", \
                        "-0.00448825, -0.00444320, -0.00432611, -0.00411630, -0.00378155, -0.00327863, -0.00294418", \
                        "-0.00408638, -0.00415099, -0.00417979, -0.00414083, -0.00398785, -0.00358057, -0.00316937", \
                        "-0.00316579, -0.00335200, -0.00355798, -0.00371722, -0.00379907, -0.00367613, -0.00335116", \
                        "-0.00166650, -0.00198821, -0.00239194, -0.00278039, -0.00313744, -0.00340093, -0.00333380");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.25600;
        cell_leakage_power : 0.0188528;
        leakage_power () {
            when : "!A";
            value : 0.0138470;
        }
        leakage_power () {
            when : "A";
            value : 0.0238585;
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
            capacitance : 0.00822228;
            rise_capacitance : 0.00822806;
            fall_capacitance : 0.00821650;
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
                    values ("0.0138775, 0.0161205, 0.0204295, 0.0276010, 0.0412575, 0.0806703, 0.163845", \
                        "0.0226578, 0.0252053, 0.0291610, 0.0359957, 0.0495084, 0.0891589, 0.172699", \
                        "0.0343973, 0.0384758, 0.0450509, 0.0539858, 0.0676770, 0.107027, 0.190692", \
                        "0.0511956, 0.0575213, 0.0677046, 0.0814122, 0.101760, 0.144085, 0.227433", \
                        "0.0751611, 0.0843174, 0.0992906, 0.119651, 0.149863, 0.210148, 0.297499", \
                        "0.108670, 0.120803, 0.141003, 0.169089, 0.211521, 0.296541, 0.412128", \
                        "0.150882, 0.165825, 0.190989, 0.226558, 0.281434, 0.393527, 0.545924");
                }
                rise_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00746993, 0.0100519, 0.0152294, 0.0244251, 0.0428039, 0.0978652, 0.215859", \
                        "0.0100821, 0.0118614, 0.0159802, 0.0244301, 0.0427867, 0.0978587, 0.215858", \
                        "0.0167569, 0.0195422, 0.0240994, 0.0301449, 0.0449490, 0.0978653, 0.215856", \
                        "0.0267115, 0.0307914, 0.0372641, 0.0461349, 0.0597888, 0.102767, 0.215858", \
                        "0.0408094, 0.0470054, 0.0568154, 0.0697317, 0.0887577, 0.129106, 0.224208", \
                        "0.0591372, 0.0676319, 0.0815736, 0.100297, 0.127362, 0.180752, 0.263647", \
                        "0.0812390, 0.0916535, 0.109345, 0.134036, 0.170631, 0.241320, 0.338331");
                }
                cell_fall ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00876567, 0.00976951, 0.0116797, 0.0147706, 0.0206312, 0.0376797, 0.0738866", \
                        "0.0123800, 0.0142803, 0.0173838, 0.0216141, 0.0279630, 0.0451476, 0.0814413", \
                        "0.0150027, 0.0180194, 0.0229598, 0.0296944, 0.0397947, 0.0603020, 0.0966061", \
                        "0.0151287, 0.0197625, 0.0273132, 0.0375975, 0.0529947, 0.0840981, 0.127285", \
                        "0.00931558, 0.0161608, 0.0273000, 0.0424619, 0.0651325, 0.110776, 0.173566", \
                        "-0.00655323, 0.00299915, 0.0185555, 0.0397729, 0.0715581, 0.135559, 0.223193", \
                        "-0.0337280, -0.0213865, -0.00117998, 0.0265163, 0.0681758, 0.152358, 0.267568");
                }
                fall_transition ("olva_delay_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.00337317, 0.00426887, 0.00615256, 0.00984932, 0.0171924, 0.0393282, 0.0868509", \
                        "0.00651721, 0.00768282, 0.00966204, 0.0123517, 0.0182526, 0.0393326, 0.0868500", \
                        "0.0111645, 0.0130576, 0.0160892, 0.0202291, 0.0267410, 0.0432650, 0.0869498", \
                        "0.0188568, 0.0218155, 0.0264258, 0.0326183, 0.0418918, 0.0614144, 0.0962665", \
                        "0.0308362, 0.0352000, 0.0420533, 0.0511155, 0.0644566, 0.0916241, 0.130904", \
                        "0.0481478, 0.0541644, 0.0637142, 0.0764047, 0.0950170, 0.132236, 0.184495", \
                        "0.0699972, 0.0776785, 0.0900675, 0.106677, 0.131112, 0.179710, 0.246773");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("0.0183500, 0.0187258, 0.0193308, 0.0200198, 0.0207332, 0.0214305, 0.0217727", \
                        "0.0180612, 0.0182236, 0.0185373, 0.0189704, 0.0195956, 0.0205742, 0.0212903", \
                        "0.0181007, 0.0181674, 0.0183019, 0.0185157, 0.0188932, 0.0196856, 0.0205667", \
                        "0.0184738, 0.0184670, 0.0184778, 0.0185300, 0.0186720, 0.0191034, 0.0198053", \
                        "0.0194285, 0.0193374, 0.0192226, 0.0191130, 0.0190257, 0.0190574, 0.0193715", \
                        "0.0213601, 0.0211392, 0.0208448, 0.0205307, 0.0201782, 0.0197475, 0.0195659", \
                        "0.0243985, 0.0240147, 0.0234828, 0.0229004, 0.0222257, 0.0212708, 0.0205109");
                }
                fall_power ("olva_energy_7x7") {
                    index_1 ("0.0100000, 0.0300000, 0.0700000, 0.150000, 0.300000, 0.550000, 0.900000");
                    index_2 ("0.000500000, 0.00150000, 0.00350000, 0.00700000, 0.0140000, 0.0350000, 0.0800000");
                    values ("-0.00796827, -0.00750608, -0.00684941, -0.00625566, -0.00577081, -0.00540924, -0.00526694", \
                        "-0.00886544, -0.00853025, -0.00800279, -0.00734018, -0.00661832, -0.00587568, -0.00550383", \
                        "-0.00916323, -0.00899981, -0.00872031, -0.00826410, -0.00754957, -0.00654346, -0.00587210", \
                        "-0.00899659, -0.00896066, -0.00885986, -0.00865221, -0.00823260, -0.00731240, -0.00642723", \
                        "-0.00812962, -0.00820749, -0.00831468, -0.00835955, -0.00828168, -0.00781878, -0.00702102", \
                        "-0.00620439, -0.00644187, -0.00677316, -0.00711593, -0.00743446, -0.00759317, -0.00726672", \
                        "-0.00312461, -0.00351845, -0.00410421, -0.00478387, -0.00556079, -0.00645913, -0.00682008");
                }
            }
        }
    }
}
