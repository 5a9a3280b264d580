/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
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
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 436.57;
    leakage_power () {
      when : "!A";
      value : 243.4;
    }
    leakage_power () {
      when : "A";
      value : 436.57;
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
      capacitance : 0.0069449;
      rise_capacitance : 0.0069503;
      fall_capacitance : 0.0069395;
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
          values ("0.78421, 0.8377, 0.96638, 1.2935, 2.5504", \
                  "0.8038, 0.8572, 0.98578, 1.313, 2.5702", \
                  "0.87357, 0.9266, 1.0548, 1.3823, 2.6401", \
                  "1.1911, 1.2438, 1.3716, 1.6993, 2.958", \
                  "2.4253, 2.4771, 2.6037, 2.931, 4.1888");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.1477, 0.18258, 0.27732, 0.67776, 2.4992", \
                  "0.1472, 0.18206, 0.27691, 0.67757, 2.4989", \
                  "0.14518, 0.18007, 0.27523, 0.67724, 2.4995", \
                  "0.1432, 0.17798, 0.27354, 0.67667, 2.4992", \
                  "0.13783, 0.17277, 0.26941, 0.67656, 2.4994");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.95427, 0.99576, 1.1062, 1.394, 2.3279", \
                  "0.96469, 1.0062, 1.1166, 1.4044, 2.3384", \
                  "1.0139, 1.0552, 1.1655, 1.4533, 2.3873", \
                  "1.1479, 1.1893, 1.2995, 1.5872, 2.5211", \
                  "1.3946, 1.436, 1.5464, 1.8345, 2.7688");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.0917, 0.12374, 0.21349, 0.50829, 1.727", \
                  "0.091678, 0.12383, 0.21349, 0.50831, 1.727", \
                  "0.091672, 0.12374, 0.21349, 0.50819, 1.7271", \
                  "0.091655, 0.12375, 0.2135, 0.50816, 1.7272", \
                  "0.09199, 0.1242, 0.21406, 0.50894, 1.7267");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.18301, 0.17781, 0.16841, 0.15546, 0.14625", \
                  "0.18166, 0.17648, 0.16712, 0.15426, 0.14519", \
                  "0.17757, 0.17244, 0.16325, 0.15081, 0.14222", \
                  "0.18088, 0.17582, 0.1668, 0.15468, 0.14643", \
                  "0.22054, 0.21567, 0.20707, 0.19512, 0.1863");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.15631, 0.15332, 0.14832, 0.14422, 0.1418", \
                  "0.15462, 0.15163, 0.14663, 0.14252, 0.14012", \
                  "0.15184, 0.14883, 0.1438, 0.13966, 0.13726", \
                  "0.15143, 0.14841, 0.14337, 0.13918, 0.13678", \
                  "0.1564, 0.15337, 0.14826, 0.14398, 0.14154");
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
    cell_leakage_power : 30.113;
    leakage_power () {
      when : "!A";
      value : 18.331;
    }
    leakage_power () {
      when : "A";
      value : 30.113;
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
      capacitance : 0.0021077;
      rise_capacitance : 0.0021084;
      fall_capacitance : 0.0021071;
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
          values ("0.38562, 0.46544, 0.65598, 1.1173, 2.2663", \
                  "0.39808, 0.47777, 0.66814, 1.1296, 2.2786", \
                  "0.44092, 0.51921, 0.70818, 1.1702, 2.3211", \
                  "0.55024, 0.62936, 0.81742, 1.2797, 2.4341", \
                  "0.64069, 0.72751, 0.92888, 1.4033, 2.565");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.14993, 0.23729, 0.46191, 1.0348, 2.4926", \
                  "0.14993, 0.23726, 0.46191, 1.0348, 2.4928", \
                  "0.15005, 0.23738, 0.46192, 1.0349, 2.4926", \
                  "0.15632, 0.24264, 0.464, 1.0349, 2.4937", \
                  "0.17965, 0.26938, 0.49316, 1.0561, 2.4997");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.28667, 0.31497, 0.36916, 0.47267, 0.68179", \
                  "0.29663, 0.32496, 0.37924, 0.48283, 0.69198", \
                  "0.34371, 0.37224, 0.42705, 0.53111, 0.74045", \
                  "0.51403, 0.54668, 0.60703, 0.71598, 0.92799", \
                  "0.93113, 0.97647, 1.0567, 1.1911, 1.4272");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.072989, 0.098735, 0.15384, 0.27425, 0.5633", \
                  "0.073132, 0.098728, 0.15394, 0.2743, 0.56328", \
                  "0.074246, 0.099741, 0.15453, 0.2746, 0.56322", \
                  "0.086743, 0.11229, 0.16528, 0.28161, 0.56621", \
                  "0.12196, 0.15168, 0.21019, 0.32727, 0.59999");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.011295, 0.011424, 0.011608, 0.011775, 0.011873", \
                  "0.011204, 0.011331, 0.011512, 0.01168, 0.01178", \
                  "0.011616, 0.011723, 0.011885, 0.012059, 0.012182", \
                  "0.015759, 0.015841, 0.015975, 0.016153, 0.016324", \
                  "0.036945, 0.037006, 0.03711, 0.037261, 0.037438");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.045388, 0.045476, 0.045551, 0.04557, 0.04557", \
                  "0.044874, 0.044955, 0.045038, 0.045072, 0.045068", \
                  "0.04482, 0.044888, 0.044975, 0.045026, 0.045031", \
                  "0.049013, 0.049075, 0.049167, 0.049245, 0.049275", \
                  "0.069866, 0.069912, 0.069999, 0.0701, 0.070164");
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
    cell_leakage_power : 894.91;
    leakage_power () {
      when : "!A&!ISO";
      value : 645.24;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 849.28;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 649.64;
    }
    leakage_power () {
      when : "A&ISO";
      value : 894.91;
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
      capacitance : 0.0020618;
      rise_capacitance : 0.0020618;
      fall_capacitance : 0.0020619;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0021827;
      rise_capacitance : 0.0021836;
      fall_capacitance : 0.0021817;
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
          values ("1.1006, 1.1622, 1.3116, 1.6601, 2.912", \
                  "1.1175, 1.1791, 1.3284, 1.6769, 2.929", \
                  "1.1725, 1.2338, 1.3829, 1.7313, 2.9836", \
                  "1.3374, 1.3984, 1.5468, 1.895, 3.1477", \
                  "1.6388, 1.6994, 1.8473, 2.1954, 3.4492");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.17618, 0.21778, 0.32311, 0.69859, 2.4978", \
                  "0.17609, 0.21771, 0.32299, 0.69854, 2.4985", \
                  "0.17489, 0.21656, 0.32194, 0.69796, 2.4978", \
                  "0.17274, 0.21417, 0.31988, 0.69722, 2.4991", \
                  "0.17095, 0.21228, 0.31817, 0.69674, 2.4994");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("1.2805, 1.3267, 1.4489, 1.7597, 2.706", \
                  "1.3, 1.3463, 1.4685, 1.7792, 2.7255", \
                  "1.3694, 1.4157, 1.5379, 1.8486, 2.7949", \
                  "1.5835, 1.6297, 1.7518, 2.0625, 3.0089", \
                  "2.0558, 2.1021, 2.2241, 2.5348, 3.4812");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.11038, 0.14634, 0.24287, 0.54053, 1.7362", \
                  "0.11037, 0.14635, 0.24287, 0.5405, 1.736", \
                  "0.11039, 0.14634, 0.24285, 0.54048, 1.7363", \
                  "0.11039, 0.14631, 0.24287, 0.54035, 1.7361", \
                  "0.1103, 0.14639, 0.24283, 0.54053, 1.737");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.20123, 0.19519, 0.18375, 0.16838, 0.1563", \
                  "0.201, 0.19498, 0.18354, 0.16818, 0.15613", \
                  "0.19911, 0.19311, 0.18176, 0.16656, 0.15473", \
                  "0.19573, 0.18978, 0.17859, 0.16373, 0.15231", \
                  "0.19417, 0.18826, 0.1772, 0.1626, 0.15142");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.16864, 0.16507, 0.1583, 0.15179, 0.1476", \
                  "0.16854, 0.16497, 0.15819, 0.15169, 0.14751", \
                  "0.1683, 0.16473, 0.15795, 0.15145, 0.14727", \
                  "0.16861, 0.16504, 0.15824, 0.15173, 0.14755", \
                  "0.17458, 0.171, 0.16419, 0.15765, 0.15349");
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
          values ("1.1545, 1.2161, 1.3655, 1.7139, 2.9662", \
                  "1.1741, 1.2357, 1.385, 1.7336, 2.9854", \
                  "1.2302, 1.2918, 1.4411, 1.7896, 3.0415", \
                  "1.3294, 1.3909, 1.5402, 1.8886, 3.1405", \
                  "1.4752, 1.5365, 1.6854, 2.0338, 3.2862");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.17617, 0.21782, 0.32308, 0.69859, 2.4994", \
                  "0.17615, 0.21775, 0.32307, 0.69858, 2.4978", \
                  "0.17605, 0.21766, 0.32299, 0.69855, 2.499", \
                  "0.17563, 0.2173, 0.32259, 0.69825, 2.4984", \
                  "0.17459, 0.21615, 0.32159, 0.69751, 2.4977");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("1.3931, 1.4394, 1.5615, 1.8723, 2.8186", \
                  "1.4107, 1.457, 1.5792, 1.8899, 2.8362", \
                  "1.4722, 1.5185, 1.6406, 1.9514, 2.8978", \
                  "1.605, 1.6513, 1.7735, 2.0842, 3.0306", \
                  "1.8614, 1.9076, 2.0298, 2.3406, 3.2869");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.11036, 0.1464, 0.24287, 0.5405, 1.7363", \
                  "0.11037, 0.1464, 0.24285, 0.54053, 1.7361", \
                  "0.11039, 0.14634, 0.24287, 0.5405, 1.7367", \
                  "0.11039, 0.1463, 0.24286, 0.54048, 1.7366", \
                  "0.11036, 0.14635, 0.24284, 0.54044, 1.7367");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.20618, 0.20015, 0.18871, 0.17333, 0.16119", \
                  "0.20606, 0.20003, 0.18859, 0.17322, 0.16115", \
                  "0.20581, 0.19978, 0.18835, 0.17299, 0.1608", \
                  "0.20539, 0.19937, 0.18796, 0.17263, 0.16061", \
                  "0.20519, 0.1992, 0.18787, 0.17273, 0.16096");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.17073, 0.16716, 0.16038, 0.15387, 0.14969", \
                  "0.17059, 0.16702, 0.16024, 0.15373, 0.14955", \
                  "0.17046, 0.16689, 0.16011, 0.1536, 0.14942", \
                  "0.17065, 0.16708, 0.1603, 0.1538, 0.14961", \
                  "0.17215, 0.16858, 0.1618, 0.15529, 0.15111");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 727.34;
    leakage_power () {
      when : "!A&!ISO";
      value : 474.97;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 694.6;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 564.74;
    }
    leakage_power () {
      when : "A&ISO";
      value : 727.34;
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
      capacitance : 0.0019274;
      rise_capacitance : 0.0019283;
      fall_capacitance : 0.0019265;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0021825;
      rise_capacitance : 0.002184;
      fall_capacitance : 0.002181;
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
          values ("0.12502, 0.15109, 0.23363, 0.55309, 1.8645", \
                  "0.14176, 0.16776, 0.25031, 0.56979, 1.8815", \
                  "0.20305, 0.22901, 0.3115, 0.63134, 1.9429", \
                  "0.34149, 0.37528, 0.46311, 0.7839, 2.0953", \
                  "0.56471, 0.61839, 0.73314, 1.0561, 2.3677");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.036594, 0.060862, 0.16542, 0.61888, 2.4958", \
                  "0.036592, 0.06089, 0.16551, 0.61915, 2.4955", \
                  "0.037918, 0.061587, 0.16562, 0.61878, 2.4949", \
                  "0.060036, 0.080016, 0.17331, 0.62043, 2.4946", \
                  "0.10811, 0.13397, 0.20937, 0.62703, 2.4972");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.10216, 0.12556, 0.20172, 0.49997, 1.7254", \
                  "0.12167, 0.14498, 0.22122, 0.51967, 1.7451", \
                  "0.18907, 0.21258, 0.28903, 0.58786, 1.8134", \
                  "0.32794, 0.35913, 0.44175, 0.74105, 1.9665", \
                  "0.539, 0.5882, 0.69568, 0.99896, 2.2235");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.030596, 0.052642, 0.14621, 0.5473, 2.2051", \
                  "0.030628, 0.052682, 0.14621, 0.54741, 2.2051", \
                  "0.032974, 0.053876, 0.14639, 0.54743, 2.2048", \
                  "0.054552, 0.073016, 0.15535, 0.5487, 2.2051", \
                  "0.10189, 0.1245, 0.19239, 0.5577, 2.2078");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0027502, 0.0028329, 0.0029374, 0.0029358, 0.0027713", \
                  "0.0026626, 0.0027393, 0.0028403, 0.0028494, 0.0026932", \
                  "0.0025821, 0.0026339, 0.0027231, 0.00276, 0.0026033", \
                  "0.0027644, 0.0027716, 0.00283, 0.0028711, 0.0027497", \
                  "0.0039078, 0.0038296, 0.0037949, 0.0038164, 0.003674");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0046882, 0.0047955, 0.0048869, 0.0049162, 0.0049224", \
                  "0.0045879, 0.0046841, 0.0047851, 0.0048205, 0.0048271", \
                  "0.0044733, 0.0045404, 0.004651, 0.0047239, 0.0047462", \
                  "0.0046314, 0.0046499, 0.0047272, 0.0048262, 0.004875", \
                  "0.0057428, 0.0056692, 0.0056532, 0.0057211, 0.0057916");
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
          values ("0.17811, 0.20416, 0.28673, 0.60607, 1.9176", \
                  "0.19729, 0.22334, 0.30589, 0.62518, 1.9367", \
                  "0.25287, 0.27889, 0.36144, 0.68076, 1.9923", \
                  "0.35307, 0.37926, 0.46187, 0.78114, 2.0927", \
                  "0.50376, 0.53171, 0.61592, 0.93556, 2.2461");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.036626, 0.060868, 0.16548, 0.61865, 2.496", \
                  "0.036623, 0.06088, 0.16549, 0.61896, 2.4944", \
                  "0.03664, 0.060917, 0.16552, 0.61895, 2.4962", \
                  "0.037451, 0.061528, 0.16552, 0.61898, 2.4945", \
                  "0.042416, 0.065645, 0.16738, 0.619, 2.4954");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.15305, 0.17685, 0.25356, 0.55224, 1.778", \
                  "0.17297, 0.19677, 0.27349, 0.57215, 1.7979", \
                  "0.23312, 0.25688, 0.33364, 0.63237, 1.8579", \
                  "0.35409, 0.37804, 0.45496, 0.75364, 1.9793", \
                  "0.57413, 0.60011, 0.67868, 0.97762, 2.2023");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.031697, 0.053636, 0.14685, 0.54762, 2.2054", \
                  "0.031694, 0.053626, 0.14687, 0.54766, 2.2054", \
                  "0.031743, 0.053687, 0.14685, 0.54766, 2.2051", \
                  "0.032797, 0.054422, 0.14693, 0.54777, 2.2053", \
                  "0.039181, 0.059458, 0.14896, 0.54765, 2.205");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0075318, 0.0076155, 0.0077207, 0.0077029, 0.0075416", \
                  "0.0074005, 0.0074812, 0.0075834, 0.0075713, 0.0073926", \
                  "0.0073118, 0.0073889, 0.0074911, 0.0074818, 0.007321", \
                  "0.0075749, 0.0076419, 0.0077426, 0.0077477, 0.0075763", \
                  "0.009217, 0.0092636, 0.0093527, 0.0093943, 0.0092163");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0058449, 0.0059415, 0.0060349, 0.0060638, 0.0060696", \
                  "0.0056983, 0.0057941, 0.0058883, 0.0059177, 0.0059236", \
                  "0.0055881, 0.0056785, 0.0057773, 0.00581, 0.0058159", \
                  "0.0058579, 0.0059334, 0.0060379, 0.0060887, 0.006099", \
                  "0.0075779, 0.0076275, 0.0077269, 0.0078059, 0.0078288");
        }
      }
    }
  }
}
