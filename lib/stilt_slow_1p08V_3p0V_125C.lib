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
      capacitance : 0.00244365;
      rise_capacitance : 0.00244365;
      fall_capacitance : 0.00244259;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00241443;
      rise_capacitance : 0.00241443;
      fall_capacitance : 0.00239222;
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
            "0.119277, 0.317389, 0.748971, 2.68977", \
            "0.151047, 0.349213, 0.780928, 2.72178", \
            "0.248955, 0.449128, 0.88086, 2.8218", \
            "0.387658, 0.595827, 1.02824, 2.96837" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0527553, 0.325494, 0.943008, 3.72242", \
            "0.0525876, 0.325549, 0.943019, 3.72243", \
            "0.0609162, 0.326328, 0.943019, 3.72244", \
            "0.0875051, 0.3309, 0.945399, 3.72244" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0984551, 0.266643, 0.633318, 2.28239", \
            "0.134081, 0.302591, 0.669352, 2.31845", \
            "0.232207, 0.403685, 0.770274, 2.41934", \
            "0.360878, 0.543151, 0.909883, 2.55788" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0427529, 0.260471, 0.752591, 2.96792", \
            "0.0430031, 0.260473, 0.752596, 2.96792", \
            "0.0528072, 0.261512, 0.752593, 2.96792", \
            "0.0788198, 0.268048, 0.75527, 2.96793" \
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
            "0.12571, 0.323775, 0.755368, 2.69617", \
            "0.158505, 0.356701, 0.788351, 2.72917", \
            "0.255068, 0.455082, 0.886816, 2.82772", \
            "0.399038, 0.60794, 1.03994, 2.98019" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0525455, 0.325534, 0.94301, 3.72242", \
            "0.0527047, 0.325531, 0.943021, 3.72243", \
            "0.0588459, 0.325926, 0.943018, 3.72243", \
            "0.0808705, 0.330177, 0.944475, 3.72244" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.10448, 0.273451, 0.640501, 2.29", \
            "0.14065, 0.309857, 0.676983, 2.32651", \
            "0.245668, 0.417221, 0.784342, 2.43391", \
            "0.387988, 0.568992, 0.936121, 2.58488" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0435098, 0.260985, 0.75308, 2.96836", \
            "0.0435955, 0.260987, 0.753084, 2.96836", \
            "0.0516235, 0.261786, 0.753168, 2.96839", \
            "0.0756545, 0.267613, 0.755513, 2.96853" \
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
            "0.00329194, 0.00349321, 0.00351672, 0.00352352", \
            "0.00312249, 0.00334114, 0.00338269, 0.00339812", \
            "0.00315271, 0.00335455, 0.00343627, 0.00347763", \
            "0.00392249, 0.00403804, 0.00413499, 0.00420767" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00660912, 0.00674955, 0.006762, 0.00676585", \
            "0.00635533, 0.00655108, 0.0065783, 0.00658771", \
            "0.00635859, 0.00658145, 0.00664877, 0.00667937", \
            "0.00708395, 0.0072279, 0.00732122, 0.00737765" \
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
            "0.00332649, 0.00352864, 0.00355128, 0.00355808", \
            "0.00320309, 0.00341707, 0.00344965, 0.00345968", \
            "0.00310505, 0.00332323, 0.00339199, 0.00342363", \
            "0.00350795, 0.00365432, 0.00375159, 0.00381563" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00749731, 0.00765805, 0.0076768, 0.00768335", \
            "0.00731734, 0.00751271, 0.00754363, 0.00755525", \
            "0.00731748, 0.00753777, 0.00760797, 0.00764132", \
            "0.00800357, 0.00814362, 0.00823882, 0.00829841" \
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
      fall_capacitance : 0.00509546;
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
            "1.98477, 2.31837, 3.14374, 7.16438", \
            "2.02968, 2.36328, 3.18865, 7.20929", \
            "2.1948, 2.52841, 3.35379, 7.37443", \
            "2.63902, 2.97262, 3.79802, 7.8187" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.2104, 0.727383, 2.03035, 7.93544", \
            "0.210476, 0.727398, 2.03037, 7.93544", \
            "0.210586, 0.727372, 2.03039, 7.93544", \
            "0.210479, 0.727369, 2.03038, 7.93544" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "2.07459, 2.38589, 2.91656, 4.87036", \
            "2.08854, 2.39983, 2.9305, 4.88429", \
            "2.15135, 2.46265, 2.99332, 4.94712", \
            "2.20077, 2.51209, 3.0427, 4.99612" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.570135, 0.832386, 1.36413, 3.44329", \
            "0.570083, 0.832402, 1.36413, 3.44328", \
            "0.570134, 0.832384, 1.36413, 3.44327", \
            "0.56967, 0.831864, 1.36341, 3.44211" \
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
            "-0.00012833, -0.000128332, -0.000128332, -0.000128331", \
            "-0.000128316, -0.000128315, -0.000128315, -0.000128314", \
            "-0.000128298, -0.000128299, -0.000128299, -0.000128298", \
            "-0.000128312, -0.000128315, -0.000128315, -0.000128314" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.000198474, 0.000198499, 0.000198624, 0.000199299", \
            "0.000198548, 0.000198574, 0.000198698, 0.000199373", \
            "0.000198522, 0.000198547, 0.000198671, 0.000199343", \
            "0.00019841, 0.000198435, 0.000198557, 0.00019922" \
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
            "0.34813, 0.306772, 0.284101, 0.34997", \
            "0.347955, 0.306597, 0.283926, 0.349816", \
            "0.34729, 0.305932, 0.283264, 0.349132", \
            "0.345562, 0.304204, 0.281545, 0.347438" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.604606, 0.67996, 0.824944, 1.29551", \
            "0.604459, 0.679816, 0.8248, 1.29537", \
            "0.6046, 0.679957, 0.824938, 1.2955", \
            "0.605299, 0.680551, 0.825319, 1.29519" \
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
