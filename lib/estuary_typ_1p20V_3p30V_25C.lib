/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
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
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 42.676;
    leakage_power () {
      when : "!A";
      value : 25.767;
    }
    leakage_power () {
      when : "A";
      value : 42.676;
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
      capacitance : 0.0072914;
      rise_capacitance : 0.0072903;
      fall_capacitance : 0.0072925;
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
          values ("0.29263, 0.32434, 0.40802, 0.67956, 1.8259", \
                  "0.31381, 0.34536, 0.4288, 0.70041, 1.8469", \
                  "0.39694, 0.42818, 0.51111, 0.78282, 1.9296", \
                  "0.72864, 0.7593, 0.84108, 1.1119, 2.2582", \
                  "1.8604, 1.8914, 1.9722, 2.2369, 3.3762");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.069055, 0.091804, 0.16469, 0.53385, 2.1727", \
                  "0.0684, 0.09116, 0.16425, 0.53385, 2.1727", \
                  "0.067217, 0.089925, 0.16335, 0.53385, 2.1727", \
                  "0.065273, 0.087883, 0.16207, 0.53387, 2.1728", \
                  "0.071694, 0.093324, 0.16575, 0.53485, 2.1753");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.45561, 0.48476, 0.56764, 0.80893, 1.7222", \
                  "0.46887, 0.49795, 0.58078, 0.82206, 1.7353", \
                  "0.51713, 0.54617, 0.62893, 0.87014, 1.7834", \
                  "0.61438, 0.64346, 0.72621, 0.96738, 1.8807", \
                  "0.7871, 0.81621, 0.89905, 1.1405, 2.0545");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.058355, 0.080851, 0.14958, 0.41341, 1.611", \
                  "0.058332, 0.080858, 0.14958, 0.41341, 1.611", \
                  "0.058288, 0.080812, 0.14959, 0.41342, 1.611", \
                  "0.058547, 0.081082, 0.14978, 0.41347, 1.6111", \
                  "0.058515, 0.081088, 0.14995, 0.41405, 1.6122");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17218, 0.16676, 0.15863, 0.15099, 0.14557", \
                  "0.17025, 0.16487, 0.15686, 0.14938, 0.14405", \
                  "0.17008, 0.16483, 0.15705, 0.14981, 0.14463", \
                  "0.19615, 0.19108, 0.18322, 0.17529, 0.16929", \
                  "0.31319, 0.30761, 0.2974, 0.28162, 0.26843");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17299, 0.16867, 0.16174, 0.15641, 0.15333", \
                  "0.17024, 0.16589, 0.15894, 0.15359, 0.15052", \
                  "0.16844, 0.16408, 0.15709, 0.15168, 0.14863", \
                  "0.17155, 0.16717, 0.1601, 0.15457, 0.15151", \
                  "0.18586, 0.18148, 0.17438, 0.16883, 0.16581");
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
    cell_leakage_power : 0.28341;
    leakage_power () {
      when : "!A";
      value : 0.1843;
    }
    leakage_power () {
      when : "A";
      value : 0.28341;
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
      capacitance : 0.0021609;
      rise_capacitance : 0.0021608;
      fall_capacitance : 0.0021611;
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
          values ("0.2537, 0.35385, 0.73596, 2.2728, 8.6409", \
                  "0.26454, 0.36437, 0.74636, 2.2835, 8.6517", \
                  "0.30178, 0.39971, 0.78145, 2.3212, 8.6907", \
                  "0.36222, 0.46184, 0.84585, 2.3887, 8.7612", \
                  "0.34486, 0.46666, 0.8921, 2.4528, 8.8294");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.091925, 0.2039, 0.67444, 2.6349, 10.775", \
                  "0.091956, 0.20393, 0.67485, 2.6351, 10.775", \
                  "0.092107, 0.20401, 0.67466, 2.6354, 10.775", \
                  "0.098087, 0.20982, 0.6774, 2.6343, 10.775", \
                  "0.12564, 0.25094, 0.72109, 2.6419, 10.774");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17401, 0.20741, 0.29776, 0.57778, 1.6707", \
                  "0.18486, 0.21832, 0.30887, 0.58896, 1.6819", \
                  "0.23618, 0.2702, 0.36159, 0.64197, 1.7349", \
                  "0.38833, 0.4305, 0.53356, 0.82083, 1.9146", \
                  "0.78121, 0.84331, 0.98069, 1.3012, 2.4024");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.04373, 0.07529, 0.1802, 0.59689, 2.4038", \
                  "0.043997, 0.075471, 0.18023, 0.59687, 2.4037", \
                  "0.045389, 0.076438, 0.18054, 0.59692, 2.4038", \
                  "0.058334, 0.090846, 0.19281, 0.60049, 2.4038", \
                  "0.08862, 0.12787, 0.23557, 0.62432, 2.4058");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.013753, 0.014035, 0.014403, 0.014572, 0.01466", \
                  "0.01378, 0.014052, 0.014417, 0.014593, 0.014685", \
                  "0.015562, 0.015782, 0.016138, 0.016379, 0.016505", \
                  "0.027293, 0.027457, 0.027775, 0.028094, 0.028301", \
                  "0.078766, 0.078882, 0.079136, 0.079468, 0.079785");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.055765, 0.055918, 0.055999, 0.056016, 0.056019", \
                  "0.055106, 0.055246, 0.055338, 0.055363, 0.055368", \
                  "0.056532, 0.056658, 0.056783, 0.056835, 0.056848", \
                  "0.068436, 0.068543, 0.068699, 0.06881, 0.068849", \
                  "0.11908, 0.11918, 0.11936, 0.11954, 0.11965");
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
    cell_leakage_power : 119.28;
    leakage_power () {
      when : "!A&!ISO";
      value : 113.93;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 115.67;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 119.28;
    }
    leakage_power () {
      when : "A&ISO";
      value : 115.9;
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
      capacitance : 0.0021286;
      rise_capacitance : 0.0021286;
      fall_capacitance : 0.0021286;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0022675;
      rise_capacitance : 0.0022676;
      fall_capacitance : 0.0022674;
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
          values ("0.47696, 0.51224, 0.60548, 0.88055, 2.0252", \
                  "0.49387, 0.52915, 0.62235, 0.89742, 2.0421", \
                  "0.55072, 0.58578, 0.67865, 0.9537, 2.0985", \
                  "0.67774, 0.71259, 0.80503, 1.08, 2.225", \
                  "0.87674, 0.9114, 1.0035, 1.2785, 2.4235");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.078946, 0.1046, 0.18121, 0.53607, 2.1729", \
                  "0.0789, 0.10451, 0.18115, 0.53607, 2.1732", \
                  "0.07819, 0.10373, 0.18042, 0.53599, 2.1728", \
                  "0.077366, 0.10279, 0.17957, 0.53591, 2.1737", \
                  "0.076626, 0.10203, 0.17893, 0.53589, 2.1732");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.62983, 0.66198, 0.75267, 1.0084, 1.925", \
                  "0.64871, 0.68087, 0.77156, 1.0273, 1.9439", \
                  "0.71491, 0.74706, 0.83773, 1.0934, 2.0101", \
                  "0.89006, 0.92219, 1.0128, 1.2685, 2.1852", \
                  "1.2235, 1.2556, 1.3462, 1.602, 2.5186");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.069642, 0.094722, 0.16793, 0.4303, 1.6136", \
                  "0.069613, 0.094715, 0.16793, 0.4303, 1.6136", \
                  "0.069642, 0.094711, 0.16795, 0.4303, 1.6137", \
                  "0.069658, 0.094723, 0.16799, 0.4303, 1.6137", \
                  "0.069845, 0.094825, 0.168, 0.43056, 1.6144");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.19516, 0.18878, 0.1786, 0.16835, 0.16223", \
                  "0.19484, 0.18845, 0.17829, 0.16806, 0.16196", \
                  "0.19253, 0.18619, 0.17619, 0.16615, 0.16022", \
                  "0.19059, 0.18433, 0.17446, 0.16461, 0.15893", \
                  "0.19232, 0.18611, 0.17638, 0.16661, 0.16115");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.19016, 0.18505, 0.17554, 0.1671, 0.16193", \
                  "0.18998, 0.18488, 0.17537, 0.16693, 0.16176", \
                  "0.18989, 0.18479, 0.17527, 0.16683, 0.16166", \
                  "0.19455, 0.18943, 0.1799, 0.17146, 0.1663", \
                  "0.20833, 0.20321, 0.19365, 0.18522, 0.18008");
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
          values ("0.51107, 0.54635, 0.63959, 0.91465, 2.0593", \
                  "0.52949, 0.56477, 0.65801, 0.93308, 2.0777", \
                  "0.57002, 0.60529, 0.6985, 0.97357, 2.1182", \
                  "0.63265, 0.66786, 0.76095, 1.036, 2.1807", \
                  "0.71335, 0.7484, 0.84123, 1.1163, 2.2611");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.078951, 0.10461, 0.18119, 0.53607, 2.1728", \
                  "0.078956, 0.10461, 0.18117, 0.53608, 2.1731", \
                  "0.078844, 0.10451, 0.1811, 0.53606, 2.1729", \
                  "0.078588, 0.10422, 0.18088, 0.53604, 2.1731", \
                  "0.078028, 0.10359, 0.18034, 0.53599, 2.1733");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.71258, 0.74472, 0.8354, 1.0911, 2.0078", \
                  "0.72954, 0.76168, 0.85236, 1.1081, 2.0247", \
                  "0.78101, 0.81315, 0.90383, 1.1596, 2.0762", \
                  "0.87907, 0.91121, 1.0019, 1.2576, 2.1743", \
                  "1.0868, 1.119, 1.2096, 1.4654, 2.382");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.069659, 0.09473, 0.16792, 0.4303, 1.6137", \
                  "0.069631, 0.094744, 0.16792, 0.4303, 1.6137", \
                  "0.069613, 0.094711, 0.16793, 0.4303, 1.6138", \
                  "0.069613, 0.094711, 0.16798, 0.43032, 1.6139", \
                  "0.069646, 0.094739, 0.16797, 0.43047, 1.614");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.20142, 0.19503, 0.18485, 0.17463, 0.16854", \
                  "0.20126, 0.19486, 0.18468, 0.17446, 0.16838", \
                  "0.20106, 0.19467, 0.1845, 0.1743, 0.16824", \
                  "0.20122, 0.19484, 0.18473, 0.17458, 0.16858", \
                  "0.20373, 0.1974, 0.1874, 0.17739, 0.17153");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.19341, 0.1883, 0.17879, 0.17035, 0.16518", \
                  "0.19322, 0.18811, 0.1786, 0.17016, 0.16499", \
                  "0.19318, 0.18807, 0.17855, 0.17012, 0.16495", \
                  "0.19397, 0.18886, 0.17934, 0.1709, 0.16574", \
                  "0.19884, 0.19373, 0.1842, 0.17576, 0.1706");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 114.23;
    leakage_power () {
      when : "!A&!ISO";
      value : 105.64;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 113.63;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 114.23;
    }
    leakage_power () {
      when : "A&ISO";
      value : 111.95;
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
      capacitance : 0.0019884;
      rise_capacitance : 0.0019882;
      fall_capacitance : 0.0019885;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0022676;
      rise_capacitance : 0.0022675;
      fall_capacitance : 0.0022678;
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
          values ("0.076909, 0.093668, 0.14765, 0.35912, 1.2364", \
                  "0.093653, 0.11031, 0.16425, 0.37583, 1.2531", \
                  "0.14546, 0.16345, 0.21823, 0.42985, 1.3072", \
                  "0.23637, 0.2614, 0.32181, 0.53418, 1.4115", \
                  "0.37736, 0.41514, 0.49962, 0.71739, 1.5949");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.022793, 0.038759, 0.10839, 0.4123, 1.6827", \
                  "0.022802, 0.038803, 0.10841, 0.4123, 1.683", \
                  "0.0277, 0.042353, 0.10944, 0.41231, 1.6828", \
                  "0.045263, 0.05943, 0.11721, 0.41458, 1.683", \
                  "0.078926, 0.099389, 0.15173, 0.42183, 1.6866");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.065995, 0.080624, 0.12748, 0.31067, 1.0707", \
                  "0.084936, 0.099463, 0.14639, 0.32968, 1.0897", \
                  "0.13925, 0.15543, 0.20364, 0.38699, 1.1471", \
                  "0.22979, 0.25257, 0.30757, 0.49212, 1.2519", \
                  "0.36237, 0.39713, 0.47449, 0.66776, 1.4276");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.01889, 0.032326, 0.089367, 0.33708, 1.373", \
                  "0.018952, 0.032414, 0.08938, 0.33708, 1.3731", \
                  "0.024395, 0.036611, 0.090775, 0.3371, 1.3731", \
                  "0.04155, 0.053705, 0.1006, 0.33983, 1.3733", \
                  "0.075144, 0.092412, 0.13615, 0.35054, 1.3773");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0033363, 0.0034397, 0.0035882, 0.0036358, 0.0035785", \
                  "0.0032169, 0.0033009, 0.003441, 0.0035082, 0.0034601", \
                  "0.0032277, 0.0032634, 0.0033743, 0.0034757, 0.0034596", \
                  "0.0039209, 0.0038757, 0.0039047, 0.0039937, 0.0040151", \
                  "0.0071196, 0.0068799, 0.0067309, 0.0067272, 0.0067548");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0057927, 0.0059278, 0.0060553, 0.0060955, 0.0061041", \
                  "0.0056379, 0.0057488, 0.0058899, 0.0059526, 0.0059677", \
                  "0.0056218, 0.00568, 0.0058149, 0.0059268, 0.0059665", \
                  "0.0063198, 0.0062886, 0.0063452, 0.0064671, 0.0065398", \
                  "0.0095431, 0.0093116, 0.0091803, 0.0092148, 0.0092997");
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
          values ("0.11019, 0.12694, 0.18092, 0.39231, 1.2695", \
                  "0.12826, 0.145, 0.19897, 0.41037, 1.2876", \
                  "0.16825, 0.18497, 0.23897, 0.45042, 1.3276", \
                  "0.23273, 0.24979, 0.30401, 0.51541, 1.3926", \
                  "0.32266, 0.34174, 0.39782, 0.60972, 1.4868");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.022803, 0.038767, 0.1084, 0.41231, 1.683", \
                  "0.022811, 0.038774, 0.1084, 0.41231, 1.6831", \
                  "0.022942, 0.038883, 0.10844, 0.41231, 1.6828", \
                  "0.0241, 0.039789, 0.10868, 0.41213, 1.6828", \
                  "0.029233, 0.044352, 0.11088, 0.41251, 1.6827");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.096926, 0.11182, 0.15901, 0.34247, 1.1027", \
                  "0.11591, 0.13079, 0.178, 0.36145, 1.1217", \
                  "0.16084, 0.1757, 0.22294, 0.40643, 1.1666", \
                  "0.24376, 0.25894, 0.30648, 0.48992, 1.25", \
                  "0.39185, 0.4092, 0.45867, 0.64254, 1.4026");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.019613, 0.032974, 0.089798, 0.33736, 1.3733", \
                  "0.0196, 0.032985, 0.089796, 0.33735, 1.3734", \
                  "0.019753, 0.03307, 0.089824, 0.33735, 1.3734", \
                  "0.021002, 0.034022, 0.090107, 0.33714, 1.3738", \
                  "0.027185, 0.039274, 0.092607, 0.33778, 1.3731");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0093245, 0.0094259, 0.0095728, 0.0096049, 0.0095386", \
                  "0.0091633, 0.0092624, 0.0094083, 0.0094421, 0.0093771", \
                  "0.0092291, 0.0093195, 0.0094631, 0.0095079, 0.0094472", \
                  "0.010265, 0.010336, 0.010471, 0.010539, 0.010492", \
                  "0.01497, 0.015002, 0.015114, 0.015214, 0.015191");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0071063, 0.0072285, 0.0073527, 0.0073938, 0.0074034", \
                  "0.0069048, 0.0070251, 0.0071517, 0.0071932, 0.0072027", \
                  "0.0069315, 0.00704, 0.0071731, 0.0072238, 0.0072349", \
                  "0.0079456, 0.0080285, 0.0081668, 0.0082433, 0.008262", \
                  "0.012702, 0.012739, 0.012856, 0.012964, 0.012997");
        }
      }
    }
  }
}
