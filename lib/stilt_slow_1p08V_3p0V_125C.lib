library (stilt_slow_1p08V_3p0V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (stilt_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : stilt_slow_1p08V_3p0V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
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
    cell_leakage_power : 625.813;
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
      value : 508.857;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDD;
      value : 582.661;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDD;
      value : 572.545;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDD;
      value : 839.19;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_data_pin : true;
      capacitance : 0.00245419;
      rise_capacitance : 0.00245419;
      fall_capacitance : 0.00245309;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00241413;
      rise_capacitance : 0.00241413;
      fall_capacitance : 0.00239197;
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
            "0.119752, 0.317894, 0.749477, 2.69028", \
            "0.151518, 0.349707, 0.781416, 2.72226", \
            "0.249727, 0.449966, 0.881695, 2.82263", \
            "0.388919, 0.597349, 1.02978, 2.96993" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0527463, 0.325382, 0.942901, 3.72231", \
            "0.0526073, 0.325439, 0.942905, 3.72232", \
            "0.0608034, 0.326209, 0.942904, 3.72232", \
            "0.0874615, 0.330774, 0.945276, 3.72233" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0988, 0.267015, 0.633688, 2.28276", \
            "0.134432, 0.302963, 0.669721, 2.31882", \
            "0.232904, 0.404456, 0.771051, 2.42012", \
            "0.362126, 0.544617, 0.91139, 2.55941" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0427047, 0.260369, 0.752484, 2.96782", \
            "0.0429618, 0.260372, 0.752492, 2.96782", \
            "0.0527704, 0.261403, 0.752496, 2.96782", \
            "0.0788332, 0.267967, 0.755163, 2.96782" \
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
            "0.126115, 0.324208, 0.755797, 2.6966", \
            "0.158929, 0.357134, 0.788784, 2.7296", \
            "0.255695, 0.45575, 0.887482, 2.82838", \
            "0.40018, 0.609248, 1.04126, 2.98152" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0525299, 0.325419, 0.942896, 3.72231", \
            "0.0526611, 0.325424, 0.942909, 3.72232", \
            "0.0588426, 0.325821, 0.942908, 3.72232", \
            "0.0809129, 0.330031, 0.944345, 3.72233" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.104775, 0.273772, 0.640818, 2.29031", \
            "0.140956, 0.310182, 0.677304, 2.32682", \
            "0.246263, 0.417872, 0.784996, 2.43456", \
            "0.389079, 0.570312, 0.937461, 2.58623" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0435014, 0.260887, 0.752977, 2.96826", \
            "0.0435907, 0.260888, 0.752981, 2.96826", \
            "0.0515157, 0.261693, 0.753065, 2.96828", \
            "0.0756166, 0.267487, 0.755396, 2.96843" \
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
            "0.00329554, 0.0034957, 0.00351888, 0.00352676", \
            "0.00312593, 0.00334255, 0.00338377, 0.00339812", \
            "0.00315559, 0.00335487, 0.00343519, 0.00347763", \
            "0.00392432, 0.00403707, 0.00413283, 0.00420443" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00662782, 0.00676776, 0.00678023, 0.00678407", \
            "0.00637452, 0.00656849, 0.00659547, 0.0066048", \
            "0.00637731, 0.0065975, 0.0066642, 0.00669456", \
            "0.00710156, 0.00724253, 0.00733482, 0.00739071" \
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
            "0.00333037, 0.00353112, 0.00355344, 0.00356024", \
            "0.00320748, 0.00341966, 0.00345181, 0.00346292", \
            "0.00311091, 0.00332647, 0.00339415, 0.00342579", \
            "0.00351341, 0.00365702, 0.00375375, 0.00381671" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00751057, 0.00767048, 0.0076892, 0.00769575", \
            "0.0073321, 0.0075257, 0.00755639, 0.00756794", \
            "0.00733257, 0.00755031, 0.00761991, 0.00765299", \
            "0.00801837, 0.0081555, 0.00824963, 0.00830864" \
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
    cell_leakage_power : 74.8204;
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
      value : 109.281;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 40.3601;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      capacitance : 0.00243752;
      rise_capacitance : 0.00243582;
      fall_capacitance : 0.00243752;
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
            "0.195897, 0.924632, 2.54214, 9.82321", \
            "0.217446, 0.948478, 2.5661, 9.84713", \
            "0.226742, 0.969544, 2.58749, 9.86848", \
            "0.0800461, 0.840267, 2.4627, 9.74339" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.145591, 1.16547, 3.43433, 13.6443", \
            "0.145603, 1.16546, 3.43433, 13.6443", \
            "0.161853, 1.16551, 3.43434, 13.6443", \
            "0.169674, 1.1873, 3.4363, 13.6443" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.736782, 1.20211, 2.14007, 6.35325", \
            "0.704778, 1.1694, 2.10744, 6.32082", \
            "0.866052, 1.33027, 2.26835, 6.48228", \
            "1.42266, 1.88675, 2.82494, 7.04016" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.157822, 0.686353, 1.95696, 7.7105", \
            "0.157854, 0.686386, 1.95696, 7.7105", \
            "0.157909, 0.686415, 1.95698, 7.7105", \
            "0.157956, 0.686427, 1.95699, 7.7105" \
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
            "0.000297715, 0.000282797, 0.000257243, 0.000243389", \
            "0.000167516, 0.000240672, 0.000219437, 0.000205151", \
            "-1.56184e-05, 0.000121744, 0.000116817, 0.000102315", \
            "-0.000199207, -5.04621e-05, -2.36367e-05, -2.82027e-05" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0072582, 0.00743522, 0.00741883, 0.0074253", \
            "0.0065792, 0.0067257, 0.00671777, 0.00673632", \
            "0.00617529, 0.00630883, 0.00630717, 0.00634933", \
            "0.00600141, 0.00612768, 0.00613456, 0.00621852" \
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
    cell_leakage_power : 803351;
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
      value : 155.549;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.60655e+06;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.00566235;
      rise_capacitance : 0.00566235;
      fall_capacitance : 0.00509333;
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
            "2.01268, 2.34483, 3.16512, 7.1758", \
            "2.05758, 2.38973, 3.21003, 7.2207", \
            "2.22268, 2.55485, 3.37514, 7.38581", \
            "2.66672, 2.99888, 3.81919, 7.8299" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.219732, 0.731152, 2.03225, 7.93692", \
            "0.219657, 0.731131, 2.03227, 7.93692", \
            "0.219718, 0.731152, 2.03229, 7.93692", \
            "0.219753, 0.731157, 2.03228, 7.93692" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "2.15654, 2.46761, 3.00202, 4.96925", \
            "2.17049, 2.48155, 3.01595, 4.98318", \
            "2.23328, 2.54435, 3.07875, 5.04598", \
            "2.2825, 2.5936, 3.12794, 5.09479" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.607593, 0.868306, 1.39889, 3.48927", \
            "0.607619, 0.86831, 1.39889, 3.48925", \
            "0.607588, 0.868302, 1.39888, 3.48924", \
            "0.607124, 0.867735, 1.39814, 3.48805" \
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
            "-0.000130988, -0.000130989, -0.000130989, -0.000130987", \
            "-0.000131004, -0.000131002, -0.000131002, -0.000131002", \
            "-0.000130961, -0.00013096, -0.00013096, -0.000130959", \
            "-0.000130966, -0.000130967, -0.000130968, -0.000130967" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00020103, 0.000201059, 0.000201183, 0.000201862", \
            "0.000201106, 0.000201135, 0.00020126, 0.000201937", \
            "0.000201079, 0.000201108, 0.000201232, 0.000201906", \
            "0.000200966, 0.000200996, 0.000201118, 0.000201782" \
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
            "0.368086, 0.323758, 0.298162, 0.35852", \
            "0.367908, 0.32358, 0.297984, 0.358336", \
            "0.367246, 0.322918, 0.297325, 0.357682", \
            "0.365512, 0.321187, 0.2956, 0.355958" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.624175, 0.698371, 0.842152, 1.31205", \
            "0.624031, 0.698227, 0.842005, 1.3119", \
            "0.624169, 0.698365, 0.842143, 1.31204", \
            "0.624835, 0.698926, 0.842494, 1.3117" \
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
    cell_leakage_power : 227.677;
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
      value : 39.0185;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 138.309;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 180.471;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 97.5563;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.00625894;
      rise_capacitance : 0.00625894;
      fall_capacitance : 0.00625071;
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
            "1.02879, 1.54248, 2.65937, 7.77539", \
            "1.06786, 1.58163, 2.69873, 7.81491", \
            "1.22522, 1.7396, 2.85769, 7.97475", \
            "1.75413, 2.26895, 3.38749, 8.50518" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.213177, 0.85842, 2.49873, 9.9069", \
            "0.212959, 0.858409, 2.49873, 9.90691", \
            "0.212186, 0.858249, 2.49873, 9.90691", \
            "0.211214, 0.858154, 2.49873, 9.90691" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.21751, 1.55455, 2.13486, 4.70127", \
            "1.2293, 1.56631, 2.14663, 4.71307", \
            "1.32619, 1.663, 2.2433, 4.80979", \
            "1.53712, 1.87385, 2.45414, 5.0207" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.130057, 0.449978, 1.1914, 4.66868", \
            "0.130016, 0.449921, 1.19139, 4.66868", \
            "0.13013, 0.44999, 1.1914, 4.66869", \
            "0.129961, 0.449973, 1.19139, 4.66869" \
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
            "-0.000170584, -0.000170495, -0.000170485, -0.000170466", \
            "-0.000255612, -0.000255592, -0.000255586, -0.000255568", \
            "-0.000285804, -0.0002858, -0.0002858, -0.000285785", \
            "-6.48819e-05, -6.48807e-05, -6.48807e-05, -6.48658e-05" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00695962, 0.0069597, 0.00695971, 0.0069597", \
            "0.00686185, 0.00686189, 0.00686189, 0.00686187", \
            "0.00687473, 0.00687473, 0.00687473, 0.00687472", \
            "0.00713698, 0.00713698, 0.00713698, 0.00713695" \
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
            "0.188055, 0.169939, 0.160798, 0.155053", \
            "0.186966, 0.168919, 0.159859, 0.154181", \
            "0.184395, 0.166711, 0.158053, 0.152732", \
            "0.196118, 0.17872, 0.170221, 0.165171" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.162966, 0.157026, 0.155506, 0.15458", \
            "0.159108, 0.153155, 0.151633, 0.150721", \
            "0.154655, 0.14865, 0.147123, 0.146242", \
            "0.155343, 0.1493, 0.14777, 0.146942" \
          );
        }
      }
    }
  }
}
