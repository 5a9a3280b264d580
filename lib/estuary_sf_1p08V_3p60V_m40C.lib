/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
/* Index ranges, thresholds and slew derate follow the kit library sg13g2_stdcell_slow_1p08V_125C. The kit has no sf library, so this one, at the same VDD (1.08 V), stands in. */
library (estuary_sf_1p08V_3p60V_m40C) {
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
  nom_voltage : 1.08;
  nom_temperature : -40;
  operating_conditions (sf_1p08V_3p60V_m40C) {
    process : 1;
    voltage : 1.08;
    temperature : -40;
  }
  default_operating_conditions : sf_1p08V_3p60V_m40C;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 10.136;
    leakage_power () {
      when : "!A";
      value : 10.136;
    }
    leakage_power () {
      when : "A";
      value : 3.7507;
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
      capacitance : 0.0071916;
      rise_capacitance : 0.0071941;
      fall_capacitance : 0.0071892;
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
          values ("0.898, 0.9224, 0.98202, 1.1371, 1.728", \
                  "0.91315, 0.93755, 0.99705, 1.1521, 1.7432", \
                  "0.97921, 1.0036, 1.063, 1.218, 1.8095", \
                  "1.3296, 1.354, 1.4134, 1.5684, 2.1602", \
                  "2.6588, 2.6831, 2.7427, 2.8979, 3.4897");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.062298, 0.078996, 0.12906, 0.32221, 1.1824", \
                  "0.062263, 0.078979, 0.12904, 0.32224, 1.1815", \
                  "0.062281, 0.079019, 0.12904, 0.32212, 1.1821", \
                  "0.062303, 0.07901, 0.12902, 0.32222, 1.1823", \
                  "0.06225, 0.078987, 0.129, 0.32221, 1.1815");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.94422, 0.96583, 1.0243, 1.1933, 1.8052", \
                  "0.94261, 0.96398, 1.0224, 1.1913, 1.8033", \
                  "0.97769, 0.99896, 1.0572, 1.226, 1.8379", \
                  "1.0937, 1.1149, 1.1732, 1.3418, 1.9537", \
                  "1.2683, 1.2896, 1.3479, 1.5165, 2.1282");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.049431, 0.066304, 0.11647, 0.30133, 1.084", \
                  "0.049436, 0.066288, 0.11647, 0.30135, 1.0839", \
                  "0.049439, 0.066306, 0.11645, 0.30136, 1.0839", \
                  "0.049424, 0.066313, 0.11647, 0.30135, 1.0839", \
                  "0.049891, 0.066759, 0.11682, 0.30155, 1.0839");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.41416, 0.40693, 0.39332, 0.37017, 0.34028", \
                  "0.41001, 0.40277, 0.38912, 0.36596, 0.33631", \
                  "0.40133, 0.39407, 0.38042, 0.35725, 0.32807", \
                  "0.41847, 0.41123, 0.39755, 0.37443, 0.34553", \
                  "0.52464, 0.51738, 0.50377, 0.48077, 0.45219");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.36091, 0.35541, 0.34499, 0.33371, 0.32735", \
                  "0.35327, 0.34768, 0.33727, 0.32597, 0.31962", \
                  "0.34438, 0.33876, 0.32828, 0.31693, 0.31055", \
                  "0.34522, 0.33958, 0.32911, 0.31772, 0.31129", \
                  "0.3556, 0.34993, 0.33928, 0.32759, 0.32092");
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
    cell_leakage_power : 0.13023;
    leakage_power () {
      when : "!A";
      value : 0.06246;
    }
    leakage_power () {
      when : "A";
      value : 0.13023;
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
      capacitance : 0.002166;
      rise_capacitance : 0.0021668;
      fall_capacitance : 0.0021653;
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
          values ("0.27506, 0.3384, 0.49213, 0.86373, 1.7808", \
                  "0.28491, 0.34807, 0.50128, 0.87264, 1.7901", \
                  "0.31943, 0.38109, 0.53193, 0.9026, 1.8222", \
                  "0.38002, 0.44243, 0.59439, 0.964, 1.8847", \
                  "0.41373, 0.49724, 0.68406, 1.0895, 2.02");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.11007, 0.17913, 0.35534, 0.80372, 1.9445", \
                  "0.11002, 0.17913, 0.35537, 0.80369, 1.9446", \
                  "0.11007, 0.17914, 0.35534, 0.8037, 1.9444", \
                  "0.11597, 0.18511, 0.36064, 0.80512, 1.9445", \
                  "0.16067, 0.24358, 0.43006, 0.85512, 1.9574");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.12715, 0.14015, 0.16592, 0.21699, 0.32361", \
                  "0.13801, 0.15117, 0.17716, 0.22838, 0.33507", \
                  "0.18713, 0.20116, 0.22818, 0.28016, 0.38724", \
                  "0.3165, 0.33497, 0.36889, 0.4292, 0.54321", \
                  "0.64615, 0.67465, 0.72493, 0.80822, 0.94867");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.031808, 0.04469, 0.072635, 0.13439, 0.28606", \
                  "0.032172, 0.044957, 0.072709, 0.13441, 0.28624", \
                  "0.034809, 0.047206, 0.074298, 0.13534, 0.2866", \
                  "0.045875, 0.059926, 0.088527, 0.14891, 0.29519", \
                  "0.071543, 0.089772, 0.12448, 0.19068, 0.33346");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.013299, 0.013433, 0.01366, 0.013917, 0.014095", \
                  "0.013524, 0.013654, 0.013872, 0.014122, 0.014306", \
                  "0.017348, 0.017453, 0.01763, 0.017868, 0.018087", \
                  "0.039232, 0.03931, 0.039444, 0.039647, 0.039884", \
                  "0.12924, 0.12929, 0.12939, 0.12957, 0.12977");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.068809, 0.068858, 0.068934, 0.068953, 0.068908", \
                  "0.068286, 0.068339, 0.068411, 0.068431, 0.068405", \
                  "0.072226, 0.072275, 0.072352, 0.072373, 0.072357", \
                  "0.094675, 0.094703, 0.094783, 0.094859, 0.094881", \
                  "0.18417, 0.18421, 0.18426, 0.18439, 0.18448");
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
    cell_leakage_power : 26.679;
    leakage_power () {
      when : "!A&!ISO";
      value : 23.492;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 20.848;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 26.679;
    }
    leakage_power () {
      when : "A&ISO";
      value : 15.676;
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
      capacitance : 0.0021202;
      rise_capacitance : 0.0021214;
      fall_capacitance : 0.002119;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0022601;
      rise_capacitance : 0.0022602;
      fall_capacitance : 0.00226;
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
          values ("1.2632, 1.2916, 1.3591, 1.5224, 2.1059", \
                  "1.2824, 1.3109, 1.3784, 1.5416, 2.1254", \
                  "1.3404, 1.3689, 1.4363, 1.5996, 2.1833", \
                  "1.5316, 1.56, 1.6275, 1.7908, 2.3745", \
                  "1.9557, 1.984, 2.0514, 2.2147, 2.7989");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.077411, 0.096484, 0.14839, 0.3333, 1.1818", \
                  "0.077403, 0.096485, 0.14847, 0.33327, 1.1813", \
                  "0.077426, 0.096465, 0.1485, 0.33311, 1.1812", \
                  "0.077397, 0.09642, 0.14847, 0.3331, 1.1815", \
                  "0.077388, 0.096412, 0.14847, 0.33323, 1.1809");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("1.2496, 1.2728, 1.3358, 1.513, 2.1259", \
                  "1.2702, 1.2933, 1.3563, 1.5335, 2.1465", \
                  "1.3416, 1.3648, 1.4278, 1.605, 2.2179", \
                  "1.5463, 1.5695, 1.6323, 1.8093, 2.4222", \
                  "1.9537, 1.9768, 2.0395, 2.2163, 2.8291");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.055684, 0.07428, 0.12767, 0.31209, 1.0852", \
                  "0.055683, 0.074281, 0.12767, 0.31209, 1.0852", \
                  "0.055667, 0.074291, 0.12767, 0.31216, 1.0852", \
                  "0.055705, 0.074297, 0.12767, 0.31214, 1.0852", \
                  "0.055813, 0.074454, 0.12775, 0.31219, 1.0851");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.47431, 0.46606, 0.44867, 0.41975, 0.37759", \
                  "0.47395, 0.46571, 0.44832, 0.41938, 0.37712", \
                  "0.46931, 0.4611, 0.44367, 0.41476, 0.37291", \
                  "0.46189, 0.45364, 0.43625, 0.40736, 0.36584", \
                  "0.45769, 0.44942, 0.43203, 0.40315, 0.36195");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.38897, 0.38293, 0.37078, 0.35668, 0.34772", \
                  "0.38886, 0.38282, 0.37067, 0.35657, 0.34761", \
                  "0.38855, 0.38252, 0.37037, 0.35626, 0.34729", \
                  "0.39231, 0.38625, 0.37406, 0.35992, 0.35094", \
                  "0.40896, 0.40288, 0.3906, 0.3763, 0.36723");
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
          values ("1.3017, 1.3302, 1.3976, 1.5609, 2.1444", \
                  "1.3218, 1.3503, 1.4177, 1.581, 2.1644", \
                  "1.3724, 1.4009, 1.4684, 1.6316, 2.2154", \
                  "1.4541, 1.4826, 1.55, 1.7133, 2.2968", \
                  "1.5343, 1.5627, 1.6303, 1.7935, 2.3771");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.077411, 0.096485, 0.14848, 0.3333, 1.1817", \
                  "0.077414, 0.096485, 0.14848, 0.3333, 1.1812", \
                  "0.077405, 0.096484, 0.14847, 0.33327, 1.1812", \
                  "0.077423, 0.096483, 0.14848, 0.33315, 1.1814", \
                  "0.077429, 0.096466, 0.14849, 0.33311, 1.1811");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("1.357, 1.3801, 1.4431, 1.6202, 2.2332", \
                  "1.3768, 1.3999, 1.4629, 1.64, 2.2529", \
                  "1.4473, 1.4705, 1.5334, 1.7105, 2.3235", \
                  "1.617, 1.6401, 1.703, 1.8802, 2.4931", \
                  "1.9819, 2.005, 2.0679, 2.2449, 2.8579");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.055712, 0.074303, 0.12768, 0.31209, 1.0852", \
                  "0.055714, 0.0743, 0.12766, 0.31208, 1.0852", \
                  "0.055715, 0.074293, 0.12765, 0.31209, 1.0852", \
                  "0.055712, 0.074282, 0.12765, 0.31208, 1.0852", \
                  "0.055701, 0.074289, 0.12766, 0.31214, 1.085");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.47937, 0.47113, 0.45373, 0.42481, 0.38265", \
                  "0.47922, 0.47098, 0.45359, 0.42466, 0.38237", \
                  "0.47873, 0.47049, 0.4531, 0.42416, 0.38191", \
                  "0.47741, 0.46917, 0.45176, 0.42285, 0.38085", \
                  "0.47396, 0.46571, 0.44836, 0.41945, 0.37716");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.39346, 0.38741, 0.37525, 0.36114, 0.35217", \
                  "0.39331, 0.38726, 0.3751, 0.36099, 0.35202", \
                  "0.39313, 0.38708, 0.37492, 0.36079, 0.35183", \
                  "0.39295, 0.38691, 0.37474, 0.36063, 0.35166", \
                  "0.39334, 0.3873, 0.37512, 0.36097, 0.35203");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 26.012;
    leakage_power () {
      when : "!A&!ISO";
      value : 22.11;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 20.064;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 26.012;
    }
    leakage_power () {
      when : "A&ISO";
      value : 14.893;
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
      capacitance : 0.0019776;
      rise_capacitance : 0.0019792;
      fall_capacitance : 0.0019761;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0022604;
      rise_capacitance : 0.0022604;
      fall_capacitance : 0.0022605;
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
          values ("0.10553, 0.12419, 0.18026, 0.39301, 1.2661", \
                  "0.12476, 0.14338, 0.19944, 0.41228, 1.2856", \
                  "0.19485, 0.21356, 0.26964, 0.48267, 1.3558", \
                  "0.36722, 0.39382, 0.45593, 0.66972, 1.5425", \
                  "0.70337, 0.7493, 0.8407, 1.0592, 1.931");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.027091, 0.043019, 0.11127, 0.41148, 1.6565", \
                  "0.027087, 0.043045, 0.11137, 0.41134, 1.6566", \
                  "0.028366, 0.043728, 0.11146, 0.41147, 1.6567", \
                  "0.049205, 0.062106, 0.11975, 0.41299, 1.657", \
                  "0.096349, 0.11458, 0.1611, 0.42049, 1.6594");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.078987, 0.097516, 0.16035, 0.40969, 1.4348", \
                  "0.099504, 0.1179, 0.18083, 0.43027, 1.4554", \
                  "0.1647, 0.18396, 0.24722, 0.49702, 1.5223", \
                  "0.28697, 0.3124, 0.38038, 0.63097, 1.6553", \
                  "0.44144, 0.48422, 0.57337, 0.82559, 1.8494");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.022839, 0.041431, 0.1204, 0.4539, 1.8301", \
                  "0.022885, 0.041485, 0.1204, 0.4539, 1.8301", \
                  "0.026169, 0.043563, 0.12067, 0.45396, 1.83", \
                  "0.043876, 0.05888, 0.12814, 0.45581, 1.8299", \
                  "0.08825, 0.10546, 0.15969, 0.4634, 1.8333");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0027395, 0.0028246, 0.0029275, 0.002918, 0.0027307", \
                  "0.0026354, 0.0027141, 0.0028127, 0.0028087, 0.0026413", \
                  "0.0025251, 0.0025836, 0.002672, 0.0027044, 0.002536", \
                  "0.0025344, 0.0025647, 0.0026398, 0.0026758, 0.0025422", \
                  "0.0029488, 0.0029357, 0.0029561, 0.0030061, 0.0028297");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0047008, 0.0048231, 0.0049239, 0.0049512, 0.0049596", \
                  "0.0045925, 0.0046969, 0.00481, 0.004854, 0.0048623", \
                  "0.0044458, 0.0045229, 0.0046457, 0.0047363, 0.0047664", \
                  "0.0044394, 0.0044855, 0.004587, 0.0047088, 0.0047749", \
                  "0.0048546, 0.0048545, 0.0049095, 0.0050236, 0.0051247");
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
          values ("0.14364, 0.16232, 0.21842, 0.43114, 1.304", \
                  "0.16326, 0.18192, 0.23799, 0.45072, 1.3237", \
                  "0.21363, 0.23228, 0.28836, 0.50103, 1.3743", \
                  "0.29714, 0.31596, 0.37218, 0.58486, 1.4578", \
                  "0.38415, 0.40459, 0.46232, 0.67535, 1.5483");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.027091, 0.043031, 0.11135, 0.41117, 1.6567", \
                  "0.027077, 0.043034, 0.11126, 0.41145, 1.6566", \
                  "0.027168, 0.04308, 0.11134, 0.41147, 1.6557", \
                  "0.027799, 0.043627, 0.11148, 0.41087, 1.6556", \
                  "0.032162, 0.047338, 0.11321, 0.41118, 1.656");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.12069, 0.13943, 0.20259, 0.45221, 1.477", \
                  "0.14332, 0.16205, 0.22523, 0.47477, 1.4996", \
                  "0.21342, 0.23211, 0.29532, 0.54497, 1.5697", \
                  "0.37118, 0.39004, 0.45339, 0.7029, 1.728", \
                  "0.70125, 0.72211, 0.78702, 1.0369, 2.061");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.023454, 0.041996, 0.1208, 0.4542, 1.8297", \
                  "0.023458, 0.041996, 0.12079, 0.45419, 1.83", \
                  "0.023506, 0.042041, 0.12078, 0.45411, 1.8303", \
                  "0.024466, 0.042701, 0.12083, 0.45389, 1.83", \
                  "0.03051, 0.047448, 0.12276, 0.45418, 1.8291");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0076355, 0.0077228, 0.0078313, 0.0078021, 0.0076044", \
                  "0.0074835, 0.007567, 0.0076685, 0.0076482, 0.0074394", \
                  "0.0073486, 0.0074291, 0.0075308, 0.0075138, 0.0073197", \
                  "0.0073809, 0.0074526, 0.0075548, 0.0075411, 0.0073417", \
                  "0.0080161, 0.0080731, 0.0081673, 0.0081923, 0.0079715");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0056763, 0.0057884, 0.0058919, 0.0059206, 0.0059259", \
                  "0.0055115, 0.0056222, 0.0057265, 0.0057555, 0.0057611", \
                  "0.0053552, 0.0054585, 0.0055687, 0.0056041, 0.0056098", \
                  "0.0053506, 0.0054367, 0.0055544, 0.0056171, 0.0056304", \
                  "0.0059465, 0.0060124, 0.0061278, 0.0062269, 0.0062594");
        }
      }
    }
  }
}
