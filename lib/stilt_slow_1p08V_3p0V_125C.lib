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
      capacitance : 0.00244455;
      rise_capacitance : 0.00244455;
      fall_capacitance : 0.00244369;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00242664;
      rise_capacitance : 0.00242664;
      fall_capacitance : 0.00240474;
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
            "0.126521, 0.325288, 0.756936, 2.69776", \
            "0.158223, 0.357086, 0.788852, 2.72972", \
            "0.259796, 0.460594, 0.892413, 2.83339", \
            "0.405796, 0.615473, 1.04788, 2.98807" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0543242, 0.326401, 0.943833, 3.72326", \
            "0.0543806, 0.326417, 0.943852, 3.72324", \
            "0.0622967, 0.327077, 0.943841, 3.72326", \
            "0.0895797, 0.332022, 0.946118, 3.72326" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.104173, 0.272945, 0.639672, 2.28876", \
            "0.139861, 0.308934, 0.675747, 2.32487", \
            "0.242149, 0.414236, 0.780928, 2.43004", \
            "0.378365, 0.562206, 0.929001, 2.577" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0442031, 0.261234, 0.753326, 2.96863", \
            "0.0442929, 0.261228, 0.753336, 2.96865", \
            "0.0539481, 0.262187, 0.753326, 2.96865", \
            "0.0806269, 0.26918, 0.755887, 2.96865" \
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
            "0.132968, 0.331717, 0.763377, 2.7042", \
            "0.165827, 0.364664, 0.796364, 2.7372", \
            "0.264913, 0.465532, 0.897351, 2.83829", \
            "0.415903, 0.625867, 1.05793, 2.99824" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0541617, 0.326411, 0.943845, 3.72324", \
            "0.0544116, 0.326384, 0.943846, 3.72325", \
            "0.0603088, 0.326765, 0.94385, 3.72326", \
            "0.0825746, 0.331288, 0.945261, 3.72326" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.110197, 0.279773, 0.646865, 2.29637", \
            "0.146399, 0.31619, 0.683353, 2.33289", \
            "0.255005, 0.42717, 0.794368, 2.44397", \
            "0.404488, 0.587041, 0.954225, 2.60298" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0448003, 0.261711, 0.753807, 2.96908", \
            "0.0448664, 0.261717, 0.753809, 2.96909", \
            "0.052926, 0.262497, 0.753885, 2.9691", \
            "0.0778622, 0.268794, 0.756165, 2.96924" \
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
            "0.00388989, 0.00411043, 0.0041388, 0.00414776", \
            "0.00372404, 0.0039562, 0.00400153, 0.00401912", \
            "0.0037422, 0.00395298, 0.00404107, 0.00408675", \
            "0.00449142, 0.0046112, 0.00471495, 0.00479303" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00676492, 0.00692371, 0.00693931, 0.0069443", \
            "0.00651822, 0.00672611, 0.00675615, 0.00676666", \
            "0.00650018, 0.00673452, 0.00680722, 0.00684055", \
            "0.00720371, 0.00735397, 0.0074538, 0.00751497" \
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
            "0.00392109, 0.00414154, 0.00416796, 0.00417692", \
            "0.00379658, 0.00402576, 0.00406201, 0.0040742", \
            "0.00369892, 0.00392641, 0.00400111, 0.00403491", \
            "0.00408415, 0.00423633, 0.00434019, 0.00440963" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00765558, 0.00783285, 0.00785463, 0.00786224", \
            "0.00748182, 0.00768923, 0.0077228, 0.00773532", \
            "0.00746359, 0.0076958, 0.00777088, 0.00780661", \
            "0.00813342, 0.00827941, 0.00838078, 0.00844467" \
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
      capacitance : 0.0023122;
      rise_capacitance : 0.00231093;
      fall_capacitance : 0.0023122;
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
            "0.174557, 0.901477, 2.51903, 9.80014", \
            "0.195733, 0.924612, 2.54217, 9.82323", \
            "0.192544, 0.932651, 2.55033, 9.83129", \
            "0.0316598, 0.783949, 2.40604, 9.68673" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.140369, 1.16054, 3.42943, 13.6394", \
            "0.140615, 1.16054, 3.42943, 13.6394", \
            "0.153332, 1.16057, 3.42942, 13.6394", \
            "0.160766, 1.17799, 3.43185, 13.6394" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.61432, 1.0689, 2.00599, 6.21893", \
            "0.598531, 1.05265, 1.98985, 6.20297", \
            "0.774779, 1.22881, 2.16602, 6.37962", \
            "1.33786, 1.79203, 2.72936, 6.94413" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.138949, 0.673091, 1.94655, 7.70037", \
            "0.139044, 0.673166, 1.94655, 7.70037", \
            "0.139015, 0.673192, 1.94657, 7.70037", \
            "0.139042, 0.673177, 1.94657, 7.70037" \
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
            "-0.000223147, -0.000290035, -0.000312997, -0.000323395", \
            "-0.000330472, -0.00032298, -0.000345403, -0.000357313", \
            "-0.000485786, -0.000416636, -0.000429663, -0.000444597", \
            "-0.000634879, -0.00054737, -0.000539877, -0.000550491" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00643375, 0.00649953, 0.00645987, 0.00645679", \
            "0.00587237, 0.00591717, 0.00588544, 0.00589144", \
            "0.00557529, 0.00562381, 0.00559347, 0.0056173", \
            "0.00544593, 0.00550445, 0.00548382, 0.00554031" \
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
    cell_leakage_power : 803352;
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
      value : 157.507;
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
      capacitance : 0.00470646;
      rise_capacitance : 0.00470646;
      fall_capacitance : 0.00414588;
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
            "2.25024, 2.57872, 3.40021, 7.41388", \
            "2.29505, 2.62354, 3.44502, 7.45869", \
            "2.46037, 2.78885, 3.61033, 7.62402", \
            "2.90631, 3.2348, 4.05631, 8.07005" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.276279, 0.780839, 2.07701, 7.98106", \
            "0.276247, 0.780816, 2.077, 7.98106", \
            "0.27632, 0.780839, 2.07701, 7.98106", \
            "0.276324, 0.780845, 2.07701, 7.98106" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "2.46994, 2.76931, 3.30295, 5.2956", \
            "2.48434, 2.78375, 3.31738, 5.31004", \
            "2.54741, 2.84688, 3.38052, 5.37317", \
            "2.61008, 2.90972, 3.44332, 5.43546" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.761986, 1.01551, 1.5535, 3.74437", \
            "0.761973, 1.01551, 1.55349, 3.74437", \
            "0.761978, 1.0155, 1.55348, 3.74435", \
            "0.7611, 1.01461, 1.55234, 3.74238" \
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
            "0.000173649, 0.000173734, 0.000173749, 0.000173758", \
            "0.000173704, 0.000173705, 0.000173704, 0.00017371", \
            "0.000173741, 0.00017374, 0.00017374, 0.000173746", \
            "0.000173787, 0.000173784, 0.000173784, 0.000173789" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "2.61986e-05, 2.62409e-05, 2.66045e-05, 2.87237e-05", \
            "2.62625e-05, 2.63277e-05, 2.66921e-05, 2.88085e-05", \
            "2.6204e-05, 2.62651e-05, 2.66274e-05, 2.87351e-05", \
            "2.59012e-05, 2.59605e-05, 2.63172e-05, 2.83943e-05" \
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
            "0.406045, 0.359857, 0.336019, 0.398725", \
            "0.40587, 0.359676, 0.335841, 0.398571", \
            "0.405208, 0.359017, 0.335179, 0.397916", \
            "0.403492, 0.357301, 0.333484, 0.396252" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.812059, 0.887464, 1.04444, 1.5874", \
            "0.811948, 0.887359, 1.04433, 1.58729", \
            "0.812113, 0.887527, 1.04451, 1.58746", \
            "0.811981, 0.88732, 1.04405, 1.58597" \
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
      value : 138.308;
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
      capacitance : 0.00591919;
      rise_capacitance : 0.00591919;
      fall_capacitance : 0.00591008;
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
            "1.03168, 1.53621, 2.65454, 7.77277", \
            "1.07036, 1.57503, 2.69362, 7.81205", \
            "1.22573, 1.73111, 2.85076, 7.97008", \
            "1.7493, 2.25523, 3.37527, 8.49522" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.223981, 0.869279, 2.51078, 9.91895", \
            "0.223673, 0.869264, 2.51079, 9.91895", \
            "0.222601, 0.869109, 2.51078, 9.91895", \
            "0.221485, 0.869015, 2.51079, 9.91895" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.17273, 1.51403, 2.09763, 4.66489", \
            "1.19058, 1.53192, 2.11554, 4.68284", \
            "1.29492, 1.63599, 2.2196, 4.78695", \
            "1.51559, 1.85652, 2.44011, 5.00754" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.146709, 0.46761, 1.20626, 4.68132", \
            "0.146697, 0.467628, 1.20626, 4.68133", \
            "0.14679, 0.467612, 1.20625, 4.68133", \
            "0.146787, 0.467656, 1.20627, 4.68133" \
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
            "0.000337253, 0.000337427, 0.00033745, 0.000337496", \
            "0.000238434, 0.000238489, 0.000238503, 0.000238546", \
            "0.000189564, 0.000189575, 0.000189577, 0.000189617", \
            "0.000400222, 0.000400222, 0.000400225, 0.000400264" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0066898, 0.00668991, 0.00668992, 0.00668989", \
            "0.00657499, 0.00657503, 0.00657503, 0.00657498", \
            "0.00657199, 0.006572, 0.006572, 0.00657196", \
            "0.00682519, 0.00682519, 0.0068252, 0.00682516" \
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
            "0.18619, 0.168775, 0.160906, 0.156407", \
            "0.184982, 0.167656, 0.159889, 0.155445", \
            "0.18201, 0.165118, 0.157762, 0.153666", \
            "0.192987, 0.176395, 0.16915, 0.165325" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.158361, 0.151787, 0.150389, 0.149562", \
            "0.155451, 0.148865, 0.147468, 0.146657", \
            "0.151893, 0.14524, 0.14384, 0.143061", \
            "0.153371, 0.146664, 0.145261, 0.14454" \
          );
        }
      }
    }
  }
}
