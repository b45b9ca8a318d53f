library (garbled){
    time_unit : "1ns" ;
    capacitive_load_unit(1, pF) ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_fall : 50 ;
    input_threshold_pct_rise : 50 ;
    output_threshold_pct_rise : 50 ;
    slew_lower_threshold_pct_fall : 10 ;
    slew_upper_threshold_pct_fall : 90 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_upper_threshold_pct_rise : 90 ;
    lu_table_template(CELL_TABLE){
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.1");
        index_2("0.005, 0.05");
    }
cell (garbled){
    pin(dout){
        direction : output;
        timing(){
            related_pin : "clk";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("0.40, 0.50",\
                   "0.60, 0.8x");
            }
        }
    }
}
}
