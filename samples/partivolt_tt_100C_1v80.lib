/* partivolt_tt_100C_1v80: Partivolt's own cells at corner tt_100C_1v80 (kit section tt, 1.8 V, 100 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_tt_100C_1v80) {
  comment : "corner tt_100C_1v80 alias hot-nominal section tt vdd 1.8 temperature 100 rc_corner nom reference_liberty sky130_fd_sc_hd__tt_100C_1v80.lib";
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
  nom_voltage : 1.8;
  operating_conditions (tt_100C_1v80) {
    process : 1;
    temperature : 100;
    voltage : 1.8;
  }
  default_operating_conditions : tt_100C_1v80;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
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
      capacitance : 0.001849628;
      rise_capacitance : 0.001849628;
      fall_capacitance : 0.001849606;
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
          values ("0.02200294, 0.02953331, 0.03686296, 0.04766333, 0.06188083, 0.07951779, 0.1496094, 0.2893426, 0.575542", \
            "0.02509736, 0.03250413, 0.03981463, 0.05064711, 0.064932, 0.08264492, 0.1529049, 0.2927567, 0.5790407", \
            "0.03214702, 0.03942552, 0.04656742, 0.05728109, 0.07151688, 0.0892364, 0.1596173, 0.2996105, 0.5860037", \
            "0.04247207, 0.05317101, 0.06211918, 0.07353204, 0.08750683, 0.1050334, 0.175205, 0.3152318, 0.6017243", \
            "0.05512718, 0.07005772, 0.08275916, 0.09914125, 0.1177722, 0.1378114, 0.2076264, 0.3471589, 0.6334796", \
            "0.0726665, 0.09227315, 0.109384, 0.132006, 0.1582564, 0.1867678, 0.2751381, 0.4146395, 0.6998566", \
            "0.09827362, 0.1234791, 0.1455261, 0.1749784, 0.2098288, 0.2485686, 0.3723862, 0.5497765, 0.8356012", \
            "0.1162975, 0.1450663, 0.1701944, 0.2037253, 0.2434611, 0.2878907, 0.4326453, 0.6443509, 0.9548308", \
            "0.1385228, 0.1712878, 0.1999192, 0.2380731, 0.2832245, 0.3337427, 0.5002255, 0.7499681, 1.116579");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01402854, 0.01779743, 0.02147662, 0.02692149, 0.03412428, 0.04308737, 0.07881768, 0.1501621, 0.296349", \
            "0.01746809, 0.02125068, 0.02495219, 0.03042768, 0.0376609, 0.04664932, 0.08242431, 0.1538007, 0.3000213", \
            "0.02253603, 0.02774784, 0.03205715, 0.03761141, 0.0448479, 0.05384799, 0.08966055, 0.1610674, 0.3073158", \
            "0.02891945, 0.03661149, 0.04303326, 0.05122668, 0.06047158, 0.07036038, 0.1060973, 0.1774824, 0.3237315", \
            "0.0356113, 0.04652569, 0.0556942, 0.06748243, 0.08087628, 0.09524383, 0.1393085, 0.2106013, 0.3566978", \
            "0.04136032, 0.05672697, 0.06967799, 0.08637559, 0.1054256, 0.1259645, 0.1894833, 0.2788673, 0.4250236", \
            "0.04253961, 0.06374436, 0.08173699, 0.1050446, 0.131741, 0.1606104, 0.2503726, 0.377924, 0.5617432", \
            "0.03924463, 0.06408081, 0.08525648, 0.112786, 0.1444187, 0.1787088, 0.2856336, 0.4381047, 0.6589083", \
            "0.03147954, 0.06031243, 0.08503552, 0.11731, 0.1545325, 0.1950073, 0.321716, 0.5030066, 0.7666639");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02067992, 0.0313265, 0.0419655, 0.05791911, 0.0791955, 0.1057929, 0.2121631, 0.4249039, 0.8610203", \
            "0.02069813, 0.03132068, 0.04196147, 0.0579233, 0.07919792, 0.1057929, 0.2121636, 0.4249045, 0.8610193", \
            "0.02436495, 0.03309855, 0.0426577, 0.05792547, 0.07919842, 0.1057899, 0.2121647, 0.4249036, 0.8610204", \
            "0.03563239, 0.04402185, 0.05157066, 0.06416629, 0.08248198, 0.1069445, 0.2121644, 0.4249042, 0.8610205", \
            "0.050129, 0.06271168, 0.07317047, 0.08657032, 0.1018304, 0.1222452, 0.2154754, 0.4249034, 0.8610199", \
            "0.07148302, 0.0885928, 0.1034137, 0.1226131, 0.1443712, 0.1676625, 0.2481069, 0.4331231, 0.8610202", \
            "0.1067147, 0.1279393, 0.1469653, 0.1726653, 0.2029729, 0.2361129, 0.3383534, 0.4997839, 0.8783205", \
            "0.1345697, 0.1580555, 0.1792092, 0.2080556, 0.2426994, 0.2814236, 0.4038963, 0.5773853, 0.9257687", \
            "0.1719359, 0.1977746, 0.2211692, 0.2531784, 0.2919337, 0.335918, 0.4798899, 0.6864831, 1.018291");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.009095635, 0.01385335, 0.01860478, 0.02573778, 0.03525444, 0.04715202, 0.09474789, 0.1899539, 0.3851206", \
            "0.00999526, 0.01413855, 0.01862871, 0.02573801, 0.0352539, 0.04714828, 0.09474846, 0.1899517, 0.3851243", \
            "0.01437485, 0.01788641, 0.02141344, 0.0273312, 0.03588128, 0.04723094, 0.09474921, 0.189954, 0.385124", \
            "0.0222509, 0.02732016, 0.03161643, 0.03722033, 0.04386175, 0.0529934, 0.09547392, 0.1899523, 0.3851242", \
            "0.03515104, 0.04207633, 0.04793479, 0.05556138, 0.06438099, 0.0740305, 0.1086329, 0.1921906, 0.3851244", \
            "0.05752237, 0.0671406, 0.07518355, 0.08557972, 0.09756114, 0.1106733, 0.1524958, 0.2210739, 0.3906022", \
            "0.09606183, 0.1095746, 0.1208186, 0.1352058, 0.1516008, 0.1693796, 0.225846, 0.3095028, 0.4497242", \
            "0.1264389, 0.1425474, 0.1559887, 0.1731554, 0.1926267, 0.213617, 0.2796698, 0.3773191, 0.5254925", \
            "0.1668932, 0.1859047, 0.2019083, 0.2223927, 0.2455794, 0.2704649, 0.3479836, 0.4615741, 0.6340112");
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
      capacitance : 0.007398556;
      rise_capacitance : 0.007398556;
      fall_capacitance : 0.0073985;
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
          values ("0.01989377, 0.02750194, 0.03487233, 0.04569901, 0.05993541, 0.07757799, 0.1476463, 0.2872859, 0.57335", \
            "0.02307293, 0.03049596, 0.0378266, 0.04868354, 0.06298575, 0.08070619, 0.1509667, 0.2907644, 0.5768523", \
            "0.02982125, 0.03748952, 0.04462308, 0.05533384, 0.06957883, 0.08730164, 0.1576904, 0.2976631, 0.5839465", \
            "0.03912715, 0.05049108, 0.05981717, 0.07163006, 0.08559752, 0.103118, 0.1732886, 0.3133064, 0.5997504", \
            "0.05058194, 0.06630416, 0.07950199, 0.09636913, 0.1154041, 0.1357583, 0.205726, 0.3452496, 0.6315483", \
            "0.06680953, 0.08732071, 0.1049821, 0.1281636, 0.1549204, 0.1838618, 0.2730725, 0.4127488, 0.6979494", \
            "0.09076025, 0.1171397, 0.1398677, 0.1699685, 0.2053808, 0.2446059, 0.3694829, 0.5477047, 0.8337101", \
            "0.1077368, 0.1378486, 0.1637624, 0.1980349, 0.2383935, 0.2833413, 0.4292193, 0.6418806, 0.9529547", \
            "0.1288146, 0.1630773, 0.192607, 0.2316158, 0.2774806, 0.3285763, 0.496252, 0.7470383, 1.114496");
        }
        cell_fall (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.0129658, 0.0167696, 0.02046606, 0.0259176, 0.03312237, 0.04208384, 0.07778073, 0.1490609, 0.295091", \
            "0.01638174, 0.02022318, 0.02393858, 0.02942494, 0.03666211, 0.04565214, 0.08141493, 0.1527322, 0.2987856", \
            "0.02087616, 0.02643555, 0.03094219, 0.03661432, 0.04385365, 0.05285612, 0.08866452, 0.1600446, 0.3061833", \
            "0.02649578, 0.03467189, 0.04137362, 0.04982764, 0.05928934, 0.06933742, 0.1051094, 0.1764818, 0.3226796", \
            "0.03220029, 0.04378253, 0.05333186, 0.06547542, 0.0791667, 0.09376768, 0.1382699, 0.2096157, 0.3556871", \
            "0.03659786, 0.0528791, 0.06635591, 0.08354501, 0.1030005, 0.1238636, 0.1879935, 0.2778151, 0.4240364", \
            "0.03604355, 0.05844475, 0.07713795, 0.1011078, 0.1283574, 0.1576689, 0.2482729, 0.3764264, 0.560679", \
            "0.03169015, 0.05787481, 0.0798499, 0.1081423, 0.140414, 0.1752203, 0.2831352, 0.4363182, 0.6576379", \
            "0.02277865, 0.05310529, 0.07872915, 0.1118713, 0.1498257, 0.1908954, 0.3187576, 0.5008848, 0.7651567");
        }
        rise_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.01793061, 0.02856837, 0.03921209, 0.05517234, 0.07644599, 0.103041, 0.2094109, 0.42216, 0.8582802", \
            "0.01808538, 0.0285714, 0.03920993, 0.0551665, 0.07644717, 0.1030403, 0.2094175, 0.4221602, 0.8582735", \
            "0.0223776, 0.03076243, 0.04014497, 0.05521508, 0.07644421, 0.1030374, 0.2094112, 0.4221602, 0.8582793", \
            "0.03300908, 0.04229271, 0.04957443, 0.06194657, 0.08006232, 0.1043595, 0.2094174, 0.4221562, 0.8582763", \
            "0.04633096, 0.05971544, 0.07063446, 0.08443248, 0.09986018, 0.1200921, 0.2129224, 0.4221603, 0.8582798", \
            "0.06652741, 0.0843897, 0.09974582, 0.1195082, 0.1417563, 0.1654267, 0.2459641, 0.4306012, 0.8582813", \
            "0.1006645, 0.1226547, 0.1421729, 0.168409, 0.1992478, 0.2328789, 0.3361191, 0.4976468, 0.8758056", \
            "0.1278999, 0.1521999, 0.1738693, 0.2032428, 0.2383929, 0.2775966, 0.4011924, 0.5754181, 0.92346", \
            "0.1646663, 0.1913087, 0.215257, 0.2478268, 0.2870851, 0.3315266, 0.4766386, 0.6842344, 1.016165");
        }
        fall_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.00782684, 0.01260104, 0.01734349, 0.02448826, 0.03401002, 0.04591014, 0.09351376, 0.1887226, 0.3839139", \
            "0.008984505, 0.01303008, 0.0174351, 0.02449201, 0.03400399, 0.04589923, 0.09351068, 0.1887247, 0.3839102", \
            "0.01329203, 0.01706716, 0.02047103, 0.02627641, 0.03474589, 0.04602299, 0.09351497, 0.1887277, 0.3839052", \
            "0.02075064, 0.02611317, 0.03057542, 0.03632772, 0.04299488, 0.05201673, 0.09432094, 0.1887096, 0.3839184", \
            "0.03309188, 0.04042756, 0.04650599, 0.05433792, 0.06332774, 0.07310465, 0.1076857, 0.1910535, 0.3839189", \
            "0.0546383, 0.0648608, 0.07322563, 0.08390617, 0.09611935, 0.1094099, 0.1515836, 0.2201444, 0.3894961", \
            "0.09201363, 0.1063774, 0.118095, 0.132905, 0.1496324, 0.1676645, 0.2245914, 0.3085906, 0.4488497", \
            "0.1216426, 0.1387228, 0.1527308, 0.1704155, 0.1902949, 0.2115959, 0.2782039, 0.3762519, 0.5247464", \
            "0.1613001, 0.1813619, 0.1980196, 0.2191211, 0.2428067, 0.2680732, 0.3462709, 0.460316, 0.633123");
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
      capacitance : 0.001849622;
      rise_capacitance : 0.001849606;
      fall_capacitance : 0.001849622;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001821828;
      rise_capacitance : 0.001821828;
      fall_capacitance : 0.001799383;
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
          values ("0.02349713, 0.03111629, 0.03847789, 0.04929125, 0.06351059, 0.08114614, 0.1512298, 0.2909449, 0.5771102", \
            "0.02647274, 0.03403775, 0.04143634, 0.05233455, 0.06665477, 0.08437922, 0.1546342, 0.2944631, 0.5807078", \
            "0.03337004, 0.04068512, 0.04797116, 0.05882625, 0.07316956, 0.09095512, 0.1613962, 0.3013801, 0.5877327", \
            "0.04372594, 0.05434661, 0.06326937, 0.07465572, 0.0888007, 0.1064764, 0.1768953, 0.3170058, 0.6034884", \
            "0.05599925, 0.07089259, 0.08358891, 0.09998994, 0.1186601, 0.1387438, 0.2089142, 0.3487507, 0.6351924", \
            "0.07183413, 0.09167224, 0.1089299, 0.1317089, 0.1581206, 0.1867951, 0.2755814, 0.4155805, 0.7012226", \
            "0.09246043, 0.1185257, 0.1411774, 0.171249, 0.206639, 0.2458405, 0.3707542, 0.5492069, 0.8358605", \
            "0.1053828, 0.1354909, 0.161613, 0.1962238, 0.236935, 0.2821789, 0.4286823, 0.6420915, 0.9539827", \
            "0.1197878, 0.1544785, 0.1845902, 0.2244313, 0.2711961, 0.3231135, 0.4924653, 0.7447948, 1.11386");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02165215, 0.02807882, 0.03436519, 0.04367864, 0.0560017, 0.07133927, 0.132481, 0.2545701, 0.5047441", \
            "0.02447982, 0.03096978, 0.03731897, 0.04670324, 0.05908856, 0.07447629, 0.1357055, 0.2578492, 0.508066", \
            "0.03060414, 0.03728276, 0.04362908, 0.05304419, 0.06547889, 0.08091698, 0.1422542, 0.2644705, 0.5147378", \
            "0.03938425, 0.04905286, 0.05727217, 0.06793498, 0.08042661, 0.09583693, 0.1572, 0.2794766, 0.5297937", \
            "0.04961515, 0.06293778, 0.07437105, 0.0893109, 0.1065351, 0.1252536, 0.18771, 0.3098036, 0.560057", \
            "0.06156279, 0.07976143, 0.09539166, 0.115879, 0.139657, 0.1656906, 0.2479948, 0.3732029, 0.6228303", \
            "0.07371665, 0.09831738, 0.1194978, 0.1472969, 0.1795899, 0.2150073, 0.3279468, 0.4934223, 0.7502827", \
            "0.07925619, 0.107867, 0.1325633, 0.1650318, 0.2027944, 0.2442398, 0.3765343, 0.5714899, 0.862006", \
            "0.0833842, 0.1164467, 0.1450823, 0.1828132, 0.2267767, 0.2750902, 0.4294808, 0.657609, 0.99968");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02179399, 0.03243732, 0.04307474, 0.05902763, 0.08030324, 0.1068982, 0.2132667, 0.4260025, 0.8621105", \
            "0.0218012, 0.03243234, 0.04307087, 0.05903077, 0.08030445, 0.1068984, 0.2132669, 0.4260021, 0.8621106", \
            "0.02487017, 0.03377696, 0.0435007, 0.05902845, 0.08030505, 0.1068964, 0.2132652, 0.426002, 0.8621108", \
            "0.03644284, 0.04444019, 0.05204087, 0.06472872, 0.08318484, 0.1078155, 0.2132655, 0.4260028, 0.8621107", \
            "0.05208378, 0.0642038, 0.07435367, 0.08744738, 0.1025134, 0.1229007, 0.2163303, 0.4260022, 0.8621098", \
            "0.07574237, 0.09228805, 0.1066522, 0.1253301, 0.1465862, 0.1694387, 0.2491467, 0.4340384, 0.8621094", \
            "0.1148056, 0.1357777, 0.1544078, 0.1794714, 0.2090218, 0.2413982, 0.3418101, 0.5016675, 0.8794311", \
            "0.1453127, 0.168971, 0.1899806, 0.2183553, 0.2522401, 0.2900653, 0.4100734, 0.5811725, 0.9275681", \
            "0.1857433, 0.2123696, 0.2360551, 0.2680154, 0.3062714, 0.3493989, 0.4903214, 0.6935517, 1.022003");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01808373, 0.02641405, 0.03473019, 0.04719655, 0.06381422, 0.08458001, 0.1676265, 0.3337077, 0.6741663", \
            "0.01804121, 0.02640802, 0.03472898, 0.04719825, 0.06381213, 0.08457983, 0.1676247, 0.3337071, 0.6741643", \
            "0.02090192, 0.02782927, 0.03533798, 0.04723031, 0.06380925, 0.08457798, 0.1676271, 0.3337075, 0.6741661", \
            "0.02946379, 0.03722292, 0.04353434, 0.05318132, 0.06723082, 0.08604527, 0.167625, 0.3337074, 0.674166", \
            "0.04305441, 0.05262387, 0.0610591, 0.07239697, 0.08594436, 0.1013558, 0.1720823, 0.3337077, 0.6741664", \
            "0.06738471, 0.07970896, 0.09036998, 0.1046009, 0.1215527, 0.1406569, 0.2055323, 0.3449333, 0.6741664", \
            "0.1091838, 0.1258486, 0.1400052, 0.1585106, 0.1801387, 0.2042416, 0.2846623, 0.4139349, 0.6982559", \
            "0.1418057, 0.1614693, 0.1781276, 0.1997615, 0.224785, 0.2523609, 0.3431766, 0.4865867, 0.7492778", \
            "0.1848962, 0.2079846, 0.2276155, 0.2530527, 0.2822909, 0.3142163, 0.4174709, 0.5785786, 0.8437733");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03188917, 0.0392648, 0.04649311, 0.05720197, 0.07135822, 0.08895919, 0.1590168, 0.2987444, 0.5849288", \
            "0.03492799, 0.04235302, 0.04962522, 0.0603862, 0.07459186, 0.09223499, 0.1623721, 0.3021554, 0.5883859", \
            "0.04172257, 0.04909967, 0.05635931, 0.06712696, 0.081355, 0.09902878, 0.1692465, 0.3090981, 0.5953831", \
            "0.05622152, 0.0648955, 0.07251704, 0.08316132, 0.09728336, 0.1148856, 0.1850344, 0.3248966, 0.6112169", \
            "0.07453798, 0.08678467, 0.09764616, 0.1121288, 0.1290988, 0.1477686, 0.2174214, 0.3569506, 0.6431137", \
            "0.09813027, 0.1147214, 0.1296965, 0.1499706, 0.174005, 0.200599, 0.2851742, 0.4241968, 0.7094757", \
            "0.1301653, 0.1516845, 0.1712453, 0.1980388, 0.2303603, 0.2668038, 0.3855816, 0.5592551, 0.8445904", \
            "0.1518451, 0.176444, 0.1987715, 0.2293539, 0.2663443, 0.3083079, 0.4474889, 0.6548221, 0.9630657", \
            "0.1777811, 0.2059131, 0.2313967, 0.2662364, 0.3083338, 0.3561479, 0.5165269, 0.7611912, 1.124505");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02633256, 0.03267615, 0.03891221, 0.04817797, 0.06046669, 0.07577848, 0.1368818, 0.2589586, 0.5090945", \
            "0.0292573, 0.03569254, 0.0419941, 0.05132787, 0.0636701, 0.07902528, 0.1402044, 0.2623257, 0.5125478", \
            "0.03450833, 0.04106759, 0.04742073, 0.05682165, 0.06923355, 0.08464793, 0.1459339, 0.26812, 0.5183787", \
            "0.04272558, 0.05092485, 0.05832204, 0.06858027, 0.08124461, 0.09673935, 0.158206, 0.2805174, 0.5308491", \
            "0.05262924, 0.06386011, 0.07356784, 0.08645927, 0.1018504, 0.119469, 0.1825707, 0.3051063, 0.555576", \
            "0.06255112, 0.07868702, 0.09243621, 0.1103396, 0.1310311, 0.153756, 0.2290044, 0.3555612, 0.6063392", \
            "0.06998108, 0.09260141, 0.1119349, 0.1370895, 0.1660184, 0.1974501, 0.2968016, 0.448172, 0.707717", \
            "0.07208243, 0.09853945, 0.121289, 0.1510151, 0.1853016, 0.2225891, 0.3398401, 0.5127869, 0.7936961", \
            "0.07179196, 0.1025257, 0.1290568, 0.1638584, 0.2041549, 0.2481066, 0.3864512, 0.5877272, 0.9001382");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02977927, 0.04042915, 0.05108898, 0.06707449, 0.08838732, 0.11503, 0.221551, 0.434473, 0.8707851", \
            "0.02977973, 0.04043531, 0.05108637, 0.06707362, 0.08838639, 0.1150306, 0.2215497, 0.4344719, 0.8707843", \
            "0.0308763, 0.04079003, 0.05110012, 0.06707173, 0.08838736, 0.1150294, 0.2215517, 0.4344725, 0.8707843", \
            "0.04059906, 0.04865575, 0.05726061, 0.07093599, 0.09022957, 0.1155031, 0.2215515, 0.4344731, 0.8707849", \
            "0.05820144, 0.06926314, 0.07879747, 0.09116449, 0.107201, 0.1285669, 0.2239644, 0.4344731, 0.8707853", \
            "0.08299305, 0.09885032, 0.1125832, 0.1305149, 0.1511128, 0.1734935, 0.2547072, 0.4417171, 0.8707852", \
            "0.1195465, 0.140885, 0.1597051, 0.1847816, 0.2140936, 0.2460929, 0.3456111, 0.5071792, 0.8872555", \
            "0.1466038, 0.1711364, 0.1927923, 0.2218277, 0.2561554, 0.2941231, 0.4137693, 0.5850262, 0.9343477", \
            "0.1815893, 0.2097496, 0.234486, 0.2676474, 0.3070592, 0.3511074, 0.4930817, 0.6965345, 1.027318");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01810141, 0.02641833, 0.03473298, 0.04719663, 0.0638126, 0.08457643, 0.1676254, 0.3337069, 0.6741644", \
            "0.01812855, 0.02642748, 0.03473411, 0.04719995, 0.06381376, 0.08457804, 0.1676258, 0.3337079, 0.6741664", \
            "0.01932397, 0.02705457, 0.03500953, 0.04723753, 0.06381537, 0.08457968, 0.167626, 0.3337062, 0.674165", \
            "0.02530526, 0.03258316, 0.03951805, 0.0504404, 0.06577353, 0.08554342, 0.1676271, 0.3337073, 0.6741663", \
            "0.03713505, 0.04497998, 0.0524321, 0.06322292, 0.07725853, 0.09455095, 0.1706164, 0.3337061, 0.6741645", \
            "0.06001675, 0.06907587, 0.07749684, 0.08936217, 0.1043348, 0.1223038, 0.1913322, 0.3412646, 0.6741665", \
            "0.1008293, 0.1119358, 0.1221985, 0.1364104, 0.1538565, 0.1741353, 0.247723, 0.3850818, 0.6904954", \
            "0.1317484, 0.1447339, 0.1566084, 0.1728627, 0.1925253, 0.2150057, 0.293887, 0.4349348, 0.7220052", \
            "0.170841, 0.186319, 0.2004081, 0.2194986, 0.2422614, 0.2678726, 0.3548012, 0.5028917, 0.7840706");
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
      capacitance : 0.001491083;
      rise_capacitance : 0.001491061;
      fall_capacitance : 0.001491083;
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
          values ("0.04321046, 0.05253442, 0.06153316, 0.07476362, 0.09217882, 0.1137935, 0.1997972, 0.3714273, 0.7231026", \
            "0.04650504, 0.0557915, 0.06478881, 0.07803813, 0.09548133, 0.1171235, 0.2031764, 0.3748368, 0.7265502", \
            "0.05298682, 0.06219622, 0.07117414, 0.08444362, 0.1019363, 0.1236356, 0.209811, 0.3815443, 0.7332728", \
            "0.06370601, 0.0729908, 0.08197287, 0.09520948, 0.1126994, 0.1344287, 0.2207329, 0.3925806, 0.7443958", \
            "0.07675221, 0.08608948, 0.09506459, 0.1083357, 0.1259056, 0.1477653, 0.2341387, 0.4060771, 0.7579704", \
            "0.0923833, 0.1023172, 0.1114822, 0.1247969, 0.1423236, 0.1641102, 0.2507425, 0.4228951, 0.7748456", \
            "0.1074361, 0.1192618, 0.1293183, 0.1432285, 0.1610912, 0.183128, 0.2702934, 0.4428125, 0.7950601", \
            "0.1130362, 0.1264902, 0.1376224, 0.1523552, 0.1706979, 0.1930518, 0.2811154, 0.4544424, 0.8069917", \
            "0.1154067, 0.1307247, 0.1433851, 0.1596333, 0.178942, 0.2018534, 0.2912119, 0.466312, 0.8197349");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.04972675, 0.05612371, 0.06178437, 0.06961373, 0.07945442, 0.09132325, 0.137567, 0.2293556, 0.4173472", \
            "0.05277311, 0.0591672, 0.06483263, 0.07267072, 0.08252183, 0.09440146, 0.1406714, 0.2324843, 0.4205044", \
            "0.05974885, 0.06614712, 0.07182721, 0.07968718, 0.08956171, 0.1014637, 0.147789, 0.239657, 0.4277328", \
            "0.07441719, 0.08104769, 0.08685653, 0.09483011, 0.1047872, 0.1167439, 0.1631544, 0.2551096, 0.4432762", \
            "0.09342562, 0.1007125, 0.1070409, 0.1155993, 0.1260984, 0.138517, 0.1855021, 0.2774748, 0.4657401", \
            "0.1188721, 0.1270593, 0.1340045, 0.1432178, 0.1542969, 0.1671427, 0.2149303, 0.3079159, 0.4962328", \
            "0.1543589, 0.1639525, 0.1719511, 0.1822934, 0.1943978, 0.2081058, 0.2572301, 0.350201, 0.5395133", \
            "0.1787948, 0.1893667, 0.1981721, 0.2094738, 0.2224926, 0.2370043, 0.2877797, 0.3814938, 0.5706796", \
            "0.2083639, 0.2200957, 0.2298819, 0.2424241, 0.2567344, 0.2724172, 0.3258185, 0.421539, 0.6113504");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02413512, 0.03697611, 0.04996064, 0.06953098, 0.09567577, 0.128379, 0.2592022, 0.5208348, 1.057175", \
            "0.02414529, 0.03698079, 0.04996484, 0.06952981, 0.0956757, 0.1283802, 0.2592015, 0.5208345, 1.057175", \
            "0.02422994, 0.03702197, 0.04998419, 0.06953923, 0.09567891, 0.1283813, 0.2592023, 0.5208339, 1.057175", \
            "0.02522775, 0.03766607, 0.05041557, 0.06978175, 0.09576304, 0.1283943, 0.2592024, 0.5208338, 1.057175", \
            "0.0268224, 0.03878891, 0.05128754, 0.07054087, 0.09641471, 0.1289329, 0.2593996, 0.5208345, 1.057175", \
            "0.03095384, 0.04185074, 0.05355458, 0.07201907, 0.09743205, 0.1297281, 0.26007, 0.5212365, 1.057175", \
            "0.03891399, 0.04922439, 0.05985931, 0.07694697, 0.101199, 0.1326976, 0.2619483, 0.5224029, 1.057756", \
            "0.04460513, 0.05547739, 0.06579533, 0.08207373, 0.1053611, 0.1360982, 0.2645463, 0.5242475, 1.058519", \
            "0.05116655, 0.06344417, 0.07401817, 0.08974275, 0.1120042, 0.1416578, 0.2687497, 0.5280017, 1.060649");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01592473, 0.021946, 0.02780684, 0.03650663, 0.04817072, 0.06293234, 0.1233696, 0.2462297, 0.4988679", \
            "0.01593301, 0.02197135, 0.02780735, 0.03651335, 0.04817413, 0.06293291, 0.1233683, 0.2462287, 0.4988671", \
            "0.01600928, 0.0220207, 0.0278613, 0.0365438, 0.04819051, 0.06293574, 0.1233674, 0.2462282, 0.4988677", \
            "0.01725155, 0.02305222, 0.02866744, 0.03712462, 0.0485798, 0.063194, 0.1234258, 0.2462336, 0.4988677", \
            "0.01995233, 0.02589125, 0.03158071, 0.04001828, 0.05136001, 0.06561635, 0.1245457, 0.2463504, 0.4988654", \
            "0.02414843, 0.03004295, 0.03560661, 0.0437652, 0.05467853, 0.0685708, 0.1269068, 0.2480391, 0.4994101", \
            "0.03046365, 0.03670605, 0.04229521, 0.05025707, 0.06073782, 0.0740027, 0.130029, 0.2496788, 0.5010819", \
            "0.03508628, 0.0417546, 0.04756617, 0.05562568, 0.06601641, 0.07903551, 0.1338131, 0.2515178, 0.501995", \
            "0.04093654, 0.04819133, 0.05441552, 0.06281003, 0.07332158, 0.0862578, 0.1401207, 0.2558883, 0.5036679");
        }
      }
    }
  }
}
