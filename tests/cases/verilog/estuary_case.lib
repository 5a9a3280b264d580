/* Verilog writer test case: two cells in the library's form, with made-up tables */
library (estuary_case_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0634, 0.216, 0.736, 2.5074");
    index_2 ("0.001, 0.00416, 0.0173, 0.0721, 0.3");
  }
  cell (LSUP_X1) {
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.0, 3.6);
    cell_leakage_power : 0.043;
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
      capacitance : 0.00729;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.59411, 0.6033, 0.6415, 0.80083, 1.4634", \
            "0.60354, 0.61278, 0.65122, 0.81153, 1.4782", \
            "0.63565, 0.64508, 0.68432, 0.84798, 1.5286", \
            "0.74505, 0.75515, 0.79712, 0.97218, 1.7002", \
            "1.1178, 1.1301, 1.1814, 1.3953, 2.2847" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.09603, 0.11215, 0.17916, 0.45864, 1.6209", \
            "0.09827, 0.11439, 0.1814, 0.46088, 1.6232", \
            "0.1059, 0.12202, 0.18903, 0.46851, 1.6308", \
            "0.1319, 0.14802, 0.21503, 0.49451, 1.6568", \
            "0.22047, 0.23659, 0.3036, 0.58308, 1.7454" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.45675, 0.46214, 0.48455, 0.57802, 0.96672", \
            "0.46483, 0.47026, 0.49285, 0.58705, 0.97882", \
            "0.49234, 0.49792, 0.52111, 0.61782, 1.02", \
            "0.5861, 0.59217, 0.61741, 0.72267, 1.1604", \
            "0.90548, 0.91323, 0.94546, 1.0798, 1.6387" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.063944, 0.074056, 0.1161, 0.29146, 1.0207", \
            "0.065736, 0.075848, 0.1179, 0.29326, 1.0225", \
            "0.07184, 0.081952, 0.124, 0.29936, 1.0286", \
            "0.09264, 0.10275, 0.1448, 0.32016, 1.0494", \
            "0.1635, 0.17361, 0.21566, 0.39102, 1.1203" \
          );
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 0.11;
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
      capacitance : 0.00199;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.00211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A & !ISO";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ISO";
        sdf_cond : "ISO == 1'b0";
        cell_rise (delay_5x5) {
          values ( \
            "0.11873, 0.13074, 0.18067, 0.38891, 1.2549", \
            "0.12411, 0.13612, 0.18605, 0.39429, 1.2603", \
            "0.14242, 0.15443, 0.20436, 0.4126, 1.2786", \
            "0.20482, 0.21683, 0.26676, 0.475, 1.341", \
            "0.41739, 0.4294, 0.47933, 0.68757, 1.5536" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.027458, 0.046102, 0.12363, 0.44695, 1.7916", \
            "0.028802, 0.047446, 0.12497, 0.44829, 1.7929", \
            "0.03338, 0.052024, 0.12955, 0.45287, 1.7975", \
            "0.04898, 0.067624, 0.14515, 0.46847, 1.8131", \
            "0.10212, 0.12077, 0.19829, 0.52161, 1.8662" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.09586, 0.10502, 0.14313, 0.30205, 0.96296", \
            "0.10034, 0.1095, 0.14761, 0.30653, 0.96744", \
            "0.1156, 0.12476, 0.16287, 0.32179, 0.9827", \
            "0.1676, 0.17676, 0.21487, 0.37379, 1.0347", \
            "0.34474, 0.3539, 0.39201, 0.55093, 1.2118" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.021665, 0.034937, 0.090125, 0.32028, 1.2775", \
            "0.022785, 0.036057, 0.091245, 0.3214, 1.2786", \
            "0.0266, 0.039872, 0.09506, 0.32522, 1.2824", \
            "0.0396, 0.052872, 0.10806, 0.33822, 1.2954", \
            "0.083885, 0.097157, 0.15235, 0.3825, 1.3397" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_5x5) {
          values ( \
            "0.13765, 0.14934, 0.19796, 0.40072, 1.2439", \
            "0.14257, 0.15427, 0.20288, 0.40564, 1.2489", \
            "0.15936, 0.17105, 0.21967, 0.42243, 1.2657", \
            "0.21656, 0.22825, 0.27687, 0.47963, 1.3229", \
            "0.41141, 0.42311, 0.47172, 0.67448, 1.5177" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.027458, 0.046102, 0.12363, 0.44695, 1.7916", \
            "0.028802, 0.047446, 0.12497, 0.44829, 1.7929", \
            "0.03338, 0.052024, 0.12955, 0.45287, 1.7975", \
            "0.04898, 0.067624, 0.14515, 0.46847, 1.8131", \
            "0.10212, 0.12077, 0.19829, 0.52161, 1.8662" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.083918, 0.092766, 0.12956, 0.283, 0.92112", \
            "0.089742, 0.09859, 0.13538, 0.28882, 0.92694", \
            "0.10958, 0.11843, 0.15522, 0.30866, 0.94678", \
            "0.17718, 0.18603, 0.22282, 0.37626, 1.0144", \
            "0.40746, 0.41631, 0.4531, 0.60654, 1.2447" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.021665, 0.034937, 0.090125, 0.32028, 1.2775", \
            "0.022785, 0.036057, 0.091245, 0.3214, 1.2786", \
            "0.0266, 0.039872, 0.09506, 0.32522, 1.2824", \
            "0.0396, 0.052872, 0.10806, 0.33822, 1.2954", \
            "0.083885, 0.097157, 0.15235, 0.3825, 1.3397" \
          );
        }
      }
    }
  }
}
