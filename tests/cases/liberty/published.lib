library (published_lib){
    delay_model : "table_lookup";
    time_unit : "1ps" ;
    voltage_unit : "1V" ;
    current_unit : "1uA" ;
    capacitive_load_unit(1, ff) ;
    operating_conditions(typical){
    process : 1.0 ;
    voltage : 1.8 ;
    temperature : 25;
    }
    default_operating_conditions : typical;
    input_threshold_pct_fall       :  50.0 ;
    output_threshold_pct_fall      :  50.0 ;
    input_threshold_pct_rise       :  50.0 ;
    output_threshold_pct_rise      :  50.0 ;
    slew_lower_threshold_pct_fall  :  20.0 ;
    slew_upper_threshold_pct_fall  :  80.0 ;
    slew_lower_threshold_pct_rise  :  20.0 ;
    slew_upper_threshold_pct_rise  :  80.0 ;
    voltage_map ( VCCD1, 1.8 );
    voltage_map ( VSSD1, 0 );

    lu_table_template(CELL_TABLE){
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("10, 40");
        index_2("5, 20");
    }

cell (published){
    bus(dout0){
        direction : output;
        pin(dout0[1:0]){
        timing(){
            timing_sense : non_unate;
            related_pin : "clk0";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("2100, 2200", "2300, 2629");
            }
        }
        timing(){
            timing_sense : non_unate;
            related_pin : "clk0";
            timing_type : rising_edge;
            cell_fall(CELL_TABLE) {
            values("3000, 3100", "3200, 3315");
            }
        }
        }
    }
    bus(dout1){
        direction : output;
        pin(dout1[1:0]){
        timing(){
            timing_sense : non_unate;
            related_pin : "clk1";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("3100, 3200", "3300, 3430");
            }
        }
        timing(){
            timing_sense : non_unate;
            related_pin : "clk1";
            timing_type : rising_edge;
            cell_fall(CELL_TABLE) {
            values("3000, 3100", "3200, 3314");
            }
        }
        }
    }
}
}
