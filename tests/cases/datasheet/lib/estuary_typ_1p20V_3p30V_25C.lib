/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
/* cut down to LSUP_X1 and ISO_AND_X1 for the datasheet tests */
/* Index ranges, thresholds and slew derate follow the kit library sg13g2_stdcell_typ_1p20V_25C. */
library (estuary_typ_1p20V_3p30V_25C) {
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
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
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
    area : 58.0608;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 42.681;
    leakage_power () {
      value : 24.11;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.6566;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 41.325;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.3561;
      when : "A";
      related_pg_pin : VDDH;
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
      max_transition : 2.5074;
      capacitance : 0.0073079;
      rise_capacitance : 0.00731;
      fall_capacitance : 0.0073059;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.4994 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2181;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.30519, 0.33343, 0.40598, 0.61462, 1.4254", \
                  "0.32628, 0.35441, 0.42674, 0.63534, 1.4463", \
                  "0.40903, 0.4369, 0.50878, 0.71735, 1.5283", \
                  "0.73994, 0.76734, 0.8383, 1.0462, 1.8568", \
                  "1.8762, 1.9037, 1.9735, 2.1763, 2.9796");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.07379, 0.094153, 0.15469, 0.428, 1.5893", \
                  "0.073217, 0.093566, 0.15418, 0.42798, 1.5894", \
                  "0.07204, 0.092263, 0.15317, 0.42778, 1.5905", \
                  "0.069891, 0.090154, 0.15163, 0.42786, 1.5906", \
                  "0.075714, 0.095056, 0.155, 0.42815, 1.5895");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.4698, 0.49579, 0.56723, 0.76047, 1.4094", \
                  "0.48309, 0.50904, 0.58046, 0.77368, 1.4228", \
                  "0.53146, 0.55738, 0.62875, 0.8219, 1.471", \
                  "0.63036, 0.6563, 0.72762, 0.92074, 1.5697", \
                  "0.80639, 0.83235, 0.90378, 1.0971, 1.7466");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.062567, 0.082688, 0.14103, 0.34128, 1.18", \
                  "0.062562, 0.082719, 0.14106, 0.34121, 1.1796", \
                  "0.062583, 0.082668, 0.14107, 0.34121, 1.1798", \
                  "0.062834, 0.082928, 0.14118, 0.3413, 1.18", \
                  "0.062774, 0.082916, 0.14138, 0.34162, 1.1802");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("-0.0016165, -0.0016165, -0.0016162, -0.001616, -0.0016162", \
                  "-0.0017388, -0.0017388, -0.0017385, -0.0017382, -0.0017384", \
                  "-0.0016982, -0.0016983, -0.0016979, -0.0016977, -0.001698", \
                  "-0.00081067, -0.0008109, -0.00081067, -0.00081069, -0.00081098", \
                  "0.003529, 0.0035287, 0.0035291, 0.0035293, 0.0035291");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.011058, 0.011057, 0.01106, 0.011053, 0.011054", \
                  "0.010963, 0.010963, 0.010963, 0.010962, 0.010963", \
                  "0.011117, 0.011117, 0.011117, 0.011116, 0.011117", \
                  "0.012177, 0.012177, 0.012177, 0.012177, 0.012177", \
                  "0.016755, 0.016755, 0.016754, 0.016755, 0.016754");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.18226, 0.17707, 0.16901, 0.16081, 0.15656", \
                  "0.18045, 0.17532, 0.16736, 0.15927, 0.15517", \
                  "0.18004, 0.17504, 0.16729, 0.15944, 0.15555", \
                  "0.20475, 0.19996, 0.19239, 0.18393, 0.17951", \
                  "0.31781, 0.31264, 0.30328, 0.28892, 0.27646");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.16718, 0.16319, 0.15655, 0.15111, 0.14787", \
                  "0.16456, 0.16056, 0.15389, 0.14845, 0.14521", \
                  "0.16256, 0.15855, 0.15185, 0.14635, 0.14313", \
                  "0.16471, 0.16068, 0.15391, 0.14829, 0.14504", \
                  "0.17472, 0.17069, 0.16389, 0.15823, 0.155");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 114.22;
    leakage_power () {
      value : 105.64;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 113.63;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 114.22;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 111.95;
      when : "A&ISO";
      related_pg_pin : VDD;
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
      max_transition : 2.5074;
      capacitance : 0.0019112;
      rise_capacitance : 0.0019118;
      fall_capacitance : 0.0019105;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0023217;
      rise_capacitance : 0.0023217;
      fall_capacitance : 0.0023217;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.4981 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2871;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.06664, 0.082209, 0.13417, 0.33885, 1.1791", \
                  "0.083686, 0.099139, 0.15109, 0.35593, 1.1963", \
                  "0.13196, 0.14869, 0.20144, 0.4063, 1.2468", \
                  "0.21378, 0.23686, 0.29355, 0.49834, 1.3384", \
                  "0.34108, 0.37592, 0.45432, 0.66289, 1.5029");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.021238, 0.037231, 0.10655, 0.40177, 1.6187", \
                  "0.021286, 0.037292, 0.10655, 0.40179, 1.6179", \
                  "0.027036, 0.041175, 0.10767, 0.40169, 1.6192", \
                  "0.045139, 0.058081, 0.11455, 0.40401, 1.6198", \
                  "0.080921, 0.099118, 0.14828, 0.41164, 1.6215");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.058081, 0.071759, 0.11706, 0.29526, 1.0271", \
                  "0.077048, 0.090645, 0.13605, 0.31439, 1.0461", \
                  "0.12681, 0.14202, 0.18859, 0.36691, 1.0983", \
                  "0.20756, 0.22863, 0.28041, 0.45892, 1.1898", \
                  "0.32567, 0.3577, 0.42956, 0.61475, 1.3455");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.017799, 0.03124, 0.088228, 0.32999, 1.3284", \
                  "0.017929, 0.031348, 0.088229, 0.33001, 1.3281", \
                  "0.024127, 0.035946, 0.08975, 0.33011, 1.3275", \
                  "0.041785, 0.052911, 0.098732, 0.33256, 1.3277", \
                  "0.077437, 0.092747, 0.1336, 0.34373, 1.3316");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0029727, 0.0030902, 0.0032138, 0.0031992, 0.0029707", \
                  "0.0028685, 0.0029617, 0.0030863, 0.0030985, 0.0028952", \
                  "0.0029135, 0.0029596, 0.0030642, 0.0031226, 0.0029426", \
                  "0.0036459, 0.0036094, 0.0036464, 0.0036808, 0.0035047", \
                  "0.0069335, 0.0066894, 0.006543, 0.0065123, 0.0063012");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0050438, 0.0051896, 0.0053106, 0.0053498, 0.005355", \
                  "0.0049034, 0.0050228, 0.0051654, 0.0052283, 0.0052447", \
                  "0.0049221, 0.0049913, 0.0051351, 0.0052502, 0.0052906", \
                  "0.0056578, 0.0056382, 0.005711, 0.0058417, 0.0059167", \
                  "0.0089668, 0.0087248, 0.0086078, 0.0086486, 0.0087378");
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
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.096046, 0.11161, 0.16356, 0.3682, 1.2085", \
                  "0.11413, 0.12968, 0.18163, 0.3863, 1.2266", \
                  "0.15173, 0.1673, 0.21931, 0.424, 1.2641", \
                  "0.21004, 0.22582, 0.27796, 0.4828, 1.323", \
                  "0.28736, 0.30465, 0.35787, 0.56279, 1.4029");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.021247, 0.037251, 0.10655, 0.40177, 1.6181", \
                  "0.021251, 0.03723, 0.10655, 0.40158, 1.618", \
                  "0.02147, 0.0374, 0.10653, 0.40176, 1.6192", \
                  "0.022436, 0.038087, 0.10674, 0.40193, 1.6198", \
                  "0.027029, 0.041737, 0.10807, 0.40192, 1.6188");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.084957, 0.098867, 0.14452, 0.32306, 1.0547", \
                  "0.10385, 0.11775, 0.16341, 0.3419, 1.0737", \
                  "0.1461, 0.16, 0.20573, 0.38433, 1.1158", \
                  "0.2222, 0.23629, 0.2822, 0.4609, 1.1926", \
                  "0.35642, 0.37209, 0.41907, 0.5978, 1.3296");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.018457, 0.031851, 0.08865, 0.33034, 1.3282", \
                  "0.018466, 0.031855, 0.088644, 0.33033, 1.3283", \
                  "0.018673, 0.03201, 0.088673, 0.33036, 1.328", \
                  "0.019716, 0.03271, 0.088887, 0.33018, 1.3282", \
                  "0.025266, 0.037037, 0.09053, 0.33057, 1.3286");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0081305, 0.0082431, 0.0083671, 0.0083415, 0.0081188", \
                  "0.0080021, 0.0081145, 0.0082368, 0.008222, 0.0079953", \
                  "0.0081372, 0.0082411, 0.008366, 0.0083586, 0.0081209", \
                  "0.0092455, 0.0093316, 0.0094588, 0.0094708, 0.0092557", \
                  "0.014039, 0.01409, 0.0142, 0.014254, 0.013979");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0059972, 0.0061298, 0.0062526, 0.0062964, 0.0063075", \
                  "0.0058231, 0.0059526, 0.0060779, 0.0061231, 0.0061341", \
                  "0.0059122, 0.0060304, 0.0061645, 0.0062217, 0.0062363", \
                  "0.0069982, 0.007094, 0.0072368, 0.0073207, 0.007346", \
                  "0.011847, 0.011903, 0.012032, 0.012147, 0.012193");
        }
      }
    }
  }
}
