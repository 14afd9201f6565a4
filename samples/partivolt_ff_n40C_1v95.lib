/* partivolt_ff_n40C_1v95: Partivolt's own cells at corner ff_n40C_1v95 (kit section ff, 1.95 V, -40 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_ff_n40C_1v95) {
  comment : "corner ff_n40C_1v95 alias cold-high-supply section ff vdd 1.95 temperature -40 rc_corner min reference_liberty sky130_fd_sc_hd__ff_n40C_1v95.lib";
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
  nom_voltage : 1.95;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : ff_n40C_1v95;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
      capacitance : 0.002178964;
      rise_capacitance : 0.002178656;
      fall_capacitance : 0.002178964;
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
          values ("0.02026943, 0.02548186, 0.03848108, 0.06158293, 0.1122693, 0.2129338, 0.418744", \
            "0.02669522, 0.03286977, 0.04551169, 0.06837658, 0.11904, 0.219833, 0.4258202", \
            "0.03595033, 0.04473622, 0.0616318, 0.08485917, 0.1350161, 0.2356538, 0.4417165", \
            "0.04866914, 0.06056119, 0.08418125, 0.1159974, 0.1685592, 0.2683057, 0.4739429", \
            "0.06929132, 0.08430743, 0.1155313, 0.1597124, 0.2322125, 0.3378416, 0.5417307", \
            "0.1046459, 0.1231997, 0.1622453, 0.2197014, 0.3192545, 0.4646384, 0.6813287", \
            "0.1712332, 0.1936927, 0.2421443, 0.3142481, 0.4437294, 0.6442032, 0.9444342");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01269109, 0.01566314, 0.02163028, 0.03200281, 0.05483204, 0.1003269, 0.1934105", \
            "0.01518159, 0.01946745, 0.02759251, 0.03852393, 0.061347, 0.1068697, 0.2000623", \
            "0.01698146, 0.02318902, 0.03514646, 0.05094532, 0.07627036, 0.1216637, 0.2148381", \
            "0.01613964, 0.02475655, 0.04152677, 0.0641404, 0.1004269, 0.1517703, 0.2445837", \
            "0.00847473, 0.02045903, 0.04375876, 0.07529015, 0.1268565, 0.200357, 0.3067294", \
            "-0.01452127, 0.001814939, 0.03392244, 0.07749321, 0.148847, 0.2522778, 0.4033184", \
            "-0.07175245, -0.05022416, -0.006576412, 0.05370876, 0.1529397, 0.2969076, 0.5105069");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01506459, 0.02170152, 0.04008341, 0.07326808, 0.1470178, 0.2945014, 0.5968388", \
            "0.02001817, 0.02526386, 0.04103453, 0.07327192, 0.1470148, 0.2944983, 0.59684", \
            "0.02953824, 0.03649438, 0.04988564, 0.07705442, 0.1470159, 0.2945046, 0.5968388", \
            "0.0425732, 0.0524907, 0.07134212, 0.09644046, 0.1557346, 0.2946209, 0.596833", \
            "0.063397, 0.07629098, 0.1029585, 0.1386504, 0.1959867, 0.3138935, 0.597295", \
            "0.1017051, 0.116165, 0.1493034, 0.1988987, 0.2799284, 0.3949814, 0.6366", \
            "0.1804489, 0.1951665, 0.2317049, 0.2923421, 0.4045444, 0.5683305, 0.8057547");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.008114503, 0.01029239, 0.01668326, 0.02969132, 0.05953324, 0.1192659, 0.241672", \
            "0.01200535, 0.01489801, 0.02053158, 0.03138863, 0.0595462, 0.1192612, 0.2416693", \
            "0.01876851, 0.02293463, 0.03092551, 0.041625, 0.06444792, 0.1195335, 0.2416976", \
            "0.02992756, 0.03550934, 0.04654772, 0.06161438, 0.08597539, 0.1307756, 0.2424578", \
            "0.05007217, 0.05745714, 0.0721231, 0.09259814, 0.1268714, 0.1760171, 0.2669061", \
            "0.08723237, 0.09652405, 0.1157554, 0.1427617, 0.1887187, 0.2574085, 0.35828", \
            "0.1628915, 0.1728565, 0.1966408, 0.232168, 0.2931303, 0.3854927, 0.5272262");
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
      capacitance : 0.002179892;
      rise_capacitance : 0.002178646;
      fall_capacitance : 0.002179892;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002140097;
      rise_capacitance : 0.002140097;
      fall_capacitance : 0.002124446;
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
          values ("0.0212253, 0.02659909, 0.03981457, 0.06304821, 0.1137762, 0.2144365, 0.4202504", \
            "0.02771855, 0.03378187, 0.04660179, 0.0697036, 0.1205261, 0.2213578, 0.4273395", \
            "0.03709582, 0.04573711, 0.06251824, 0.08583333, 0.136295, 0.2371194, 0.4432378", \
            "0.04965678, 0.06142575, 0.08490624, 0.1166818, 0.1693845, 0.2694773, 0.4753489", \
            "0.06914191, 0.0842628, 0.1155462, 0.1597716, 0.2324314, 0.3383479, 0.5426889", \
            "0.100815, 0.1200226, 0.1599193, 0.217909, 0.3179324, 0.4639042, 0.681222", \
            "0.157481, 0.1815347, 0.2325023, 0.3068755, 0.4381525, 0.6399589, 0.9416874");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01713961, 0.02091375, 0.03009112, 0.04625781, 0.08179366, 0.1525763, 0.2974487", \
            "0.02090744, 0.02603118, 0.03606648, 0.05223744, 0.08783425, 0.1586865, 0.3036815", \
            "0.02454541, 0.03195126, 0.04643722, 0.06600823, 0.1016764, 0.1725116, 0.3175451", \
            "0.02621252, 0.03633229, 0.05656057, 0.08423825, 0.1293389, 0.2005894, 0.3454219", \
            "0.02289595, 0.03663663, 0.06406672, 0.1022559, 0.1657147, 0.2572716, 0.4035432", \
            "0.007405597, 0.02589612, 0.06294672, 0.1144074, 0.2009781, 0.3286279, 0.5170305", \
            "-0.03600305, -0.01168519, 0.03812654, 0.1080092, 0.2254138, 0.4002696, 0.6642027");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01583776, 0.0226891, 0.04112784, 0.07431746, 0.1480655, 0.2955474, 0.5978732", \
            "0.02051962, 0.02588633, 0.04186128, 0.07432066, 0.1480612, 0.2955488, 0.5978766", \
            "0.03066063, 0.03735012, 0.05051063, 0.07780689, 0.1480667, 0.2955405, 0.5978878", \
            "0.04479248, 0.05426544, 0.07255528, 0.09725586, 0.1565347, 0.2956403, 0.5978887", \
            "0.06758324, 0.08000587, 0.1058015, 0.1406836, 0.1972655, 0.314852, 0.5983006", \
            "0.1088775, 0.1232387, 0.1555881, 0.2039122, 0.283458, 0.3972288, 0.6378958", \
            "0.1919476, 0.207404, 0.2444002, 0.3041027, 0.4138751, 0.5750524, 0.8100485");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01145085, 0.01559864, 0.02698878, 0.04822297, 0.09539372, 0.1897544, 0.3831798", \
            "0.01564409, 0.01955145, 0.02893924, 0.04846018, 0.09539527, 0.18976, 0.3831645", \
            "0.02294758, 0.02828059, 0.03898124, 0.05509271, 0.0967015, 0.1897544, 0.3831864", \
            "0.03492512, 0.04189925, 0.05609846, 0.07591931, 0.111739, 0.1934587, 0.3831891", \
            "0.05650971, 0.0654321, 0.08368481, 0.1100601, 0.1549562, 0.226277, 0.3919718", \
            "0.09578674, 0.1070547, 0.1304154, 0.1639893, 0.2231828, 0.3131056, 0.4590585", \
            "0.1744684, 0.187212, 0.2163579, 0.2596386, 0.3353856, 0.4543359, 0.6397839");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02738244, 0.03270459, 0.04569461, 0.06865294, 0.1191427, 0.2196633, 0.4253732", \
            "0.03466106, 0.03982343, 0.05265817, 0.0755712, 0.1261035, 0.2267072, 0.4325492", \
            "0.04752348, 0.05461586, 0.06933361, 0.09192636, 0.1421892, 0.2427213, 0.4486004", \
            "0.06450577, 0.07434086, 0.09495381, 0.1242733, 0.175532, 0.2754053, 0.4809659", \
            "0.08927138, 0.1021985, 0.1301611, 0.1710869, 0.2404524, 0.3445773, 0.5486488", \
            "0.1286353, 0.144926, 0.180567, 0.2345798, 0.3301204, 0.472337, 0.6875589", \
            "0.1982434, 0.2188102, 0.2638423, 0.3323383, 0.4574484, 0.6536305, 0.9507541");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01968789, 0.02348228, 0.03263549, 0.04876156, 0.08426579, 0.1550586, 0.2999754", \
            "0.02352821, 0.02808598, 0.03783334, 0.05410155, 0.08973385, 0.1606063, 0.3056499", \
            "0.02797441, 0.03437257, 0.04716536, 0.06562686, 0.1017983, 0.1728979, 0.3180715", \
            "0.03029186, 0.03940618, 0.05753876, 0.08237432, 0.1246652, 0.1971093, 0.3427006", \
            "0.02703832, 0.03992604, 0.06541655, 0.1003927, 0.1579982, 0.2438072, 0.392592", \
            "0.01088938, 0.02875094, 0.06420015, 0.1126961, 0.1927166, 0.309193, 0.4859293", \
            "-0.03436103, -0.01017347, 0.03858815, 0.1059584, 0.2171727, 0.3793488, 0.6207101");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0207925, 0.02818917, 0.04666242, 0.07990499, 0.1537381, 0.3013204, 0.6037496", \
            "0.02359615, 0.02987849, 0.04691714, 0.07990685, 0.1537381, 0.3013161, 0.603752", \
            "0.03390799, 0.04008485, 0.05391059, 0.08252406, 0.1537391, 0.3013168, 0.6037607", \
            "0.04914318, 0.05796139, 0.07542345, 0.1002321, 0.1611926, 0.3013515, 0.6037611", \
            "0.07160435, 0.08416384, 0.109412, 0.1435601, 0.2001113, 0.3194885, 0.6040949", \
            "0.1076432, 0.1239561, 0.1581341, 0.2067582, 0.2859266, 0.3998972, 0.6425513", \
            "0.1759195, 0.1961487, 0.2388946, 0.3026832, 0.414569, 0.5764372, 0.8122805");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01090732, 0.01534505, 0.0269906, 0.04821108, 0.09539633, 0.189753, 0.3831897", \
            "0.01368783, 0.01756025, 0.02802564, 0.04834957, 0.09540318, 0.1897484, 0.3831846", \
            "0.02025351, 0.02455636, 0.03445288, 0.05221138, 0.09616991, 0.1897496, 0.3831885", \
            "0.03141119, 0.03675674, 0.04843134, 0.06660007, 0.1053014, 0.1919589, 0.3831808", \
            "0.05171815, 0.0581621, 0.07250959, 0.09454555, 0.1357697, 0.2124522, 0.388423", \
            "0.08803977, 0.0957104, 0.1134759, 0.140796, 0.191011, 0.2741308, 0.430857", \
            "0.155184, 0.1641543, 0.186652, 0.2220397, 0.2857169, 0.3878182, 0.5596144");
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
      capacitance : 0.001732959;
      rise_capacitance : 0.001732718;
      fall_capacitance : 0.001732959;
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
          values ("0.03297151, 0.03909865, 0.05387764, 0.07983759, 0.1368196, 0.2502964, 0.4825818", \
            "0.03802263, 0.04408361, 0.05880407, 0.08480118, 0.1418844, 0.2554891, 0.4879428", \
            "0.04427817, 0.05037974, 0.06511222, 0.09115345, 0.1482861, 0.2619627, 0.4945951", \
            "0.05002553, 0.05637789, 0.07105028, 0.09702706, 0.1543547, 0.2680675, 0.5007253", \
            "0.05243894, 0.05994149, 0.07533471, 0.1013482, 0.1585877, 0.2725239, 0.5052492", \
            "0.04390323, 0.05365696, 0.07220158, 0.09945199, 0.157441, 0.2717199, 0.5046175", \
            "0.008528985, 0.02134384, 0.04619323, 0.07974166, 0.1409501, 0.2580125, 0.4926416");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03810025, 0.04218615, 0.05079152, 0.06453018, 0.09360102, 0.1512024, 0.269177", \
            "0.04547524, 0.04957085, 0.05821343, 0.07199617, 0.1011154, 0.1587606, 0.2767116", \
            "0.058741, 0.06319896, 0.07237282, 0.0864683, 0.1156678, 0.1733631, 0.2914659", \
            "0.07616044, 0.08134131, 0.09133027, 0.1061307, 0.1359921, 0.1939218, 0.3120237", \
            "0.1009015, 0.1071561, 0.1188821, 0.1348975, 0.1653321, 0.2234847, 0.34213", \
            "0.1397012, 0.1472557, 0.1616597, 0.180493, 0.2128555, 0.2712713, 0.3896587", \
            "0.2076807, 0.2171877, 0.2355787, 0.260078, 0.2990848, 0.3610318, 0.4800483");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01552369, 0.02385664, 0.04503583, 0.08331015, 0.1683872, 0.3385214, 0.6872741", \
            "0.01585406, 0.02400737, 0.04504887, 0.08331303, 0.1683841, 0.3385214, 0.6872828", \
            "0.01681746, 0.02468039, 0.04545857, 0.08350581, 0.1683889, 0.3385161, 0.6872746", \
            "0.01911444, 0.02620234, 0.0460341, 0.08385146, 0.1687221, 0.3386196, 0.6872804", \
            "0.02412831, 0.03061693, 0.04858757, 0.08487768, 0.1692141, 0.3390076, 0.6874682", \
            "0.03224681, 0.03979284, 0.05647395, 0.0898388, 0.1717521, 0.3403724, 0.6880047", \
            "0.04484614, 0.05510021, 0.07500197, 0.1060703, 0.1822015, 0.3473748, 0.6920064");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01046285, 0.01424019, 0.02330648, 0.03973843, 0.07741516, 0.1542156, 0.3123545", \
            "0.0106223, 0.01434032, 0.02337713, 0.03976918, 0.07740736, 0.1542287, 0.312354", \
            "0.0123578, 0.01600078, 0.02474023, 0.04058458, 0.07763577, 0.1542414, 0.3123246", \
            "0.01542004, 0.01902075, 0.02733121, 0.04272682, 0.07920147, 0.1548814, 0.3123598", \
            "0.01969676, 0.02383068, 0.03209294, 0.04634664, 0.08108501, 0.1562436, 0.3133215", \
            "0.02596417, 0.03088833, 0.04033667, 0.05402861, 0.0858192, 0.1577713, 0.3142192", \
            "0.03730358, 0.04325218, 0.05514451, 0.07114079, 0.1009464, 0.1665493, 0.3170608");
        }
      }
    }
  }
}
