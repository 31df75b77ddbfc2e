/* fixture of the Verilog writer's tests, two cells with 4 x 4 tables */
library (stilt_fixture_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_3p3V_25C;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 1.0");
    index_2 ("0.005, 0.05, 0.15, 0.6");
  }
  power_lut_template (energy_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 1.0");
    index_2 ("0.005, 0.05, 0.15, 0.6");
  }
  cell (iso_and_x1) {
    area : 14.5152;
    is_isolation_cell : true;
    cell_leakage_power : 120;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0023;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0023;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "(A&EN)";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_signal_level : VDD;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "EN";
        cell_rise (delay_4x4) {
          values ( \
          "0.0460, 0.1180, 0.2780, 0.9980", \
          "0.0780, 0.1500, 0.3100, 1.0300", \
          "0.1580, 0.2300, 0.3900, 1.1100", \
          "0.4380, 0.5100, 0.6700, 1.3900" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
          "0.0290, 0.1640, 0.4640, 1.8140", \
          "0.0450, 0.1800, 0.4800, 1.8300", \
          "0.0850, 0.2200, 0.5200, 1.8700", \
          "0.2250, 0.3600, 0.6600, 2.0100" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
          "0.0320, 0.0860, 0.2060, 0.7460", \
          "0.0560, 0.1100, 0.2300, 0.7700", \
          "0.1160, 0.1700, 0.2900, 0.8300", \
          "0.3260, 0.3800, 0.5000, 1.0400" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
          "0.0220, 0.1210, 0.3410, 1.3310", \
          "0.0340, 0.1330, 0.3530, 1.3430", \
          "0.0640, 0.1630, 0.3830, 1.3730", \
          "0.1690, 0.2680, 0.4880, 1.4780" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_4x4) {
          values ( \
          "0.0505, 0.1234, 0.2854, 1.0144", \
          "0.0841, 0.1570, 0.3190, 1.0480", \
          "0.1681, 0.2410, 0.4030, 1.1320", \
          "0.4621, 0.5350, 0.6970, 1.4260" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
          "0.0307, 0.1702, 0.4802, 1.8752", \
          "0.0475, 0.1870, 0.4970, 1.8920", \
          "0.0895, 0.2290, 0.5390, 1.9340", \
          "0.2365, 0.3760, 0.6860, 2.0810" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
          "0.0353, 0.0902, 0.2122, 0.7612", \
          "0.0601, 0.1150, 0.2370, 0.7860", \
          "0.1221, 0.1770, 0.2990, 0.8480", \
          "0.3391, 0.3940, 0.5160, 1.0650" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
          "0.0237, 0.1272, 0.3572, 1.3922", \
          "0.0365, 0.1400, 0.3700, 1.4050", \
          "0.0685, 0.1720, 0.4020, 1.4370", \
          "0.1805, 0.2840, 0.5140, 1.5490" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          values ( "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001" );
        }
        fall_power (energy_4x4) {
          values ( "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002" );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          values ( "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001" );
        }
        fall_power (energy_4x4) {
          values ( "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002" );
        }
      }
    }
  }
  cell (lsup_xc_x1) {
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.0, 3.6);
    cell_leakage_power : 310;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0019;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      power_down_function : "!VDD + !VDDH + VSS";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ( \
          "0.1925, 0.2420, 0.3520, 0.8470", \
          "0.2205, 0.2700, 0.3800, 0.8750", \
          "0.2905, 0.3400, 0.4500, 0.9450", \
          "0.5355, 0.5850, 0.6950, 1.1900" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
          "0.0366, 0.1536, 0.4136, 1.5836", \
          "0.0510, 0.1680, 0.4280, 1.5980", \
          "0.0870, 0.2040, 0.4640, 1.6340", \
          "0.2130, 0.3300, 0.5900, 1.7600" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
          "0.2660, 0.3290, 0.4690, 1.0990", \
          "0.3020, 0.3650, 0.5050, 1.1350", \
          "0.3920, 0.4550, 0.5950, 1.2250", \
          "0.7070, 0.7700, 0.9100, 1.5400" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
          "0.0278, 0.1178, 0.3178, 1.2178", \
          "0.0390, 0.1290, 0.3290, 1.2290", \
          "0.0670, 0.1570, 0.3570, 1.2570", \
          "0.1650, 0.2550, 0.4550, 1.3550" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_4x4) {
          values ( "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001" );
        }
        fall_power (energy_4x4) {
          values ( "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_4x4) {
          values ( "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001", "0.001, 0.001, 0.001, 0.001" );
        }
        fall_power (energy_4x4) {
          values ( "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.002" );
        }
      }
    }
  }
}
