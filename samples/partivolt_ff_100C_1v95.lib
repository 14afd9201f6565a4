/* partivolt_ff_100C_1v95: Partivolt's own cells at corner ff_100C_1v95 (kit section ff, 1.95 V, 100 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_ff_100C_1v95) {
  comment : "corner ff_100C_1v95 alias hot-high-supply section ff vdd 1.95 temperature 100 rc_corner min reference_liberty sky130_fd_sc_hd__ff_100C_1v95.lib";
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
  nom_temperature : 100;
  nom_voltage : 1.95;
  operating_conditions (ff_100C_1v95) {
    process : 1;
    temperature : 100;
    voltage : 1.95;
  }
  default_operating_conditions : ff_100C_1v95;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
      capacitance : 0.002279195;
      rise_capacitance : 0.002279195;
      fall_capacitance : 0.002279144;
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
          values ("0.0180217, 0.0225135, 0.03376746, 0.05381899, 0.09788227, 0.1855143, 0.3648115", \
            "0.02207451, 0.02802688, 0.03966351, 0.05940134, 0.103336, 0.1909668, 0.3702967", \
            "0.02751483, 0.03537299, 0.05131352, 0.07333451, 0.1165363, 0.2037491, 0.3828872", \
            "0.03523428, 0.04503928, 0.06544342, 0.094964, 0.1449429, 0.2308191, 0.4089672", \
            "0.04673368, 0.05927204, 0.08497938, 0.1225132, 0.1890291, 0.2895866, 0.4652595", \
            "0.06364581, 0.07971201, 0.1127204, 0.1601375, 0.2442294, 0.3771777, 0.5832706", \
            "0.07588382, 0.09393655, 0.131495, 0.1854727, 0.2802012, 0.4306966, 0.6699433", \
            "0.09163765, 0.1115793, 0.153938, 0.2153551, 0.3225239, 0.4913862, 0.7650588");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01458265, 0.01781023, 0.02499004, 0.03768547, 0.06559686, 0.1211785, 0.2349701", \
            "0.01748309, 0.02207274, 0.03101979, 0.04377989, 0.07166367, 0.1272544, 0.2410637", \
            "0.02076388, 0.02711932, 0.03965935, 0.0568185, 0.08575947, 0.1411499, 0.2548713", \
            "0.02323486, 0.03187357, 0.04897345, 0.07249126, 0.1115693, 0.1697519, 0.2829147", \
            "0.02311624, 0.03468887, 0.05783489, 0.08990776, 0.1433665, 0.2222016, 0.3421152", \
            "0.01684839, 0.03186641, 0.0624689, 0.1055143, 0.1779777, 0.2851294, 0.4468803", \
            "0.009182838, 0.02611848, 0.06110752, 0.1108484, 0.195256, 0.3206731, 0.5100597", \
            "-0.003014492, 0.01580854, 0.05538566, 0.1123845, 0.2100281, 0.3561284, 0.577244");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01495461, 0.02055481, 0.03641202, 0.06600264, 0.1317483, 0.2632302, 0.5327636", \
            "0.02093577, 0.02534595, 0.03864354, 0.06611319, 0.1317471, 0.2632284, 0.532764", \
            "0.02846794, 0.03571194, 0.04973755, 0.07296485, 0.1326288, 0.2632303, 0.5327641", \
            "0.04086502, 0.04965766, 0.06854294, 0.09538223, 0.1471431, 0.2656873, 0.5327628", \
            "0.06459116, 0.07465242, 0.09704322, 0.1316764, 0.1923477, 0.2964981, 0.5385199", \
            "0.1094971, 0.1210013, 0.1469573, 0.1876798, 0.2649601, 0.3863247, 0.6006429", \
            "0.1476986, 0.1595751, 0.1875518, 0.231619, 0.3160688, 0.4549622, 0.6753431", \
            "0.2016246, 0.2132089, 0.2427028, 0.2904835, 0.3817363, 0.5366508, 0.7866966");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.009126694, 0.01205586, 0.02050378, 0.03718986, 0.07455593, 0.1492972, 0.3025119", \
            "0.01351406, 0.01688223, 0.02379043, 0.03819882, 0.07455572, 0.1492973, 0.3025138", \
            "0.02146217, 0.02588075, 0.03472909, 0.04736664, 0.07794448, 0.1492973, 0.3025153", \
            "0.03542965, 0.04132383, 0.05284671, 0.06903505, 0.0974867, 0.1576049, 0.3025357", \
            "0.06115537, 0.06907983, 0.08457099, 0.1057959, 0.1420898, 0.1990968, 0.3210752", \
            "0.1089046, 0.1191271, 0.1398769, 0.1684014, 0.2159272, 0.2882688, 0.404959", \
            "0.1490315, 0.1602609, 0.1840314, 0.2173179, 0.2726211, 0.3553594, 0.4869593", \
            "0.2050804, 0.2168991, 0.2434681, 0.2819721, 0.3464066, 0.4417758, 0.5904909");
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
      capacitance : 0.002279046;
      rise_capacitance : 0.002279046;
      fall_capacitance : 0.002279031;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002253026;
      rise_capacitance : 0.002253026;
      fall_capacitance : 0.002233351;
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
          values ("0.0189286, 0.0235558, 0.03495842, 0.05506121, 0.09909597, 0.1866131, 0.365648", \
            "0.02300043, 0.02893723, 0.04060785, 0.06052433, 0.1045394, 0.1921212, 0.3712377", \
            "0.02781527, 0.03574885, 0.05182792, 0.07396665, 0.11745, 0.204796, 0.3838697", \
            "0.03354128, 0.04369007, 0.06456603, 0.09453771, 0.1450066, 0.2312853, 0.4096686", \
            "0.03976454, 0.0531219, 0.08017049, 0.1189026, 0.1866624, 0.2884052, 0.4647897", \
            "0.04450832, 0.06207632, 0.09775402, 0.1481117, 0.235297, 0.3709162, 0.5796174", \
            "0.04546327, 0.06550956, 0.1066335, 0.1647669, 0.2644412, 0.4190446, 0.6622579", \
            "0.04472853, 0.06727593, 0.1142926, 0.1812782, 0.2957197, 0.4712121, 0.7506217");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02053598, 0.02545379, 0.03744492, 0.05855162, 0.1048771, 0.197079, 0.3858159", \
            "0.024997, 0.03082906, 0.04286073, 0.06393912, 0.1103272, 0.2026012, 0.3913941", \
            "0.03081718, 0.03862689, 0.05456806, 0.07703417, 0.1231092, 0.215291, 0.4040692", \
            "0.03803117, 0.04831942, 0.0692347, 0.09904099, 0.1502173, 0.2415381, 0.4298734", \
            "0.04686654, 0.06044332, 0.08807696, 0.1272765, 0.194862, 0.2981891, 0.4845112", \
            "0.05717201, 0.07476057, 0.1109195, 0.1624707, 0.2510799, 0.386546, 0.5986296", \
            "0.06319936, 0.0831074, 0.1244089, 0.1836401, 0.2857034, 0.4413333, 0.6854109", \
            "0.06975844, 0.09203113, 0.1388289, 0.2065099, 0.3236619, 0.5023858, 0.7817289");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01538743, 0.02115953, 0.03727961, 0.0668639, 0.1326021, 0.2640739, 0.5335874", \
            "0.02131455, 0.02571729, 0.0391638, 0.06688693, 0.1326022, 0.2640723, 0.5335861", \
            "0.03006592, 0.03696836, 0.0504468, 0.07356508, 0.1333723, 0.2640735, 0.5335858", \
            "0.04443649, 0.0529425, 0.07108433, 0.09706896, 0.1481296, 0.2664874, 0.5335878", \
            "0.07124214, 0.08155977, 0.1036223, 0.1370726, 0.1959161, 0.2983868, 0.5394953", \
            "0.1201934, 0.1329928, 0.1603255, 0.2009534, 0.2758433, 0.3936942, 0.6043241", \
            "0.1608237, 0.1747577, 0.2054498, 0.250928, 0.3337913, 0.4682676, 0.6832928", \
            "0.2173539, 0.2318746, 0.2657362, 0.316944, 0.408782, 0.5591594, 0.802072");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01479364, 0.02077571, 0.03669488, 0.0653195, 0.1289198, 0.2561159, 0.5168665", \
            "0.01917663, 0.02394605, 0.03767305, 0.06531735, 0.1289197, 0.2561167, 0.5168672", \
            "0.02699248, 0.03338802, 0.04675475, 0.0699251, 0.1291472, 0.2561168, 0.5168672", \
            "0.04180408, 0.04943034, 0.06537297, 0.08990068, 0.140401, 0.2572105, 0.5168657", \
            "0.06952671, 0.07936732, 0.09918894, 0.127934, 0.1818807, 0.2823777, 0.519905", \
            "0.1202351, 0.1329878, 0.1589036, 0.1953149, 0.2591957, 0.3660349, 0.5717279", \
            "0.1622838, 0.1765363, 0.2062687, 0.2482064, 0.3201697, 0.4358888, 0.6407133", \
            "0.2205643, 0.2359636, 0.2695294, 0.31782, 0.40002, 0.5277482, 0.7462684");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02385923, 0.02848838, 0.03977247, 0.05972108, 0.1036248, 0.1910669, 0.3700614", \
            "0.02949864, 0.03443022, 0.04549815, 0.06531809, 0.1091683, 0.1966228, 0.3756581", \
            "0.03726727, 0.04397647, 0.05822767, 0.07891953, 0.122267, 0.2094327, 0.3883659", \
            "0.04704973, 0.05555296, 0.07410666, 0.10186, 0.1501225, 0.2361572, 0.4143223", \
            "0.06082498, 0.07161727, 0.0949711, 0.1304509, 0.1948644, 0.293934, 0.4697668", \
            "0.07966706, 0.09366463, 0.1236366, 0.1683319, 0.249667, 0.3805182, 0.5856594", \
            "0.09215443, 0.1081804, 0.142503, 0.1933926, 0.2848817, 0.4326886, 0.6706488", \
            "0.1069853, 0.1252146, 0.1644106, 0.2224905, 0.3259404, 0.4914311, 0.763002");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02357108, 0.02852648, 0.04052622, 0.06161044, 0.1079039, 0.200086, 0.3888192", \
            "0.027035, 0.03255904, 0.04472433, 0.06590823, 0.1123395, 0.2046239, 0.3934216", \
            "0.03178373, 0.0387017, 0.05326935, 0.07575953, 0.1222921, 0.214699, 0.4035882", \
            "0.03683524, 0.04618287, 0.06507833, 0.09218188, 0.1425753, 0.2350662, 0.4239879", \
            "0.04131943, 0.05385906, 0.07931565, 0.1150706, 0.176561, 0.2773219, 0.4664109", \
            "0.04355083, 0.05992662, 0.09357373, 0.1412727, 0.2223212, 0.3455729, 0.5516835", \
            "0.04234032, 0.06108461, 0.09983195, 0.1550159, 0.2490764, 0.3906633, 0.6165422", \
            "0.03823734, 0.05954135, 0.1039549, 0.1675568, 0.2763651, 0.4400139, 0.694059");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01994108, 0.02618881, 0.04262899, 0.07225215, 0.1380688, 0.2696433, 0.5392735", \
            "0.02427209, 0.02950723, 0.04388354, 0.07225922, 0.1380676, 0.2696428, 0.5392745", \
            "0.03445153, 0.04086297, 0.05380361, 0.07798293, 0.1386582, 0.2696428, 0.5392746", \
            "0.04854373, 0.05700835, 0.0747752, 0.1002208, 0.1524809, 0.2718121, 0.5392737", \
            "0.07283836, 0.0835109, 0.1061802, 0.1398948, 0.1987459, 0.302619, 0.5448852", \
            "0.1159056, 0.1297391, 0.1582213, 0.2002121, 0.27656, 0.3954637, 0.6083188", \
            "0.1506551, 0.1666237, 0.1991825, 0.2462262, 0.3315009, 0.4680476, 0.6855377", \
            "0.1978327, 0.2160959, 0.2534161, 0.3066677, 0.4013448, 0.5552091, 0.8014089");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01455405, 0.02081951, 0.03669689, 0.06531758, 0.1289179, 0.2561168, 0.516865", \
            "0.0171142, 0.02250706, 0.03727249, 0.06532478, 0.1289195, 0.2561169, 0.5168665", \
            "0.02416819, 0.02961771, 0.04292542, 0.06810791, 0.1291977, 0.2561165, 0.5168671", \
            "0.03833019, 0.04416681, 0.05776213, 0.08142584, 0.1359863, 0.257135, 0.5168668", \
            "0.06474849, 0.07173512, 0.08743973, 0.1124612, 0.1645344, 0.2724183, 0.5194179", \
            "0.1102198, 0.1192832, 0.1394557, 0.1699574, 0.2269625, 0.3308205, 0.5510506", \
            "0.1462969, 0.1565207, 0.1797463, 0.2147386, 0.2779128, 0.3855097, 0.5973396", \
            "0.1950276, 0.2062397, 0.2326342, 0.2729721, 0.3445916, 0.4606003, 0.6736481");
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
      capacitance : 0.001813392;
      rise_capacitance : 0.001813392;
      fall_capacitance : 0.001813369;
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
          values ("0.03488056, 0.04052865, 0.05385291, 0.07714642, 0.1283052, 0.230231, 0.4389828", \
            "0.03992877, 0.04551513, 0.05876105, 0.08206446, 0.1332831, 0.235259, 0.4440369", \
            "0.04687941, 0.05266517, 0.06604651, 0.08940597, 0.1406159, 0.24263, 0.4514424", \
            "0.0547007, 0.06104736, 0.07482281, 0.09830213, 0.1497747, 0.251768, 0.4605808", \
            "0.06186386, 0.06956837, 0.08494211, 0.1092302, 0.1614154, 0.2639753, 0.4728204", \
            "0.06537273, 0.07465183, 0.09352676, 0.1205331, 0.1748277, 0.2799707, 0.4902823", \
            "0.0642341, 0.07439952, 0.09542764, 0.1254286, 0.1818278, 0.2892971, 0.502396", \
            "0.05971509, 0.0709161, 0.0941698, 0.127971, 0.1882744, 0.2987022, 0.5160544");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03820856, 0.04302825, 0.05337918, 0.07023112, 0.1063844, 0.1782357, 0.3253612", \
            "0.04394745, 0.04878047, 0.05917719, 0.07607877, 0.1122858, 0.1841983, 0.3313766", \
            "0.05263335, 0.05783363, 0.06883778, 0.08616683, 0.1224264, 0.1943662, 0.3416307", \
            "0.0640189, 0.06959105, 0.08117495, 0.09904292, 0.135959, 0.2081245, 0.3554124", \
            "0.08066936, 0.08704784, 0.09988104, 0.1189126, 0.1563612, 0.2287936, 0.3765538", \
            "0.1039735, 0.1117461, 0.127151, 0.1490793, 0.1898461, 0.2638326, 0.4116296", \
            "0.1196387, 0.1283678, 0.1456921, 0.170013, 0.2139814, 0.2911893, 0.4402267", \
            "0.1384377, 0.1482778, 0.1679017, 0.195319, 0.2435328, 0.3257178, 0.4789981");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01566215, 0.02310419, 0.04229239, 0.07737971, 0.1556094, 0.3120862, 0.6328493", \
            "0.01615499, 0.02337311, 0.04236922, 0.07738923, 0.1556085, 0.3120857, 0.63285", \
            "0.01776616, 0.02468543, 0.04319492, 0.0777468, 0.1556324, 0.3120847, 0.63285", \
            "0.0210817, 0.02757445, 0.04501367, 0.07888655, 0.1563066, 0.3122779, 0.63285", \
            "0.0266674, 0.03362021, 0.05018606, 0.08249467, 0.158757, 0.3136732, 0.6332298", \
            "0.03486584, 0.04333363, 0.06106253, 0.09194275, 0.1660354, 0.319789, 0.636562", \
            "0.04120816, 0.0502468, 0.0697553, 0.1007998, 0.1733088, 0.3264025, 0.6419955", \
            "0.04982787, 0.05922486, 0.08060305, 0.1132897, 0.1846628, 0.3359667, 0.6514756");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01234146, 0.01707794, 0.02864857, 0.04985436, 0.09841189, 0.196837, 0.3990113", \
            "0.01270536, 0.01737781, 0.0288152, 0.04993112, 0.09842567, 0.1968371, 0.3990111", \
            "0.01454811, 0.01926715, 0.03055363, 0.05098645, 0.09868213, 0.1968511, 0.3990114", \
            "0.01703871, 0.02166628, 0.03271267, 0.05291237, 0.1001749, 0.1974762, 0.3990188", \
            "0.02188479, 0.02658996, 0.03737619, 0.05661926, 0.1021365, 0.1987946, 0.3999173", \
            "0.03074467, 0.03607462, 0.04741695, 0.06661006, 0.1102624, 0.202877, 0.4016498", \
            "0.03769246, 0.04360521, 0.05576847, 0.07542886, 0.1191486, 0.2100387, 0.4047817", \
            "0.04682276, 0.05349324, 0.06692915, 0.08750891, 0.1318404, 0.2224675, 0.4131499");
        }
      }
    }
  }
}
