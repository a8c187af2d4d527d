/* Kit library cut short for the kit bench tests */
library (kit_synthetic) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  cell (sky130_fd_io__top_gpiov2) {
    pin (OUT) {
      direction : input ;
    }
    pin (OE_N) {
      direction : input ;
    }
    pin (PAD) {
      direction : inout ;
      // Same literals as ours in another order, in parentheses
      timing () {
        related_pin : "OUT" ;
        timing_type : "combinational" ;
        when : "(  !SLOW & !OE_N )" ;
        cell_rise ("delay_2x3") {
          index_1 ("0.1, 0.5") ;
          index_2 ("2, 3, 8") ;
          values ("100, 100, 999", \
                  "100, 100, 999") ;
        }
      }
      /* Contradicts the tie IB_MODE_SEL = 0, so it never applies */
      timing () {
        related_pin : "OUT" ;
        timing_type : "combinational" ;
        when : "(  IB_MODE_SEL & !OE_N & !SLOW )" ;
        cell_rise ("delay_2x3") {
          index_1 ("0.1, 0.5") ;
          index_2 ("2, 3, 8") ;
          values ("1, 1, 1", \
                  "1, 1, 1") ;
        }
      }
