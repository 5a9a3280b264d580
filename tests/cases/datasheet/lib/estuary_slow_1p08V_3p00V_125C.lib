/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
/* cut down to LSUP_X1 and ISO_AND_X1 for the datasheet tests */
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
  default_max_transition : 2.5074;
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
    area : 58.0608;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 436.57;
    leakage_power () {
      value : 77.579;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 165.82;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 336.59;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 99.982;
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
      capacitance : 0.006966;
      rise_capacitance : 0.0069704;
      fall_capacitance : 0.0069616;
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
          values ("0.8178, 0.8696, 0.99721, 1.3233, 2.5751", \
                  "0.83743, 0.88919, 1.0167, 1.3429, 2.5953", \
                  "0.90673, 0.95825, 1.0854, 1.4118, 2.6647", \
                  "1.2227, 1.2739, 1.4006, 1.7274, 2.9809", \
                  "2.4545, 2.505, 2.6307, 2.9573, 4.2109");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.15751, 0.19104, 0.28488, 0.68203, 2.4991", \
                  "0.15694, 0.19057, 0.2845, 0.68177, 2.4986", \
                  "0.15489, 0.18863, 0.28287, 0.68134, 2.4992", \
                  "0.15281, 0.18642, 0.28119, 0.68118, 2.4993", \
                  "0.14756, 0.18133, 0.27705, 0.68034, 2.4994");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.9826, 1.0232, 1.1333, 1.4223, 2.355", \
                  "0.99321, 1.0338, 1.1439, 1.4329, 2.3657", \
                  "1.0425, 1.083, 1.193, 1.4819, 2.4147", \
                  "1.1778, 1.2183, 1.3282, 1.617, 2.5496", \
                  "1.4294, 1.47, 1.58, 1.8693, 2.8025");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.098456, 0.12974, 0.21915, 0.51329, 1.7272", \
                  "0.098459, 0.12974, 0.21915, 0.51324, 1.7272", \
                  "0.098449, 0.12976, 0.21916, 0.5133, 1.7271", \
                  "0.0984, 0.12987, 0.21918, 0.51336, 1.7272", \
                  "0.098765, 0.13019, 0.2197, 0.51397, 1.7272");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("-0.0012247, -0.0012245, -0.0012243, -0.001224, -0.0012243", \
                  "-0.0013192, -0.0013191, -0.0013188, -0.0013184, -0.0013187", \
                  "-0.0013793, -0.0013794, -0.001379, -0.0013788, -0.0013791", \
                  "-0.0011165, -0.0011165, -0.0011162, -0.0011159, -0.0011164", \
                  "0.00045658, 0.00045631, 0.00045648, 0.00045657, 0.00045629");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.0086847, 0.0086886, 0.0086835, 0.0086863, 0.0086866", \
                  "0.0085886, 0.0085903, 0.0085882, 0.0085885, 0.0085888", \
                  "0.0085721, 0.0085719, 0.0085717, 0.0085717, 0.0085718", \
                  "0.0088831, 0.0088836, 0.0088833, 0.0088833, 0.0088832", \
                  "0.010504, 0.010504, 0.010504, 0.010504, 0.010504");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.19286, 0.18745, 0.17763, 0.16413, 0.15405", \
                  "0.19163, 0.18624, 0.17646, 0.16306, 0.15313", \
                  "0.18752, 0.18221, 0.17259, 0.1596, 0.15011", \
                  "0.19026, 0.18502, 0.17559, 0.16294, 0.15386", \
                  "0.22789, 0.22284, 0.21383, 0.20143, 0.19191");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003843, 0.01477, 0.05675, 0.2181");
          values ("0.15234, 0.14935, 0.14421, 0.14003, 0.1377", \
                  "0.15078, 0.14778, 0.14265, 0.13847, 0.13614", \
                  "0.14802, 0.145, 0.13985, 0.13564, 0.13331", \
                  "0.14727, 0.14425, 0.13909, 0.13484, 0.1325", \
                  "0.15083, 0.14779, 0.14256, 0.1382, 0.13582");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 727.35;
    leakage_power () {
      value : 474.97;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 694.6;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 564.74;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 727.35;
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
      capacitance : 0.0018514;
      rise_capacitance : 0.0018528;
      fall_capacitance : 0.00185;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002239;
      rise_capacitance : 0.0022387;
      fall_capacitance : 0.0022393;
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
          values ("0.10717, 0.13157, 0.21271, 0.5321, 1.8437", \
                  "0.12429, 0.14858, 0.22972, 0.5493, 1.8606", \
                  "0.18475, 0.20927, 0.2904, 0.61025, 1.9214", \
                  "0.31016, 0.3417, 0.42656, 0.74664, 2.0579", \
                  "0.51112, 0.56108, 0.6692, 0.98881, 2.2993");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.034022, 0.058591, 0.16517, 0.62014, 2.4961", \
                  "0.034037, 0.058623, 0.16514, 0.61996, 2.4954", \
                  "0.036816, 0.060002, 0.16538, 0.62002, 2.4968", \
                  "0.059472, 0.078285, 0.17241, 0.62153, 2.4954", \
                  "0.10934, 0.13255, 0.20607, 0.62832, 2.4981");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.089239, 0.11144, 0.18679, 0.48611, 1.7156", \
                  "0.10891, 0.131, 0.20649, 0.50579, 1.7348", \
                  "0.17353, 0.19621, 0.27192, 0.57163, 1.8012", \
                  "0.29798, 0.32738, 0.40768, 0.70718, 1.9356", \
                  "0.485, 0.53089, 0.63255, 0.93343, 2.1601");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.028883, 0.051232, 0.14662, 0.5499, 2.2128", \
                  "0.028943, 0.051282, 0.14663, 0.54995, 2.2122", \
                  "0.032602, 0.053265, 0.14681, 0.54989, 2.2127", \
                  "0.054549, 0.072056, 0.1551, 0.55135, 2.2122", \
                  "0.10368, 0.12391, 0.1901, 0.56015, 2.2147");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.002461, 0.0025556, 0.0026504, 0.0026434, 0.0024856", \
                  "0.0023867, 0.0024705, 0.0025655, 0.0025687, 0.0023939", \
                  "0.0023246, 0.0023822, 0.0024755, 0.0025112, 0.0023626", \
                  "0.0025308, 0.0025453, 0.0026117, 0.0026519, 0.0025349", \
                  "0.0037122, 0.0036379, 0.0036191, 0.0036517, 0.0035153");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0040865, 0.0042012, 0.00429, 0.0043112, 0.0043142", \
                  "0.0039922, 0.0040928, 0.0041919, 0.0042249, 0.0042325", \
                  "0.0038942, 0.003968, 0.0040845, 0.0041588, 0.0041818", \
                  "0.0040768, 0.0041023, 0.0041904, 0.0042944, 0.0043441", \
                  "0.0052298, 0.0051587, 0.0051568, 0.0052375, 0.0053119");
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
          values ("0.15396, 0.17835, 0.25945, 0.57881, 1.8899", \
                  "0.17334, 0.19771, 0.27881, 0.59824, 1.9096", \
                  "0.22735, 0.25169, 0.33281, 0.65234, 1.9636", \
                  "0.31948, 0.34393, 0.42518, 0.74469, 2.0561", \
                  "0.45259, 0.47836, 0.56045, 0.88022, 2.1912");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.034049, 0.058596, 0.16522, 0.62012, 2.4967", \
                  "0.034053, 0.058605, 0.16522, 0.61995, 2.495", \
                  "0.034127, 0.058642, 0.16509, 0.62011, 2.495", \
                  "0.034873, 0.05921, 0.1653, 0.6201, 2.4971", \
                  "0.039223, 0.062486, 0.16635, 0.61998, 2.4968");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.13344, 0.15598, 0.23194, 0.53173, 1.7608", \
                  "0.1534, 0.17593, 0.2519, 0.55158, 1.7808", \
                  "0.21161, 0.23411, 0.3101, 0.60995, 1.8392", \
                  "0.32352, 0.34614, 0.42233, 0.72222, 1.9516", \
                  "0.52355, 0.54756, 0.62453, 0.92456, 2.1532");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.02988, 0.052143, 0.14731, 0.55041, 2.2125", \
                  "0.029885, 0.05215, 0.14731, 0.55039, 2.2125", \
                  "0.029997, 0.052227, 0.14727, 0.55038, 2.2127", \
                  "0.030882, 0.052835, 0.14748, 0.55036, 2.2127", \
                  "0.036526, 0.05683, 0.14861, 0.55053, 2.2118");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0065685, 0.0066677, 0.0067576, 0.0067505, 0.0065767", \
                  "0.0064506, 0.0065412, 0.0066353, 0.0066236, 0.006451", \
                  "0.0064101, 0.0064974, 0.0065928, 0.0065907, 0.0064119", \
                  "0.0067286, 0.0068054, 0.0069066, 0.0069068, 0.0067524", \
                  "0.0084377, 0.0084961, 0.0085907, 0.0086297, 0.008451");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004116, 0.01694, 0.06975, 0.2871");
          values ("0.0049556, 0.005059, 0.0051528, 0.005185, 0.0051926", \
                  "0.0048106, 0.0049129, 0.005007, 0.00504, 0.0050475", \
                  "0.0047432, 0.0048395, 0.0049393, 0.0049777, 0.0049865", \
                  "0.005065, 0.0051477, 0.0052562, 0.0053128, 0.0053281", \
                  "0.0068463, 0.0069058, 0.007014, 0.007098, 0.0071276");
        }
      }
    }
  }
}
