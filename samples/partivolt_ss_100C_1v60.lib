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
      capacitance : 0.001762625;
      rise_capacitance : 0.0017623;
      fall_capacitance : 0.001762625;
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
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03182324, 0.04249497, 0.05288267, 0.06823447, 0.08851213, 0.1137263, 0.2141577, 0.4146197, 0.8253383", \
            "0.03518704, 0.04588647, 0.0563573, 0.07182502, 0.09221818, 0.1175329, 0.2181491, 0.4187303, 0.8295457", \
            "0.04296761, 0.05349496, 0.06392234, 0.07941846, 0.09989191, 0.1253027, 0.2261562, 0.4269139, 0.8378537", \
            "0.06014985, 0.07206352, 0.08226528, 0.09757639, 0.1179594, 0.143361, 0.2443801, 0.4453708, 0.8564972", \
            "0.08257808, 0.100807, 0.1157389, 0.134537, 0.1555671, 0.1807367, 0.2814841, 0.4825441, 0.8938499", \
            "0.1104943, 0.138009, 0.16072, 0.1893178, 0.2210946, 0.2545156, 0.3592765, 0.559798, 0.9709921", \
            "0.1435856, 0.1828818, 0.2160628, 0.2585072, 0.3061676, 0.3565035, 0.5061585, 0.716331, 1.126455", \
            "0.1633986, 0.2096227, 0.2491178, 0.3002136, 0.3582018, 0.4199246, 0.6045317, 0.8521985, 1.261836", \
            "0.1851175, 0.2388046, 0.2850725, 0.3455305, 0.4149282, 0.4895564, 0.7154414, 1.019597, 1.453181");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01869649, 0.02379972, 0.02879577, 0.03621296, 0.04604309, 0.05829335, 0.1071764, 0.2048321, 0.4049559", \
            "0.02267656, 0.02784727, 0.03289443, 0.04036062, 0.05023371, 0.06251439, 0.1114509, 0.2091489, 0.4093259", \
            "0.03067067, 0.03614733, 0.041223, 0.04873342, 0.05865167, 0.07097114, 0.1199792, 0.2177252, 0.4179481", \
            "0.043397, 0.05189545, 0.05888543, 0.06772001, 0.07781315, 0.09014731, 0.1392158, 0.2370163, 0.437285", \
            "0.06005075, 0.07287167, 0.08343157, 0.09675357, 0.1116307, 0.1273748, 0.1779313, 0.2757013, 0.4759756", \
            "0.0819026, 0.1011035, 0.116949, 0.1369765, 0.1593466, 0.1829827, 0.2538921, 0.3556513, 0.5557083", \
            "0.108454, 0.13677, 0.1602067, 0.1898964, 0.2231273, 0.2582849, 0.3636752, 0.5068084, 0.7159644", \
            "0.12368, 0.1580829, 0.186637, 0.2228826, 0.2635148, 0.3065583, 0.4357465, 0.6110193, 0.8549806", \
            "0.1391209, 0.1805732, 0.2151072, 0.2590586, 0.308444, 0.3608485, 0.5184483, 0.7324251, 1.02933");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02970148, 0.04452863, 0.0593582, 0.08160448, 0.111264, 0.14834, 0.2966396, 0.5932352, 1.201252", \
            "0.02969773, 0.04452497, 0.05936049, 0.08160515, 0.1112632, 0.1483411, 0.2966393, 0.5932341, 1.201252", \
            "0.03029208, 0.04452891, 0.05935805, 0.08160313, 0.1112642, 0.1483411, 0.2966382, 0.5932346, 1.201252", \
            "0.03963233, 0.05041799, 0.06270078, 0.08272215, 0.1112682, 0.1483406, 0.2966388, 0.5932342, 1.201254", \
            "0.06080232, 0.07317293, 0.08309333, 0.0984701, 0.1217216, 0.1536453, 0.296639, 0.593234, 1.201253", \
            "0.09270616, 0.1113473, 0.1263962, 0.1453021, 0.166667, 0.1910685, 0.3100393, 0.593234, 1.201253", \
            "0.1381985, 0.1669066, 0.1902181, 0.2190566, 0.2506066, 0.2835685, 0.3870319, 0.6229792, 1.201253", \
            "0.1694795, 0.2044407, 0.2333796, 0.2695475, 0.3091468, 0.3501445, 0.4713096, 0.6807938, 1.213758", \
            "0.2080496, 0.24951, 0.284562, 0.3291302, 0.3785244, 0.4298223, 0.5787497, 0.7865552, 1.266308");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01286767, 0.01938132, 0.02588725, 0.03564482, 0.04865932, 0.06493726, 0.1300435, 0.2602783, 0.5272523", \
            "0.01287621, 0.01938707, 0.02588577, 0.03563957, 0.0486594, 0.06492946, 0.1300438, 0.2602788, 0.5272555", \
            "0.01557494, 0.02075064, 0.02651759, 0.03572739, 0.04865417, 0.06493834, 0.1300463, 0.2602779, 0.5272524", \
            "0.02436748, 0.02976271, 0.03428997, 0.04134813, 0.05196637, 0.0664193, 0.130049, 0.2602779, 0.5272581", \
            "0.03850184, 0.04610186, 0.05246331, 0.06068283, 0.07016761, 0.0811152, 0.1344897, 0.260275, 0.5272577", \
            "0.06212281, 0.07312515, 0.08222663, 0.09383805, 0.1070196, 0.1212638, 0.1670124, 0.2714562, 0.5272573", \
            "0.1011401, 0.1171546, 0.1303085, 0.1469741, 0.165751, 0.1858317, 0.2478856, 0.3390331, 0.5512761", \
            "0.1307772, 0.1503314, 0.1663339, 0.1865315, 0.2091967, 0.2333553, 0.3074887, 0.4132182, 0.6008176", \
            "0.1689516, 0.1928215, 0.2123187, 0.2368382, 0.2642258, 0.2933083, 0.3820286, 0.5072045, 0.694402");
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
      capacitance : 0.007083437;
      rise_capacitance : 0.007081187;
      fall_capacitance : 0.007083437;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.02803756, 0.03871163, 0.04902599, 0.06420958, 0.08421796, 0.1090757, 0.2080022, 0.4053531, 0.8099304", \
            "0.03140968, 0.0420456, 0.05243376, 0.06773442, 0.08787259, 0.1128437, 0.211998, 0.4095508, 0.8140163", \
            "0.0392822, 0.0496576, 0.05995663, 0.07525834, 0.0954669, 0.1205372, 0.2199574, 0.4177593, 0.8224778", \
            "0.05512815, 0.06797851, 0.0782916, 0.09335985, 0.1134383, 0.1384726, 0.2380477, 0.4361198, 0.8411656", \
            "0.07493784, 0.0944421, 0.110084, 0.1295121, 0.1509279, 0.1757005, 0.2749346, 0.473055, 0.8783347", \
            "0.09965313, 0.1285973, 0.1521607, 0.1815644, 0.2139908, 0.2479046, 0.3523814, 0.5498747, 0.9550055", \
            "0.1304494, 0.1707624, 0.2044995, 0.2474868, 0.2956284, 0.3463706, 0.4967879, 0.7056975, 1.109619", \
            "0.1500113, 0.1969547, 0.2366728, 0.2878891, 0.3459651, 0.407783, 0.5926759, 0.8404725, 1.244349", \
            "0.1724984, 0.2266554, 0.2727868, 0.3328118, 0.4016656, 0.4758009, 0.700847, 1.004523, 1.434844");
        }
        rise_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.02501836, 0.03967026, 0.05430447, 0.07625638, 0.105537, 0.1421256, 0.2884832, 0.5811918, 1.181253", \
            "0.02502204, 0.03967107, 0.05430812, 0.07626244, 0.1055371, 0.1421188, 0.2884845, 0.5811974, 1.181237", \
            "0.02626629, 0.03968322, 0.05430688, 0.07626268, 0.1055361, 0.142128, 0.2884851, 0.581193, 1.181253", \
            "0.03705725, 0.04692351, 0.05858223, 0.07789678, 0.1056601, 0.142125, 0.2884851, 0.5811948, 1.181252", \
            "0.05619479, 0.06958858, 0.08030698, 0.09491023, 0.1173329, 0.1483457, 0.2884816, 0.581197, 1.181255", \
            "0.08460548, 0.1050941, 0.1212087, 0.1410423, 0.1630752, 0.1872516, 0.3033015, 0.5811986, 1.181241", \
            "0.1249429, 0.1556334, 0.1803966, 0.2108099, 0.2437711, 0.2778582, 0.3821448, 0.6132493, 1.181244", \
            "0.153343, 0.1899285, 0.2201533, 0.2579148, 0.2991689, 0.3416778, 0.4657726, 0.6725957, 1.195581", \
            "0.1891166, 0.2316804, 0.267617, 0.3134271, 0.3643612, 0.4173263, 0.5703797, 0.7795405, 1.250439");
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
      capacitance : 0.001762581;
      rise_capacitance : 0.001762287;
      fall_capacitance : 0.001762581;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001731306;
      rise_capacitance : 0.001731306;
      fall_capacitance : 0.001706125;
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
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03380912, 0.04452481, 0.05492422, 0.07028174, 0.09055915, 0.1157751, 0.2162062, 0.4166577, 0.8273504", \
            "0.03715488, 0.04800043, 0.05853345, 0.07404202, 0.09445059, 0.1197673, 0.2203781, 0.420944, 0.8317281", \
            "0.04468057, 0.05543836, 0.06600715, 0.08162193, 0.1021705, 0.1276221, 0.2284959, 0.429238, 0.8401417", \
            "0.06188337, 0.07359193, 0.0839685, 0.09947949, 0.1200381, 0.1455671, 0.2467467, 0.4477629, 0.8588612", \
            "0.08474543, 0.1026864, 0.1174781, 0.1361663, 0.157191, 0.1825527, 0.2836827, 0.4849176, 0.8962521", \
            "0.1131134, 0.140217, 0.1626992, 0.1911051, 0.2227508, 0.2560906, 0.3610108, 0.5619473, 0.9733409", \
            "0.145991, 0.1849413, 0.2179083, 0.2601562, 0.3076708, 0.3579142, 0.507492, 0.7179053, 1.128505", \
            "0.1649738, 0.2110216, 0.2504001, 0.3013821, 0.359284, 0.4209574, 0.6055789, 0.8533714, 1.263553", \
            "0.1849427, 0.2387537, 0.2851016, 0.3456304, 0.4150881, 0.4897786, 0.7158917, 1.020375, 1.454414");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03131286, 0.04613585, 0.0609654, 0.0832078, 0.1128693, 0.1499412, 0.2982403, 0.5948337, 1.202846", \
            "0.03130727, 0.04613347, 0.06096689, 0.08320965, 0.1128651, 0.1499439, 0.2982403, 0.5948316, 1.202847", \
            "0.03158072, 0.046135, 0.06096512, 0.08320833, 0.1128682, 0.1499438, 0.2982404, 0.5948312, 1.202847", \
            "0.04027318, 0.0512762, 0.0637458, 0.08401143, 0.1128682, 0.1499438, 0.2982405, 0.5948319, 1.202847", \
            "0.06201014, 0.07398253, 0.08365001, 0.09916671, 0.1225936, 0.1547308, 0.2982403, 0.5948332, 1.202845", \
            "0.0951968, 0.1131777, 0.1278287, 0.1463522, 0.1673861, 0.191766, 0.3110743, 0.5948328, 1.202846", \
            "0.1432977, 0.1709673, 0.1936013, 0.2217624, 0.2527325, 0.2852233, 0.3879577, 0.6240541, 1.202848", \
            "0.1766738, 0.2104381, 0.238538, 0.2738238, 0.3126378, 0.3529777, 0.4728322, 0.6818537, 1.215085", \
            "0.2179263, 0.2581348, 0.2922255, 0.3357064, 0.3840728, 0.4344789, 0.5815498, 0.7880604, 1.267528");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04542134, 0.05595214, 0.0663003, 0.08165684, 0.1019753, 0.1272503, 0.2278623, 0.4284987, 0.8393395", \
            "0.04901148, 0.0596286, 0.07003674, 0.0854539, 0.1058247, 0.1311409, 0.2318298, 0.4325214, 0.8434265", \
            "0.05670331, 0.06737913, 0.07784498, 0.09333397, 0.1137757, 0.1391537, 0.2399657, 0.4407429, 0.8517194", \
            "0.07511068, 0.08569336, 0.09613369, 0.1116263, 0.1321002, 0.1575262, 0.2584794, 0.4593814, 0.8704542", \
            "0.1060913, 0.1204466, 0.1329228, 0.149277, 0.1696449, 0.194989, 0.2958833, 0.4968461, 0.9080071", \
            "0.146706, 0.1684122, 0.1873031, 0.2120615, 0.240533, 0.2712823, 0.3737323, 0.5743723, 0.9854312", \
            "0.1959643, 0.2277754, 0.2557805, 0.2927776, 0.3355562, 0.3818212, 0.5236312, 0.7308724, 1.141098", \
            "0.2250962, 0.2631468, 0.2969054, 0.3418304, 0.3941329, 0.450996, 0.6259633, 0.8669223, 1.276443", \
            "0.2564965, 0.3013284, 0.3413796, 0.3950764, 0.4581144, 0.5271545, 0.7415224, 1.037397, 1.467594");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04117462, 0.05606637, 0.07094108, 0.09324714, 0.1229815, 0.1601411, 0.3086883, 0.6055758, 1.213913", \
            "0.04117999, 0.05606654, 0.07094049, 0.09324441, 0.1229814, 0.1601407, 0.3086881, 0.6055758, 1.213913", \
            "0.04116577, 0.05606519, 0.07093901, 0.09324784, 0.1229794, 0.1601415, 0.3086878, 0.6055753, 1.213913", \
            "0.04522523, 0.05824064, 0.07194292, 0.09336073, 0.1229839, 0.1601416, 0.3086877, 0.6055762, 1.213912", \
            "0.065078, 0.07633673, 0.08713638, 0.1046187, 0.1297673, 0.1632667, 0.3086882, 0.6055766, 1.213913", \
            "0.09969312, 0.1164449, 0.130537, 0.1487185, 0.1695638, 0.1960188, 0.319415, 0.6055762, 1.213912", \
            "0.1508605, 0.1766344, 0.1980828, 0.2251989, 0.2554763, 0.2876052, 0.392034, 0.6324558, 1.213912", \
            "0.1853321, 0.2174722, 0.2443524, 0.2783733, 0.3161686, 0.3558343, 0.4751234, 0.6882236, 1.225165", \
            "0.226132, 0.2655681, 0.2988543, 0.3412662, 0.3885434, 0.4380632, 0.5839604, 0.7920252, 1.276084");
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
      capacitance : 0.001418444;
      rise_capacitance : 0.001418437;
      fall_capacitance : 0.001418444;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.079279;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.06339596, 0.07702725, 0.09022116, 0.1096613, 0.1352997, 0.1671682, 0.2941316, 0.5476721, 1.067274", \
            "0.06736697, 0.08098744, 0.09419513, 0.1136604, 0.1393265, 0.1712141, 0.2982016, 0.5517554, 1.071389", \
            "0.07539742, 0.08895891, 0.1021663, 0.1216756, 0.1474054, 0.1793563, 0.3064614, 0.5600803, 1.079772", \
            "0.09271774, 0.1062007, 0.1193919, 0.1389307, 0.1647329, 0.1967739, 0.3240968, 0.5778564, 1.09761", \
            "0.1184542, 0.132084, 0.1453711, 0.1649803, 0.190776, 0.2228438, 0.3503233, 0.6042507, 1.124117", \
            "0.1549659, 0.1688234, 0.1820932, 0.201677, 0.2275854, 0.2598163, 0.3875885, 0.6416283, 1.161613", \
            "0.2042292, 0.2191378, 0.2327527, 0.2524155, 0.2782432, 0.3103658, 0.4382644, 0.6928191, 1.212863", \
            "0.2353006, 0.251522, 0.2656963, 0.2856704, 0.3115818, 0.3437009, 0.4715477, 0.7261887, 1.246522", \
            "0.2694329, 0.2878017, 0.3030672, 0.3237626, 0.3499941, 0.38223, 0.5102368, 0.7649181, 1.285666");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03525527, 0.05370715, 0.07231402, 0.1003207, 0.1377125, 0.184467, 0.3714941, 0.7455307, 1.512293", \
            "0.03526349, 0.05370803, 0.07231363, 0.1003226, 0.1377121, 0.1844686, 0.3714941, 0.7455306, 1.512299", \
            "0.03528774, 0.05372593, 0.07232436, 0.100323, 0.1377127, 0.1844687, 0.3714941, 0.7455304, 1.512299", \
            "0.0355059, 0.05381695, 0.07236329, 0.1003334, 0.1377144, 0.1844688, 0.3714935, 0.7455297, 1.512299", \
            "0.03694707, 0.05493616, 0.07317164, 0.1008602, 0.1380242, 0.1846004, 0.3714924, 0.7455311, 1.512299", \
            "0.0397136, 0.05669157, 0.07446856, 0.1018532, 0.1389665, 0.1854563, 0.3719933, 0.7455318, 1.512297", \
            "0.04651544, 0.06161784, 0.07801123, 0.1040883, 0.1402187, 0.1863055, 0.3728956, 0.7463519, 1.512419", \
            "0.05272604, 0.06680686, 0.08209418, 0.1069218, 0.1420624, 0.1874837, 0.3733415, 0.7468951, 1.51291", \
            "0.06108154, 0.07456844, 0.08872995, 0.1119534, 0.1455653, 0.1898926, 0.3743987, 0.7476603, 1.513463");
        }
      }
    }
  }
}
