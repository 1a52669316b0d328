/* small.lib   one delay stage whose table entries name their row and column */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25, 0.6");
    index_2 ("0.001, 0.005, 0.02, 0.05");
  }
  cell (tdc_dly_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0046;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ("0.100, 0.101, 0.102, 0.103", \
                  "0.110, 0.111, 0.112, 0.113", \
                  "0.120, 0.121, 0.122, 0.123", \
                  "0.130, 0.131, 0.132, 0.133");
        }
        cell_fall (delay_4x4) {
          values ("0.200, 0.201, 0.202, 0.203", \
                  "0.210, 0.211, 0.212, 0.213", \
                  "0.220, 0.221, 0.222, 0.223", \
                  "0.230, 0.231, 0.232, 0.233");
        }
      }
    }
  }
}
