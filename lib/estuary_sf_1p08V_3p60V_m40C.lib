/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 */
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
    area : 58.0608;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 10.158;
    leakage_power () {
      value : 9.3618;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.79596;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 3.6223;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.1881;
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
      capacitance : 0.0076423;
      rise_capacitance : 0.0076466;
      fall_capacitance : 0.007638;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.5011 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2217;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.91941, 0.94082, 0.99543, 1.144, 1.7254", \
                  "0.93528, 0.95682, 1.0113, 1.1597, 1.7416", \
                  "0.99595, 1.0174, 1.0719, 1.2202, 1.802", \
                  "1.3471, 1.3687, 1.4231, 1.5715, 2.1535", \
                  "2.6848, 2.7062, 2.7609, 2.9096, 3.4919");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.061132, 0.076089, 0.1235, 0.31372, 1.158", \
                  "0.061115, 0.076061, 0.12347, 0.31374, 1.1579", \
                  "0.061128, 0.076077, 0.12348, 0.31369, 1.1576", \
                  "0.061103, 0.076071, 0.12347, 0.31371, 1.1576", \
                  "0.061111, 0.07604, 0.1235, 0.31371, 1.1576");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.98796, 1.0081, 1.0636, 1.2304, 1.8522", \
                  "0.97885, 0.99853, 1.054, 1.2207, 1.8424", \
                  "1.0069, 1.0264, 1.0815, 1.2479, 1.8696", \
                  "1.1249, 1.1445, 1.1995, 1.3657, 1.9874", \
                  "1.3118, 1.3313, 1.3863, 1.5524, 2.1736");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.049535, 0.065026, 0.11388, 0.30272, 1.1018", \
                  "0.049516, 0.06504, 0.11388, 0.30272, 1.1017", \
                  "0.049534, 0.065039, 0.11388, 0.30272, 1.1019", \
                  "0.049535, 0.065042, 0.11388, 0.30272, 1.1019", \
                  "0.050262, 0.0657, 0.11436, 0.30296, 1.1015");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("-0.00086674, -0.00086654, -0.00086625, -0.00086602, -0.00086656", \
                  "-0.00098844, -0.00098837, -0.00098801, -0.00098774, -0.00098817", \
                  "-0.0010977, -0.0010975, -0.0010967, -0.0010966, -0.0010971", \
                  "-0.0010578, -0.0010576, -0.001057, -0.0010566, -0.0010571", \
                  "-0.0004965, -0.00049639, -0.00049593, -0.0004959, -0.00049643");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.0093157, 0.0093187, 0.0093138, 0.0093203, 0.0093173", \
                  "0.0092161, 0.0092169, 0.0092167, 0.0092175, 0.0092167", \
                  "0.0091573, 0.0091575, 0.0091568, 0.0091579, 0.0091578", \
                  "0.0092522, 0.0092523, 0.009252, 0.0092524, 0.0092524", \
                  "0.0099205, 0.0099208, 0.0099207, 0.0099212, 0.0099209");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.40898, 0.4008, 0.38649, 0.36421, 0.33595", \
                  "0.40545, 0.39731, 0.38295, 0.36066, 0.33223", \
                  "0.3954, 0.38724, 0.37287, 0.35055, 0.32257", \
                  "0.41191, 0.40378, 0.3894, 0.36711, 0.33941", \
                  "0.5161, 0.50792, 0.49363, 0.47146, 0.44399");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.35064, 0.34458, 0.33392, 0.3235, 0.31835", \
                  "0.34103, 0.33482, 0.32415, 0.31368, 0.30855", \
                  "0.33007, 0.32379, 0.313, 0.30243, 0.29725", \
                  "0.33032, 0.32405, 0.31324, 0.30263, 0.29738", \
                  "0.34107, 0.3347, 0.32363, 0.31254, 0.30693");
        }
      }
    }
  }
  cell (LSDN_X1) {
    area : 58.0608;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 0.13032;
    leakage_power () {
      value : 0.049989;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.015088;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0.0012192;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.1291;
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
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0021595;
      rise_capacitance : 0.0021599;
      fall_capacitance : 0.0021591;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.5 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.04205;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.29764, 0.35776, 0.49992, 0.83546, 1.656", \
                  "0.30737, 0.36705, 0.50847, 0.84396, 1.6651", \
                  "0.3384, 0.39598, 0.5348, 0.87054, 1.6952", \
                  "0.39172, 0.44912, 0.58787, 0.92252, 1.7494", \
                  "0.4231, 0.49877, 0.66875, 1.0377, 1.8744");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.12377, 0.18568, 0.3433, 0.74434, 1.7656", \
                  "0.12377, 0.18565, 0.34327, 0.74441, 1.7659", \
                  "0.12375, 0.18568, 0.34324, 0.7442, 1.7656", \
                  "0.12924, 0.19106, 0.34796, 0.74584, 1.7656", \
                  "0.17866, 0.25151, 0.41786, 0.79804, 1.7804");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.13126, 0.14285, 0.16672, 0.21564, 0.32063", \
                  "0.14215, 0.15387, 0.17797, 0.22705, 0.33211", \
                  "0.1913, 0.20377, 0.22885, 0.27878, 0.38426", \
                  "0.32062, 0.3367, 0.36776, 0.4253, 0.5371", \
                  "0.65088, 0.67526, 0.72072, 0.79934, 0.93624");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.035056, 0.047279, 0.074524, 0.13613, 0.28878", \
                  "0.035431, 0.047579, 0.074677, 0.13616, 0.28883", \
                  "0.038253, 0.049963, 0.07641, 0.13708, 0.28928", \
                  "0.04939, 0.062497, 0.090405, 0.15046, 0.29739", \
                  "0.07613, 0.092753, 0.12623, 0.19205, 0.33526");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.013391, 0.013594, 0.013918, 0.014257, 0.014476", \
                  "0.013386, 0.013582, 0.013891, 0.014228, 0.01446", \
                  "0.013274, 0.01343, 0.013689, 0.014029, 0.014329", \
                  "0.013103, 0.013221, 0.013424, 0.013724, 0.014065", \
                  "0.01296, 0.013044, 0.013198, 0.013438, 0.013739");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0096435, -0.0096189, -0.0096167, -0.0096242, -0.0096295", \
                  "-0.0097261, -0.0096877, -0.0096588, -0.0096434, -0.0096374", \
                  "-0.0098712, -0.0098166, -0.0097497, -0.0096896, -0.0096553", \
                  "-0.010017, -0.0099628, -0.0098867, -0.0097924, -0.0097109", \
                  "-0.010134, -0.010088, -0.010018, -0.0099301, -0.0098187");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0035992, -0.0035979, -0.0035956, -0.0035934, -0.0035922", \
                  "-0.0033442, -0.0033455, -0.0033468, -0.0033469, -0.0033465", \
                  "0.00067463, 0.00067287, 0.00066928, 0.0006653, 0.00066306", \
                  "0.023026, 0.023024, 0.023021, 0.023016, 0.023011", \
                  "0.11364, 0.11364, 0.11364, 0.11365, 0.11364");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.077702, 0.077752, 0.077812, 0.077813, 0.077791", \
                  "0.077282, 0.077305, 0.077341, 0.077327, 0.077296", \
                  "0.081573, 0.081576, 0.081573, 0.081519, 0.081459", \
                  "0.10448, 0.10447, 0.10448, 0.10445, 0.10438", \
                  "0.19465, 0.19463, 0.19463, 0.19464, 0.19457");
        }
      }
    }
  }
  cell (LSUP_ISO0_X1) {
    area : 68.9472;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    is_isolation_cell : true;
    cell_leakage_power : 26.764;
    leakage_power () {
      value : 22.723;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.79501;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 20.079;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.79496;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 26.602;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.16212;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 14.906;
      when : "A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.79511;
      when : "A&ISO";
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
      isolation_cell_data_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0020536;
      rise_capacitance : 0.002055;
      fall_capacitance : 0.0020522;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0023186;
      rise_capacitance : 0.0023196;
      fall_capacitance : 0.0023177;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of ISO-Y is 2.4979 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.2214;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("1.282, 1.3068, 1.3674, 1.5211, 2.094", \
                  "1.3009, 1.3257, 1.3862, 1.54, 2.113", \
                  "1.3523, 1.3771, 1.4377, 1.5914, 2.1645", \
                  "1.5294, 1.5541, 1.6146, 1.7684, 2.3419", \
                  "1.9313, 1.9559, 2.0165, 2.1702, 2.7437");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.076174, 0.092405, 0.14098, 0.32212, 1.1564", \
                  "0.07621, 0.092388, 0.14101, 0.32219, 1.1565", \
                  "0.076209, 0.092427, 0.14095, 0.32229, 1.1565", \
                  "0.076148, 0.092414, 0.14095, 0.32214, 1.1559", \
                  "0.076146, 0.092436, 0.14101, 0.32205, 1.1566");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("1.248, 1.2693, 1.3286, 1.5017, 2.1226", \
                  "1.2685, 1.2897, 1.349, 1.522, 2.143", \
                  "1.3371, 1.3583, 1.4176, 1.5906, 2.2115", \
                  "1.5286, 1.5496, 1.6087, 1.7814, 2.4023", \
                  "1.9194, 1.9404, 1.9992, 2.1717, 2.7923");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.05607, 0.07287, 0.1243, 0.31129, 1.1021", \
                  "0.056066, 0.072901, 0.1243, 0.31129, 1.1021", \
                  "0.056069, 0.072878, 0.1243, 0.31129, 1.1021", \
                  "0.056069, 0.072869, 0.12432, 0.31129, 1.1021", \
                  "0.056274, 0.073123, 0.12443, 0.31129, 1.102");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.0075702, 0.0075711, 0.0075717, 0.0075724, 0.0075714", \
                  "0.0075042, 0.007505, 0.0075056, 0.0075062, 0.0075052", \
                  "0.0073854, 0.0073864, 0.0073869, 0.0073876, 0.0073865", \
                  "0.0073315, 0.0073318, 0.0073321, 0.0073327, 0.0073318", \
                  "0.0076729, 0.0076731, 0.0076735, 0.007674, 0.0076726");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.011171, 0.011175, 0.011175, 0.011171, 0.011173", \
                  "0.011073, 0.011073, 0.011074, 0.011073, 0.011074", \
                  "0.010889, 0.01089, 0.010889, 0.010889, 0.01089", \
                  "0.010822, 0.010822, 0.010822, 0.010822, 0.010823", \
                  "0.011197, 0.011198, 0.011198, 0.011198, 0.011198");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.46244, 0.45309, 0.43426, 0.40589, 0.36516", \
                  "0.46199, 0.45264, 0.4338, 0.40544, 0.36473", \
                  "0.4555, 0.44614, 0.42731, 0.39893, 0.35846", \
                  "0.44606, 0.43667, 0.41783, 0.38949, 0.34954", \
                  "0.44003, 0.43065, 0.41182, 0.38348, 0.34373");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.36332, 0.35657, 0.34385, 0.33052, 0.32295", \
                  "0.36326, 0.3565, 0.34378, 0.33045, 0.32288", \
                  "0.36247, 0.3557, 0.34298, 0.32963, 0.32204", \
                  "0.36411, 0.3573, 0.3445, 0.33109, 0.3235", \
                  "0.37928, 0.37243, 0.35949, 0.34586, 0.3381");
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
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("1.3155, 1.3403, 1.4009, 1.5546, 2.1275", \
                  "1.3356, 1.3604, 1.421, 1.5747, 2.1476", \
                  "1.3837, 1.4085, 1.4691, 1.6228, 2.1958", \
                  "1.4567, 1.4814, 1.542, 1.6957, 2.2686", \
                  "1.5152, 1.54, 1.6006, 1.7543, 2.3268");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.076191, 0.092395, 0.14101, 0.32227, 1.156", \
                  "0.076202, 0.092396, 0.14101, 0.3221, 1.156", \
                  "0.07621, 0.092445, 0.141, 0.32215, 1.1565", \
                  "0.07621, 0.092423, 0.14101, 0.3222, 1.1559", \
                  "0.076152, 0.092444, 0.141, 0.32227, 1.156");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("1.3288, 1.35, 1.4093, 1.5823, 2.2032", \
                  "1.3483, 1.3694, 1.4288, 1.6017, 2.2226", \
                  "1.4183, 1.4395, 1.4988, 1.6717, 2.2926", \
                  "1.5814, 1.6025, 1.6618, 1.8348, 2.4557", \
                  "1.9228, 1.944, 2.0032, 2.1761, 2.7968");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.056064, 0.072884, 0.1243, 0.31129, 1.1021", \
                  "0.056074, 0.072895, 0.1243, 0.31129, 1.1021", \
                  "0.056065, 0.072887, 0.1243, 0.31129, 1.1021", \
                  "0.056033, 0.072885, 0.1243, 0.31129, 1.1021", \
                  "0.056067, 0.072934, 0.12432, 0.31122, 1.102");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.012043, 0.012044, 0.012049, 0.012045, 0.012048", \
                  "0.011893, 0.011894, 0.011896, 0.011895, 0.011895", \
                  "0.011771, 0.011772, 0.011773, 0.011773, 0.011772", \
                  "0.011827, 0.011828, 0.011829, 0.011829, 0.011828", \
                  "0.012459, 0.012459, 0.012459, 0.01246, 0.012459");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.011815, 0.011815, 0.011815, 0.011815, 0.011815", \
                  "0.011673, 0.011673, 0.011673, 0.011673, 0.011674", \
                  "0.011559, 0.011559, 0.011559, 0.011559, 0.011559", \
                  "0.011585, 0.011585, 0.011585, 0.011586, 0.011586", \
                  "0.012154, 0.012154, 0.012154, 0.012154, 0.012155");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.46221, 0.45287, 0.43403, 0.40566, 0.36508", \
                  "0.4622, 0.45285, 0.43401, 0.40565, 0.36508", \
                  "0.46172, 0.45237, 0.43353, 0.40517, 0.36447", \
                  "0.45999, 0.45063, 0.43179, 0.40342, 0.36288", \
                  "0.45482, 0.44547, 0.42664, 0.39838, 0.35745");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.36381, 0.35704, 0.34432, 0.33096, 0.32337", \
                  "0.36381, 0.35704, 0.34432, 0.33096, 0.32338", \
                  "0.36379, 0.35702, 0.3443, 0.33093, 0.32334", \
                  "0.36365, 0.35687, 0.34414, 0.3308, 0.3232", \
                  "0.36291, 0.35613, 0.34338, 0.33, 0.3224");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 21.245;
    leakage_power () {
      value : 17.791;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 18.034;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 21.245;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.865;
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
      capacitance : 0.0017493;
      rise_capacitance : 0.001751;
      fall_capacitance : 0.0017475;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0018236;
      rise_capacitance : 0.0018235;
      fall_capacitance : 0.0018237;
    }
    pin (Y) {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* max_capacitance: fall_transition of A-Y is 2.4987 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.1927;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.099941, 0.11854, 0.17208, 0.35988, 1.0575", \
                  "0.1192, 0.13772, 0.19127, 0.37913, 1.0768", \
                  "0.18941, 0.20812, 0.26176, 0.44974, 1.1474", \
                  "0.35859, 0.38466, 0.44306, 0.63147, 1.3284", \
                  "0.69745, 0.74189, 0.8254, 1.0165, 1.7121");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.027603, 0.044767, 0.11216, 0.37675, 1.3671", \
                  "0.027631, 0.044802, 0.11216, 0.37674, 1.3679", \
                  "0.029497, 0.045693, 0.11232, 0.37674, 1.3673", \
                  "0.050955, 0.06403, 0.12036, 0.37846, 1.3676", \
                  "0.099626, 0.11653, 0.16034, 0.38683, 1.3712");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.071366, 0.094939, 0.17544, 0.47135, 1.5727", \
                  "0.091877, 0.11533, 0.19612, 0.49221, 1.5936", \
                  "0.15004, 0.17414, 0.25517, 0.55155, 1.6532", \
                  "0.25036, 0.2783, 0.36045, 0.65695, 1.7579", \
                  "0.35705, 0.40023, 0.49326, 0.78718, 1.888");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.027309, 0.05534, 0.16224, 0.5629, 2.0553", \
                  "0.02738, 0.055377, 0.16225, 0.5629, 2.0562", \
                  "0.030768, 0.057262, 0.16249, 0.56302, 2.0562", \
                  "0.04651, 0.068435, 0.16711, 0.5645, 2.0563", \
                  "0.090539, 0.11011, 0.1874, 0.57014, 2.0587");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.002029, 0.0021, 0.0021515, 0.0021312, 0.0019693", \
                  "0.0019464, 0.0020086, 0.0020634, 0.002048, 0.001904", \
                  "0.0018656, 0.0019159, 0.0019763, 0.0019839, 0.0018585", \
                  "0.0018823, 0.001914, 0.0019785, 0.0019913, 0.0018792", \
                  "0.0022275, 0.002232, 0.0022606, 0.0023001, 0.0021671");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.003508, 0.0035949, 0.0036556, 0.0036678, 0.0036696", \
                  "0.0034048, 0.0034864, 0.003566, 0.0035963, 0.0036039", \
                  "0.0032895, 0.0033557, 0.0034503, 0.0035174, 0.0035411", \
                  "0.0032904, 0.0033358, 0.00342, 0.0035133, 0.0035654", \
                  "0.0036395, 0.0036569, 0.0037132, 0.0038065, 0.0038869");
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
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.13524, 0.15384, 0.20738, 0.39518, 1.0928", \
                  "0.15522, 0.1738, 0.22734, 0.41511, 1.1126", \
                  "0.20578, 0.22437, 0.27789, 0.46569, 1.1633", \
                  "0.28673, 0.30543, 0.35913, 0.54699, 1.2443", \
                  "0.35892, 0.3789, 0.43354, 0.62147, 1.319");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.027601, 0.044762, 0.11212, 0.37657, 1.3671", \
                  "0.027604, 0.04478, 0.11216, 0.37675, 1.3686", \
                  "0.027729, 0.044851, 0.11215, 0.37676, 1.3686", \
                  "0.028258, 0.045266, 0.11229, 0.37668, 1.3682", \
                  "0.032176, 0.04836, 0.11356, 0.37676, 1.3673");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.11958, 0.14329, 0.22417, 0.52004, 1.6211", \
                  "0.1421, 0.16579, 0.2467, 0.54278, 1.6434", \
                  "0.21711, 0.24076, 0.32169, 0.61786, 1.7183", \
                  "0.39095, 0.41472, 0.49585, 0.79212, 1.8926", \
                  "0.75495, 0.7799, 0.86148, 1.1578, 2.2583");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.027856, 0.055761, 0.16257, 0.5632, 2.056", \
                  "0.027858, 0.055777, 0.16259, 0.56316, 2.0562", \
                  "0.027911, 0.055796, 0.16259, 0.5631, 2.0564", \
                  "0.029025, 0.056365, 0.1627, 0.56321, 2.0564", \
                  "0.034534, 0.059949, 0.1638, 0.56331, 2.0557");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0056392, 0.0057068, 0.0057545, 0.0057251, 0.0055812", \
                  "0.0055288, 0.0055964, 0.0056469, 0.0056235, 0.0054857", \
                  "0.0054371, 0.0055037, 0.0055567, 0.0055363, 0.0053992", \
                  "0.0054565, 0.0055169, 0.005577, 0.0055543, 0.0054029", \
                  "0.0058542, 0.0059058, 0.0059696, 0.0059731, 0.0058255");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.004126, 0.0042116, 0.0042802, 0.0043015, 0.0043062", \
                  "0.0040033, 0.0040879, 0.0041566, 0.0041787, 0.0041836", \
                  "0.0038925, 0.003972, 0.0040473, 0.0040762, 0.0040827", \
                  "0.0038759, 0.0039453, 0.0040327, 0.0040838, 0.0040993", \
                  "0.0042438, 0.0043012, 0.0043904, 0.0044669, 0.004499");
        }
      }
    }
  }
  cell (LSDN_CC_X1) {
    area : 54.432;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 7.2436;
    leakage_power () {
      value : 7.2287;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.014888;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 6.8453;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.1291;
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
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0033286;
      rise_capacitance : 0.0033291;
      fall_capacitance : 0.003328;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* max_capacitance: rise_transition of A-Y is 2.5007 at slow_1p08V_3p00V_125C, max_transition 2.5074 */
      max_capacitance : 0.1087;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.12892, 0.1663, 0.24743, 0.49234, 1.2825", \
                  "0.13801, 0.17517, 0.25653, 0.50153, 1.2923", \
                  "0.1809, 0.21632, 0.29747, 0.5428, 1.3337", \
                  "0.32649, 0.36145, 0.4431, 0.68995, 1.4813", \
                  "0.65248, 0.6883, 0.76975, 1.0152, 1.8077");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.068434, 0.082608, 0.17201, 0.50991, 1.6161", \
                  "0.066812, 0.081865, 0.17185, 0.50966, 1.6152", \
                  "0.066505, 0.080474, 0.17151, 0.50962, 1.6158", \
                  "0.068032, 0.083093, 0.17378, 0.51128, 1.6154", \
                  "0.073139, 0.08548, 0.17409, 0.51171, 1.6174");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.32156, 0.35181, 0.44202, 0.72738, 1.6464", \
                  "0.30258, 0.33273, 0.42269, 0.70789, 1.627", \
                  "0.34291, 0.37304, 0.46284, 0.74795, 1.6672", \
                  "0.4517, 0.48185, 0.57179, 0.857, 1.7762", \
                  "0.84304, 0.87885, 0.98087, 1.2769, 2.196");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.036796, 0.071141, 0.18772, 0.56943, 1.8029", \
                  "0.036806, 0.071137, 0.18772, 0.56945, 1.8029", \
                  "0.036808, 0.071142, 0.18769, 0.56926, 1.8029", \
                  "0.037033, 0.071438, 0.18808, 0.5692, 1.8033", \
                  "0.045115, 0.083978, 0.20689, 0.57854, 1.8025");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.016304, 0.016226, 0.016184, 0.016151, 0.01609", \
                  "0.016607, 0.016547, 0.016526, 0.016505, 0.01645", \
                  "0.019819, 0.01975, 0.01974, 0.019738, 0.019696", \
                  "0.034713, 0.034604, 0.03456, 0.034554, 0.034537", \
                  "0.074996, 0.074897, 0.074829, 0.074808, 0.074709");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.0163, 0.01636, 0.016447, 0.0165, 0.016486", \
                  "0.012482, 0.012531, 0.012596, 0.012626, 0.012621", \
                  "0.011461, 0.01151, 0.011567, 0.011591, 0.011589", \
                  "0.0092807, 0.0093228, 0.0093704, 0.0093943, 0.0094011", \
                  "0.01499, 0.015026, 0.015072, 0.015107, 0.01512");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("-0.0036565, -0.0036565, -0.0036565, -0.0036565, -0.0036565", \
                  "-0.0031584, -0.0031584, -0.0031585, -0.0031586, -0.0031586", \
                  "0.0024085, 0.0024083, 0.002408, 0.0024081, 0.0024083", \
                  "0.027912, 0.027912, 0.027911, 0.027911, 0.027911", \
                  "0.12212, 0.12212, 0.12211, 0.12212, 0.12212");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.040986, 0.040979, 0.040983, 0.040992, 0.040981", \
                  "0.041246, 0.041244, 0.041245, 0.041245, 0.041245", \
                  "0.047229, 0.047228, 0.047227, 0.047226, 0.047227", \
                  "0.072552, 0.072555, 0.072551, 0.072548, 0.072549", \
                  "0.16621, 0.1662, 0.1662, 0.16621, 0.1662");
        }
      }
    }
  }
}
