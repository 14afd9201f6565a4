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
      capacitance : 0.001916482;
      rise_capacitance : 0.001916482;
      fall_capacitance : 0.001916431;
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
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01102123, 0.01395286, 0.01682146, 0.02106757, 0.02668111, 0.03366259, 0.06147523, 0.1169929, 0.23074", \
            "0.01358203, 0.01696553, 0.01981398, 0.02405676, 0.0296741, 0.03666438, 0.06449889, 0.1200344, 0.2338007", \
            "0.01614894, 0.02092525, 0.02492771, 0.03006374, 0.03588908, 0.04283648, 0.07062313, 0.1261452, 0.2399125", \
            "0.01852069, 0.02523812, 0.03090415, 0.03822728, 0.04661256, 0.0556916, 0.0847605, 0.140078, 0.2537429", \
            "0.01892207, 0.02814703, 0.03596935, 0.04611205, 0.05776113, 0.07040732, 0.1101503, 0.1686208, 0.2817654", \
            "0.01423385, 0.02669894, 0.0373628, 0.05128277, 0.06735368, 0.08486151, 0.1400097, 0.220157, 0.3407021", \
            "-0.001615697, 0.01470872, 0.02886185, 0.04751808, 0.06924774, 0.09308983, 0.1688066, 0.279215, 0.4436183", \
            "-0.01778987, 0.0007379876, 0.01694291, 0.03843744, 0.06361242, 0.09136678, 0.1801019, 0.310191, 0.5039895", \
            "-0.04216203, -0.02138724, -0.003025361, 0.02150578, 0.05041528, 0.08245139, 0.1856696, 0.3381724, 0.5659336");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.006953433, 0.01060996, 0.01433964, 0.01993724, 0.0274092, 0.03674873, 0.07411252, 0.1488523, 0.3020648", \
            "0.009073006, 0.01189642, 0.01505971, 0.0201652, 0.02740735, 0.03674442, 0.07411595, 0.1488533, 0.3020669", \
            "0.01336748, 0.01679133, 0.01968239, 0.02370719, 0.0297557, 0.03794923, 0.07411213, 0.1488505, 0.3020671", \
            "0.02129383, 0.02579521, 0.02964913, 0.03475383, 0.04076902, 0.0474306, 0.07775398, 0.1488535, 0.3020678", \
            "0.03508413, 0.04113211, 0.04622146, 0.05286105, 0.06061556, 0.0692463, 0.09775624, 0.1574958, 0.3021025", \
            "0.06028102, 0.06851815, 0.07543456, 0.08437194, 0.09466755, 0.1059554, 0.1426947, 0.199776, 0.3211049", \
            "0.1064531, 0.1174343, 0.1268232, 0.1389936, 0.1529515, 0.1681239, 0.2164272, 0.2896522, 0.4064269", \
            "0.1447834, 0.1572199, 0.1680972, 0.1823364, 0.1987274, 0.2165306, 0.2728027, 0.3567772, 0.4893332", \
            "0.1978498, 0.211488, 0.2238314, 0.2402894, 0.2594278, 0.2802892, 0.3460235, 0.4429209, 0.5934747");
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
      capacitance : 0.007641487;
      rise_capacitance : 0.007641487;
      fall_capacitance : 0.007641436;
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
          values ("0.01566758, 0.02166609, 0.02752744, 0.03615702, 0.04749471, 0.06153461, 0.117212, 0.2280764, 0.4550977", \
            "0.0187283, 0.0244509, 0.03018686, 0.03875487, 0.05009287, 0.06416296, 0.1199705, 0.2309521, 0.4580231", \
            "0.02342568, 0.03062046, 0.03648372, 0.04481208, 0.05598032, 0.06995329, 0.1257043, 0.2367613, 0.4639417", \
            "0.02983246, 0.03950306, 0.04772235, 0.05836692, 0.07061101, 0.08428929, 0.1394348, 0.250215, 0.4773427", \
            "0.0391922, 0.05130924, 0.06189561, 0.07598906, 0.09247577, 0.1105461, 0.1687329, 0.278393, 0.5047958", \
            "0.05424721, 0.06952977, 0.08277018, 0.1004772, 0.1216053, 0.145365, 0.2228641, 0.3392585, 0.5634174", \
            "0.07843842, 0.0979123, 0.1147585, 0.1370999, 0.1635338, 0.1932569, 0.2931213, 0.4475183, 0.6857255", \
            "0.09695882, 0.1188748, 0.1379826, 0.1633469, 0.1932658, 0.2267388, 0.3388561, 0.5159293, 0.7902637", \
            "0.1214926, 0.1458068, 0.1673107, 0.1960232, 0.2299311, 0.2677718, 0.3935359, 0.5933504, 0.9108333");
        }
        cell_fall (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.0105037, 0.01352705, 0.0164674, 0.02081511, 0.02655391, 0.03368851, 0.0620946, 0.118779, 0.2348936", \
            "0.01298713, 0.0166018, 0.01953325, 0.02387767, 0.02962417, 0.03677038, 0.06521053, 0.1219315, 0.2380691", \
            "0.01546381, 0.0205388, 0.024717, 0.03001661, 0.0359832, 0.04308899, 0.07149472, 0.1282252, 0.2444241", \
            "0.0178789, 0.02501046, 0.03092684, 0.03849707, 0.04710106, 0.05636089, 0.08595933, 0.1425118, 0.2586575", \
            "0.01866797, 0.02846546, 0.03663594, 0.04712908, 0.05908887, 0.07200877, 0.1123616, 0.1717057, 0.2873836", \
            "0.01515725, 0.02840428, 0.0395577, 0.05397506, 0.07049489, 0.08839753, 0.1444623, 0.225529, 0.3476524", \
            "0.002147058, 0.01949332, 0.03431877, 0.05368076, 0.07606503, 0.100492, 0.1775659, 0.2893699, 0.4553483", \
            "-0.01137197, 0.008302937, 0.02529024, 0.04762407, 0.07359353, 0.102068, 0.1924974, 0.3243068, 0.520103", \
            "-0.03186049, -0.009829005, 0.009428726, 0.0349468, 0.06481189, 0.09773078, 0.2030676, 0.3577282, 0.5879314");
        }
        rise_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.01419753, 0.02279421, 0.03137416, 0.04424473, 0.06140642, 0.082854, 0.1686382, 0.3402068, 0.6919228", \
            "0.0154616, 0.02305302, 0.03137659, 0.04424327, 0.06140358, 0.08285056, 0.1686404, 0.3402092, 0.6919208", \
            "0.02102465, 0.02713678, 0.03412391, 0.04549047, 0.0616278, 0.08285045, 0.1686388, 0.3402035, 0.6919201", \
            "0.02860423, 0.03772754, 0.04541488, 0.05491706, 0.068728, 0.0871994, 0.1686422, 0.3402041, 0.6919151", \
            "0.03989023, 0.0512973, 0.06141667, 0.07473606, 0.09015339, 0.1068202, 0.1782992, 0.340392, 0.6919195", \
            "0.06120311, 0.0741703, 0.08614832, 0.1028106, 0.1229891, 0.1455287, 0.218235, 0.3612866, 0.6925124", \
            "0.1016936, 0.1163011, 0.1299221, 0.1490037, 0.1727762, 0.2005747, 0.2955907, 0.4409472, 0.7348128", \
            "0.1361505, 0.1512852, 0.1658126, 0.1862753, 0.2117372, 0.2416245, 0.3474286, 0.5144797, 0.7976392", \
            "0.1848451, 0.1997668, 0.2149367, 0.236762, 0.2640779, 0.2960902, 0.4108747, 0.601023, 0.9001739");
        }
        fall_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.006285678, 0.0099499, 0.01375831, 0.01949622, 0.02713397, 0.03668619, 0.07487918, 0.1512814, 0.3078962", \
            "0.008523632, 0.01129763, 0.01451345, 0.01973601, 0.02713912, 0.03668382, 0.07488328, 0.1512697, 0.3078817", \
            "0.01251893, 0.01613349, 0.01915795, 0.02323871, 0.02942214, 0.03781685, 0.07487701, 0.1512802, 0.3078964", \
            "0.02008623, 0.02485888, 0.02887766, 0.03413837, 0.04029637, 0.04708321, 0.07826163, 0.151278, 0.3078845", \
            "0.03330868, 0.03973464, 0.04504878, 0.05191017, 0.05987601, 0.06869193, 0.09767672, 0.1592262, 0.3078965", \
            "0.05757049, 0.06631437, 0.07353721, 0.082784, 0.09335766, 0.1049062, 0.1423332, 0.2002162, 0.325373", \
            "0.1022784, 0.1138538, 0.1236463, 0.1362304, 0.1505685, 0.1660881, 0.2152857, 0.289658, 0.4079363", \
            "0.1395648, 0.1525808, 0.1638986, 0.1786133, 0.1954492, 0.2136561, 0.2709504, 0.3562298, 0.4905674", \
            "0.1913581, 0.2054849, 0.2182802, 0.2352662, 0.254918, 0.2762496, 0.3431598, 0.4415188, 0.5942167");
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
      capacitance : 0.00191641;
      rise_capacitance : 0.00191641;
      fall_capacitance : 0.001916379;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001890328;
      rise_capacitance : 0.001890328;
      fall_capacitance : 0.001870297;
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
          values ("0.01814934, 0.02417168, 0.03000849, 0.03857248, 0.04981033, 0.06372497, 0.1189121, 0.2288169, 0.4538568", \
            "0.02092671, 0.02677233, 0.03255719, 0.04112704, 0.05240851, 0.06637918, 0.1217022, 0.2317076, 0.4568146", \
            "0.0260555, 0.03285897, 0.03850695, 0.04690622, 0.05809464, 0.07202977, 0.1273904, 0.2374813, 0.4626625", \
            "0.03279709, 0.04196149, 0.04987824, 0.0602468, 0.07222255, 0.08589657, 0.1408336, 0.2507713, 0.4759244", \
            "0.04191063, 0.05358896, 0.06385561, 0.07759912, 0.09378295, 0.1116194, 0.169409, 0.2784303, 0.5030233", \
            "0.05506228, 0.07021739, 0.08337945, 0.1009266, 0.1217901, 0.1452431, 0.2221315, 0.3380377, 0.5606575", \
            "0.07332263, 0.09322896, 0.1104798, 0.1332917, 0.1601027, 0.189995, 0.2893726, 0.4431596, 0.6806839", \
            "0.08568705, 0.1084955, 0.1283608, 0.1546526, 0.1854822, 0.2196887, 0.3323736, 0.5086591, 0.7826855", \
            "0.1007154, 0.1265559, 0.1492758, 0.1794758, 0.2149326, 0.254208, 0.3824705, 0.582107, 0.8989255");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01640433, 0.02127657, 0.02604039, 0.03309026, 0.04240594, 0.05398915, 0.1001256, 0.1922069, 0.380866", \
            "0.01896328, 0.02381927, 0.02859746, 0.03567673, 0.04502716, 0.05664254, 0.1028419, 0.1949653, 0.3836567", \
            "0.02302321, 0.02909099, 0.03422866, 0.04124137, 0.05056489, 0.06217646, 0.1083987, 0.2005523, 0.3892696", \
            "0.02781342, 0.03606905, 0.04318599, 0.05254856, 0.06343074, 0.07534654, 0.12129, 0.2133283, 0.4019978", \
            "0.03256104, 0.04358953, 0.05309311, 0.06560691, 0.08022385, 0.09636231, 0.1482691, 0.2395586, 0.4278154", \
            "0.03596374, 0.05063573, 0.06333074, 0.08007438, 0.09963211, 0.121203, 0.1908915, 0.2956231, 0.4821794", \
            "0.03503093, 0.05415495, 0.07083575, 0.0929627, 0.1189259, 0.1476446, 0.2404188, 0.3799647, 0.5948621", \
            "0.03115675, 0.05289845, 0.07197359, 0.09737638, 0.1272843, 0.1604575, 0.2679596, 0.4295962, 0.6788527", \
            "0.0236052, 0.04808888, 0.06973138, 0.09869311, 0.1329268, 0.1710188, 0.2950028, 0.4819103, 0.7696205");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01684903, 0.02536046, 0.03387099, 0.04663422, 0.06365274, 0.08492251, 0.170001, 0.3401573, 0.6889746", \
            "0.01747489, 0.02537265, 0.03387178, 0.04663591, 0.06365294, 0.08492212, 0.170002, 0.3401562, 0.6889744", \
            "0.02243621, 0.02885817, 0.03599318, 0.0474922, 0.06371801, 0.08492165, 0.170002, 0.340157, 0.6889738", \
            "0.03175495, 0.04012594, 0.04707833, 0.05659975, 0.07040424, 0.0888573, 0.1700016, 0.340157, 0.6889738", \
            "0.04512002, 0.05564383, 0.06507237, 0.07766385, 0.09246232, 0.1086953, 0.1795008, 0.3403267, 0.6889732", \
            "0.06976138, 0.08216306, 0.09346195, 0.109134, 0.1282297, 0.1497782, 0.2205243, 0.3616962, 0.6896477", \
            "0.1147457, 0.1298039, 0.1434015, 0.1620113, 0.1847661, 0.2111568, 0.3021315, 0.4440627, 0.7335885", \
            "0.1518662, 0.1683173, 0.1834186, 0.2040843, 0.2291306, 0.2579297, 0.358816, 0.5206573, 0.7986518", \
            "0.2033368, 0.2206805, 0.2372029, 0.2601307, 0.2879539, 0.3197009, 0.4299517, 0.6125776, 0.9050801");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01345476, 0.01983021, 0.02619848, 0.03574179, 0.04846491, 0.06436536, 0.1279607, 0.2551464, 0.5158722", \
            "0.0141612, 0.01997703, 0.02618903, 0.03574111, 0.04846406, 0.06436521, 0.127961, 0.2551448, 0.5158731", \
            "0.01886646, 0.02355665, 0.02868607, 0.03701839, 0.04884603, 0.06435888, 0.1279611, 0.2551454, 0.5158729", \
            "0.02649197, 0.03297994, 0.03883515, 0.0465681, 0.0562846, 0.06943672, 0.1282926, 0.2551458, 0.5158725", \
            "0.04127611, 0.04911221, 0.0559738, 0.06529068, 0.07668822, 0.08990167, 0.1400855, 0.2563989, 0.5158731", \
            "0.06861004, 0.07886607, 0.08762719, 0.0991816, 0.1128615, 0.1283692, 0.1825551, 0.2824112, 0.5191427", \
            "0.1179481, 0.1316252, 0.1433299, 0.1585968, 0.1762963, 0.1958271, 0.2606704, 0.3680226, 0.5724133", \
            "0.1583238, 0.1740031, 0.1876077, 0.2054178, 0.2260134, 0.2485727, 0.3218134, 0.4388385, 0.6432135", \
            "0.2137021, 0.2312534, 0.2468529, 0.2675085, 0.2915005, 0.3177346, 0.4016856, 0.5313024, 0.7509743");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02465002, 0.03045563, 0.03614338, 0.0445676, 0.05569934, 0.06953851, 0.1246143, 0.2344677, 0.4594819", \
            "0.02734068, 0.03313056, 0.03882402, 0.04726678, 0.05842471, 0.0722896, 0.1274242, 0.2373222, 0.4623732", \
            "0.03360705, 0.03924859, 0.04485004, 0.05321053, 0.06431248, 0.0781453, 0.1332558, 0.2431637, 0.468234", \
            "0.04371865, 0.05138143, 0.0582549, 0.06754475, 0.0786373, 0.09225691, 0.1469626, 0.2566412, 0.4815976", \
            "0.05707025, 0.06693012, 0.07594023, 0.08828829, 0.1031311, 0.1197913, 0.1758737, 0.2845986, 0.5089012", \
            "0.07739449, 0.08976263, 0.1010639, 0.1166859, 0.1357903, 0.1576689, 0.2309984, 0.3447006, 0.5668998", \
            "0.1089056, 0.124753, 0.1391072, 0.1587659, 0.1826283, 0.2099528, 0.3038742, 0.4530294, 0.6876895", \
            "0.1320446, 0.1501603, 0.1665456, 0.1889158, 0.2159339, 0.2466931, 0.3518924, 0.5220101, 0.7911979", \
            "0.1615408, 0.1821747, 0.2008612, 0.2263599, 0.2570774, 0.2918976, 0.4098329, 0.6008233, 0.9107206");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01980892, 0.02464652, 0.02938272, 0.03640127, 0.04569035, 0.05725474, 0.1033607, 0.1954276, 0.3840825", \
            "0.02200712, 0.02689067, 0.03166964, 0.03874043, 0.04807746, 0.05967962, 0.1058521, 0.197961, 0.3866534", \
            "0.02535384, 0.03092985, 0.0359863, 0.0431064, 0.05248728, 0.06413336, 0.1103959, 0.2025634, 0.3912895", \
            "0.02951534, 0.03670576, 0.04299766, 0.05151783, 0.0619388, 0.07408945, 0.120475, 0.2127322, 0.4015115", \
            "0.03261432, 0.04253797, 0.05105279, 0.06222903, 0.07530306, 0.08992894, 0.140626, 0.2331066, 0.4219377", \
            "0.03224021, 0.04579068, 0.05748453, 0.07282405, 0.09061689, 0.1101191, 0.1731383, 0.2747676, 0.4641115", \
            "0.02438425, 0.0421446, 0.05767209, 0.07824735, 0.1023017, 0.1287649, 0.2132901, 0.3397037, 0.5478698", \
            "0.01444439, 0.03479268, 0.05266154, 0.07642561, 0.1043209, 0.1351283, 0.2339332, 0.3804014, 0.610292", \
            "-0.002062639, 0.02113705, 0.04162009, 0.06895335, 0.1011353, 0.1367824, 0.25169, 0.422242, 0.6829694");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02367022, 0.03218237, 0.04070276, 0.05348461, 0.07053253, 0.09183986, 0.1770339, 0.3473294, 0.6962991", \
            "0.02366768, 0.03218316, 0.04070262, 0.05348477, 0.07053132, 0.09183992, 0.1770338, 0.3473286, 0.6963002", \
            "0.02692113, 0.03422532, 0.04189575, 0.05389009, 0.07053928, 0.09184003, 0.1770341, 0.3473294, 0.6963006", \
            "0.03712138, 0.04472657, 0.05125314, 0.06152178, 0.0759646, 0.09495265, 0.1770349, 0.3473295, 0.6963005", \
            "0.05089899, 0.06111287, 0.07018392, 0.08234802, 0.0966703, 0.1132973, 0.1855725, 0.3474348, 0.6963005", \
            "0.07333815, 0.08615595, 0.09772867, 0.1135573, 0.1326019, 0.1539915, 0.2248625, 0.3677501, 0.696871", \
            "0.1126062, 0.1286841, 0.1429373, 0.1623341, 0.1859236, 0.2130142, 0.3048819, 0.4477855, 0.7396073", \
            "0.1441406, 0.1624904, 0.178585, 0.200245, 0.2263311, 0.2562165, 0.3594372, 0.5226911, 0.8033319", \
            "0.186734, 0.2076587, 0.2259447, 0.250365, 0.2794647, 0.3124649, 0.4263538, 0.6119529, 0.9073109");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01347481, 0.01983427, 0.02620041, 0.03574238, 0.04846184, 0.06436515, 0.1279595, 0.2551464, 0.5158723", \
            "0.0137384, 0.01989804, 0.02621688, 0.03574319, 0.04846325, 0.06436511, 0.12796, 0.2551457, 0.5158724", \
            "0.0165669, 0.02182621, 0.02753817, 0.03646371, 0.04871547, 0.06437966, 0.1279604, 0.2551463, 0.5158723", \
            "0.02357377, 0.02903902, 0.03442316, 0.042376, 0.05306231, 0.06735988, 0.1283045, 0.2551464, 0.5158731", \
            "0.03752125, 0.04346926, 0.04910783, 0.05723787, 0.06782582, 0.08095818, 0.1353166, 0.2562416, 0.5158715", \
            "0.06374179, 0.07076544, 0.07736694, 0.08665097, 0.0982446, 0.1119839, 0.164369, 0.2719319, 0.5185298", \
            "0.1088568, 0.1180965, 0.1266471, 0.1384268, 0.1527348, 0.1691283, 0.2266987, 0.3312556, 0.550913", \
            "0.1439809, 0.1547065, 0.1647129, 0.178466, 0.1950177, 0.2137298, 0.2773746, 0.3860038, 0.5982044", \
            "0.1908165, 0.2029949, 0.2145657, 0.2306077, 0.2499316, 0.2716381, 0.3437522, 0.4607778, 0.6753341");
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
      capacitance : 0.001547646;
      rise_capacitance : 0.001547646;
      fall_capacitance : 0.001547621;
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
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03244435, 0.03953634, 0.04637233, 0.05641453, 0.06962524, 0.08601153, 0.1511585, 0.2811067, 0.5473408", \
            "0.03514391, 0.0421765, 0.04899859, 0.05905422, 0.07229335, 0.08871069, 0.153921, 0.2839061, 0.5501566", \
            "0.03976537, 0.04672014, 0.05349321, 0.06352682, 0.07677565, 0.09322225, 0.1585194, 0.2885687, 0.5548598", \
            "0.0455919, 0.05263276, 0.05942896, 0.06949956, 0.0827904, 0.09922095, 0.1645544, 0.294671, 0.5610107", \
            "0.0513393, 0.05873735, 0.0656319, 0.07569681, 0.08896741, 0.1054621, 0.1709819, 0.3011093, 0.5674843", \
            "0.05431517, 0.06294857, 0.07043562, 0.08090923, 0.09443621, 0.1111427, 0.1771003, 0.3075812, 0.5739307", \
            "0.04874602, 0.05932603, 0.06844949, 0.08046458, 0.09498722, 0.1123526, 0.1800855, 0.3123571, 0.5794111", \
            "0.03953258, 0.05111959, 0.06130483, 0.07479951, 0.09067918, 0.1088995, 0.1781545, 0.3125691, 0.5813487", \
            "0.02355873, 0.03619691, 0.04742649, 0.0625381, 0.08039865, 0.1003595, 0.172084, 0.3092802, 0.5816362");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03625083, 0.04127137, 0.04571733, 0.05185877, 0.05956518, 0.06884962, 0.1049983, 0.1767759, 0.3238233", \
            "0.03910484, 0.04412201, 0.04857307, 0.05472428, 0.06244229, 0.07173745, 0.1079141, 0.1797191, 0.3268001", \
            "0.04526621, 0.05029991, 0.05477312, 0.06095123, 0.06869459, 0.07801066, 0.1142346, 0.1860845, 0.3332016", \
            "0.05531215, 0.06072041, 0.06548351, 0.07199507, 0.07999314, 0.08942935, 0.1257156, 0.1975914, 0.3447728", \
            "0.06909923, 0.07489894, 0.07994922, 0.08677287, 0.09509727, 0.1048703, 0.1418977, 0.213955, 0.3611626", \
            "0.09079644, 0.09739122, 0.1030141, 0.110471, 0.1193985, 0.1296643, 0.1672207, 0.2396663, 0.3873353", \
            "0.1246719, 0.132674, 0.1394519, 0.1482943, 0.1586393, 0.1702696, 0.2108928, 0.2846558, 0.4324209", \
            "0.1495851, 0.1585636, 0.1661868, 0.1761174, 0.187645, 0.2004435, 0.244172, 0.3209059, 0.4696483", \
            "0.1813879, 0.1915093, 0.2001389, 0.2113998, 0.2244418, 0.238798, 0.2866853, 0.3682395, 0.5207354");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01832966, 0.02824352, 0.03830248, 0.05348466, 0.07377944, 0.09917422, 0.200766, 0.4039452, 0.8204583", \
            "0.01836995, 0.02826718, 0.03831358, 0.05348768, 0.07378022, 0.09917432, 0.2007669, 0.403946, 0.8204578", \
            "0.01879838, 0.02846771, 0.03841138, 0.05352176, 0.07379104, 0.09917509, 0.2007669, 0.4039455, 0.8204583", \
            "0.01998295, 0.02940345, 0.03921148, 0.05408005, 0.07416681, 0.09941746, 0.2007693, 0.4039459, 0.8204581", \
            "0.02275724, 0.0314911, 0.04075557, 0.0552343, 0.07505643, 0.1001815, 0.2012326, 0.4040222, 0.8204572", \
            "0.02810421, 0.03666241, 0.04532137, 0.05895371, 0.07802725, 0.1025902, 0.2028754, 0.4048514, 0.8206398", \
            "0.03596797, 0.04599979, 0.05489533, 0.06798288, 0.08602114, 0.1095193, 0.2083382, 0.4090233, 0.8223544", \
            "0.04158742, 0.05259829, 0.06238234, 0.07585843, 0.09364647, 0.1165652, 0.2137635, 0.4142116, 0.8258073", \
            "0.04906299, 0.06071901, 0.0715258, 0.08623596, 0.1044414, 0.1270868, 0.2222568, 0.422099, 0.8326638");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01261188, 0.0174567, 0.02212539, 0.0290558, 0.0383441, 0.05010982, 0.09838379, 0.1966567, 0.3988065", \
            "0.01265089, 0.0174862, 0.02214571, 0.02907139, 0.03835054, 0.05011078, 0.09838289, 0.1966557, 0.3988078", \
            "0.01294002, 0.01771154, 0.02232675, 0.02920248, 0.03844423, 0.05017401, 0.09839601, 0.1966564, 0.3988092", \
            "0.01476961, 0.0195704, 0.02416704, 0.03085003, 0.03977564, 0.05116772, 0.0986474, 0.1966763, 0.3988074", \
            "0.01725904, 0.02194042, 0.02644052, 0.03306627, 0.04193788, 0.05324192, 0.1002168, 0.1972833, 0.3988175", \
            "0.02184864, 0.02655118, 0.03095947, 0.03737273, 0.04587949, 0.05665903, 0.1021566, 0.198677, 0.3996998", \
            "0.03027407, 0.03551989, 0.04018178, 0.04675214, 0.05526804, 0.06585729, 0.1094656, 0.2022672, 0.4013356", \
            "0.03686107, 0.04265435, 0.0476943, 0.0546071, 0.06335839, 0.07412085, 0.1177206, 0.2086943, 0.4040037", \
            "0.04548162, 0.05199343, 0.05758817, 0.06509437, 0.07432158, 0.08542077, 0.1296274, 0.2202212, 0.4113951");
        }
      }
    }
  }
}
