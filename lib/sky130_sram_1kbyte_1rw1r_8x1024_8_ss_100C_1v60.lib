/* Written by poram on 2026-12-21 from its own ngspice runs of the macro cut at ss_100C_1v60 (make characterise) */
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
        index_2("0.004, 0.00475, 0.0055, 0.00689, 0.01125, 0.01325, 0.042, 0.075") ;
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
                        values("3.09312, 3.1322, 3.16996, 3.24026, 3.45197, 3.472, 3.63463, 3.81152", \
                               "3.0929, 3.13199, 3.16974, 3.24003, 3.45198, 3.47187, 3.63453, 3.81142", \
                               "3.09941, 3.13847, 3.17609, 3.24668, 3.46079, 3.47891, 3.63979, 3.8169", \
                               "3.10916, 3.14826, 3.18607, 3.25556, 3.47446, 3.49064, 3.65434, 3.83147", \
                               "3.16874, 3.20782, 3.24558, 3.31595, 3.52695, 3.54724, 3.70976, 3.88666") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.9675, 0.9886, 0.9943, 0.9998, 1.2934, 1.3514, 1.5099, 1.7056", \
                               "0.9674, 0.9887, 0.9943, 0.9999, 1.2934, 1.3514, 1.5099, 1.7055", \
                               "0.978, 0.9886, 0.9931, 0.999, 1.2948, 1.3533, 1.5086, 1.7047", \
                               "0.9805, 0.9848, 0.9915, 0.999, 1.2974, 1.3573, 1.5081, 1.7055", \
                               "0.97524, 0.9807, 0.993, 0.9994, 1.293, 1.351, 1.5099, 1.7062") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("1.9189, 1.94911, 1.97956, 2.03422, 2.19936, 2.27287, 3.21154, 3.84082", \
                               "1.91908, 1.94928, 1.97972, 2.03438, 2.19952, 2.27303, 3.21168, 3.84109", \
                               "1.93094, 1.96133, 1.99176, 2.04652, 2.21189, 2.28544, 3.2248, 3.8557", \
                               "1.96269, 1.99392, 2.02415, 2.0796, 2.24655, 2.3203, 3.26381, 3.90168", \
                               "2.05558, 2.08591, 2.1164, 2.17118, 2.33665, 2.41028, 3.35078, 4.00264") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.505, 0.5635, 0.6192, 0.7202, 1.0227, 1.1543, 2.766, 4.4327", \
                               "0.5051, 0.5635, 0.6192, 0.7201, 1.0226, 1.1543, 2.766, 4.4224", \
                               "0.5055, 0.5645, 0.6207, 0.7214, 1.0244, 1.1562, 2.7678, 4.4259", \
                               "0.5161, 0.5727, 0.6299, 0.7311, 1.0349, 1.1666, 2.7785, 4.4303", \
                               "0.5063, 0.565, 0.6209, 0.722, 1.0247, 1.1565, 2.7685, 4.4217") ;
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
                        values("3.66473, 3.67099, 3.67735, 3.6897, 3.72449, 3.7361, 3.89074, 4.06861", \
                               "3.66487, 3.67119, 3.67764, 3.69021, 3.72496, 3.73661, 3.89133, 4.06923", \
                               "3.6645, 3.67829, 3.6843, 3.69517, 3.72994, 3.74162, 3.89565, 4.07348", \
                               "3.70054, 3.71328, 3.72172, 3.73233, 3.76567, 3.77832, 3.93214, 4.11019", \
                               "3.73898, 3.74515, 3.753, 3.76364, 3.79801, 3.80958, 3.96401, 4.14182") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.8578, 0.8584, 0.9055, 1.0916, 1.2566, 1.2691, 1.372, 1.5617", \
                               "0.8575, 0.8583, 0.9053, 1.0915, 1.2567, 1.2691, 1.372, 1.5619", \
                               "0.8601, 0.8579, 0.9057, 1.0904, 1.2564, 1.2685, 1.3713, 1.5618", \
                               "0.8603, 0.8585, 0.9057, 1.0826, 1.2547, 1.2681, 1.3703, 1.5586", \
                               "0.8585, 0.8582, 0.9075, 1.0816, 1.2554, 1.2691, 1.3715, 1.5598") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.03069, 3.07149, 3.11079, 3.18045, 3.38076, 3.46561, 4.50753, 5.52776", \
                               "3.02722, 3.06798, 3.10724, 3.17696, 3.37717, 3.46198, 4.50393, 5.52425", \
                               "3.02422, 3.06489, 3.10424, 3.17394, 3.37427, 3.45911, 4.50104, 5.52124", \
                               "3.06633, 3.10713, 3.14644, 3.21608, 3.41646, 3.50135, 4.54325, 5.56344", \
                               "3.1507, 3.19138, 3.23067, 3.30041, 3.50071, 3.58552, 4.62748, 5.64772") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.8727, 0.9279, 0.9819, 1.0801, 1.3718, 1.4985, 3.0918, 4.6786", \
                               "0.8729, 0.928, 0.9818, 1.08, 1.3719, 1.4985, 3.0924, 4.6789", \
                               "0.8726, 0.9276, 0.9815, 1.0799, 1.3716, 1.4985, 3.092, 4.6784", \
                               "0.8728, 0.9271, 0.9815, 1.0801, 1.3717, 1.4989, 3.0915, 4.6783", \
                               "0.8723, 0.9275, 0.9817, 1.0799, 1.3719, 1.4989, 3.0922, 4.6786") ;
                    }
                }
            }
        }
    }
}
