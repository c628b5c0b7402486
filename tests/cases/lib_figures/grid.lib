library ("lfcase") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  default_operating_conditions : "lfcase_typ";
  operating_conditions ("lfcase_typ") {
    voltage : 1.8;
  }
  /* a group the reader does not use */
  wire_load ("Small") {
    capacitance : 1.42e-05;
    fanout_length (1, 23.2746);
  }
  define (sim_opt, timing, string);
  lu_table_template ("delay_3_3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template ("energy_3_3") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("lfcase_inv") {
    area : 2.5;
    cell_leakage_power : 1.8;
    pin ("A") {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.0017;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3_3") {
          index_1 ("0.02, 0.08, 0.2");
          index_2 ("0.002, 0.008, 0.02");
          values ("0.010, 0.010, 0.010", \
                  "0.010, 0.010, 0.010", \
                  "0.010, 0.010, 0.010");
        }
        fall_power ("energy_3_3") {
          index_1 ("0.02, 0.08, 0.2");
          index_2 ("0.002, 0.008, 0.02");
          values ("-0.002, -0.002, -0.002", \
                  "-0.002, -0.002, -0.002", \
                  "-0.002, -0.002, -0.002");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        sim_opt : "runlvl=5";
        cell_rise ("delay_3_3") {
          index_1 ("0.02, 0.08, 0.2");
          index_2 ("0.002, 0.008, 0.02");
          values ("0.100, 0.160, 0.300", \
                  "0.140, 0.220, 0.380", \
                  "0.250, 0.330, 0.500");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.02, 0.08, 0.2");
          index_2 ("0.002, 0.008, 0.02");
          values ("0.050, 0.080, 0.150", \
                  "0.070, 0.110, 0.190", \
                  "0.120, 0.160, 0.250");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.02, 0.08, 0.2");
          index_2 ("0.002, 0.008, 0.02");
          values ("0.040, 0.100, 0.220", \
                  "0.060, 0.120, 0.240", \
                  "0.100, 0.160, 0.280");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.02, 0.08, 0.2");
          index_2 ("0.002, 0.008, 0.02");
          values ("0.030, 0.070, 0.150", \
                  "0.050, 0.090, 0.170", \
                  "0.080, 0.120, 0.200");
        }
      }
    }
  }
}
