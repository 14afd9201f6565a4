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
      capacitance : 0.002178649;
      rise_capacitance : 0.002178649;
      fall_capacitance : 0.002178623;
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
          values ("0.02026698, 0.02547984, 0.038484, 0.06159101, 0.1122883, 0.2129915, 0.4189292", \
            "0.02669526, 0.03286941, 0.04551175, 0.06837799, 0.1190488, 0.2198571, 0.4259087", \
            "0.0359493, 0.04473694, 0.0616328, 0.0848582, 0.1350179, 0.2356643, 0.4417518", \
            "0.0486689, 0.0605615, 0.08418178, 0.1159975, 0.1685585, 0.2683063, 0.4739545", \
            "0.06929147, 0.08430673, 0.1155312, 0.1597131, 0.2322138, 0.33784, 0.5417355", \
            "0.1046457, 0.1231999, 0.1622453, 0.2197015, 0.3192547, 0.4646401, 0.6813278", \
            "0.1329088, 0.1534644, 0.1970797, 0.2616221, 0.3761846, 0.548192, 0.8015808", \
            "0.1712331, 0.1936929, 0.2421444, 0.3142482, 0.4437295, 0.6442038, 0.9444358");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01269773, 0.01567101, 0.02163127, 0.03200826, 0.05485254, 0.1003809, 0.1936185", \
            "0.0151868, 0.01946782, 0.0275978, 0.0385255, 0.0613549, 0.1068925, 0.2001432", \
            "0.01698222, 0.02319009, 0.03514751, 0.05094632, 0.0762706, 0.1216744, 0.2148749", \
            "0.0161387, 0.02475758, 0.04152679, 0.06414132, 0.1004282, 0.1517735, 0.2445947", \
            "0.008474323, 0.02045899, 0.04375876, 0.07529186, 0.1268601, 0.2003586, 0.3067317", \
            "-0.01452139, 0.001815027, 0.03392293, 0.07749391, 0.1488474, 0.2522823, 0.4033221", \
            "-0.0374729, -0.01856099, 0.01907445, 0.07048567, 0.154758, 0.2770791, 0.4574633", \
            "-0.07175274, -0.05022435, -0.006576118, 0.05370937, 0.1529405, 0.2969105, 0.5105105");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01504329, 0.02168932, 0.04007618, 0.0732679, 0.1470128, 0.2944945, 0.5968267", \
            "0.02000388, 0.02524325, 0.04102059, 0.07326768, 0.1470128, 0.2944939, 0.5968264", \
            "0.02951151, 0.03647561, 0.04987538, 0.07704193, 0.1470123, 0.2944937, 0.5968273", \
            "0.04256247, 0.05247816, 0.07133225, 0.09642945, 0.1557237, 0.2946067, 0.5968264", \
            "0.06339358, 0.07628827, 0.1029518, 0.1386413, 0.1959743, 0.3138745, 0.5972737", \
            "0.1017033, 0.1161615, 0.1493003, 0.1988932, 0.2799195, 0.3949634, 0.6365691", \
            "0.1343897, 0.1491807, 0.1843986, 0.2403105, 0.3370807, 0.4735424, 0.6986369", \
            "0.1804473, 0.1951647, 0.2317032, 0.2923393, 0.4045399, 0.5683203, 0.8057272");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.008094028, 0.01025236, 0.01665621, 0.02967266, 0.05952806, 0.1192403, 0.2416535", \
            "0.01197045, 0.01487371, 0.02049812, 0.03135784, 0.05952807, 0.1192403, 0.2416536", \
            "0.01875336, 0.02291839, 0.03090462, 0.0416059, 0.06441798, 0.11948, 0.2416526", \
            "0.02992153, 0.03549855, 0.04654235, 0.06160224, 0.0859475, 0.1307254, 0.2424318", \
            "0.05006731, 0.057452, 0.07212089, 0.09259031, 0.126859, 0.1759926, 0.2668439", \
            "0.08723122, 0.0965216, 0.1157521, 0.1427583, 0.1887149, 0.2573937, 0.3582261", \
            "0.1186224, 0.1285682, 0.1502845, 0.1814125, 0.2343742, 0.3146042, 0.4346645", \
            "0.162889, 0.1728551, 0.1966375, 0.2321652, 0.2931257, 0.3854831, 0.5272065");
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
      capacitance : 0.002178649;
      rise_capacitance : 0.002178649;
      fall_capacitance : 0.002178626;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002140069;
      rise_capacitance : 0.002140069;
      fall_capacitance : 0.002122708;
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
          values ("0.02122505, 0.02659595, 0.03981824, 0.06305367, 0.1137943, 0.2144931, 0.4204188", \
            "0.02771929, 0.03378087, 0.04660089, 0.06970408, 0.1205326, 0.2213824, 0.4274292", \
            "0.03709607, 0.04573745, 0.06251827, 0.08583152, 0.1362957, 0.2371272, 0.4432739", \
            "0.04965597, 0.06142531, 0.08490665, 0.1166829, 0.1693821, 0.2694802, 0.475361", \
            "0.06914212, 0.08426223, 0.1155461, 0.1597723, 0.2324324, 0.3383475, 0.5426921", \
            "0.1008151, 0.1200224, 0.1599195, 0.2179093, 0.3179329, 0.463905, 0.6812208", \
            "0.1251877, 0.1468196, 0.1920168, 0.2577733, 0.3732296, 0.5461167, 0.8005142", \
            "0.1574809, 0.1815346, 0.2325024, 0.3068758, 0.4381529, 0.6399597, 0.9416899");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01713959, 0.02091118, 0.03009443, 0.04626497, 0.08181054, 0.1526251, 0.2976339", \
            "0.02091002, 0.02603523, 0.03606592, 0.05223871, 0.08784151, 0.1587085, 0.303754", \
            "0.02454833, 0.03195357, 0.04643792, 0.06600994, 0.1016782, 0.1725194, 0.3175771", \
            "0.02621437, 0.0363343, 0.05656269, 0.08424128, 0.1293394, 0.200593, 0.3454367", \
            "0.0228966, 0.03663806, 0.06406731, 0.1022575, 0.1657173, 0.2572727, 0.4035461", \
            "0.007405648, 0.02589649, 0.06294737, 0.1144085, 0.2009792, 0.3286316, 0.5170367", \
            "-0.009617836, 0.01173283, 0.0548707, 0.1149549, 0.2158616, 0.3660025, 0.5897014", \
            "-0.03600327, -0.01168522, 0.0381267, 0.1080093, 0.2254144, 0.4002711, 0.6642063");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01581736, 0.02269122, 0.04112966, 0.07431692, 0.1480597, 0.2955402, 0.5978722", \
            "0.02051365, 0.02587207, 0.04184777, 0.0743165, 0.1480594, 0.2955407, 0.5978723", \
            "0.03064756, 0.03733348, 0.0505024, 0.07779731, 0.148059, 0.2955407, 0.5978729", \
            "0.04478009, 0.05425707, 0.0725448, 0.09724175, 0.1565254, 0.2956186, 0.597872", \
            "0.06757774, 0.08000002, 0.1057937, 0.1406754, 0.1972587, 0.3148323, 0.5982869", \
            "0.1088752, 0.1232345, 0.1555844, 0.2039069, 0.283451, 0.397211, 0.6378678", \
            "0.1435472, 0.1586296, 0.1935172, 0.2481145, 0.3428885, 0.4775215, 0.7008966", \
            "0.1919466, 0.2074034, 0.2443986, 0.3041004, 0.4138692, 0.575044, 0.8100195");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01140547, 0.01555776, 0.0269736, 0.04820814, 0.09538696, 0.1897387, 0.3831572", \
            "0.01559752, 0.01953708, 0.02891231, 0.04844289, 0.09538767, 0.1897392, 0.3831574", \
            "0.02292653, 0.02825141, 0.03895581, 0.0550799, 0.09669043, 0.1897373, 0.3831574", \
            "0.03491859, 0.04189042, 0.05609122, 0.07590024, 0.1117149, 0.1934338, 0.3831565", \
            "0.05650351, 0.06542807, 0.0836788, 0.1100505, 0.1549374, 0.2262578, 0.3919325", \
            "0.09578494, 0.1070526, 0.1304133, 0.1639846, 0.223173, 0.3130809, 0.4590315", \
            "0.1285655, 0.1408542, 0.1672311, 0.2053952, 0.2724109, 0.3766083, 0.5375472", \
            "0.1744679, 0.1872101, 0.2163557, 0.2596357, 0.3353808, 0.4543268, 0.6397546");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02738977, 0.0327083, 0.04570013, 0.06866213, 0.1191646, 0.2197268, 0.4255808", \
            "0.03466335, 0.03982501, 0.05265975, 0.07557402, 0.1261124, 0.2267359, 0.4326427", \
            "0.04753173, 0.05461813, 0.06933769, 0.09192609, 0.1421906, 0.2427309, 0.4486381", \
            "0.06450467, 0.07434055, 0.09495682, 0.1242756, 0.175531, 0.2754067, 0.4809792", \
            "0.08927249, 0.1022005, 0.1301625, 0.171088, 0.2404538, 0.3445749, 0.5486546", \
            "0.1286356, 0.1449272, 0.1805677, 0.2345806, 0.3301213, 0.472339, 0.6875565", \
            "0.1587293, 0.1770719, 0.2171731, 0.2781941, 0.3885224, 0.5567713, 0.8076539", \
            "0.1982448, 0.218813, 0.2638465, 0.3323429, 0.4574527, 0.6536336, 0.9507563");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01968364, 0.0234778, 0.03263306, 0.04876162, 0.08426958, 0.1550635, 0.3000662", \
            "0.02352925, 0.02808482, 0.03782937, 0.05409871, 0.08973405, 0.1606071, 0.3056548", \
            "0.0279752, 0.03437305, 0.04716824, 0.06562631, 0.1017964, 0.1728964, 0.3180778", \
            "0.03029081, 0.03940779, 0.0575398, 0.08237774, 0.1246652, 0.1971079, 0.3426993", \
            "0.02703779, 0.0399261, 0.06541814, 0.1003953, 0.1580024, 0.243808, 0.3925892", \
            "0.01088731, 0.02875027, 0.06420057, 0.1126976, 0.1927195, 0.309198, 0.4859305", \
            "-0.006769976, 0.01410187, 0.05583816, 0.1131555, 0.2076312, 0.3454671, 0.5506013", \
            "-0.03436193, -0.01017416, 0.03858837, 0.1059591, 0.2171747, 0.3793527, 0.6207179");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02077163, 0.02817744, 0.04665535, 0.07990003, 0.15373, 0.3013114, 0.6037471", \
            "0.02357155, 0.02985746, 0.04690685, 0.07990011, 0.1537311, 0.3013117, 0.6037474", \
            "0.03390239, 0.04007342, 0.05389291, 0.0825098, 0.1537302, 0.3013114, 0.6037467", \
            "0.04913025, 0.05795657, 0.07541542, 0.1002178, 0.1611787, 0.3013393, 0.6037474", \
            "0.07159766, 0.08415563, 0.1094059, 0.1435495, 0.2001046, 0.3194672, 0.6040725", \
            "0.1076407, 0.1239517, 0.1581307, 0.2067534, 0.2859185, 0.3998815, 0.6425348", \
            "0.136478, 0.1547188, 0.1932574, 0.2497675, 0.3449373, 0.4795807, 0.7045513", \
            "0.175915, 0.196141, 0.2388896, 0.3026774, 0.4145641, 0.576429, 0.8122513");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01088424, 0.01532273, 0.02698158, 0.04820925, 0.09538622, 0.1897393, 0.3831562", \
            "0.01366765, 0.01754763, 0.02800212, 0.04833788, 0.09538747, 0.1897383, 0.3831573", \
            "0.02022935, 0.02453123, 0.03443728, 0.0521849, 0.09615608, 0.1897389, 0.3831563", \
            "0.03140338, 0.03674973, 0.04841758, 0.06658427, 0.1052763, 0.1919232, 0.3831568", \
            "0.05171414, 0.05815458, 0.07250109, 0.09453088, 0.1357546, 0.2124188, 0.3883684", \
            "0.08803573, 0.09570751, 0.1134731, 0.1407893, 0.190997, 0.2741079, 0.4308115", \
            "0.1167885, 0.1251962, 0.1452314, 0.1762184, 0.2324725, 0.3241624, 0.4842896", \
            "0.155182, 0.1641512, 0.1866497, 0.2220353, 0.2857101, 0.3878016, 0.55957");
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
      capacitance : 0.001732718;
      rise_capacitance : 0.001732718;
      fall_capacitance : 0.001732697;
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
          values ("0.03295249, 0.0390843, 0.05386566, 0.07982467, 0.1368118, 0.2503178, 0.4827734", \
            "0.03801438, 0.04407506, 0.05879304, 0.08478957, 0.1418701, 0.2554495, 0.4879501", \
            "0.04426833, 0.05036899, 0.06510324, 0.09114483, 0.1482719, 0.2619322, 0.4944912", \
            "0.05002066, 0.05636888, 0.07104156, 0.097019, 0.1543424, 0.2680413, 0.5006556", \
            "0.05243953, 0.05993896, 0.07532941, 0.1013422, 0.1585774, 0.2725048, 0.5052012", \
            "0.04390315, 0.05365756, 0.07219966, 0.09944648, 0.1574333, 0.2717053, 0.5045827", \
            "0.03084481, 0.04208685, 0.06348384, 0.0929753, 0.1519599, 0.2672976, 0.5004616", \
            "0.00852785, 0.02134357, 0.04619339, 0.07974027, 0.1409447, 0.258004, 0.4926207");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03809992, 0.04218536, 0.05079123, 0.06453058, 0.09360555, 0.1512117, 0.2691719", \
            "0.04547247, 0.04956652, 0.05820935, 0.07199228, 0.1011152, 0.1587714, 0.2767773", \
            "0.058738, 0.06319641, 0.07236845, 0.08646053, 0.1156569, 0.1733443, 0.2914213", \
            "0.0761625, 0.08133861, 0.09132774, 0.1061248, 0.1359811, 0.1939021, 0.3119735", \
            "0.1009016, 0.1071565, 0.1188829, 0.1348944, 0.1653235, 0.2234685, 0.3420881", \
            "0.1397009, 0.1472576, 0.1616623, 0.1804921, 0.2128502, 0.2712596, 0.3896343", \
            "0.1691839, 0.1776228, 0.193859, 0.2151965, 0.2500272, 0.3094798, 0.427773", \
            "0.2076808, 0.2171871, 0.2355794, 0.2600808, 0.299085, 0.3610246, 0.4800296");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01550652, 0.02384929, 0.04502813, 0.08330663, 0.1683818, 0.3385134, 0.6872735", \
            "0.01583752, 0.02400863, 0.04505003, 0.08330833, 0.1683822, 0.3385134, 0.6872734", \
            "0.01678611, 0.02466564, 0.04544945, 0.08349954, 0.1683863, 0.3385131, 0.687273", \
            "0.01908179, 0.02617772, 0.04602307, 0.08385107, 0.168722, 0.3386173, 0.6872728", \
            "0.02410077, 0.03060436, 0.04857116, 0.08486638, 0.1692134, 0.3390039, 0.6874601", \
            "0.03222958, 0.03977815, 0.05646036, 0.08982913, 0.1717454, 0.3403664, 0.687993", \
            "0.0379138, 0.04666233, 0.06422238, 0.09593536, 0.1753491, 0.3427688, 0.6891257", \
            "0.04483339, 0.05509555, 0.07499177, 0.1060611, 0.1821909, 0.3473661, 0.6919942");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01042272, 0.01420502, 0.02327916, 0.03971718, 0.07739707, 0.1542099, 0.3123158", \
            "0.01058013, 0.01433009, 0.0233524, 0.03974689, 0.07740461, 0.1542105, 0.3123173", \
            "0.01232685, 0.01598066, 0.02471445, 0.04055772, 0.0776179, 0.1542285, 0.3123151", \
            "0.01540273, 0.01899535, 0.02729601, 0.0427084, 0.07917733, 0.1548614, 0.3123348", \
            "0.01968348, 0.02382142, 0.03206509, 0.04632861, 0.08105818, 0.156222, 0.3132866", \
            "0.02595389, 0.03087337, 0.04032045, 0.05401502, 0.08579198, 0.1577369, 0.3142023", \
            "0.03083484, 0.03622915, 0.04680632, 0.06114684, 0.09148249, 0.1604853, 0.3147671", \
            "0.03729787, 0.04324446, 0.05513774, 0.0711322, 0.1009178, 0.166506, 0.3170162");
        }
      }
    }
  }
}
