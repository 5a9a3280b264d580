/* made by: python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 */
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
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 48.455;
    leakage_power () {
      when : "!A";
      value : 48.455;
    }
    leakage_power () {
      when : "A";
      value : 24.805;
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
      capacitance : 0.0077297;
      rise_capacitance : 0.0077286;
      fall_capacitance : 0.0077308;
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
          values ("0.14674, 0.16526, 0.21697, 0.4048, 1.194", \
                  "0.16744, 0.18585, 0.23742, 0.42528, 1.2145", \
                  "0.25022, 0.26845, 0.31956, 0.50711, 1.2964", \
                  "0.54486, 0.56372, 0.6139, 0.79731, 1.5836", \
                  "1.3414, 1.3626, 1.4173, 1.5972, 2.3769");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.03698, 0.051196, 0.10352, 0.36403, 1.4831", \
                  "0.036587, 0.050886, 0.1033, 0.36402, 1.4832", \
                  "0.036009, 0.050264, 0.10296, 0.36405, 1.4831", \
                  "0.04113, 0.05456, 0.10479, 0.36407, 1.4833", \
                  "0.050155, 0.064494, 0.11389, 0.36526, 1.4841");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.27864, 0.29932, 0.35894, 0.53976, 1.2472", \
                  "0.29145, 0.31207, 0.37163, 0.55241, 1.2599", \
                  "0.32694, 0.34756, 0.40708, 0.58782, 1.2953", \
                  "0.38935, 0.41001, 0.46966, 0.65065, 1.3581", \
                  "0.49676, 0.51744, 0.57707, 0.75803, 1.4658");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.042486, 0.058757, 0.10906, 0.31101, 1.2308", \
                  "0.042432, 0.05878, 0.10906, 0.31101, 1.2308", \
                  "0.042461, 0.058745, 0.10907, 0.31101, 1.2309", \
                  "0.042641, 0.058991, 0.10939, 0.31131, 1.2308", \
                  "0.042696, 0.059043, 0.10946, 0.31149, 1.2312");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.17765, 0.17254, 0.16591, 0.16114, 0.15741", \
                  "0.17671, 0.17168, 0.16515, 0.16048, 0.15682", \
                  "0.18867, 0.18376, 0.17709, 0.1719, 0.16814", \
                  "0.26641, 0.26061, 0.2504, 0.23766, 0.22772", \
                  "0.45561, 0.44826, 0.43452, 0.41207, 0.39009");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.20714, 0.20116, 0.1911, 0.18272, 0.17785", \
                  "0.20343, 0.19742, 0.18729, 0.17884, 0.17401", \
                  "0.20413, 0.19811, 0.18795, 0.17944, 0.17463", \
                  "0.21323, 0.20718, 0.19691, 0.18825, 0.18341", \
                  "0.24518, 0.23912, 0.22877, 0.22007, 0.21525");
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
    cell_leakage_power : 0.60622;
    leakage_power () {
      when : "!A";
      value : 0.39245;
    }
    leakage_power () {
      when : "A";
      value : 0.60622;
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
      capacitance : 0.0022237;
      rise_capacitance : 0.0022235;
      fall_capacitance : 0.0022239;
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
          values ("0.1723, 0.23186, 0.45694, 1.3579, 5.0867", \
                  "0.18169, 0.24093, 0.46575, 1.367, 5.0961", \
                  "0.21223, 0.27037, 0.49461, 1.3977, 5.1281", \
                  "0.23748, 0.30015, 0.52933, 1.4353, 5.168", \
                  "0.1358, 0.22071, 0.50826, 1.468, 5.2061");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.055347, 0.12119, 0.39945, 1.5586, 6.383", \
                  "0.055362, 0.12121, 0.3995, 1.5586, 6.3827", \
                  "0.056211, 0.12147, 0.39959, 1.5586, 6.3833", \
                  "0.063617, 0.13012, 0.40511, 1.5588, 6.3842", \
                  "0.088321, 0.17255, 0.47867, 1.5892, 6.3847");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.11831, 0.14238, 0.20706, 0.41096, 1.2164", \
                  "0.12976, 0.15385, 0.21876, 0.42275, 1.2282", \
                  "0.1812, 0.20666, 0.27299, 0.47757, 1.2832", \
                  "0.32403, 0.35768, 0.43658, 0.6494, 1.456", \
                  "0.70453, 0.75767, 0.87185, 1.1244, 1.9439");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.029776, 0.052006, 0.12754, 0.43234, 1.7507", \
                  "0.030076, 0.052251, 0.1276, 0.43234, 1.7507", \
                  "0.033036, 0.054495, 0.12851, 0.43248, 1.7507", \
                  "0.045045, 0.06894, 0.14195, 0.43686, 1.7507", \
                  "0.073839, 0.10477, 0.18662, 0.46875, 1.7544");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.01663, 0.016987, 0.017483, 0.017674, 0.017867", \
                  "0.0172, 0.017539, 0.018019, 0.018228, 0.018431", \
                  "0.022809, 0.023073, 0.02352, 0.023824, 0.02409", \
                  "0.052141, 0.052336, 0.052708, 0.053086, 0.053474", \
                  "0.16882, 0.16896, 0.16924, 0.16959, 0.17012");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.067802, 0.068037, 0.068181, 0.068217, 0.068224", \
                  "0.067485, 0.06768, 0.067836, 0.067889, 0.067901", \
                  "0.073045, 0.073214, 0.073418, 0.073523, 0.073553", \
                  "0.10247, 0.10261, 0.10284, 0.10304, 0.10313", \
                  "0.21814, 0.21827, 0.21852, 0.21883, 0.21905");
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
    cell_leakage_power : 238.94;
    leakage_power () {
      when : "!A&!ISO";
      value : 238.94;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 169.62;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 198.08;
    }
    leakage_power () {
      when : "A&ISO";
      value : 148.58;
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
      capacitance : 0.0021994;
      rise_capacitance : 0.0021992;
      fall_capacitance : 0.0021996;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0023554;
      rise_capacitance : 0.0023555;
      fall_capacitance : 0.0023552;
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
          values ("0.26584, 0.28646, 0.34252, 0.53041, 1.3186", \
                  "0.28184, 0.30246, 0.3585, 0.54639, 1.3346", \
                  "0.33086, 0.35138, 0.40724, 0.59514, 1.3834", \
                  "0.41859, 0.43902, 0.4947, 0.68259, 1.4709", \
                  "0.54845, 0.56878, 0.62426, 0.81208, 1.6004");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.042748, 0.058268, 0.1104, 0.3647, 1.4833", \
                  "0.042731, 0.058212, 0.11036, 0.3647, 1.4833", \
                  "0.042416, 0.057887, 0.11007, 0.36468, 1.4833", \
                  "0.042163, 0.057549, 0.1098, 0.36466, 1.4834", \
                  "0.041906, 0.057264, 0.10954, 0.36465, 1.4833");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.36839, 0.39083, 0.45514, 0.64472, 1.3532", \
                  "0.38645, 0.4089, 0.47321, 0.66278, 1.3713", \
                  "0.44445, 0.4669, 0.5312, 0.72077, 1.4292", \
                  "0.56588, 0.58832, 0.65261, 0.84218, 1.5507", \
                  "0.79787, 0.82032, 0.88461, 1.0742, 1.7827");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.049453, 0.067422, 0.12069, 0.32119, 1.232", \
                  "0.049448, 0.067422, 0.12069, 0.32119, 1.232", \
                  "0.049456, 0.067427, 0.12071, 0.32119, 1.232", \
                  "0.049497, 0.067436, 0.12073, 0.3212, 1.232", \
                  "0.049567, 0.067512, 0.12076, 0.3214, 1.2324");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.20893, 0.20259, 0.19351, 0.18573, 0.18137", \
                  "0.20859, 0.20224, 0.19319, 0.18542, 0.18106", \
                  "0.20677, 0.20051, 0.19156, 0.18391, 0.17966", \
                  "0.20751, 0.2013, 0.19245, 0.18488, 0.18075", \
                  "0.21741, 0.21124, 0.20242, 0.19479, 0.1908");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.22447, 0.21772, 0.20474, 0.1926, 0.18516", \
                  "0.22429, 0.21754, 0.20456, 0.19242, 0.18498", \
                  "0.22647, 0.21972, 0.20674, 0.1946, 0.18716", \
                  "0.23783, 0.23107, 0.21806, 0.20594, 0.19849", \
                  "0.26922, 0.26245, 0.24941, 0.2373, 0.22987");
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
          values ("0.28776, 0.30839, 0.36445, 0.55234, 1.3406", \
                  "0.30264, 0.32327, 0.37932, 0.56721, 1.3554", \
                  "0.32671, 0.34732, 0.40336, 0.59126, 1.3795", \
                  "0.35652, 0.3771, 0.43309, 0.62099, 1.4092", \
                  "0.36324, 0.38374, 0.43957, 0.62748, 1.4158");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.042854, 0.058288, 0.11039, 0.3647, 1.4832", \
                  "0.042799, 0.058267, 0.11039, 0.36471, 1.4833", \
                  "0.042735, 0.058228, 0.11037, 0.3647, 1.4833", \
                  "0.042629, 0.058116, 0.11028, 0.3647, 1.4832", \
                  "0.042346, 0.057808, 0.11003, 0.36468, 1.4833");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.43005, 0.4525, 0.5168, 0.70637, 1.4149", \
                  "0.44601, 0.46846, 0.53276, 0.72233, 1.4308", \
                  "0.48656, 0.509, 0.57331, 0.76288, 1.4714", \
                  "0.57006, 0.59251, 0.65681, 0.84639, 1.5549", \
                  "0.77596, 0.79843, 0.86273, 1.0523, 1.7608");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.049478, 0.067424, 0.1207, 0.32119, 1.2321", \
                  "0.049454, 0.06743, 0.1207, 0.32119, 1.232", \
                  "0.049475, 0.067434, 0.1207, 0.32119, 1.232", \
                  "0.04947, 0.06743, 0.12072, 0.32121, 1.2322", \
                  "0.049577, 0.067517, 0.12076, 0.32141, 1.2327");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.21676, 0.21041, 0.20132, 0.19355, 0.18921", \
                  "0.21664, 0.21028, 0.20119, 0.19342, 0.18909", \
                  "0.21694, 0.2106, 0.20152, 0.19376, 0.18943", \
                  "0.21949, 0.21317, 0.20413, 0.19639, 0.1921", \
                  "0.23068, 0.22441, 0.21548, 0.20787, 0.20366");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.22868, 0.22192, 0.20894, 0.1968, 0.18936", \
                  "0.22853, 0.22178, 0.2088, 0.19666, 0.18922", \
                  "0.22901, 0.22226, 0.20927, 0.19713, 0.18969", \
                  "0.23225, 0.2255, 0.21251, 0.20036, 0.19292", \
                  "0.2487, 0.24194, 0.22892, 0.21676, 0.20932");
        }
      }
    }
  }
  cell (ISO_AND_X1) {
    area : 18.144;
    is_isolation_cell : true;
    cell_leakage_power : 213.25;
    leakage_power () {
      when : "!A&!ISO";
      value : 213.25;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 165.45;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 176.53;
    }
    leakage_power () {
      when : "A&ISO";
      value : 144.04;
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
      capacitance : 0.0020509;
      rise_capacitance : 0.0020508;
      fall_capacitance : 0.0020509;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0023551;
      rise_capacitance : 0.0023551;
      fall_capacitance : 0.0023551;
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
          values ("0.052188, 0.063396, 0.098412, 0.23293, 0.7902", \
                  "0.068074, 0.079181, 0.11417, 0.24877, 0.80608", \
                  "0.10515, 0.11821, 0.1547, 0.28969, 0.84698", \
                  "0.16599, 0.18395, 0.22681, 0.3624, 0.9202", \
                  "0.26513, 0.29043, 0.35293, 0.50252, 1.0661");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.015381, 0.025822, 0.070166, 0.2647, 1.08", \
                  "0.015553, 0.025956, 0.070197, 0.26471, 1.0798", \
                  "0.021592, 0.031029, 0.072598, 0.26496, 1.0799", \
                  "0.034499, 0.045489, 0.081232, 0.26715, 1.0811", \
                  "0.06134, 0.076304, 0.11621, 0.28357, 1.087");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.043969, 0.053653, 0.084738, 0.20611, 0.70957", \
                  "0.061581, 0.071224, 0.10238, 0.22386, 0.72736", \
                  "0.098045, 0.10988, 0.1429, 0.2647, 0.76811", \
                  "0.15303, 0.1695, 0.20914, 0.33211, 0.83565", \
                  "0.22762, 0.25125, 0.30899, 0.44715, 0.95718");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.012472, 0.021625, 0.060414, 0.22889, 0.93355", \
                  "0.01293, 0.021883, 0.060461, 0.2289, 0.93354", \
                  "0.019176, 0.027432, 0.063102, 0.22923, 0.93352", \
                  "0.031967, 0.041482, 0.072712, 0.23166, 0.93436", \
                  "0.058796, 0.071697, 0.10647, 0.25036, 0.94137");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!ISO";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0040038, 0.0041091, 0.004285, 0.0043531, 0.0042491", \
                  "0.0039209, 0.0039811, 0.0041373, 0.0042396, 0.0041558", \
                  "0.0044413, 0.0043972, 0.0044582, 0.0045695, 0.0045252", \
                  "0.0071745, 0.0069246, 0.0067773, 0.0067825, 0.0067663", \
                  "0.017909, 0.01719, 0.016504, 0.016154, 0.016038");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0070554, 0.0072104, 0.0073786, 0.0074384, 0.0074518", \
                  "0.0069272, 0.0070297, 0.0072104, 0.0073171, 0.0073473", \
                  "0.0074356, 0.0074306, 0.0075423, 0.0076868, 0.0077502", \
                  "0.010229, 0.010002, 0.0099107, 0.0099922, 0.010082", \
                  "0.021035, 0.020313, 0.019661, 0.019414, 0.019424");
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
          values ("0.07343, 0.084641, 0.11965, 0.25411, 0.81135", \
                  "0.08793, 0.099128, 0.13413, 0.26861, 0.82584", \
                  "0.11314, 0.12437, 0.15937, 0.29384, 0.85108", \
                  "0.15111, 0.16278, 0.19826, 0.33283, 0.88993", \
                  "0.19501, 0.20852, 0.24598, 0.38122, 0.93851");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.015387, 0.025823, 0.070165, 0.26471, 1.08", \
                  "0.015403, 0.025839, 0.070169, 0.26471, 1.0801", \
                  "0.015636, 0.026011, 0.070147, 0.2647, 1.08", \
                  "0.016963, 0.027181, 0.070741, 0.26463, 1.0798", \
                  "0.021513, 0.031653, 0.07327, 0.26526, 1.0802");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.064637, 0.074531, 0.10586, 0.22738, 0.73094", \
                  "0.08059, 0.090472, 0.12181, 0.24335, 0.74691", \
                  "0.11192, 0.12183, 0.1532, 0.27471, 0.77828", \
                  "0.16971, 0.18009, 0.2119, 0.33351, 0.83694", \
                  "0.2737, 0.28617, 0.31997, 0.44202, 0.94549");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.013056, 0.022108, 0.060716, 0.22904, 0.93368", \
                  "0.01306, 0.022131, 0.060717, 0.22905, 0.93365", \
                  "0.013335, 0.02233, 0.060697, 0.22902, 0.93372", \
                  "0.014958, 0.023617, 0.061284, 0.22899, 0.93367", \
                  "0.020592, 0.028883, 0.064025, 0.22969, 0.93381");
        }
      }
      internal_power () {
        related_pin : "ISO";
        when : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.011399, 0.011504, 0.011676, 0.011722, 0.011611", \
                  "0.011338, 0.011437, 0.011608, 0.011659, 0.01155", \
                  "0.012127, 0.01221, 0.012374, 0.012441, 0.01234", \
                  "0.016103, 0.016147, 0.016289, 0.016381, 0.016301", \
                  "0.03149, 0.031448, 0.031524, 0.031626, 0.031579");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.0186, 0.06338, 0.216, 0.7359, 2.5074");
          index_2 ("0.001, 0.004162, 0.01732, 0.07208, 0.3");
          values ("0.0085261, 0.0086642, 0.0088237, 0.0088837, 0.0088989", \
                  "0.0084053, 0.0085376, 0.0087022, 0.0087655, 0.0087812", \
                  "0.0091175, 0.009227, 0.0093954, 0.0094745, 0.0094941", \
                  "0.013065, 0.013125, 0.01328, 0.013388, 0.013416", \
                  "0.028576, 0.028539, 0.028612, 0.028734, 0.028766");
        }
      }
    }
  }
}
