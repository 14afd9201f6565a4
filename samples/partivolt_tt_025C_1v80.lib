/* partivolt_tt_025C_1v80: Partivolt's own cells at corner tt_025C_1v80 (kit section tt, 1.8 V, 25 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_tt_025C_1v80) {
  comment : "corner tt_025C_1v80 alias nominal section tt vdd 1.8 temperature 25 rc_corner nom reference_liberty sky130_fd_sc_hd__tt_025C_1v80.lib";
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
    index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
  }
  cell (INV_X1) {
    area : 3.7536;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002142511;
      rise_capacitance : 0.0021425;
      fall_capacitance : 0.002142511;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0230538, 0.02890261, 0.04324152, 0.06851523, 0.1239508, 0.2342275, 0.459916", \
            "0.03063852, 0.03666213, 0.05074244, 0.07596958, 0.1315112, 0.2419191, 0.4677102", \
            "0.0419624, 0.05117684, 0.06857449, 0.09355748, 0.1489212, 0.2593782, 0.4852808", \
            "0.05609976, 0.06959182, 0.09524273, 0.1285957, 0.1847605, 0.2948293, 0.5206452", \
            "0.07491059, 0.0936087, 0.1305178, 0.1795919, 0.2564447, 0.3691669, 0.5941425", \
            "0.101579, 0.1261448, 0.1760447, 0.2453858, 0.3572957, 0.5120919, 0.7434421", \
            "0.1203161, 0.1483931, 0.2057994, 0.2868838, 0.4210334, 0.6091547, 0.8741349", \
            "0.1435376, 0.1754373, 0.2410243, 0.3345293, 0.4926441, 0.7193424, 1.040009");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01747255, 0.02093072, 0.02928094, 0.04395305, 0.07621575, 0.1405121, 0.2721895", \
            "0.02287324, 0.02762805, 0.03669045, 0.05140301, 0.08373182, 0.1480788, 0.2797943", \
            "0.02983944, 0.03700638, 0.0506101, 0.06841159, 0.1007897, 0.1651577, 0.2969039", \
            "0.03704683, 0.04746573, 0.06744216, 0.0936593, 0.1349195, 0.1995721, 0.3312314", \
            "0.0431786, 0.05807068, 0.08684136, 0.1250748, 0.1855657, 0.2695598, 0.4022732", \
            "0.0441199, 0.06504478, 0.1056927, 0.1601326, 0.2473755, 0.3693031, 0.5423359", \
            "0.04008634, 0.0648475, 0.1132065, 0.1782248, 0.2829143, 0.4302565, 0.6397109", \
            "0.03085959, 0.05987998, 0.1170003, 0.1942115, 0.3190268, 0.495808, 0.7484092");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0168697, 0.02491701, 0.04533731, 0.08209321, 0.1637595, 0.3270899, 0.6619091", \
            "0.02084071, 0.02713563, 0.0455451, 0.082093, 0.1637607, 0.3270902, 0.66191", \
            "0.03195432, 0.03865326, 0.05277025, 0.08412957, 0.1637613, 0.3270891, 0.6619104", \
            "0.04786695, 0.05758216, 0.07573706, 0.1013349, 0.1691491, 0.3270902, 0.6619107", \
            "0.07150925, 0.08601717, 0.1132773, 0.1479256, 0.2058491, 0.3399163, 0.6619106", \
            "0.108545, 0.1280397, 0.1674468, 0.2194905, 0.2987613, 0.4148585, 0.6887867", \
            "0.1373986, 0.1592856, 0.2050504, 0.2682265, 0.3660681, 0.4984777, 0.7438014", \
            "0.1761629, 0.2002449, 0.2520104, 0.3264794, 0.4463585, 0.6072455, 0.8461584");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.009380564, 0.01307812, 0.02333819, 0.04234333, 0.08458424, 0.1690664, 0.3422545", \
            "0.01353166, 0.01666477, 0.02493832, 0.04247108, 0.08458162, 0.1690652, 0.3422521", \
            "0.02126367, 0.02583532, 0.03467011, 0.04839076, 0.08553371, 0.169063, 0.342253", \
            "0.03343039, 0.03999512, 0.05252201, 0.06919105, 0.09923003, 0.17195, 0.3422538", \
            "0.05397824, 0.06314274, 0.0808919, 0.1046193, 0.1427062, 0.2021966, 0.3492997", \
            "0.0893064, 0.1019072, 0.1264063, 0.1595369, 0.2133614, 0.2898283, 0.4113929", \
            "0.1173267, 0.1320762, 0.1609757, 0.2000677, 0.2640385, 0.3553953, 0.4888549", \
            "0.1549701, 0.17195, 0.2058393, 0.2518524, 0.3272211, 0.4359477, 0.5939956");
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 3.7536;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002142506;
      rise_capacitance : 0.002142494;
      fall_capacitance : 0.002142506;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002107767;
      rise_capacitance : 0.002107767;
      fall_capacitance : 0.002086678;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02426148, 0.03024337, 0.04472602, 0.07005427, 0.1254914, 0.2357432, 0.4613779", \
            "0.03182907, 0.03778268, 0.05209484, 0.07748038, 0.1330889, 0.2434917, 0.4692366", \
            "0.04342795, 0.05246807, 0.06970905, 0.09485167, 0.1504287, 0.2609656, 0.4868609", \
            "0.05778781, 0.07104326, 0.09645303, 0.1296875, 0.1859991, 0.2963069, 0.5222208", \
            "0.07626639, 0.09480758, 0.1315232, 0.1804994, 0.2573507, 0.3702778, 0.5955472", \
            "0.1008969, 0.1256548, 0.1757936, 0.245314, 0.3574842, 0.5125901, 0.7443107", \
            "0.1171548, 0.1457497, 0.2039016, 0.2855538, 0.4202775, 0.6090022, 0.8745048", \
            "0.1362829, 0.1691338, 0.2362089, 0.330975, 0.4902207, 0.7179772, 1.039628");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02419388, 0.02995522, 0.04386503, 0.06830951, 0.12206, 0.2291806, 0.4485628", \
            "0.03054621, 0.03649828, 0.05045206, 0.07502935, 0.1289271, 0.2361484, 0.4555959", \
            "0.03988645, 0.04863533, 0.06577155, 0.09057203, 0.144563, 0.2519059, 0.471445", \
            "0.05015531, 0.06268466, 0.0872929, 0.1204456, 0.176396, 0.2836759, 0.5032517", \
            "0.06080258, 0.07827553, 0.1130523, 0.1604467, 0.2371668, 0.3498711, 0.5690576", \
            "0.06923131, 0.09314088, 0.1409389, 0.2069572, 0.3154747, 0.4704936, 0.702185", \
            "0.07103285, 0.09903529, 0.1551419, 0.2328468, 0.36164, 0.5470357, 0.8168354", \
            "0.06949638, 0.1020733, 0.1676116, 0.2585991, 0.4101315, 0.6304276, 0.9518544");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01796867, 0.02612862, 0.04654467, 0.08329497, 0.1649639, 0.3282916, 0.6631107", \
            "0.0214481, 0.02791408, 0.04661051, 0.08329811, 0.1649641, 0.3282913, 0.6631114", \
            "0.03285456, 0.03921491, 0.0533965, 0.08504348, 0.1649628, 0.3282912, 0.6631117", \
            "0.04966002, 0.05892427, 0.07654603, 0.1019498, 0.1700241, 0.3282917, 0.6631118", \
            "0.07519057, 0.08901051, 0.1153177, 0.1491987, 0.206631, 0.3408065, 0.6631119", \
            "0.115475, 0.1342576, 0.1723195, 0.2229797, 0.3008733, 0.4160424, 0.6897748", \
            "0.1466734, 0.1680139, 0.212429, 0.2738865, 0.3697884, 0.5005951, 0.7450216", \
            "0.1882365, 0.2121016, 0.2627996, 0.3353638, 0.4526457, 0.6111792, 0.8482329");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0165228, 0.02372271, 0.04162676, 0.07382424, 0.1453581, 0.2884159, 0.581679", \
            "0.0192009, 0.02512811, 0.04171572, 0.07382465, 0.1453587, 0.2884162, 0.581678", \
            "0.02766806, 0.03423857, 0.04786218, 0.07562547, 0.1453574, 0.2884165, 0.5816777", \
            "0.04104144, 0.04967254, 0.06695509, 0.09169323, 0.1508612, 0.2884161, 0.5816791", \
            "0.06335719, 0.0750055, 0.09832357, 0.130633, 0.1863079, 0.3022843, 0.5816765", \
            "0.1012009, 0.1166779, 0.1477924, 0.1913871, 0.2644703, 0.3756599, 0.6116121", \
            "0.1309452, 0.1488525, 0.1848947, 0.2354659, 0.3208552, 0.4480056, 0.6669184", \
            "0.170615, 0.1911277, 0.2327897, 0.2912019, 0.3903892, 0.5378721, 0.7665741");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03091285, 0.03679754, 0.05107081, 0.07623571, 0.1315806, 0.2418057, 0.4674418", \
            "0.03855955, 0.044393, 0.05865737, 0.08387184, 0.1392993, 0.2495994, 0.4752977", \
            "0.05406599, 0.06142655, 0.07647104, 0.1015223, 0.1569042, 0.2672417, 0.493005", \
            "0.07411991, 0.0849005, 0.1069179, 0.1374016, 0.1927717, 0.3028585, 0.5285458", \
            "0.1001541, 0.1155574, 0.147616, 0.1924704, 0.2655713, 0.3771494, 0.6021599", \
            "0.1344959, 0.1553018, 0.1996208, 0.2636299, 0.3702263, 0.5211686, 0.7512655", \
            "0.1574195, 0.1814277, 0.2328648, 0.3082278, 0.4363206, 0.619809, 0.881645", \
            "0.1848103, 0.212372, 0.2715506, 0.358968, 0.5104254, 0.7316678, 1.048572");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02841453, 0.03411367, 0.0479178, 0.07227803, 0.1259701, 0.2330641, 0.4524444", \
            "0.03406804, 0.03987851, 0.0538038, 0.0783118, 0.1321395, 0.2393187, 0.4587484", \
            "0.04345139, 0.05080169, 0.06655574, 0.09151491, 0.1455849, 0.2529407, 0.472479", \
            "0.05490986, 0.06533519, 0.08620937, 0.1161011, 0.1722437, 0.2799669, 0.4997473", \
            "0.06637479, 0.08169521, 0.1119285, 0.153026, 0.222108, 0.3351068, 0.5555393", \
            "0.07421818, 0.0963381, 0.1398365, 0.1986652, 0.2940569, 0.4340405, 0.6662298", \
            "0.07532386, 0.1017065, 0.1537684, 0.2243029, 0.3386344, 0.5026297, 0.7581658", \
            "0.0731586, 0.1041997, 0.1658495, 0.2497781, 0.3861711, 0.5809153, 0.8712195");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02379563, 0.03196926, 0.05241633, 0.08921852, 0.1709845, 0.3344344, 0.6693886", \
            "0.02524256, 0.0326219, 0.05241469, 0.08921827, 0.1709846, 0.334434, 0.6693884", \
            "0.03538052, 0.04119782, 0.05728824, 0.09032997, 0.1709839, 0.3344343, 0.6693881", \
            "0.05299609, 0.06162608, 0.07872225, 0.1052512, 0.1752115, 0.3344339, 0.6693876", \
            "0.07981302, 0.09289752, 0.1181271, 0.1513816, 0.2097809, 0.3459767, 0.6693883", \
            "0.1188102, 0.137944, 0.1757542, 0.2256612, 0.3029655, 0.4191462, 0.695031", \
            "0.1469049, 0.1695855, 0.2151059, 0.2765062, 0.3718903, 0.5025743, 0.7492998", \
            "0.182892, 0.2093344, 0.2629523, 0.3369539, 0.4544263, 0.6129403, 0.8512434");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01657768, 0.02372733, 0.04162203, 0.07382469, 0.1453574, 0.2884157, 0.5816789", \
            "0.01769811, 0.02433913, 0.04166932, 0.0738212, 0.145358, 0.2884166, 0.581677", \
            "0.02341784, 0.02965283, 0.04491233, 0.07488245, 0.1453591, 0.2884153, 0.5816793", \
            "0.0347683, 0.0417698, 0.0575516, 0.08425979, 0.1487154, 0.2884213, 0.5816792", \
            "0.05530666, 0.06400169, 0.08279086, 0.1117869, 0.1706932, 0.2970397, 0.5818242", \
            "0.09167627, 0.1024036, 0.1258722, 0.1611946, 0.2266201, 0.3438487, 0.6005456", \
            "0.1201283, 0.1322009, 0.1588519, 0.1987868, 0.2711781, 0.3935556, 0.6347907", \
            "0.1566791, 0.1705116, 0.2012126, 0.2468935, 0.3283138, 0.4605834, 0.7006955");
        }
      }
    }
  }
  cell (BUF_X1) {
    area : 3.7536;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001701317;
      rise_capacitance : 0.001701242;
      fall_capacitance : 0.001701317;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04422193, 0.05163979, 0.06934171, 0.1003781, 0.1686185, 0.3046845, 0.5834424", \
            "0.05120717, 0.05856298, 0.07625007, 0.107363, 0.1757105, 0.3118403, 0.5906148", \
            "0.06341776, 0.07084203, 0.08854836, 0.1196739, 0.1881271, 0.3243638, 0.6032206", \
            "0.07843795, 0.08601546, 0.103762, 0.1350464, 0.2036289, 0.3399372, 0.618862", \
            "0.0963487, 0.1046106, 0.1226698, 0.1538188, 0.22251, 0.3591082, 0.6380746", \
            "0.1140714, 0.1243272, 0.1441682, 0.1757603, 0.2445273, 0.3811871, 0.6605435", \
            "0.121173, 0.1330398, 0.1550919, 0.1876127, 0.2568639, 0.3938316, 0.6732209", \
            "0.1249131, 0.1387006, 0.1640235, 0.1985812, 0.2687856, 0.4067428, 0.6864792");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.05043503, 0.05605061, 0.06805722, 0.0875615, 0.1293006, 0.2121869, 0.3819046", \
            "0.05812699, 0.06373975, 0.07577998, 0.09533415, 0.1371358, 0.2200883, 0.3898743", \
            "0.0745933, 0.08038809, 0.09263258, 0.1123203, 0.1542155, 0.2372642, 0.407161", \
            "0.09699293, 0.1034214, 0.1166501, 0.1372169, 0.1796486, 0.2627147, 0.4327107", \
            "0.1265342, 0.134129, 0.1487961, 0.1703828, 0.2135215, 0.2974843, 0.4675688", \
            "0.1650712, 0.1744538, 0.1918931, 0.2155404, 0.259921, 0.343789, 0.5146569", \
            "0.1907292, 0.2012287, 0.2207556, 0.2463519, 0.2921218, 0.3763158, 0.5469702", \
            "0.2214191, 0.2331917, 0.2552238, 0.2836875, 0.3318511, 0.4171208, 0.5877872");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01976638, 0.02965145, 0.05483846, 0.1005077, 0.2020797, 0.4052041, 0.8215972", \
            "0.01984331, 0.02968901, 0.05484977, 0.1005104, 0.2020776, 0.4052041, 0.821598", \
            "0.02079169, 0.03033636, 0.0551093, 0.1005388, 0.2020778, 0.405204, 0.8215978", \
            "0.02255114, 0.0315618, 0.0558297, 0.1010708, 0.2023255, 0.4052039, 0.8215982", \
            "0.02680512, 0.0348074, 0.05735402, 0.1016535, 0.2028683, 0.4056611, 0.8216426", \
            "0.03494769, 0.04249481, 0.06250164, 0.1041428, 0.2038136, 0.4063992, 0.8222281", \
            "0.04089997, 0.04902914, 0.06804523, 0.1075552, 0.2055483, 0.4073069, 0.8227015", \
            "0.04807099, 0.05737229, 0.07641919, 0.1135985, 0.2089433, 0.4096258, 0.8238852");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01416932, 0.01949155, 0.03245929, 0.05609953, 0.110045, 0.2194209, 0.4441646", \
            "0.01424393, 0.01954852, 0.03248935, 0.05610972, 0.110046, 0.2194211, 0.4441643", \
            "0.01528373, 0.02038757, 0.0329702, 0.0563156, 0.11009, 0.2194218, 0.4441625", \
            "0.01800265, 0.02311757, 0.03559425, 0.05848243, 0.1110855, 0.2195246, 0.4441649", \
            "0.02294278, 0.02795139, 0.03970236, 0.06147607, 0.1132886, 0.2211244, 0.4447363", \
            "0.02988729, 0.03559948, 0.04717425, 0.06736061, 0.1163637, 0.2225523, 0.446328", \
            "0.0345515, 0.04088747, 0.05306526, 0.07262358, 0.1196499, 0.2237829, 0.4468695", \
            "0.04027644, 0.04735368, 0.06071711, 0.08022777, 0.1252315, 0.2265565, 0.4475565");
        }
      }
    }
  }
}
