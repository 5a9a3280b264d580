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
      max_transition : 2.5074;
      capacitance : 0.0072861;
      rise_capacitance : 0.00729;
      fall_capacitance : 0.0072822;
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
          values ("0.29262, 0.32157, 0.39443, 0.60351, 1.4168", \
                  "0.31373, 0.34256, 0.41517, 0.62426, 1.4379", \
                  "0.39688, 0.42545, 0.49757, 0.70666, 1.5205", \
                  "0.72861, 0.75665, 0.82778, 1.036, 1.8495", \
                  "1.8604, 1.8888, 1.9592, 2.1625, 2.9686");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.068919, 0.08976, 0.15068, 0.42575, 1.5901", \
                  "0.068333, 0.089167, 0.15019, 0.42578, 1.5897", \
                  "0.067148, 0.087952, 0.14915, 0.42572, 1.5898", \
                  "0.06513, 0.085819, 0.14763, 0.42565, 1.5901", \
                  "0.071436, 0.091344, 0.15165, 0.4262, 1.5901");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.45555, 0.48213, 0.55378, 0.74642, 1.3966", \
                  "0.46882, 0.49531, 0.56692, 0.75954, 1.4098", \
                  "0.51702, 0.54349, 0.61506, 0.80763, 1.4578", \
                  "0.61429, 0.64079, 0.71236, 0.90487, 1.555", \
                  "0.78705, 0.81357, 0.88521, 1.0779, 1.7286");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.058307, 0.078958, 0.13748, 0.33829, 1.1805", \
                  "0.0583, 0.078959, 0.13749, 0.33832, 1.1801", \
                  "0.058281, 0.078919, 0.13749, 0.33836, 1.1798", \
                  "0.058575, 0.079171, 0.13766, 0.33844, 1.1805", \
                  "0.058492, 0.079163, 0.13781, 0.33867, 1.1806");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.17216, 0.16713, 0.1595, 0.15172, 0.14825", \
                  "0.1702, 0.16524, 0.15769, 0.15008, 0.14672", \
                  "0.17006, 0.16521, 0.15786, 0.15047, 0.14737", \
                  "0.19613, 0.19148, 0.18428, 0.17616, 0.1724", \
                  "0.3132, 0.3081, 0.29894, 0.2848, 0.27302");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01479, 0.05685, 0.2186");
          values ("0.17291, 0.16896, 0.16244, 0.15708, 0.15378", \
                  "0.17018, 0.16618, 0.15966, 0.15429, 0.15098", \
                  "0.1684, 0.16439, 0.15783, 0.15241, 0.14911", \
                  "0.17151, 0.16747, 0.16085, 0.1553, 0.15197", \
                  "0.18583, 0.1818, 0.17514, 0.16957, 0.16627");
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
      value : 0.18423;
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
      max_transition : 2.5074;
      capacitance : 0.0021595;
      rise_capacitance : 0.0021608;
      fall_capacitance : 0.0021583;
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
          values ("0.25372, 0.3038, 0.4234, 0.71247, 1.4302", \
                  "0.26457, 0.31448, 0.43378, 0.72285, 1.4408", \
                  "0.30178, 0.35058, 0.46856, 0.75786, 1.4775", \
                  "0.36218, 0.41207, 0.53142, 0.82221, 1.5434", \
                  "0.34492, 0.40686, 0.54784, 0.86727, 1.6039");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.091961, 0.14644, 0.2867, 0.64487, 1.5561", \
                  "0.091968, 0.14652, 0.28687, 0.64489, 1.5561", \
                  "0.092157, 0.14655, 0.28689, 0.64487, 1.5562", \
                  "0.098019, 0.1524, 0.29252, 0.6474, 1.5562", \
                  "0.12559, 0.18782, 0.33815, 0.69212, 1.5755");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.17402, 0.19205, 0.22649, 0.293, 0.42976", \
                  "0.18485, 0.20288, 0.23744, 0.30407, 0.44095", \
                  "0.23614, 0.25446, 0.28959, 0.35672, 0.49387", \
                  "0.38822, 0.41129, 0.45338, 0.5282, 0.67115", \
                  "0.78107, 0.81549, 0.87548, 0.97401, 1.1414");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.043804, 0.06012, 0.095685, 0.17428, 0.36565", \
                  "0.044034, 0.060367, 0.095806, 0.17431, 0.36575", \
                  "0.045331, 0.061439, 0.096587, 0.17465, 0.36579", \
                  "0.058198, 0.075431, 0.11084, 0.18695, 0.37277", \
                  "0.088422, 0.10969, 0.15046, 0.22988, 0.40787");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.013752, 0.013914, 0.014158, 0.014399, 0.014547", \
                  "0.013777, 0.013933, 0.014169, 0.014409, 0.014562", \
                  "0.015558, 0.015683, 0.015884, 0.016128, 0.016325", \
                  "0.027286, 0.027381, 0.027537, 0.027759, 0.028", \
                  "0.07874, 0.078803, 0.078921, 0.079107, 0.079332");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.002545, 0.006478, 0.01649, 0.04197");
          values ("0.055696, 0.055822, 0.055945, 0.055976, 0.055976", \
                  "0.055054, 0.05516, 0.055268, 0.05532, 0.05532", \
                  "0.056482, 0.05657, 0.05669, 0.056764, 0.056783", \
                  "0.0684, 0.068465, 0.068582, 0.068696, 0.068758", \
                  "0.11905, 0.11911, 0.11921, 0.11936, 0.11948");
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
      max_transition : 2.5074;
      capacitance : 0.0021283;
      rise_capacitance : 0.0021282;
      fall_capacitance : 0.0021284;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0022653;
      rise_capacitance : 0.0022666;
      fall_capacitance : 0.002264;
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
          values ("0.47685, 0.50909, 0.5902, 0.80459, 1.6157", \
                  "0.49372, 0.52594, 0.60702, 0.82139, 1.6322", \
                  "0.55052, 0.58257, 0.66333, 0.87762, 1.6886", \
                  "0.67748, 0.70933, 0.78972, 1.0039, 1.8152", \
                  "0.87646, 0.90811, 0.98818, 1.2023, 2.0137");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.078948, 0.10243, 0.16763, 0.4299, 1.5887", \
                  "0.078861, 0.10235, 0.16757, 0.43006, 1.5887", \
                  "0.078156, 0.10155, 0.16678, 0.42991, 1.589", \
                  "0.077354, 0.10067, 0.16589, 0.4297, 1.5891", \
                  "0.076653, 0.099929, 0.16522, 0.4295, 1.5883");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.62987, 0.65917, 0.73763, 0.94374, 1.5992", \
                  "0.64869, 0.678, 0.75645, 0.96256, 1.618", \
                  "0.71488, 0.74419, 0.82263, 1.0287, 1.6842", \
                  "0.89005, 0.91932, 0.99773, 1.2038, 1.8593", \
                  "1.2234, 1.2526, 1.331, 1.5371, 2.1926");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.069612, 0.092681, 0.15533, 0.35695, 1.1837", \
                  "0.069616, 0.092682, 0.15535, 0.35693, 1.1837", \
                  "0.069615, 0.092682, 0.15535, 0.35694, 1.1841", \
                  "0.069655, 0.092685, 0.15533, 0.35686, 1.184", \
                  "0.06963, 0.092619, 0.15534, 0.35696, 1.1843");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.19511, 0.18922, 0.1797, 0.1694, 0.16368", \
                  "0.19477, 0.18889, 0.17938, 0.16909, 0.16335", \
                  "0.19247, 0.18664, 0.17726, 0.16716, 0.16157", \
                  "0.19053, 0.18477, 0.17554, 0.16565, 0.16026", \
                  "0.19224, 0.18652, 0.17739, 0.16767, 0.16176");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.19014, 0.18546, 0.17666, 0.16833, 0.1628", \
                  "0.18998, 0.1853, 0.1765, 0.16815, 0.16263", \
                  "0.18989, 0.18521, 0.17641, 0.16806, 0.16254", \
                  "0.19455, 0.18987, 0.18105, 0.1727, 0.16719", \
                  "0.20832, 0.20362, 0.19478, 0.18643, 0.18095");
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
          values ("0.51098, 0.54321, 0.62431, 0.83871, 1.6499", \
                  "0.52935, 0.56159, 0.64269, 0.85707, 1.6679", \
                  "0.56986, 0.60208, 0.68316, 0.89754, 1.7087", \
                  "0.63254, 0.66471, 0.74571, 0.96003, 1.7706", \
                  "0.71321, 0.74523, 0.82597, 1.0403, 1.8516");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.078935, 0.10241, 0.16762, 0.42994, 1.5899", \
                  "0.078929, 0.10242, 0.16761, 0.42993, 1.5889", \
                  "0.07885, 0.10234, 0.16755, 0.42999, 1.5889", \
                  "0.078609, 0.10211, 0.16729, 0.42982, 1.59", \
                  "0.078094, 0.10149, 0.16671, 0.42984, 1.5894");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.71261, 0.74188, 0.82034, 1.0265, 1.6819", \
                  "0.72953, 0.75884, 0.83726, 1.0434, 1.6988", \
                  "0.781, 0.81028, 0.88872, 1.0948, 1.7503", \
                  "0.87902, 0.90834, 0.98675, 1.1929, 1.8483", \
                  "1.0868, 1.116, 1.1945, 1.4006, 2.0561");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.069631, 0.092691, 0.15535, 0.35695, 1.1842", \
                  "0.069607, 0.09267, 0.15535, 0.35695, 1.1842", \
                  "0.06962, 0.092645, 0.15535, 0.35695, 1.1842", \
                  "0.069614, 0.092676, 0.15535, 0.35695, 1.1842", \
                  "0.069615, 0.09269, 0.15532, 0.35695, 1.1842");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.20136, 0.19547, 0.18595, 0.17566, 0.16986", \
                  "0.20119, 0.19531, 0.18578, 0.17549, 0.16972", \
                  "0.201, 0.19512, 0.18561, 0.17531, 0.16962", \
                  "0.20118, 0.19531, 0.18587, 0.17563, 0.17007", \
                  "0.20367, 0.19785, 0.18848, 0.17841, 0.17239");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.003845, 0.01478, 0.05683, 0.2185");
          values ("0.19341, 0.18873, 0.17992, 0.17158, 0.16606", \
                  "0.19321, 0.18853, 0.17973, 0.17139, 0.16587", \
                  "0.19317, 0.18849, 0.17969, 0.17135, 0.16583", \
                  "0.19396, 0.18928, 0.18047, 0.17213, 0.16661", \
                  "0.19883, 0.19414, 0.18533, 0.17698, 0.17147");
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
      max_transition : 2.5074;
      capacitance : 0.001987;
      rise_capacitance : 0.0019873;
      fall_capacitance : 0.0019866;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0022654;
      rise_capacitance : 0.0022669;
      fall_capacitance : 0.0022639;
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
          values ("0.076917, 0.09349, 0.14628, 0.35074, 1.1903", \
                  "0.093619, 0.1101, 0.16285, 0.36745, 1.207", \
                  "0.14542, 0.16321, 0.21683, 0.42143, 1.2611", \
                  "0.23628, 0.26106, 0.32039, 0.52577, 1.3652", \
                  "0.37725, 0.4146, 0.49782, 0.70891, 1.5487");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.022768, 0.038589, 0.10661, 0.4006, 1.6173", \
                  "0.022782, 0.03863, 0.10664, 0.40043, 1.6176", \
                  "0.027717, 0.042194, 0.10768, 0.40072, 1.6173", \
                  "0.045344, 0.059408, 0.11571, 0.40261, 1.6162", \
                  "0.079028, 0.099361, 0.1507, 0.41042, 1.6207");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.066014, 0.08048, 0.1263, 0.30344, 1.0307", \
                  "0.084909, 0.099279, 0.14517, 0.32242, 1.0495", \
                  "0.13919, 0.1552, 0.2024, 0.37969, 1.107", \
                  "0.2297, 0.25225, 0.30627, 0.48473, 1.2114", \
                  "0.3623, 0.39663, 0.4728, 0.66033, 1.3874");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.018879, 0.03219, 0.087877, 0.32755, 1.3196", \
                  "0.018947, 0.03227, 0.087899, 0.32757, 1.3191", \
                  "0.024423, 0.03651, 0.089341, 0.32756, 1.3197", \
                  "0.041637, 0.053674, 0.09946, 0.33016, 1.3191", \
                  "0.075212, 0.092389, 0.13538, 0.34133, 1.3231");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0033339, 0.0034357, 0.0035724, 0.003574, 0.0033686", \
                  "0.003212, 0.0032966, 0.0034222, 0.0034474, 0.0032485", \
                  "0.0032243, 0.0032595, 0.0033583, 0.0034085, 0.0032416", \
                  "0.0039191, 0.0038737, 0.0038952, 0.0039197, 0.0037593", \
                  "0.0071159, 0.0068827, 0.0067162, 0.0066623, 0.0064594");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0057904, 0.0059249, 0.0060497, 0.0060917, 0.0061035", \
                  "0.0056344, 0.0057449, 0.0058853, 0.0059474, 0.0059646", \
                  "0.00562, 0.0056799, 0.0058121, 0.0059245, 0.005966", \
                  "0.0063192, 0.0062902, 0.0063453, 0.0064658, 0.0065395", \
                  "0.0095434, 0.009314, 0.009184, 0.009214, 0.0092975");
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
          values ("0.11022, 0.12678, 0.17958, 0.38396, 1.2235", \
                  "0.12824, 0.14479, 0.19758, 0.40195, 1.2414", \
                  "0.16824, 0.18477, 0.23758, 0.44203, 1.2812", \
                  "0.2327, 0.24958, 0.30263, 0.50702, 1.3461", \
                  "0.32264, 0.34151, 0.39641, 0.60132, 1.4405");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.022789, 0.038599, 0.10657, 0.40047, 1.6169", \
                  "0.022793, 0.038611, 0.10658, 0.40061, 1.6174", \
                  "0.022918, 0.038683, 0.10668, 0.40049, 1.6171", \
                  "0.024062, 0.039602, 0.10681, 0.40036, 1.6177", \
                  "0.029182, 0.044132, 0.10912, 0.40092, 1.6177");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.096928, 0.11166, 0.15783, 0.33524, 1.0625", \
                  "0.11589, 0.13061, 0.17679, 0.3542, 1.0813", \
                  "0.16081, 0.17551, 0.22172, 0.39915, 1.1264", \
                  "0.24371, 0.25872, 0.30524, 0.48261, 1.21", \
                  "0.39179, 0.40895, 0.45742, 0.63518, 1.3624");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.019594, 0.032828, 0.088324, 0.3277, 1.3197", \
                  "0.019596, 0.032837, 0.088276, 0.32773, 1.3191", \
                  "0.019747, 0.032916, 0.08834, 0.32773, 1.3201", \
                  "0.020962, 0.03388, 0.088603, 0.32748, 1.3203", \
                  "0.027098, 0.039129, 0.091117, 0.32798, 1.3189");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0093171, 0.0094211, 0.0095507, 0.0095356, 0.0093194", \
                  "0.0091559, 0.0092546, 0.0093894, 0.0093748, 0.0091576", \
                  "0.0092251, 0.009315, 0.009444, 0.0094446, 0.0091963", \
                  "0.010259, 0.010331, 0.010457, 0.010469, 0.010225", \
                  "0.014964, 0.014998, 0.015095, 0.015145, 0.014898");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004119, 0.01696, 0.06987, 0.2878");
          values ("0.0071043, 0.0072278, 0.0073511, 0.0073931, 0.0074031", \
                  "0.0069006, 0.0070216, 0.0071475, 0.0071898, 0.0071998", \
                  "0.006928, 0.0070373, 0.0071695, 0.0072212, 0.0072329", \
                  "0.0079405, 0.0080253, 0.0081615, 0.0082392, 0.0082588", \
                  "0.012696, 0.012735, 0.012849, 0.012957, 0.012992");
        }
      }
    }
  }
}
