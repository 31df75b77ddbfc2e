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
      capacitance : 0.00254288;
      rise_capacitance : 0.0025359;
      fall_capacitance : 0.00254288;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00251623;
      rise_capacitance : 0.00251623;
      fall_capacitance : 0.00249678;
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
            "0.0799408, 0.206809, 0.482238, 1.72078", \
            "0.111146, 0.237997, 0.513606, 1.75219", \
            "0.185623, 0.315302, 0.590894, 1.82946", \
            "0.283896, 0.423291, 0.698623, 1.93722" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0350987, 0.210737, 0.610148, 2.40842", \
            "0.0354301, 0.210669, 0.610179, 2.40842", \
            "0.0452054, 0.212294, 0.610325, 2.40844", \
            "0.0670792, 0.216648, 0.612664, 2.40876" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0678726, 0.169326, 0.388594, 1.37445", \
            "0.101163, 0.202963, 0.422313, 1.4082", \
            "0.172628, 0.27885, 0.498153, 1.48383", \
            "0.258864, 0.378004, 0.597124, 1.58248" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0273968, 0.157667, 0.45424, 1.78976", \
            "0.0283502, 0.157607, 0.454232, 1.7898", \
            "0.0388776, 0.160024, 0.454649, 1.7898", \
            "0.0603554, 0.167678, 0.457379, 1.79042" \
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
            "0.0842961, 0.211067, 0.486519, 1.72504", \
            "0.113699, 0.24058, 0.516116, 1.75467", \
            "0.185729, 0.315506, 0.591051, 1.8296", \
            "0.283492, 0.423472, 0.698992, 1.93732" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0350369, 0.210673, 0.610166, 2.40841", \
            "0.035391, 0.210721, 0.610178, 2.40844", \
            "0.0431698, 0.211828, 0.610252, 2.40844", \
            "0.0627122, 0.216489, 0.611995, 2.40861" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0719899, 0.173903, 0.393362, 1.37944", \
            "0.105996, 0.208226, 0.427784, 1.4139", \
            "0.18414, 0.29014, 0.509705, 1.49569", \
            "0.280395, 0.397587, 0.616997, 1.60275" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0285129, 0.157925, 0.454437, 1.78999", \
            "0.0286627, 0.157983, 0.454483, 1.79001", \
            "0.0380483, 0.159918, 0.454885, 1.79004", \
            "0.0579302, 0.166652, 0.45746, 1.79072" \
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
            "0.00471047, 0.00500671, 0.00504823, 0.00506266", \
            "0.00443996, 0.00474953, 0.00482982, 0.00486345", \
            "0.00492191, 0.00513803, 0.00526536, 0.00534339", \
            "0.00708174, 0.00709627, 0.00721759, 0.00733402" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0083779, 0.00858586, 0.00860845, 0.00861694", \
            "0.00809771, 0.0083982, 0.00845413, 0.0084768", \
            "0.00849425, 0.0087639, 0.00887264, 0.00892862", \
            "0.0106899, 0.0107661, 0.0108909, 0.0109824" \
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
            "0.00474385, 0.00503599, 0.00507463, 0.00508786", \
            "0.00452572, 0.00484253, 0.00490662, 0.00493065", \
            "0.00465586, 0.00491243, 0.00503016, 0.00509259", \
            "0.0062973, 0.00636847, 0.00649879, 0.00660802" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00949215, 0.00972307, 0.00975261, 0.00976426", \
            "0.00927082, 0.00957398, 0.0096344, 0.0096599", \
            "0.00967679, 0.00993469, 0.0100467, 0.0101059", \
            "0.0118053, 0.0118726, 0.0119974, 0.0120923" \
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
      capacitance : 0.002376;
      rise_capacitance : 0.00237469;
      fall_capacitance : 0.002376;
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
            "0.111031, 0.560263, 1.55917, 6.05554", \
            "0.124229, 0.57485, 1.57382, 6.07017", \
            "0.077026, 0.538884, 1.53799, 6.03428", \
            "-0.152285, 0.310122, 1.31769, 5.81385" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0875039, 0.72521, 2.14399, 8.52838", \
            "0.0893648, 0.725219, 2.144, 8.52838", \
            "0.095883, 0.729738, 2.144, 8.52838", \
            "0.104509, 0.736583, 2.1519, 8.52838" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.354201, 0.621778, 1.17073, 3.64121", \
            "0.369068, 0.63635, 1.18534, 3.65586", \
            "0.568143, 0.835467, 1.38444, 3.8549", \
            "1.14146, 1.40894, 1.95806, 4.42847" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0827653, 0.396554, 1.14632, 4.53624", \
            "0.0827617, 0.396631, 1.14634, 4.53624", \
            "0.082845, 0.39663, 1.14637, 4.53625", \
            "0.0830643, 0.396599, 1.14637, 4.53625" \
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
            "-0.000373221, -0.000428275, -0.00045527, -0.00046869", \
            "-0.00057445, -0.000524636, -0.000547672, -0.000562291", \
            "-0.000792939, -0.000683641, -0.000688076, -0.000701496", \
            "-0.000963952, -0.000858254, -0.000833289, -0.000839029" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00785939, 0.00792351, 0.00788022, 0.00785147", \
            "0.00716408, 0.00720938, 0.00717367, 0.00715048", \
            "0.00688275, 0.00694221, 0.0069078, 0.00687589", \
            "0.00675038, 0.00682431, 0.00681136, 0.00677264" \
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
      value : 1.56014;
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
      capacitance : 0.00488242;
      rise_capacitance : 0.00488242;
      fall_capacitance : 0.00436052;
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
            "1.16702, 1.37956, 1.90635, 4.47263", \
            "1.20898, 1.42152, 1.9483, 4.51459", \
            "1.36679, 1.57933, 2.10613, 4.67245", \
            "1.80919, 2.02173, 2.54865, 5.11527" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.161775, 0.489472, 1.31289, 5.04746", \
            "0.161959, 0.489498, 1.31289, 5.04746", \
            "0.161963, 0.48951, 1.31289, 5.04746", \
            "0.161861, 0.489451, 1.31289, 5.04746" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.24859, 1.42573, 1.72946, 2.8622", \
            "1.26072, 1.43789, 1.74161, 2.87435", \
            "1.29542, 1.47266, 1.7764, 2.90904", \
            "1.19998, 1.37712, 1.68071, 2.8129" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.37503, 0.517341, 0.816381, 2.07471", \
            "0.374997, 0.517368, 0.816374, 2.07471", \
            "0.374897, 0.517192, 0.816186, 2.07434", \
            "0.375545, 0.517414, 0.81587, 2.07313" \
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
            "0.000201499, 0.000201448, 0.000201488, 0.000201457", \
            "0.000201541, 0.000201515, 0.000201551, 0.000201526", \
            "0.000202004, 0.000202036, 0.000202018, 0.000202052", \
            "0.000201792, 0.000201845, 0.000201815, 0.000201835" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.95246e-05, 1.95175e-05, 1.9659e-05, 2.06699e-05", \
            "1.97431e-05, 1.977e-05, 1.99054e-05, 2.09128e-05", \
            "1.95802e-05, 1.95862e-05, 1.97227e-05, 2.07248e-05", \
            "1.92871e-05, 1.92917e-05, 1.94426e-05, 2.04146e-05" \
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
            "0.500643, 0.452199, 0.426492, 0.511196", \
            "0.500013, 0.451559, 0.425852, 0.510567", \
            "0.4977, 0.449246, 0.423556, 0.508313", \
            "0.4921, 0.443633, 0.418091, 0.503204" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.869507, 0.951637, 1.11954, 1.70896", \
            "0.869494, 0.951631, 1.11953, 1.70895", \
            "0.870616, 0.9527, 1.12052, 1.70953", \
            "0.876269, 0.95795, 1.12509, 1.71232" \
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
    cell_leakage_power : 20.1878;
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
      value : 1.3407;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      capacitance : 0.00620798;
      rise_capacitance : 0.00620798;
      fall_capacitance : 0.00620658;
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
            "0.389684, 0.713562, 1.43705, 4.71133", \
            "0.430072, 0.753998, 1.47762, 4.752", \
            "0.607133, 0.930956, 1.65471, 4.92943", \
            "1.13726, 1.4582, 2.17978, 5.4536" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.120033, 0.544836, 1.58095, 6.24775", \
            "0.119472, 0.544834, 1.58095, 6.24775", \
            "0.118351, 0.544785, 1.58095, 6.24775", \
            "0.114364, 0.54471, 1.58095, 6.24775" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.542392, 0.768526, 1.17246, 2.97106", \
            "0.56816, 0.794196, 1.19814, 2.99676", \
            "0.667793, 0.893737, 1.29769, 3.09632", \
            "0.824831, 1.05106, 1.45508, 3.25371" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0925524, 0.309017, 0.819759, 3.20411", \
            "0.0925465, 0.309029, 0.819755, 3.20412", \
            "0.0925408, 0.30904, 0.819753, 3.20412", \
            "0.0929046, 0.309389, 0.819819, 3.20412" \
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
            "0.000340115, 0.000340489, 0.000340457, 0.000340469", \
            "0.000198703, 0.000198066, 0.000198523, 0.000198691", \
            "0.000282165, 0.000282801, 0.000282825, 0.000283153", \
            "0.00105163, 0.00105215, 0.00105231, 0.00105253" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0085742, 0.00857432, 0.00857436, 0.00857436", \
            "0.00845373, 0.00845378, 0.00845377, 0.00845378", \
            "0.00864863, 0.00864863, 0.00864862, 0.00864863", \
            "0.00955419, 0.00955428, 0.00955429, 0.00955429" \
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
            "0.173542, 0.161499, 0.158558, 0.157344", \
            "0.172256, 0.1604, 0.157558, 0.15642", \
            "0.179514, 0.167871, 0.165119, 0.164241", \
            "0.226274, 0.213464, 0.208969, 0.207405" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.166839, 0.158727, 0.156799, 0.155579", \
            "0.162803, 0.154614, 0.1527, 0.151504", \
            "0.162396, 0.154125, 0.15222, 0.151046", \
            "0.167992, 0.159547, 0.157631, 0.156463" \
          );
        }
      }
    }
  }
}
