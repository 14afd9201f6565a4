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
      capacitance : 0.002143678;
      rise_capacitance : 0.002142483;
      fall_capacitance : 0.002143678;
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
          values ("0.02306112, 0.02889812, 0.04323365, 0.068494, 0.1238938, 0.2340781, 0.4595141", \
            "0.03063589, 0.03665944, 0.05074261, 0.07596378, 0.1314878, 0.2418498, 0.4674859", \
            "0.04195933, 0.05117628, 0.0685736, 0.09355983, 0.1489141, 0.2593531, 0.4851844", \
            "0.05609608, 0.06958983, 0.09523976, 0.128595, 0.1847634, 0.2948223, 0.5206065", \
            "0.07490903, 0.09360728, 0.1305166, 0.1795889, 0.2564417, 0.3691682, 0.5941326", \
            "0.1015792, 0.1261442, 0.1760437, 0.2453853, 0.3572948, 0.5120916, 0.7434404", \
            "0.1435381, 0.1754377, 0.2410247, 0.3345286, 0.4926434, 0.7193406, 1.040008");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0174687, 0.02093005, 0.02926991, 0.04392742, 0.07616229, 0.1403812, 0.271891", \
            "0.02286076, 0.02761372, 0.03668573, 0.05139427, 0.08370958, 0.1480114, 0.2795781", \
            "0.02983065, 0.03699549, 0.05060248, 0.06840983, 0.100782, 0.1651326, 0.2968074", \
            "0.03704192, 0.04746427, 0.06743705, 0.09365601, 0.1349087, 0.1995644, 0.3311897", \
            "0.04317723, 0.05806872, 0.0868373, 0.1250688, 0.185557, 0.26955, 0.4022619", \
            "0.04411876, 0.06504418, 0.1056905, 0.1601304, 0.2473712, 0.3692966, 0.5423189", \
            "0.03085895, 0.05987906, 0.1169989, 0.1942091, 0.3190233, 0.4958034, 0.7484049");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01691364, 0.02491046, 0.04535918, 0.08210235, 0.1637756, 0.3271062, 0.6619369", \
            "0.0208981, 0.02716096, 0.04558595, 0.08209125, 0.1637726, 0.3271016, 0.6619375", \
            "0.03199461, 0.03870074, 0.05280679, 0.0841402, 0.1637739, 0.3271098, 0.6619373", \
            "0.04788802, 0.05761436, 0.07575923, 0.1013578, 0.1691708, 0.3271043, 0.6619362", \
            "0.07153187, 0.08602727, 0.1132858, 0.1479416, 0.2058771, 0.3399442, 0.6619367", \
            "0.1085535, 0.1280458, 0.1674591, 0.2195024, 0.29877, 0.4148942, 0.6888298", \
            "0.1761666, 0.2002487, 0.2520152, 0.3264847, 0.4463674, 0.6072692, 0.8462136");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.009457104, 0.01313659, 0.02336816, 0.04236805, 0.08462566, 0.1691098, 0.3422761", \
            "0.01359764, 0.01672748, 0.02499139, 0.042515, 0.08460567, 0.1690983, 0.3422954", \
            "0.02129037, 0.02587974, 0.0347216, 0.04844042, 0.08558486, 0.1691083, 0.3422931", \
            "0.03345628, 0.04001509, 0.05255741, 0.06924197, 0.09928147, 0.1719961, 0.342287", \
            "0.05399302, 0.06315652, 0.08090897, 0.104638, 0.1427487, 0.2022423, 0.3493992", \
            "0.08931305, 0.1019165, 0.1264154, 0.1595483, 0.2133847, 0.2898699, 0.4115149", \
            "0.1549764, 0.1719545, 0.2058431, 0.2518597, 0.3272327, 0.4359707, 0.594073");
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
      capacitance : 0.0021432;
      rise_capacitance : 0.002142456;
      fall_capacitance : 0.0021432;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00210775;
      rise_capacitance : 0.00210775;
      fall_capacitance : 0.002087756;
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
          values ("0.02426397, 0.03024152, 0.04471321, 0.07002911, 0.1254395, 0.2355989, 0.4610274", \
            "0.03183076, 0.03779128, 0.05209523, 0.07747116, 0.1330651, 0.2434192, 0.4690138", \
            "0.04342651, 0.05246288, 0.06970781, 0.09485058, 0.1504182, 0.2609403, 0.4867614", \
            "0.05778559, 0.07104151, 0.09645132, 0.1296873, 0.1859988, 0.2962956, 0.522178", \
            "0.07626464, 0.09480709, 0.131522, 0.1804978, 0.2573506, 0.370281, 0.5955337", \
            "0.1008964, 0.125655, 0.1757927, 0.2453132, 0.3574828, 0.5125883, 0.7443061", \
            "0.1362825, 0.169134, 0.2362092, 0.3309743, 0.4902188, 0.7179737, 1.039626");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02419146, 0.02995121, 0.04385393, 0.06828894, 0.122012, 0.2290587, 0.4482905", \
            "0.03053732, 0.03649484, 0.05045008, 0.07501854, 0.1289043, 0.2360873, 0.4554051", \
            "0.03988054, 0.04863009, 0.06576953, 0.090571, 0.1445558, 0.2518798, 0.4713604", \
            "0.0501502, 0.06268449, 0.08729139, 0.1204407, 0.1763948, 0.2836659, 0.5032118", \
            "0.06079905, 0.07827204, 0.1130486, 0.1604441, 0.2371618, 0.3498673, 0.5690436", \
            "0.06922942, 0.09314054, 0.1409371, 0.2069542, 0.3154704, 0.4704916, 0.702181", \
            "0.0694967, 0.1020733, 0.1676103, 0.2585991, 0.4101299, 0.6304223, 0.9518459");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01800428, 0.02612519, 0.04656505, 0.08329823, 0.1649688, 0.3283087, 0.6631354", \
            "0.02146988, 0.02795351, 0.04664254, 0.08330709, 0.1649716, 0.3282998, 0.6631297", \
            "0.03288727, 0.03924193, 0.05342532, 0.0850726, 0.1649785, 0.3283034, 0.6631279", \
            "0.04969538, 0.0589526, 0.07656832, 0.1019752, 0.1700543, 0.3282944, 0.6631204", \
            "0.07520655, 0.08902117, 0.1153289, 0.1492228, 0.2066515, 0.3408477, 0.6631235", \
            "0.1154827, 0.1342632, 0.1723293, 0.2229902, 0.3008912, 0.4160729, 0.6898164", \
            "0.1882398, 0.212107, 0.2628027, 0.3353716, 0.4526577, 0.6111956, 0.8482931");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01656748, 0.02374274, 0.04165123, 0.07384783, 0.1453663, 0.2884227, 0.581713", \
            "0.01923199, 0.02516359, 0.04175139, 0.07383733, 0.1453824, 0.2884433, 0.581708", \
            "0.02771821, 0.03429125, 0.04787862, 0.0756676, 0.1453679, 0.2884427, 0.5817178", \
            "0.04108524, 0.04970118, 0.06698712, 0.09172899, 0.1508822, 0.2884442, 0.5817203", \
            "0.06336444, 0.07501883, 0.09834566, 0.1306492, 0.1863413, 0.302325, 0.5817209", \
            "0.1012102, 0.1166858, 0.1477974, 0.191402, 0.2644902, 0.3756842, 0.611674", \
            "0.1706207, 0.1911302, 0.2327952, 0.2912053, 0.3904012, 0.5379034, 0.7666389");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03089647, 0.0367836, 0.05105166, 0.07620589, 0.1315167, 0.2416494, 0.4669845", \
            "0.03855796, 0.04438544, 0.05865055, 0.08385927, 0.1392724, 0.249523, 0.4750618", \
            "0.05406019, 0.06141151, 0.07647018, 0.1015193, 0.156896, 0.2672129, 0.4929053", \
            "0.07410949, 0.08489208, 0.1069139, 0.1373985, 0.1927718, 0.3028465, 0.5285067", \
            "0.1001469, 0.1155515, 0.1476137, 0.19247, 0.2655698, 0.3771515, 0.60215", \
            "0.1344947, 0.1552991, 0.1996199, 0.2636271, 0.3702219, 0.5211637, 0.7512683", \
            "0.1848114, 0.2123706, 0.2715487, 0.3589666, 0.5104189, 0.7316634, 1.048568");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02842276, 0.03412313, 0.04792345, 0.07228303, 0.1259828, 0.2331139, 0.4526399", \
            "0.034071, 0.03988601, 0.05380602, 0.0783143, 0.1321393, 0.2393163, 0.4587372", \
            "0.04344952, 0.05080012, 0.06655679, 0.09151743, 0.1455865, 0.2529394, 0.4724609", \
            "0.05490771, 0.06533157, 0.08620434, 0.1161002, 0.1722458, 0.2799674, 0.4997426", \
            "0.06637478, 0.081694, 0.1119263, 0.1530213, 0.2221071, 0.3351103, 0.5555387", \
            "0.07421845, 0.09633721, 0.1398338, 0.1986611, 0.294053, 0.4340385, 0.6662334", \
            "0.07315846, 0.104199, 0.165848, 0.2497766, 0.386167, 0.5809099, 0.871216");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02384111, 0.03199575, 0.05243403, 0.08923369, 0.1709903, 0.3344367, 0.6694185", \
            "0.02527938, 0.03266907, 0.05241975, 0.08923586, 0.1709943, 0.334454, 0.6694164", \
            "0.0354312, 0.04122708, 0.0573181, 0.09036317, 0.1709972, 0.3344397, 0.6694144", \
            "0.05303296, 0.06164716, 0.07874993, 0.1052698, 0.1752449, 0.3344538, 0.6694096", \
            "0.07982524, 0.09290788, 0.1181504, 0.1514051, 0.2098079, 0.3459949, 0.6694095", \
            "0.1188234, 0.1379573, 0.1757642, 0.2256744, 0.3029758, 0.4191786, 0.6950619", \
            "0.1828952, 0.2093405, 0.2629583, 0.3369646, 0.4544341, 0.6129563, 0.851293");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01661166, 0.02375928, 0.04162783, 0.07382658, 0.1453678, 0.2884429, 0.5817103", \
            "0.01776036, 0.0243786, 0.04169972, 0.07384447, 0.1453819, 0.2884303, 0.5817062", \
            "0.02346395, 0.02968435, 0.04495672, 0.07490288, 0.1453743, 0.2884333, 0.581711", \
            "0.03481186, 0.04180962, 0.05758244, 0.08428328, 0.1487507, 0.288447, 0.5816958", \
            "0.05532239, 0.06402296, 0.08280973, 0.1118204, 0.1707171, 0.2970647, 0.581868", \
            "0.09168582, 0.1024135, 0.1258852, 0.161218, 0.2266433, 0.3438757, 0.6006101", \
            "0.1566881, 0.1705192, 0.2012201, 0.2469056, 0.3283313, 0.460615, 0.7007525");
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
      capacitance : 0.001701544;
      rise_capacitance : 0.001701233;
      fall_capacitance : 0.001701544;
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
          values ("0.04423189, 0.05165152, 0.06934707, 0.1003816, 0.168631, 0.3047174, 0.5835572", \
            "0.05122126, 0.058568, 0.07625025, 0.1073513, 0.1756714, 0.3117422, 0.590119", \
            "0.06344011, 0.07085542, 0.08856173, 0.1196914, 0.1881487, 0.3244179, 0.6033542", \
            "0.0784525, 0.08603045, 0.1037745, 0.1350611, 0.2036489, 0.3399779, 0.6189842", \
            "0.09635182, 0.1046194, 0.1226843, 0.1538328, 0.2225231, 0.3591408, 0.6381498", \
            "0.1140698, 0.1243249, 0.1441762, 0.1757719, 0.2445387, 0.3812093, 0.6606011", \
            "0.1249131, 0.1387006, 0.1640248, 0.1985878, 0.2687977, 0.4067618, 0.6865196");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.05043024, 0.05604462, 0.06804733, 0.0875432, 0.1292603, 0.2121027, 0.3815817", \
            "0.05812991, 0.06374551, 0.07578699, 0.0953422, 0.1371491, 0.2201104, 0.389918", \
            "0.0745926, 0.08039491, 0.09264088, 0.1123278, 0.1542237, 0.2372737, 0.4071435", \
            "0.09698955, 0.1034229, 0.1166566, 0.1372271, 0.1796634, 0.2627433, 0.4327837", \
            "0.1265266, 0.1341244, 0.1487972, 0.1703901, 0.2135351, 0.2975102, 0.4676313", \
            "0.1650713, 0.1744468, 0.1918926, 0.2155426, 0.2599305, 0.3438102, 0.5147029", \
            "0.2214169, 0.2331869, 0.2552216, 0.283685, 0.3318568, 0.4171368, 0.5878198");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01980059, 0.02966377, 0.05485521, 0.1005136, 0.2020838, 0.4052046, 0.8216018", \
            "0.01985982, 0.02970548, 0.05486363, 0.100519, 0.2020903, 0.4052193, 0.8216082", \
            "0.02084394, 0.03036043, 0.0551175, 0.1005389, 0.2020809, 0.405213, 0.8216148", \
            "0.02262204, 0.03158631, 0.05584602, 0.1010781, 0.2023367, 0.4052107, 0.821608", \
            "0.02687889, 0.03484645, 0.0573692, 0.1016616, 0.2028729, 0.405674, 0.8216629", \
            "0.03498426, 0.04252326, 0.06251698, 0.1041607, 0.2038273, 0.4064047, 0.8222317", \
            "0.04811213, 0.05740173, 0.07645181, 0.1136287, 0.2089644, 0.4096383, 0.8239021");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01425685, 0.01954719, 0.03250278, 0.05613254, 0.110073, 0.2194574, 0.4442188", \
            "0.01425863, 0.01957907, 0.03250993, 0.05614253, 0.1100728, 0.2194298, 0.4442188", \
            "0.01532666, 0.02046366, 0.03301994, 0.05635005, 0.1101053, 0.2194598, 0.4442191", \
            "0.01809227, 0.02315874, 0.0356539, 0.05849916, 0.1111203, 0.2195499, 0.444216", \
            "0.0230039, 0.02801365, 0.0397489, 0.06151357, 0.113307, 0.221133, 0.4447776", \
            "0.02992332, 0.03562623, 0.04721725, 0.06740459, 0.1164165, 0.2225903, 0.4463563", \
            "0.04029955, 0.04736569, 0.06073867, 0.08027686, 0.1252867, 0.2266098, 0.447602");
        }
      }
    }
  }
}
