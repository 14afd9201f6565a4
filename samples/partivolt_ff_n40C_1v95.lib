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
  lu_table_template (delay_9x9_320ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
    index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
  }
  lu_table_template (delay_9x9_80ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
    index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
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
      capacitance : 0.001841359;
      rise_capacitance : 0.001841359;
      fall_capacitance : 0.001841333;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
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
      capacitance : 0.007338974;
      rise_capacitance : 0.007338974;
      fall_capacitance : 0.007338923;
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
          values ("0.01707399, 0.02371073, 0.03020734, 0.03977956, 0.05236132, 0.06793525, 0.1296589, 0.2524776, 0.5038442", \
            "0.02072841, 0.02712536, 0.0335087, 0.04302519, 0.05561358, 0.07123545, 0.1331343, 0.2561293, 0.5076664", \
            "0.02772254, 0.03485586, 0.04102963, 0.05035342, 0.06280866, 0.07836427, 0.1402935, 0.263448, 0.5151764", \
            "0.03809362, 0.04854832, 0.05706998, 0.06786284, 0.08023314, 0.09553994, 0.1570873, 0.2801933, 0.5320535", \
            "0.05225206, 0.0668822, 0.07902921, 0.09443527, 0.111746, 0.1302267, 0.1920542, 0.3145294, 0.5661635", \
            "0.07473086, 0.09370112, 0.1101172, 0.1315876, 0.1561707, 0.182569, 0.263487, 0.3870276, 0.6374771", \
            "0.113274, 0.1367882, 0.1574574, 0.1851673, 0.2179696, 0.254263, 0.3685135, 0.5300111, 0.7830446", \
            "0.1441456, 0.1702501, 0.193324, 0.2243826, 0.2614503, 0.3030265, 0.4374666, 0.6307511, 0.9107809", \
            "0.1859732, 0.2146575, 0.2402724, 0.2748905, 0.3163539, 0.3631676, 0.5181507, 0.7475337, 1.080378");
        }
        cell_fall (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.009164306, 0.01162097, 0.01401599, 0.01755947, 0.0222436, 0.02807178, 0.0512998, 0.09765609, 0.1926453", \
            "0.01147704, 0.01471749, 0.01732594, 0.02086485, 0.02555453, 0.03139104, 0.05464021, 0.1010403, 0.1960772", \
            "0.01372282, 0.01840324, 0.02219073, 0.0269477, 0.03228818, 0.03814097, 0.06135789, 0.1077591, 0.2028272", \
            "0.01529369, 0.02211984, 0.02770209, 0.03473848, 0.04261017, 0.05097994, 0.07671037, 0.1229644, 0.2179896", \
            "0.01412802, 0.02375104, 0.03164867, 0.04168247, 0.05300405, 0.06509105, 0.1019803, 0.1538453, 0.248498", \
            "0.005823123, 0.01941133, 0.03056185, 0.04471877, 0.06070981, 0.07786286, 0.1307447, 0.2050423, 0.3121493", \
            "-0.01856562, 0.0002838215, 0.01587415, 0.03572833, 0.05817229, 0.08223209, 0.1565275, 0.2620379, 0.4143024", \
            "-0.04287159, -0.02079524, -0.002384205, 0.02116416, 0.04785488, 0.07650087, 0.1649355, 0.2906791, 0.4731728", \
            "-0.07926952, -0.05376614, -0.03224278, -0.004533388, 0.02701311, 0.06095978, 0.1659181, 0.3150692, 0.5324582");
        }
        rise_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.01474558, 0.02402988, 0.03330383, 0.04721159, 0.06575155, 0.08892802, 0.1816211, 0.3669993, 0.7470313", \
            "0.01534299, 0.02402834, 0.03330351, 0.04720874, 0.06575028, 0.0889282, 0.1816191, 0.3670044, 0.747036", \
            "0.01984869, 0.02682124, 0.03473931, 0.04755761, 0.06575179, 0.08892743, 0.1816178, 0.3670044, 0.747035", \
            "0.02932566, 0.03771271, 0.04428451, 0.05469395, 0.0700954, 0.09086909, 0.1816194, 0.3670012, 0.7470316", \
            "0.04228151, 0.05420331, 0.06382809, 0.07599863, 0.08973401, 0.1068157, 0.1861739, 0.3670012, 0.7470289", \
            "0.06182704, 0.07820048, 0.09208555, 0.1096467, 0.1291794, 0.1499177, 0.219311, 0.3773415, 0.7470378", \
            "0.0960917, 0.1153289, 0.1330817, 0.1571236, 0.1850597, 0.214998, 0.3054189, 0.4442573, 0.7681547", \
            "0.1249718, 0.1450033, 0.1640434, 0.1907015, 0.2229159, 0.2585188, 0.3677965, 0.5203883, 0.8163831", \
            "0.1654979, 0.1858544, 0.2057566, 0.2342857, 0.2698614, 0.310595, 0.4411395, 0.6227906, 0.9079212");
        }
        fall_transition (delay_9x9_320ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.004, 0.008, 0.012, 0.018, 0.026, 0.036, 0.076, 0.156, 0.32");
          values ("0.005241122, 0.007976479, 0.01096126, 0.0155304, 0.02163061, 0.02924982, 0.05973144, 0.1206988, 0.2456751", \
            "0.007442662, 0.009688007, 0.01209546, 0.01606694, 0.02175841, 0.0292491, 0.05972422, 0.1206846, 0.2456736", \
            "0.01106456, 0.01418647, 0.01676611, 0.02005981, 0.02465646, 0.03102465, 0.05973396, 0.1206923, 0.2456631", \
            "0.01747422, 0.02193882, 0.02560286, 0.03025544, 0.03552942, 0.04122547, 0.06452731, 0.120897, 0.245655", \
            "0.02801755, 0.03410223, 0.03916457, 0.04567964, 0.05309553, 0.06105527, 0.08569538, 0.1316375, 0.2462663", \
            "0.04681167, 0.05504054, 0.06189234, 0.070723, 0.08087465, 0.09194792, 0.1266101, 0.1760094, 0.2693486", \
            "0.08083266, 0.09164454, 0.1008385, 0.1127302, 0.1263794, 0.1412524, 0.1886297, 0.2577604, 0.3587634", \
            "0.1090531, 0.1211238, 0.1316945, 0.145513, 0.1614318, 0.1787695, 0.2338892, 0.3154209, 0.4355689", \
            "0.1483322, 0.1612149, 0.1730868, 0.1889436, 0.2073986, 0.2275635, 0.2915748, 0.3865007, 0.5288545");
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
      capacitance : 0.001841354;
      rise_capacitance : 0.001841354;
      fall_capacitance : 0.001841328;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001802774;
      rise_capacitance : 0.001802774;
      fall_capacitance : 0.001785051;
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
          values ("0.01953516, 0.026231, 0.03272178, 0.04223533, 0.05469859, 0.07010319, 0.1311084, 0.2524981, 0.5009941", \
            "0.02288948, 0.02939085, 0.03582571, 0.0453506, 0.05788048, 0.07337323, 0.1345936, 0.2561394, 0.5047359", \
            "0.03013684, 0.03677818, 0.04300286, 0.05236437, 0.06481517, 0.08030272, 0.141673, 0.263414, 0.5121587", \
            "0.04137439, 0.05105987, 0.05916452, 0.06959378, 0.08180319, 0.09705433, 0.1581744, 0.2799956, 0.5289084", \
            "0.05672274, 0.07024855, 0.08172753, 0.09651144, 0.1133237, 0.1314233, 0.1926203, 0.313928, 0.5627385", \
            "0.0806479, 0.0983228, 0.1138097, 0.1342985, 0.1580268, 0.1837413, 0.263396, 0.3856901, 0.6334198", \
            "0.120465, 0.1428799, 0.1626264, 0.1891395, 0.2206455, 0.25573, 0.3675371, 0.5273232, 0.7778469", \
            "0.1515644, 0.1768705, 0.1992058, 0.2291987, 0.264936, 0.3050691, 0.4360613, 0.6268222, 0.9047472", \
            "0.1929721, 0.2213176, 0.2465, 0.280367, 0.3207185, 0.366105, 0.5166442, 0.742181, 1.0723");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01318117, 0.01691072, 0.02055655, 0.02595511, 0.03309575, 0.04198376, 0.07741266, 0.1481576, 0.2931239", \
            "0.0160224, 0.01980425, 0.02346357, 0.02888668, 0.03605311, 0.04496325, 0.08043277, 0.1512034, 0.296189", \
            "0.01945755, 0.02477652, 0.02924527, 0.03499242, 0.04214112, 0.05104961, 0.08653723, 0.157329, 0.3023311", \
            "0.02259639, 0.03029182, 0.03677177, 0.0451056, 0.05460873, 0.06488695, 0.1004981, 0.1712206, 0.3161995", \
            "0.02336338, 0.03398069, 0.04301753, 0.0547685, 0.06825006, 0.08282031, 0.1281883, 0.1994112, 0.3441355", \
            "0.01787878, 0.03251048, 0.04494181, 0.06111746, 0.07978812, 0.1001619, 0.1642004, 0.2560758, 0.4023505", \
            "-0.002421441, 0.01752869, 0.03454681, 0.05670972, 0.08226732, 0.1101328, 0.1984115, 0.32693, 0.515766", \
            "-0.02388484, -0.0006488031, 0.01927401, 0.04529217, 0.07534329, 0.1081181, 0.2118383, 0.3636774, 0.5881449", \
            "-0.05683122, -0.03005455, -0.006919677, 0.02342833, 0.05858851, 0.09700182, 0.2185924, 0.3966442, 0.6621141");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01752679, 0.02669251, 0.03585448, 0.04959766, 0.06791984, 0.09082402, 0.1824317, 0.3656462, 0.7412326", \
            "0.01772603, 0.02669012, 0.03585422, 0.049597, 0.06792105, 0.09082284, 0.1824319, 0.3656463, 0.7412325", \
            "0.0216106, 0.02885856, 0.03688687, 0.0497576, 0.06792125, 0.0908233, 0.1824319, 0.3656462, 0.7412321", \
            "0.03185792, 0.03967114, 0.04592831, 0.05642904, 0.07182884, 0.0925088, 0.1824316, 0.3656456, 0.7412326", \
            "0.04597423, 0.05692064, 0.06603683, 0.07777845, 0.09117438, 0.1081974, 0.1868406, 0.3656462, 0.7412325", \
            "0.06746205, 0.08240285, 0.09537559, 0.1121295, 0.1310872, 0.1514316, 0.2200546, 0.3761352, 0.7412328", \
            "0.1046711, 0.1224352, 0.1388652, 0.1613873, 0.1880195, 0.2170261, 0.3062222, 0.4437523, 0.7631285", \
            "0.1354916, 0.1543671, 0.1721048, 0.1969632, 0.2273258, 0.2614003, 0.3684738, 0.5201966, 0.8122698", \
            "0.1782007, 0.1979238, 0.2167834, 0.2435472, 0.2768946, 0.3154079, 0.4419078, 0.6221592, 0.904899");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.009685175, 0.01442034, 0.01914052, 0.02622591, 0.03566332, 0.04745859, 0.09463966, 0.1889922, 0.3824088", \
            "0.01097919, 0.01501212, 0.01935554, 0.02622105, 0.0356635, 0.04746086, 0.09463981, 0.1889921, 0.3824102", \
            "0.01512467, 0.01928069, 0.02272392, 0.02846018, 0.03677161, 0.04779516, 0.09463987, 0.188991, 0.3824101", \
            "0.02235853, 0.02777994, 0.03242856, 0.03861325, 0.04582276, 0.05473507, 0.09609872, 0.1889922, 0.3824107", \
            "0.03422597, 0.04136689, 0.04754801, 0.05568129, 0.06513894, 0.07559043, 0.1114147, 0.1928694, 0.3824106", \
            "0.05513264, 0.0645359, 0.07261229, 0.08328994, 0.09586519, 0.1098102, 0.154711, 0.2260059, 0.3913893", \
            "0.09216262, 0.1045424, 0.1152188, 0.1292465, 0.1456241, 0.1637813, 0.2232961, 0.313017, 0.4588396", \
            "0.1223076, 0.1363452, 0.1486408, 0.1648637, 0.1837822, 0.20466, 0.2728221, 0.3768567, 0.5375458", \
            "0.1637058, 0.1791532, 0.1930922, 0.2117215, 0.2335534, 0.2576285, 0.3356234, 0.4552228, 0.6400379");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02710285, 0.03350312, 0.03978223, 0.04908664, 0.06138373, 0.07666951, 0.1374956, 0.2588013, 0.5072593", \
            "0.03045228, 0.03684983, 0.04314796, 0.05248936, 0.0648327, 0.08016476, 0.1410913, 0.2624683, 0.5109759", \
            "0.03796831, 0.04424489, 0.05047541, 0.05976886, 0.07209478, 0.08743345, 0.1484294, 0.2698883, 0.5184603", \
            "0.05310276, 0.06093861, 0.0678684, 0.07716347, 0.08930935, 0.1045124, 0.1653339, 0.2867787, 0.5353926", \
            "0.07370787, 0.08476101, 0.09454941, 0.1075962, 0.1228906, 0.1397519, 0.2001291, 0.3211182, 0.5695351", \
            "0.1037993, 0.1187597, 0.1322834, 0.1505699, 0.1722019, 0.1960968, 0.2721102, 0.3932652, 0.6406404", \
            "0.1515599, 0.1705662, 0.1879862, 0.2119985, 0.2410885, 0.27392, 0.3805847, 0.5363573, 0.7854982", \
            "0.1883634, 0.2097349, 0.2293299, 0.2564121, 0.2894341, 0.32711, 0.4522786, 0.6380524, 0.9126325", \
            "0.2369279, 0.2608995, 0.2828791, 0.3132494, 0.3503345, 0.3928434, 0.5368089, 0.7563099, 1.081769");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01592253, 0.01960548, 0.0232208, 0.02859037, 0.03570977, 0.04458193, 0.0799884, 0.1507232, 0.2956937", \
            "0.01857028, 0.02232627, 0.02597758, 0.03138431, 0.03853395, 0.04742913, 0.08287429, 0.1536315, 0.2986141", \
            "0.02225515, 0.02690222, 0.0310249, 0.03669148, 0.04391189, 0.05286084, 0.08839832, 0.1592094, 0.3042221", \
            "0.02632582, 0.0329293, 0.03856, 0.04593691, 0.05461073, 0.06446563, 0.1005639, 0.1715652, 0.316682", \
            "0.02801301, 0.03747564, 0.04553165, 0.05599612, 0.06801623, 0.08108898, 0.1234963, 0.195876, 0.341368", \
            "0.0230945, 0.03668984, 0.04818873, 0.06306974, 0.08013888, 0.09865701, 0.1566584, 0.2426206, 0.391351", \
            "0.002775692, 0.02195147, 0.03821252, 0.05924331, 0.08330288, 0.1093246, 0.1906429, 0.3077357, 0.484698", \
            "-0.01879165, 0.003783794, 0.02304271, 0.04804085, 0.07669761, 0.1077057, 0.2044372, 0.3435659, 0.5492229", \
            "-0.05200747, -0.02568499, -0.003094457, 0.02635932, 0.06024687, 0.09699915, 0.211731, 0.3764569, 0.6189786");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.02420921, 0.03340413, 0.04259314, 0.05637151, 0.07473339, 0.09767592, 0.1893979, 0.3727329, 0.7484436", \
            "0.0242112, 0.03340625, 0.04259286, 0.05637188, 0.07473219, 0.0976761, 0.1893977, 0.3727336, 0.7484432", \
            "0.02601172, 0.03427115, 0.04290146, 0.05637354, 0.07473333, 0.09767662, 0.189397, 0.372733, 0.7484435", \
            "0.03568753, 0.04266645, 0.04980847, 0.06122575, 0.07742054, 0.09872276, 0.189398, 0.3727331, 0.7484435", \
            "0.05128572, 0.06125493, 0.06981813, 0.08113926, 0.09467567, 0.1125594, 0.1930155, 0.3727328, 0.7484434", \
            "0.07384614, 0.08823369, 0.1005887, 0.1166155, 0.1349498, 0.1548618, 0.2243321, 0.3823184, 0.7484434", \
            "0.1077205, 0.1268906, 0.1438527, 0.1664463, 0.192745, 0.2212767, 0.3094647, 0.4479665, 0.7693894", \
            "0.1338683, 0.1554325, 0.1746616, 0.2006462, 0.2314829, 0.2655252, 0.3718166, 0.5230653, 0.8175635", \
            "0.1690986, 0.1931056, 0.2145022, 0.2436086, 0.2786564, 0.3181061, 0.4449064, 0.624822, 0.908919");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.00971888, 0.01443024, 0.0191462, 0.02622497, 0.03566401, 0.0474606, 0.09463848, 0.1889922, 0.3824104", \
            "0.01030453, 0.01468563, 0.01922463, 0.02623834, 0.03566294, 0.04746107, 0.09463968, 0.1889918, 0.3824107", \
            "0.0132144, 0.01710309, 0.0210755, 0.02741639, 0.03625398, 0.04764819, 0.09464, 0.1889922, 0.3824102", \
            "0.0197719, 0.02411391, 0.02815793, 0.03402907, 0.04171252, 0.05168688, 0.09549081, 0.1889914, 0.3824103", \
            "0.03080816, 0.03625454, 0.04121092, 0.04801032, 0.05635482, 0.0662136, 0.1048198, 0.1912735, 0.3824091", \
            "0.05056256, 0.05727612, 0.0634657, 0.07198838, 0.08234475, 0.09418108, 0.1354224, 0.2119968, 0.3877312", \
            "0.08550536, 0.0936843, 0.1014515, 0.112249, 0.1253628, 0.1402671, 0.1908387, 0.2738624, 0.4304211", \
            "0.1128125, 0.1219974, 0.1308342, 0.1431872, 0.1582053, 0.1752286, 0.2323773, 0.3241098, 0.4840429", \
            "0.1485088, 0.1588389, 0.1689602, 0.1832017, 0.2005398, 0.2201535, 0.2853481, 0.3881013, 0.5595334");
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
      capacitance : 0.001485185;
      rise_capacitance : 0.001485185;
      fall_capacitance : 0.001485164;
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
          values ("0.03083845, 0.03858417, 0.04610049, 0.05716163, 0.0717127, 0.0897613, 0.1615123, 0.3046416, 0.5979009", \
            "0.03374691, 0.04142857, 0.04893553, 0.06001788, 0.07461376, 0.09270957, 0.1645561, 0.307737, 0.6010075", \
            "0.03837042, 0.04596952, 0.053437, 0.06451123, 0.07912934, 0.09726623, 0.1692315, 0.3125001, 0.6058283", \
            "0.04382302, 0.05140309, 0.058868, 0.06997513, 0.08461899, 0.1027576, 0.1748043, 0.3181774, 0.6115763", \
            "0.04846792, 0.05608746, 0.0634715, 0.07446575, 0.08906788, 0.1072529, 0.1794717, 0.3229159, 0.6163933", \
            "0.04902165, 0.05737557, 0.06493362, 0.07593348, 0.09047856, 0.1086002, 0.180754, 0.3244518, 0.617986", \
            "0.03658893, 0.04716567, 0.05596519, 0.06771467, 0.0825586, 0.1008597, 0.1734041, 0.3171312, 0.6109507", \
            "0.01979729, 0.03203073, 0.04212978, 0.05517838, 0.07075376, 0.08937441, 0.1626046, 0.3069317, 0.6007421", \
            "-0.008236585, 0.005905144, 0.0176236, 0.03264285, 0.0499704, 0.0695588, 0.1439458, 0.2896161, 0.5839947");
        }
        cell_fall (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.03574548, 0.04002634, 0.04376474, 0.04887706, 0.05522707, 0.06280519, 0.09195619, 0.1495282, 0.2674393", \
            "0.03927514, 0.04355206, 0.04729306, 0.05241125, 0.05876848, 0.06635408, 0.09552374, 0.1531135, 0.2710427", \
            "0.0470158, 0.05130382, 0.05505962, 0.06019667, 0.0665722, 0.07417391, 0.1033818, 0.1610095, 0.2789721", \
            "0.06166153, 0.06630108, 0.07030118, 0.0756874, 0.08222022, 0.08991, 0.119193, 0.1768541, 0.2948724", \
            "0.08154298, 0.08688061, 0.09130038, 0.09710155, 0.1040532, 0.1121113, 0.1421201, 0.1999629, 0.3179809", \
            "0.1104165, 0.116812, 0.1220576, 0.1286994, 0.136325, 0.1448865, 0.175508, 0.2337009, 0.3522416", \
            "0.1565812, 0.1642236, 0.1705577, 0.1785886, 0.1875926, 0.197258, 0.2295682, 0.2880091, 0.4063774", \
            "0.1923161, 0.2008049, 0.207866, 0.2168701, 0.2269896, 0.2377515, 0.2720841, 0.3313686, 0.4496249", \
            "0.2395285, 0.2490481, 0.2569864, 0.2671538, 0.2786537, 0.2909016, 0.3286819, 0.389987, 0.5087782");
        }
        rise_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01851552, 0.02932741, 0.04018939, 0.05650292, 0.07825718, 0.1054483, 0.2142062, 0.4317121, 0.8775938", \
            "0.01853023, 0.02933231, 0.04019086, 0.05650255, 0.07825714, 0.1054482, 0.2142055, 0.431712, 0.8775945", \
            "0.01878868, 0.02944094, 0.04022434, 0.05650833, 0.07825784, 0.1054478, 0.2142063, 0.4317114, 0.8775942", \
            "0.01938962, 0.0298767, 0.04063599, 0.05681735, 0.07848204, 0.1055961, 0.2142061, 0.4317115, 0.8775943", \
            "0.02096221, 0.03073269, 0.04110573, 0.0571135, 0.0787558, 0.1059167, 0.2144827, 0.4317379, 0.8775944", \
            "0.02514912, 0.03384778, 0.04332392, 0.05847787, 0.07953161, 0.1063797, 0.2148669, 0.4320978, 0.8776931", \
            "0.03295632, 0.04165698, 0.05016965, 0.06384655, 0.08343625, 0.1091782, 0.2162807, 0.4328304, 0.878073", \
            "0.03850484, 0.04822062, 0.05683704, 0.06983245, 0.08839313, 0.1130809, 0.2185076, 0.43421, 0.8785557", \
            "0.04519131, 0.0564026, 0.06593782, 0.07905814, 0.09672414, 0.1201912, 0.2226091, 0.4372379, 0.8800609");
        }
        fall_transition (delay_9x9_80ff) {
          index_1 ("0.01, 0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.003, 0.0045, 0.0065, 0.009, 0.019, 0.039, 0.08");
          values ("0.01072157, 0.01459432, 0.01830109, 0.02374629, 0.03097815, 0.04009568, 0.07752059, 0.1541509, 0.312221", \
            "0.01074513, 0.01461339, 0.0183113, 0.02375427, 0.03098163, 0.04009723, 0.07751995, 0.1541512, 0.3122196", \
            "0.01085599, 0.01470061, 0.01838383, 0.02380096, 0.0310146, 0.04011721, 0.07752473, 0.1541513, 0.312221", \
            "0.01251066, 0.01626418, 0.01980332, 0.0250021, 0.03196101, 0.04081008, 0.07772091, 0.1541745, 0.3122205", \
            "0.0155709, 0.019229, 0.02263115, 0.02765649, 0.034433, 0.04311016, 0.07933094, 0.1547848, 0.3122381", \
            "0.01988955, 0.02401069, 0.02749294, 0.03231083, 0.03862563, 0.04668312, 0.08138254, 0.1563111, 0.3131877", \
            "0.02587655, 0.0307108, 0.03475468, 0.03993845, 0.0461263, 0.05363947, 0.08567391, 0.157772, 0.3142256", \
            "0.03041626, 0.03569505, 0.04016356, 0.0458834, 0.052424, 0.05991153, 0.09051832, 0.1600936, 0.3146814", \
            "0.03638398, 0.04218679, 0.04714668, 0.05357041, 0.06085373, 0.06878488, 0.09854923, 0.165092, 0.3165395");
        }
      }
    }
  }
}
