library (kit_lib){
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit(1, pF) ;
    operating_conditions(OC){
    process : 1.0 ;
    voltage : 1.8 ;
    temperature : 25;
    }
    default_operating_conditions : OC;
    input_threshold_pct_fall       :  50.0 ;
    output_threshold_pct_fall      :  50.0 ;
    input_threshold_pct_rise       :  50.0 ;
    output_threshold_pct_rise      :  50.0 ;
    slew_lower_threshold_pct_fall  :  10.0 ;
    slew_upper_threshold_pct_fall  :  90.0 ;
    slew_lower_threshold_pct_rise  :  10.0 ;
    slew_upper_threshold_pct_rise  :  90.0 ;

    lu_table_template(CELL_TABLE){
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.1");
        index_2("0.005, 0.05");
    }

cell (kit){
    bus(dout0){
        direction  : output;
        pin(dout0[1:0]){
        timing(){
            timing_sense : non_unate;
            related_pin : "clk0";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("0.40, 0.50",\
                   "0.60, 0.80");
            }
            cell_fall(CELL_TABLE) {
            values("0.40, 0.50",\
                   "0.60, 0.80");
            }
            rise_transition(CELL_TABLE) {
            values("0.020, 0.040",\
                   "0.030, 0.050");
            }
        }
        }
    }
    bus(dout1){
        direction  : output;
        pin(dout1[1:0]){
        timing(){
            timing_sense : non_unate;
            related_pin : "clk1";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("0.40, 0.50",\
                   "0.60, 0.80");
            }
            rise_transition(CELL_TABLE) {
            values("0.020, 0.040",\
                   "0.030, 0.050");
            }
        }
        }
    }
    pin(dout2){
        direction  : output;
        timing(){
            related_pin : "clk0";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("0.40, 0.50",\
                   "0.60, 0.80");
            }
        }
    }
}
}
