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
cell (garbled){
    pin(clk){
        direction : input;
        capacitance : 0.007;
    }
}
