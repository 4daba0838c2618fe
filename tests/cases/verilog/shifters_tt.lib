/* Two small level shifters with distinct delay tables for the Verilog writer tests */
library (shifters_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDDL, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 1.0");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (ls_wm_lh33) {
    area : 51.04;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.211, 0.252, 0.413", \
                  "0.234, 0.287, 0.45068", \
                  "0.298, 0.356, 0.532");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.187, 0.263, 0.394", \
                  "0.245, 0.279, 0.468", \
                  "0.321, 0.342, 0.557");
        }
      }
    }
  }
  cell (ls_wm_lh33_en) {
    area : 61.24;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (EN_N) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A !EN_N";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.311, 0.352, 0.513", \
                  "0.334, 0.387, 0.551", \
                  "0.398, 0.456, 0.632");
        }
        cell_fall (delay_3x3) {
          values ("0.287, 0.363, 0.494", \
                  "0.345, 0.379, 0.568", \
                  "0.421, 0.442, 0.657");
        }
      }
      timing () {
        related_pin : "EN_N";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.141, 0.182, 0.343", \
                  "0.164, 0.217, 0.381", \
                  "0.228, 0.286, 0.462");
        }
        cell_fall (delay_3x3) {
          values ("0.117, 0.193, 0.324", \
                  "0.175, 0.209, 0.398", \
                  "0.251, 0.272, 0.487");
        }
      }
    }
  }
}
