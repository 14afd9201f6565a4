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
      capacitance : 0.002204586;
      rise_capacitance : 0.002204581;
      fall_capacitance : 0.002204586;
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
          values ("0.0214764, 0.02687882, 0.04015327, 0.06357525, 0.1149781, 0.2172557, 0.4265946", \
            "0.02761727, 0.03383255, 0.04682175, 0.07015616, 0.1216178, 0.2239897, 0.4334086", \
            "0.03545307, 0.04453708, 0.0619944, 0.08584189, 0.1370219, 0.2393437, 0.4488002", \
            "0.04432365, 0.05679252, 0.08155342, 0.1148079, 0.1690311, 0.2707553, 0.4799248", \
            "0.05545038, 0.07174719, 0.1050228, 0.1516966, 0.2279177, 0.3371972, 0.5450925", \
            "0.0690321, 0.0901989, 0.1334292, 0.1952652, 0.300867, 0.4541058, 0.6785679", \
            "0.0769834, 0.1012264, 0.1507466, 0.2215254, 0.3439358, 0.52609, 0.7916502", \
            "0.08537898, 0.1129908, 0.1696231, 0.2504719, 0.390707, 0.6038071, 0.9207151");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01852291, 0.02236879, 0.03167201, 0.04800048, 0.08386055, 0.1552841, 0.3015295", \
            "0.02395193, 0.02897347, 0.03872437, 0.05508765, 0.09102348, 0.1625094, 0.3088033", \
            "0.03101899, 0.03835981, 0.0526014, 0.07149087, 0.1073508, 0.1788528, 0.3251788", \
            "0.03927342, 0.04953893, 0.06967765, 0.09687874, 0.1405563, 0.2119001, 0.358096", \
            "0.04871153, 0.06295482, 0.0909976, 0.1291983, 0.1915737, 0.2803234, 0.4264254", \
            "0.05803303, 0.0774151, 0.1158957, 0.16866, 0.2554766, 0.3809232, 0.563586", \
            "0.06215644, 0.0846923, 0.1297347, 0.1918312, 0.2943858, 0.4432319, 0.6617654", \
            "0.065141, 0.09109947, 0.1434275, 0.2160559, 0.3365963, 0.5121633, 0.77159");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01672412, 0.0239488, 0.04321833, 0.07788992, 0.1549385, 0.3090275, 0.6249091", \
            "0.02166521, 0.02728186, 0.04396811, 0.07788964, 0.1549386, 0.3090283, 0.6249087", \
            "0.03228778, 0.03947888, 0.05323033, 0.08166378, 0.1549386, 0.3090284, 0.6249089", \
            "0.04615364, 0.05649791, 0.07629736, 0.1024166, 0.1641904, 0.3091269, 0.6249094", \
            "0.06803031, 0.08170061, 0.1096441, 0.1473751, 0.2075544, 0.3301665, 0.6253905", \
            "0.1055899, 0.1225676, 0.1585245, 0.2106624, 0.2965362, 0.4177003, 0.6687906", \
            "0.1356696, 0.1545453, 0.1948168, 0.2543322, 0.3564288, 0.5012945, 0.7366289", \
            "0.1763994, 0.1971402, 0.2419995, 0.3088775, 0.4271985, 0.600993, 0.8515148");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01033558, 0.01461156, 0.02636813, 0.04777484, 0.09537307, 0.1905796, 0.385751", \
            "0.01459201, 0.01801766, 0.02767292, 0.04779259, 0.09537375, 0.1905793, 0.3857489", \
            "0.02247726, 0.02747944, 0.03729304, 0.05318797, 0.09597173, 0.1905799, 0.3857511", \
            "0.03535517, 0.04213712, 0.05551445, 0.07394568, 0.1087279, 0.1926386, 0.3857495", \
            "0.05782442, 0.06711822, 0.08522873, 0.1101807, 0.1520734, 0.2210086, 0.3910071", \
            "0.09695032, 0.1097375, 0.1345878, 0.1682434, 0.2244426, 0.3083959, 0.4493741", \
            "0.1281598, 0.1431388, 0.172508, 0.2121369, 0.2775721, 0.3752742, 0.524215", \
            "0.1702042, 0.1874568, 0.2219593, 0.2686966, 0.3451511, 0.4582811, 0.631464");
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
      capacitance : 0.002204572;
      rise_capacitance : 0.002204539;
      fall_capacitance : 0.002204572;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002176772;
      rise_capacitance : 0.002176772;
      fall_capacitance : 0.002153614;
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
          values ("0.02267725, 0.02819094, 0.04156592, 0.06500732, 0.1163629, 0.2185004, 0.4275146", \
            "0.02889795, 0.03493654, 0.04812739, 0.07158332, 0.1230723, 0.2253583, 0.4344979", \
            "0.03677886, 0.04576737, 0.06313805, 0.08704351, 0.1384097, 0.2407744, 0.4500801", \
            "0.04508339, 0.05755424, 0.08235538, 0.1156897, 0.1700541, 0.2720273, 0.4812623", \
            "0.05390094, 0.07053501, 0.1042941, 0.1514203, 0.2281553, 0.3378321, 0.5461033", \
            "0.06110509, 0.08323199, 0.1280406, 0.191327, 0.2984109, 0.45301, 0.6784373", \
            "0.06271477, 0.08836032, 0.1403159, 0.2135437, 0.3384168, 0.5227927, 0.7902381", \
            "0.06153028, 0.09108424, 0.1511932, 0.2358314, 0.3801278, 0.5967006, 0.9167902");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02665162, 0.03323557, 0.0491533, 0.07710071, 0.1384705, 0.2606944, 0.5109551", \
            "0.03281551, 0.039329, 0.0552597, 0.08334252, 0.1448894, 0.2672425, 0.517589", \
            "0.04247288, 0.05169298, 0.07007558, 0.09802884, 0.1596346, 0.2821169, 0.5325706", \
            "0.05453597, 0.06706709, 0.09244459, 0.1276902, 0.1899928, 0.3122941, 0.5627321", \
            "0.07080813, 0.08764451, 0.1217982, 0.1699414, 0.2509155, 0.3757136, 0.6254572", \
            "0.09241834, 0.1148801, 0.1604766, 0.2247664, 0.3341821, 0.4973027, 0.7532779", \
            "0.106482, 0.1324493, 0.1853059, 0.2598959, 0.3868726, 0.5776541, 0.8657115", \
            "0.1228784, 0.1527019, 0.213692, 0.2999672, 0.4468655, 0.6681608, 1.005593");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01754938, 0.02506818, 0.04432268, 0.07900006, 0.1560421, 0.310129, 0.6260047", \
            "0.02203361, 0.02782833, 0.04483744, 0.07900022, 0.1560421, 0.3101314, 0.6260056", \
            "0.03332097, 0.04018021, 0.05370068, 0.0823763, 0.1560425, 0.3101311, 0.626005", \
            "0.04864581, 0.05847374, 0.07751835, 0.1031039, 0.1649371, 0.3101941, 0.6260032", \
            "0.07329542, 0.086448, 0.1133185, 0.1498627, 0.2088836, 0.3310997, 0.6264489", \
            "0.1152547, 0.1321782, 0.1673615, 0.2178696, 0.3013704, 0.4203908, 0.6701653", \
            "0.1483295, 0.1676175, 0.207773, 0.2658649, 0.3650037, 0.5066585, 0.7392716", \
            "0.1925352, 0.2143174, 0.260086, 0.3263221, 0.4415046, 0.6108613, 0.8571068");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01948278, 0.02780672, 0.04859899, 0.08597892, 0.1690251, 0.3351073, 0.6755746", \
            "0.02165311, 0.02881413, 0.04858144, 0.08597822, 0.1690233, 0.3351094, 0.675573", \
            "0.03033972, 0.03797708, 0.05391567, 0.087155, 0.1690259, 0.3351079, 0.6755738", \
            "0.04375378, 0.05317139, 0.07284762, 0.1018256, 0.1730844, 0.3351093, 0.6755745", \
            "0.06805715, 0.07994905, 0.1044598, 0.1404869, 0.2056485, 0.3458093, 0.6755738", \
            "0.1103968, 0.1261267, 0.1577189, 0.2028066, 0.2832637, 0.4133621, 0.6989468", \
            "0.1438515, 0.1621255, 0.1987677, 0.2502138, 0.3404785, 0.484635, 0.7490352", \
            "0.1885482, 0.2095777, 0.2521247, 0.3114304, 0.4133185, 0.5746125, 0.8417328");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02861915, 0.03409102, 0.04734101, 0.07067789, 0.1219757, 0.2241018, 0.4331227", \
            "0.03544505, 0.04083114, 0.05403817, 0.07739291, 0.1287579, 0.2309737, 0.4400826", \
            "0.04721495, 0.05461814, 0.06984602, 0.09305089, 0.144285, 0.2465052, 0.4557145", \
            "0.06057977, 0.07098602, 0.09272529, 0.1233818, 0.1761695, 0.277966, 0.487027", \
            "0.07638411, 0.09028346, 0.1200641, 0.1634366, 0.2364419, 0.3440709, 0.552101", \
            "0.0950181, 0.1131478, 0.1521284, 0.2101113, 0.3116953, 0.4618629, 0.6848226", \
            "0.1056984, 0.1265487, 0.1712603, 0.2377411, 0.3557065, 0.5343441, 0.7976307", \
            "0.1166097, 0.1405641, 0.1918394, 0.2678377, 0.4030877, 0.6121252, 0.9264815");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03145047, 0.03799681, 0.05382705, 0.08168992, 0.1429933, 0.2651858, 0.5154481", \
            "0.03654192, 0.04312412, 0.05907381, 0.08711596, 0.1486016, 0.2709127, 0.521241", \
            "0.04510518, 0.05313643, 0.07069897, 0.09895212, 0.1606712, 0.2831816, 0.5336413", \
            "0.05612877, 0.06687694, 0.08894369, 0.1217197, 0.1848488, 0.3076082, 0.5582634", \
            "0.06937219, 0.08446962, 0.1147189, 0.1570499, 0.231625, 0.3580303, 0.6089528", \
            "0.08522497, 0.1058604, 0.1473858, 0.2050073, 0.3017636, 0.4516411, 0.710634", \
            "0.0950456, 0.1190098, 0.1674974, 0.235071, 0.3480871, 0.5179684, 0.7973347", \
            "0.1056167, 0.1333692, 0.1897103, 0.2685315, 0.4005483, 0.5964388, 0.9054922");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0232315, 0.03093342, 0.05018734, 0.0848917, 0.162024, 0.3162347, 0.6322538", \
            "0.0256959, 0.03234574, 0.05033588, 0.08489194, 0.1620241, 0.3162319, 0.6322515", \
            "0.03686168, 0.04297963, 0.05748583, 0.08745285, 0.1620254, 0.3162329, 0.6322524", \
            "0.05332319, 0.06248381, 0.0806585, 0.1064098, 0.169922, 0.3162569, 0.6322536", \
            "0.07772277, 0.09074656, 0.1170809, 0.1529534, 0.2120254, 0.3360749, 0.6326079", \
            "0.1158976, 0.1334074, 0.1694675, 0.2204156, 0.3038689, 0.4233072, 0.6751947", \
            "0.1449526, 0.1652661, 0.2069703, 0.2665545, 0.3666355, 0.5087576, 0.7432542", \
            "0.1829719, 0.2065414, 0.2545857, 0.3232167, 0.4409052, 0.6118066, 0.8594654");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01951941, 0.02782352, 0.04859648, 0.08597799, 0.1690244, 0.3351075, 0.6755735", \
            "0.02045289, 0.02826389, 0.04861556, 0.08597532, 0.1690253, 0.3351071, 0.6755723", \
            "0.02631768, 0.03359675, 0.05154665, 0.08679501, 0.1690256, 0.3351096, 0.6755731", \
            "0.03810338, 0.04586616, 0.06409175, 0.09550383, 0.1718331, 0.3351084, 0.6755739", \
            "0.0612509, 0.07005522, 0.09001557, 0.1228607, 0.1920846, 0.3424248, 0.6755755", \
            "0.1020792, 0.1129423, 0.1369592, 0.174222, 0.2476195, 0.3854341, 0.6915654", \
            "0.1328839, 0.1455388, 0.1731774, 0.2148065, 0.29318, 0.4344901, 0.722574", \
            "0.1724819, 0.1872036, 0.219486, 0.2672152, 0.3534481, 0.5013193, 0.7835485");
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
      capacitance : 0.001750547;
      rise_capacitance : 0.001750397;
      fall_capacitance : 0.001750547;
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
          values ("0.04497681, 0.051985, 0.06847866, 0.09728865, 0.1606159, 0.2868735, 0.5455228", \
            "0.05163883, 0.05858243, 0.07505181, 0.1039228, 0.1673381, 0.2936494, 0.5523145", \
            "0.06345872, 0.0705234, 0.08705766, 0.1159242, 0.1794185, 0.3058174, 0.5645518", \
            "0.07839782, 0.08575034, 0.1024513, 0.1314985, 0.1951499, 0.3215925, 0.5803757", \
            "0.09762323, 0.1059475, 0.1234228, 0.1526266, 0.2164518, 0.3432343, 0.6020284", \
            "0.1199191, 0.1304117, 0.1504462, 0.1809023, 0.2457166, 0.3731509, 0.6324602", \
            "0.1322351, 0.1441716, 0.1667331, 0.198747, 0.2647122, 0.393524, 0.6534125", \
            "0.1445078, 0.1579765, 0.1837586, 0.218581, 0.2862939, 0.4172921, 0.6792319");
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04986457, 0.05594304, 0.06905628, 0.09053965, 0.1367492, 0.228594, 0.4166453", \
            "0.05664437, 0.06272259, 0.07587948, 0.09742487, 0.1437124, 0.235637, 0.4237618", \
            "0.06974394, 0.07616958, 0.08965025, 0.1113567, 0.1577379, 0.2497687, 0.4380258", \
            "0.08559694, 0.09254133, 0.1070047, 0.1296428, 0.1766976, 0.2687435, 0.4571113", \
            "0.1054327, 0.1132201, 0.1288749, 0.1524223, 0.2000165, 0.2930244, 0.4815427", \
            "0.1303226, 0.1395123, 0.1573848, 0.182869, 0.231824, 0.3248303, 0.5141785", \
            "0.14561, 0.1557763, 0.1754718, 0.2027797, 0.2535335, 0.3474397, 0.5367201", \
            "0.1623323, 0.1736423, 0.1956051, 0.2255303, 0.2791141, 0.3753184, 0.565464");
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01966865, 0.02883622, 0.05241506, 0.0954463, 0.1913571, 0.3832, 0.7764619", \
            "0.0197773, 0.02890212, 0.05243067, 0.09544856, 0.1913571, 0.3831987, 0.7764625", \
            "0.02104058, 0.02982343, 0.05283746, 0.09551583, 0.1913577, 0.3832003, 0.7764626", \
            "0.02335888, 0.03159427, 0.05394231, 0.09625637, 0.1916943, 0.3832019, 0.7764623", \
            "0.02844059, 0.03602854, 0.05666404, 0.09765592, 0.1925968, 0.3838179, 0.7765609", \
            "0.03674027, 0.04487169, 0.06399991, 0.1025012, 0.1955815, 0.385812, 0.7774951", \
            "0.04225479, 0.05153155, 0.07077037, 0.1076956, 0.1992799, 0.3887408, 0.7791283", \
            "0.04874013, 0.05944262, 0.08009601, 0.1157514, 0.2050662, 0.394081, 0.7830255");
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01541734, 0.02134188, 0.0359121, 0.06260286, 0.1234391, 0.2464903, 0.4991485", \
            "0.01551889, 0.02142637, 0.03596304, 0.06261529, 0.1234415, 0.2464876, 0.4991456", \
            "0.017023, 0.02276681, 0.03677911, 0.06294842, 0.1235037, 0.2464929, 0.4991472", \
            "0.01950568, 0.02536214, 0.03945727, 0.06533814, 0.1246857, 0.2466345, 0.4991463", \
            "0.02359117, 0.02942326, 0.04307498, 0.06797355, 0.1266704, 0.2482789, 0.4997823", \
            "0.03004307, 0.03627198, 0.04982508, 0.07361857, 0.1298851, 0.2497765, 0.5013618", \
            "0.03484303, 0.04155008, 0.05552089, 0.07903606, 0.1340469, 0.2519012, 0.5022451", \
            "0.04095334, 0.04827918, 0.06314262, 0.08682273, 0.1409543, 0.2569016, 0.5043217");
        }
      }
    }
  }
}
