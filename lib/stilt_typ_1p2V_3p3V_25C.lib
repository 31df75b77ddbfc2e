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
      capacitance : 0.00254426;
      rise_capacitance : 0.00253615;
      fall_capacitance : 0.00254426;
      max_transition : 1.2;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
      capacitance : 0.00250418;
      rise_capacitance : 0.00250418;
      fall_capacitance : 0.00248507;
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
            "0.0757424, 0.202076, 0.477508, 1.71602", \
            "0.106587, 0.233134, 0.508669, 1.74724", \
            "0.177504, 0.306566, 0.582159, 1.82068", \
            "0.270994, 0.409155, 0.684467, 1.92308" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0340521, 0.210126, 0.609656, 2.4079", \
            "0.0345055, 0.210194, 0.609651, 2.40792", \
            "0.0441958, 0.211751, 0.609883, 2.40793", \
            "0.0655107, 0.215826, 0.612193, 2.40829" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0643772, 0.165342, 0.384574, 1.37042", \
            "0.0971617, 0.198588, 0.417917, 1.4038", \
            "0.164868, 0.270434, 0.489737, 1.47537", \
            "0.246343, 0.364042, 0.583129, 1.56851" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0267625, 0.157114, 0.45374, 1.78933", \
            "0.0276914, 0.157198, 0.453793, 1.78936", \
            "0.0382595, 0.159481, 0.454247, 1.78936", \
            "0.0591854, 0.166665, 0.456977, 1.79001" \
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
            "0.0799313, 0.206354, 0.481729, 1.72026", \
            "0.109209, 0.235709, 0.511207, 1.74974", \
            "0.178416, 0.307679, 0.583193, 1.82171", \
            "0.271398, 0.41057, 0.68604, 1.92436" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0341223, 0.21019, 0.609633, 2.40792", \
            "0.0341415, 0.210177, 0.609649, 2.40793", \
            "0.0421725, 0.211226, 0.60978, 2.40793", \
            "0.0615598, 0.215736, 0.611482, 2.40812" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0684129, 0.169904, 0.389339, 1.3754", \
            "0.102239, 0.204034, 0.423548, 1.40964", \
            "0.176863, 0.282213, 0.501771, 1.48772", \
            "0.268519, 0.384178, 0.603561, 1.58935" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.0271041, 0.157475, 0.454024, 1.78954", \
            "0.0276732, 0.157452, 0.454046, 1.78957", \
            "0.0376007, 0.159334, 0.454494, 1.78961", \
            "0.0562739, 0.165615, 0.457042, 1.79031" \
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
            "0.00398545, 0.00425875, 0.00429463, 0.00430666", \
            "0.00369904, 0.00398417, 0.00405822, 0.00408825", \
            "0.00420126, 0.00441527, 0.00453456, 0.00460659", \
            "0.00640134, 0.00642007, 0.00653599, 0.00664402" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00816938, 0.00835326, 0.00837203, 0.00837949", \
            "0.00791747, 0.00820397, 0.00825564, 0.00827643", \
            "0.00833999, 0.00859259, 0.00869351, 0.00874502", \
            "0.0105624, 0.0106402, 0.0107577, 0.0108427" \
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
            "0.00401619, 0.00428719, 0.00431983, 0.00433186", \
            "0.00377921, 0.00406829, 0.00412542, 0.00414825", \
            "0.0039272, 0.00417971, 0.00428976, 0.00434739", \
            "0.00561666, 0.00568651, 0.00580999, 0.00591202" \
          );
        }
        fall_power (energy_4x4) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.005, 0.05, 0.15, 0.6");
          values ( \
            "0.00929322, 0.00950167, 0.00952803, 0.00953841", \
            "0.00909205, 0.00937717, 0.00943351, 0.00945728", \
            "0.00950286, 0.00975481, 0.00985973, 0.00991501", \
            "0.0116623, 0.0117276, 0.0118454, 0.0119343" \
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
      value : 1.48371;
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
