/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 */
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
    area : 58.0608;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 48.476;
    leakage_power () {
      value : 44.647;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.8285;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 24.148;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.71568;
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
      capacitance : 0.0081786;
      rise_capacitance : 0.0081828;
      fall_capacitance : 0.0081745;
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
          values ("0.13855, 0.15405, 0.19583, 0.33707, 0.88982", \
                  "0.15986, 0.17531, 0.217, 0.35825, 0.91096", \
                  "0.24459, 0.25988, 0.30115, 0.442, 0.99497", \
                  "0.54068, 0.55632, 0.59674, 0.73366, 1.2829", \
                  "1.3381, 1.3553, 1.3992, 1.5334, 2.0766");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.03738, 0.049182, 0.090138, 0.28393, 1.0643", \
                  "0.037167, 0.048962, 0.089997, 0.28392, 1.0645", \
                  "0.036474, 0.048277, 0.089626, 0.28391, 1.0645", \
                  "0.041438, 0.052509, 0.091739, 0.28374, 1.0644", \
                  "0.0494, 0.061084, 0.10024, 0.28486, 1.0636");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.26209, 0.27945, 0.32825, 0.46927, 0.97957", \
                  "0.27488, 0.29218, 0.34089, 0.48185, 0.99217", \
                  "0.31174, 0.32903, 0.37772, 0.51862, 1.0289", \
                  "0.37671, 0.39404, 0.4428, 0.58391, 1.0941", \
                  "0.48916, 0.50651, 0.55524, 0.69628, 1.2066");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.042336, 0.056014, 0.097539, 0.25347, 0.91573", \
                  "0.042336, 0.056037, 0.097544, 0.25351, 0.91572", \
                  "0.042339, 0.056036, 0.097548, 0.2535, 0.91574", \
                  "0.042535, 0.056272, 0.097862, 0.25381, 0.91575", \
                  "0.042614, 0.056356, 0.09793, 0.25387, 0.9159");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("-0.0011557, -0.0011555, -0.0011548, -0.0011549, -0.0011553", \
                  "-0.0012495, -0.0012492, -0.0012486, -0.0012487, -0.001249", \
                  "-0.00069364, -0.00069305, -0.00069253, -0.00069337, -0.00069386", \
                  "0.0027435, 0.0027435, 0.0027441, 0.0027421, 0.0027413", \
                  "0.017089, 0.017088, 0.017088, 0.017088, 0.017086");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.014234, 0.014233, 0.014234, 0.014239, 0.01424", \
                  "0.014258, 0.014259, 0.014259, 0.01426, 0.014258", \
                  "0.015082, 0.015081, 0.015081, 0.015082, 0.015082", \
                  "0.018928, 0.018927, 0.018926, 0.018925, 0.018926", \
                  "0.033656, 0.033655, 0.033652, 0.033654, 0.033654");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.16774, 0.16238, 0.15576, 0.15121, 0.14944", \
                  "0.168, 0.1627, 0.15614, 0.1516, 0.14991", \
                  "0.18115, 0.17603, 0.16936, 0.16406, 0.16222", \
                  "0.25583, 0.24991, 0.24018, 0.22768, 0.21972", \
                  "0.42651, 0.41906, 0.40627, 0.3869, 0.36695");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.17693, 0.17089, 0.16148, 0.15464, 0.15079", \
                  "0.17315, 0.16707, 0.15757, 0.15062, 0.14679", \
                  "0.17329, 0.1672, 0.15765, 0.15062, 0.14681", \
                  "0.17881, 0.17268, 0.16299, 0.15578, 0.15194", \
                  "0.19656, 0.19041, 0.1806, 0.17323, 0.16939");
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
    cell_leakage_power : 0.60655;
    leakage_power () {
      value : 0.37739;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.018885;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0.0022353;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.60432;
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
      capacitance : 0.0022151;
      rise_capacitance : 0.0022155;
      fall_capacitance : 0.0022147;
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
          values ("0.17695, 0.20523, 0.2707, 0.42465, 0.80252", \
                  "0.18624, 0.21424, 0.27924, 0.43321, 0.81139", \
                  "0.21423, 0.24137, 0.30541, 0.45964, 0.8396", \
                  "0.23432, 0.26357, 0.33082, 0.48788, 0.87039", \
                  "0.12557, 0.16515, 0.2543, 0.45182, 0.8818");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.061506, 0.090626, 0.16522, 0.35545, 0.83956", \
                  "0.061515, 0.090615, 0.16523, 0.35544, 0.83968", \
                  "0.062367, 0.091039, 0.16527, 0.35547, 0.83961", \
                  "0.070338, 0.099967, 0.17392, 0.36125, 0.84148", \
                  "0.09851, 0.13646, 0.22763, 0.43566, 0.90473");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.12158, 0.13321, 0.15613, 0.20179, 0.29929", \
                  "0.13311, 0.14468, 0.16769, 0.21352, 0.31114", \
                  "0.18469, 0.19694, 0.22091, 0.26768, 0.36582", \
                  "0.32803, 0.34417, 0.37443, 0.42878, 0.53308", \
                  "0.71109, 0.73636, 0.78224, 0.85906, 0.98932");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.033027, 0.043791, 0.068307, 0.1248, 0.26543", \
                  "0.033342, 0.044059, 0.068532, 0.1249, 0.26553", \
                  "0.036481, 0.046807, 0.070473, 0.12599, 0.26584", \
                  "0.048996, 0.060684, 0.085352, 0.13937, 0.27382", \
                  "0.079602, 0.094581, 0.12444, 0.18348, 0.31432");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.016811, 0.017117, 0.017567, 0.018002, 0.018262", \
                  "0.016799, 0.017087, 0.017509, 0.017945, 0.018231", \
                  "0.01662, 0.016845, 0.0172, 0.01765, 0.018034", \
                  "0.016402, 0.016568, 0.016847, 0.017227, 0.01767", \
                  "0.016218, 0.016332, 0.016533, 0.016849, 0.017281");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.011649, -0.011512, -0.011397, -0.011336, -0.011312", \
                  "-0.011747, -0.011619, -0.011479, -0.011376, -0.011329", \
                  "-0.011981, -0.011864, -0.011698, -0.011519, -0.011397", \
                  "-0.012203, -0.012106, -0.011958, -0.01176, -0.011557", \
                  "-0.012369, -0.012298, -0.012178, -0.01201, -0.011798");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0036998, -0.0036987, -0.0036967, -0.0036949, -0.0036937", \
                  "-0.0030829, -0.0030846, -0.0030866, -0.0030875, -0.0030876", \
                  "0.0027895, 0.0027873, 0.0027826, 0.0027772, 0.002775", \
                  "0.032668, 0.032668, 0.032665, 0.032659, 0.032654", \
                  "0.15004, 0.15003, 0.15002, 0.14999, 0.15");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.079323, 0.079372, 0.079426, 0.079426, 0.079415", \
                  "0.079143, 0.07916, 0.079185, 0.079167, 0.079135", \
                  "0.085134, 0.085145, 0.085151, 0.085097, 0.085039", \
                  "0.11512, 0.11511, 0.11513, 0.11512, 0.11506", \
                  "0.23148, 0.2315, 0.23152, 0.23155, 0.23145");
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
    cell_leakage_power : 238.97;
    leakage_power () {
      value : 235.15;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.8179;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 165.82;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.8174;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 197.48;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.67951;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 144.79;
      when : "A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.8175;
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
      capacitance : 0.0021378;
      rise_capacitance : 0.002138;
      fall_capacitance : 0.0021376;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0024138;
      rise_capacitance : 0.0024137;
      fall_capacitance : 0.0024139;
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
          values ("0.24799, 0.26522, 0.3106, 0.45172, 1.0026", \
                  "0.26418, 0.28141, 0.32677, 0.4679, 1.0189", \
                  "0.31206, 0.32923, 0.37448, 0.51562, 1.0666", \
                  "0.39587, 0.41295, 0.45805, 0.59919, 1.1503", \
                  "0.51997, 0.53691, 0.58174, 0.72284, 1.2736");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.043823, 0.056491, 0.097216, 0.28454, 1.0622", \
                  "0.043805, 0.056449, 0.097182, 0.28459, 1.0624", \
                  "0.043547, 0.05619, 0.096971, 0.28457, 1.0623", \
                  "0.0432, 0.055804, 0.096669, 0.28435, 1.0632", \
                  "0.04268, 0.055257, 0.096203, 0.28444, 1.0621");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.34618, 0.36488, 0.4171, 0.56477, 1.0751", \
                  "0.3642, 0.38289, 0.43512, 0.58278, 1.0931", \
                  "0.42049, 0.43918, 0.49138, 0.63902, 1.1494", \
                  "0.53952, 0.55817, 0.61035, 0.75798, 1.2683", \
                  "0.76399, 0.78263, 0.8348, 0.98242, 1.4928");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.049295, 0.0642, 0.1079, 0.26267, 0.91609", \
                  "0.049287, 0.064207, 0.10788, 0.26267, 0.91609", \
                  "0.049271, 0.064202, 0.10788, 0.26272, 0.91609", \
                  "0.049289, 0.064211, 0.10786, 0.26266, 0.91616", \
                  "0.04932, 0.064228, 0.10793, 0.26274, 0.91614");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.012174, 0.012173, 0.012173, 0.012173, 0.012173", \
                  "0.012084, 0.012083, 0.012083, 0.012083, 0.012083", \
                  "0.01242, 0.012419, 0.012419, 0.012419, 0.012419", \
                  "0.014922, 0.014922, 0.014921, 0.014922, 0.014922", \
                  "0.025771, 0.025772, 0.025771, 0.02577, 0.025771");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.016998, 0.016997, 0.016994, 0.016999, 0.016994", \
                  "0.016828, 0.016828, 0.016827, 0.016827, 0.016826", \
                  "0.01722, 0.017221, 0.01722, 0.01722, 0.01722", \
                  "0.019986, 0.019987, 0.019986, 0.019986, 0.019986", \
                  "0.031276, 0.031276, 0.031277, 0.031275, 0.031275");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.18542, 0.1785, 0.16911, 0.16136, 0.15773", \
                  "0.18526, 0.17834, 0.16896, 0.16122, 0.1576", \
                  "0.18379, 0.17693, 0.16765, 0.16004, 0.15649", \
                  "0.18221, 0.17543, 0.1663, 0.15878, 0.15533", \
                  "0.18032, 0.17365, 0.16468, 0.15729, 0.15407");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.19101, 0.18422, 0.17191, 0.16163, 0.15557", \
                  "0.19094, 0.18414, 0.17184, 0.16155, 0.1555", \
                  "0.19227, 0.18546, 0.17313, 0.16284, 0.15678", \
                  "0.20018, 0.19336, 0.18099, 0.17069, 0.16464", \
                  "0.21798, 0.21115, 0.19872, 0.18836, 0.18232");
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
          values ("0.2677, 0.28493, 0.3303, 0.47143, 1.0224", \
                  "0.28198, 0.29921, 0.34459, 0.48571, 1.0367", \
                  "0.30412, 0.32135, 0.36671, 0.50784, 1.0588", \
                  "0.32845, 0.34566, 0.391, 0.53213, 1.0828", \
                  "0.31668, 0.33385, 0.37911, 0.52025, 1.0709");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.043802, 0.056484, 0.097204, 0.28459, 1.0623", \
                  "0.043815, 0.056488, 0.097209, 0.28448, 1.0626", \
                  "0.043795, 0.056469, 0.097197, 0.2846, 1.0623", \
                  "0.04373, 0.05641, 0.097138, 0.28456, 1.0628", \
                  "0.043568, 0.056209, 0.097005, 0.28459, 1.0629");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.39497, 0.41366, 0.46589, 0.61355, 1.1239", \
                  "0.41093, 0.42962, 0.48185, 0.6295, 1.1398", \
                  "0.45124, 0.46993, 0.52216, 0.66981, 1.1802", \
                  "0.53328, 0.55197, 0.60419, 0.75184, 1.2622", \
                  "0.72879, 0.74747, 0.79967, 0.94731, 1.4577");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.049272, 0.064172, 0.10789, 0.26269, 0.91614", \
                  "0.049293, 0.064162, 0.10789, 0.26269, 0.91616", \
                  "0.049269, 0.064187, 0.10788, 0.2627, 0.91613", \
                  "0.049291, 0.064164, 0.10785, 0.26272, 0.91616", \
                  "0.049288, 0.064207, 0.10788, 0.26269, 0.91609");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.019092, 0.019086, 0.019089, 0.019085, 0.019088", \
                  "0.018951, 0.018949, 0.018949, 0.018951, 0.018949", \
                  "0.019526, 0.019525, 0.019525, 0.019526, 0.019525", \
                  "0.02279, 0.022788, 0.022789, 0.022789, 0.022789", \
                  "0.035442, 0.03544, 0.03544, 0.035437, 0.03544");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.017979, 0.017979, 0.017978, 0.017978, 0.017979", \
                  "0.017896, 0.017896, 0.017896, 0.017896, 0.017896", \
                  "0.018497, 0.018497, 0.018497, 0.018497, 0.018497", \
                  "0.021673, 0.021673, 0.021672, 0.021672, 0.021673", \
                  "0.034341, 0.034341, 0.034341, 0.034341, 0.034341");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.18535, 0.17842, 0.16903, 0.16129, 0.15766", \
                  "0.18534, 0.17841, 0.16903, 0.16128, 0.15764", \
                  "0.18526, 0.17833, 0.16895, 0.16121, 0.15759", \
                  "0.1849, 0.17799, 0.16865, 0.16085, 0.15728", \
                  "0.18392, 0.17705, 0.16776, 0.16013, 0.15666");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.19136, 0.18456, 0.17225, 0.16196, 0.1559", \
                  "0.19136, 0.18456, 0.17225, 0.16196, 0.1559", \
                  "0.19146, 0.18466, 0.17235, 0.16206, 0.156", \
                  "0.19157, 0.18477, 0.17245, 0.16216, 0.15611", \
                  "0.19298, 0.18618, 0.17384, 0.16354, 0.15749");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 137.63;
    leakage_power () {
      value : 137.63;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.89;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 135.03;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 97.145;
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
      capacitance : 0.0018086;
      rise_capacitance : 0.0018096;
      fall_capacitance : 0.0018075;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0018877;
      rise_capacitance : 0.0018878;
      fall_capacitance : 0.0018876;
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
          values ("0.049338, 0.060421, 0.093005, 0.20733, 0.63162", \
                  "0.065105, 0.076132, 0.10874, 0.22315, 0.64748", \
                  "0.10078, 0.11364, 0.14748, 0.26221, 0.68647", \
                  "0.1644, 0.18212, 0.22126, 0.33646, 0.76094", \
                  "0.28615, 0.31179, 0.36943, 0.49813, 0.93068");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.015692, 0.026707, 0.069179, 0.23427, 0.85406", \
                  "0.016057, 0.02691, 0.069228, 0.23429, 0.85391", \
                  "0.022364, 0.031875, 0.071493, 0.23498, 0.85329", \
                  "0.03588, 0.046239, 0.079785, 0.23721, 0.85503", \
                  "0.064603, 0.078931, 0.11487, 0.25609, 0.86382");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.039501, 0.050926, 0.088676, 0.22641, 0.73856", \
                  "0.055869, 0.067315, 0.10519, 0.24304, 0.7553", \
                  "0.085041, 0.09802, 0.1365, 0.27437, 0.78668", \
                  "0.12382, 0.1413, 0.1835, 0.32143, 0.83341", \
                  "0.15405, 0.17938, 0.23775, 0.38578, 0.90408");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.013928, 0.027082, 0.078158, 0.27128, 0.99146", \
                  "0.014849, 0.027469, 0.078171, 0.27135, 0.99145", \
                  "0.020551, 0.03174, 0.079744, 0.27158, 0.99134", \
                  "0.033671, 0.044858, 0.086358, 0.27352, 0.99231", \
                  "0.061758, 0.076762, 0.11694, 0.29068, 0.99963");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0029226, 0.0030196, 0.0031113, 0.0030828, 0.0028703", \
                  "0.0028771, 0.0029421, 0.0030367, 0.0030347, 0.0028375", \
                  "0.003353, 0.0033498, 0.0034056, 0.0034225, 0.003228", \
                  "0.0057331, 0.0055898, 0.0055248, 0.0055282, 0.0052856", \
                  "0.01504, 0.014547, 0.014139, 0.01392, 0.013779");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0052255, 0.0053518, 0.0054672, 0.0055044, 0.005513", \
                  "0.0051279, 0.0052307, 0.005371, 0.0054506, 0.0054747", \
                  "0.005576, 0.0056119, 0.0057221, 0.005839, 0.0058928", \
                  "0.0079709, 0.0078774, 0.0078667, 0.0079541, 0.0080356", \
                  "0.017288, 0.016839, 0.016496, 0.016337, 0.016342");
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
          values ("0.069283, 0.08038, 0.11296, 0.22725, 0.65141", \
                  "0.083694, 0.094773, 0.12735, 0.24168, 0.66594", \
                  "0.107, 0.11813, 0.15075, 0.26511, 0.6893", \
                  "0.13637, 0.14788, 0.18085, 0.2953, 0.71942", \
                  "0.14785, 0.16103, 0.19547, 0.31019, 0.73437");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.01571, 0.026713, 0.069192, 0.23427, 0.85413", \
                  "0.015726, 0.026727, 0.069187, 0.23443, 0.85385", \
                  "0.015985, 0.026919, 0.069193, 0.23452, 0.85326", \
                  "0.017312, 0.027951, 0.069668, 0.23455, 0.85368", \
                  "0.021921, 0.032109, 0.071734, 0.23479, 0.85325");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.062252, 0.07382, 0.11173, 0.24949, 0.76162", \
                  "0.079266, 0.090814, 0.12874, 0.26649, 0.77866", \
                  "0.11429, 0.12588, 0.16385, 0.30175, 0.81402", \
                  "0.18032, 0.19229, 0.23044, 0.36836, 0.8804", \
                  "0.31102, 0.32454, 0.36337, 0.50125, 1.0132");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.014409, 0.027434, 0.07832, 0.27137, 0.99158", \
                  "0.014437, 0.027464, 0.078349, 0.27152, 0.99159", \
                  "0.014851, 0.027708, 0.078349, 0.27144, 0.99208", \
                  "0.016634, 0.028868, 0.078686, 0.27154, 0.99161", \
                  "0.022016, 0.03304, 0.080247, 0.27181, 0.99192");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0083996, 0.0084949, 0.0085822, 0.0085498, 0.0083154", \
                  "0.0083487, 0.0084433, 0.0085336, 0.0085044, 0.0082859", \
                  "0.0089025, 0.0089876, 0.0090798, 0.0090596, 0.0088269", \
                  "0.011727, 0.011785, 0.011879, 0.011898, 0.011637", \
                  "0.022777, 0.022782, 0.022847, 0.022849, 0.022688");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0061728, 0.0062964, 0.0064082, 0.0064511, 0.0064631", \
                  "0.0060942, 0.006212, 0.0063291, 0.0063773, 0.0063905", \
                  "0.0066216, 0.0067233, 0.0068509, 0.0069184, 0.0069389", \
                  "0.0094709, 0.0095411, 0.0096668, 0.0097607, 0.0097956", \
                  "0.020678, 0.020691, 0.020776, 0.02088, 0.02094");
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
    cell_leakage_power : 66.683;
    leakage_power () {
      value : 66.664;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.018485;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 38.132;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.60432;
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
      capacitance : 0.0034324;
      rise_capacitance : 0.0034326;
      fall_capacitance : 0.0034322;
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
          values ("0.1043, 0.12834, 0.17752, 0.32233, 0.78995", \
                  "0.12, 0.14315, 0.19224, 0.33721, 0.8049", \
                  "0.19172, 0.21241, 0.26037, 0.40516, 0.87291", \
                  "0.36839, 0.3891, 0.43701, 0.5819, 1.0495", \
                  "0.71606, 0.7369, 0.78527, 0.92913, 1.3964");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.049068, 0.055018, 0.10597, 0.30997, 0.98281", \
                  "0.045204, 0.054017, 0.10583, 0.31009, 0.98325", \
                  "0.037985, 0.051102, 0.10554, 0.31006, 0.98242", \
                  "0.03838, 0.05187, 0.10654, 0.31077, 0.98192", \
                  "0.038031, 0.052201, 0.10686, 0.3109, 0.9839");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.24351, 0.26076, 0.31047, 0.46703, 0.97097", \
                  "0.23685, 0.25406, 0.30365, 0.46009, 0.96404", \
                  "0.28506, 0.30226, 0.35182, 0.50822, 1.0122", \
                  "0.42614, 0.44337, 0.49291, 0.64933, 1.1534", \
                  "0.88495, 0.90401, 0.95823, 1.1242, 1.6327");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.022589, 0.041875, 0.10842, 0.32875, 1.0421", \
                  "0.022591, 0.041907, 0.10842, 0.32848, 1.0414", \
                  "0.0226, 0.041893, 0.10843, 0.32868, 1.0415", \
                  "0.022779, 0.042074, 0.10857, 0.32886, 1.0412", \
                  "0.02552, 0.046211, 0.11662, 0.34031, 1.0438");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.025002, 0.0248, 0.024682, 0.0246, 0.024473", \
                  "0.026874, 0.026689, 0.026588, 0.026531, 0.026424", \
                  "0.038257, 0.038067, 0.037891, 0.03781, 0.037698", \
                  "0.069511, 0.069334, 0.069102, 0.068892, 0.068752", \
                  "0.14326, 0.14311, 0.14292, 0.14269, 0.14238");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.025546, 0.025616, 0.025722, 0.025801, 0.025797", \
                  "0.020977, 0.021034, 0.021122, 0.021179, 0.021185", \
                  "0.019945, 0.020001, 0.020085, 0.020133, 0.02014", \
                  "0.018785, 0.018833, 0.018901, 0.018946, 0.018965", \
                  "0.032293, 0.032323, 0.032378, 0.032434, 0.032463");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("-0.0037204, -0.0037204, -0.0037203, -0.0037203, -0.0037204", \
                  "-0.0027121, -0.0027122, -0.0027123, -0.0027123, -0.0027124", \
                  "0.0049975, 0.0049974, 0.0049968, 0.0049967, 0.0049969", \
                  "0.038265, 0.038264, 0.038264, 0.038261, 0.038261", \
                  "0.15925, 0.15925, 0.15924, 0.15923, 0.15925");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.041844, 0.041852, 0.041842, 0.041846, 0.041839", \
                  "0.042588, 0.042589, 0.042587, 0.042585, 0.042587", \
                  "0.050625, 0.050627, 0.050625, 0.050624, 0.050622", \
                  "0.083597, 0.083599, 0.083597, 0.083593, 0.083591", \
                  "0.20401, 0.204, 0.204, 0.204, 0.204");
        }
      }
    }
  }
}
