/* partivolt_tt_025C_1v80: Partivolt's own cells at corner tt_025C_1v80 (kit section tt, 1.8 V, 25 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_tt_025C_1v80) {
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
  lu_table_template (delay_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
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
      capacitance : 0.002144311;
      rise_capacitance : 0.002142486;
      fall_capacitance : 0.002144311;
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
        cell_rise (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01638754, 0.02541605, 0.04816824, 0.09804715, 0.2081377, 0.4555252", \
            "0.02690946, 0.03665794, 0.05917475, 0.1093317, 0.2198094, 0.4674828", \
            "0.03875093, 0.05490194, 0.08305269, 0.1327046, 0.2431604, 0.4910756", \
            "0.05523596, 0.08061531, 0.1264985, 0.1925371, 0.3028045, 0.5503025", \
            "0.07994222, 0.1158971, 0.1852102, 0.2902173, 0.4415319, 0.6907071", \
            "0.1254287, 0.1754368, 0.2747293, 0.4349954, 0.6798178, 1.040003");
        }
        cell_fall (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01216523, 0.01737865, 0.03051414, 0.05950468, 0.1237126, 0.2680739", \
            "0.01998961, 0.02761699, 0.04161545, 0.07081101, 0.1351612, 0.2795829", \
            "0.02675838, 0.03925347, 0.06129101, 0.09362908, 0.1579883, 0.3025407", \
            "0.03296762, 0.0528328, 0.08850375, 0.1404686, 0.2156947, 0.3599343", \
            "0.03343005, 0.0638117, 0.1189438, 0.2007694, 0.3199704, 0.4952732", \
            "0.01391252, 0.05988002, 0.145302, 0.2739566, 0.4648946, 0.7483947");
        }
        rise_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01269106, 0.02491009, 0.05760324, 0.1311002, 0.2944352, 0.6619371", \
            "0.01824504, 0.02718318, 0.05761223, 0.1310958, 0.2944413, 0.6619265", \
            "0.03064261, 0.04221765, 0.06561629, 0.1316135, 0.294445, 0.6619362", \
            "0.05115126, 0.07031407, 0.1029307, 0.1555511, 0.297771, 0.6619168", \
            "0.08590877, 0.1143821, 0.1676903, 0.2425316, 0.3595551, 0.6734341", \
            "0.163179, 0.200251, 0.2789903, 0.4036914, 0.5796042, 0.8462012");
        }
        fall_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.006556125, 0.01285629, 0.02970884, 0.06773123, 0.1522078, 0.3423114", \
            "0.01172078, 0.01671226, 0.03060038, 0.06773039, 0.1522046, 0.3423254", \
            "0.02055807, 0.02847849, 0.04277156, 0.07198071, 0.1522006, 0.3423167", \
            "0.03755766, 0.04997166, 0.07220068, 0.1051991, 0.1673455, 0.3425528", \
            "0.07054358, 0.0889452, 0.122442, 0.1729138, 0.2479099, 0.384969", \
            "0.145361, 0.1719522, 0.2226823, 0.2998384, 0.41685, 0.5940539");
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
      capacitance : 0.002144261;
      rise_capacitance : 0.002142461;
      fall_capacitance : 0.002144261;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002107764;
      rise_capacitance : 0.002107764;
      fall_capacitance : 0.002089192;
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
        cell_rise (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01762839, 0.02681999, 0.04964464, 0.09953579, 0.2096645, 0.4571485", \
            "0.02819092, 0.037792, 0.06059557, 0.1109006, 0.2213934, 0.4690607", \
            "0.0404594, 0.05624075, 0.08414214, 0.1341005, 0.2447267, 0.4926784", \
            "0.05705971, 0.0820393, 0.1276102, 0.1935477, 0.3040963, 0.5518224", \
            "0.08007301, 0.1161244, 0.1855119, 0.2906528, 0.4422007, 0.6917744", \
            "0.1175702, 0.1691334, 0.2704603, 0.4322274, 0.6782947, 1.039622");
        }
        cell_fall (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01831869, 0.02693855, 0.04881237, 0.09714161, 0.2041541, 0.4447491", \
            "0.02703464, 0.03649498, 0.05869021, 0.107405, 0.2146728, 0.4554057", \
            "0.03652913, 0.05160684, 0.07939942, 0.1282723, 0.2357169, 0.4766666", \
            "0.04684244, 0.07026986, 0.1140898, 0.1800609, 0.2889582, 0.5298409", \
            "0.05462073, 0.08928029, 0.1550933, 0.2564457, 0.4081328, 0.6551902", \
            "0.05074792, 0.1020733, 0.2006718, 0.3548909, 0.5915914, 0.9518443");
        }
        rise_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01388889, 0.02612505, 0.05881711, 0.1323123, 0.2956357, 0.6631328", \
            "0.01870665, 0.02795796, 0.05880851, 0.1323122, 0.2956391, 0.663139", \
            "0.03195417, 0.04295838, 0.06625958, 0.1326787, 0.2956291, 0.6631298", \
            "0.05414228, 0.07231773, 0.1039621, 0.1562501, 0.2987588, 0.6631262", \
            "0.09219702, 0.1195044, 0.171041, 0.2443869, 0.3605517, 0.674427", \
            "0.1752181, 0.2121066, 0.2890902, 0.4108125, 0.5838684, 0.8482849");
        }
        fall_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01297527, 0.02373138, 0.05237877, 0.1167581, 0.2598226, 0.5817114", \
            "0.01657391, 0.02513569, 0.05238117, 0.1167556, 0.2598256, 0.5817179", \
            "0.02615419, 0.0370808, 0.05936108, 0.1173154, 0.2598157, 0.5817209", \
            "0.0447879, 0.06066897, 0.0907185, 0.1403782, 0.2637722, 0.5817153", \
            "0.08018858, 0.1027953, 0.1461286, 0.2143363, 0.3248824, 0.5955733", \
            "0.1590085, 0.1911318, 0.2539289, 0.353999, 0.5115515, 0.766639");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.02435209, 0.0332001, 0.05576596, 0.1055901, 0.2156623, 0.4629981", \
            "0.03560119, 0.04438489, 0.06709448, 0.117157, 0.2275055, 0.4751111", \
            "0.05356442, 0.06611696, 0.09086677, 0.1407148, 0.2510807, 0.4988432", \
            "0.07886901, 0.09906421, 0.1391334, 0.2009932, 0.3108444, 0.5582804", \
            "0.1132141, 0.1430098, 0.2048193, 0.3033998, 0.4502716, 0.6986326", \
            "0.1697052, 0.2123693, 0.3027708, 0.4548343, 0.6928584, 1.048566");
        }
        cell_fall (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.02249626, 0.03098201, 0.05273527, 0.1009892, 0.2080183, 0.448672", \
            "0.0308757, 0.03988668, 0.0620256, 0.1106558, 0.2178908, 0.4587326", \
            "0.04140039, 0.05376933, 0.07924104, 0.1284626, 0.2360073, 0.4770243", \
            "0.0534181, 0.07336098, 0.1108578, 0.1708509, 0.2808535, 0.5223986", \
            "0.06092714, 0.09266883, 0.151564, 0.2404977, 0.3781885, 0.6274814", \
            "0.05516626, 0.104199, 0.1965573, 0.3368376, 0.5466413, 0.8712147");
        }
        rise_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01976619, 0.03200394, 0.0647018, 0.1382979, 0.3017664, 0.6694127", \
            "0.02177527, 0.03266307, 0.06469956, 0.1382912, 0.3017592, 0.6694015", \
            "0.03486814, 0.04509375, 0.0703174, 0.1384771, 0.301765, 0.6694132", \
            "0.05877918, 0.07555755, 0.1061598, 0.1598692, 0.3044258, 0.6693952", \
            "0.09624659, 0.123629, 0.1740789, 0.2465372, 0.3639706, 0.6800847", \
            "0.1677463, 0.2093375, 0.2900182, 0.4126131, 0.5856151, 0.8513008");
        }
        fall_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01299502, 0.02374732, 0.05238288, 0.1167635, 0.2598327, 0.5817066", \
            "0.01460063, 0.02438683, 0.05239023, 0.1167598, 0.2598251, 0.5817171", \
            "0.02210343, 0.03171518, 0.0561676, 0.1172042, 0.2598114, 0.5817209", \
            "0.03916502, 0.05123159, 0.07755614, 0.1308755, 0.2625752, 0.5817207", \
            "0.07396417, 0.08951301, 0.1232726, 0.1833109, 0.3005419, 0.5909805", \
            "0.1495605, 0.1705163, 0.2175078, 0.2978792, 0.4358074, 0.7007649");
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
      capacitance : 0.001702611;
      rise_capacitance : 0.001701214;
      fall_capacitance : 0.001702611;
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
        cell_rise (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.0368295, 0.04821675, 0.07629033, 0.1378153, 0.2738338, 0.5797733", \
            "0.04736556, 0.05856402, 0.08667039, 0.1483974, 0.2845391, 0.5901243", \
            "0.06254565, 0.07395393, 0.1021601, 0.1639999, 0.3003682, 0.6064878", \
            "0.08256287, 0.09483566, 0.1230784, 0.1851664, 0.3217383, 0.6279733", \
            "0.1035165, 0.1189881, 0.1486474, 0.2106785, 0.3474553, 0.6540144", \
            "0.1163583, 0.1386971, 0.1763166, 0.2409065, 0.3793169, 0.6865193");
        }
        cell_fall (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.04367018, 0.05253206, 0.07115814, 0.1090776, 0.191883, 0.3779933", \
            "0.05491316, 0.06374626, 0.08245913, 0.1205111, 0.2035981, 0.3901295", \
            "0.0755855, 0.08503332, 0.10428, 0.142518, 0.2256776, 0.4123227", \
            "0.1064491, 0.1175374, 0.1386616, 0.1782744, 0.2620672, 0.4487067", \
            "0.1476428, 0.161928, 0.1866063, 0.228147, 0.3123915, 0.5001351", \
            "0.2142532, 0.2331873, 0.2657529, 0.3136738, 0.4003729, 0.5878228");
        }
        rise_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.01497965, 0.02966539, 0.07006176, 0.1614633, 0.3645942, 0.8216165", \
            "0.01507353, 0.02969531, 0.07006136, 0.1614615, 0.3645911, 0.8216073", \
            "0.01650656, 0.03061624, 0.07035063, 0.1614684, 0.3645943, 0.8216185", \
            "0.02034191, 0.03282503, 0.07117953, 0.1620639, 0.3648272, 0.8216114", \
            "0.0282686, 0.0397886, 0.07420046, 0.1629522, 0.365578, 0.8220748", \
            "0.04230297, 0.05740187, 0.08815294, 0.169724, 0.3693403, 0.8238946");
        }
        fall_transition (delay_6x6) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08");
          values ("0.0114663, 0.01950102, 0.04030553, 0.0883514, 0.1975242, 0.4442116", \
            "0.01149494, 0.01959162, 0.04033398, 0.08834574, 0.197536, 0.4441797", \
            "0.01310181, 0.02102454, 0.04107208, 0.08851196, 0.1975488, 0.4442045", \
            "0.01746479, 0.02521467, 0.04470296, 0.0911171, 0.1985198, 0.4442282", \
            "0.02445053, 0.03318938, 0.05143074, 0.09474596, 0.2005348, 0.4459245", \
            "0.03599859, 0.04737811, 0.06744693, 0.10664, 0.2056492, 0.4476006");
        }
      }
    }
  }
}
