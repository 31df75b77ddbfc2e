library (stilt_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (stilt_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : stilt_typ_1p2V_3p3V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2");
    index_2 ("0.005, 0.05, 0.15, 0.6");
  }
  power_lut_template (energy_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2");
    index_2 ("0.005, 0.05, 0.15, 0.6");
  }
  cell (iso_and_x1) {
    area : 14.5152;
    is_isolation_cell : true;
    cell_leakage_power : 111.454;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDD;
      value : 108.86;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDD;
      value : 107.682;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDD;
      value : 105.857;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDD;
      value : 123.416;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_data_pin : true;
      capacitance : 0.00254267;
      rise_capacitance : 0.00253585;
      fall_capacitance : 0.00254267;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00251697;
      rise_capacitance : 0.00251697;
      fall_capacitance : 0.00249747;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_signal_level : VDD;
      function : "A & EN";
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        when : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0802057, 0.207141, 0.482575, 1.72112", \
            "0.111444, 0.23835, 0.513963, 1.75255", \
            "0.186287, 0.316122, 0.591713, 1.83028", \
            "0.285035, 0.42474, 0.700098, 1.9387" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0349882, 0.210517, 0.609925, 2.4082", \
            "0.035343, 0.210451, 0.609959, 2.4082", \
            "0.0451521, 0.212065, 0.610105, 2.40822", \
            "0.0669635, 0.216493, 0.612431, 2.40853" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0680894, 0.169614, 0.388883, 1.37474", \
            "0.101424, 0.203291, 0.422643, 1.40853", \
            "0.173262, 0.27966, 0.498973, 1.48465", \
            "0.259957, 0.37947, 0.598613, 1.58398" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0273873, 0.157507, 0.454066, 1.78961", \
            "0.0282444, 0.157452, 0.454065, 1.78963", \
            "0.0388197, 0.159854, 0.454467, 1.78963", \
            "0.0604222, 0.167602, 0.457204, 1.79025" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        when : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0845713, 0.211404, 0.486864, 1.72539", \
            "0.113988, 0.24094, 0.516476, 1.75503", \
            "0.186309, 0.316217, 0.591765, 1.83032", \
            "0.284562, 0.424777, 0.700321, 1.93866" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0349554, 0.210452, 0.609948, 2.40819", \
            "0.0352448, 0.210508, 0.609958, 2.40822", \
            "0.0430813, 0.211605, 0.610035, 2.40822", \
            "0.0625129, 0.216325, 0.611769, 2.40839" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0722169, 0.174196, 0.393656, 1.37973", \
            "0.106242, 0.208543, 0.4281, 1.41422", \
            "0.184726, 0.290892, 0.510468, 1.49646", \
            "0.281439, 0.398991, 0.618419, 1.60419" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0284268, 0.157756, 0.454259, 1.78982", \
            "0.0286176, 0.157818, 0.454311, 1.78984", \
            "0.0381534, 0.159742, 0.454703, 1.78988", \
            "0.0579706, 0.166584, 0.457287, 1.79055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "EN";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00465758, 0.00495463, 0.00499663, 0.00501106", \
            "0.00439088, 0.00470045, 0.00478062, 0.00481545", \
            "0.00487151, 0.00508463, 0.00521256, 0.00528939", \
            "0.00702858, 0.00703867, 0.00715879, 0.00727402" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00842971, 0.00863916, 0.00866194, 0.00867065", \
            "0.00814815, 0.00844808, 0.00850397, 0.00852662", \
            "0.00854438, 0.00881218, 0.00892062, 0.0089765", \
            "0.0107378, 0.0108102, 0.010934, 0.0110252" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        when : "A";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00469117, 0.00498511, 0.00502423, 0.00503866", \
            "0.00447704, 0.00479489, 0.00485982, 0.00488505", \
            "0.00460691, 0.00486095, 0.00497856, 0.00504219", \
            "0.00624522, 0.00631243, 0.00644119, 0.00655162" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00954062, 0.00977425, 0.0098043, 0.00981615", \
            "0.00931907, 0.00962314, 0.00968397, 0.0097097", \
            "0.00972686, 0.00998266, 0.0100947, 0.0101541", \
            "0.0118543, 0.0119176, 0.0120417, 0.0121366" \
          );
        }
      }
    }
  }
  cell (lsdn_x1) {
    area : 47.1744;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 15.7703;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 22.0022;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 9.53854;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      capacitance : 0.00242508;
      rise_capacitance : 0.0024232;
      fall_capacitance : 0.00242508;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_signal_level : VDD;
      function : "A";
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.115679, 0.565648, 1.56464, 6.06104", \
            "0.130232, 0.581482, 1.58056, 6.07696", \
            "0.0863009, 0.549932, 1.54918, 6.04554", \
            "-0.138109, 0.326166, 1.33509, 5.83132" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0880198, 0.725553, 2.14432, 8.52871", \
            "0.0890938, 0.725548, 2.14432, 8.52871", \
            "0.097107, 0.730453, 2.14433, 8.52871", \
            "0.10591, 0.738736, 2.15335, 8.52871" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.383368, 0.653872, 1.20306, 3.67362", \
            "0.392678, 0.662888, 1.21211, 3.68273", \
            "0.58869, 0.858809, 1.40806, 3.87867", \
            "1.16078, 1.43096, 1.9803, 4.45092" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0863637, 0.398368, 1.14745, 4.53731", \
            "0.0863341, 0.398479, 1.14747, 4.53731", \
            "0.0863211, 0.398501, 1.14749, 4.53732", \
            "0.0863765, 0.39851, 1.1475, 4.53732" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "-0.000469413, -0.000470875, -0.00049247, -0.00050349", \
            "-0.000662374, -0.000570956, -0.000586072, -0.000597091", \
            "-0.000885519, -0.000747001, -0.000739676, -0.000748296", \
            "-0.00106851, -0.000942974, -0.000906489, -0.000901429" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0084626, 0.00858654, 0.00856715, 0.00854876", \
            "0.00768514, 0.00778585, 0.007775, 0.00776408", \
            "0.00735891, 0.0074575, 0.00745146, 0.00743994", \
            "0.00721132, 0.0073089, 0.00731718, 0.00730806" \
          );
        }
      }
    }
  }
  cell (lsup_ccm_x1) {
    area : 87.0912;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 2.97996e+06;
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
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.57478;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 5.95992e+06;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.00673996;
      rise_capacitance : 0.00673996;
      fall_capacitance : 0.00613243;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      function : "A";
      power_down_function : "!VDD + !VDDH + VSS";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.14761, 1.36275, 1.88965, 4.45483", \
            "1.18957, 1.4047, 1.93159, 4.49677", \
            "1.34651, 1.56166, 2.08856, 4.65378", \
            "1.78397, 1.99911, 2.52616, 5.09183" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.136768, 0.464604, 1.28923, 5.02393", \
            "0.136839, 0.464608, 1.28923, 5.02393", \
            "0.136862, 0.464602, 1.28922, 5.02393", \
            "0.136946, 0.464601, 1.28922, 5.02392" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.17457, 1.36356, 1.67282, 2.81128", \
            "1.18634, 1.37532, 1.68458, 2.82304", \
            "1.22543, 1.41442, 1.72367, 2.86204", \
            "1.14335, 1.33221, 1.64132, 2.77922" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.318089, 0.471566, 0.778901, 2.0442", \
            "0.318001, 0.471532, 0.778922, 2.04419", \
            "0.31792, 0.471413, 0.77876, 2.0439", \
            "0.318898, 0.471862, 0.778569, 2.04277" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00022663, 0.000226628, 0.000226637, 0.000226597", \
            "0.000226649, 0.000226445, 0.000226498, 0.00022647", \
            "0.000226313, 0.000226054, 0.000226066, 0.000226097", \
            "0.000226751, 0.000226726, 0.000226738, 0.000226774" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "-1.11809e-05, -1.11931e-05, -1.10482e-05, -1.00777e-05", \
            "-1.09892e-05, -1.10355e-05, -1.08925e-05, -9.9141e-06", \
            "-1.10486e-05, -1.10831e-05, -1.09387e-05, -9.96726e-06", \
            "-1.13677e-05, -1.13757e-05, -1.12302e-05, -1.02745e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.471227, 0.424951, 0.398861, 0.482255", \
            "0.470567, 0.424298, 0.398208, 0.481593", \
            "0.468205, 0.421929, 0.395852, 0.479273", \
            "0.462251, 0.415962, 0.390041, 0.473933" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.79723, 0.890116, 1.06918, 1.67802", \
            "0.797158, 0.89004, 1.0691, 1.67793", \
            "0.798428, 0.891251, 1.0702, 1.67878", \
            "0.805075, 0.897336, 1.07548, 1.68213" \
          );
        }
      }
    }
  }
  cell (lsup_xc_x1) {
    area : 72.576;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 20.1877;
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
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 12.2542;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.52367;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 25.2569;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.34069;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.00541538;
      rise_capacitance : 0.00541538;
      fall_capacitance : 0.00541255;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      function : "A";
      power_down_function : "!VDD + !VDDH + VSS";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.418685, 0.750854, 1.47301, 4.74608", \
            "0.457909, 0.789886, 1.51224, 4.78545", \
            "0.633114, 0.964626, 1.68718, 4.96076", \
            "1.16502, 1.49295, 2.21337, 5.48596" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.132269, 0.54729, 1.5822, 6.24897", \
            "0.131281, 0.547211, 1.5822, 6.24899", \
            "0.129704, 0.547073, 1.5822, 6.24899", \
            "0.125423, 0.546835, 1.5822, 6.24899" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.631026, 0.859807, 1.26387, 3.06161", \
            "0.656064, 0.884795, 1.28887, 3.08665", \
            "0.750612, 0.97924, 1.38332, 3.18111", \
            "0.901684, 1.13059, 1.5347, 3.3325" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0944748, 0.311376, 0.819524, 3.20282", \
            "0.0945337, 0.311396, 0.819519, 3.20283", \
            "0.094535, 0.311364, 0.819529, 3.20283", \
            "0.0948717, 0.311627, 0.819546, 3.20283" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "-0.0021924, -0.00219216, -0.00219208, -0.00219203", \
            "-0.00231144, -0.00231129, -0.00231127, -0.00231123", \
            "-0.0022006, -0.00220056, -0.00220053, -0.00220057", \
            "-0.00141592, -0.00141579, -0.00141579, -0.0014158" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0106631, 0.0106628, 0.0106629, 0.0106629", \
            "0.0105676, 0.0105679, 0.0105679, 0.0105679", \
            "0.0107814, 0.0107816, 0.0107816, 0.0107816", \
            "0.0117041, 0.0117034, 0.0117035, 0.0117035" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.203786, 0.19177, 0.187595, 0.185394", \
            "0.201488, 0.189687, 0.185665, 0.183579", \
            "0.207295, 0.195716, 0.191842, 0.190047", \
            "0.254155, 0.241385, 0.235785, 0.233211" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.201944, 0.19267, 0.189288, 0.186947", \
            "0.197547, 0.188182, 0.184808, 0.182503", \
            "0.19607, 0.186627, 0.183259, 0.180979", \
            "0.200419, 0.190848, 0.187477, 0.185195" \
          );
        }
      }
    }
  }
}
