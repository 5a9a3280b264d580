/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
/* Index ranges, thresholds and slew derate follow the kit library sg13g2_stdcell_fast_1p32V_m40C. */
library (estuary_fast_1p32V_3p60V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (fast_1p32V_3p60V_m40C) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : fast_1p32V_3p60V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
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
    cell_leakage_power : 48.455;
    leakage_power () {
      when : "!A";
      value : 48.455;
    }
    leakage_power () {
      when : "A";
      value : 24.805;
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
      capacitance : 0.0077257;
      rise_capacitance : 0.0077283;
      fall_capacitance : 0.0077232;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.4995 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2186;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.14675, 0.16365, 0.20815, 0.35231, 0.9129", \
                  "0.16744, 0.18426, 0.2286, 0.37275, 0.93333", \
                  "0.25023, 0.26687, 0.3108, 0.45463, 1.0151", \
                  "0.54486, 0.56213, 0.60547, 0.74557, 1.3025", \
                  "1.3415, 1.3608, 1.4085, 1.5466, 2.097");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.036884, 0.049897, 0.092952, 0.2898, 1.0862", \
                  "0.036566, 0.049575, 0.092683, 0.28976, 1.0862", \
                  "0.035987, 0.048942, 0.092274, 0.28965, 1.0859", \
                  "0.041013, 0.053328, 0.094422, 0.28977, 1.0861", \
                  "0.049979, 0.063201, 0.10428, 0.29118, 1.0851");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.27861, 0.29743, 0.34888, 0.49213, 0.99451", \
                  "0.29144, 0.31022, 0.36161, 0.50482, 1.0072", \
                  "0.32691, 0.34568, 0.39704, 0.54021, 1.0427", \
                  "0.38931, 0.40811, 0.45959, 0.60298, 1.1056", \
                  "0.49672, 0.51555, 0.56702, 0.71037, 1.213");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.042472, 0.057374, 0.10008, 0.25296, 0.9009", \
                  "0.042442, 0.057368, 0.10009, 0.25296, 0.9009", \
                  "0.042469, 0.057375, 0.10009, 0.25296, 0.90088", \
                  "0.042672, 0.05762, 0.1004, 0.25329, 0.90072", \
                  "0.042691, 0.057672, 0.10047, 0.25329, 0.90115");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.17762, 0.17289, 0.16655, 0.16153, 0.16031", \
                  "0.17671, 0.17205, 0.16579, 0.16084, 0.15972", \
                  "0.18868, 0.18415, 0.17784, 0.17236, 0.17091", \
                  "0.2664, 0.2611, 0.25191, 0.23947, 0.232", \
                  "0.45565, 0.4489, 0.43658, 0.41669, 0.39619");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.20705, 0.20156, 0.19217, 0.18386, 0.17859", \
                  "0.20339, 0.19787, 0.18842, 0.18003, 0.17478", \
                  "0.2041, 0.19857, 0.18909, 0.18063, 0.17539", \
                  "0.21319, 0.20764, 0.19804, 0.18944, 0.18415", \
                  "0.24514, 0.23958, 0.22993, 0.22124, 0.21598");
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
    cell_leakage_power : 0.60622;
    leakage_power () {
      when : "!A";
      value : 0.39245;
    }
    leakage_power () {
      when : "A";
      value : 0.60622;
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
      max_transition : 2.5074;
      capacitance : 0.0022229;
      rise_capacitance : 0.0022235;
      fall_capacitance : 0.0022223;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.4997 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.04197;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.17231, 0.20222, 0.27294, 0.44314, 0.86421", \
                  "0.1817, 0.21147, 0.28184, 0.45195, 0.87324", \
                  "0.21222, 0.2414, 0.31084, 0.48075, 0.90317", \
                  "0.23748, 0.2693, 0.34237, 0.51528, 0.93979", \
                  "0.13583, 0.17935, 0.2763, 0.49168, 0.96218");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.055393, 0.087357, 0.17009, 0.38229, 0.92206", \
                  "0.055397, 0.087385, 0.17015, 0.38216, 0.92193", \
                  "0.056192, 0.087845, 0.17027, 0.38227, 0.92173", \
                  "0.063556, 0.096287, 0.17847, 0.38787, 0.92355", \
                  "0.088396, 0.13028, 0.23113, 0.46093, 0.98071");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.11831, 0.13136, 0.15603, 0.20363, 0.30263", \
                  "0.12976, 0.14277, 0.16755, 0.2153, 0.31439", \
                  "0.18116, 0.19498, 0.22079, 0.26943, 0.36901", \
                  "0.32394, 0.34247, 0.37553, 0.43255, 0.53888", \
                  "0.70444, 0.73399, 0.78478, 0.86643, 1.0004");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.029842, 0.041273, 0.066528, 0.12324, 0.26287", \
                  "0.030107, 0.041565, 0.066745, 0.12331, 0.26288", \
                  "0.033008, 0.044153, 0.068514, 0.12428, 0.26344", \
                  "0.044991, 0.057776, 0.083377, 0.13793, 0.27171", \
                  "0.073714, 0.090639, 0.12239, 0.18236, 0.31276");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.016628, 0.016833, 0.017154, 0.017491, 0.017717", \
                  "0.017196, 0.017392, 0.017692, 0.018023, 0.018258", \
                  "0.022801, 0.022953, 0.023196, 0.023517, 0.023811", \
                  "0.05214, 0.052251, 0.052439, 0.052703, 0.053026", \
                  "0.16883, 0.1689, 0.16902, 0.16922, 0.16953");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.067731, 0.06791, 0.068077, 0.068156, 0.068161", \
                  "0.067426, 0.067563, 0.067729, 0.067812, 0.067827", \
                  "0.072984, 0.073098, 0.073266, 0.073389, 0.073446", \
                  "0.10242, 0.10251, 0.10266, 0.10283, 0.10295", \
                  "0.2181, 0.21817, 0.2183, 0.21851, 0.21869");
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
    cell_leakage_power : 238.94;
    leakage_power () {
      when : "!A&!ISO";
      value : 238.94;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 169.62;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 198.08;
    }
    leakage_power () {
      when : "A&ISO";
      value : 148.58;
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
      max_transition : 2.5074;
      capacitance : 0.0021973;
      rise_capacitance : 0.002199;
      fall_capacitance : 0.0021956;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0023537;
      rise_capacitance : 0.0023544;
      fall_capacitance : 0.0023529;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.4994 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2185;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.26584, 0.28467, 0.33312, 0.47802, 1.0371", \
                  "0.28179, 0.30062, 0.34905, 0.49394, 1.0527", \
                  "0.33076, 0.3495, 0.39778, 0.54264, 1.1014", \
                  "0.41842, 0.43708, 0.48519, 0.63003, 1.1888", \
                  "0.54832, 0.56689, 0.61482, 0.75957, 1.3186");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.042764, 0.056929, 0.10033, 0.29079, 1.0856", \
                  "0.042728, 0.056892, 0.10029, 0.29092, 1.0849", \
                  "0.04243, 0.056555, 0.09999, 0.2909, 1.0854", \
                  "0.04215, 0.056227, 0.099689, 0.29073, 1.0853", \
                  "0.041919, 0.05595, 0.099386, 0.29066, 1.0852");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.3684, 0.38886, 0.44433, 0.59591, 1.1003", \
                  "0.38644, 0.40689, 0.46237, 0.61394, 1.1184", \
                  "0.44443, 0.46489, 0.52035, 0.67192, 1.1764", \
                  "0.56587, 0.58631, 0.64178, 0.79334, 1.2977", \
                  "0.79784, 0.81829, 0.87375, 1.0253, 1.5298");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.049498, 0.065953, 0.11141, 0.26448, 0.90248", \
                  "0.0495, 0.065947, 0.1114, 0.26445, 0.90242", \
                  "0.049501, 0.065947, 0.1114, 0.26443, 0.90242", \
                  "0.049511, 0.06596, 0.1114, 0.26447, 0.90248", \
                  "0.049495, 0.065993, 0.11139, 0.26448, 0.90238");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.2089, 0.20304, 0.19443, 0.18636, 0.18301", \
                  "0.20854, 0.20268, 0.19408, 0.18604, 0.18245", \
                  "0.20672, 0.20093, 0.19244, 0.18452, 0.18123", \
                  "0.20746, 0.20172, 0.19333, 0.18551, 0.18229", \
                  "0.21737, 0.21167, 0.20333, 0.19551, 0.19225");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.22446, 0.21827, 0.2063, 0.19439, 0.1864", \
                  "0.22428, 0.21809, 0.20612, 0.19421, 0.18622", \
                  "0.22647, 0.22028, 0.20831, 0.1964, 0.1884", \
                  "0.23784, 0.23165, 0.21965, 0.20775, 0.19975", \
                  "0.26922, 0.26302, 0.25099, 0.23907, 0.23111");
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
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.28776, 0.3066, 0.35506, 0.49995, 1.0588", \
                  "0.30261, 0.32144, 0.36989, 0.51478, 1.074", \
                  "0.32669, 0.34551, 0.39396, 0.53885, 1.098", \
                  "0.35651, 0.37531, 0.4237, 0.56858, 1.1273", \
                  "0.3632, 0.38193, 0.43018, 0.57504, 1.1341");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.042756, 0.056926, 0.10033, 0.29093, 1.0848", \
                  "0.04276, 0.056923, 0.10033, 0.29089, 1.0847", \
                  "0.042733, 0.056914, 0.10031, 0.29093, 1.085", \
                  "0.04265, 0.056804, 0.10021, 0.29087, 1.0853", \
                  "0.042377, 0.056498, 0.099943, 0.29087, 1.0852");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.43008, 0.45052, 0.50599, 0.65756, 1.162", \
                  "0.44598, 0.46644, 0.52191, 0.67347, 1.1779", \
                  "0.48656, 0.507, 0.56247, 0.71404, 1.2185", \
                  "0.57004, 0.5905, 0.64598, 0.79754, 1.302", \
                  "0.77602, 0.79645, 0.85193, 1.0035, 1.5079");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.049512, 0.065948, 0.1114, 0.26445, 0.90248", \
                  "0.049502, 0.06595, 0.1114, 0.26445, 0.90248", \
                  "0.049512, 0.065923, 0.1114, 0.26445, 0.90253", \
                  "0.0495, 0.065935, 0.11138, 0.26448, 0.90243", \
                  "0.049532, 0.065985, 0.11142, 0.26447, 0.90248");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.21672, 0.21086, 0.20225, 0.19419, 0.19062", \
                  "0.21659, 0.21073, 0.20212, 0.19406, 0.19065", \
                  "0.21692, 0.21106, 0.20246, 0.19439, 0.19084", \
                  "0.21946, 0.21362, 0.20506, 0.19703, 0.19365", \
                  "0.23063, 0.22484, 0.21638, 0.20849, 0.20501");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.22868, 0.22249, 0.21051, 0.19859, 0.1906", \
                  "0.22852, 0.22234, 0.21035, 0.19844, 0.19045", \
                  "0.22902, 0.22283, 0.21084, 0.19893, 0.19093", \
                  "0.23225, 0.22606, 0.21407, 0.20215, 0.19416", \
                  "0.24871, 0.24252, 0.23052, 0.21857, 0.21057");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 213.25;
    leakage_power () {
      when : "!A&!ISO";
      value : 213.25;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 165.45;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 176.53;
    }
    leakage_power () {
      when : "A&ISO";
      value : 144.04;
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
      capacitance : 0.00205;
      rise_capacitance : 0.00205;
      fall_capacitance : 0.0020501;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002354;
      rise_capacitance : 0.0023548;
      fall_capacitance : 0.0023533;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.4972 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2878;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.052196, 0.06328, 0.097547, 0.22764, 0.76092", \
                  "0.068046, 0.079036, 0.11326, 0.24345, 0.7767", \
                  "0.1051, 0.11803, 0.1538, 0.28436, 0.81746", \
                  "0.16593, 0.1837, 0.22584, 0.35703, 0.89078", \
                  "0.26508, 0.29007, 0.35162, 0.49698, 1.0367");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.015375, 0.025699, 0.069018, 0.25736, 1.0384", \
                  "0.01554, 0.025842, 0.069006, 0.25721, 1.0372", \
                  "0.021611, 0.030977, 0.071473, 0.25749, 1.0378", \
                  "0.034558, 0.045463, 0.080372, 0.25961, 1.0392", \
                  "0.061378, 0.076276, 0.11561, 0.27642, 1.0452");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.043976, 0.053552, 0.08395, 0.20135, 0.68328", \
                  "0.061563, 0.071097, 0.10156, 0.21904, 0.70097", \
                  "0.098002, 0.10972, 0.14206, 0.25986, 0.74176", \
                  "0.15298, 0.16926, 0.20823, 0.32724, 0.80898", \
                  "0.22756, 0.25092, 0.30771, 0.44201, 0.93056");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.012468, 0.021516, 0.059419, 0.22251, 0.89758", \
                  "0.012914, 0.021783, 0.059449, 0.22245, 0.89767", \
                  "0.019192, 0.027384, 0.062187, 0.22271, 0.89772", \
                  "0.032023, 0.041464, 0.071974, 0.22525, 0.89832", \
                  "0.058857, 0.071729, 0.10591, 0.24428, 0.90539");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0040018, 0.0041037, 0.0042643, 0.0042727, 0.0039873", \
                  "0.0039154, 0.0039751, 0.0041144, 0.0041571, 0.0038834", \
                  "0.0044377, 0.0043949, 0.0044383, 0.0044885, 0.0042214", \
                  "0.0071752, 0.0069258, 0.0067577, 0.0067285, 0.0064472", \
                  "0.017909, 0.017201, 0.016504, 0.016084, 0.015878");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0070454, 0.0072055, 0.0073723, 0.0074367, 0.0074438", \
                  "0.0069251, 0.0070254, 0.0072045, 0.0073126, 0.0073422", \
                  "0.0074333, 0.0074323, 0.0075403, 0.0076842, 0.007749", \
                  "0.010229, 0.010007, 0.0099158, 0.0099919, 0.010082", \
                  "0.021039, 0.020324, 0.019678, 0.01942, 0.019426");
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
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.073437, 0.084525, 0.11878, 0.24881, 0.78201", \
                  "0.087913, 0.09899, 0.13324, 0.26328, 0.7966", \
                  "0.11313, 0.12424, 0.15849, 0.28847, 0.82158", \
                  "0.15109, 0.16263, 0.19737, 0.32749, 0.86047", \
                  "0.19499, 0.20835, 0.24507, 0.3759, 0.90919");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.015388, 0.025713, 0.069008, 0.25706, 1.0383", \
                  "0.015399, 0.025724, 0.069013, 0.25706, 1.0383", \
                  "0.01562, 0.02589, 0.068943, 0.25724, 1.038", \
                  "0.016938, 0.027074, 0.069617, 0.25723, 1.0382", \
                  "0.021498, 0.031538, 0.072179, 0.25787, 1.0382");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.064638, 0.074425, 0.10507, 0.22262, 0.70428", \
                  "0.080577, 0.090347, 0.12101, 0.23853, 0.72041", \
                  "0.1119, 0.1217, 0.15239, 0.26985, 0.75168", \
                  "0.16967, 0.17994, 0.21108, 0.32869, 0.81016", \
                  "0.27368, 0.28601, 0.31914, 0.43717, 0.91886");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.013024, 0.022018, 0.059703, 0.22266, 0.89762", \
                  "0.013039, 0.022029, 0.059703, 0.22253, 0.89774", \
                  "0.013315, 0.022233, 0.059671, 0.2226, 0.89707", \
                  "0.014921, 0.023522, 0.060283, 0.22261, 0.89701", \
                  "0.020525, 0.028804, 0.063043, 0.22297, 0.89768");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.011391, 0.01149, 0.011648, 0.011633, 0.011337", \
                  "0.011331, 0.011428, 0.011586, 0.011571, 0.011285", \
                  "0.012121, 0.012205, 0.01235, 0.012354, 0.012038", \
                  "0.016095, 0.016138, 0.016268, 0.016322, 0.015988", \
                  "0.03148, 0.031445, 0.031498, 0.031534, 0.03135");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0085234, 0.0086633, 0.0088215, 0.0088827, 0.0088986", \
                  "0.0084005, 0.0085332, 0.0086965, 0.0087608, 0.0087772", \
                  "0.0091152, 0.009225, 0.0093909, 0.009472, 0.0094924", \
                  "0.01306, 0.013123, 0.013274, 0.013384, 0.013412", \
                  "0.02857, 0.028536, 0.028607, 0.02872, 0.028762");
        }
      }
    }
  }
}
