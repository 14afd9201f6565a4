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
      capacitance : 0.002279523;
      rise_capacitance : 0.002279195;
      fall_capacitance : 0.002279523;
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
          values ("0.01802888, 0.02252007, 0.03377168, 0.05381184, 0.09785652, 0.1854508, 0.3646176", \
            "0.02207691, 0.02802844, 0.0396705, 0.05940469, 0.1033309, 0.1909383, 0.3701893", \
            "0.02751369, 0.03537171, 0.05131446, 0.07333532, 0.1165394, 0.2037438, 0.3828369", \
            "0.03523385, 0.04504047, 0.06544257, 0.09496483, 0.1449447, 0.2308201, 0.4089589", \
            "0.04673399, 0.05927178, 0.08497824, 0.1225134, 0.1890292, 0.2895879, 0.4652653", \
            "0.06364609, 0.07971137, 0.1127209, 0.1601377, 0.2442282, 0.3771761, 0.5832728", \
            "0.09163756, 0.1115792, 0.1539376, 0.2153553, 0.3225227, 0.4913853, 0.7650577");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01457953, 0.01780775, 0.02498931, 0.03767584, 0.06556949, 0.1210992, 0.2348081", \
            "0.01747461, 0.02206681, 0.0310133, 0.04377599, 0.07165135, 0.1272181, 0.2409402", \
            "0.02075876, 0.02711787, 0.03965372, 0.05681339, 0.08575528, 0.1411389, 0.2548232", \
            "0.02323208, 0.03187041, 0.04897265, 0.07248759, 0.1115662, 0.1697501, 0.2828949", \
            "0.0231149, 0.03468765, 0.05783491, 0.08990468, 0.143364, 0.2221942, 0.3421149", \
            "0.01684749, 0.03186561, 0.06246841, 0.1055125, 0.1779744, 0.2851237, 0.446868", \
            "-0.003014541, 0.01580835, 0.05538521, 0.1123833, 0.2100262, 0.3561256, 0.5772352");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01496457, 0.02059411, 0.0364297, 0.06600316, 0.1317579, 0.2632418, 0.5327905", \
            "0.02096183, 0.02536937, 0.03867247, 0.06614191, 0.1317511, 0.2632483, 0.5327806", \
            "0.02850713, 0.03574626, 0.04975589, 0.0729738, 0.132656, 0.2632459, 0.5327882", \
            "0.0408801, 0.04967394, 0.06856892, 0.09540167, 0.1471648, 0.265721, 0.5327756", \
            "0.06459965, 0.07466743, 0.09705966, 0.131695, 0.1923651, 0.2965225, 0.5385685", \
            "0.109503, 0.121012, 0.1469683, 0.187691, 0.2649711, 0.3863509, 0.6006783", \
            "0.2016316, 0.2132149, 0.2427111, 0.2904941, 0.3817416, 0.53666, 0.7867316");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.009157872, 0.0121369, 0.02054092, 0.03722485, 0.07459336, 0.1493173, 0.3025265", \
            "0.01352564, 0.016929, 0.02381065, 0.0382376, 0.07458595, 0.1493293, 0.3025562", \
            "0.0214927, 0.02591799, 0.03475372, 0.04740485, 0.07798944, 0.1493205, 0.3025472", \
            "0.03543861, 0.04134641, 0.05287369, 0.06906483, 0.09753099, 0.1576404, 0.3025999", \
            "0.06116293, 0.06909003, 0.08457538, 0.1058125, 0.1421095, 0.19915, 0.3211311", \
            "0.1089134, 0.119134, 0.1398845, 0.1684112, 0.215948, 0.2882991, 0.4050305", \
            "0.2050842, 0.2169027, 0.2434745, 0.2819786, 0.3464153, 0.4417941, 0.5905424");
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
      capacitance : 0.002279723;
      rise_capacitance : 0.002279031;
      fall_capacitance : 0.002279723;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002253015;
      rise_capacitance : 0.002253015;
      fall_capacitance : 0.002235697;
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
          values ("0.01893676, 0.02356687, 0.03496296, 0.05505692, 0.09907501, 0.1865477, 0.3654558", \
            "0.02300139, 0.0289414, 0.0406099, 0.06052371, 0.1045286, 0.1920934, 0.3711272", \
            "0.02781378, 0.03574983, 0.05182771, 0.07397275, 0.1174533, 0.2047884, 0.3838217", \
            "0.03354043, 0.04368895, 0.06456553, 0.09453685, 0.1450081, 0.2312869, 0.4096595", \
            "0.03976527, 0.05312003, 0.08017066, 0.1189013, 0.1866616, 0.2884059, 0.4647931", \
            "0.04450848, 0.06207528, 0.09775266, 0.1481117, 0.2352966, 0.3709154, 0.579618", \
            "0.04472856, 0.06727576, 0.114293, 0.181278, 0.295718, 0.4712102, 0.7506199");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02053934, 0.02545776, 0.03744348, 0.05854204, 0.1048499, 0.1970064, 0.3856599", \
            "0.02499436, 0.03082906, 0.04286202, 0.06393745, 0.1103176, 0.2025687, 0.3912813", \
            "0.03081548, 0.03862283, 0.05456524, 0.07703707, 0.1231079, 0.2152793, 0.4040228", \
            "0.03802793, 0.04831685, 0.06923334, 0.09903776, 0.1502179, 0.2415357, 0.4298555", \
            "0.04686584, 0.06044117, 0.08807683, 0.127276, 0.1948593, 0.2981854, 0.4845091", \
            "0.05717146, 0.0747595, 0.1109189, 0.1624705, 0.2510772, 0.3865433, 0.5986263", \
            "0.06975812, 0.09203117, 0.1388287, 0.2065089, 0.3236614, 0.5023826, 0.7817241");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01541187, 0.0211903, 0.03729516, 0.06687584, 0.1326096, 0.2640761, 0.5336121", \
            "0.02133337, 0.02575688, 0.03918459, 0.06689758, 0.1326141, 0.2640839, 0.5336103", \
            "0.03009515, 0.03699605, 0.05047388, 0.07359023, 0.1333907, 0.2640748, 0.5336125", \
            "0.04445953, 0.05295979, 0.07110883, 0.09709067, 0.1481445, 0.2665249, 0.5335858", \
            "0.07126089, 0.08157382, 0.1036364, 0.1370871, 0.1959431, 0.2984226, 0.5395475", \
            "0.1202063, 0.1329984, 0.1603356, 0.2009662, 0.2758535, 0.3937246, 0.6043719", \
            "0.217361, 0.2318791, 0.2657452, 0.3169538, 0.4087951, 0.5591769, 0.8021056");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01482844, 0.02078695, 0.03670046, 0.06532124, 0.1289308, 0.2561303, 0.5168931", \
            "0.01921485, 0.02395371, 0.03769554, 0.06533513, 0.1289376, 0.2561383, 0.5168739", \
            "0.02703484, 0.03342357, 0.04678227, 0.06994187, 0.1291603, 0.2561348, 0.5168884", \
            "0.04183391, 0.04944944, 0.06539387, 0.08991731, 0.1404265, 0.2572303, 0.5169004", \
            "0.06954191, 0.07938359, 0.0991986, 0.1279564, 0.1818989, 0.2824018, 0.5199573", \
            "0.1202437, 0.132995, 0.1589147, 0.1953293, 0.2592132, 0.3660599, 0.5717738", \
            "0.2205685, 0.2359686, 0.2695351, 0.3178255, 0.4000315, 0.5277717, 0.746325");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02385948, 0.02848639, 0.0397698, 0.05971203, 0.1035986, 0.1909967, 0.3698716", \
            "0.02949428, 0.03443113, 0.04550135, 0.06531667, 0.1091607, 0.1965911, 0.3755482", \
            "0.03726801, 0.04397133, 0.05822483, 0.07892367, 0.1222634, 0.2094253, 0.3883211", \
            "0.04704658, 0.05555164, 0.07410407, 0.1018594, 0.1501256, 0.2361576, 0.4143038", \
            "0.06081913, 0.07161579, 0.09496881, 0.1304492, 0.1948628, 0.2939349, 0.4697677", \
            "0.07966334, 0.09366374, 0.123634, 0.16833, 0.2496658, 0.3805186, 0.5856599", \
            "0.1069837, 0.1252128, 0.1644099, 0.2224902, 0.3259387, 0.4914289, 0.7629982");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02358523, 0.0285329, 0.04053092, 0.06161376, 0.1079062, 0.200099, 0.389015", \
            "0.02703851, 0.03256371, 0.04472795, 0.06591141, 0.1123428, 0.2046206, 0.3934106", \
            "0.03178399, 0.0387013, 0.05327118, 0.07576227, 0.1222935, 0.2147025, 0.4035877", \
            "0.03683721, 0.04618251, 0.06507778, 0.09218199, 0.1425779, 0.2350683, 0.4239897", \
            "0.04131989, 0.05385884, 0.07931393, 0.1150702, 0.1765606, 0.2773248, 0.4664182", \
            "0.04355189, 0.05992699, 0.09357291, 0.1412713, 0.2223202, 0.345572, 0.5516876", \
            "0.03823694, 0.05954122, 0.1039547, 0.1675558, 0.2763626, 0.4400103, 0.6940563");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01995679, 0.02620852, 0.04264337, 0.07226384, 0.1380784, 0.2696568, 0.5393017", \
            "0.02429387, 0.02952678, 0.04390719, 0.07226074, 0.1380815, 0.2696466, 0.5392868", \
            "0.03448056, 0.04087705, 0.05382397, 0.07800909, 0.1386652, 0.2696544, 0.5392998", \
            "0.04857395, 0.0570378, 0.07479875, 0.1002264, 0.1524991, 0.2718422, 0.5392904", \
            "0.07285577, 0.08352888, 0.106194, 0.1399157, 0.1987555, 0.3026335, 0.5449364", \
            "0.1159225, 0.1297529, 0.1582319, 0.2002209, 0.276576, 0.3954915, 0.60836", \
            "0.1978348, 0.216103, 0.253424, 0.3066763, 0.4013585, 0.5552277, 0.8014586");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01458428, 0.02083202, 0.03671635, 0.06533359, 0.1289338, 0.2561386, 0.5168993", \
            "0.01716268, 0.0225338, 0.03729635, 0.06534206, 0.1289264, 0.2561219, 0.5168924", \
            "0.02418196, 0.02964677, 0.04294506, 0.06812882, 0.1292187, 0.2561377, 0.5168846", \
            "0.03835149, 0.0441845, 0.05777865, 0.08144773, 0.1360139, 0.2571536, 0.5168828", \
            "0.06476796, 0.07175278, 0.0874588, 0.1124795, 0.1645598, 0.2724442, 0.5194576", \
            "0.1102336, 0.1192933, 0.139471, 0.1699727, 0.2269782, 0.3308568, 0.5510976", \
            "0.1950343, 0.2062474, 0.2326406, 0.2729819, 0.3446023, 0.4606298, 0.6736925");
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
      capacitance : 0.001815082;
      rise_capacitance : 0.001813385;
      fall_capacitance : 0.001815082;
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
          values ("0.03490238, 0.0405444, 0.05386711, 0.07716157, 0.1283217, 0.2302401, 0.4390055", \
            "0.03995258, 0.04553666, 0.05877451, 0.08207906, 0.1332967, 0.2352748, 0.444137", \
            "0.04689625, 0.05268394, 0.06606376, 0.08942426, 0.1406399, 0.2426683, 0.4515175", \
            "0.05470551, 0.06105529, 0.07483315, 0.0983169, 0.1497913, 0.2518006, 0.4606551", \
            "0.0618662, 0.06956915, 0.08495073, 0.1092429, 0.1614308, 0.2639989, 0.4728792", \
            "0.06537274, 0.07465118, 0.09352721, 0.1205408, 0.1748395, 0.2799909, 0.4903259", \
            "0.05971345, 0.07091454, 0.09417105, 0.1279722, 0.188281, 0.2987165, 0.5160841");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03821678, 0.04303666, 0.05338939, 0.0702439, 0.1064031, 0.1782698, 0.3253995", \
            "0.04395398, 0.04878887, 0.05918635, 0.07608848, 0.1122912, 0.1841897, 0.3313752", \
            "0.05263941, 0.05783925, 0.06884679, 0.0861787, 0.1224413, 0.1943988, 0.341711", \
            "0.06401771, 0.06959248, 0.08118125, 0.09905338, 0.135975, 0.2081534, 0.3554852", \
            "0.08066653, 0.08704436, 0.09988223, 0.1189184, 0.1563717, 0.2288117, 0.3766038", \
            "0.1039707, 0.111744, 0.1271506, 0.1490806, 0.1898531, 0.2638469, 0.4116658", \
            "0.1384362, 0.1482756, 0.167899, 0.1953172, 0.2435358, 0.3257257, 0.479019");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01570226, 0.02312644, 0.04230121, 0.07738872, 0.1556096, 0.3120979, 0.6328618", \
            "0.01617333, 0.02337582, 0.04238002, 0.07739251, 0.1556194, 0.3120946, 0.6328587", \
            "0.01780811, 0.02473034, 0.04320895, 0.07775613, 0.1556432, 0.3120968, 0.6328678", \
            "0.02113161, 0.0276135, 0.04504275, 0.07889757, 0.1563168, 0.312291, 0.6328545", \
            "0.02669333, 0.03364596, 0.05020076, 0.08251346, 0.1587681, 0.313687, 0.633246", \
            "0.03489607, 0.04335215, 0.06108757, 0.09196625, 0.1660596, 0.3197987, 0.6365825", \
            "0.0498441, 0.05924947, 0.08061414, 0.1133056, 0.1846868, 0.3359898, 0.6515023");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01238961, 0.01711533, 0.02866071, 0.04987505, 0.0984266, 0.196863, 0.399056", \
            "0.01277225, 0.01740853, 0.02884995, 0.04995775, 0.09844968, 0.1968531, 0.3990533", \
            "0.01460193, 0.01931841, 0.03059223, 0.05099975, 0.09870712, 0.1968683, 0.399046", \
            "0.01710262, 0.02173424, 0.03274267, 0.05293563, 0.1001946, 0.1974935, 0.399056", \
            "0.02194444, 0.02662449, 0.03741539, 0.05665104, 0.1021714, 0.1988166, 0.3999423", \
            "0.03078417, 0.03608663, 0.04744652, 0.06664065, 0.1102873, 0.202919, 0.4016779", \
            "0.04683745, 0.05351528, 0.06694122, 0.08752281, 0.1318729, 0.2225059, 0.413211");
        }
      }
    }
  }
}
