library ("lfcase") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  default_operating_conditions : "lfcase_typ";
  lu_table_template ("delay_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("lfcase_and2") {
    area : 3.75;
    cell_leakage_power : 2.7;
    leakage_power () {
      when : "A&B";
      value : 3.6;
    }
    leakage_power () {
      when : "!A&!B";
      value : 1.8;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0014;
    }
    pin ("Y") {
      direction : "output";
      function : "A&B";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.012, 0.012", "0.012, 0.012");
        }
        fall_power ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.08, 0.08", "0.08, 0.08");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.15, 0.15", "0.15, 0.15");
        }
        cell_fall ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition ("delay_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
}
