/* Written by poram on 2026-12-20 from its own ngspice runs of the macro cut at ss_100C_1v60 (make characterise) */
library(sky130_sram_1kbyte_1rw1r_8x1024_8_ss_100C_1v60){
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    resistance_unit : "1kohm" ;
    leakage_power_unit : "1mW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit(1, pF) ;
    operating_conditions(OC){
        process : 1 ;
        voltage : 1.6 ;
        temperature : 100 ;
    }
    default_operating_conditions : OC ;
    nom_process : 1 ;
    nom_voltage : 1.6 ;
    nom_temperature : 100 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_fall : 50 ;
    input_threshold_pct_rise : 50 ;
    output_threshold_pct_rise : 50 ;
    slew_lower_threshold_pct_fall : 10 ;
    slew_upper_threshold_pct_fall : 90 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_upper_threshold_pct_rise : 90 ;
    voltage_map(VCCD1, 1.6) ;
    voltage_map(VSSD1, 0) ;
    lu_table_template(CELL_TABLE){
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1("0.00125, 0.005, 0.04, 0.15, 0.5") ;
        index_2("0.004, 0.0055, 0.00689, 0.009, 0.012, 0.02756, 0.05, 0.075") ;
    }
    type(data){
        base_type : array ;
        data_type : bit ;
        bit_width : 8 ;
        bit_from : 7 ;
        bit_to : 0 ;
    }
    type(addr){
        base_type : array ;
        data_type : bit ;
        bit_width : 10 ;
        bit_from : 9 ;
        bit_to : 0 ;
    }
    type(wmask){
        base_type : array ;
        data_type : bit ;
        bit_width : 1 ;
        bit_from : 0 ;
        bit_to : 0 ;
    }
    cell(sky130_sram_1kbyte_1rw1r_8x1024_8){
        memory(){
            type : ram ;
            address_width : 10 ;
            word_width : 8 ;
        }
        interface_timing : true ;
        dont_use : true ;
        area : 203273.238 ;
        pg_pin(vccd1){
            voltage_name : VCCD1 ;
            pg_type : primary_power ;
        }
        pg_pin(vssd1){
            voltage_name : VSSD1 ;
            pg_type : primary_ground ;
        }
        bus(din0){
            bus_type : data ;
            direction : input ;
            capacitance : 0.00468126 ;
            memory_write(){
                address : addr0 ;
                clocked_on : clk0 ;
            }
            pin(din0[7:0]){
            }
        }
        bus(addr0){
            bus_type : addr ;
            direction : input ;
            capacitance : 0.00468755 ;
            pin(addr0[9:0]){
            }
        }
        bus(wmask0){
            bus_type : wmask ;
            direction : input ;
            capacitance : 0.00445807 ;
            pin(wmask0[0:0]){
            }
        }
        pin(csb0){
            direction : input ;
            capacitance : 0.00468126 ;
        }
        pin(web0){
            direction : input ;
            capacitance : 0.00468126 ;
        }
        pin(clk0){
            clock : true ;
            direction : input ;
            capacitance : 0.00176454 ;
        }
        bus(addr1){
            bus_type : addr ;
            direction : input ;
            capacitance : 0.00468118 ;
            pin(addr1[9:0]){
            }
        }
        pin(csb1){
            direction : input ;
            capacitance : 0.00469772 ;
        }
        pin(clk1){
            clock : true ;
            direction : input ;
            capacitance : 0.00176454 ;
        }
        bus(dout0){
            bus_type : data ;
            direction : output ;
            max_capacitance : 0.075 ;
            min_capacitance : 0.004 ;
            memory_read(){
                address : addr0 ;
            }
            pin(dout0[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.09299, 3.16991, 3.24042, 3.41391, 3.46135, 3.55659, 3.67525, 3.80974", \
                               "3.09278, 3.1697, 3.24019, 3.41379, 3.46125, 3.55648, 3.67515, 3.80964", \
                               "3.09925, 3.17623, 3.24652, 3.4176, 3.46656, 3.56328, 3.68181, 3.81635", \
                               "3.10902, 3.18599, 3.25533, 3.42821, 3.47771, 3.57655, 3.69473, 3.82942", \
                               "3.16866, 3.24541, 3.31627, 3.48952, 3.53091, 3.63033, 3.74847, 3.88342") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.9675, 0.9943, 0.9998, 1.11134, 1.30302, 1.4435, 1.5523, 1.7056", \
                               "0.9675, 0.9943, 0.9999, 1.11138, 1.30315, 1.4434, 1.5524, 1.7055", \
                               "0.978, 0.9931, 0.999, 1.11064, 1.30185, 1.4435, 1.5511, 1.7047", \
                               "0.9805, 0.9915, 0.999, 1.11063, 1.30669, 1.4448, 1.5506, 1.7055", \
                               "0.97524, 0.993, 0.9994, 1.11187, 1.30243, 1.4445, 1.5524, 1.7062") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("1.91883, 1.97946, 2.03411, 2.11512, 2.22704, 2.7632, 3.43155, 3.84059", \
                               "1.919, 1.97963, 2.03427, 2.11528, 2.2272, 2.76335, 3.4317, 3.84085", \
                               "1.93087, 1.99166, 2.04641, 2.12748, 2.23957, 2.77618, 3.445, 3.85546", \
                               "1.96261, 2.02405, 2.07948, 2.16127, 2.27415, 2.81359, 3.48486, 3.90145", \
                               "2.0555, 2.1163, 2.17107, 2.25223, 2.36437, 2.90137, 3.57258, 4.00241") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.5047, 0.619, 0.7199, 0.8693, 1.072, 1.999, 3.1718, 4.4225", \
                               "0.5048, 0.6189, 0.7198, 0.8692, 1.0718, 1.999, 3.1718, 4.4223", \
                               "0.5052, 0.6205, 0.7211, 0.8707, 1.0737, 2.0008, 3.1736, 4.4257", \
                               "0.516, 0.6296, 0.7308, 0.8806, 1.0842, 2.0114, 3.1841, 4.4303", \
                               "0.506, 0.6207, 0.7217, 0.871, 1.074, 2.0014, 3.1739, 4.4216") ;
                    }
                }
            }
        }
        bus(dout1){
            bus_type : data ;
            direction : output ;
            max_capacitance : 0.075 ;
            min_capacitance : 0.004 ;
            memory_read(){
                address : addr1 ;
            }
            pin(dout1[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.66353, 3.67633, 3.68895, 3.70945, 3.72808, 3.81334, 3.93289, 4.06797", \
                               "3.66382, 3.67676, 3.68956, 3.71023, 3.72866, 3.81404, 3.93357, 4.06866", \
                               "3.66478, 3.67826, 3.69176, 3.71233, 3.73079, 3.8166, 3.93603, 4.07117", \
                               "3.70402, 3.72047, 3.73156, 3.74923, 3.77072, 3.85523, 3.97479, 4.10979", \
                               "3.72708, 3.75412, 3.76478, 3.78066, 3.80356, 3.88823, 4.00743, 4.14276") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.8579, 0.884, 0.9866, 1.1396, 1.2629, 1.3119, 1.4127, 1.5617", \
                               "0.8575, 0.8841, 0.9869, 1.1396, 1.2629, 1.3121, 1.4127, 1.5619", \
                               "0.8601, 0.8838, 0.988, 1.1397, 1.2628, 1.3122, 1.4122, 1.5618", \
                               "0.8603, 0.8845, 0.9845, 1.1397, 1.2619, 1.308, 1.4108, 1.5586", \
                               "0.8586, 0.8837, 0.9867, 1.1407, 1.2624, 1.3086, 1.4122, 1.5598") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.02699, 3.10696, 3.1767, 3.27662, 3.40907, 4.00921, 4.76225, 5.52402", \
                               "3.02896, 3.10894, 3.17867, 3.2786, 3.41104, 4.01118, 4.76422, 5.52599", \
                               "3.02417, 3.10417, 3.17387, 3.27381, 3.40639, 4.00652, 4.75948, 5.52116", \
                               "3.06628, 3.14638, 3.21601, 3.31597, 3.44861, 4.04875, 4.8017, 5.56336", \
                               "3.15065, 3.23061, 3.30034, 3.40027, 3.53281, 4.13295, 4.88593, 5.64764") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.8729, 0.9817, 1.0804, 1.2246, 1.4199, 2.3318, 3.4924, 4.6791", \
                               "0.8729, 0.9816, 1.0804, 1.2246, 1.4198, 2.3318, 3.4925, 4.6791", \
                               "0.8725, 0.9813, 1.0798, 1.224, 1.4199, 2.3315, 3.4921, 4.6785", \
                               "0.8727, 0.9817, 1.0799, 1.2242, 1.4195, 2.3312, 3.4922, 4.6784", \
                               "0.8722, 0.9815, 1.0797, 1.2239, 1.42, 2.3317, 3.4922, 4.6786") ;
                    }
                }
            }
        }
    }
}
