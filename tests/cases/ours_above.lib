/* Our side for the kit bench tests: median error 10.1 % */
library (ours_above) {
  delay_model : table_lookup ;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) {
      direction : inout ;
      timing () {
        related_pin : "OUT" ;
        timing_type : combinational ;
        when : "!OE_N & !SLOW" ;
        cell_rise (delay_template_2x3) {
          index_1 ("0.1, 0.9") ;
          index_2 ("1, 2, 4") ;
          values ("100, 101, 119", \
                  "100, 119.4, 140.6") ;
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.1, 0.9") ;
          index_2 ("1, 2, 4") ;
          values ("1, 2, 3", \
                  "4, 5, 6") ;
        }
      }
    }
  }
}
