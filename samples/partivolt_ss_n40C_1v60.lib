/* partivolt_ss_n40C_1v60: Partivolt's own cells at corner ss_n40C_1v60 (kit section ss, 1.6 V, -40 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_ss_n40C_1v60) {
  comment : "corner ss_n40C_1v60 alias cold-low-supply section ss vdd 1.6 temperature -40 rc_corner max reference_liberty sky130_fd_sc_hd__ss_n40C_1v60.lib";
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
  nom_temperature : -40;
  nom_voltage : 1.6;
  operating_conditions (ss_n40C_1v60) {
    process : 1;
    temperature : -40;
    voltage : 1.6;
  }
  default_operating_conditions : ss_n40C_1v60;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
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
      capacitance : 0.001963337;
      rise_capacitance : 0.001961912;
      fall_capacitance : 0.001963337;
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
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03576452, 0.0454224, 0.06893852, 0.1104577, 0.2018632, 0.3839841, 0.7568011", \
            "0.04577423, 0.05531342, 0.07878564, 0.1204409, 0.2120836, 0.394481, 0.7676681", \
            "0.06920521, 0.07865427, 0.1018274, 0.1433812, 0.2351555, 0.4178183, 0.79138", \
            "0.1079193, 0.1224706, 0.1491943, 0.1902931, 0.2818334, 0.4645799, 0.8384084", \
            "0.1700777, 0.1932164, 0.235225, 0.2877026, 0.3790303, 0.5613376, 0.9351492", \
            "0.2673027, 0.3041379, 0.370466, 0.4522297, 0.5737497, 0.7564753, 1.129448", \
            "0.4249486, 0.4845701, 0.5912077, 0.7214542, 0.9124688, 1.160673, 1.536313");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02162775, 0.02587504, 0.03617207, 0.05440912, 0.094705, 0.1751247, 0.3399172", \
            "0.030382, 0.03499245, 0.04536537, 0.06367747, 0.1040556, 0.1845761, 0.3494085", \
            "0.04537198, 0.05248791, 0.0659179, 0.08459915, 0.1250306, 0.2056357, 0.3706618", \
            "0.0671547, 0.07804366, 0.09840906, 0.1246477, 0.1671462, 0.2477173, 0.4128063", \
            "0.09944631, 0.1163973, 0.1476376, 0.1873837, 0.2485658, 0.3345832, 0.4994588", \
            "0.1440642, 0.1710337, 0.2196979, 0.2803756, 0.3722413, 0.4962613, 0.6734732", \
            "0.2018343, 0.2466506, 0.3255696, 0.4213726, 0.5630293, 0.750535, 1.008375");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0268535, 0.0398324, 0.07237386, 0.1309035, 0.2610311, 0.5212561, 1.05473", \
            "0.02683127, 0.03985511, 0.0723693, 0.1309141, 0.2610231, 0.5212616, 1.054738", \
            "0.0320714, 0.04244007, 0.07243622, 0.130921, 0.2610337, 0.5212635, 1.054741", \
            "0.05034469, 0.05892224, 0.08152499, 0.1326491, 0.2610302, 0.5212639, 1.054739", \
            "0.08367091, 0.09578503, 0.1191193, 0.1567046, 0.2662835, 0.5212561, 1.054727", \
            "0.1420644, 0.1595517, 0.1922792, 0.2354987, 0.3174955, 0.5338089, 1.054732", \
            "0.2488463, 0.2752663, 0.3235648, 0.3853964, 0.4833733, 0.6448895, 1.083319");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01107513, 0.01617993, 0.02925385, 0.05280941, 0.1051476, 0.209846, 0.4244525", \
            "0.01345722, 0.01758058, 0.02946927, 0.05280928, 0.1051469, 0.2098439, 0.4245056", \
            "0.02114674, 0.02559286, 0.03488031, 0.05458484, 0.1051394, 0.2098533, 0.4244725", \
            "0.03369628, 0.03999434, 0.05215299, 0.06867652, 0.1102562, 0.2098285, 0.4245083", \
            "0.05567964, 0.06462924, 0.08173935, 0.1045481, 0.1417571, 0.2225505, 0.4244907", \
            "0.0944595, 0.1070114, 0.130938, 0.1627601, 0.2141402, 0.2881491, 0.4518453", \
            "0.1679203, 0.1857493, 0.2192124, 0.2636826, 0.3356635, 0.4388782, 0.5910045");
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
      capacitance : 0.001963706;
      rise_capacitance : 0.001961813;
      fall_capacitance : 0.001963706;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001911412;
      rise_capacitance : 0.001911412;
      fall_capacitance : 0.001893919;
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
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03770113, 0.04751568, 0.07116194, 0.11274, 0.2041613, 0.3862826, 0.7591163", \
            "0.04744214, 0.05716505, 0.0809176, 0.1227265, 0.2144313, 0.3968435, 0.7700229", \
            "0.07073873, 0.08016695, 0.1036396, 0.1454859, 0.237471, 0.4202046, 0.7937691", \
            "0.1101377, 0.124309, 0.1506553, 0.1920417, 0.2839465, 0.4669069, 0.8408072", \
            "0.1734899, 0.1959398, 0.2372234, 0.2892541, 0.3807675, 0.5634389, 0.9374821", \
            "0.2726671, 0.3083437, 0.37342, 0.4543687, 0.5753237, 0.7582083, 1.131552", \
            "0.4336037, 0.4912818, 0.5958078, 0.7246629, 0.9146561, 1.162272, 1.538039");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03094161, 0.03820014, 0.05584309, 0.08715073, 0.1563538, 0.2945213, 0.5776373", \
            "0.03914102, 0.04647511, 0.06428396, 0.09573569, 0.1650726, 0.303356, 0.5865302", \
            "0.056474, 0.06537431, 0.08358342, 0.1151637, 0.1846621, 0.3230909, 0.6064753", \
            "0.08158975, 0.09475585, 0.120233, 0.154501, 0.2240112, 0.3625349, 0.6460533", \
            "0.1182628, 0.1381641, 0.1761029, 0.2260137, 0.3056397, 0.443914, 0.7274029", \
            "0.168423, 0.1991058, 0.2565323, 0.330618, 0.4463256, 0.6079358, 0.8906461", \
            "0.233551, 0.2827472, 0.3729098, 0.4865195, 0.6599623, 0.8965695, 1.232619");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02884482, 0.04181269, 0.07435785, 0.1328885, 0.2630199, 0.5232484, 1.056722", \
            "0.02880677, 0.04184023, 0.07435425, 0.1329007, 0.2630159, 0.5232427, 1.056702", \
            "0.03345996, 0.04403046, 0.07435181, 0.1329044, 0.263016, 0.5232382, 1.056707", \
            "0.05182981, 0.06000955, 0.08291613, 0.1343953, 0.2630197, 0.5232347, 1.056719", \
            "0.08587316, 0.0975015, 0.120266, 0.1579577, 0.2679547, 0.5232494, 1.056711", \
            "0.1454929, 0.1622012, 0.1940706, 0.2367058, 0.3186968, 0.5354333, 1.056706", \
            "0.2543701, 0.2795046, 0.326416, 0.3873193, 0.4845633, 0.6460391, 1.084936");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02093821, 0.02991698, 0.05242228, 0.09286598, 0.1827264, 0.3624158, 0.7307619", \
            "0.02138911, 0.02991903, 0.05243765, 0.0928503, 0.1827266, 0.3624173, 0.7307715", \
            "0.02840409, 0.0350317, 0.05405674, 0.09286761, 0.1827236, 0.3624125, 0.7307633", \
            "0.0422656, 0.05084693, 0.06834366, 0.09988903, 0.1830069, 0.3624194, 0.7307481", \
            "0.06679671, 0.07838848, 0.1013683, 0.1338161, 0.2008751, 0.3639189, 0.7307724", \
            "0.1090161, 0.1250669, 0.1563265, 0.199075, 0.2715942, 0.4033028, 0.7345594", \
            "0.1864999, 0.209174, 0.2526729, 0.311353, 0.4082451, 0.5534564, 0.8203133");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04806996, 0.05763867, 0.08102367, 0.1224938, 0.2139508, 0.3961974, 0.7691872", \
            "0.05802202, 0.06763218, 0.09112128, 0.132719, 0.2243257, 0.406779, 0.7800778", \
            "0.08125228, 0.09079778, 0.1142593, 0.1559205, 0.2476795, 0.4303099, 0.8039025", \
            "0.1262503, 0.1376871, 0.1614386, 0.2028984, 0.2946182, 0.4773483, 0.8511353", \
            "0.1998103, 0.2177009, 0.2531732, 0.3007625, 0.3918823, 0.5743709, 0.9481638", \
            "0.3153104, 0.3434778, 0.3990318, 0.4727253, 0.5876248, 0.7695792, 1.142721", \
            "0.5034553, 0.5486615, 0.6374421, 0.7543414, 0.9343872, 1.175302, 1.549663");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03620348, 0.04334514, 0.06089586, 0.09210411, 0.1612392, 0.2993749, 0.582368", \
            "0.04437861, 0.05160712, 0.06928394, 0.1006527, 0.1699655, 0.3082895, 0.5915656", \
            "0.06124454, 0.06925709, 0.08725928, 0.1187961, 0.1882502, 0.3266715, 0.6101332", \
            "0.08858598, 0.09911908, 0.1211436, 0.1546624, 0.2244388, 0.3630801, 0.646686", \
            "0.1316346, 0.1472755, 0.1782638, 0.2213298, 0.2982796, 0.4375859, 0.7215688", \
            "0.19492, 0.2193412, 0.2664046, 0.3286111, 0.4293528, 0.5852293, 0.870773", \
            "0.2865442, 0.3267022, 0.402094, 0.4985745, 0.6472089, 0.8546538, 1.177793");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03614118, 0.04922496, 0.08184556, 0.1405211, 0.2708466, 0.5312894, 1.065006", \
            "0.03618447, 0.04922196, 0.08183576, 0.140536, 0.2708379, 0.5313004, 1.064985", \
            "0.03759831, 0.04972781, 0.08184908, 0.1405317, 0.2708488, 0.5313042, 1.064993", \
            "0.05153848, 0.06074184, 0.08716707, 0.1411669, 0.2708416, 0.5313006, 1.065006", \
            "0.08350348, 0.0957181, 0.1193329, 0.1608802, 0.2745011, 0.5312852, 1.064988", \
            "0.1391441, 0.1571874, 0.1909743, 0.23518, 0.3212516, 0.5419592, 1.064985", \
            "0.240563, 0.2684251, 0.3191785, 0.383103, 0.4827918, 0.6483714, 1.091526");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02093836, 0.02994255, 0.05242758, 0.09287634, 0.1827265, 0.3624165, 0.7307706", \
            "0.0210302, 0.0299595, 0.05241824, 0.09287416, 0.1827265, 0.362415, 0.7307787", \
            "0.02439303, 0.03224436, 0.05321903, 0.09288385, 0.1827069, 0.3624128, 0.7307614", \
            "0.03357382, 0.04182449, 0.06102462, 0.0967548, 0.1830029, 0.3624193, 0.730755", \
            "0.05169157, 0.06166676, 0.08294343, 0.1171667, 0.1934746, 0.3636969, 0.7307688", \
            "0.08378389, 0.09715703, 0.1240161, 0.1628586, 0.2379054, 0.3875627, 0.7340233", \
            "0.1433839, 0.1620296, 0.1986379, 0.2487732, 0.3355966, 0.4840827, 0.7869276");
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
      capacitance : 0.001557675;
      rise_capacitance : 0.001556556;
      fall_capacitance : 0.001557675;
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
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.06568799, 0.07824937, 0.108602, 0.162153, 0.2802389, 0.5160856, 0.9993741", \
            "0.07466533, 0.0871674, 0.1175531, 0.1712412, 0.2895504, 0.5255163, 1.00886", \
            "0.09468437, 0.1071071, 0.1374586, 0.191255, 0.3097358, 0.5458243, 1.028986", \
            "0.126934, 0.1394341, 0.169824, 0.2236066, 0.342219, 0.578501, 1.062204", \
            "0.1771386, 0.1896689, 0.2200142, 0.2740051, 0.3927671, 0.6291449, 1.113004", \
            "0.2528865, 0.2658742, 0.2962035, 0.3499291, 0.4687985, 0.7055434, 1.189444", \
            "0.3673253, 0.3824282, 0.4138753, 0.467318, 0.5857572, 0.8223955, 1.306817");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.07954336, 0.0868345, 0.102403, 0.1276282, 0.1814176, 0.2881348, 0.5066175", \
            "0.08941236, 0.09671034, 0.1123043, 0.1375681, 0.1914297, 0.298285, 0.5169005", \
            "0.1125961, 0.1199002, 0.1355584, 0.1609007, 0.2148621, 0.3218926, 0.5410207", \
            "0.1594276, 0.1668344, 0.1826483, 0.2081203, 0.2621793, 0.3692953, 0.5884495", \
            "0.2402616, 0.2485629, 0.2656879, 0.2922749, 0.3469273, 0.4540721, 0.6734603", \
            "0.3673611, 0.3775195, 0.3969915, 0.4253276, 0.4812593, 0.5894388, 0.808935", \
            "0.5727009, 0.5864974, 0.6117639, 0.6448162, 0.703764, 0.8121954, 1.032342");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03216418, 0.04884194, 0.09079592, 0.1664234, 0.3344815, 0.6706194, 1.359657", \
            "0.03216387, 0.04884556, 0.09077658, 0.1664237, 0.3344809, 0.6706196, 1.359695", \
            "0.03223074, 0.04886796, 0.09079564, 0.1664133, 0.3344818, 0.6706215, 1.359681", \
            "0.03308101, 0.04950872, 0.09110089, 0.1664488, 0.3344912, 0.6706196, 1.359692", \
            "0.03457408, 0.05045263, 0.09174202, 0.1671346, 0.3348422, 0.6706225, 1.359695", \
            "0.0387436, 0.0531948, 0.09277103, 0.1675522, 0.3355623, 0.6712326, 1.359746", \
            "0.05003173, 0.06215446, 0.09721235, 0.1689276, 0.3358774, 0.6719905, 1.360569");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01925571, 0.02604592, 0.04253511, 0.07239685, 0.1405496, 0.2791448, 0.5641853", \
            "0.01921345, 0.02607447, 0.04255711, 0.07239631, 0.1405481, 0.2791336, 0.5642172", \
            "0.01936081, 0.02616133, 0.04261541, 0.07242555, 0.1405624, 0.2791282, 0.5642174", \
            "0.01993672, 0.02661304, 0.04288588, 0.07254227, 0.1405793, 0.2791549, 0.5642111", \
            "0.02395749, 0.03053389, 0.04645152, 0.07528349, 0.1417631, 0.2792538, 0.5642013", \
            "0.03218811, 0.03854462, 0.05337601, 0.08061483, 0.1454403, 0.2815625, 0.5650208", \
            "0.04750315, 0.05489322, 0.06975045, 0.0941747, 0.1531942, 0.284913, 0.5676402");
        }
      }
    }
  }
}
