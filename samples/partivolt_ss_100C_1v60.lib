/* partivolt_ss_100C_1v60: Partivolt's own cells at corner ss_100C_1v60 (kit section ss, 1.6 V, 100 C). */
/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */
library (partivolt_ss_100C_1v60) {
  comment : "corner ss_100C_1v60 alias hot-low-supply section ss vdd 1.6 temperature 100 rc_corner max reference_liberty sky130_fd_sc_hd__ss_100C_1v60.lib";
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
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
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
      capacitance : 0.002104456;
      rise_capacitance : 0.002101931;
      fall_capacitance : 0.002104456;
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
          values ("0.02892783, 0.03644653, 0.05469016, 0.08680516, 0.1573948, 0.2980492, 0.5862942", \
            "0.0369103, 0.04427557, 0.06245409, 0.09468647, 0.1654969, 0.3063855, 0.5946081", \
            "0.05148435, 0.06158616, 0.08072852, 0.1128238, 0.1837282, 0.3248309, 0.6133697", \
            "0.06884315, 0.08433385, 0.1132365, 0.1501408, 0.2207079, 0.3617926, 0.6505273", \
            "0.08849154, 0.111678, 0.1556764, 0.2120457, 0.2980225, 0.4385214, 0.7270214", \
            "0.1085779, 0.1411942, 0.2051896, 0.2896326, 0.4196101, 0.5935613, 0.8811751", \
            "0.1271539, 0.1714301, 0.2605021, 0.3827253, 0.5778227, 0.8426175, 1.204008");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02418202, 0.02942826, 0.04207848, 0.06431842, 0.1132452, 0.2107354, 0.4104899", \
            "0.03218075, 0.03756598, 0.05031208, 0.07269095, 0.121795, 0.2194973, 0.4193168", \
            "0.04553155, 0.05370058, 0.06918302, 0.09169417, 0.1409432, 0.2388236, 0.4389749", \
            "0.06330009, 0.07552314, 0.09875918, 0.1289715, 0.1794967, 0.2774339, 0.4777518", \
            "0.08744135, 0.1055534, 0.1401501, 0.1852902, 0.2555988, 0.3572548, 0.557443", \
            "0.1190894, 0.1454148, 0.1959944, 0.2624592, 0.3663806, 0.5087018, 0.7176477", \
            "0.1618266, 0.1997115, 0.2731809, 0.3706517, 0.5244277, 0.7359949, 1.031596");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02256032, 0.03302944, 0.05901237, 0.1058259, 0.20985, 0.4178889, 0.8444014", \
            "0.02456544, 0.03355999, 0.05902281, 0.1058158, 0.2098276, 0.4178956, 0.8443386", \
            "0.0363839, 0.04281287, 0.0629404, 0.1060464, 0.2098182, 0.4178939, 0.8443729", \
            "0.05575595, 0.06573936, 0.08454118, 0.1182663, 0.2111124, 0.4178906, 0.844397", \
            "0.08573233, 0.101354, 0.1297512, 0.1660322, 0.2389187, 0.4218698, 0.8444017", \
            "0.129427, 0.1532466, 0.1975607, 0.2525002, 0.3354125, 0.4803865, 0.8534033", \
            "0.1995251, 0.2332422, 0.2997065, 0.3859994, 0.513995, 0.6822511, 0.9779885");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01389737, 0.02039689, 0.03662055, 0.0659337, 0.1310391, 0.2612762, 0.5283046", \
            "0.01616856, 0.02149334, 0.03665326, 0.06594103, 0.1309972, 0.2612869, 0.528228", \
            "0.02494207, 0.03015028, 0.04178769, 0.06721204, 0.1310084, 0.261288, 0.5282364", \
            "0.03902021, 0.04646475, 0.06096381, 0.08137905, 0.135175, 0.2612867, 0.5282976", \
            "0.06234984, 0.07322997, 0.0939266, 0.1213599, 0.1671656, 0.2721005, 0.5282452", \
            "0.1007734, 0.116439, 0.1461811, 0.1852455, 0.2475937, 0.3389733, 0.5519403", \
            "0.1678888, 0.1906768, 0.2339379, 0.2905142, 0.3800635, 0.5061602, 0.6940663");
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
      capacitance : 0.00210445;
      rise_capacitance : 0.002101744;
      fall_capacitance : 0.00210445;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00207095;
      rise_capacitance : 0.00207095;
      fall_capacitance : 0.002046156;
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
          values ("0.03062877, 0.03822956, 0.05651704, 0.08860384, 0.1591473, 0.2996445, 0.5875171", \
            "0.03837901, 0.04589315, 0.06427412, 0.09655784, 0.1673514, 0.3081089, 0.5959751", \
            "0.05337591, 0.06328276, 0.08234719, 0.1146272, 0.1856345, 0.3267023, 0.6149742", \
            "0.07127665, 0.08643722, 0.1149972, 0.151664, 0.2224988, 0.3636992, 0.652356", \
            "0.09136648, 0.1141348, 0.1576446, 0.2137291, 0.2994881, 0.4402627, 0.7288936", \
            "0.1108782, 0.1432214, 0.2068622, 0.2910858, 0.420962, 0.5948682, 0.8827955", \
            "0.125649, 0.1702332, 0.2597932, 0.3824156, 0.5779562, 0.8432184, 1.204932");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03745098, 0.04692819, 0.06984906, 0.1102086, 0.1990822, 0.3762425, 0.7391675", \
            "0.04421447, 0.0537681, 0.07692753, 0.1175726, 0.2067287, 0.3841534, 0.7472081", \
            "0.05997703, 0.07057084, 0.09365296, 0.1344914, 0.2239782, 0.4017171, 0.7651684", \
            "0.08193335, 0.09721341, 0.1272949, 0.1693473, 0.2588899, 0.4368706, 0.8006058", \
            "0.1118338, 0.1338485, 0.1772478, 0.2358281, 0.331961, 0.5096922, 0.8735141", \
            "0.152062, 0.183062, 0.2446211, 0.3282716, 0.4633971, 0.6572598, 1.020219", \
            "0.2095076, 0.2528211, 0.3393703, 0.4581373, 0.6519215, 0.9273709, 1.328797");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02419499, 0.03458976, 0.0605992, 0.1073905, 0.2113956, 0.4194661, 0.8459643", \
            "0.02558336, 0.03492766, 0.06059102, 0.1073978, 0.2114191, 0.4194639, 0.8459359", \
            "0.0369869, 0.04343233, 0.06392419, 0.1074953, 0.21142, 0.4194644, 0.8459145", \
            "0.05723068, 0.06677544, 0.08499414, 0.1190357, 0.2125069, 0.419466, 0.84597", \
            "0.08891877, 0.103718, 0.1311937, 0.1667611, 0.2396889, 0.4232295, 0.845965", \
            "0.1358745, 0.1585605, 0.2012403, 0.2548133, 0.3365225, 0.4812757, 0.8546913", \
            "0.211838, 0.2443492, 0.3085662, 0.3924611, 0.5179664, 0.6843022, 0.9792213");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02867357, 0.040555, 0.07024701, 0.1236336, 0.2423147, 0.4796661, 0.9662155", \
            "0.02878335, 0.0405401, 0.0702416, 0.1236354, 0.2423413, 0.4796604, 0.9661973", \
            "0.03556833, 0.04475028, 0.07109978, 0.1236606, 0.2423349, 0.4796715, 0.9661917", \
            "0.05113153, 0.06217776, 0.08481169, 0.1289565, 0.2423217, 0.4796815, 0.9662211", \
            "0.07697304, 0.09170589, 0.12123, 0.1632155, 0.2571084, 0.4798636, 0.9662116", \
            "0.1189455, 0.1392, 0.1792664, 0.2345271, 0.3290055, 0.5138963, 0.9669442", \
            "0.1910348, 0.2192679, 0.2749961, 0.3511618, 0.4772777, 0.6671856, 1.04225");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03860442, 0.04611045, 0.06431533, 0.09642633, 0.1670483, 0.3076057, 0.5955209", \
            "0.04642825, 0.05397441, 0.07226961, 0.1044978, 0.1752884, 0.3160948, 0.6040276", \
            "0.06432692, 0.07238852, 0.09058472, 0.1228383, 0.1937487, 0.334775, 0.6230698", \
            "0.08911276, 0.1013615, 0.1260644, 0.1601502, 0.230914, 0.3719816, 0.6605409", \
            "0.1193615, 0.1379159, 0.1755421, 0.2267166, 0.3082351, 0.4488685, 0.7373119", \
            "0.1523218, 0.1791897, 0.2347367, 0.31173, 0.4348777, 0.6040378, 0.8915627", \
            "0.1856617, 0.2231163, 0.302107, 0.4148443, 0.6003819, 0.8580288, 1.214475");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04472934, 0.05409127, 0.07684186, 0.1170587, 0.2058485, 0.3828057, 0.7457555", \
            "0.05158186, 0.0610478, 0.0840264, 0.1245168, 0.2136028, 0.3911116, 0.7542579", \
            "0.0658082, 0.07577089, 0.09889761, 0.139646, 0.2290174, 0.4067041, 0.7702632", \
            "0.0877255, 0.1003034, 0.1273712, 0.1694568, 0.25918, 0.4372016, 0.8009822", \
            "0.1194777, 0.1374044, 0.1735389, 0.225511, 0.3211313, 0.4996953, 0.8639129", \
            "0.1606222, 0.1874228, 0.240105, 0.3114915, 0.4316129, 0.6244701, 0.9895974", \
            "0.2163378, 0.2561269, 0.3341283, 0.4386492, 0.606459, 0.8517663, 1.250283");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03126736, 0.04159464, 0.06762604, 0.1145094, 0.2186712, 0.4269072, 0.8536167", \
            "0.03140877, 0.04163261, 0.06764423, 0.1145185, 0.2186576, 0.4268974, 0.853607", \
            "0.03885311, 0.04693309, 0.0694783, 0.1145232, 0.218654, 0.4268982, 0.8536198", \
            "0.05934606, 0.06864228, 0.08716406, 0.1238535, 0.2193563, 0.4269013, 0.8536123", \
            "0.09219842, 0.1061653, 0.1328352, 0.1682528, 0.2442349, 0.4300984, 0.853619", \
            "0.1405388, 0.1623052, 0.2036943, 0.2564618, 0.3380849, 0.4857856, 0.8617113", \
            "0.2135238, 0.2466183, 0.31105, 0.3944633, 0.5194202, 0.6858502, 0.9838159");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02868956, 0.0405589, 0.0702514, 0.1236654, 0.2423168, 0.4796814, 0.9661917", \
            "0.0287227, 0.04057155, 0.070216, 0.1236655, 0.2423398, 0.4796787, 0.9662209", \
            "0.03160709, 0.04243667, 0.07067902, 0.1236567, 0.2423199, 0.479677, 0.9662093", \
            "0.04200325, 0.05280273, 0.07818989, 0.1268692, 0.2423425, 0.4796811, 0.9662219", \
            "0.06266171, 0.07492285, 0.1023442, 0.1477793, 0.2519009, 0.4802278, 0.9662188", \
            "0.1006161, 0.1156653, 0.1479487, 0.1978378, 0.2978767, 0.502574, 0.9678649", \
            "0.1704517, 0.1897328, 0.2308508, 0.2916091, 0.4038024, 0.6028613, 1.017845");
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
      capacitance : 0.001666619;
      rise_capacitance : 0.0016656;
      fall_capacitance : 0.001666619;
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
          values ("0.0638835, 0.07370822, 0.09689643, 0.1375218, 0.2270199, 0.4056331, 0.7717472", \
            "0.07190246, 0.08167073, 0.1049, 0.1456243, 0.235264, 0.4140275, 0.7800598", \
            "0.08981227, 0.09956393, 0.1227651, 0.1635798, 0.2533539, 0.4321116, 0.7979618", \
            "0.1174477, 0.1274733, 0.150973, 0.1918561, 0.2817363, 0.4607424, 0.8272162", \
            "0.1569198, 0.1675638, 0.1913786, 0.232488, 0.3228106, 0.5018594, 0.868416", \
            "0.2111838, 0.2235487, 0.2487814, 0.2901275, 0.3803594, 0.5599835, 0.9266551", \
            "0.2869389, 0.3032479, 0.3331991, 0.3765498, 0.4674116, 0.6473032, 1.014533");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.07202636, 0.08038699, 0.0985359, 0.1285167, 0.1932469, 0.3219259, 0.5858143", \
            "0.0797399, 0.08809248, 0.1062859, 0.1363346, 0.2011935, 0.3301482, 0.5942005", \
            "0.09776654, 0.1061472, 0.1244471, 0.1546315, 0.2196464, 0.3487657, 0.6128921", \
            "0.1265745, 0.1356244, 0.1549161, 0.1855546, 0.2507428, 0.3800668, 0.6446458", \
            "0.1633555, 0.1734002, 0.194123, 0.2262407, 0.2928613, 0.4225153, 0.6871658", \
            "0.205409, 0.2173001, 0.2404547, 0.2744591, 0.3419114, 0.4725594, 0.7382759", \
            "0.2502977, 0.2652674, 0.2931191, 0.3308785, 0.4009841, 0.5319678, 0.7978707");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02765595, 0.04037838, 0.07299151, 0.1323327, 0.2645605, 0.5290411, 1.071206", \
            "0.02774721, 0.0404445, 0.07298466, 0.1323193, 0.2645712, 0.529032, 1.071185", \
            "0.02806409, 0.04057911, 0.07303829, 0.1323388, 0.264568, 0.5290377, 1.071192", \
            "0.03004733, 0.04222784, 0.0739167, 0.1326529, 0.2645608, 0.5290339, 1.071176", \
            "0.03411012, 0.04525159, 0.07560236, 0.1337892, 0.265282, 0.5292284, 1.071197", \
            "0.04268835, 0.05254471, 0.07991579, 0.1355593, 0.266224, 0.5301591, 1.071632", \
            "0.05807695, 0.06819074, 0.09221738, 0.1426005, 0.2691579, 0.5318984, 1.072939");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02186276, 0.0301077, 0.05044905, 0.08782286, 0.1727888, 0.3443998, 0.696745", \
            "0.021948, 0.0300891, 0.05049073, 0.0878282, 0.1727896, 0.3443874, 0.6967071", \
            "0.02219283, 0.03034462, 0.05058953, 0.08786629, 0.1727911, 0.3443847, 0.6967348", \
            "0.02491929, 0.03303478, 0.05268624, 0.08886991, 0.1729755, 0.3444343, 0.6966931", \
            "0.02954372, 0.03751648, 0.05693276, 0.09275653, 0.1756531, 0.3454137, 0.6967128", \
            "0.03776047, 0.0455831, 0.06403902, 0.09804374, 0.1787379, 0.3481861, 0.6986587", \
            "0.05030073, 0.05905048, 0.07718594, 0.1088619, 0.1851614, 0.3505224, 0.7011163");
        }
      }
    }
  }
}
