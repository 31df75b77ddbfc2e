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
      capacitance : 0.00255323;
      rise_capacitance : 0.00254499;
      fall_capacitance : 0.00255323;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00247542;
      rise_capacitance : 0.00247542;
      fall_capacitance : 0.00245647;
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
            "0.0749413, 0.201197, 0.476625, 1.71513", \
            "0.105727, 0.232188, 0.507719, 1.74629", \
            "0.175841, 0.304731, 0.580326, 1.81885", \
            "0.268327, 0.406102, 0.681432, 1.92004" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.033826, 0.21011, 0.609637, 2.40788", \
            "0.0344533, 0.210166, 0.609638, 2.40791", \
            "0.0440185, 0.21177, 0.60986, 2.40792", \
            "0.0654246, 0.215774, 0.612218, 2.40827" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0636892, 0.164566, 0.383795, 1.36964", \
            "0.0963675, 0.197716, 0.41704, 1.40292", \
            "0.163285, 0.268642, 0.487932, 1.47356", \
            "0.243689, 0.361021, 0.580088, 1.56546" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0268029, 0.157114, 0.453643, 1.78931", \
            "0.0274941, 0.157176, 0.453781, 1.78934", \
            "0.0379351, 0.159492, 0.454263, 1.78934", \
            "0.0592144, 0.166632, 0.456992, 1.79001" \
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
            "0.0790546, 0.205368, 0.480749, 1.71927", \
            "0.108238, 0.234716, 0.510202, 1.74874", \
            "0.176905, 0.306022, 0.581523, 1.82004", \
            "0.268924, 0.407851, 0.683303, 1.9216" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0339738, 0.210157, 0.609621, 2.4079", \
            "0.0341065, 0.210164, 0.609621, 2.40791", \
            "0.0421383, 0.211225, 0.609752, 2.40791", \
            "0.0612174, 0.215691, 0.611474, 2.4081" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0676867, 0.169093, 0.388524, 1.37458", \
            "0.101453, 0.20317, 0.42268, 1.40877", \
            "0.175369, 0.280527, 0.500068, 1.48602", \
            "0.266135, 0.381359, 0.60071, 1.58647" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0268693, 0.157445, 0.454002, 1.78952", \
            "0.027669, 0.157403, 0.454023, 1.78956", \
            "0.0372201, 0.159342, 0.454476, 1.78959", \
            "0.0559982, 0.165516, 0.457027, 1.79029" \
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
            "0.00395639, 0.00422707, 0.00426103, 0.00427306", \
            "0.00366469, 0.00394757, 0.00401982, 0.00405105", \
            "0.00417074, 0.00438587, 0.00450456, 0.00457539", \
            "0.00637962, 0.00640015, 0.00651559, 0.00662362" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00803924, 0.00821896, 0.00823656, 0.00824419", \
            "0.007791, 0.00807685, 0.00812802, 0.00814856", \
            "0.00821864, 0.00847022, 0.00857038, 0.00862137", \
            "0.0104469, 0.0105274, 0.0106447, 0.0107292" \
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
            "0.00399452, 0.00426163, 0.00429343, 0.00430426", \
            "0.00375524, 0.00403997, 0.00409662, 0.00411825", \
            "0.00390572, 0.00415883, 0.00426816, 0.00432459", \
            "0.0056055, 0.00567619, 0.00579919, 0.00590122" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00915409, 0.0093595, 0.00938556, 0.00939582", \
            "0.00896101, 0.00924518, 0.00930119, 0.00932485", \
            "0.00937412, 0.00962686, 0.00973115, 0.00978604", \
            "0.01154, 0.0116065, 0.0117241, 0.0118124" \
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
      value : 1.23466e-07;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.48371;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 8.29329e-08;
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
      capacitance : 0.00583117;
      rise_capacitance : 0.00583117;
      fall_capacitance : 0.00530138;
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
            "1.02782, 1.24378, 1.77344, 4.34534", \
            "1.06982, 1.28577, 1.81543, 4.38732", \
            "1.22673, 1.44269, 1.97235, 4.54427", \
            "1.66549, 1.88143, 2.4112, 4.98339" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.123469, 0.457225, 1.28353, 5.01852", \
            "0.123604, 0.457263, 1.28353, 5.01852", \
            "0.123622, 0.457242, 1.28352, 5.01852", \
            "0.123676, 0.457268, 1.28354, 5.01851" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "1.05586, 1.23838, 1.53878, 2.65333", \
            "1.06765, 1.25015, 1.55055, 2.66509", \
            "1.09908, 1.28158, 1.58197, 2.69642", \
            "0.990967, 1.17377, 1.47416, 2.5883" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.285522, 0.432178, 0.729199, 1.93627", \
            "0.285503, 0.432161, 0.72922, 1.93628", \
            "0.285392, 0.432051, 0.729075, 1.93602", \
            "0.286895, 0.4332, 0.729443, 1.93551" \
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
            "-0.000168236, -0.000168301, -0.000168338, -0.000168323", \
            "-0.000168102, -0.000168065, -0.000168136, -0.000168116", \
            "-0.000168004, -0.000167926, -0.000167917, -0.000167946", \
            "-0.00016859, -0.000168612, -0.00016859, -0.000168614" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.000246103, 0.000246109, 0.000246167, 0.000246503", \
            "0.000246552, 0.000246562, 0.000246624, 0.000246948", \
            "0.000246548, 0.000246548, 0.000246601, 0.000246937", \
            "0.000246313, 0.000246312, 0.000246374, 0.0002467" \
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
            "0.427551, 0.384546, 0.361205, 0.451532", \
            "0.426941, 0.3839, 0.360559, 0.45087", \
            "0.424588, 0.38157, 0.358239, 0.448583", \
            "0.418876, 0.375861, 0.352642, 0.443276" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.659363, 0.740569, 0.895653, 1.40956", \
            "0.659277, 0.740484, 0.89557, 1.40948", \
            "0.660627, 0.741787, 0.896772, 1.41034", \
            "0.667867, 0.748711, 0.903085, 1.41531" \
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
