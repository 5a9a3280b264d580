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
    cell_leakage_power : 10.135;
    leakage_power () {
      when : "!A";
      value : 10.135;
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
      capacitance : 0.0071964;
      rise_capacitance : 0.0071955;
      fall_capacitance : 0.0071974;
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
          values ("0.89859, 0.92518, 0.99366, 1.1918, 2.0304", \
                  "0.91385, 0.94039, 1.0088, 1.2069, 2.0456", \
                  "0.98, 1.0065, 1.0748, 1.273, 2.1119", \
                  "1.3304, 1.3569, 1.4252, 1.6234, 2.4626", \
                  "2.6586, 2.6851, 2.7534, 2.9517, 3.7912");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.062495, 0.080675, 0.1394, 0.39944, 1.6144", \
                  "0.062457, 0.080631, 0.13941, 0.39943, 1.6144", \
                  "0.062275, 0.080577, 0.13944, 0.39945, 1.6144", \
                  "0.062442, 0.080689, 0.13947, 0.39958, 1.6144", \
                  "0.062387, 0.080623, 0.13941, 0.40012, 1.6164");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.94467, 0.96835, 1.0364, 1.2513, 2.1141", \
                  "0.94308, 0.96659, 1.0345, 1.2495, 2.1123", \
                  "0.97798, 1.0014, 1.0691, 1.2839, 2.1467", \
                  "1.0938, 1.1171, 1.1848, 1.3996, 2.2623", \
                  "1.2687, 1.2921, 1.3598, 1.5745, 2.4373");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.049506, 0.067964, 0.1272, 0.37184, 1.4815", \
                  "0.049529, 0.06799, 0.12719, 0.37183, 1.4815", \
                  "0.049483, 0.067924, 0.12718, 0.37183, 1.4815", \
                  "0.049407, 0.067887, 0.1272, 0.37183, 1.4818", \
                  "0.049993, 0.068434, 0.12757, 0.37224, 1.4827");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.41434, 0.40644, 0.39141, 0.36532, 0.33252", \
                  "0.41022, 0.40229, 0.38724, 0.36116, 0.32856", \
                  "0.40156, 0.39362, 0.37857, 0.35252, 0.32048", \
                  "0.41873, 0.41078, 0.39562, 0.36976, 0.33745", \
                  "0.52451, 0.51655, 0.50139, 0.47485, 0.44253");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.36112, 0.35511, 0.34379, 0.33237, 0.32678", \
                  "0.35348, 0.3474, 0.33604, 0.32463, 0.31903", \
                  "0.3445, 0.33838, 0.32695, 0.31549, 0.30986", \
                  "0.34522, 0.33909, 0.32765, 0.31616, 0.31052", \
                  "0.35573, 0.34954, 0.33791, 0.32609, 0.32023");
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
    cell_leakage_power : 0.13014;
    leakage_power () {
      when : "!A";
      value : 0.06241;
    }
    leakage_power () {
      when : "A";
      value : 0.13014;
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
      capacitance : 0.002167;
      rise_capacitance : 0.0021668;
      fall_capacitance : 0.0021671;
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
          values ("0.27507, 0.40257, 0.89388, 2.8549, 10.963", \
                  "0.2849, 0.41198, 0.9028, 2.8643, 10.973", \
                  "0.31941, 0.44376, 0.93276, 2.8981, 11.009", \
                  "0.38005, 0.50554, 0.99415, 2.9628, 11.079", \
                  "0.41373, 0.57738, 1.1202, 3.0988, 11.221");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.11, 0.25143, 0.84086, 3.2963, 13.489", \
                  "0.11009, 0.25142, 0.84107, 3.2963, 13.489", \
                  "0.11022, 0.25145, 0.84099, 3.296, 13.489", \
                  "0.11606, 0.25811, 0.84224, 3.2944, 13.489", \
                  "0.16068, 0.32345, 0.88945, 3.2994, 13.488");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.12716, 0.15156, 0.22067, 0.44014, 1.306", \
                  "0.13805, 0.16271, 0.2321, 0.45164, 1.3175", \
                  "0.18715, 0.21327, 0.28396, 0.50393, 1.3699", \
                  "0.31656, 0.35044, 0.43352, 0.66197, 1.529", \
                  "0.64614, 0.69785, 0.81391, 1.0796, 1.9567");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.031841, 0.056636, 0.13912, 0.46998, 1.9018", \
                  "0.032218, 0.056845, 0.13917, 0.46999, 1.9019", \
                  "0.034847, 0.058724, 0.13997, 0.47013, 1.9019", \
                  "0.045962, 0.072348, 0.15336, 0.47477, 1.9018", \
                  "0.071682, 0.10532, 0.19537, 0.50295, 1.9043");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.013301, 0.013542, 0.013927, 0.014155, 0.014239", \
                  "0.013529, 0.013761, 0.014136, 0.014372, 0.014461", \
                  "0.017356, 0.017541, 0.017884, 0.018181, 0.018313", \
                  "0.039246, 0.039385, 0.039668, 0.040019, 0.040242", \
                  "0.12925, 0.12935, 0.12957, 0.1299, 0.13023");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.068868, 0.068944, 0.068972, 0.068975, 0.068975", \
                  "0.068349, 0.068414, 0.068452, 0.068462, 0.068463", \
                  "0.072287, 0.072347, 0.072396, 0.072413, 0.072416", \
                  "0.094711, 0.094768, 0.094855, 0.094914, 0.094934", \
                  "0.1842, 0.18426, 0.18439, 0.18454, 0.18462");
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
      value : 20.849;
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
      capacitance : 0.002122;
      rise_capacitance : 0.0021217;
      fall_capacitance : 0.0021223;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0022613;
      rise_capacitance : 0.0022611;
      fall_capacitance : 0.0022616;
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
          values ("1.2644, 1.2952, 1.3724, 1.577, 2.4074", \
                  "1.2837, 1.3146, 1.3918, 1.5963, 2.4268", \
                  "1.3418, 1.3727, 1.4499, 1.6544, 2.485", \
                  "1.5331, 1.5639, 1.6411, 1.8457, 2.6765", \
                  "1.957, 1.9879, 2.0651, 2.2697, 3.1008");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.077586, 0.098286, 0.15927, 0.40717, 1.6146", \
                  "0.0776, 0.098233, 0.15926, 0.40717, 1.6146", \
                  "0.077428, 0.098092, 0.15922, 0.40716, 1.6146", \
                  "0.077287, 0.098078, 0.1592, 0.40714, 1.6146", \
                  "0.077495, 0.098091, 0.15925, 0.40727, 1.6151");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("1.2501, 1.2756, 1.3487, 1.5721, 2.4352", \
                  "1.271, 1.2964, 1.3695, 1.593, 2.456", \
                  "1.3423, 1.3678, 1.4409, 1.6643, 2.5274", \
                  "1.5471, 1.5725, 1.6454, 1.8687, 2.7318", \
                  "1.955, 1.9803, 2.0532, 2.2763, 3.1393");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.055756, 0.07608, 0.13885, 0.38116, 1.4824", \
                  "0.055786, 0.076107, 0.13883, 0.38116, 1.4824", \
                  "0.055633, 0.075995, 0.13882, 0.38115, 1.4824", \
                  "0.055723, 0.076019, 0.13884, 0.38114, 1.4826", \
                  "0.05599, 0.076263, 0.13894, 0.38132, 1.4829");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.47463, 0.46557, 0.44648, 0.41368, 0.3673", \
                  "0.47428, 0.46522, 0.44612, 0.41333, 0.36696", \
                  "0.46966, 0.46058, 0.44151, 0.40875, 0.36265", \
                  "0.46221, 0.45317, 0.43408, 0.40134, 0.35573", \
                  "0.45801, 0.44892, 0.42982, 0.39703, 0.35208");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.38915, 0.38255, 0.36924, 0.35475, 0.34667", \
                  "0.38908, 0.38249, 0.36918, 0.35469, 0.34661", \
                  "0.38871, 0.38211, 0.3688, 0.35431, 0.34624", \
                  "0.39246, 0.38584, 0.37247, 0.35796, 0.3499", \
                  "0.40926, 0.40261, 0.38914, 0.37445, 0.36631");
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
          values ("1.3029, 1.3338, 1.4109, 1.6155, 2.4459", \
                  "1.3229, 1.3538, 1.431, 1.6355, 2.466", \
                  "1.3739, 1.4048, 1.4819, 1.6865, 2.5169", \
                  "1.4552, 1.4861, 1.5633, 1.7678, 2.5983", \
                  "1.5354, 1.5663, 1.6435, 1.848, 2.6787");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.077391, 0.098085, 0.15923, 0.40716, 1.6146", \
                  "0.077342, 0.098065, 0.15923, 0.40717, 1.6146", \
                  "0.077329, 0.098057, 0.15923, 0.40718, 1.6146", \
                  "0.077346, 0.09811, 0.15922, 0.40716, 1.6147", \
                  "0.077358, 0.098075, 0.15924, 0.40718, 1.6148");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("1.3579, 1.3833, 1.4564, 1.6798, 2.5429", \
                  "1.3775, 1.403, 1.476, 1.6994, 2.5625", \
                  "1.4482, 1.4736, 1.5467, 1.7701, 2.6332", \
                  "1.6177, 1.6432, 1.7162, 1.9397, 2.8028", \
                  "1.9833, 2.0087, 2.0818, 2.3052, 3.1683");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.055738, 0.076049, 0.13882, 0.38115, 1.4824", \
                  "0.055702, 0.076051, 0.13881, 0.38115, 1.4824", \
                  "0.055632, 0.075992, 0.13883, 0.38115, 1.4825", \
                  "0.055705, 0.07604, 0.13884, 0.38115, 1.4825", \
                  "0.055778, 0.076102, 0.13885, 0.38127, 1.4829");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.47968, 0.47061, 0.45155, 0.41876, 0.37239", \
                  "0.47949, 0.47042, 0.45137, 0.41857, 0.3722", \
                  "0.4791, 0.47003, 0.451, 0.41819, 0.37182", \
                  "0.47771, 0.46867, 0.44958, 0.4168, 0.37052", \
                  "0.47429, 0.46521, 0.44613, 0.41337, 0.36738");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.39369, 0.38708, 0.37375, 0.35926, 0.35119", \
                  "0.3935, 0.3869, 0.37356, 0.35907, 0.351", \
                  "0.39333, 0.38672, 0.37338, 0.35889, 0.35084", \
                  "0.39311, 0.3865, 0.37316, 0.35867, 0.35062", \
                  "0.39368, 0.38707, 0.37372, 0.35923, 0.35118");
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
      value : 22.109;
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
      capacitance : 0.0019806;
      rise_capacitance : 0.0019804;
      fall_capacitance : 0.0019807;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0022616;
      rise_capacitance : 0.0022612;
      fall_capacitance : 0.0022619;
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
          values ("0.1055, 0.12438, 0.18167, 0.40174, 1.3143", \
                  "0.1248, 0.14362, 0.20088, 0.42101, 1.3336", \
                  "0.19494, 0.21384, 0.27114, 0.49142, 1.4041", \
                  "0.36738, 0.39423, 0.45746, 0.67855, 1.5907", \
                  "0.70363, 0.75005, 0.84271, 1.0679, 1.9795");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.027121, 0.043197, 0.11312, 0.42327, 1.7233", \
                  "0.027104, 0.043219, 0.11314, 0.42327, 1.7233", \
                  "0.02838, 0.04387, 0.11327, 0.42326, 1.7233", \
                  "0.049109, 0.06214, 0.12133, 0.42479, 1.7234", \
                  "0.09618, 0.11441, 0.16233, 0.43214, 1.7279");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.078967, 0.097711, 0.16199, 0.41985, 1.4908", \
                  "0.09955, 0.11815, 0.18253, 0.44051, 1.5114", \
                  "0.16477, 0.18424, 0.24894, 0.50722, 1.5783", \
                  "0.2871, 0.31278, 0.38215, 0.64137, 1.7117", \
                  "0.44152, 0.48481, 0.57534, 0.83589, 1.9061");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.022848, 0.041655, 0.12251, 0.46729, 1.9048", \
                  "0.022864, 0.041714, 0.12251, 0.4673, 1.905", \
                  "0.02615, 0.043767, 0.12277, 0.46727, 1.905", \
                  "0.043821, 0.058963, 0.13012, 0.46923, 1.906", \
                  "0.088137, 0.10523, 0.16102, 0.4767, 1.9102");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0027417, 0.0028271, 0.0029368, 0.0029724, 0.0028218", \
                  "0.0026383, 0.0027167, 0.0028221, 0.002866, 0.0027173", \
                  "0.0025292, 0.0025853, 0.002685, 0.0027567, 0.0026272", \
                  "0.0025359, 0.0025679, 0.0026438, 0.0027287, 0.0026438", \
                  "0.0029485, 0.0029294, 0.0029739, 0.003049, 0.0030521");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.004705, 0.0048264, 0.0049288, 0.0049557, 0.0049605", \
                  "0.0045974, 0.0047008, 0.0048146, 0.0048571, 0.0048651", \
                  "0.004448, 0.004525, 0.0046492, 0.0047391, 0.0047682", \
                  "0.0044415, 0.0044863, 0.0045891, 0.0047114, 0.0047763", \
                  "0.0048551, 0.0048551, 0.0049101, 0.0050261, 0.0051271");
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
          values ("0.14362, 0.1625, 0.2198, 0.43979, 1.3523", \
                  "0.16328, 0.18214, 0.23943, 0.45942, 1.3719", \
                  "0.21366, 0.23251, 0.2898, 0.50982, 1.4223", \
                  "0.29715, 0.31617, 0.37358, 0.59346, 1.5059", \
                  "0.38408, 0.40475, 0.46369, 0.68396, 1.5961");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.027112, 0.043199, 0.11314, 0.42328, 1.7234", \
                  "0.027098, 0.043194, 0.11313, 0.42328, 1.7235", \
                  "0.027217, 0.043261, 0.11314, 0.42328, 1.7237", \
                  "0.027873, 0.043815, 0.11329, 0.42304, 1.7237", \
                  "0.032191, 0.047565, 0.11505, 0.4233, 1.7235");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.12067, 0.13962, 0.20423, 0.46237, 1.5335", \
                  "0.14334, 0.16229, 0.22691, 0.48504, 1.5562", \
                  "0.21345, 0.23235, 0.29702, 0.5552, 1.6263", \
                  "0.37129, 0.39036, 0.45518, 0.71335, 1.7845", \
                  "0.70136, 0.72247, 0.78881, 1.0473, 2.1182");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.023478, 0.042207, 0.1229, 0.46754, 1.9047", \
                  "0.023465, 0.04222, 0.1229, 0.46754, 1.9049", \
                  "0.023525, 0.042271, 0.12291, 0.46754, 1.905", \
                  "0.024524, 0.042922, 0.123, 0.46743, 1.9055", \
                  "0.030598, 0.047675, 0.12491, 0.4677, 1.9054");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0076441, 0.0077285, 0.0078413, 0.007853, 0.0076727", \
                  "0.0074883, 0.0075724, 0.0076825, 0.0076946, 0.0075173", \
                  "0.0073542, 0.0074347, 0.0075429, 0.0075602, 0.0073893", \
                  "0.0073849, 0.007456, 0.0075602, 0.0075915, 0.0074383", \
                  "0.0080196, 0.0080719, 0.0081776, 0.0082362, 0.0081135");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0056768, 0.0057887, 0.0058923, 0.0059201, 0.0059252", \
                  "0.0055144, 0.0056256, 0.0057303, 0.0057585, 0.0057639", \
                  "0.0053572, 0.0054609, 0.0055712, 0.0056056, 0.0056111", \
                  "0.0053549, 0.0054409, 0.0055604, 0.0056215, 0.0056344", \
                  "0.0059498, 0.0060142, 0.0061319, 0.0062304, 0.0062621");
        }
      }
    }
  }
}
