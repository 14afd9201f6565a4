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
      capacitance : 0.001962453;
      rise_capacitance : 0.001962031;
      fall_capacitance : 0.001962453;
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
          values ("0.03578797, 0.04545687, 0.06898672, 0.110536, 0.2020183, 0.3843624, 0.7577943", \
            "0.04578229, 0.05532377, 0.07880999, 0.1204775, 0.2121591, 0.3946691, 0.7682219", \
            "0.0692105, 0.07865315, 0.1018346, 0.1433946, 0.2351888, 0.4179051, 0.7916392", \
            "0.1079279, 0.1224787, 0.149193, 0.1902956, 0.2818484, 0.4646174, 0.8385289", \
            "0.1700832, 0.19322, 0.2352313, 0.2877087, 0.3790318, 0.5613514, 0.9352072", \
            "0.2673058, 0.3041403, 0.370468, 0.4522304, 0.573754, 0.7564772, 1.129471", \
            "0.3377169, 0.3846436, 0.4688466, 0.572128, 0.7244936, 0.9263633, 1.298193", \
            "0.4249501, 0.4845716, 0.5912101, 0.7214566, 0.9124709, 1.160679, 1.536317");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02163672, 0.02589747, 0.0362079, 0.05446848, 0.09482235, 0.1753959, 0.3404937", \
            "0.03041249, 0.0350035, 0.04537573, 0.06370322, 0.1041107, 0.1847197, 0.34985", \
            "0.04537623, 0.05250815, 0.0659395, 0.08460631, 0.1250512, 0.2056968, 0.3708577", \
            "0.06716579, 0.07805814, 0.09841296, 0.1246554, 0.1671545, 0.2477437, 0.4128947", \
            "0.09944986, 0.1164073, 0.1476481, 0.1873891, 0.2485802, 0.3345928, 0.4994941", \
            "0.144068, 0.1710373, 0.2197038, 0.2803817, 0.3722511, 0.4962742, 0.6734833", \
            "0.1720733, 0.206767, 0.2686121, 0.3447369, 0.4587216, 0.6111852, 0.8226475", \
            "0.2018349, 0.2466548, 0.325571, 0.4213757, 0.5630326, 0.7505449, 1.008396");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02681061, 0.03981886, 0.07234912, 0.1309029, 0.2610162, 0.5212454, 1.054712", \
            "0.02681442, 0.03982036, 0.07234721, 0.1309016, 0.261018, 0.5212463, 1.054712", \
            "0.03199112, 0.0423848, 0.07241477, 0.1309029, 0.2610175, 0.5212461, 1.054712", \
            "0.05032459, 0.05888316, 0.08148124, 0.1326205, 0.2610178, 0.521245, 1.054711", \
            "0.08364978, 0.095762, 0.1190823, 0.1566802, 0.2662604, 0.5212452, 1.054712", \
            "0.1420522, 0.159536, 0.1922682, 0.2354864, 0.317469, 0.5337672, 1.054712", \
            "0.1881043, 0.2095317, 0.2491747, 0.3006576, 0.3838713, 0.5700419, 1.056644", \
            "0.2488451, 0.2752616, 0.3235613, 0.3853862, 0.483349, 0.6448523, 1.083268");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01093882, 0.01613355, 0.02921087, 0.05275918, 0.1051032, 0.209799, 0.4244265", \
            "0.01333738, 0.01747535, 0.02937018, 0.05275706, 0.1051038, 0.2097973, 0.4244245", \
            "0.02102506, 0.0254873, 0.03478672, 0.0545011, 0.1051027, 0.209799, 0.4244251", \
            "0.03366115, 0.03995251, 0.05209266, 0.0686323, 0.1102134, 0.2097987, 0.424427", \
            "0.05566354, 0.06460859, 0.08170964, 0.1045167, 0.1416812, 0.2224913, 0.4244317", \
            "0.09444827, 0.107004, 0.1309217, 0.1627434, 0.2141073, 0.2880906, 0.4517139", \
            "0.125734, 0.1406798, 0.1690189, 0.2067383, 0.267657, 0.3550098, 0.5006633", \
            "0.1679129, 0.1857465, 0.2192089, 0.263671, 0.3356485, 0.4388357, 0.5909184");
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
      capacitance : 0.001962134;
      rise_capacitance : 0.001962003;
      fall_capacitance : 0.001962134;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001911469;
      rise_capacitance : 0.001911469;
      fall_capacitance : 0.001893619;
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
          values ("0.03772352, 0.04754472, 0.07121304, 0.1128115, 0.2043058, 0.3866511, 0.7600813", \
            "0.0474491, 0.05718411, 0.08093893, 0.122762, 0.2145053, 0.397023, 0.7705717", \
            "0.07074253, 0.08016918, 0.1036441, 0.1455004, 0.2375026, 0.420287, 0.7940292", \
            "0.110145, 0.1243128, 0.1506571, 0.1920476, 0.2839579, 0.4669436, 0.8409277", \
            "0.1734938, 0.1959436, 0.2372273, 0.2892588, 0.3807717, 0.5634555, 0.937539", \
            "0.2726702, 0.3083463, 0.3734215, 0.4543734, 0.57533, 0.7582105, 1.131578", \
            "0.3445349, 0.3899562, 0.4725258, 0.574738, 0.7263324, 0.9279093, 1.300116", \
            "0.4336049, 0.4912824, 0.595809, 0.7246659, 0.9146605, 1.16228, 1.538042");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03095998, 0.03822263, 0.05587908, 0.08720618, 0.1564654, 0.294768, 0.5781645", \
            "0.0391445, 0.04648381, 0.06429714, 0.09575959, 0.1651233, 0.3034879, 0.5869322", \
            "0.05648396, 0.06538629, 0.08358966, 0.1151749, 0.1846832, 0.3231476, 0.6066563", \
            "0.0816014, 0.0947683, 0.1202363, 0.1545045, 0.2240195, 0.3625591, 0.6461342", \
            "0.118266, 0.1381701, 0.1761116, 0.2260228, 0.3056423, 0.4439243, 0.7274373", \
            "0.1684278, 0.1991095, 0.2565379, 0.3306208, 0.4463335, 0.6079418, 0.8906623", \
            "0.1998836, 0.2386651, 0.3104994, 0.4021101, 0.5436215, 0.7388949, 1.032466", \
            "0.2335528, 0.2827509, 0.3729124, 0.4865218, 0.6599679, 0.8965767, 1.232638");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02879264, 0.04180894, 0.07433501, 0.1328866, 0.2630003, 0.5232298, 1.056696", \
            "0.02880034, 0.04180256, 0.07433572, 0.1328886, 0.2630022, 0.5232285, 1.056696", \
            "0.03338884, 0.04397021, 0.07433885, 0.1328875, 0.2630016, 0.5232293, 1.056696", \
            "0.05178455, 0.05994882, 0.08288502, 0.1343612, 0.2630014, 0.5232299, 1.056694", \
            "0.08585801, 0.09747365, 0.1202312, 0.157934, 0.2679322, 0.5232298, 1.056695", \
            "0.1454832, 0.1621864, 0.1940574, 0.2366822, 0.3186738, 0.5354028, 1.056696", \
            "0.1924478, 0.2128786, 0.2514315, 0.3021757, 0.3848497, 0.5714369, 1.058517", \
            "0.2543658, 0.2794987, 0.3264122, 0.3873083, 0.484548, 0.6460207, 1.084879");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02089399, 0.029912, 0.05239879, 0.09284382, 0.1826947, 0.3623811, 0.730725", \
            "0.02136794, 0.02991581, 0.05239778, 0.0928416, 0.1826949, 0.3623808, 0.7307272", \
            "0.02835082, 0.03495116, 0.05403238, 0.09283347, 0.1826943, 0.3623814, 0.7307274", \
            "0.04221046, 0.05078068, 0.06830536, 0.09983452, 0.1829819, 0.3623792, 0.7307268", \
            "0.06678173, 0.07836198, 0.1013398, 0.1337694, 0.200827, 0.3638583, 0.7307247", \
            "0.1090044, 0.1250552, 0.1563129, 0.1990626, 0.2715505, 0.403243, 0.7345086", \
            "0.1422883, 0.1613544, 0.1982403, 0.2482886, 0.3317407, 0.4609356, 0.7595679", \
            "0.1864946, 0.2091724, 0.2526707, 0.3113448, 0.4082317, 0.5534221, 0.8202586");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04810598, 0.05767953, 0.08107921, 0.122577, 0.2141133, 0.3965963, 0.770207", \
            "0.05804008, 0.06765115, 0.0911468, 0.1327573, 0.2244059, 0.4069708, 0.7806481", \
            "0.0812575, 0.09080363, 0.1142684, 0.1559378, 0.247713, 0.4303979, 0.804168", \
            "0.126262, 0.137692, 0.1614389, 0.2029044, 0.2946313, 0.47739, 0.8512582", \
            "0.1998186, 0.2176991, 0.25318, 0.3007638, 0.3918868, 0.5743853, 0.9482232", \
            "0.3153139, 0.3434809, 0.3990356, 0.4727307, 0.5876266, 0.7695838, 1.142746", \
            "0.3992205, 0.4349453, 0.5052448, 0.5981195, 0.7419324, 0.939405, 1.311537", \
            "0.5034557, 0.5486639, 0.6374452, 0.754348, 0.9343959, 1.17531, 1.549667");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03620844, 0.04336762, 0.06091563, 0.0921817, 0.1614061, 0.2996979, 0.5830663", \
            "0.04436918, 0.05160348, 0.06927902, 0.1006495, 0.1699538, 0.3082914, 0.5917354", \
            "0.06124443, 0.0692579, 0.0872574, 0.1187956, 0.1882516, 0.3266823, 0.6101782", \
            "0.0885957, 0.09912417, 0.1211471, 0.1546618, 0.2244379, 0.3630841, 0.6467059", \
            "0.1316396, 0.1472868, 0.1782711, 0.2213351, 0.2982811, 0.4375886, 0.7215791", \
            "0.194926, 0.2193487, 0.2664117, 0.3286192, 0.4293566, 0.5852315, 0.8707736", \
            "0.2375575, 0.2687771, 0.3281631, 0.4053583, 0.5267412, 0.7037287, 0.9992144", \
            "0.286548, 0.3267062, 0.4020995, 0.4985787, 0.6472144, 0.8546605, 1.177797");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03612951, 0.04919487, 0.08183079, 0.1405187, 0.2708328, 0.5312825, 1.064978", \
            "0.03612444, 0.04919442, 0.08183184, 0.1405176, 0.2708326, 0.5312816, 1.064977", \
            "0.0375523, 0.04967148, 0.08183131, 0.14052, 0.2708325, 0.5312824, 1.064978", \
            "0.05151183, 0.06070323, 0.08712592, 0.1411323, 0.2708314, 0.5312832, 1.064978", \
            "0.08346621, 0.0956804, 0.1193033, 0.1608515, 0.2744647, 0.531283, 1.064978", \
            "0.1391361, 0.1571723, 0.1909578, 0.2351531, 0.3212227, 0.5419218, 1.064978", \
            "0.1828926, 0.2052679, 0.2465579, 0.299488, 0.3844086, 0.5761384, 1.06642", \
            "0.2405569, 0.2684198, 0.3191716, 0.3830928, 0.4827785, 0.6483328, 1.091468");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02090157, 0.02991506, 0.05239187, 0.0928427, 0.1826956, 0.3623814, 0.7307275", \
            "0.02101062, 0.02992801, 0.05239471, 0.09284349, 0.1826924, 0.3623812, 0.7307258", \
            "0.02432451, 0.03220229, 0.05318107, 0.09285041, 0.1826944, 0.362379, 0.7307275", \
            "0.03350791, 0.04175527, 0.06097614, 0.09669867, 0.1829751, 0.3623805, 0.7307255", \
            "0.05166439, 0.06162397, 0.08290091, 0.1171176, 0.1934378, 0.3636591, 0.7307269", \
            "0.08377148, 0.09713581, 0.1239898, 0.1628381, 0.2378747, 0.3875003, 0.733961", \
            "0.1092554, 0.1250461, 0.1563116, 0.1999997, 0.2793294, 0.4238572, 0.7494209", \
            "0.1433757, 0.1620197, 0.1986258, 0.2487605, 0.3355617, 0.4840518, 0.7868349");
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
      capacitance : 0.001556719;
      rise_capacitance : 0.001556603;
      fall_capacitance : 0.001556719;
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
          values ("0.0657048, 0.07826989, 0.1086415, 0.1622138, 0.2803578, 0.5162303, 0.999658", \
            "0.07465566, 0.087152, 0.1175316, 0.171223, 0.2895044, 0.5254453, 1.008921", \
            "0.0946677, 0.1070934, 0.1374475, 0.1912439, 0.3097261, 0.5458179, 1.029359", \
            "0.126914, 0.1394171, 0.169812, 0.2235926, 0.3421956, 0.5784545, 1.062114", \
            "0.177124, 0.1896539, 0.2200022, 0.2739925, 0.3927489, 0.6291093, 1.112896", \
            "0.2528795, 0.2658646, 0.2961928, 0.3499195, 0.4687854, 0.7055163, 1.189368", \
            "0.3053985, 0.3190919, 0.3496896, 0.4032554, 0.5219396, 0.7587399, 1.242797", \
            "0.3673248, 0.382426, 0.4138658, 0.4673083, 0.5857457, 0.8223764, 1.30677");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.07957462, 0.08687357, 0.1024524, 0.127702, 0.1815652, 0.2884796, 0.5074565", \
            "0.08942908, 0.09672584, 0.1123258, 0.1376024, 0.1915029, 0.2984585, 0.5174842", \
            "0.1125966, 0.1199006, 0.1355609, 0.1609065, 0.214879, 0.3219201, 0.5410434", \
            "0.1594299, 0.1668294, 0.1826433, 0.2081154, 0.2621834, 0.369318, 0.5885869", \
            "0.2402683, 0.2485648, 0.2656833, 0.292265, 0.3469155, 0.4540481, 0.6733945", \
            "0.3673709, 0.377519, 0.3969935, 0.4253226, 0.481247, 0.589418, 0.8088836", \
            "0.4592157, 0.4709865, 0.4928495, 0.5229331, 0.5799293, 0.6880773, 0.9084589", \
            "0.5727042, 0.5865058, 0.6117651, 0.6448156, 0.7037573, 0.8121784, 1.032308");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03213106, 0.04881053, 0.09077762, 0.1664093, 0.3344793, 0.6706113, 1.359674", \
            "0.03213942, 0.04881761, 0.09077835, 0.1664093, 0.334479, 0.6706105, 1.359673", \
            "0.03220496, 0.0488389, 0.0907798, 0.166407, 0.3344795, 0.6706114, 1.359673", \
            "0.03306444, 0.04949697, 0.0910814, 0.1664413, 0.3344798, 0.6706101, 1.359674", \
            "0.0345364, 0.05041127, 0.09172762, 0.1671291, 0.3348282, 0.6706107, 1.359674", \
            "0.0386724, 0.05315242, 0.09275968, 0.1675395, 0.3355487, 0.6712293, 1.359736", \
            "0.04312123, 0.05643695, 0.09422584, 0.1679549, 0.3356799, 0.6716301, 1.360139", \
            "0.04999122, 0.06212302, 0.09718626, 0.1689096, 0.3358692, 0.6719728, 1.360543");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01916089, 0.02599063, 0.04251104, 0.0723737, 0.1405346, 0.2791148, 0.5641558", \
            "0.01918371, 0.02600945, 0.04251492, 0.07237628, 0.1405313, 0.2791164, 0.564156", \
            "0.01927508, 0.02608996, 0.04256047, 0.07238964, 0.1405331, 0.2791158, 0.5641558", \
            "0.01984917, 0.02653722, 0.04282193, 0.072504, 0.1405624, 0.2791174, 0.5641575", \
            "0.0239328, 0.03048337, 0.04638085, 0.07523949, 0.141751, 0.2792407, 0.5641559", \
            "0.03214734, 0.03848782, 0.05331401, 0.0805489, 0.1453967, 0.2815326, 0.5649885", \
            "0.0388551, 0.04553821, 0.0599773, 0.08577224, 0.148208, 0.2831162, 0.5661889", \
            "0.04749038, 0.05486272, 0.06971353, 0.09413088, 0.1531566, 0.2848589, 0.5676233");
        }
      }
    }
  }
}
