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
  lu_table_template (delay_9x9_80ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
    index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
  }
  lu_table_template (delay_9x9_320ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
    index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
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
      capacitance : 0.001659619;
      rise_capacitance : 0.001659613;
      fall_capacitance : 0.001659619;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.077513;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04044467, 0.05462487, 0.06848497, 0.08899821, 0.116112, 0.1498365, 0.2841744, 0.5523104, 1.10168", \
            "0.04476139, 0.05894516, 0.07287602, 0.09351021, 0.1207588, 0.1546043, 0.2891806, 0.5574741, 1.106962", \
            "0.05456173, 0.06858506, 0.08246289, 0.1031087, 0.1304309, 0.1643826, 0.2992506, 0.5677788, 1.117431", \
            "0.07798892, 0.09174188, 0.1054519, 0.1259499, 0.1531906, 0.1871331, 0.322198, 0.5910361, 1.14095", \
            "0.1215684, 0.1388898, 0.1529535, 0.1731892, 0.2002077, 0.2339796, 0.3688631, 0.6378564, 1.18806", \
            "0.1918078, 0.2191633, 0.2411623, 0.268472, 0.2985634, 0.3320177, 0.4662329, 0.7349303, 1.285231", \
            "0.3021476, 0.3455754, 0.3802532, 0.4229849, 0.469642, 0.518047, 0.6630793, 0.9307146, 1.480496", \
            "0.3823508, 0.4376252, 0.4816407, 0.5357284, 0.59459, 0.655432, 0.8323094, 1.100934, 1.649997", \
            "0.4820224, 0.5521934, 0.6079364, 0.6762759, 0.7504493, 0.8268949, 1.047746, 1.341194, 1.889001");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01600349, 0.02015647, 0.0242431, 0.03032994, 0.03841643, 0.04850492, 0.08880016, 0.1693344, 0.334385", \
            "0.02052386, 0.02471783, 0.02883184, 0.03494226, 0.0430472, 0.05314811, 0.09346653, 0.1740226, 0.3391126", \
            "0.02920369, 0.03394537, 0.03807405, 0.04420375, 0.0523259, 0.06244276, 0.1027866, 0.1833614, 0.3484758", \
            "0.04371377, 0.05109317, 0.05713463, 0.06477053, 0.07335156, 0.08345516, 0.123794, 0.2043749, 0.369501", \
            "0.06475847, 0.07609364, 0.08531761, 0.09689153, 0.1097764, 0.1234083, 0.1660044, 0.2464875, 0.411573", \
            "0.09579303, 0.1134997, 0.1277663, 0.1455314, 0.1651604, 0.1857634, 0.2473013, 0.3334454, 0.4982389", \
            "0.1383539, 0.166589, 0.1890017, 0.2165813, 0.2467373, 0.2781197, 0.3705999, 0.4949769, 0.672336", \
            "0.1647633, 0.2011437, 0.2297676, 0.2647324, 0.3027002, 0.3419788, 0.4567854, 0.6097175, 0.8214861", \
            "0.1924157, 0.2394939, 0.2762101, 0.3207197, 0.3686876, 0.4179856, 0.560719, 0.7488645, 1.007088");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03664188, 0.05569729, 0.07476129, 0.103349, 0.1414704, 0.189119, 0.3797115, 0.7608951, 1.542319", \
            "0.03663638, 0.05570041, 0.07476128, 0.1033492, 0.1414703, 0.1891183, 0.3797114, 0.7608943, 1.542319", \
            "0.03663885, 0.05569841, 0.07476114, 0.1033509, 0.1414703, 0.1891181, 0.3797113, 0.7608943, 1.542319", \
            "0.03907848, 0.05622167, 0.0747593, 0.1033503, 0.1414691, 0.1891183, 0.3797117, 0.7608947, 1.542319", \
            "0.05536665, 0.06770186, 0.08237183, 0.1068555, 0.1422327, 0.1891181, 0.3797107, 0.7608947, 1.542319", \
            "0.08959054, 0.1049552, 0.1178547, 0.1353865, 0.1627035, 0.2013895, 0.3797338, 0.760894, 1.54232", \
            "0.1487717, 0.1706078, 0.18852, 0.2113332, 0.2373356, 0.2659125, 0.4075485, 0.7612482, 1.542319", \
            "0.1949305, 0.221575, 0.2432024, 0.2704832, 0.3012414, 0.3343798, 0.4563661, 0.77639, 1.542319", \
            "0.25529, 0.2880324, 0.3143513, 0.3472585, 0.3840038, 0.4232043, 0.5458241, 0.8238852, 1.543657");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01018399, 0.01539573, 0.02063058, 0.02847491, 0.03893775, 0.05202896, 0.1043726, 0.2090701, 0.4236978", \
            "0.01031942, 0.01538923, 0.02062992, 0.02847321, 0.03894052, 0.05202683, 0.1043706, 0.2090689, 0.4236988", \
            "0.01307059, 0.01706369, 0.02154464, 0.02874836, 0.03894402, 0.05202898, 0.1043743, 0.20907, 0.4236995", \
            "0.02065653, 0.02524177, 0.02913129, 0.03454575, 0.04275543, 0.05402452, 0.1043742, 0.2090693, 0.4236991", \
            "0.03314601, 0.03956556, 0.04494947, 0.05189113, 0.059833, 0.06852857, 0.1097922, 0.2090703, 0.4236968", \
            "0.05503139, 0.06411125, 0.07167745, 0.08137976, 0.09242354, 0.1043455, 0.1416427, 0.2221102, 0.4237107", \
            "0.09379097, 0.106464, 0.1170037, 0.1305148, 0.1458857, 0.1624533, 0.2139747, 0.2880876, 0.4513464", \
            "0.1251336, 0.1401756, 0.1526381, 0.1686071, 0.1867913, 0.2064114, 0.2674543, 0.3549644, 0.5004894", \
            "0.1674334, 0.1853403, 0.2000458, 0.2188348, 0.2402281, 0.2633375, 0.3353953, 0.4387195, 0.5909314");
        }
      }
    }
  }
  cell (INV_X4) {
    area : 6.256;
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
      capacitance : 0.006671687;
      rise_capacitance : 0.00667075;
      fall_capacitance : 0.006671687;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.318373;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.03546714, 0.04951652, 0.06316057, 0.083292, 0.1098531, 0.1428591, 0.2742325, 0.5363296, 1.073301", \
            "0.03979493, 0.05378368, 0.06748245, 0.08773265, 0.1144358, 0.1475767, 0.2792398, 0.5415894, 1.078601", \
            "0.04963188, 0.06340465, 0.07701501, 0.09724961, 0.1240161, 0.1572607, 0.2892414, 0.5518961, 1.089363", \
            "0.07305473, 0.0864998, 0.09991718, 0.1199775, 0.1466373, 0.1798547, 0.3120211, 0.5750206, 1.11287", \
            "0.1137205, 0.1324362, 0.147216, 0.1669878, 0.1934057, 0.2264372, 0.358386, 0.6215365, 1.15973", \
            "0.1786637, 0.2083277, 0.2315597, 0.2599409, 0.2908365, 0.3239316, 0.4551787, 0.7180033, 1.256299", \
            "0.2799964, 0.3271216, 0.3637877, 0.408265, 0.4562595, 0.5056412, 0.6508804, 0.9126076, 1.450356", \
            "0.3532761, 0.4132212, 0.4597493, 0.5160505, 0.5766191, 0.6387233, 0.8176295, 1.081814, 1.618824", \
            "0.4440472, 0.520028, 0.5789014, 0.6500057, 0.7263207, 0.8043636, 1.027856, 1.320656, 1.856383");
        }
        cell_fall (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.01438064, 0.01842089, 0.02237963, 0.02826552, 0.03607778, 0.0458208, 0.08471344, 0.1624007, 0.3219217", \
            "0.01879474, 0.0228853, 0.02687494, 0.03278885, 0.04062313, 0.05038418, 0.08932982, 0.1671101, 0.3262882", \
            "0.02669982, 0.03180702, 0.03593516, 0.04186727, 0.04972184, 0.05949855, 0.09848552, 0.1763234, 0.3357568", \
            "0.03935613, 0.0472999, 0.05364613, 0.06154478, 0.07032936, 0.08010658, 0.1190871, 0.1969524, 0.3564812", \
            "0.05716884, 0.06939694, 0.07909879, 0.09109362, 0.1043012, 0.1181657, 0.1604896, 0.2382553, 0.3977783", \
            "0.08218025, 0.1013552, 0.1163952, 0.134832, 0.1549726, 0.1759524, 0.2380964, 0.3235435, 0.482766", \
            "0.1135159, 0.1442446, 0.1679454, 0.1966255, 0.2276071, 0.2595893, 0.3530349, 0.477889, 0.6535248", \
            "0.1306268, 0.1703057, 0.2006195, 0.2370197, 0.2760545, 0.3161033, 0.4321405, 0.5856832, 0.7976087", \
            "0.1455946, 0.1970039, 0.2359296, 0.2823053, 0.3316553, 0.3819428, 0.5262459, 0.7151727, 0.9736077");
        }
        rise_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.03061049, 0.0492788, 0.06793477, 0.09592219, 0.1332353, 0.1798748, 0.3664375, 0.7395556, 1.504455", \
            "0.03061675, 0.04927865, 0.06793734, 0.09591829, 0.1332351, 0.1798736, 0.3664369, 0.7395615, 1.504462", \
            "0.03062097, 0.04927549, 0.06793633, 0.09592245, 0.1332355, 0.1798759, 0.3664349, 0.7395593, 1.504455", \
            "0.03438734, 0.05040969, 0.06800253, 0.09592234, 0.1332348, 0.1798774, 0.3664379, 0.7395614, 1.504462", \
            "0.0519338, 0.0638116, 0.07737984, 0.1005786, 0.1345476, 0.1798745, 0.3664356, 0.7395581, 1.504462", \
            "0.08476588, 0.1011125, 0.1144818, 0.131663, 0.157315, 0.1942232, 0.3666608, 0.7395604, 1.50446", \
            "0.1415133, 0.1650955, 0.1838634, 0.2073638, 0.2338242, 0.2623357, 0.3976537, 0.7404127, 1.504454", \
            "0.1855334, 0.2145998, 0.2374268, 0.2656813, 0.2971098, 0.3306701, 0.4491016, 0.7579056, 1.504455", \
            "0.2426904, 0.2788632, 0.3069005, 0.3412177, 0.3789563, 0.4188075, 0.5417548, 0.8086759, 1.506928");
        }
        fall_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.008393302, 0.01345703, 0.01850469, 0.02609981, 0.03621156, 0.04884375, 0.09942821, 0.2006007, 0.407988", \
            "0.008776101, 0.01347196, 0.01851191, 0.0260884, 0.03620923, 0.04885323, 0.09943533, 0.2006027, 0.4080153", \
            "0.01208365, 0.01571771, 0.01983424, 0.02662322, 0.03625318, 0.04885924, 0.09944123, 0.2006079, 0.4080054", \
            "0.01917124, 0.02403313, 0.02806052, 0.0332724, 0.04089455, 0.0514901, 0.09942878, 0.2006116, 0.4079855", \
            "0.03107556, 0.03789216, 0.04349002, 0.0506146, 0.05869787, 0.0673963, 0.1060819, 0.2006631, 0.4080101", \
            "0.05212589, 0.06177834, 0.06964941, 0.07961717, 0.09086315, 0.102934, 0.140395, 0.21609, 0.4082696", \
            "0.08967637, 0.1032089, 0.1141848, 0.1280681, 0.1437239, 0.1605031, 0.2123542, 0.2865357, 0.4404316", \
            "0.1200879, 0.1362537, 0.1492668, 0.1656953, 0.184223, 0.2040952, 0.2655347, 0.3532067, 0.493446", \
            "0.1610402, 0.1805074, 0.1959479, 0.2153326, 0.2371593, 0.2605781, 0.3331226, 0.4366413, 0.5887529");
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
      capacitance : 0.001659613;
      rise_capacitance : 0.001659587;
      fall_capacitance : 0.001659613;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00160905;
      rise_capacitance : 0.00160905;
      fall_capacitance : 0.001590025;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.076744;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04292977, 0.05723514, 0.07114233, 0.09168368, 0.1188127, 0.1525474, 0.2868978, 0.5550413, 1.10442", \
            "0.0470726, 0.06150579, 0.0755672, 0.09629671, 0.1235981, 0.1574693, 0.2920679, 0.5603644, 1.109853", \
            "0.05648313, 0.07080712, 0.08489619, 0.1057434, 0.1332126, 0.167256, 0.3022187, 0.5707625, 1.120412", \
            "0.07951844, 0.09347827, 0.1073777, 0.1281177, 0.1555977, 0.1897393, 0.3251149, 0.5940567, 1.143986", \
            "0.1234958, 0.1404997, 0.1544766, 0.1748708, 0.2020854, 0.2360727, 0.3714782, 0.6407912, 1.191105", \
            "0.194712, 0.2214792, 0.2431612, 0.270199, 0.3000917, 0.3336366, 0.4683135, 0.7375397, 1.288174", \
            "0.3066754, 0.3490949, 0.3832194, 0.4254616, 0.4717458, 0.5198795, 0.6646929, 0.932788, 1.483109", \
            "0.3880899, 0.4420499, 0.4853407, 0.5387841, 0.5971498, 0.657626, 0.8339101, 1.102741, 1.652344", \
            "0.4892942, 0.5577665, 0.6125702, 0.680073, 0.7535978, 0.8295608, 1.04961, 1.342793, 1.891063");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02456681, 0.03165449, 0.03865481, 0.04909395, 0.0629673, 0.08028015, 0.1494435, 0.2876881, 0.5710272", \
            "0.02861441, 0.03578803, 0.0428374, 0.05332057, 0.06722661, 0.08456323, 0.1537652, 0.2920385, 0.575422", \
            "0.03700644, 0.0442445, 0.05134934, 0.06188921, 0.07584319, 0.09321536, 0.162477, 0.3007858, 0.5842009", \
            "0.05385041, 0.06309674, 0.07086937, 0.08141589, 0.09540393, 0.1128119, 0.1821484, 0.3205064, 0.6039558", \
            "0.07789305, 0.09167027, 0.1031375, 0.1177842, 0.1344023, 0.1523826, 0.2216651, 0.3600288, 0.6434942", \
            "0.1127901, 0.1337011, 0.1509367, 0.172768, 0.1972866, 0.2234106, 0.3035349, 0.441578, 0.7249092", \
            "0.1601196, 0.1924537, 0.2187547, 0.2517154, 0.2883613, 0.3270468, 0.4436788, 0.6058282, 0.888316", \
            "0.1894409, 0.2303823, 0.2634317, 0.304586, 0.350058, 0.3978015, 0.5405326, 0.7365226, 1.03024", \
            "0.2203447, 0.27238, 0.3140616, 0.3656205, 0.4222146, 0.481287, 0.6563091, 0.8938775, 1.230507");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03870897, 0.05776467, 0.07682249, 0.1054105, 0.1435311, 0.1911791, 0.3817712, 0.7629541, 1.544379", \
            "0.03870217, 0.05776312, 0.07682413, 0.1054114, 0.1435312, 0.1911786, 0.381771, 0.7629533, 1.544379", \
            "0.03870651, 0.05776442, 0.0768239, 0.1054128, 0.1435312, 0.1911784, 0.3817709, 0.7629533, 1.544378", \
            "0.04075802, 0.05810144, 0.07682503, 0.1054129, 0.1435302, 0.1911776, 0.3817705, 0.7629537, 1.544377", \
            "0.05650658, 0.06908139, 0.0839045, 0.1085618, 0.1441256, 0.1911792, 0.3817712, 0.7629537, 1.544377", \
            "0.09152104, 0.1064328, 0.1190749, 0.1366091, 0.1641083, 0.2029597, 0.3817719, 0.7629535, 1.544378", \
            "0.1517289, 0.172861, 0.1903796, 0.2128387, 0.2385594, 0.2670246, 0.4090749, 0.7632476, 1.544378", \
            "0.1986619, 0.2244046, 0.2455361, 0.2723717, 0.3027793, 0.3356486, 0.4576614, 0.7781163, 1.544377", \
            "0.2600102, 0.2915946, 0.3172831, 0.3496282, 0.3859341, 0.4247999, 0.5469013, 0.8253786, 1.545632");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01926478, 0.02827231, 0.03727217, 0.05076072, 0.06873888, 0.09120871, 0.1810627, 0.360748, 0.7290958", \
            "0.01925473, 0.02826767, 0.0372696, 0.05075684, 0.06874, 0.09120803, 0.1810615, 0.360749, 0.7290951", \
            "0.02006415, 0.02841331, 0.03725019, 0.05075993, 0.06874022, 0.09120701, 0.1810603, 0.3607494, 0.7290951", \
            "0.02736414, 0.03409133, 0.04117453, 0.05279706, 0.06938232, 0.09120464, 0.1810617, 0.3607494, 0.7290952", \
            "0.04106574, 0.04983982, 0.05748963, 0.06768166, 0.08069932, 0.09880253, 0.1814621, 0.360748, 0.7290949", \
            "0.06537792, 0.07721658, 0.0872829, 0.1004794, 0.1159187, 0.133139, 0.1998898, 0.3623936, 0.7290958", \
            "0.1073084, 0.1236625, 0.1374292, 0.1552553, 0.1757852, 0.1982484, 0.2709775, 0.402358, 0.733061", \
            "0.1404659, 0.1598536, 0.1761027, 0.1970806, 0.2211601, 0.2473799, 0.3310706, 0.4603589, 0.7584158", \
            "0.1845918, 0.2076065, 0.2267703, 0.251431, 0.279671, 0.310348, 0.407468, 0.5528752, 0.819407");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.0581522, 0.07208277, 0.08582918, 0.1062813, 0.1333907, 0.1671513, 0.3016829, 0.570086, 1.119748", \
            "0.06272769, 0.07675611, 0.09057455, 0.1111022, 0.1382795, 0.1720942, 0.306725, 0.5752004, 1.124936", \
            "0.07248455, 0.0865723, 0.1004533, 0.1210638, 0.1483277, 0.1822212, 0.317013, 0.5856012, 1.135418", \
            "0.0955607, 0.1095959, 0.1234643, 0.1440933, 0.1714077, 0.2053711, 0.3403676, 0.6091365, 1.159084", \
            "0.1430007, 0.1569678, 0.1707119, 0.1912229, 0.2184537, 0.2523774, 0.3874283, 0.6563684, 1.206485", \
            "0.2263592, 0.2474314, 0.2655576, 0.2891357, 0.3166157, 0.3503055, 0.4849726, 0.7538437, 1.304078", \
            "0.3578469, 0.3908501, 0.4191048, 0.4556423, 0.4971407, 0.541466, 0.681733, 0.9498054, 1.499741", \
            "0.4537008, 0.4954816, 0.5311862, 0.5772667, 0.6294577, 0.6850227, 0.8522384, 1.120015, 1.669369", \
            "0.5731026, 0.6259007, 0.6709549, 0.7289967, 0.7945953, 0.8642579, 1.072684, 1.360208, 1.908428");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02928996, 0.03631352, 0.04328116, 0.05369624, 0.06755395, 0.08485624, 0.1540081, 0.2922558, 0.5756096", \
            "0.03379459, 0.04087651, 0.04787584, 0.05832098, 0.07219929, 0.08951675, 0.1586933, 0.2969613, 0.5803408", \
            "0.04213295, 0.04927796, 0.05632272, 0.0668087, 0.08072221, 0.09806566, 0.1672844, 0.305577, 0.5889959", \
            "0.0588621, 0.06697863, 0.07439762, 0.08497578, 0.09895844, 0.1163578, 0.185673, 0.3240175, 0.607465", \
            "0.0855586, 0.09643499, 0.1059475, 0.1187776, 0.1343602, 0.1524095, 0.222002, 0.360507, 0.6440411", \
            "0.1272257, 0.1435416, 0.1573796, 0.1753189, 0.1960155, 0.218855, 0.2960018, 0.4351565, 0.7190027", \
            "0.1881938, 0.2137655, 0.2350785, 0.262216, 0.2927796, 0.3254149, 0.4268287, 0.5829391, 0.8683404", \
            "0.2290462, 0.2617976, 0.2888476, 0.3230108, 0.3611585, 0.4015195, 0.5238987, 0.7013439, 0.9968743", \
            "0.2757069, 0.3179191, 0.3524578, 0.3957251, 0.4436362, 0.4939177, 0.6438938, 0.8520911, 1.175496");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04941131, 0.06861602, 0.08778153, 0.1164922, 0.1547392, 0.2025149, 0.3934315, 0.774951, 1.556708", \
            "0.04940819, 0.06861575, 0.08778147, 0.1164935, 0.1547407, 0.2025145, 0.3934316, 0.7749495, 1.556708", \
            "0.04941057, 0.06861624, 0.08777779, 0.1164917, 0.1547408, 0.202514, 0.393431, 0.7749507, 1.556708", \
            "0.04943415, 0.06861598, 0.08778039, 0.1164935, 0.1547408, 0.2025149, 0.3934319, 0.7749523, 1.556712", \
            "0.05820958, 0.07407365, 0.09094532, 0.117566, 0.154751, 0.2025153, 0.3934319, 0.7749526, 1.556711", \
            "0.09019447, 0.1055162, 0.118549, 0.1391658, 0.1695281, 0.2106427, 0.393432, 0.7749521, 1.556711", \
            "0.1468459, 0.1689655, 0.1872664, 0.210589, 0.2371005, 0.2675878, 0.4164819, 0.7750261, 1.556711", \
            "0.190941, 0.2181499, 0.2404092, 0.2684651, 0.2999712, 0.3337536, 0.461704, 0.7879572, 1.556711", \
            "0.2485532, 0.2822317, 0.309506, 0.3435509, 0.3813722, 0.4214786, 0.5468099, 0.8326316, 1.557577");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01927131, 0.02827503, 0.03727232, 0.05075945, 0.06874134, 0.09120733, 0.1810611, 0.3607489, 0.7290944", \
            "0.01926464, 0.02827545, 0.03727202, 0.0507581, 0.06874158, 0.09120986, 0.1810615, 0.3607495, 0.7290952", \
            "0.01946804, 0.02831414, 0.03728039, 0.05076331, 0.06874169, 0.09120985, 0.1810608, 0.3607485, 0.7290953", \
            "0.02314998, 0.03093437, 0.03908493, 0.05173678, 0.06907203, 0.09122654, 0.1810627, 0.3607473, 0.7290956", \
            "0.03235146, 0.04067373, 0.04855154, 0.0599521, 0.07521694, 0.09539474, 0.1814149, 0.360748, 0.7290957", \
            "0.05036171, 0.06053177, 0.06955476, 0.08196788, 0.09750284, 0.1161872, 0.192217, 0.3621284, 0.7290955", \
            "0.0821516, 0.09584858, 0.1075906, 0.1230386, 0.1412868, 0.1620253, 0.2370361, 0.3863343, 0.732442", \
            "0.1074459, 0.1236224, 0.1373842, 0.1552992, 0.1760976, 0.1991984, 0.2785657, 0.422958, 0.7480689", \
            "0.1413871, 0.1604653, 0.1766225, 0.1975364, 0.2215918, 0.247937, 0.3348443, 0.4832666, 0.7857066");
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
      capacitance : 0.001336181;
      rise_capacitance : 0.001336175;
      fall_capacitance : 0.001336181;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.059589;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.06956692, 0.08821867, 0.1064084, 0.1332857, 0.1687848, 0.2129401, 0.3889711, 0.7406486, 1.46147", \
            "0.07403846, 0.09265859, 0.1108649, 0.1377931, 0.1733516, 0.2175538, 0.3936401, 0.7453218, 1.466163", \
            "0.0828879, 0.1014218, 0.119629, 0.1466156, 0.1822757, 0.2265875, 0.4028852, 0.7546675, 1.475571", \
            "0.1022493, 0.1206888, 0.1388638, 0.1658668, 0.2015952, 0.246009, 0.4226064, 0.7745968, 1.495579", \
            "0.1327373, 0.1512517, 0.1693669, 0.1963085, 0.2320216, 0.2764639, 0.4532636, 0.8055062, 1.526657", \
            "0.1802001, 0.1985525, 0.2166796, 0.2436905, 0.2795196, 0.3240556, 0.5008854, 0.8533215, 1.57468", \
            "0.2521112, 0.2704543, 0.2884521, 0.3152949, 0.3509611, 0.3954262, 0.5726404, 0.925221, 1.646745", \
            "0.3021769, 0.3207347, 0.3386974, 0.3654363, 0.400996, 0.4453696, 0.6223937, 0.9753085, 1.696867", \
            "0.3614832, 0.3807069, 0.3987551, 0.4253992, 0.460821, 0.5050762, 0.6818649, 1.034754, 1.756569");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.08745656, 0.095406, 0.1023727, 0.1119199, 0.1237834, 0.1379295, 0.1922007, 0.2991544, 0.5180913", \
            "0.09179334, 0.09974532, 0.1067167, 0.1162691, 0.1281381, 0.1422889, 0.1965723, 0.3035472, 0.5225296", \
            "0.101539, 0.1094894, 0.1164651, 0.1260244, 0.1379019, 0.1520612, 0.2063683, 0.3133698, 0.5323865", \
            "0.1248501, 0.1328093, 0.1398022, 0.1493853, 0.1612849, 0.1754636, 0.2298217, 0.3368828, 0.5559632", \
            "0.1727063, 0.1807075, 0.1877449, 0.1973793, 0.2093244, 0.2235389, 0.2779661, 0.3851142, 0.6043104", \
            "0.2611353, 0.2699746, 0.2775869, 0.2878345, 0.3003353, 0.314944, 0.3696846, 0.4768561, 0.6961575", \
            "0.4014636, 0.4121783, 0.4210006, 0.4324688, 0.44604, 0.4615696, 0.518107, 0.6263939, 0.8455893", \
            "0.5036187, 0.5159648, 0.5259424, 0.5385839, 0.5531428, 0.5694558, 0.6272129, 0.7356175, 0.9557825", \
            "0.6305845, 0.6449763, 0.6565127, 0.6709134, 0.6870567, 0.7046123, 0.7643837, 0.8732099, 1.093398");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04439197, 0.06919942, 0.09402899, 0.1312765, 0.1809411, 0.2430191, 0.491323, 0.9879237, 2.005954", \
            "0.04439263, 0.0691998, 0.09402833, 0.1312766, 0.1809404, 0.2430187, 0.4913229, 0.9879248, 2.005954", \
            "0.04439461, 0.06920242, 0.09403146, 0.131278, 0.1809407, 0.2430187, 0.4913226, 0.987925, 2.005954", \
            "0.04441785, 0.06920502, 0.09403166, 0.1312786, 0.1809413, 0.2430185, 0.4913222, 0.9879253, 2.005954", \
            "0.04508353, 0.06964808, 0.0943419, 0.1314474, 0.1809617, 0.243018, 0.4913223, 0.9879256, 2.005954", \
            "0.04577364, 0.07017378, 0.0948957, 0.1321407, 0.1816465, 0.2435682, 0.4914461, 0.987925, 2.005955", \
            "0.04812944, 0.07143019, 0.09560012, 0.1324716, 0.1820157, 0.244095, 0.4921743, 0.9882675, 2.005955", \
            "0.05105903, 0.07315995, 0.09665697, 0.1330176, 0.1822845, 0.2442392, 0.492563, 0.9886616, 2.006081", \
            "0.05627467, 0.07660133, 0.09889327, 0.1342416, 0.1828921, 0.2445585, 0.4926729, 0.9890761, 2.00649");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02073087, 0.02777546, 0.03452245, 0.04440046, 0.05745971, 0.07388669, 0.1412173, 0.2792304, 0.5641584", \
            "0.02073022, 0.0277805, 0.03452356, 0.04439759, 0.05745607, 0.07388334, 0.1412152, 0.2792294, 0.5641568", \
            "0.02074193, 0.0277844, 0.03452373, 0.0443928, 0.05745798, 0.07388144, 0.1412114, 0.2792297, 0.5641581", \
            "0.02080648, 0.02784602, 0.03457185, 0.04442208, 0.05747139, 0.07388807, 0.1412132, 0.2792305, 0.5641595", \
            "0.02101771, 0.02801758, 0.03470515, 0.04452118, 0.05753473, 0.07392359, 0.1412193, 0.2792287, 0.5641586", \
            "0.02480109, 0.03158045, 0.03808488, 0.04764401, 0.06020926, 0.07606484, 0.1420064, 0.2793246, 0.5641602", \
            "0.03306639, 0.03959723, 0.04573772, 0.05475917, 0.06679933, 0.08210182, 0.1464687, 0.2816115, 0.5647453", \
            "0.0397967, 0.04659119, 0.05265024, 0.06132338, 0.07279872, 0.08739615, 0.1495571, 0.2837498, 0.5660812", \
            "0.04844842, 0.05584139, 0.06218797, 0.07079914, 0.08177521, 0.09554713, 0.1546724, 0.2857409, 0.5677017");
        }
      }
    }
  }
}
