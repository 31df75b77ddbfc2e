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
      capacitance : 0.00244452;
      rise_capacitance : 0.00244452;
      fall_capacitance : 0.00244374;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.0024274;
      rise_capacitance : 0.0024274;
      fall_capacitance : 0.0024055;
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
            "0.127005, 0.325876, 0.757525, 2.69835", \
            "0.158723, 0.357668, 0.789439, 2.73031", \
            "0.260675, 0.461605, 0.893425, 2.83441", \
            "0.407344, 0.617467, 1.04988, 2.99009" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0541098, 0.326057, 0.943488, 3.72292", \
            "0.0541772, 0.326083, 0.943508, 3.7229", \
            "0.0620094, 0.326721, 0.943493, 3.72292", \
            "0.0895639, 0.331684, 0.945748, 3.72292" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.104523, 0.273385, 0.640111, 2.2892", \
            "0.140224, 0.309379, 0.676192, 2.32531", \
            "0.242942, 0.415176, 0.781878, 2.43099", \
            "0.379899, 0.564149, 0.930971, 2.57899" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0440677, 0.260962, 0.753046, 2.96835", \
            "0.0441652, 0.260957, 0.753055, 2.96837", \
            "0.0538042, 0.261897, 0.753052, 2.96837", \
            "0.0803974, 0.268973, 0.755591, 2.96837" \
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
            "0.133462, 0.332313, 0.763976, 2.7048", \
            "0.166316, 0.365258, 0.796962, 2.7378", \
            "0.265676, 0.466418, 0.898244, 2.83919", \
            "0.417348, 0.627656, 1.05972, 3.00005" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0539859, 0.326076, 0.943501, 3.7229", \
            "0.0542401, 0.326055, 0.943505, 3.72291", \
            "0.0601512, 0.326432, 0.943508, 3.72291", \
            "0.0823085, 0.330949, 0.944901, 3.72292" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.110543, 0.280215, 0.647311, 2.29682", \
            "0.146753, 0.316634, 0.683801, 2.33334", \
            "0.255734, 0.428037, 0.795246, 2.44485", \
            "0.405921, 0.588874, 0.956077, 2.60485" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0446681, 0.261431, 0.753526, 2.9688", \
            "0.0447425, 0.261437, 0.753529, 2.96881", \
            "0.052714, 0.262232, 0.753603, 2.96882", \
            "0.0777024, 0.268523, 0.755858, 2.96896" \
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
            "0.0038478, 0.00406907, 0.00409776, 0.00410672", \
            "0.00368313, 0.00391506, 0.00396049, 0.00397808", \
            "0.00370147, 0.00391086, 0.00399787, 0.00404463", \
            "0.00444946, 0.00456703, 0.00467067, 0.00474767" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0068051, 0.0069655, 0.00698132, 0.0069864", \
            "0.00656026, 0.00676828, 0.00679835, 0.00680885", \
            "0.00654154, 0.00677493, 0.00684749, 0.00688077", \
            "0.00724401, 0.00739211, 0.00749146, 0.00755246" \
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
            "0.00387847, 0.0041006, 0.004128, 0.00413696", \
            "0.00375469, 0.00398461, 0.00402205, 0.00403424", \
            "0.00365874, 0.00388526, 0.00396007, 0.00399495", \
            "0.00404357, 0.00419389, 0.00429807, 0.00436643" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00769443, 0.00787398, 0.0078962, 0.00790398", \
            "0.00752216, 0.00773056, 0.00776454, 0.00777725", \
            "0.00750426, 0.00773577, 0.00781106, 0.00784702", \
            "0.00817355, 0.00831762, 0.00841872, 0.00848278" \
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
      capacitance : 0.00236076;
      rise_capacitance : 0.00235931;
      fall_capacitance : 0.00236076;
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
            "0.181806, 0.909969, 2.52763, 9.80879", \
            "0.203589, 0.933513, 2.55124, 9.83236", \
            "0.205862, 0.947464, 2.56538, 9.84644", \
            "0.0510509, 0.807175, 2.42974, 9.71057" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.141096, 1.16112, 3.43, 13.64", \
            "0.141272, 1.16112, 3.43, 13.64", \
            "0.155675, 1.16116, 3.43001, 13.64", \
            "0.162946, 1.18094, 3.43236, 13.64" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.665936, 1.12526, 2.0628, 6.27594", \
            "0.642332, 1.10119, 2.03881, 6.25212", \
            "0.811996, 1.27065, 2.2083, 6.42215", \
            "1.37226, 1.83087, 2.76862, 6.98374" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.144909, 0.676228, 1.94858, 7.70233", \
            "0.144912, 0.676331, 1.94858, 7.70233", \
            "0.14492, 0.676351, 1.94861, 7.70233", \
            "0.144943, 0.676363, 1.94861, 7.70233" \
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
            "-0.000294902, -0.000319843, -0.000337837, -0.000347587", \
            "-0.000401979, -0.000357972, -0.000374563, -0.000384745", \
            "-0.000558686, -0.000462968, -0.000467463, -0.000478509", \
            "-0.0007167, -0.000610118, -0.000592797, -0.000596715" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00693745, 0.00705019, 0.00703172, 0.00704077", \
            "0.00631981, 0.00641095, 0.00639963, 0.00641758", \
            "0.00597586, 0.00606097, 0.00605374, 0.00609356", \
            "0.00582759, 0.00591064, 0.00591057, 0.00599033" \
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
      value : 157.884;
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
      capacitance : 0.0065754;
      rise_capacitance : 0.0065754;
      fall_capacitance : 0.00591985;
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
            "2.22291, 2.55624, 3.37824, 7.3908", \
            "2.26773, 2.60105, 3.42306, 7.43562", \
            "2.43291, 2.76625, 3.58825, 7.60081", \
            "2.87732, 3.21066, 4.03269, 8.04533" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.233891, 0.740714, 2.03956, 7.944", \
            "0.233926, 0.740742, 2.03959, 7.944", \
            "0.233861, 0.74074, 2.03959, 7.944", \
            "0.233891, 0.740704, 2.03959, 7.944" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "2.31332, 2.63457, 3.17986, 5.1806", \
            "2.32736, 2.64862, 3.19389, 5.19464", \
            "2.3908, 2.71206, 3.25734, 5.25808", \
            "2.47389, 2.79518, 3.3404, 5.34068" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.642315, 0.916678, 1.47221, 3.67266", \
            "0.642286, 0.916682, 1.4722, 3.67267", \
            "0.642314, 0.916668, 1.4722, 3.67265", \
            "0.641573, 0.915905, 1.47115, 3.67082" \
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
            "0.0001926, 0.000192607, 0.00019261, 0.000192617", \
            "0.000192497, 0.000192498, 0.000192499, 0.000192505", \
            "0.000192602, 0.000192606, 0.000192606, 0.000192612", \
            "0.000192626, 0.000192629, 0.00019263, 0.000192635" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.55179e-06, 1.59598e-06, 1.94748e-06, 3.96884e-06", \
            "1.58036e-06, 1.62646e-06, 1.97845e-06, 3.99737e-06", \
            "1.51374e-06, 1.55953e-06, 1.90888e-06, 3.91928e-06", \
            "1.22633e-06, 1.27193e-06, 1.61647e-06, 3.59982e-06" \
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
            "0.38116, 0.337087, 0.312679, 0.374243", \
            "0.380979, 0.336906, 0.312501, 0.374057", \
            "0.380317, 0.336247, 0.311839, 0.373404", \
            "0.378574, 0.334504, 0.310114, 0.37171" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.743008, 0.828244, 0.995761, 1.55522", \
            "0.742876, 0.828112, 0.995632, 1.55513", \
            "0.743014, 0.828247, 0.995761, 1.55525", \
            "0.743278, 0.828373, 0.995608, 1.55411" \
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
      capacitance : 0.00511694;
      rise_capacitance : 0.00511694;
      fall_capacitance : 0.00510757;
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
            "1.16424, 1.69121, 2.80437, 7.91649", \
            "1.20372, 1.73072, 2.84407, 7.95639", \
            "1.35259, 1.87994, 2.9946, 8.10815", \
            "1.87006, 2.39763, 3.51288, 8.62726" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.255858, 0.879771, 2.51269, 9.92076", \
            "0.255663, 0.879676, 2.5127, 9.92077", \
            "0.253983, 0.879236, 2.5127, 9.92077", \
            "0.252581, 0.878891, 2.51269, 9.92077" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.42467, 1.77135, 2.35594, 4.92174", \
            "1.44053, 1.78725, 2.37185, 4.9377", \
            "1.53859, 1.88501, 2.4696, 5.0355", \
            "1.74194, 2.08834, 2.67291, 5.23889" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.151726, 0.472033, 1.20582, 4.67818", \
            "0.151777, 0.472061, 1.20582, 4.67819", \
            "0.151849, 0.472111, 1.20584, 4.67819", \
            "0.15179, 0.472121, 1.20584, 4.67819" \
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
            "-0.00173658, -0.00173619, -0.00173614, -0.001736", \
            "-0.00182612, -0.00182599, -0.00182596, -0.00182583", \
            "-0.00185159, -0.00185158, -0.00185157, -0.00185146", \
            "-0.00162713, -0.00162712, -0.00162712, -0.00162701" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00839779, 0.00839805, 0.00839808, 0.00839797", \
            "0.00829702, 0.00829714, 0.00829716, 0.00829705", \
            "0.00831125, 0.00831126, 0.00831126, 0.00831115", \
            "0.00857679, 0.0085768, 0.0085768, 0.00857669" \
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
            "0.22406, 0.205138, 0.194293, 0.186929", \
            "0.222981, 0.204121, 0.193363, 0.186088", \
            "0.218489, 0.200077, 0.189859, 0.183079", \
            "0.228176, 0.210079, 0.200083, 0.193656" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.195904, 0.187964, 0.185287, 0.183398", \
            "0.192688, 0.184736, 0.182053, 0.180184", \
            "0.188493, 0.180474, 0.177778, 0.175947", \
            "0.188503, 0.180453, 0.177751, 0.175972" \
          );
        }
      }
    }
  }
}
