/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 */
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
    cell_leakage_power : 42.689;
    leakage_power () {
      value : 24.109;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.7306;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 41.324;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.3653;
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
      capacitance : 0.0077471;
      rise_capacitance : 0.0077519;
      fall_capacitance : 0.0077423;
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
          values ("0.28049, 0.3065, 0.37317, 0.57662, 1.3803", \
                  "0.30255, 0.32853, 0.39508, 0.5986, 1.4026", \
                  "0.38747, 0.41327, 0.47955, 0.68313, 1.4872", \
                  "0.72373, 0.74905, 0.81443, 1.0173, 1.821", \
                  "1.8589, 1.8841, 1.9486, 2.1465, 2.9432");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.070138, 0.08828, 0.14481, 0.41868, 1.5675", \
                  "0.069856, 0.087928, 0.1446, 0.41866, 1.5667", \
                  "0.068757, 0.086872, 0.14382, 0.41864, 1.5672", \
                  "0.066092, 0.084288, 0.14228, 0.41889, 1.5665", \
                  "0.07066, 0.088233, 0.14562, 0.41918, 1.5671");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.42902, 0.45351, 0.52139, 0.70987, 1.3691", \
                  "0.44158, 0.46598, 0.53378, 0.72224, 1.3815", \
                  "0.4907, 0.51507, 0.58277, 0.77113, 1.4304", \
                  "0.59277, 0.61721, 0.68495, 0.87326, 1.5325", \
                  "0.77403, 0.79843, 0.86618, 1.0547, 1.7145");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.058302, 0.077216, 0.13382, 0.33789, 1.1996", \
                  "0.058277, 0.077233, 0.13381, 0.33789, 1.1999", \
                  "0.058289, 0.077241, 0.13384, 0.33787, 1.1999", \
                  "0.058618, 0.077537, 0.13407, 0.33793, 1.1997", \
                  "0.058538, 0.077485, 0.13417, 0.33823, 1.2003");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("-0.00083567, -0.00083582, -0.00083495, -0.00083499, -0.00083531", \
                  "-0.00096834, -0.00096857, -0.00096759, -0.0009676, -0.0009679", \
                  "-0.00093991, -0.00093998, -0.00093923, -0.00093943, -0.00093969", \
                  "-6.3701e-05, -6.3779e-05, -6.2799e-05, -6.3293e-05, -6.3968e-05", \
                  "0.0042618, 0.0042628, 0.0042625, 0.0042622, 0.0042621");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.011271, 0.01127, 0.011274, 0.011273, 0.011269", \
                  "0.011165, 0.011166, 0.011166, 0.011166, 0.011166", \
                  "0.011302, 0.011303, 0.011303, 0.011302, 0.011303", \
                  "0.012347, 0.012347, 0.012347, 0.012347, 0.012347", \
                  "0.016903, 0.016903, 0.016903, 0.016903, 0.016903");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.16307, 0.15726, 0.14905, 0.14161, 0.13798", \
                  "0.16217, 0.15641, 0.14826, 0.14091, 0.13736", \
                  "0.16305, 0.15742, 0.14947, 0.14227, 0.13899", \
                  "0.18935, 0.18404, 0.17633, 0.16828, 0.16432", \
                  "0.29995, 0.29436, 0.28491, 0.27114, 0.25962");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.1479, 0.14353, 0.13716, 0.13309, 0.13089", \
                  "0.14505, 0.14065, 0.13422, 0.13012, 0.12796", \
                  "0.14314, 0.13872, 0.13224, 0.12807, 0.12592", \
                  "0.14574, 0.14129, 0.13471, 0.13038, 0.12822", \
                  "0.15613, 0.15168, 0.14504, 0.14065, 0.13852");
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
    cell_leakage_power : 0.28304;
    leakage_power () {
      value : 0.034884;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.15223;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0.016595;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.26645;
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
      capacitance : 0.0021525;
      rise_capacitance : 0.0021528;
      fall_capacitance : 0.0021521;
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
          values ("0.27193, 0.32153, 0.43681, 0.70954, 1.3821", \
                  "0.28263, 0.33189, 0.44681, 0.7197, 1.3925", \
                  "0.31713, 0.3648, 0.47843, 0.75234, 1.4281", \
                  "0.36938, 0.41728, 0.5315, 0.80691, 1.4852", \
                  "0.34422, 0.40303, 0.53765, 0.84099, 1.5351");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.10691, 0.1585, 0.29034, 0.6257, 1.4798", \
                  "0.10691, 0.15847, 0.29032, 0.62571, 1.4795", \
                  "0.10702, 0.1586, 0.29031, 0.62584, 1.4798", \
                  "0.11276, 0.164, 0.29567, 0.62831, 1.4799", \
                  "0.14445, 0.20306, 0.34408, 0.67527, 1.4998");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.17777, 0.1937, 0.22545, 0.28889, 0.4233", \
                  "0.18851, 0.20443, 0.23631, 0.29989, 0.43438", \
                  "0.24011, 0.25629, 0.28872, 0.35289, 0.48758", \
                  "0.39192, 0.41196, 0.45043, 0.52162, 0.66179", \
                  "0.7859, 0.81535, 0.86954, 0.96241, 1.1253");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.04778, 0.063057, 0.097787, 0.17587, 0.36873", \
                  "0.048036, 0.063429, 0.097849, 0.17586, 0.36864", \
                  "0.049523, 0.064663, 0.098652, 0.17637, 0.36851", \
                  "0.062666, 0.078603, 0.1129, 0.1885, 0.37554", \
                  "0.094396, 0.11366, 0.15261, 0.23117, 0.40985");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.013648, 0.013893, 0.014235, 0.014543, 0.014721", \
                  "0.01364, 0.013876, 0.014207, 0.01452, 0.014707", \
                  "0.013514, 0.013703, 0.013995, 0.01434, 0.014603", \
                  "0.013319, 0.013461, 0.013695, 0.014026, 0.014367", \
                  "0.013151, 0.013253, 0.013433, 0.013715, 0.014015");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0092141, -0.0091281, -0.0090671, -0.0090456, -0.0090387", \
                  "-0.0092572, -0.0091725, -0.0090993, -0.0090577, -0.0090398", \
                  "-0.0094245, -0.0093357, -0.009225, -0.009127, -0.0090713", \
                  "-0.009602, -0.009522, -0.0094088, -0.0092697, -0.0091511", \
                  "-0.0097493, -0.009684, -0.0095844, -0.0094534, -0.0092969");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0028153, -0.002814, -0.0028122, -0.0028107, -0.0028099", \
                  "-0.0027788, -0.0027795, -0.0027796, -0.0027794, -0.0027788", \
                  "-0.00085959, -0.00086149, -0.0008642, -0.00086598, -0.00086884", \
                  "0.011233, 0.011233, 0.01123, 0.011225, 0.011223", \
                  "0.063202, 0.063202, 0.063202, 0.063199, 0.063203");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.064816, 0.064853, 0.064902, 0.064898, 0.064876", \
                  "0.064188, 0.064208, 0.064243, 0.064242, 0.064224", \
                  "0.065892, 0.065897, 0.065905, 0.065876, 0.065841", \
                  "0.078203, 0.078195, 0.078212, 0.07819, 0.078142", \
                  "0.12939, 0.12939, 0.12941, 0.12942, 0.12938");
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
    cell_leakage_power : 119.33;
    leakage_power () {
      value : 112.52;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.495;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 114.25;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.4953;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 118.22;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.1092;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 114.49;
      when : "A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.4947;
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
      capacitance : 0.0020671;
      rise_capacitance : 0.002067;
      fall_capacitance : 0.0020671;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0023253;
      rise_capacitance : 0.0023259;
      fall_capacitance : 0.0023248;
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
          values ("0.45075, 0.48001, 0.55482, 0.76108, 1.5611", \
                  "0.46783, 0.49707, 0.57187, 0.77813, 1.5783", \
                  "0.52424, 0.55337, 0.62792, 0.83417, 1.6343", \
                  "0.64435, 0.67331, 0.74755, 0.95383, 1.7545", \
                  "0.83284, 0.86158, 0.93546, 1.1418, 1.9421");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.082519, 0.10284, 0.16192, 0.42179, 1.5653", \
                  "0.082481, 0.10276, 0.16187, 0.42181, 1.565", \
                  "0.081741, 0.10201, 0.16122, 0.42151, 1.5655", \
                  "0.080711, 0.10092, 0.1603, 0.42155, 1.5648", \
                  "0.079786, 0.099946, 0.15948, 0.42127, 1.5645");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.58022, 0.60694, 0.68051, 0.87983, 1.541", \
                  "0.59912, 0.62583, 0.69941, 0.89873, 1.5599", \
                  "0.66391, 0.6906, 0.76416, 0.96346, 1.6246", \
                  "0.83392, 0.86058, 0.93406, 1.1334, 1.7945", \
                  "1.1578, 1.1844, 1.2579, 1.4572, 2.1182");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.069673, 0.090328, 0.15022, 0.353, 1.2019", \
                  "0.069685, 0.090363, 0.15022, 0.353, 1.2019", \
                  "0.069673, 0.0904, 0.15023, 0.35296, 1.2016", \
                  "0.069661, 0.090354, 0.15022, 0.35299, 1.2018", \
                  "0.069691, 0.090424, 0.15025, 0.35301, 1.2016");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.0096417, 0.0096413, 0.0096422, 0.0096424, 0.0096421", \
                  "0.0095614, 0.0095612, 0.0095621, 0.0095622, 0.009562", \
                  "0.0095025, 0.0095022, 0.0095028, 0.0095028, 0.0095028", \
                  "0.010061, 0.01006, 0.01006, 0.01006, 0.01006", \
                  "0.013177, 0.013176, 0.013176, 0.013176, 0.013176");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.013587, 0.013585, 0.013587, 0.013587, 0.013583", \
                  "0.013439, 0.013436, 0.013437, 0.013437, 0.013438", \
                  "0.013344, 0.013344, 0.013344, 0.013343, 0.013343", \
                  "0.013968, 0.013967, 0.013967, 0.013967, 0.013967", \
                  "0.017238, 0.017238, 0.017238, 0.017238, 0.017237");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.17704, 0.16986, 0.15907, 0.14865, 0.14287", \
                  "0.17684, 0.16966, 0.15889, 0.14851, 0.14273", \
                  "0.17482, 0.16772, 0.15708, 0.1469, 0.14128", \
                  "0.17218, 0.16518, 0.15477, 0.14486, 0.13947", \
                  "0.17049, 0.16357, 0.15333, 0.14365, 0.13788");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.15895, 0.15378, 0.14476, 0.13782, 0.13392", \
                  "0.15892, 0.15375, 0.14473, 0.13779, 0.13389", \
                  "0.15867, 0.15349, 0.14447, 0.13752, 0.13362", \
                  "0.16228, 0.15709, 0.14804, 0.14108, 0.13719", \
                  "0.17219, 0.16698, 0.15789, 0.15089, 0.14704");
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
          values ("0.48141, 0.51066, 0.58547, 0.79173, 1.5917", \
                  "0.49952, 0.52877, 0.60359, 0.80985, 1.6097", \
                  "0.53779, 0.56703, 0.64182, 0.84808, 1.648", \
                  "0.59465, 0.62386, 0.69859, 0.90485, 1.7052", \
                  "0.65918, 0.6883, 0.76285, 0.96911, 1.7692");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.082504, 0.10282, 0.16191, 0.42182, 1.5656", \
                  "0.082501, 0.10282, 0.1619, 0.42182, 1.5657", \
                  "0.082446, 0.10277, 0.16186, 0.4215, 1.5655", \
                  "0.082277, 0.10258, 0.16167, 0.4216, 1.5648", \
                  "0.081769, 0.10203, 0.16124, 0.42164, 1.5654");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.64258, 0.66929, 0.74285, 0.94217, 1.6034", \
                  "0.65943, 0.68612, 0.75968, 0.95902, 1.6202", \
                  "0.71031, 0.73701, 0.81058, 1.0099, 1.671", \
                  "0.80456, 0.83127, 0.90481, 1.1041, 1.7653", \
                  "0.99962, 1.0263, 1.0999, 1.2991, 1.9602");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.069672, 0.090347, 0.15023, 0.35296, 1.2016", \
                  "0.069669, 0.090403, 0.15021, 0.35295, 1.2015", \
                  "0.069673, 0.090359, 0.15023, 0.35299, 1.2018", \
                  "0.069683, 0.090396, 0.15022, 0.35296, 1.2016", \
                  "0.069661, 0.0904, 0.15023, 0.35298, 1.2016");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.015173, 0.015169, 0.015176, 0.015172, 0.01517", \
                  "0.014988, 0.014987, 0.014989, 0.014988, 0.014988", \
                  "0.015033, 0.015032, 0.015034, 0.015033, 0.015033", \
                  "0.015979, 0.015979, 0.015979, 0.015979, 0.01598", \
                  "0.020227, 0.020227, 0.020229, 0.020228, 0.020228");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.01452, 0.01452, 0.01452, 0.014519, 0.01452", \
                  "0.014363, 0.014363, 0.014363, 0.014362, 0.014363", \
                  "0.014416, 0.014416, 0.014416, 0.014416, 0.014416", \
                  "0.015336, 0.015336, 0.015336, 0.015336, 0.015336", \
                  "0.019549, 0.019549, 0.019549, 0.019549, 0.019549");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.17695, 0.16976, 0.15898, 0.14859, 0.14276", \
                  "0.17694, 0.16976, 0.15897, 0.14858, 0.14275", \
                  "0.17679, 0.16961, 0.15883, 0.14847, 0.14267", \
                  "0.17627, 0.16912, 0.15837, 0.14805, 0.14233", \
                  "0.17486, 0.16775, 0.15711, 0.14697, 0.14092");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.15915, 0.15397, 0.14495, 0.13801, 0.13411", \
                  "0.15915, 0.15397, 0.14495, 0.13801, 0.13411", \
                  "0.15912, 0.15395, 0.14493, 0.13798, 0.13408", \
                  "0.15914, 0.15396, 0.14494, 0.13799, 0.13409", \
                  "0.15931, 0.15413, 0.1451, 0.13815, 0.13425");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 93.88;
    leakage_power () {
      value : 76.522;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 92.282;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 93.88;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 88.85;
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
      capacitance : 0.0017551;
      rise_capacitance : 0.0017551;
      fall_capacitance : 0.0017551;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0018248;
      rise_capacitance : 0.0018247;
      fall_capacitance : 0.0018248;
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
          values ("0.073244, 0.08994, 0.14046, 0.32031, 0.98914", \
                  "0.08999, 0.10659, 0.15714, 0.33715, 1.0056", \
                  "0.14066, 0.15855, 0.2099, 0.38993, 1.0588", \
                  "0.23169, 0.25604, 0.31159, 0.49193, 1.1604", \
                  "0.38999, 0.4273, 0.50369, 0.68893, 1.3575");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.023375, 0.040399, 0.10718, 0.36548, 1.3311", \
                  "0.023438, 0.040462, 0.10717, 0.36529, 1.3303", \
                  "0.028768, 0.044121, 0.10835, 0.36556, 1.3311", \
                  "0.046853, 0.060483, 0.11557, 0.3677, 1.331", \
                  "0.082221, 0.10125, 0.14852, 0.37664, 1.3345");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.058804, 0.076151, 0.13353, 0.34315, 1.1225", \
                  "0.077685, 0.094958, 0.1525, 0.36222, 1.1417", \
                  "0.12429, 0.1428, 0.20096, 0.41068, 1.1901", \
                  "0.19618, 0.21994, 0.28062, 0.49033, 1.2696", \
                  "0.28311, 0.31939, 0.39661, 0.60926, 1.3879");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.021096, 0.040721, 0.11669, 0.4038, 1.4744", \
                  "0.021249, 0.040787, 0.11667, 0.40389, 1.4745", \
                  "0.0267, 0.044362, 0.11764, 0.40384, 1.4743", \
                  "0.043216, 0.058343, 0.12332, 0.40572, 1.4745", \
                  "0.078144, 0.097093, 0.15108, 0.41422, 1.4771");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0024634, 0.0025529, 0.0026252, 0.0026049, 0.002455", \
                  "0.0023666, 0.0024402, 0.0025199, 0.0025168, 0.0023538", \
                  "0.0023967, 0.0024403, 0.0025153, 0.0025393, 0.0024098", \
                  "0.0029918, 0.0029814, 0.003023, 0.0030371, 0.0029194", \
                  "0.0056762, 0.0055485, 0.0054801, 0.0054699, 0.0053636");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0043009, 0.0044079, 0.0044839, 0.0045035, 0.0045135", \
                  "0.0041685, 0.0042628, 0.0043653, 0.0044115, 0.0044231", \
                  "0.0041661, 0.0042307, 0.0043415, 0.004427, 0.0044601", \
                  "0.0047533, 0.0047661, 0.0048373, 0.0049394, 0.005001", \
                  "0.0074498, 0.0073508, 0.0073172, 0.0073702, 0.0074478");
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
          values ("0.1045, 0.1212, 0.1717, 0.35156, 1.02", \
                  "0.12271, 0.13939, 0.1899, 0.36974, 1.0381", \
                  "0.16181, 0.17852, 0.22906, 0.40903, 1.0775", \
                  "0.21951, 0.23646, 0.28722, 0.46723, 1.1356", \
                  "0.27909, 0.2977, 0.34972, 0.52989, 1.1983");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.023392, 0.040428, 0.10718, 0.36559, 1.3303", \
                  "0.023408, 0.040449, 0.10718, 0.36556, 1.3317", \
                  "0.023603, 0.040582, 0.10724, 0.36534, 1.3308", \
                  "0.024618, 0.041295, 0.10733, 0.36528, 1.3313", \
                  "0.029504, 0.045236, 0.10906, 0.36562, 1.3318");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.093461, 0.111, 0.16864, 0.37818, 1.1574", \
                  "0.11292, 0.13044, 0.18809, 0.39768, 1.1772", \
                  "0.16379, 0.18131, 0.23905, 0.44883, 1.2281", \
                  "0.25923, 0.27703, 0.33492, 0.54474, 1.3243", \
                  "0.43868, 0.45799, 0.51657, 0.72648, 1.5058");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.021717, 0.041203, 0.11695, 0.40402, 1.4744", \
                  "0.021723, 0.041205, 0.11694, 0.40404, 1.4745", \
                  "0.02198, 0.041359, 0.11697, 0.40399, 1.4744", \
                  "0.023462, 0.042251, 0.11719, 0.40379, 1.4741", \
                  "0.029241, 0.046331, 0.11856, 0.4042, 1.4743");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0068733, 0.0069635, 0.0070414, 0.0070098, 0.0068448", \
                  "0.0067567, 0.0068422, 0.0069157, 0.0068897, 0.00671", \
                  "0.0067965, 0.0068764, 0.0069525, 0.0069388, 0.0067734", \
                  "0.0074824, 0.0075506, 0.0076346, 0.0076248, 0.0074514", \
                  "0.010636, 0.010682, 0.010758, 0.01078, 0.010641");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0051598, 0.0052624, 0.0053474, 0.0053778, 0.0053858", \
                  "0.0050154, 0.005116, 0.0052028, 0.0052341, 0.005242", \
                  "0.0050288, 0.0051214, 0.0052182, 0.0052612, 0.0052731", \
                  "0.005703, 0.0057801, 0.0058869, 0.0059526, 0.0059746", \
                  "0.0088967, 0.0089474, 0.0090466, 0.0091363, 0.0091752");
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
    cell_leakage_power : 41.553;
    leakage_power () {
      value : 41.401;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.15214;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 28.94;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.26645;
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
      capacitance : 0.0033329;
      rise_capacitance : 0.003334;
      fall_capacitance : 0.0033318;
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
          values ("0.15703, 0.19598, 0.27489, 0.50848, 1.262", \
                  "0.17165, 0.20996, 0.28898, 0.52267, 1.2761", \
                  "0.2468, 0.28165, 0.35974, 0.59375, 1.3475", \
                  "0.48946, 0.52336, 0.60107, 0.83446, 1.5887", \
                  "1.0289, 1.0631, 1.1409, 1.3738, 2.1279");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.078026, 0.085833, 0.16809, 0.49372, 1.5645", \
                  "0.075711, 0.085365, 0.16798, 0.49394, 1.5648", \
                  "0.06448, 0.082266, 0.16767, 0.49395, 1.5649", \
                  "0.064441, 0.082493, 0.16861, 0.49371, 1.5648", \
                  "0.064891, 0.083537, 0.16968, 0.49534, 1.5662");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.37673, 0.40044, 0.46723, 0.67666, 1.3506", \
                  "0.3532, 0.37679, 0.44345, 0.65273, 1.3264", \
                  "0.39222, 0.4158, 0.48237, 0.69146, 1.3655", \
                  "0.52933, 0.55294, 0.61954, 0.82872, 1.5026", \
                  "0.96545, 0.99027, 1.0595, 1.2721, 1.9463");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.030985, 0.055963, 0.14188, 0.42818, 1.3555", \
                  "0.030995, 0.055968, 0.14184, 0.42831, 1.3556", \
                  "0.031006, 0.055982, 0.14189, 0.42803, 1.3558", \
                  "0.031153, 0.056144, 0.14199, 0.42822, 1.3559", \
                  "0.033184, 0.058973, 0.14645, 0.43159, 1.3558");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.021394, 0.021268, 0.021214, 0.021175, 0.021103", \
                  "0.022128, 0.022011, 0.021974, 0.021952, 0.02187", \
                  "0.028246, 0.028121, 0.028059, 0.028058, 0.028002", \
                  "0.050347, 0.05021, 0.050086, 0.050024, 0.049981", \
                  "0.10148, 0.10137, 0.10125, 0.10112, 0.10096");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.022881, 0.022949, 0.023046, 0.023107, 0.023109", \
                  "0.018368, 0.018421, 0.018499, 0.018546, 0.018546", \
                  "0.016454, 0.016507, 0.016577, 0.016614, 0.016616", \
                  "0.01495, 0.014998, 0.015059, 0.015093, 0.015102", \
                  "0.018587, 0.018626, 0.01868, 0.018719, 0.018734");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("-0.0028092, -0.0028092, -0.0028093, -0.0028093, -0.0028093", \
                  "-0.002714, -0.0027142, -0.0027143, -0.0027142, -0.0027141", \
                  "5.3262e-05, 5.2846e-05, 5.2292e-05, 5.2613e-05, 5.2618e-05", \
                  "0.014334, 0.014334, 0.014334, 0.014333, 0.014333", \
                  "0.069151, 0.06915, 0.069149, 0.069149, 0.069148");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.034773, 0.034771, 0.034773, 0.034765, 0.034772", \
                  "0.034415, 0.034415, 0.034415, 0.034414, 0.034415", \
                  "0.037358, 0.03736, 0.03736, 0.037358, 0.037357", \
                  "0.051572, 0.051576, 0.051575, 0.051572, 0.051571", \
                  "0.10575, 0.10575, 0.10575, 0.10575, 0.10575");
        }
      }
    }
  }
}
