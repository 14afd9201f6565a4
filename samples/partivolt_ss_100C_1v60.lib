/* partivolt_ss_100C_1v60: Partivolt's own cells at corner ss_100C_1v60 (kit section ss, 1.6 V, 100 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_ss_100C_1v60) {
  comment : "corner ss_100C_1v60 alias hot-low-supply section ss vdd 1.6 temperature 100 rc_corner max reference_liberty sky130_fd_sc_hd__ss_100C_1v60.lib";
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
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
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
      capacitance : 0.002102353;
      rise_capacitance : 0.002101941;
      fall_capacitance : 0.002102353;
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
          values ("0.02895361, 0.0364857, 0.05474207, 0.0868809, 0.1575733, 0.298456, 0.5869704", \
            "0.03690115, 0.04426497, 0.06246955, 0.09471578, 0.1655735, 0.3065857, 0.5952003", \
            "0.05149096, 0.06159555, 0.0807348, 0.112827, 0.1837538, 0.3249152, 0.6136605", \
            "0.06884492, 0.08434655, 0.1132478, 0.1501381, 0.2207094, 0.3618219, 0.6506473", \
            "0.08849664, 0.1116837, 0.1556776, 0.2120501, 0.2980256, 0.4385262, 0.727063", \
            "0.1085808, 0.1411976, 0.205189, 0.289638, 0.4196151, 0.5935684, 0.8811849", \
            "0.1185054, 0.1566953, 0.2327386, 0.3351783, 0.4953703, 0.7104084, 1.015483", \
            "0.1271537, 0.1714301, 0.2605035, 0.3827285, 0.5778274, 0.842627, 1.204012");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02419293, 0.02946295, 0.04213238, 0.06440048, 0.1134179, 0.2111582, 0.4113553", \
            "0.03220963, 0.03757034, 0.05032981, 0.07273052, 0.1218732, 0.2196974, 0.4199614", \
            "0.04555816, 0.05372101, 0.06920492, 0.09170863, 0.1409737, 0.2389097, 0.4392572", \
            "0.06331983, 0.07553882, 0.09876454, 0.128986, 0.1795081, 0.2774666, 0.4778738", \
            "0.08745464, 0.1055658, 0.1401587, 0.1852994, 0.2556196, 0.3572628, 0.5574959", \
            "0.119097, 0.1454224, 0.1960015, 0.2624699, 0.3663951, 0.5087222, 0.7176587", \
            "0.1391602, 0.1708739, 0.2320596, 0.312826, 0.4396321, 0.613521, 0.8567384", \
            "0.1618259, 0.1997162, 0.2731865, 0.3706577, 0.5244366, 0.7360115, 1.031617");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02257381, 0.03296847, 0.0589757, 0.1057907, 0.2098112, 0.4178572, 0.8443392", \
            "0.02444052, 0.03353008, 0.05897275, 0.1057919, 0.2098141, 0.4178566, 0.8443389", \
            "0.03629592, 0.04270767, 0.06285772, 0.1059951, 0.2098116, 0.417856, 0.8443421", \
            "0.05565385, 0.06568432, 0.08446455, 0.1181964, 0.2110903, 0.4178571, 0.8443418", \
            "0.08571072, 0.101317, 0.1297084, 0.1659846, 0.2388546, 0.4218357, 0.844342", \
            "0.1293932, 0.1532126, 0.1975432, 0.2524643, 0.3353592, 0.4803186, 0.8532993", \
            "0.1604019, 0.1890938, 0.2440497, 0.3132895, 0.4156235, 0.5584809, 0.8920395", \
            "0.1995137, 0.2332335, 0.2996883, 0.3859802, 0.5139617, 0.6821977, 0.9779017");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01383037, 0.02029936, 0.03656825, 0.06587143, 0.1309739, 0.2612051, 0.528189", \
            "0.01597557, 0.02132677, 0.03658428, 0.06587146, 0.1309808, 0.26121, 0.5281886", \
            "0.02477105, 0.03004524, 0.04171595, 0.06708559, 0.130981, 0.2612066, 0.528188", \
            "0.03893037, 0.0464295, 0.06087199, 0.0813041, 0.1350795, 0.2612091, 0.5281858", \
            "0.06231758, 0.07319194, 0.09386429, 0.1212713, 0.1670603, 0.2719769, 0.5281885", \
            "0.1007491, 0.116423, 0.146146, 0.1852073, 0.2475439, 0.3388988, 0.5517431", \
            "0.1300081, 0.1489439, 0.1848298, 0.2318873, 0.30658, 0.4127246, 0.6009036", \
            "0.1678776, 0.1906697, 0.233923, 0.290502, 0.3800269, 0.5060921, 0.693927");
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
      capacitance : 0.002102337;
      rise_capacitance : 0.002101912;
      fall_capacitance : 0.002102337;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0020709;
      rise_capacitance : 0.0020709;
      fall_capacitance : 0.002044972;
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
          values ("0.03062535, 0.03824122, 0.0565537, 0.08868405, 0.1593048, 0.3000059, 0.5881078", \
            "0.03839127, 0.04590968, 0.06428414, 0.09659922, 0.1674359, 0.3083092, 0.5965459", \
            "0.05338765, 0.06328605, 0.08233736, 0.1146371, 0.1856664, 0.3267896, 0.6152677", \
            "0.07128535, 0.08644618, 0.1150005, 0.151661, 0.222505, 0.3637315, 0.6524756", \
            "0.09137241, 0.1141361, 0.1576524, 0.2137356, 0.29949, 0.4402642, 0.7289375", \
            "0.1108788, 0.1432205, 0.2068667, 0.2910914, 0.4209699, 0.5948713, 0.882811", \
            "0.1195119, 0.157654, 0.2336463, 0.336067, 0.4963408, 0.7115229, 1.016813", \
            "0.1256506, 0.1702349, 0.2597933, 0.3824182, 0.5779612, 0.8432224, 1.204939");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03746591, 0.04696228, 0.06989554, 0.1102852, 0.1992382, 0.3766269, 0.739982", \
            "0.04421539, 0.05377491, 0.07694322, 0.1176041, 0.2068009, 0.384343, 0.7478031", \
            "0.05999631, 0.07057628, 0.09365629, 0.134505, 0.2240104, 0.401798, 0.7654195", \
            "0.08194292, 0.09722414, 0.1273015, 0.1693485, 0.2589, 0.4369031, 0.8007216", \
            "0.1118445, 0.133858, 0.1772581, 0.2358311, 0.3319623, 0.5097064, 0.8735642", \
            "0.1520643, 0.1830656, 0.2446237, 0.3282793, 0.4634038, 0.6572619, 1.020235", \
            "0.1785328, 0.2152931, 0.2885277, 0.3885731, 0.5508465, 0.7810983, 1.147987", \
            "0.2095094, 0.2528252, 0.3393717, 0.4581426, 0.6519253, 0.9273775, 1.328798");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02414409, 0.03455742, 0.06055966, 0.1073662, 0.2113887, 0.41943, 0.8459116", \
            "0.02549644, 0.03483316, 0.06056022, 0.1073649, 0.2113903, 0.4194301, 0.8459119", \
            "0.03693301, 0.04333811, 0.0638567, 0.1074439, 0.2113884, 0.4194285, 0.845909", \
            "0.05713603, 0.06672321, 0.08494817, 0.1190137, 0.2124552, 0.4194294, 0.8459107", \
            "0.08887397, 0.1037007, 0.1311424, 0.1667201, 0.2396534, 0.4231508, 0.8459089", \
            "0.1358534, 0.1585313, 0.201221, 0.2547805, 0.3364896, 0.481231, 0.8546188", \
            "0.1694533, 0.196897, 0.2498482, 0.3172338, 0.4178177, 0.5595971, 0.8931734", \
            "0.2118272, 0.244332, 0.3085498, 0.3924478, 0.5179407, 0.6842557, 0.9791377");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02859658, 0.04050654, 0.07020676, 0.1236257, 0.2423035, 0.4796376, 0.96616", \
            "0.02866507, 0.04046622, 0.0702044, 0.123626, 0.2423027, 0.4796378, 0.9661603", \
            "0.03545593, 0.04468495, 0.07106108, 0.1236247, 0.242303, 0.4796357, 0.9661572", \
            "0.05103942, 0.06212162, 0.08480486, 0.1289288, 0.2422995, 0.479639, 0.9661599", \
            "0.07692451, 0.09165471, 0.121198, 0.1631702, 0.2570653, 0.4798023, 0.96616", \
            "0.1189263, 0.1391774, 0.1792364, 0.2344835, 0.3289714, 0.5138279, 0.9668966", \
            "0.1504877, 0.1744231, 0.2216886, 0.2864701, 0.3949622, 0.5702327, 0.9859731", \
            "0.1910223, 0.2192613, 0.2749825, 0.3511381, 0.4772468, 0.667128, 1.042174");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03864611, 0.04615856, 0.06437736, 0.09651995, 0.1672359, 0.308058, 0.5962734", \
            "0.04644457, 0.05399076, 0.07229389, 0.1045388, 0.1753748, 0.3163084, 0.6046256", \
            "0.06433627, 0.07239129, 0.09058996, 0.1228507, 0.1937828, 0.3348655, 0.6233573", \
            "0.08911556, 0.1013851, 0.126075, 0.1601493, 0.2309253, 0.3720147, 0.6606742", \
            "0.1193784, 0.1379344, 0.1755441, 0.226718, 0.308235, 0.4488743, 0.7373614", \
            "0.1523299, 0.1791968, 0.2347461, 0.3117323, 0.4348889, 0.604042, 0.8915688", \
            "0.1695195, 0.2014424, 0.2681878, 0.3620664, 0.5140576, 0.7231835, 1.025768", \
            "0.1856621, 0.223119, 0.3021124, 0.4148476, 0.6003898, 0.8580403, 1.214488");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04476071, 0.05411923, 0.07686555, 0.1171306, 0.2060042, 0.3833469, 0.7466408", \
            "0.05156546, 0.06103147, 0.08401297, 0.1245103, 0.21358, 0.3910618, 0.754508", \
            "0.0658003, 0.07576697, 0.09888964, 0.1396412, 0.2290153, 0.4067082, 0.7702809", \
            "0.08773153, 0.1003041, 0.1273706, 0.1694526, 0.2591788, 0.4372046, 0.8010089", \
            "0.1194845, 0.137413, 0.1735462, 0.2255133, 0.3211292, 0.4996955, 0.8639226", \
            "0.1606266, 0.1874285, 0.2401111, 0.3114932, 0.4316141, 0.6244667, 0.9895969", \
            "0.1864736, 0.2193651, 0.2837544, 0.370169, 0.5108833, 0.7259245, 1.098109", \
            "0.2163398, 0.2561308, 0.3341335, 0.4386551, 0.6064644, 0.8517698, 1.250283");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03120506, 0.04158316, 0.06760859, 0.1144746, 0.2186406, 0.4268694, 0.8535708", \
            "0.03130972, 0.04155709, 0.06760233, 0.1144777, 0.21864, 0.4268679, 0.8535702", \
            "0.03873708, 0.04684293, 0.0694573, 0.1144829, 0.2186409, 0.4268707, 0.8535712", \
            "0.05930125, 0.06855078, 0.08709126, 0.123785, 0.2193114, 0.4268698, 0.8535718", \
            "0.09215781, 0.1061113, 0.1327966, 0.1682289, 0.2441789, 0.4300127, 0.8535716", \
            "0.1405156, 0.1622882, 0.2036572, 0.2564208, 0.33803, 0.4857339, 0.8616342", \
            "0.1735784, 0.2006727, 0.2526935, 0.3191357, 0.4193005, 0.5623516, 0.8991487", \
            "0.2135033, 0.2466012, 0.3110322, 0.39444, 0.5193962, 0.6858105, 0.9836984");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02860716, 0.04050758, 0.07020486, 0.1236251, 0.2423043, 0.4796368, 0.9661599", \
            "0.0286505, 0.04050651, 0.07020124, 0.123626, 0.2423036, 0.4796364, 0.9661595", \
            "0.0315991, 0.04237949, 0.07062502, 0.123627, 0.2423045, 0.4796386, 0.9661588", \
            "0.04194497, 0.05274691, 0.0781504, 0.1268395, 0.2423208, 0.4796388, 0.9661595", \
            "0.06261332, 0.07485689, 0.1023096, 0.1477474, 0.2518686, 0.4801771, 0.9661605", \
            "0.1005885, 0.1156305, 0.1479083, 0.1977886, 0.2978173, 0.5025141, 0.9678228", \
            "0.1309234, 0.1478609, 0.1840098, 0.2384231, 0.3429823, 0.5384126, 0.9816941", \
            "0.1704411, 0.189713, 0.2308255, 0.2915762, 0.4037637, 0.602799, 1.017781");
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
      capacitance : 0.001666066;
      rise_capacitance : 0.001665616;
      fall_capacitance : 0.001666066;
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
          values ("0.06387424, 0.07371001, 0.09692268, 0.1375799, 0.2271305, 0.4058404, 0.7720418", \
            "0.0718735, 0.08166088, 0.1048832, 0.1456092, 0.235238, 0.413996, 0.7802488", \
            "0.08979279, 0.09952915, 0.1227439, 0.1635702, 0.2533552, 0.4322198, 0.7985206", \
            "0.1174145, 0.1274407, 0.150951, 0.1918296, 0.2817023, 0.460683, 0.8270725", \
            "0.1569085, 0.1675446, 0.1913611, 0.2324634, 0.3227836, 0.5018102, 0.8682639", \
            "0.2111918, 0.2235449, 0.2487663, 0.2901026, 0.3803358, 0.5599425, 0.9265524", \
            "0.2464884, 0.260553, 0.2875267, 0.3294914, 0.4198411, 0.5994421, 0.9664836", \
            "0.2869514, 0.3032589, 0.3331941, 0.3765363, 0.4673879, 0.6472753, 1.014461");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.072055, 0.08041658, 0.09858387, 0.1285898, 0.1934029, 0.3223479, 0.5864076", \
            "0.07974433, 0.08809821, 0.1062992, 0.1363603, 0.2012459, 0.3302661, 0.5944039", \
            "0.09775673, 0.1061344, 0.1244404, 0.154628, 0.2196552, 0.3488275, 0.613121", \
            "0.1265652, 0.1356118, 0.154902, 0.1855387, 0.2507177, 0.3800192, 0.6445279", \
            "0.1633683, 0.1734014, 0.1941133, 0.2262248, 0.2928354, 0.422469, 0.6870561", \
            "0.2054224, 0.2173091, 0.2404505, 0.2744475, 0.3418905, 0.4725242, 0.7381877", \
            "0.2281133, 0.2414233, 0.2665799, 0.3021292, 0.3705835, 0.501211, 0.76733", \
            "0.2503059, 0.2652713, 0.2931286, 0.3308746, 0.4009693, 0.5319372, 0.7977992");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02761443, 0.04036455, 0.07295767, 0.1323133, 0.2645421, 0.5290163, 1.071164", \
            "0.02764416, 0.04038882, 0.07296908, 0.1323161, 0.2645432, 0.5290156, 1.071164", \
            "0.02796888, 0.04055255, 0.07301422, 0.1323217, 0.2645431, 0.5290166, 1.071168", \
            "0.02996598, 0.0421799, 0.07387708, 0.1326358, 0.2645502, 0.5290168, 1.071167", \
            "0.03403356, 0.04517374, 0.07556375, 0.1337607, 0.2652616, 0.5292063, 1.071167", \
            "0.04259599, 0.05245843, 0.07988004, 0.1355452, 0.2661978, 0.5301532, 1.071622", \
            "0.04947364, 0.0590989, 0.08464661, 0.1380122, 0.2670916, 0.5308526, 1.072158", \
            "0.05800758, 0.06810763, 0.09217395, 0.1425405, 0.2691254, 0.531874, 1.07292");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02175032, 0.02999572, 0.05038445, 0.08776534, 0.1727476, 0.3443734, 0.6966607", \
            "0.02180002, 0.03003314, 0.05040805, 0.08776368, 0.1727492, 0.3443729, 0.6966608", \
            "0.02205306, 0.03022904, 0.05051441, 0.08780458, 0.1727514, 0.3443746, 0.6966586", \
            "0.02477128, 0.0329313, 0.05258118, 0.08884519, 0.1729344, 0.3443824, 0.6966568", \
            "0.02940916, 0.03740411, 0.05685129, 0.09269028, 0.1755986, 0.3453557, 0.6966633", \
            "0.0376283, 0.04546742, 0.06392688, 0.09795464, 0.1786908, 0.3481669, 0.698575", \
            "0.04344242, 0.0515566, 0.06960971, 0.1024555, 0.1811739, 0.3489878, 0.6999557", \
            "0.05023261, 0.05898164, 0.07711087, 0.1087799, 0.1850822, 0.3504577, 0.7010482");
        }
      }
    }
  }
}
