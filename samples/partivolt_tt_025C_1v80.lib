/* partivolt_tt_025C_1v80: Partivolt's own cells at corner tt_025C_1v80 (kit section tt, 1.8 V, 25 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_tt_025C_1v80) {
  comment : "corner tt_025C_1v80 alias nominal section tt vdd 1.8 temperature 25 rc_corner nom reference_liberty sky130_fd_sc_hd__tt_025C_1v80.lib";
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
      capacitance : 0.001803694;
      rise_capacitance : 0.001803694;
      fall_capacitance : 0.001803667;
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
          values ("0.02347808, 0.03161178, 0.03953171, 0.05119881, 0.06656008, 0.08561415, 0.1613221, 0.3122345, 0.6213182", \
            "0.02697445, 0.0349855, 0.04289019, 0.0545985, 0.07003806, 0.08917921, 0.165083, 0.3161333, 0.6253136", \
            "0.03497077, 0.042709, 0.05046678, 0.06207459, 0.07748386, 0.09664824, 0.172719, 0.3239511, 0.6332653", \
            "0.04895243, 0.05973923, 0.06866256, 0.0801735, 0.09535728, 0.1143713, 0.1903379, 0.3417017, 0.6511911", \
            "0.06707971, 0.08298117, 0.09611954, 0.112755, 0.1314287, 0.1513124, 0.2266405, 0.3777376, 0.6872529", \
            "0.0920183, 0.1145141, 0.1335509, 0.1579495, 0.1854441, 0.2146601, 0.3031619, 0.4532103, 0.7621185", \
            "0.1287406, 0.1585217, 0.1843671, 0.218346, 0.2575392, 0.2998355, 0.4289039, 0.6068179, 0.9138712", \
            "0.1555444, 0.1895575, 0.2192434, 0.2586189, 0.3046166, 0.3549099, 0.5108466, 0.7267732, 1.046495", \
            "0.1896598, 0.2283033, 0.262134, 0.3072071, 0.3602851, 0.4189691, 0.6047029, 0.8658659, 1.233981");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01296332, 0.01634483, 0.01964673, 0.02453891, 0.03101586, 0.03908016, 0.07124215, 0.1354795, 0.2671127", \
            "0.01658856, 0.01999438, 0.02331851, 0.02823937, 0.03474041, 0.042825, 0.07502231, 0.1392838, 0.2709442", \
            "0.0216644, 0.02657993, 0.03063139, 0.03576978, 0.04227522, 0.05037026, 0.08259685, 0.1468824, 0.278564", \
            "0.02813526, 0.03558558, 0.04172032, 0.04947881, 0.05818419, 0.06745716, 0.09975806, 0.1640251, 0.2957076", \
            "0.03443852, 0.04535024, 0.05439361, 0.06587301, 0.07875387, 0.09243088, 0.1339263, 0.1985339, 0.3300942", \
            "0.03850587, 0.05431304, 0.06745242, 0.08419848, 0.1030824, 0.1232063, 0.1842294, 0.2685155, 0.4012176", \
            "0.03467062, 0.0572354, 0.07605878, 0.1001079, 0.1272958, 0.1563617, 0.2450533, 0.3677671, 0.5412105", \
            "0.0261129, 0.05305375, 0.07561176, 0.1044996, 0.1372141, 0.1722313, 0.2793388, 0.4281179, 0.6382964", \
            "0.01015139, 0.0420339, 0.06886564, 0.1033402, 0.1424829, 0.1844557, 0.3131135, 0.4924865, 0.746457");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02147964, 0.03275779, 0.04404113, 0.06096082, 0.08351989, 0.1117157, 0.2245008, 0.4500646, 0.9124694", \
            "0.02147952, 0.03275835, 0.04404141, 0.06096168, 0.0835185, 0.1117155, 0.224501, 0.4500652, 0.9124699", \
            "0.02400761, 0.03368411, 0.04419598, 0.06096155, 0.08351995, 0.1117162, 0.2245009, 0.4500651, 0.9124688", \
            "0.03509653, 0.04285218, 0.05115904, 0.06503085, 0.08517831, 0.1119581, 0.2245001, 0.4500652, 0.9124697", \
            "0.05177219, 0.06341153, 0.07302873, 0.08517528, 0.101194, 0.1234211, 0.2255726, 0.4500651, 0.9124687", \
            "0.07613004, 0.09360973, 0.107882, 0.1257201, 0.1456251, 0.1670252, 0.2507083, 0.4531703, 0.9124687", \
            "0.1119997, 0.136266, 0.1570621, 0.1836856, 0.2133702, 0.2444901, 0.3380966, 0.5053065, 0.9191983", \
            "0.1389571, 0.166492, 0.1907219, 0.2225439, 0.2587903, 0.297174, 0.4110406, 0.5755193, 0.9529309", \
            "0.1745658, 0.2051327, 0.2325514, 0.2693662, 0.3123868, 0.3589183, 0.4985794, 0.6876191, 1.029497");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.008021112, 0.01224067, 0.01645754, 0.02278268, 0.03122675, 0.04179038, 0.08402895, 0.1685103, 0.3416974", \
            "0.009070908, 0.01268317, 0.01657541, 0.02278874, 0.03123186, 0.04178999, 0.08402502, 0.1685079, 0.3416961", \
            "0.01328897, 0.01656722, 0.01956391, 0.02465923, 0.0320924, 0.04199061, 0.08402846, 0.1685089, 0.3416963", \
            "0.02095258, 0.02560855, 0.02951196, 0.03457159, 0.04042892, 0.04822366, 0.08511626, 0.1685101, 0.3416992", \
            "0.03311609, 0.03976549, 0.0452981, 0.05237219, 0.06042158, 0.06913836, 0.09912444, 0.1715656, 0.3416992", \
            "0.05363049, 0.06303295, 0.07087252, 0.08093168, 0.09236262, 0.1046508, 0.1427508, 0.2021461, 0.3489345", \
            "0.08846327, 0.1017187, 0.1127294, 0.1268163, 0.1428416, 0.1601307, 0.2137752, 0.2900587, 0.4114174", \
            "0.1156727, 0.1315087, 0.1446802, 0.1614927, 0.1805617, 0.2011002, 0.2650079, 0.35594, 0.489152", \
            "0.1516774, 0.1704317, 0.1861416, 0.2062085, 0.2289136, 0.2532909, 0.328997, 0.4371871, 0.5946125");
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
      capacitance : 0.007214778;
      rise_capacitance : 0.007214778;
      fall_capacitance : 0.007214722;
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
          values ("0.02124745, 0.02946251, 0.03742343, 0.04912402, 0.0645017, 0.08356412, 0.1592526, 0.3100739, 0.6188888", \
            "0.02482479, 0.03285834, 0.04078709, 0.0525207, 0.06797815, 0.08713063, 0.1630371, 0.3140402, 0.6230346", \
            "0.03284804, 0.0406437, 0.04839694, 0.0600115, 0.07542873, 0.0946007, 0.1706819, 0.3218968, 0.6311142", \
            "0.04560339, 0.05710422, 0.06641723, 0.07814989, 0.09332815, 0.1123392, 0.1883068, 0.3396649, 0.649115", \
            "0.06219202, 0.07911215, 0.09283762, 0.1100109, 0.1291092, 0.1493083, 0.2246212, 0.3757116, 0.6852119", \
            "0.08529246, 0.109, 0.128794, 0.1539344, 0.1820521, 0.2117602, 0.3011622, 0.4511992, 0.7600953", \
            "0.1200004, 0.1511765, 0.1778769, 0.2127198, 0.252689, 0.2956421, 0.4260018, 0.6047979, 0.911863", \
            "0.1456076, 0.1811676, 0.2117841, 0.2520818, 0.2989032, 0.3499098, 0.5073315, 0.7243402, 1.044497", \
            "0.1784202, 0.2187755, 0.2536384, 0.2997181, 0.3536762, 0.4131161, 0.600483, 0.8629317, 1.231949");
        }
        cell_fall (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.0120338, 0.01544632, 0.01876114, 0.02365968, 0.0301355, 0.03819692, 0.07033282, 0.1344807, 0.2659507", \
            "0.01553981, 0.01909586, 0.02243129, 0.02735968, 0.03386312, 0.04194884, 0.07413469, 0.1383487, 0.2698087", \
            "0.02012399, 0.02537474, 0.02960888, 0.03489288, 0.04140046, 0.04949643, 0.08172097, 0.1459841, 0.277577", \
            "0.02581315, 0.03376205, 0.04017946, 0.04819131, 0.05709597, 0.06652036, 0.0988893, 0.1631438, 0.2947861", \
            "0.03106367, 0.04268102, 0.0521233, 0.06397229, 0.07715216, 0.09106154, 0.1329741, 0.1976658, 0.3292038", \
            "0.03363878, 0.05045517, 0.06416212, 0.08143068, 0.1007414, 0.1212015, 0.1828455, 0.2675456, 0.4003469", \
            "0.02777599, 0.05173737, 0.07135735, 0.0961439, 0.1239326, 0.153471, 0.2430468, 0.3663739, 0.5402374", \
            "0.01792904, 0.04649022, 0.06998307, 0.09974372, 0.1331727, 0.1687542, 0.2769148, 0.426433, 0.6371246", \
            "0.0005360663, 0.03426215, 0.06217416, 0.09766835, 0.1376522, 0.1802939, 0.310205, 0.4904555, 0.7450501");
        }
        rise_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.0185966, 0.02988927, 0.04116575, 0.05808768, 0.08065134, 0.1088496, 0.2216324, 0.4471985, 0.9096095", \
            "0.01860775, 0.02988267, 0.04116792, 0.05809008, 0.08064916, 0.108849, 0.2216341, 0.4471981, 0.90961", \
            "0.02179172, 0.03113337, 0.04147729, 0.0580912, 0.08064695, 0.1088484, 0.2216316, 0.4471985, 0.9095994", \
            "0.03269399, 0.04096024, 0.04899494, 0.06261426, 0.08255245, 0.1091819, 0.2216325, 0.4472006, 0.9096031", \
            "0.04826504, 0.0607208, 0.07074212, 0.08333447, 0.09909053, 0.121098, 0.2228222, 0.4472006, 0.9096021", \
            "0.07089043, 0.08952304, 0.1044801, 0.122934, 0.1432938, 0.1650067, 0.2484061, 0.4504411, 0.9096058", \
            "0.1050416, 0.130425, 0.1520101, 0.1794653, 0.2098756, 0.2415603, 0.3360886, 0.5030182, 0.9164828", \
            "0.1312006, 0.1597912, 0.1847734, 0.217434, 0.2544768, 0.293538, 0.408634, 0.5734813, 0.9504164", \
            "0.1660786, 0.1976395, 0.2257702, 0.2633861, 0.3072016, 0.3544628, 0.4956282, 0.6856014, 1.027228");
        }
        fall_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.006928335, 0.01114759, 0.01535927, 0.02168958, 0.03014402, 0.0407096, 0.08294855, 0.1674418, 0.3406499", \
            "0.008256402, 0.01171561, 0.01555221, 0.02170241, 0.03014616, 0.04069875, 0.08293909, 0.1674427, 0.3406238", \
            "0.01232834, 0.01584142, 0.01877983, 0.02376741, 0.03112108, 0.04096793, 0.08295325, 0.1674359, 0.3406533", \
            "0.01957735, 0.0245258, 0.02858031, 0.03377874, 0.0397099, 0.04739968, 0.08411839, 0.1674379, 0.340648", \
            "0.03115145, 0.03821863, 0.04397881, 0.05126445, 0.05947673, 0.06831613, 0.09831771, 0.1706046, 0.3406338", \
            "0.05086147, 0.06084743, 0.06900391, 0.07935096, 0.09101959, 0.1034918, 0.1419338, 0.2013758, 0.3480104", \
            "0.08456713, 0.09864713, 0.1101133, 0.1246054, 0.1409534, 0.1584961, 0.2126226, 0.2892561, 0.4106966", \
            "0.111045, 0.1278354, 0.1415518, 0.1588602, 0.1783201, 0.19916, 0.2636297, 0.3549736, 0.4884935", \
            "0.1462658, 0.1660643, 0.1824104, 0.2030705, 0.2262493, 0.2509907, 0.3273609, 0.4360297, 0.5938256");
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
      capacitance : 0.001803683;
      rise_capacitance : 0.001803683;
      fall_capacitance : 0.001803683;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001768944;
      rise_capacitance : 0.001768944;
      fall_capacitance : 0.001746278;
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
          values ("0.02500643, 0.03326427, 0.04123858, 0.05294027, 0.06831472, 0.08737487, 0.1630873, 0.3139991, 0.6230849", \
            "0.02832604, 0.03653271, 0.04455251, 0.05635655, 0.07185321, 0.09102179, 0.1669426, 0.3179891, 0.6271618", \
            "0.03602749, 0.04396571, 0.05187532, 0.06364808, 0.07918891, 0.09844385, 0.1746163, 0.3258612, 0.6351674", \
            "0.05025414, 0.06090634, 0.06977562, 0.08135075, 0.09670843, 0.1158822, 0.1921385, 0.3436169, 0.6531248", \
            "0.06860456, 0.08428274, 0.09730873, 0.1138606, 0.1324889, 0.1523717, 0.2281053, 0.3795151, 0.6891642", \
            "0.0934041, 0.1157052, 0.1346251, 0.1589236, 0.1863546, 0.2155412, 0.3040673, 0.4545638, 0.7638357", \
            "0.1287243, 0.1585865, 0.184466, 0.218467, 0.257683, 0.3000154, 0.4292561, 0.6074243, 0.9150179", \
            "0.1536962, 0.1880923, 0.2180134, 0.2575987, 0.3037602, 0.3541921, 0.5105037, 0.7268834, 1.047132", \
            "0.1846842, 0.2241376, 0.258518, 0.3041316, 0.3576482, 0.416674, 0.6031395, 0.8650735, 1.233942");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.0192912, 0.02490598, 0.03039915, 0.03854463, 0.04933124, 0.06276506, 0.1163474, 0.2233716, 0.4426896", \
            "0.02240968, 0.02808592, 0.03363489, 0.04183973, 0.05267679, 0.06614955, 0.1197976, 0.2268618, 0.4462154", \
            "0.02866624, 0.03483225, 0.0403864, 0.04862718, 0.05951075, 0.07302767, 0.1267631, 0.2338831, 0.4532746", \
            "0.03729443, 0.04643833, 0.05411453, 0.06398967, 0.0752884, 0.08879432, 0.1425707, 0.2497473, 0.4691821", \
            "0.04638574, 0.05954193, 0.0706316, 0.08488979, 0.1010975, 0.1185312, 0.1746091, 0.2816777, 0.501088", \
            "0.0546107, 0.07317999, 0.0889296, 0.1093123, 0.1326001, 0.1576846, 0.235125, 0.3480469, 0.5670359", \
            "0.0575666, 0.08339497, 0.1053458, 0.1338348, 0.1665462, 0.2019959, 0.3122231, 0.4682286, 0.7002635", \
            "0.05425769, 0.08476385, 0.1107392, 0.1444907, 0.1832868, 0.2253971, 0.3569782, 0.5440489, 0.8147481", \
            "0.04519483, 0.08099037, 0.1115593, 0.1513517, 0.1971528, 0.2469191, 0.4029044, 0.6261057, 0.9491271");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02267059, 0.03395544, 0.04523356, 0.06215287, 0.0847087, 0.1129067, 0.2256897, 0.4512534, 0.913657", \
            "0.02267585, 0.03395367, 0.04523344, 0.06215091, 0.08471081, 0.1129061, 0.2256895, 0.4512527, 0.9136572", \
            "0.02474314, 0.03459385, 0.04524989, 0.06215142, 0.08470922, 0.1129051, 0.2256897, 0.4512529, 0.9136566", \
            "0.0358499, 0.04340161, 0.05179669, 0.06579285, 0.0860914, 0.1130401, 0.2256893, 0.4512526, 0.9136573", \
            "0.053186, 0.06445108, 0.07384674, 0.08576355, 0.1018261, 0.1241278, 0.2266068, 0.4512527, 0.9136567", \
            "0.07901802, 0.09588738, 0.1097701, 0.12723, 0.1468116, 0.1679509, 0.2514905, 0.4541887, 0.9136564", \
            "0.1175286, 0.1410524, 0.1612773, 0.1872712, 0.216378, 0.2470065, 0.3395958, 0.5063155, 0.9202441", \
            "0.1464478, 0.1733178, 0.1969458, 0.228024, 0.2635284, 0.3012475, 0.4136897, 0.5770625, 0.9539983", \
            "0.1844235, 0.2145756, 0.2414759, 0.2775232, 0.3196676, 0.3653431, 0.5030463, 0.690387, 1.031018");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01531971, 0.02249843, 0.02965797, 0.04040098, 0.05471497, 0.07260188, 0.1441366, 0.2871948, 0.5804574", \
            "0.01539322, 0.0224806, 0.02965639, 0.04040168, 0.05471398, 0.07260168, 0.1441369, 0.287196, 0.5804582", \
            "0.01859252, 0.02430387, 0.03059236, 0.04062298, 0.05470844, 0.07260159, 0.1441357, 0.2871941, 0.5804585", \
            "0.02686203, 0.03356376, 0.03935252, 0.0472544, 0.05892537, 0.07470964, 0.1441353, 0.2871951, 0.5804587", \
            "0.04018639, 0.04895907, 0.05647151, 0.06639224, 0.07814068, 0.09124279, 0.1500183, 0.2871957, 0.5804587", \
            "0.06248042, 0.07443201, 0.08462519, 0.0979268, 0.1133312, 0.1302674, 0.185975, 0.3015075, 0.5804579", \
            "0.09979752, 0.1160894, 0.1299239, 0.1479578, 0.1688412, 0.1916964, 0.2645248, 0.3755166, 0.6108947", \
            "0.1286631, 0.1478625, 0.1641353, 0.185279, 0.2097027, 0.2364387, 0.3215578, 0.4482048, 0.6665854", \
            "0.1665857, 0.1891085, 0.2082505, 0.2330782, 0.2616539, 0.2928462, 0.3922026, 0.538823, 0.7668234");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03423086, 0.04217759, 0.04997405, 0.06153243, 0.07681773, 0.09582676, 0.1714957, 0.3224192, 0.6315225", \
            "0.03770687, 0.04571296, 0.05356123, 0.06518175, 0.08052593, 0.09958461, 0.1753475, 0.3263345, 0.6354941", \
            "0.04534833, 0.05332239, 0.06117355, 0.07281885, 0.08820521, 0.107312, 0.1831932, 0.3342709, 0.6434947", \
            "0.06292681, 0.07151889, 0.07925472, 0.09079299, 0.1061093, 0.1251851, 0.2010953, 0.3522617, 0.6615675", \
            "0.08803573, 0.1005887, 0.1115732, 0.1260825, 0.1429589, 0.161966, 0.2375166, 0.3885549, 0.6978592", \
            "0.1220802, 0.1402684, 0.1563319, 0.177633, 0.2023918, 0.2293607, 0.3138253, 0.4640795, 0.7729395", \
            "0.1686434, 0.1935865, 0.216007, 0.2462181, 0.281841, 0.3210158, 0.4437843, 0.6173425, 0.924611", \
            "0.2008085, 0.229629, 0.2556918, 0.2910928, 0.3332584, 0.3800926, 0.5286317, 0.7391669, 1.056968", \
            "0.2404327, 0.2734672, 0.3034198, 0.3442887, 0.3933333, 0.4483235, 0.625724, 0.8803984, 1.244143");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02337728, 0.02891161, 0.03435973, 0.04246595, 0.05322448, 0.06663959, 0.1201939, 0.2272056, 0.4465215", \
            "0.02658279, 0.03218861, 0.0376856, 0.04584064, 0.05663832, 0.07008241, 0.1236878, 0.2307339, 0.4500956", \
            "0.03228472, 0.0381436, 0.04369697, 0.05191295, 0.06276649, 0.07625643, 0.1299412, 0.237034, 0.4564164", \
            "0.04137281, 0.04890698, 0.05559115, 0.06477042, 0.07607658, 0.08966556, 0.143539, 0.2507487, 0.4701976", \
            "0.05205255, 0.06286873, 0.07210385, 0.08418145, 0.09832806, 0.1142726, 0.1703907, 0.2779203, 0.4975539", \
            "0.06185145, 0.07792015, 0.09151029, 0.1090535, 0.129092, 0.1507732, 0.2202116, 0.3332336, 0.5534808", \
            "0.06535578, 0.08904276, 0.1089667, 0.134569, 0.1636673, 0.1949322, 0.2914749, 0.4319993, 0.6642885", \
            "0.06195498, 0.09058205, 0.1146992, 0.1456998, 0.1809173, 0.2187235, 0.3350743, 0.5001756, 0.7561262", \
            "0.05297732, 0.08703585, 0.1158735, 0.1530562, 0.1953777, 0.2408437, 0.3806984, 0.5775491, 0.8688395");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03063036, 0.0419561, 0.05326881, 0.07022904, 0.09284066, 0.1210926, 0.2340321, 0.4597716, 0.9223604", \
            "0.03063155, 0.04195499, 0.05326677, 0.07023211, 0.09284099, 0.1210926, 0.2340307, 0.4597708, 0.9223613", \
            "0.03104899, 0.04195672, 0.05326698, 0.07023104, 0.09283979, 0.1210924, 0.2340321, 0.4597713, 0.9223599", \
            "0.03880342, 0.04769438, 0.05720388, 0.07228671, 0.09346631, 0.1210994, 0.2340307, 0.4597715, 0.9223608", \
            "0.05748968, 0.06794228, 0.07698518, 0.08912973, 0.1065371, 0.1299888, 0.2345762, 0.4597717, 0.9223606", \
            "0.08564524, 0.1011184, 0.1141383, 0.1308596, 0.1499681, 0.1707812, 0.2572141, 0.4621851, 0.9223609", \
            "0.125219, 0.1480946, 0.1675796, 0.1926209, 0.2208308, 0.2507693, 0.3425185, 0.5120421, 0.9283788", \
            "0.1525389, 0.1798284, 0.2033546, 0.2339322, 0.2686907, 0.3056626, 0.4168231, 0.5811933, 0.9611112", \
            "0.1865578, 0.2184645, 0.2462256, 0.2827352, 0.3248025, 0.3700526, 0.5064369, 0.6932131, 1.036761");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01533981, 0.02250251, 0.02966019, 0.04039786, 0.0547112, 0.07259986, 0.1441374, 0.2871957, 0.5804588", \
            "0.01536605, 0.0225088, 0.02966187, 0.04040141, 0.05471519, 0.07260133, 0.1441362, 0.287196, 0.5804581", \
            "0.01674273, 0.0232979, 0.03008567, 0.04049545, 0.05472132, 0.07260246, 0.1441376, 0.2871955, 0.5804576", \
            "0.02259159, 0.02882228, 0.0348664, 0.04400732, 0.05697359, 0.07381094, 0.144138, 0.287196, 0.580457", \
            "0.03391098, 0.04099412, 0.04752684, 0.05682305, 0.06881013, 0.08350155, 0.1476888, 0.2872093, 0.5804584", \
            "0.05426182, 0.06316073, 0.07117553, 0.08213239, 0.09552169, 0.1111733, 0.1700249, 0.2960534, 0.5806282", \
            "0.09015469, 0.1013104, 0.111471, 0.1253171, 0.1419717, 0.160877, 0.2262318, 0.343275, 0.5995904", \
            "0.1183101, 0.130922, 0.1425124, 0.1583407, 0.1773296, 0.1987531, 0.2711512, 0.3932273, 0.6340742", \
            "0.1544311, 0.1690007, 0.1824321, 0.2007549, 0.2226548, 0.2472174, 0.3288997, 0.4607355, 0.7003383");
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
      capacitance : 0.001453528;
      rise_capacitance : 0.001453528;
      fall_capacitance : 0.0014535;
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
          values ("0.04303539, 0.05312688, 0.06290653, 0.07729437, 0.09623986, 0.1197585, 0.2133519, 0.4001587, 0.7829563", \
            "0.04651931, 0.0565628, 0.06633796, 0.08075015, 0.09973262, 0.1232874, 0.2169454, 0.4037882, 0.7866252", \
            "0.0533053, 0.06327658, 0.07303828, 0.08747746, 0.106517, 0.1301383, 0.223944, 0.4108727, 0.7937348", \
            "0.064465, 0.07448168, 0.08421774, 0.09862644, 0.1176751, 0.1413365, 0.2352962, 0.4223613, 0.8053164", \
            "0.07793084, 0.08788601, 0.09760587, 0.1120495, 0.1311838, 0.1549634, 0.2489819, 0.4361668, 0.8192194", \
            "0.09337845, 0.1036273, 0.1133439, 0.1276845, 0.1466969, 0.1703875, 0.2646922, 0.4520575, 0.8351998", \
            "0.1066317, 0.1183009, 0.1285184, 0.1430517, 0.1620694, 0.1857245, 0.2799047, 0.4674787, 0.8508776", \
            "0.1096089, 0.1228584, 0.1338852, 0.1489031, 0.1681188, 0.1918736, 0.28628, 0.4738804, 0.8574914", \
            "0.1071282, 0.1224499, 0.1349089, 0.1510451, 0.1708044, 0.1948107, 0.2898045, 0.4778762, 0.8614883");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.0506524, 0.05660686, 0.06184165, 0.06904314, 0.07804488, 0.08884863, 0.1306909, 0.2135454, 0.3832121", \
            "0.05411832, 0.06006954, 0.0653078, 0.07251609, 0.08152613, 0.09233794, 0.1342011, 0.2170752, 0.3867728", \
            "0.06195004, 0.06790222, 0.07315101, 0.08037561, 0.08940349, 0.1002326, 0.1421391, 0.2250573, 0.3947981", \
            "0.07964058, 0.08570248, 0.09102499, 0.09832365, 0.1074113, 0.1182843, 0.1602705, 0.2432696, 0.413092", \
            "0.1053789, 0.1121482, 0.1179697, 0.1258066, 0.1353871, 0.1466839, 0.1890727, 0.2720961, 0.4420103", \
            "0.1406162, 0.148593, 0.1551762, 0.1637662, 0.1739899, 0.185762, 0.2291549, 0.3131038, 0.4830207", \
            "0.1887982, 0.198572, 0.2065054, 0.2164978, 0.2278922, 0.2405765, 0.2853189, 0.3692577, 0.5401059", \
            "0.2222346, 0.2331037, 0.2419424, 0.2530202, 0.2654318, 0.2789166, 0.32498, 0.4092385, 0.5798494", \
            "0.2636077, 0.2757226, 0.2856085, 0.2980086, 0.3118059, 0.326507, 0.3747128, 0.4599013, 0.630453");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02494996, 0.03879526, 0.05272111, 0.07364721, 0.1015634, 0.1364604, 0.2760437, 0.5551955, 1.127453", \
            "0.02495831, 0.03879884, 0.05272171, 0.07364659, 0.1015636, 0.1364613, 0.2760425, 0.555196, 1.127453", \
            "0.02501128, 0.03881556, 0.05272768, 0.07364841, 0.1015632, 0.13646, 0.2760431, 0.5551955, 1.127452", \
            "0.02571704, 0.03925402, 0.05301368, 0.07380008, 0.1015966, 0.136464, 0.2760436, 0.555196, 1.127453", \
            "0.02679159, 0.03995441, 0.05357295, 0.0743548, 0.1021034, 0.1368859, 0.2761695, 0.5551954, 1.127453", \
            "0.02986568, 0.04188486, 0.05480704, 0.0749865, 0.1025107, 0.137268, 0.276687, 0.5554948, 1.127453", \
            "0.03696259, 0.04756581, 0.05911019, 0.07785199, 0.1043082, 0.1383951, 0.2772511, 0.5560657, 1.127874", \
            "0.04277921, 0.05311539, 0.06388447, 0.08149943, 0.106882, 0.1402201, 0.2781867, 0.556578, 1.128191", \
            "0.04995977, 0.06090254, 0.07118455, 0.08762949, 0.11162, 0.1437353, 0.2802161, 0.5578228, 1.128746");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.0147821, 0.02022238, 0.02546423, 0.03321661, 0.04355686, 0.05661768, 0.1101353, 0.2192707, 0.4439818", \
            "0.01479915, 0.02023363, 0.02547414, 0.03322271, 0.04355839, 0.05661698, 0.1101329, 0.219269, 0.443981", \
            "0.01485656, 0.02027622, 0.02550552, 0.03324, 0.04357019, 0.05662379, 0.1101343, 0.2192699, 0.4439818", \
            "0.01555332, 0.0207883, 0.02591412, 0.03353984, 0.04377794, 0.0567615, 0.1101682, 0.2192737, 0.4439814", \
            "0.0184838, 0.02369045, 0.02874235, 0.03624744, 0.04626973, 0.05884211, 0.1110584, 0.2193654, 0.4439818", \
            "0.02354435, 0.02865969, 0.03343917, 0.04051013, 0.0500426, 0.06223058, 0.113689, 0.2209938, 0.4444483", \
            "0.03057523, 0.03631315, 0.04118629, 0.04796739, 0.05686272, 0.06821161, 0.1169851, 0.2227447, 0.4461756", \
            "0.03515381, 0.04144892, 0.04667344, 0.05358684, 0.06228638, 0.07319765, 0.1201543, 0.223969, 0.4468662", \
            "0.04070145, 0.04765704, 0.05339284, 0.06076316, 0.06956015, 0.0801874, 0.1252271, 0.2264586, 0.4474398");
        }
      }
    }
  }
}
