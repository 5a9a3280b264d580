/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 */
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
    cell_leakage_power : 438.44;
    leakage_power () {
      value : 77.579;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 176.21;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 336.59;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 101.85;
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
      capacitance : 0.0074161;
      rise_capacitance : 0.0074218;
      fall_capacitance : 0.0074104;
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
          values ("0.74678, 0.79272, 0.9071, 1.2236, 2.4838", \
                  "0.76832, 0.81428, 0.92856, 1.2453, 2.5047", \
                  "0.84204, 0.88789, 1.0021, 1.3192, 2.5799", \
                  "1.1639, 1.2096, 1.3236, 1.6413, 2.9027", \
                  "2.4069, 2.4521, 2.5657, 2.8836, 4.1443");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.14299, 0.17197, 0.26048, 0.67264, 2.5005", \
                  "0.1428, 0.17187, 0.26032, 0.67262, 2.5011", \
                  "0.14155, 0.17067, 0.25943, 0.67245, 2.5006", \
                  "0.1399, 0.16918, 0.25821, 0.67225, 2.5008", \
                  "0.13439, 0.16399, 0.25455, 0.67197, 2.5009");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.89693, 0.93524, 1.0395, 1.3195, 2.2641", \
                  "0.9052, 0.94346, 1.0477, 1.3278, 2.2724", \
                  "0.95234, 0.99043, 1.0945, 1.3744, 2.3191", \
                  "1.0915, 1.1295, 1.2334, 1.5131, 2.458", \
                  "1.3523, 1.3904, 1.4944, 1.7745, 2.72");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.09183, 0.12122, 0.20737, 0.50574, 1.7558", \
                  "0.091804, 0.12126, 0.20736, 0.50582, 1.7557", \
                  "0.091832, 0.12126, 0.20738, 0.50585, 1.7561", \
                  "0.09178, 0.12123, 0.2074, 0.50572, 1.7553", \
                  "0.092219, 0.12164, 0.20796, 0.50659, 1.7558");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("-0.00058273, -0.00058284, -0.00058214, -0.00058215, -0.0005825", \
                  "-0.00068383, -0.00068398, -0.00068321, -0.00068313, -0.00068346", \
                  "-0.00075326, -0.00075342, -0.00075281, -0.00075284, -0.00075307", \
                  "-0.00049834, -0.00049844, -0.00049755, -0.00049802, -0.00049826", \
                  "0.0010654, 0.0010657, 0.001066, 0.0010658, 0.0010651");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.0088753, 0.0088726, 0.0088709, 0.0088708, 0.0088717", \
                  "0.0087689, 0.0087699, 0.0087689, 0.0087688, 0.0087696", \
                  "0.0087401, 0.00874, 0.0087397, 0.0087394, 0.0087394", \
                  "0.0090395, 0.0090395, 0.0090393, 0.009039, 0.0090389", \
                  "0.010645, 0.010646, 0.010645, 0.010645, 0.010645");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.1705, 0.16472, 0.15507, 0.14274, 0.13441", \
                  "0.16982, 0.16406, 0.15442, 0.14217, 0.13386", \
                  "0.16707, 0.16136, 0.15186, 0.13993, 0.13199", \
                  "0.1709, 0.16527, 0.15595, 0.14437, 0.13677", \
                  "0.20984, 0.20445, 0.19567, 0.1843, 0.17605");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003859, 0.01489, 0.05745, 0.2217");
          values ("0.13469, 0.13141, 0.12652, 0.12353, 0.12215", \
                  "0.1328, 0.12953, 0.12464, 0.12165, 0.12028", \
                  "0.12974, 0.12643, 0.1215, 0.11846, 0.1171", \
                  "0.12921, 0.1259, 0.12095, 0.11784, 0.11647", \
                  "0.13326, 0.12992, 0.12487, 0.12163, 0.12024");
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
    cell_leakage_power : 30.113;
    leakage_power () {
      value : 4.7873;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13.554;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 2.0145;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 28.099;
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
      capacitance : 0.0021005;
      rise_capacitance : 0.0021004;
      fall_capacitance : 0.0021006;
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
          values ("0.42979, 0.51293, 0.70587, 1.1635, 2.2964", \
                  "0.44207, 0.52494, 0.71781, 1.1755, 2.3086", \
                  "0.48205, 0.56271, 0.75418, 1.2139, 2.35", \
                  "0.57951, 0.6599, 0.84958, 1.3108, 2.4529", \
                  "0.65648, 0.743, 0.9445, 1.416, 2.5647");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.18203, 0.26904, 0.49099, 1.0558, 2.4941", \
                  "0.18202, 0.26893, 0.49099, 1.0557, 2.4939", \
                  "0.18206, 0.26897, 0.49093, 1.0558, 2.4941", \
                  "0.18757, 0.27313, 0.49234, 1.0557, 2.494", \
                  "0.21331, 0.30233, 0.52292, 1.076, 2.5");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.29148, 0.31622, 0.36576, 0.46391, 0.66846", \
                  "0.30114, 0.32591, 0.37557, 0.47386, 0.67848", \
                  "0.34856, 0.37349, 0.42367, 0.52248, 0.72733", \
                  "0.51802, 0.5464, 0.60157, 0.7053, 0.91302", \
                  "0.93513, 0.97387, 1.0462, 1.1728, 1.4021");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.078352, 0.10249, 0.15617, 0.27583, 0.5665", \
                  "0.078566, 0.10277, 0.15623, 0.27576, 0.56651", \
                  "0.079786, 0.10356, 0.15687, 0.2759, 0.56639", \
                  "0.092358, 0.11635, 0.16816, 0.28372, 0.57", \
                  "0.12832, 0.15564, 0.21206, 0.32855, 0.60187");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.010966, 0.011162, 0.01142, 0.01164, 0.011756", \
                  "0.010962, 0.011154, 0.011411, 0.011633, 0.011757", \
                  "0.0109, 0.011061, 0.011298, 0.011547, 0.011708", \
                  "0.010723, 0.010849, 0.011054, 0.011321, 0.011563", \
                  "0.010571, 0.010665, 0.010827, 0.011055, 0.011324");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0072576, -0.007198, -0.0071542, -0.0071347, -0.0071307", \
                  "-0.007266, -0.007206, -0.0071593, -0.0071371, -0.0071301", \
                  "-0.0073622, -0.0072967, -0.0072249, -0.0071712, -0.0071441", \
                  "-0.0074995, -0.0074361, -0.0073473, -0.0072514, -0.0071819", \
                  "-0.007624, -0.007569, -0.0074876, -0.0073812, -0.0072697");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("-0.0020626, -0.0020616, -0.0020604, -0.0020595, -0.002059", \
                  "-0.0021554, -0.0021552, -0.0021546, -0.0021539, -0.0021534", \
                  "-0.001693, -0.0016939, -0.0016951, -0.0016964, -0.0016975", \
                  "0.0026779, 0.0026769, 0.0026756, 0.0026724, 0.0026673", \
                  "0.024237, 0.024237, 0.024237, 0.024238, 0.024232");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002546, 0.006485, 0.01651, 0.04205");
          values ("0.052504, 0.052525, 0.052561, 0.052571, 0.052553", \
                  "0.051974, 0.051994, 0.052027, 0.052036, 0.052019", \
                  "0.052048, 0.052054, 0.052069, 0.052062, 0.052039", \
                  "0.056517, 0.056522, 0.056531, 0.056512, 0.056473", \
                  "0.077731, 0.077727, 0.077749, 0.077752, 0.077716");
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
    cell_leakage_power : 905.87;
    leakage_power () {
      value : 495.12;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 161.07;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 699.16;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 161.07;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 565.4;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 86.69;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 744.8;
      when : "A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 161.07;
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
      capacitance : 0.0020005;
      rise_capacitance : 0.0020004;
      fall_capacitance : 0.0020005;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0022414;
      rise_capacitance : 0.0022429;
      fall_capacitance : 0.0022399;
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
          values ("1.0421, 1.0955, 1.2283, 1.5574, 2.8087", \
                  "1.0592, 1.1127, 1.2454, 1.5745, 2.8258", \
                  "1.1149, 1.1683, 1.3009, 1.6301, 2.8822", \
                  "1.2723, 1.3255, 1.4579, 1.7872, 3.0393", \
                  "1.5563, 1.6091, 1.7412, 2.0708, 3.3236");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.17835, 0.21183, 0.30523, 0.68573, 2.4966", \
                  "0.17826, 0.21183, 0.30518, 0.68599, 2.4967", \
                  "0.1774, 0.21085, 0.30436, 0.68581, 2.4956", \
                  "0.17539, 0.20893, 0.30273, 0.68518, 2.4977", \
                  "0.17334, 0.20701, 0.30107, 0.68499, 2.4976");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("1.1591, 1.2014, 1.3156, 1.6143, 2.5652", \
                  "1.1788, 1.221, 1.3353, 1.6339, 2.585", \
                  "1.2478, 1.2901, 1.4043, 1.703, 2.6541", \
                  "1.4568, 1.4989, 1.613, 1.9117, 2.8627", \
                  "1.9171, 1.9591, 2.0731, 2.3716, 3.3227");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.1107, 0.14307, 0.23452, 0.53232, 1.7609", \
                  "0.11074, 0.14307, 0.23445, 0.53234, 1.7615", \
                  "0.11068, 0.14303, 0.23452, 0.53238, 1.7615", \
                  "0.11066, 0.14296, 0.23452, 0.53233, 1.7615", \
                  "0.11076, 0.14306, 0.23451, 0.53236, 1.7612");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.0076044, 0.0076045, 0.0076056, 0.0076058, 0.0076049", \
                  "0.0075531, 0.0075532, 0.0075543, 0.0075545, 0.0075537", \
                  "0.0074663, 0.0074664, 0.0074674, 0.0074676, 0.0074669", \
                  "0.0075642, 0.0075643, 0.0075652, 0.0075651, 0.0075643", \
                  "0.0086415, 0.0086415, 0.008642, 0.0086416, 0.0086404");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.010764, 0.010762, 0.010758, 0.010761, 0.010762", \
                  "0.010674, 0.010674, 0.010673, 0.010672, 0.010673", \
                  "0.01053, 0.01053, 0.01053, 0.01053, 0.01053", \
                  "0.010619, 0.010619, 0.010619, 0.010618, 0.010618", \
                  "0.011705, 0.011706, 0.011705, 0.011705, 0.011705");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.18278, 0.17558, 0.16306, 0.1478, 0.13651", \
                  "0.18264, 0.17545, 0.16293, 0.14767, 0.13641", \
                  "0.18105, 0.17389, 0.16146, 0.14636, 0.13523", \
                  "0.17766, 0.17057, 0.15832, 0.14359, 0.13276", \
                  "0.17476, 0.16773, 0.15566, 0.14124, 0.13089");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.13971, 0.13576, 0.12886, 0.12358, 0.12083", \
                  "0.1397, 0.13575, 0.12885, 0.12357, 0.12082", \
                  "0.13954, 0.1356, 0.1287, 0.12341, 0.12066", \
                  "0.13974, 0.13578, 0.12886, 0.12357, 0.12082", \
                  "0.14486, 0.14089, 0.13394, 0.12861, 0.12588");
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
          values ("1.0903, 1.1437, 1.2765, 1.6056, 2.8568", \
                  "1.1096, 1.1631, 1.2959, 1.6249, 2.8762", \
                  "1.1641, 1.2175, 1.3503, 1.6794, 2.9306", \
                  "1.2565, 1.3099, 1.4426, 1.7718, 3.0233", \
                  "1.3855, 1.4389, 1.5715, 1.9006, 3.1523");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.17828, 0.21179, 0.3052, 0.68568, 2.4968", \
                  "0.17827, 0.21184, 0.30515, 0.68609, 2.4968", \
                  "0.17825, 0.21174, 0.30514, 0.68596, 2.4975", \
                  "0.178, 0.21151, 0.3049, 0.68556, 2.4965", \
                  "0.17716, 0.21072, 0.30422, 0.68562, 2.4979");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("1.2452, 1.2874, 1.4017, 1.7003, 2.6515", \
                  "1.2626, 1.3048, 1.419, 1.7177, 2.6688", \
                  "1.3237, 1.3659, 1.4802, 1.7788, 2.7299", \
                  "1.4508, 1.493, 1.6073, 1.9059, 2.857", \
                  "1.6905, 1.7327, 1.8469, 2.1455, 3.0966");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.11074, 0.14306, 0.23452, 0.53212, 1.761", \
                  "0.11074, 0.14307, 0.23449, 0.53232, 1.7615", \
                  "0.11074, 0.14307, 0.2345, 0.53231, 1.7612", \
                  "0.11074, 0.14303, 0.23451, 0.53239, 1.7612", \
                  "0.11072, 0.14307, 0.23452, 0.53229, 1.761");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.011976, 0.011977, 0.01198, 0.011982, 0.011982", \
                  "0.011836, 0.011836, 0.011837, 0.011838, 0.011837", \
                  "0.011759, 0.011759, 0.01176, 0.01176, 0.01176", \
                  "0.012036, 0.012036, 0.012037, 0.012038, 0.012037", \
                  "0.013624, 0.013624, 0.013625, 0.013625, 0.013624");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.011644, 0.011644, 0.011644, 0.011643, 0.011643", \
                  "0.011512, 0.011512, 0.011512, 0.011511, 0.011511", \
                  "0.011439, 0.011439, 0.011439, 0.011439, 0.011439", \
                  "0.011726, 0.011726, 0.011726, 0.011726, 0.011726", \
                  "0.013351, 0.013351, 0.013351, 0.013351, 0.013351");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.18265, 0.17546, 0.16295, 0.14769, 0.13641", \
                  "0.18265, 0.17546, 0.16294, 0.14767, 0.13641", \
                  "0.18254, 0.17535, 0.16284, 0.14759, 0.13626", \
                  "0.18207, 0.17489, 0.1624, 0.14721, 0.136", \
                  "0.18065, 0.1735, 0.1611, 0.14599, 0.13503");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003857, 0.01488, 0.0574, 0.2214");
          values ("0.13989, 0.13594, 0.12904, 0.12375, 0.121", \
                  "0.13989, 0.13594, 0.12904, 0.12375, 0.121", \
                  "0.13988, 0.13593, 0.12903, 0.12374, 0.12099", \
                  "0.13987, 0.13592, 0.12902, 0.12373, 0.12098", \
                  "0.13971, 0.13575, 0.12885, 0.12355, 0.1208");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 580.39;
    leakage_power () {
      value : 353.14;
      when : "!A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 559.04;
      when : "!A&ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 489.05;
      when : "A&!ISO";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 580.39;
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
      capacitance : 0.0017029;
      rise_capacitance : 0.0017038;
      fall_capacitance : 0.0017019;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0017637;
      rise_capacitance : 0.0017653;
      fall_capacitance : 0.0017621;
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
          values ("0.12015, 0.14653, 0.22569, 0.50737, 1.5535", \
                  "0.1369, 0.16319, 0.24239, 0.52407, 1.5703", \
                  "0.19873, 0.22508, 0.30439, 0.58632, 1.6326", \
                  "0.33765, 0.37108, 0.4544, 0.73686, 1.7826", \
                  "0.57913, 0.63189, 0.73739, 1.0209, 2.0668");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.037765, 0.064003, 0.16676, 0.5662, 2.0585", \
                  "0.037789, 0.064045, 0.16674, 0.56617, 2.0595", \
                  "0.039611, 0.064868, 0.1669, 0.56622, 2.0584", \
                  "0.062042, 0.082522, 0.17424, 0.56753, 2.0578", \
                  "0.11184, 0.13588, 0.20767, 0.57517, 2.0615");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.091537, 0.12044, 0.21776, 0.57446, 1.9024", \
                  "0.11132, 0.14013, 0.23767, 0.59466, 1.9224", \
                  "0.17374, 0.20298, 0.30064, 0.65797, 1.9859", \
                  "0.28944, 0.32373, 0.42324, 0.7806, 2.1074", \
                  "0.44767, 0.49866, 0.61189, 0.968, 2.294");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.035039, 0.068496, 0.19762, 0.68382, 2.4962", \
                  "0.035124, 0.068525, 0.19762, 0.68398, 2.4963", \
                  "0.038361, 0.06998, 0.19762, 0.68369, 2.4964", \
                  "0.057313, 0.083977, 0.20288, 0.68477, 2.4958", \
                  "0.10471, 0.13041, 0.22665, 0.6914, 2.4987");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0020518, 0.0021233, 0.0021787, 0.0021664, 0.0020381", \
                  "0.0019789, 0.0020432, 0.0021008, 0.0020919, 0.0019747", \
                  "0.0019217, 0.0019697, 0.0020327, 0.0020475, 0.0019295", \
                  "0.0020778, 0.0020981, 0.002153, 0.0021701, 0.0020582", \
                  "0.0030052, 0.0029729, 0.0029768, 0.0030044, 0.0028844");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0034863, 0.0035678, 0.0036267, 0.00364, 0.0036465", \
                  "0.0034027, 0.0034804, 0.0035483, 0.0035713, 0.0035754", \
                  "0.0033076, 0.0033702, 0.0034565, 0.0035116, 0.0035292", \
                  "0.0034353, 0.0034685, 0.0035427, 0.0036221, 0.0036623", \
                  "0.004334, 0.0043166, 0.0043413, 0.0044127, 0.0044743");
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
          values ("0.16989, 0.19626, 0.27544, 0.55695, 1.6033", \
                  "0.18932, 0.21568, 0.29485, 0.57648, 1.6224", \
                  "0.24499, 0.27132, 0.35054, 0.6321, 1.6784", \
                  "0.34021, 0.36668, 0.44606, 0.72767, 1.7739", \
                  "0.46183, 0.48971, 0.57009, 0.85186, 1.8979");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.037778, 0.063979, 0.16674, 0.5659, 2.0592", \
                  "0.037764, 0.063996, 0.16673, 0.5661, 2.0574", \
                  "0.037837, 0.064046, 0.16683, 0.56615, 2.0593", \
                  "0.038585, 0.064594, 0.16693, 0.5659, 2.0597", \
                  "0.043055, 0.068004, 0.16826, 0.56585, 2.0591");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.15027, 0.17945, 0.27723, 0.63443, 1.9621", \
                  "0.17024, 0.19941, 0.29719, 0.6544, 1.9821", \
                  "0.23685, 0.26598, 0.36382, 0.72106, 2.0486", \
                  "0.37903, 0.40832, 0.50636, 0.86383, 2.1916", \
                  "0.6473, 0.67795, 0.77649, 1.1339, 2.4617");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.035989, 0.069221, 0.19806, 0.68414, 2.4962", \
                  "0.035992, 0.069226, 0.19805, 0.68414, 2.4962", \
                  "0.036065, 0.069251, 0.19808, 0.68427, 2.4966", \
                  "0.037311, 0.069949, 0.19816, 0.68433, 2.4959", \
                  "0.043441, 0.073866, 0.19927, 0.68443, 2.4965");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0055567, 0.0056343, 0.0056835, 0.0056646, 0.0055504", \
                  "0.0054625, 0.0055343, 0.0055881, 0.0055715, 0.0054321", \
                  "0.0053959, 0.0054629, 0.0055194, 0.0055069, 0.0053878", \
                  "0.0055572, 0.0056174, 0.0056815, 0.0056653, 0.0055481", \
                  "0.0065894, 0.0066374, 0.0067019, 0.0067137, 0.0065789");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003726, 0.01388, 0.05172, 0.1927");
          values ("0.0042579, 0.0043372, 0.0044025, 0.0044248, 0.0044302", \
                  "0.0041463, 0.0042252, 0.0042904, 0.0043131, 0.0043188", \
                  "0.0040649, 0.0041396, 0.0042099, 0.0042374, 0.0042441", \
                  "0.0042223, 0.0042877, 0.004368, 0.0044122, 0.0044252", \
                  "0.0052995, 0.0053503, 0.0054324, 0.0054977, 0.0055231");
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
    cell_leakage_power : 230.06;
    leakage_power () {
      value : 216.51;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13.554;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 147.49;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 28.099;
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
      capacitance : 0.0032512;
      rise_capacitance : 0.003251;
      fall_capacitance : 0.0032513;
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
          values ("0.29895, 0.36038, 0.4875, 0.86504, 2.0833", \
                  "0.31232, 0.37365, 0.501, 0.87882, 2.0968", \
                  "0.37364, 0.43239, 0.55955, 0.93782, 2.1574", \
                  "0.67502, 0.73038, 0.85585, 1.2341, 2.4535", \
                  "1.4461, 1.5019, 1.6279, 2.006, 3.2244");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.12917, 0.13786, 0.26922, 0.7894, 2.5005", \
                  "0.12875, 0.13798, 0.26917, 0.78984, 2.5002", \
                  "0.11715, 0.13506, 0.26878, 0.78951, 2.4995", \
                  "0.10562, 0.13163, 0.26859, 0.78966, 2.5004", \
                  "0.10944, 0.1347, 0.27124, 0.79132, 2.5007");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.66515, 0.70041, 0.79904, 1.1078, 2.1018", \
                  "0.60486, 0.63987, 0.73829, 1.047, 2.0409", \
                  "0.60964, 0.6446, 0.74288, 1.0514, 2.0454", \
                  "0.76283, 0.79779, 0.896, 1.2044, 2.1983", \
                  "1.1668, 1.2021, 1.3007, 1.6095, 2.6031");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.046872, 0.0831, 0.20808, 0.62587, 1.9798", \
                  "0.046876, 0.08311, 0.20803, 0.62575, 1.9799", \
                  "0.046892, 0.083137, 0.2081, 0.62582, 1.9798", \
                  "0.046949, 0.083161, 0.20806, 0.62575, 1.9804", \
                  "0.047799, 0.084102, 0.20896, 0.62637, 1.9794");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.02081, 0.020697, 0.020643, 0.020611, 0.020551", \
                  "0.021025, 0.020915, 0.020868, 0.020846, 0.020784", \
                  "0.022944, 0.022851, 0.022819, 0.022825, 0.022792", \
                  "0.03682, 0.036727, 0.036658, 0.036653, 0.036637", \
                  "0.070598, 0.070528, 0.070442, 0.070364, 0.070301");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.022505, 0.022565, 0.022644, 0.022708, 0.022702", \
                  "0.01783, 0.017873, 0.01794, 0.017983, 0.017983", \
                  "0.014633, 0.014674, 0.014731, 0.014763, 0.014762", \
                  "0.014021, 0.014061, 0.014112, 0.01414, 0.014142", \
                  "0.013073, 0.013108, 0.013151, 0.013178, 0.013183");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("-0.0020136, -0.0020136, -0.0020136, -0.0020136, -0.0020136", \
                  "-0.0021602, -0.0021603, -0.0021603, -0.0021603, -0.0021603", \
                  "-0.001405, -0.0014049, -0.0014052, -0.001405, -0.001405", \
                  "0.004165, 0.004165, 0.004165, 0.0041649, 0.0041649", \
                  "0.027743, 0.027742, 0.027742, 0.027741, 0.027742");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003229, 0.01043, 0.03366, 0.1087");
          values ("0.028589, 0.028586, 0.028587, 0.028594, 0.028585", \
                  "0.027991, 0.027989, 0.027992, 0.027987, 0.027987", \
                  "0.028687, 0.028689, 0.028689, 0.028688, 0.028686", \
                  "0.034355, 0.034357, 0.034357, 0.034355, 0.034354", \
                  "0.057466, 0.057468, 0.057469, 0.057466, 0.057463");
        }
      }
    }
  }
}
