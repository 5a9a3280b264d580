/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
/* Index ranges, thresholds and slew derate follow the kit library sg13g2_stdcell_slow_1p08V_125C. */
library (estuary_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
    index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
    index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
  }
  cell (LSUP_X1) {
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 436.57;
    leakage_power () {
      when : "!A";
      value : 243.4;
    }
    leakage_power () {
      when : "A";
      value : 436.57;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      capacitance : 0.0069518;
      rise_capacitance : 0.0069515;
      fall_capacitance : 0.0069521;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.78468, 0.8431, 0.99017, 1.4104, 3.1875", \
                  "0.8043, 0.86261, 1.0096, 1.43, 3.2072", \
                  "0.8739, 0.93184, 1.0784, 1.4993, 3.2774", \
                  "1.1914, 1.249, 1.3951, 1.8164, 3.5952", \
                  "2.4252, 2.4818, 2.6267, 3.0475, 4.8255");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.1479, 0.18579, 0.29723, 0.84311, 3.4159", \
                  "0.14736, 0.18536, 0.29682, 0.84303, 3.4161", \
                  "0.14526, 0.18328, 0.29526, 0.84293, 3.4155", \
                  "0.14326, 0.18122, 0.29378, 0.84279, 3.4167", \
                  "0.13812, 0.17607, 0.29001, 0.8428, 3.4191");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.95463, 1.0002, 1.1275, 1.4855, 2.7928", \
                  "0.96514, 1.0106, 1.138, 1.496, 2.8033", \
                  "1.0143, 1.0596, 1.1869, 1.5448, 2.8521", \
                  "1.148, 1.1933, 1.3205, 1.6784, 2.9856", \
                  "1.3952, 1.4406, 1.568, 1.9264, 3.2341");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.091842, 0.12681, 0.23155, 0.61663, 2.3537", \
                  "0.091912, 0.12679, 0.23153, 0.61662, 2.3536", \
                  "0.091741, 0.12674, 0.23155, 0.61664, 2.3537", \
                  "0.091652, 0.12668, 0.23158, 0.61666, 2.3537", \
                  "0.091998, 0.12709, 0.23219, 0.61773, 2.3539");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.18309, 0.17744, 0.1672, 0.1537, 0.14286", \
                  "0.18174, 0.17611, 0.16592, 0.15253, 0.14181", \
                  "0.17762, 0.17205, 0.16206, 0.14914, 0.13886", \
                  "0.18091, 0.1754, 0.16555, 0.15303, 0.14309", \
                  "0.22053, 0.21521, 0.20574, 0.19267, 0.18303");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.15642, 0.15316, 0.14782, 0.14376, 0.14153", \
                  "0.15472, 0.15146, 0.14612, 0.14206, 0.13983", \
                  "0.15191, 0.14864, 0.14327, 0.13918, 0.13696", \
                  "0.15144, 0.14816, 0.14277, 0.13863, 0.13642", \
                  "0.15647, 0.15317, 0.14771, 0.14348, 0.14125");
        }
      }
    }
  }
  cell (LSDN_X1) {
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 30.113;
    leakage_power () {
      when : "!A";
      value : 18.331;
    }
    leakage_power () {
      when : "A";
      value : 30.113;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      capacitance : 0.0021084;
      rise_capacitance : 0.0021083;
      fall_capacitance : 0.0021084;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.3856, 0.54518, 1.1548, 3.6166, 13.825", \
                  "0.39808, 0.55742, 1.1671, 3.629, 13.837", \
                  "0.44086, 0.59792, 1.2077, 3.6721, 13.881", \
                  "0.55027, 0.70801, 1.3175, 3.7875, 14", \
                  "0.64066, 0.81238, 1.4414, 3.9206, 14.139");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.14985, 0.32925, 1.0818, 4.2163, 17.241", \
                  "0.14988, 0.32927, 1.0823, 4.2168, 17.241", \
                  "0.15002, 0.32931, 1.0825, 4.2184, 17.241", \
                  "0.15628, 0.3332, 1.0826, 4.2197, 17.24", \
                  "0.17982, 0.36202, 1.1031, 4.2187, 17.241");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.28674, 0.33922, 0.48004, 0.90463, 2.5355", \
                  "0.29673, 0.34926, 0.49022, 0.91488, 2.5458", \
                  "0.34379, 0.39679, 0.53856, 0.96345, 2.5944", \
                  "0.5142, 0.57417, 0.72376, 1.1518, 2.7833", \
                  "0.93137, 1.0136, 1.2005, 1.6595, 3.2974");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.073189, 0.12241, 0.28319, 0.91095, 3.6416", \
                  "0.073245, 0.1225, 0.28324, 0.91103, 3.6416", \
                  "0.074293, 0.12334, 0.28342, 0.91103, 3.6415", \
                  "0.086903, 0.13533, 0.29031, 0.91245, 3.6416", \
                  "0.12214, 0.17737, 0.3358, 0.93417, 3.6434");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.011297, 0.011517, 0.011777, 0.0119, 0.011949", \
                  "0.011209, 0.011425, 0.011686, 0.011811, 0.011861", \
                  "0.011617, 0.011802, 0.012063, 0.01222, 0.012285", \
                  "0.015764, 0.015908, 0.016159, 0.016392, 0.016503", \
                  "0.036959, 0.037065, 0.037269, 0.037547, 0.037735");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.045434, 0.045542, 0.045599, 0.045611, 0.045612", \
                  "0.044915, 0.045022, 0.045087, 0.045102, 0.045105", \
                  "0.044859, 0.044956, 0.045042, 0.045072, 0.045079", \
                  "0.049055, 0.049143, 0.049257, 0.049322, 0.049342", \
                  "0.069894, 0.06997, 0.070095, 0.070212, 0.070268");
        }
      }
    }
  }
  cell (LSUP_ISO0_X1) {
    area : 87.0912;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    is_isolation_cell : true;
    cell_leakage_power : 894.91;
    leakage_power () {
      when : "!A&!ISO";
      value : 645.24;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 849.28;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 649.64;
    }
    leakage_power () {
      when : "A&ISO";
      value : 894.91;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
      capacitance : 0.0020625;
      rise_capacitance : 0.0020624;
      fall_capacitance : 0.0020626;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0021849;
      rise_capacitance : 0.0021847;
      fall_capacitance : 0.002185;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("1.1012, 1.1685, 1.3392, 1.7769, 3.5495", \
                  "1.1182, 1.1854, 1.3561, 1.7939, 3.5664", \
                  "1.1733, 1.2403, 1.4107, 1.8484, 3.6214", \
                  "1.3382, 1.4048, 1.5745, 2.0123, 3.7859", \
                  "1.6396, 1.7059, 1.875, 2.3128, 4.0869");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17629, 0.22155, 0.3435, 0.85562, 3.416", \
                  "0.17621, 0.2214, 0.3434, 0.8556, 3.4164", \
                  "0.17514, 0.22028, 0.34233, 0.85532, 3.4169", \
                  "0.1728, 0.2178, 0.34033, 0.85485, 3.4166", \
                  "0.17069, 0.21587, 0.33863, 0.8547, 3.416");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("1.2809, 1.3317, 1.4726, 1.8556, 3.1718", \
                  "1.3005, 1.3513, 1.4922, 1.8752, 3.1914", \
                  "1.37, 1.4208, 1.5617, 1.9446, 3.2609", \
                  "1.584, 1.6347, 1.7755, 2.1585, 3.4747", \
                  "2.0566, 2.1073, 2.248, 2.631, 3.9473");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.1105, 0.14958, 0.2619, 0.64674, 2.3602", \
                  "0.11047, 0.14962, 0.26189, 0.64675, 2.3601", \
                  "0.11036, 0.14955, 0.26185, 0.64674, 2.3602", \
                  "0.11035, 0.14952, 0.26192, 0.64677, 2.3603", \
                  "0.11061, 0.14964, 0.26202, 0.64705, 2.3609");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.20131, 0.19473, 0.1823, 0.16616, 0.15419", \
                  "0.2011, 0.19452, 0.18209, 0.16597, 0.15402", \
                  "0.19921, 0.19267, 0.18032, 0.16439, 0.15266", \
                  "0.19583, 0.18933, 0.17717, 0.1616, 0.15031", \
                  "0.19425, 0.18782, 0.1758, 0.16052, 0.14962");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.16872, 0.16483, 0.15749, 0.15094, 0.147", \
                  "0.16861, 0.16472, 0.15738, 0.15084, 0.1469", \
                  "0.16838, 0.16449, 0.15715, 0.1506, 0.14666", \
                  "0.16866, 0.16476, 0.1574, 0.15085, 0.14692", \
                  "0.17465, 0.17074, 0.16336, 0.15679, 0.15288");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("1.155, 1.2223, 1.393, 1.8307, 3.6033", \
                  "1.1746, 1.2419, 1.4127, 1.8504, 3.623", \
                  "1.2309, 1.2982, 1.4689, 1.9066, 3.6792", \
                  "1.33, 1.3972, 1.5678, 2.0055, 3.7782", \
                  "1.4758, 1.5427, 1.7129, 2.1507, 3.9238");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.1765, 0.22163, 0.34349, 0.85559, 3.4157", \
                  "0.17647, 0.22157, 0.34345, 0.8556, 3.4162", \
                  "0.1763, 0.22137, 0.34338, 0.8556, 3.4169", \
                  "0.17557, 0.22085, 0.34297, 0.8555, 3.4163", \
                  "0.1744, 0.21965, 0.34198, 0.85526, 3.4163");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("1.3936, 1.4443, 1.5852, 1.9682, 3.2845", \
                  "1.4112, 1.462, 1.6029, 1.9858, 3.3021", \
                  "1.4727, 1.5234, 1.6644, 2.0473, 3.3636", \
                  "1.6055, 1.6562, 1.7971, 2.1801, 3.4964", \
                  "1.8619, 1.9126, 2.0535, 2.4364, 3.7527");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.11051, 0.14965, 0.26188, 0.64675, 2.3602", \
                  "0.11035, 0.14965, 0.26188, 0.64675, 2.3602", \
                  "0.11037, 0.14955, 0.26188, 0.64676, 2.3603", \
                  "0.11032, 0.14951, 0.26188, 0.64675, 2.3605", \
                  "0.11037, 0.14954, 0.26193, 0.64711, 2.361");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.20626, 0.19968, 0.18722, 0.17113, 0.15914", \
                  "0.20614, 0.19956, 0.18711, 0.17101, 0.15903", \
                  "0.2059, 0.19931, 0.18688, 0.17079, 0.15883", \
                  "0.20546, 0.19889, 0.18649, 0.17046, 0.1586", \
                  "0.20526, 0.19872, 0.18641, 0.17055, 0.15893");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17079, 0.1669, 0.15955, 0.15301, 0.14908", \
                  "0.17066, 0.16676, 0.15942, 0.15287, 0.14894", \
                  "0.17052, 0.16662, 0.15928, 0.15273, 0.1488", \
                  "0.17071, 0.16681, 0.15946, 0.15292, 0.14899", \
                  "0.1722, 0.16831, 0.16095, 0.15441, 0.15048");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 727.34;
    leakage_power () {
      when : "!A&!ISO";
      value : 474.97;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 694.6;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 564.74;
    }
    leakage_power () {
      when : "A&ISO";
      value : 727.34;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
      capacitance : 0.0019294;
      rise_capacitance : 0.0019295;
      fall_capacitance : 0.0019292;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0021848;
      rise_capacitance : 0.0021849;
      fall_capacitance : 0.0021847;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.12502, 0.15137, 0.23576, 0.56614, 1.9368", \
                  "0.14182, 0.1681, 0.25247, 0.58292, 1.9536", \
                  "0.20311, 0.22937, 0.31372, 0.64441, 2.0152", \
                  "0.34163, 0.37575, 0.46533, 0.79699, 2.1675", \
                  "0.5649, 0.61916, 0.73567, 1.0692, 2.4405");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.036647, 0.061135, 0.16827, 0.63709, 2.5979", \
                  "0.036636, 0.061151, 0.16829, 0.63709, 2.5985", \
                  "0.037933, 0.061839, 0.16841, 0.63711, 2.5993", \
                  "0.059977, 0.080132, 0.17597, 0.63859, 2.6002", \
                  "0.10798, 0.13402, 0.21123, 0.64541, 2.6028");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.10214, 0.12581, 0.2037, 0.51219, 1.7929", \
                  "0.12174, 0.14531, 0.22327, 0.53182, 1.8125", \
                  "0.18916, 0.21293, 0.29113, 0.59998, 1.8808", \
                  "0.32808, 0.35961, 0.44392, 0.75351, 2.0338", \
                  "0.53919, 0.58895, 0.69816, 1.0115, 2.2917");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.030622, 0.052884, 0.14872, 0.56334, 2.2951", \
                  "0.030607, 0.052936, 0.14873, 0.5634, 2.2954", \
                  "0.032976, 0.054109, 0.1489, 0.56336, 2.2952", \
                  "0.054457, 0.07307, 0.15758, 0.5648, 2.2961", \
                  "0.10174, 0.12445, 0.19396, 0.57361, 2.3");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0027522, 0.0028349, 0.0029479, 0.0029779, 0.0029272", \
                  "0.0026661, 0.0027418, 0.0028521, 0.0028886, 0.0028413", \
                  "0.0025848, 0.0026353, 0.0027348, 0.0027997, 0.0027757", \
                  "0.0027671, 0.0027745, 0.0028364, 0.0029149, 0.0029324", \
                  "0.0039103, 0.0038286, 0.0038069, 0.0038577, 0.0039148");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0046944, 0.0048006, 0.004895, 0.0049232, 0.004929", \
                  "0.0045918, 0.0046879, 0.0047895, 0.0048246, 0.0048313", \
                  "0.0044755, 0.0045422, 0.0046538, 0.0047264, 0.004748", \
                  "0.004633, 0.0046498, 0.0047284, 0.0048281, 0.0048765", \
                  "0.0057435, 0.0056681, 0.005652, 0.0057232, 0.005794");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17809, 0.20442, 0.28882, 0.61908, 1.9897", \
                  "0.19733, 0.22365, 0.30805, 0.63831, 2.0089", \
                  "0.25293, 0.27922, 0.3636, 0.69391, 2.0645", \
                  "0.35312, 0.37958, 0.46403, 0.79424, 2.1648", \
                  "0.50381, 0.53206, 0.61811, 0.94871, 2.3189");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.036637, 0.061148, 0.16828, 0.6371, 2.5986", \
                  "0.036631, 0.061176, 0.16829, 0.6371, 2.5982", \
                  "0.036714, 0.0612, 0.16829, 0.63709, 2.5986", \
                  "0.037535, 0.06184, 0.16832, 0.63701, 2.5999", \
                  "0.042515, 0.066009, 0.17015, 0.63717, 2.5997");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.15302, 0.17709, 0.25553, 0.56447, 1.8456", \
                  "0.173, 0.19706, 0.27551, 0.58444, 1.8655", \
                  "0.23318, 0.2572, 0.33569, 0.64465, 1.9258", \
                  "0.35417, 0.37838, 0.45704, 0.7659, 2.047", \
                  "0.57424, 0.60051, 0.68078, 0.99, 2.2707");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.03173, 0.053868, 0.14941, 0.56385, 2.2959", \
                  "0.031704, 0.053889, 0.14941, 0.56384, 2.2958", \
                  "0.031768, 0.053916, 0.14942, 0.56385, 2.2962", \
                  "0.032849, 0.054703, 0.14947, 0.56375, 2.2967", \
                  "0.039303, 0.059724, 0.15149, 0.564, 2.2971");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0075396, 0.0076205, 0.0077341, 0.0077516, 0.0076969", \
                  "0.0074058, 0.0074877, 0.0075995, 0.0076174, 0.0075652", \
                  "0.0073175, 0.007394, 0.0075056, 0.0075286, 0.0074822", \
                  "0.007578, 0.0076463, 0.0077523, 0.0077918, 0.007759", \
                  "0.0092239, 0.0092718, 0.009362, 0.0094344, 0.0094272");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0058455, 0.0059413, 0.0060353, 0.0060634, 0.0060692", \
                  "0.0057016, 0.0057972, 0.0058918, 0.0059202, 0.0059261", \
                  "0.0055911, 0.0056811, 0.0057804, 0.0058122, 0.0058181", \
                  "0.0058624, 0.0059368, 0.0060428, 0.0060923, 0.0061026", \
                  "0.0075868, 0.0076345, 0.0077361, 0.0078148, 0.007837");
        }
      }
    }
  }
}
