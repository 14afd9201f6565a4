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
      capacitance : 0.002206656;
      rise_capacitance : 0.00220455;
      fall_capacitance : 0.002206656;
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
          values ("0.02149618, 0.02688632, 0.0401407, 0.06355089, 0.114918, 0.2171016, 0.4262023", \
            "0.0276173, 0.03383305, 0.04682921, 0.07015244, 0.1215972, 0.223908, 0.433168", \
            "0.03545224, 0.04453112, 0.06199487, 0.08584228, 0.1370208, 0.2393195, 0.4486969", \
            "0.0443213, 0.05679403, 0.08154968, 0.114805, 0.169036, 0.2707511, 0.4798828", \
            "0.05544901, 0.07174605, 0.1050216, 0.1516945, 0.227915, 0.3371986, 0.5450798", \
            "0.06903079, 0.09019873, 0.1334297, 0.1952638, 0.3008651, 0.4541016, 0.67858", \
            "0.08537851, 0.1129902, 0.1696227, 0.2504707, 0.3907052, 0.6038058, 0.9207086");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01852159, 0.02236627, 0.0316545, 0.04797136, 0.08379633, 0.1551058, 0.3011527", \
            "0.02395026, 0.02896685, 0.0387246, 0.05507723, 0.09099678, 0.1624294, 0.3085542", \
            "0.03101687, 0.03835727, 0.05258793, 0.07148717, 0.1073419, 0.1788223, 0.3250651", \
            "0.03926564, 0.04953862, 0.06967432, 0.09687702, 0.140543, 0.2118919, 0.3580484", \
            "0.04870708, 0.06295096, 0.09099607, 0.1291929, 0.1915661, 0.2803087, 0.4264129", \
            "0.05803404, 0.07741253, 0.1158922, 0.1686583, 0.2554738, 0.3809118, 0.5635622", \
            "0.06514145, 0.09109823, 0.1434255, 0.2160538, 0.3365935, 0.5121582, 0.7715745");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01675194, 0.02399021, 0.04324032, 0.07789241, 0.154957, 0.3090501, 0.6249367", \
            "0.02170643, 0.02734864, 0.04399715, 0.07789463, 0.1549561, 0.3090389, 0.6249281", \
            "0.03235126, 0.03953468, 0.05325694, 0.08169142, 0.1549556, 0.3090401, 0.624922", \
            "0.04618351, 0.0565322, 0.07633417, 0.1024532, 0.1642373, 0.3091761, 0.6249202", \
            "0.06806816, 0.08171385, 0.109671, 0.1473956, 0.2075909, 0.3302144, 0.6254229", \
            "0.105609, 0.1225782, 0.1585335, 0.2106758, 0.296557, 0.4177398, 0.6688414", \
            "0.1764076, 0.1971491, 0.2420065, 0.3088908, 0.4272191, 0.6010272, 0.8515406");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01047884, 0.01467549, 0.02640671, 0.04779446, 0.0954225, 0.1906329, 0.3858004", \
            "0.01467657, 0.01806128, 0.02773362, 0.04782502, 0.09541809, 0.1906223, 0.3857824", \
            "0.02257869, 0.027512, 0.03735152, 0.05326016, 0.09602989, 0.1906014, 0.38581", \
            "0.03537552, 0.04218897, 0.05554022, 0.07399832, 0.1087757, 0.1927206, 0.3858309", \
            "0.0578442, 0.06713842, 0.08526197, 0.1102024, 0.1521169, 0.2210607, 0.3910966", \
            "0.09696549, 0.1097482, 0.1346043, 0.1682639, 0.2244577, 0.3084501, 0.4494572", \
            "0.1702144, 0.1874679, 0.2219674, 0.2687021, 0.3451666, 0.4583142, 0.631549");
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
      capacitance : 0.0022057;
      rise_capacitance : 0.002204467;
      fall_capacitance : 0.0022057;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002176778;
      rise_capacitance : 0.002176778;
      fall_capacitance : 0.002155172;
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
          values ("0.0226759, 0.02819436, 0.04156378, 0.06498838, 0.1163031, 0.2183542, 0.4271762", \
            "0.02890274, 0.03493596, 0.04812625, 0.07158096, 0.1230454, 0.2252841, 0.4342583", \
            "0.03677479, 0.04576435, 0.06313824, 0.0870498, 0.1384031, 0.240743, 0.4499725", \
            "0.04508448, 0.05755076, 0.08235242, 0.1156884, 0.1700529, 0.2720251, 0.4812129", \
            "0.05389854, 0.07053258, 0.104294, 0.1514185, 0.2281521, 0.3378371, 0.546094", \
            "0.06110373, 0.08323275, 0.1280406, 0.1913263, 0.2984078, 0.453006, 0.6784489", \
            "0.06152971, 0.09108349, 0.151192, 0.2358303, 0.3801271, 0.5966983, 0.9167872");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02665027, 0.03323203, 0.04914208, 0.07707255, 0.1384108, 0.2605252, 0.5105958", \
            "0.03281204, 0.03932622, 0.05525921, 0.08333254, 0.1448623, 0.2671694, 0.5173518", \
            "0.04246802, 0.05168631, 0.0700725, 0.09802781, 0.1596263, 0.2820859, 0.5324677", \
            "0.0545358, 0.06706433, 0.09243813, 0.1276841, 0.1899922, 0.3122847, 0.5626887", \
            "0.07080429, 0.08764101, 0.1217944, 0.1699385, 0.2509102, 0.3757112, 0.6254403", \
            "0.09241555, 0.1148791, 0.1604751, 0.224763, 0.3341783, 0.4973, 0.7532756", \
            "0.1228773, 0.1527003, 0.2136907, 0.2999648, 0.4468624, 0.6681549, 1.005589");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01760692, 0.02510169, 0.04434724, 0.07901469, 0.1560427, 0.3101373, 0.6260216", \
            "0.02212312, 0.02787727, 0.04488874, 0.07901778, 0.1560572, 0.3101577, 0.6260107", \
            "0.03338086, 0.04021812, 0.05375165, 0.08240522, 0.1560624, 0.3101409, 0.6260227", \
            "0.048673, 0.05851563, 0.07754561, 0.1031457, 0.1649673, 0.3102382, 0.6260332", \
            "0.07332972, 0.08647228, 0.113339, 0.1498942, 0.20891, 0.331155, 0.6264988", \
            "0.115263, 0.1321876, 0.1673756, 0.2178918, 0.301396, 0.4204277, 0.6701907", \
            "0.192542, 0.2143278, 0.2600907, 0.326331, 0.4415201, 0.6108944, 0.8571713");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01952614, 0.02784613, 0.04862556, 0.0859957, 0.1690521, 0.3351356, 0.6756111", \
            "0.02169889, 0.02886312, 0.04861123, 0.08600282, 0.1690409, 0.3351317, 0.6755993", \
            "0.0303622, 0.03801422, 0.05394948, 0.08719497, 0.1690294, 0.3351295, 0.6755959", \
            "0.0438084, 0.05319612, 0.07288166, 0.1018489, 0.1731119, 0.3351258, 0.6755884", \
            "0.068084, 0.07997843, 0.1044693, 0.140514, 0.2056841, 0.3458617, 0.6755938", \
            "0.1104162, 0.1261415, 0.1577346, 0.2028227, 0.2832946, 0.4133899, 0.6989948", \
            "0.1885561, 0.2095838, 0.2521312, 0.3114398, 0.4133378, 0.5746507, 0.8418108");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02860616, 0.03407963, 0.04732401, 0.07064568, 0.121911, 0.2239339, 0.4326655", \
            "0.03544492, 0.04082859, 0.05403315, 0.07738113, 0.1287303, 0.2308887, 0.4398317", \
            "0.04720715, 0.0546019, 0.06984283, 0.09305077, 0.1442785, 0.2464761, 0.4556094", \
            "0.06056691, 0.07097896, 0.09271609, 0.123379, 0.1761737, 0.2779606, 0.4869909", \
            "0.07637724, 0.09027656, 0.1200583, 0.1634339, 0.2364375, 0.3440724, 0.5520962", \
            "0.09501166, 0.1131451, 0.1521259, 0.210109, 0.3116915, 0.4618579, 0.6848307", \
            "0.1166099, 0.1405601, 0.1918366, 0.2678351, 0.4030849, 0.6121226, 0.9264809");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.03145872, 0.03800999, 0.05383009, 0.08169119, 0.1430039, 0.2650176, 0.5150541", \
            "0.03654891, 0.04313663, 0.05907848, 0.08711955, 0.1486055, 0.2709179, 0.5212603", \
            "0.0451067, 0.05313873, 0.07070159, 0.09895418, 0.1606724, 0.2831808, 0.5336262", \
            "0.05612716, 0.06687606, 0.08894352, 0.1217207, 0.184853, 0.3076104, 0.5582575", \
            "0.0693739, 0.0844688, 0.1147146, 0.1570477, 0.2316251, 0.358034, 0.6089562", \
            "0.08522757, 0.1058603, 0.1473847, 0.2050039, 0.3017593, 0.4516416, 0.7106417", \
            "0.1056179, 0.1333695, 0.1897087, 0.2685297, 0.4005447, 0.5964342, 0.9054925");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.02323802, 0.03096962, 0.0501833, 0.08489198, 0.1620419, 0.3162316, 0.6322907", \
            "0.02574002, 0.03241246, 0.05037576, 0.08489596, 0.1620433, 0.316258, 0.6322884", \
            "0.03689733, 0.04300774, 0.05753585, 0.08747017, 0.162046, 0.3162557, 0.6322801", \
            "0.05334989, 0.06251853, 0.08069536, 0.10643, 0.1699651, 0.3162784, 0.6322605", \
            "0.07774402, 0.09078072, 0.1171024, 0.1529703, 0.2120501, 0.3361132, 0.6326573", \
            "0.1159197, 0.1334305, 0.1694859, 0.2204378, 0.3038893, 0.4233537, 0.6752694", \
            "0.1829894, 0.2065547, 0.2545913, 0.3232324, 0.4409258, 0.6118361, 0.8595254");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01955925, 0.02785773, 0.04860464, 0.08599539, 0.1690518, 0.3351383, 0.6755989", \
            "0.02051137, 0.02827731, 0.04862878, 0.08599723, 0.1690296, 0.3351329, 0.6756073", \
            "0.02633529, 0.03362892, 0.05159606, 0.08682715, 0.1690448, 0.335117, 0.6755827", \
            "0.03812476, 0.04590973, 0.06412339, 0.09554209, 0.1718638, 0.3351389, 0.6756198", \
            "0.06126894, 0.07007995, 0.0900422, 0.1228805, 0.1921087, 0.3424603, 0.6756223", \
            "0.1020919, 0.1129657, 0.136984, 0.1742449, 0.2476479, 0.3854734, 0.6916367", \
            "0.1724909, 0.1872167, 0.2194954, 0.2672373, 0.3534689, 0.501365, 0.7836355");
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
      capacitance : 0.001751378;
      rise_capacitance : 0.001750383;
      fall_capacitance : 0.001751378;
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
          values ("0.04500708, 0.05199844, 0.06849174, 0.09729563, 0.1606237, 0.2868883, 0.5455789", \
            "0.05167107, 0.05860003, 0.07506121, 0.1039182, 0.1673062, 0.2935464, 0.5519315", \
            "0.06348367, 0.07054186, 0.0870829, 0.1159446, 0.1794477, 0.3058798, 0.5646131", \
            "0.07841455, 0.08576988, 0.1024655, 0.1315189, 0.1951763, 0.3216418, 0.580502", \
            "0.09762429, 0.1059556, 0.1234355, 0.1526462, 0.2164698, 0.3432673, 0.6021117", \
            "0.1199141, 0.1304096, 0.1504549, 0.1809147, 0.2457355, 0.3731833, 0.6325339", \
            "0.1445072, 0.1579724, 0.1837568, 0.2185904, 0.2863082, 0.4173106, 0.6792832");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.04986028, 0.05594103, 0.06904948, 0.09052308, 0.1367161, 0.2285053, 0.4164377", \
            "0.05665002, 0.06272959, 0.07588532, 0.09742906, 0.1437148, 0.2356309, 0.4237316", \
            "0.06974693, 0.07617511, 0.08966319, 0.1113683, 0.1577548, 0.2497958, 0.4380917", \
            "0.08559718, 0.09254375, 0.1070143, 0.1296562, 0.1767193, 0.2687808, 0.4572123", \
            "0.1054251, 0.1132178, 0.1288807, 0.1524331, 0.2000337, 0.2930569, 0.4816285", \
            "0.1303189, 0.1395111, 0.1573833, 0.182874, 0.2318382, 0.3248544, 0.5142394", \
            "0.1623248, 0.1736434, 0.195599, 0.2255296, 0.2791223, 0.3753362, 0.5655061");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.0197128, 0.02884692, 0.05242584, 0.09545875, 0.1913603, 0.3832146, 0.7764831", \
            "0.01981688, 0.02892004, 0.05243386, 0.09546266, 0.1913729, 0.3832122, 0.7764901", \
            "0.02109453, 0.02986289, 0.05285576, 0.09553326, 0.1913631, 0.3832204, 0.7764731", \
            "0.02345617, 0.03161769, 0.05397865, 0.09627642, 0.1917098, 0.3832208, 0.7764683", \
            "0.02851315, 0.03609248, 0.05670572, 0.09765894, 0.1926114, 0.3838351, 0.7765822", \
            "0.03677482, 0.04490813, 0.06404853, 0.1025406, 0.1956011, 0.3858255, 0.7775132", \
            "0.04879191, 0.05945937, 0.08013904, 0.1157874, 0.2051008, 0.3940939, 0.783057");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5");
          index_2 ("0.001, 0.002, 0.0045, 0.009, 0.019, 0.039, 0.08");
          values ("0.01545651, 0.02138236, 0.03597297, 0.06264328, 0.1234425, 0.2465185, 0.4992091", \
            "0.0155927, 0.02146581, 0.03599, 0.06265802, 0.1234629, 0.2465216, 0.4992051", \
            "0.01712515, 0.02284399, 0.0368267, 0.06298176, 0.1235375, 0.246527, 0.4992067", \
            "0.01959012, 0.02545038, 0.03951163, 0.06536902, 0.1247177, 0.2466543, 0.4992023", \
            "0.02364026, 0.02949448, 0.04313971, 0.06801386, 0.1267162, 0.2483227, 0.4998384", \
            "0.030115, 0.03633872, 0.04986528, 0.07366305, 0.1299108, 0.2498162, 0.5013907", \
            "0.04098103, 0.04831613, 0.06317167, 0.08687137, 0.141012, 0.2569322, 0.5043658");
        }
      }
    }
  }
}
