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
  lu_table_template (delay_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
    index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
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
      capacitance : 0.002143697;
      rise_capacitance : 0.002142483;
      fall_capacitance : 0.002143697;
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
        cell_rise (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01638754, 0.01945384, 0.02541605, 0.039746, 0.0648742, 0.1201116, 0.2301288, 0.4555252", \
            "0.02011296, 0.02306247, 0.0288928, 0.04323286, 0.06849335, 0.1238929, 0.2340796, 0.459515", \
            "0.02690946, 0.03063859, 0.03665794, 0.05074359, 0.07596159, 0.1314886, 0.241849, 0.4674828", \
            "0.03637287, 0.04195978, 0.05117159, 0.0685726, 0.09355935, 0.1489163, 0.2593535, 0.4851796", \
            "0.04805315, 0.05609633, 0.06958791, 0.09524176, 0.1285946, 0.1847635, 0.2948218, 0.5206003", \
            "0.06405906, 0.07491128, 0.09360718, 0.1305165, 0.1795906, 0.2564427, 0.3691685, 0.5941279", \
            "0.08748122, 0.1015783, 0.1261441, 0.1760436, 0.2453854, 0.3572947, 0.512088, 0.7434381", \
            "0.1254287, 0.1435378, 0.1754368, 0.2410246, 0.3345293, 0.4926426, 0.7193394, 1.040003");
        }
        cell_fall (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01216523, 0.01394245, 0.01737865, 0.02564077, 0.04021826, 0.07234091, 0.1365201, 0.2680739", \
            "0.01555275, 0.01746849, 0.02092961, 0.02927037, 0.04392847, 0.07616151, 0.1403819, 0.2718903", \
            "0.01998961, 0.02285962, 0.02761699, 0.03668564, 0.05139469, 0.08370925, 0.1480111, 0.2795829", \
            "0.02552396, 0.02982929, 0.03699437, 0.05060667, 0.06839912, 0.1007815, 0.1651327, 0.2968099", \
            "0.03082335, 0.03704012, 0.0474591, 0.06743395, 0.09365586, 0.1349057, 0.1995644, 0.3311889", \
            "0.0343069, 0.0431773, 0.05806762, 0.08683663, 0.1250724, 0.1855639, 0.2695546, 0.4022612", \
            "0.03172858, 0.04411896, 0.06504188, 0.1056917, 0.1601289, 0.2473728, 0.3692951, 0.5423138", \
            "0.01391252, 0.0308587, 0.05988002, 0.1169988, 0.194209, 0.3190245, 0.4958015, 0.7483947");
        }
        rise_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01269106, 0.01677984, 0.02491009, 0.04534872, 0.0821107, 0.1637757, 0.3270987, 0.6619371", \
            "0.01326453, 0.01690202, 0.02493502, 0.04535025, 0.08210008, 0.1637753, 0.3271099, 0.6619125", \
            "0.01824504, 0.02087108, 0.02718318, 0.04557294, 0.08210713, 0.1637623, 0.3270948, 0.6619265", \
            "0.02800788, 0.03200504, 0.03867989, 0.0528052, 0.08415761, 0.1637693, 0.3271105, 0.6619286", \
            "0.0419364, 0.04789495, 0.0576169, 0.07576972, 0.1013659, 0.1691732, 0.3270999, 0.6619318", \
            "0.06295924, 0.07153305, 0.08603197, 0.1132886, 0.1479418, 0.2058793, 0.3399534, 0.6619267", \
            "0.09759029, 0.1085534, 0.1280508, 0.1674603, 0.2194994, 0.2987781, 0.4148963, 0.6888185", \
            "0.163179, 0.1761687, 0.200251, 0.2520173, 0.3264862, 0.4463703, 0.6072643, 0.8462012");
        }
        fall_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.006556125, 0.008693374, 0.01285629, 0.02339401, 0.04238744, 0.08462746, 0.1691166, 0.3423114", \
            "0.007788896, 0.009459575, 0.01316988, 0.02338824, 0.04238488, 0.08462615, 0.1691042, 0.34232", \
            "0.01172078, 0.01362075, 0.01671226, 0.02495451, 0.04252601, 0.08459369, 0.1691044, 0.3423254", \
            "0.01857481, 0.02128651, 0.02586568, 0.03473737, 0.04845626, 0.0855834, 0.1691032, 0.3423244", \
            "0.02950911, 0.03346157, 0.04001967, 0.05254484, 0.06923948, 0.09929607, 0.1719983, 0.3423211", \
            "0.04851436, 0.05399339, 0.0631487, 0.08090996, 0.104643, 0.1427352, 0.2022458, 0.349336", \
            "0.08186248, 0.08931458, 0.1019166, 0.1264159, 0.1595459, 0.2133806, 0.2898832, 0.4114886", \
            "0.145361, 0.1549769, 0.1719522, 0.205846, 0.2518571, 0.3272275, 0.4359743, 0.5940539");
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
      capacitance : 0.002143628;
      rise_capacitance : 0.002142464;
      fall_capacitance : 0.002143628;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002107742;
      rise_capacitance : 0.002107742;
      fall_capacitance : 0.00208875;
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
        cell_rise (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01762839, 0.0207968, 0.02681999, 0.04120603, 0.0663533, 0.1215896, 0.2316497, 0.4571485", \
            "0.02122622, 0.02426009, 0.03024394, 0.04471113, 0.07002956, 0.1254449, 0.2356232, 0.4610945", \
            "0.02819092, 0.03182932, 0.037792, 0.05209277, 0.0774734, 0.1330642, 0.2434322, 0.4690607", \
            "0.03800168, 0.04342617, 0.05246541, 0.06970875, 0.09485201, 0.1504198, 0.2609416, 0.4867803", \
            "0.04994343, 0.05778506, 0.0710425, 0.09644965, 0.1296842, 0.1859995, 0.2962945, 0.5221826", \
            "0.0655335, 0.07626482, 0.09480805, 0.1315211, 0.1804973, 0.2573475, 0.3702811, 0.595531", \
            "0.08667484, 0.1008963, 0.1256548, 0.1757922, 0.2453132, 0.3574827, 0.5125858, 0.7443094", \
            "0.1175702, 0.1362826, 0.1691334, 0.2362089, 0.330974, 0.4902191, 0.7179763, 1.039622");
        }
        cell_fall (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01831869, 0.02125581, 0.02693855, 0.04068775, 0.06497214, 0.1185465, 0.2255308, 0.4447491", \
            "0.0212314, 0.02418908, 0.02995149, 0.04385469, 0.06828822, 0.1220118, 0.2290592, 0.4482938", \
            "0.02703464, 0.03054225, 0.03649498, 0.05045, 0.07501933, 0.128903, 0.2360871, 0.4554057", \
            "0.03474465, 0.03988108, 0.04863032, 0.06576636, 0.09057067, 0.1445555, 0.2518804, 0.4713625", \
            "0.04283103, 0.0501523, 0.06268007, 0.08728708, 0.1204399, 0.1763947, 0.2836656, 0.5032155", \
            "0.05064605, 0.06079918, 0.07827193, 0.1130511, 0.1604424, 0.2371616, 0.3498671, 0.5690448", \
            "0.0553633, 0.06923063, 0.0931386, 0.1409364, 0.2069544, 0.3154701, 0.4704863, 0.7021803", \
            "0.05074792, 0.06949614, 0.1020733, 0.1676112, 0.2585975, 0.4101295, 0.6304236, 0.9518443");
        }
        rise_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01388889, 0.0179973, 0.02612505, 0.04655014, 0.08330768, 0.164966, 0.3283115, 0.6631328", \
            "0.01418439, 0.01799758, 0.02614786, 0.04655227, 0.08331405, 0.1649623, 0.3283033, 0.6631345", \
            "0.01870665, 0.02147497, 0.02795796, 0.04664221, 0.08331313, 0.1649773, 0.3283056, 0.663139", \
            "0.0291249, 0.03290147, 0.03923133, 0.05342956, 0.0850648, 0.1649794, 0.3282965, 0.6631392", \
            "0.04407004, 0.04969436, 0.05895814, 0.07656004, 0.1019766, 0.1700577, 0.3283008, 0.6631391", \
            "0.06709862, 0.07520032, 0.08902694, 0.1153247, 0.1492211, 0.2066424, 0.3408483, 0.663139", \
            "0.1049091, 0.1154829, 0.1342673, 0.1723279, 0.2229961, 0.300884, 0.416074, 0.6898199", \
            "0.1752181, 0.1882409, 0.2121066, 0.2628033, 0.3353707, 0.4526589, 0.6111995, 0.8482849");
        }
        fall_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01297527, 0.01658444, 0.02373138, 0.04163994, 0.07382798, 0.1453705, 0.2884297, 0.5817114", \
            "0.01313234, 0.01657999, 0.02375848, 0.04162985, 0.07384541, 0.1453655, 0.2884313, 0.5817161", \
            "0.01657391, 0.01925315, 0.02513569, 0.04173253, 0.07383695, 0.1453815, 0.2884449, 0.5817179", \
            "0.02398325, 0.027722, 0.03428505, 0.04788102, 0.07565258, 0.1453766, 0.2884375, 0.5817089", \
            "0.03603538, 0.04107853, 0.04971143, 0.06697217, 0.09173403, 0.150894, 0.2884453, 0.5817037", \
            "0.05660177, 0.06337184, 0.07501875, 0.09834692, 0.1306545, 0.1863431, 0.3023177, 0.5816925", \
            "0.09223039, 0.1012066, 0.1166834, 0.1477981, 0.1913999, 0.2644915, 0.3756871, 0.611662", \
            "0.1590085, 0.1706197, 0.1911318, 0.2327935, 0.2912084, 0.3904025, 0.5378891, 0.766639");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02435209, 0.02735559, 0.0332001, 0.04738059, 0.07244198, 0.1276592, 0.2376638, 0.4629981", \
            "0.02788035, 0.0308978, 0.03678084, 0.05105111, 0.07620463, 0.1315206, 0.241672, 0.4670622", \
            "0.03560119, 0.03855827, 0.04438489, 0.05864997, 0.08385881, 0.1392739, 0.2495347, 0.4751111", \
            "0.04987988, 0.05406831, 0.06141406, 0.07646999, 0.1015186, 0.1568961, 0.267214, 0.4929247", \
            "0.06803939, 0.07411015, 0.08488916, 0.1069106, 0.1373983, 0.1927719, 0.3028476, 0.528508", \
            "0.09158937, 0.1001531, 0.1155489, 0.1476123, 0.192466, 0.2655665, 0.3771514, 0.6021485", \
            "0.1230599, 0.1344918, 0.1552967, 0.1996179, 0.2636275, 0.3702219, 0.5211675, 0.7512667", \
            "0.1697052, 0.1848074, 0.2123693, 0.2715485, 0.358965, 0.51042, 0.7316629, 1.048566");
        }
        cell_fall (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02249626, 0.02537423, 0.03098201, 0.04462433, 0.06884513, 0.1223896, 0.2294136, 0.448672", \
            "0.02548721, 0.02842057, 0.03412175, 0.04792401, 0.07228653, 0.1259838, 0.2331129, 0.4526536", \
            "0.0308757, 0.03407109, 0.03988668, 0.05380764, 0.07831239, 0.13214, 0.2393172, 0.4587326", \
            "0.03929716, 0.04344858, 0.05079997, 0.06655647, 0.09151831, 0.1455867, 0.2529396, 0.4724624", \
            "0.0488645, 0.05490846, 0.06532948, 0.08620572, 0.1161005, 0.1722461, 0.2799678, 0.4997397", \
            "0.05743646, 0.06637382, 0.08169445, 0.1119236, 0.1530212, 0.222106, 0.3351103, 0.5555377", \
            "0.06127968, 0.07421973, 0.0963371, 0.1398347, 0.1986619, 0.2940538, 0.4340386, 0.6662336", \
            "0.05516626, 0.07315967, 0.104199, 0.1658476, 0.2497753, 0.3861694, 0.5809104, 0.8712147");
        }
        rise_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01976619, 0.02384372, 0.03200394, 0.05243175, 0.08922856, 0.1709847, 0.3344462, 0.6694127", \
            "0.01970651, 0.02383531, 0.03200646, 0.05243623, 0.0892335, 0.1709872, 0.3344385, 0.6693917", \
            "0.02177527, 0.02526413, 0.03266307, 0.05243758, 0.08922953, 0.1709994, 0.3344537, 0.6694015", \
            "0.03189958, 0.03541891, 0.04123884, 0.0573174, 0.09035016, 0.1709993, 0.3344462, 0.6694035", \
            "0.04796966, 0.05301893, 0.06163716, 0.07874949, 0.1052672, 0.1752439, 0.3344537, 0.6694066", \
            "0.07215723, 0.07982989, 0.09291841, 0.1181507, 0.1514014, 0.209806, 0.3459911, 0.6694038", \
            "0.1077826, 0.1188175, 0.1379523, 0.175768, 0.2256729, 0.30298, 0.4191837, 0.6950881", \
            "0.1677463, 0.1828968, 0.2093375, 0.2629585, 0.3369654, 0.4544375, 0.6129609, 0.8513008");
        }
        fall_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01299502, 0.01658265, 0.02374732, 0.0416495, 0.07384757, 0.14537, 0.2884442, 0.5817066", \
            "0.01307892, 0.01662945, 0.02377092, 0.04165181, 0.07384636, 0.145364, 0.2884373, 0.5817141", \
            "0.01460063, 0.01776365, 0.02438683, 0.04169553, 0.0738269, 0.1453755, 0.2884248, 0.5817171", \
            "0.02026984, 0.0234798, 0.02969957, 0.04495093, 0.07491744, 0.1453641, 0.2884242, 0.581716", \
            "0.0309865, 0.03480708, 0.04180719, 0.05758521, 0.08429344, 0.148752, 0.2884413, 0.5817209", \
            "0.05056373, 0.05532058, 0.06401975, 0.08281528, 0.1118135, 0.170708, 0.2970736, 0.5818765", \
            "0.08598576, 0.09168663, 0.1024128, 0.1258837, 0.1612145, 0.2266486, 0.3438946, 0.6006011", \
            "0.1495605, 0.1566867, 0.1705163, 0.2012174, 0.2469053, 0.3283356, 0.4606065, 0.7007649");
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
      capacitance : 0.001702197;
      rise_capacitance : 0.001701211;
      fall_capacitance : 0.001702197;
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
        cell_rise (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0368295, 0.0407624, 0.04821675, 0.06589632, 0.09687853, 0.1650204, 0.3010078, 0.5797733", \
            "0.04030971, 0.04424031, 0.05165313, 0.069341, 0.1003822, 0.1686302, 0.3047182, 0.5835618", \
            "0.04736556, 0.05121199, 0.05856402, 0.07624238, 0.1073434, 0.1756658, 0.3117418, 0.5901243", \
            "0.05948666, 0.06344362, 0.07085595, 0.08856456, 0.1196918, 0.1881491, 0.3244166, 0.6033784", \
            "0.07426113, 0.07845318, 0.08602897, 0.1037786, 0.1350617, 0.2036489, 0.3399785, 0.6189634", \
            "0.09142547, 0.09635148, 0.1046207, 0.1226793, 0.1538279, 0.2225278, 0.3591404, 0.6381575", \
            "0.1076584, 0.1140669, 0.1243248, 0.1441773, 0.1757696, 0.2445407, 0.3812109, 0.6606029", \
            "0.1163583, 0.1249108, 0.1386971, 0.164023, 0.1985872, 0.2687945, 0.4067624, 0.6865193");
        }
        cell_fall (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04367018, 0.04691399, 0.05253206, 0.06452299, 0.08399665, 0.1256968, 0.2084225, 0.3779933", \
            "0.04719479, 0.05042818, 0.05604409, 0.06804879, 0.08754836, 0.1292997, 0.2122268, 0.3818581", \
            "0.05491316, 0.05813198, 0.06374626, 0.07578819, 0.09534371, 0.1371627, 0.2201841, 0.3901295", \
            "0.07120712, 0.07459333, 0.08039317, 0.09264136, 0.112329, 0.1542249, 0.2372954, 0.4072583", \
            "0.09318105, 0.09699434, 0.1034226, 0.1166561, 0.1372273, 0.1796633, 0.2627456, 0.4328222", \
            "0.1218498, 0.1265267, 0.134127, 0.1487972, 0.1703903, 0.2135347, 0.2975091, 0.4676356", \
            "0.1593062, 0.1650672, 0.1744469, 0.1918924, 0.2155427, 0.2599312, 0.3438079, 0.5147047", \
            "0.2142532, 0.2214174, 0.2331873, 0.2552219, 0.2836844, 0.3318573, 0.4171344, 0.5878228");
        }
        rise_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01497965, 0.01978992, 0.02966539, 0.05484346, 0.1005182, 0.2020874, 0.405203, 0.8216165", \
            "0.01497369, 0.01978395, 0.02967006, 0.05484505, 0.1005232, 0.20209, 0.4052128, 0.8216004", \
            "0.01507353, 0.01987508, 0.02969531, 0.05485388, 0.1005183, 0.2020841, 0.4052197, 0.8216073", \
            "0.0162039, 0.0208423, 0.03036744, 0.05511635, 0.1005513, 0.2020899, 0.4052173, 0.8216185", \
            "0.01842039, 0.02261002, 0.03158861, 0.05585077, 0.1010714, 0.202338, 0.4052156, 0.8216185", \
            "0.02301379, 0.02686339, 0.03483208, 0.05738035, 0.1016679, 0.2028737, 0.4056745, 0.8216433", \
            "0.03069976, 0.03499766, 0.04252286, 0.06253897, 0.1041711, 0.2038272, 0.4064024, 0.8222497", \
            "0.04230297, 0.04810858, 0.05740187, 0.0764503, 0.1136168, 0.20896, 0.4096411, 0.8238946");
        }
        fall_transition (delay_8x8) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.0005, 0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0114663, 0.01423381, 0.01950102, 0.03248744, 0.05612506, 0.1100708, 0.2194554, 0.4442116", \
            "0.01146619, 0.01420849, 0.01951899, 0.03249994, 0.05612222, 0.1100742, 0.2194563, 0.4442015", \
            "0.01149494, 0.0143089, 0.01959162, 0.03253981, 0.0561267, 0.1100657, 0.2194393, 0.4441797", \
            "0.01269085, 0.01532749, 0.02045786, 0.03301652, 0.05633022, 0.1100968, 0.2194572, 0.4441854", \
            "0.01537432, 0.01807614, 0.02317825, 0.03563994, 0.05850579, 0.1111193, 0.2195553, 0.444177", \
            "0.02008858, 0.02300882, 0.02801048, 0.0397581, 0.06152313, 0.1133317, 0.2211376, 0.4447577", \
            "0.02641684, 0.02991275, 0.03564653, 0.04721746, 0.06740725, 0.1164149, 0.222569, 0.4463438", \
            "0.03599859, 0.0403059, 0.04737811, 0.06073676, 0.08025804, 0.1252576, 0.2266006, 0.4476006");
        }
      }
    }
  }
}
