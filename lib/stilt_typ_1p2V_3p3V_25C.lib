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
      capacitance : 0.00255455;
      rise_capacitance : 0.00254647;
      fall_capacitance : 0.00255455;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00250385;
      rise_capacitance : 0.00250385;
      fall_capacitance : 0.00248472;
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
            "0.0760178, 0.202372, 0.477797, 1.71631", \
            "0.106879, 0.233443, 0.508976, 1.74754", \
            "0.178073, 0.30722, 0.582814, 1.82134", \
            "0.271878, 0.410243, 0.685576, 1.92421" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0340549, 0.210064, 0.609586, 2.40786", \
            "0.0344912, 0.210126, 0.609581, 2.40785", \
            "0.044161, 0.211669, 0.609814, 2.40786", \
            "0.0654734, 0.215753, 0.612108, 2.40822" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0645944, 0.165581, 0.384811, 1.37065", \
            "0.097423, 0.198868, 0.418192, 1.40408", \
            "0.165401, 0.271064, 0.490381, 1.47602", \
            "0.247181, 0.365109, 0.584225, 1.56964" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0267326, 0.157046, 0.453691, 1.78927", \
            "0.0276999, 0.157136, 0.453728, 1.78929", \
            "0.0383577, 0.159407, 0.454174, 1.7893", \
            "0.0589806, 0.166611, 0.456891, 1.78995" \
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
            "0.0801605, 0.206604, 0.481981, 1.72051", \
            "0.109472, 0.235974, 0.511472, 1.75001", \
            "0.178894, 0.308208, 0.583724, 1.82224", \
            "0.272214, 0.411519, 0.687005, 1.92533" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0341187, 0.210123, 0.609564, 2.40786", \
            "0.0341065, 0.210106, 0.609581, 2.40786", \
            "0.0421026, 0.211141, 0.60971, 2.40786", \
            "0.0615007, 0.215663, 0.611408, 2.40805" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0685968, 0.170111, 0.389546, 1.37561", \
            "0.102449, 0.204266, 0.423778, 1.40987", \
            "0.177334, 0.28277, 0.502327, 1.48828", \
            "0.269292, 0.385168, 0.604568, 1.59037" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.027165, 0.157417, 0.453961, 1.78948", \
            "0.027635, 0.157398, 0.453984, 1.78951", \
            "0.037612, 0.159288, 0.454432, 1.78954", \
            "0.0562185, 0.16556, 0.456947, 1.79024" \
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
            "0.00398825, 0.00425959, 0.00429463, 0.00430666", \
            "0.00370344, 0.00398609, 0.00405942, 0.00408945", \
            "0.00420449, 0.00441491, 0.00453336, 0.00460419", \
            "0.0064017, 0.00641683, 0.00652999, 0.00663682" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00819413, 0.00837719, 0.00839599, 0.00840332", \
            "0.00794007, 0.00822365, 0.00827487, 0.00829549", \
            "0.00836181, 0.0086112, 0.00871121, 0.00876228", \
            "0.0105825, 0.0106563, 0.0107722, 0.0108563" \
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
            "0.00402023, 0.00428947, 0.00432223, 0.00433426", \
            "0.0037866, 0.00407369, 0.00413142, 0.00415305", \
            "0.00393463, 0.00418343, 0.00429216, 0.00434979", \
            "0.0056211, 0.00568759, 0.00580879, 0.00591082" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00931086, 0.00951795, 0.0095442, 0.00955455", \
            "0.00910961, 0.00939182, 0.0094477, 0.00947131", \
            "0.00952152, 0.00976967, 0.00987356, 0.00992837", \
            "0.0116792, 0.011741, 0.0118572, 0.0119451" \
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
    cell_leakage_power : 15.7704;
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
      capacitance : 0.00250213;
      rise_capacitance : 0.0025001;
      fall_capacitance : 0.00250213;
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
            "0.124429, 0.574897, 1.5738, 6.07015", \
            "0.139916, 0.591991, 1.59105, 6.0874", \
            "0.100553, 0.565909, 1.56521, 6.06153", \
            "-0.117261, 0.34909, 1.35896, 5.85508" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0907286, 0.72819, 2.14695, 8.53133", \
            "0.0914398, 0.728191, 2.14695, 8.53133", \
            "0.100905, 0.73316, 2.14697, 8.53133", \
            "0.110373, 0.743282, 2.1569, 8.53133" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.423884, 0.698004, 1.24741, 3.71799", \
            "0.426738, 0.700343, 1.24979, 3.72044", \
            "0.618735, 0.892195, 1.44168, 3.91233", \
            "1.18922, 1.46265, 2.01224, 4.48292" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.093973, 0.404139, 1.15212, 4.54185", \
            "0.0939336, 0.404253, 1.15215, 4.54185", \
            "0.0939481, 0.404271, 1.15217, 4.54185", \
            "0.0940779, 0.404292, 1.15216, 4.54186" \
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
            "0.000239823, 0.000258245, 0.00022873, 0.00021291", \
            "2.35937e-05, 0.000161284, 0.000143528, 0.000127709", \
            "-0.000234423, -4.0681e-05, -2.80764e-05, -3.78958e-05", \
            "-0.000448204, -0.000271814, -0.000218889, -0.000210229" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00884256, 0.00904229, 0.00902525, 0.00900154", \
            "0.00796813, 0.00813216, 0.00812653, 0.00811481", \
            "0.00758356, 0.00773807, 0.00773998, 0.00773019", \
            "0.00741266, 0.00755824, 0.00757636, 0.00757206" \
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
      value : 1.4838;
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
      capacitance : 0.00583128;
      rise_capacitance : 0.00583128;
      fall_capacitance : 0.00530002;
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
            "1.04479, 1.25997, 1.78707, 4.35318", \
            "1.08677, 1.30196, 1.82905, 4.39516", \
            "1.24357, 1.45875, 1.98586, 4.55199", \
            "1.68176, 1.89694, 2.42413, 4.99055" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.12887, 0.459196, 1.28463, 5.01944", \
            "0.128602, 0.459156, 1.28464, 5.01945", \
            "0.128867, 0.459165, 1.28464, 5.01945", \
            "0.128815, 0.459134, 1.28464, 5.01944" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.09428, 1.277, 1.5796, 2.6999", \
            "1.10605, 1.28877, 1.59136, 2.71166", \
            "1.13743, 1.32015, 1.62273, 2.74294", \
            "1.02947, 1.21235, 1.51489, 2.63476" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.303418, 0.449187, 0.745393, 1.95592", \
            "0.303415, 0.449234, 0.745396, 1.95592", \
            "0.303344, 0.449126, 0.745249, 1.95565", \
            "0.304673, 0.450104, 0.745517, 1.95511" \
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
            "-0.00017159, -0.000171673, -0.000171632, -0.000171612", \
            "-0.000171401, -0.000171391, -0.0001714, -0.000171342", \
            "-0.000171608, -0.000171533, -0.00017157, -0.000171568", \
            "-0.000171772, -0.000171766, -0.000171804, -0.000171806" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.000249185, 0.000249206, 0.00024926, 0.000249571", \
            "0.000249637, 0.000249652, 0.000249694, 0.000250009", \
            "0.000249611, 0.000249625, 0.000249691, 0.000250003", \
            "0.000249402, 0.000249416, 0.000249468, 0.00024977" \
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
            "0.449668, 0.403656, 0.377556, 0.461795", \
            "0.449055, 0.403013, 0.37691, 0.461166", \
            "0.446708, 0.40067, 0.37457, 0.458846", \
            "0.440999, 0.394951, 0.368947, 0.453506" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.679394, 0.759502, 0.91345, 1.42616", \
            "0.679308, 0.759416, 0.913364, 1.42609", \
            "0.680641, 0.760703, 0.914552, 1.42692", \
            "0.687842, 0.767544, 0.920776, 1.43183" \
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
      value : 1.34068;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.00654542;
      rise_capacitance : 0.00654542;
      fall_capacitance : 0.00654294;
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
            "0.374064, 0.702834, 1.42569, 4.69929", \
            "0.414848, 0.743639, 1.4666, 4.74028", \
            "0.594545, 0.923082, 1.64618, 4.92015", \
            "1.1307, 1.45568, 2.17661, 5.4495" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.114431, 0.538015, 1.57352, 6.24032", \
            "0.114115, 0.537959, 1.57351, 6.24032", \
            "0.112967, 0.537912, 1.57351, 6.24033", \
            "0.108465, 0.537806, 1.57352, 6.24033" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.543963, 0.767672, 1.17028, 2.96867", \
            "0.567953, 0.791538, 1.19416, 2.99256", \
            "0.664825, 0.888394, 1.29102, 3.08944", \
            "0.818072, 1.04209, 1.4448, 3.24323" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0820542, 0.29864, 0.811666, 3.19698", \
            "0.0821313, 0.298704, 0.811668, 3.19698", \
            "0.0819313, 0.298737, 0.811653, 3.19698", \
            "0.082387, 0.299124, 0.811739, 3.19698" \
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
            "-0.000278635, -0.000278296, -0.000278225, -0.000278179", \
            "-0.000392929, -0.000393021, -0.000392997, -0.000393006", \
            "-0.000290202, -0.000290256, -0.000290278, -0.000290241", \
            "0.000491942, 0.000491853, 0.000491873, 0.000491835" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00890709, 0.00890712, 0.00890713, 0.00890713", \
            "0.00881544, 0.00881552, 0.00881553, 0.00881553", \
            "0.00902364, 0.00902368, 0.00902368, 0.00902369", \
            "0.00994164, 0.00994158, 0.00994158, 0.00994157" \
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
            "0.170845, 0.158166, 0.154384, 0.152493", \
            "0.169844, 0.157308, 0.153615, 0.1518", \
            "0.178178, 0.165832, 0.162238, 0.160644", \
            "0.227022, 0.213533, 0.208204, 0.205788" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.167205, 0.160185, 0.158219, 0.156955", \
            "0.162298, 0.155208, 0.153251, 0.15201", \
            "0.161405, 0.15425, 0.152302, 0.151079", \
            "0.166247, 0.158913, 0.156953, 0.155731" \
          );
        }
      }
    }
  }
}
