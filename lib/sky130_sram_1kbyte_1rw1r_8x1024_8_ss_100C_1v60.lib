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
        index_2("0.006, 0.00725, 0.0091, 0.01, 0.0145, 0.02756, 0.05, 0.075") ;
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
            min_capacitance : 0.006 ;
            memory_read(){
                address : addr0 ;
            }
            pin(dout0[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.19551, 3.25969, 3.41671, 3.43139, 3.48084, 3.55841, 3.67707, 3.81155", \
                               "3.19528, 3.25946, 3.41647, 3.43125, 3.48072, 3.55832, 3.67697, 3.81144", \
                               "3.2025, 3.26836, 3.42742, 3.43886, 3.48722, 3.56372, 3.68213, 3.81693", \
                               "3.21239, 3.27814, 3.4332, 3.46082, 3.50079, 3.57864, 3.69691, 3.8315", \
                               "3.27133, 3.33707, 3.49564, 3.50976, 3.55603, 3.63355, 3.7522, 3.88669") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.9973, 1.0037, 1.1436, 1.2414, 1.3836, 1.4435, 1.5523, 1.7056", \
                               "0.9973, 1.0038, 1.1433, 1.2415, 1.3836, 1.4434, 1.5524, 1.7055", \
                               "0.9961, 1.0041, 1.1465, 1.2403, 1.383, 1.4435, 1.5511, 1.7047", \
                               "0.995, 1.005, 1.1426, 1.2445, 1.384, 1.4448, 1.5506, 1.7055", \
                               "0.9965, 1.0046, 1.1429, 1.2469, 1.3838, 1.4445, 1.5524, 1.7062") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("1.99888, 2.04778, 2.11883, 2.15256, 2.31765, 2.76305, 3.43146, 3.84049", \
                               "1.99904, 2.04794, 2.11899, 2.15273, 2.3178, 2.7632, 3.4316, 3.84075", \
                               "2.01119, 2.06014, 2.1312, 2.16494, 2.33026, 2.77603, 3.4449, 3.85536", \
                               "2.04246, 2.09217, 2.16398, 2.19856, 2.36547, 2.81346, 3.48478, 3.90138", \
                               "2.13579, 2.18479, 2.25595, 2.28973, 2.45513, 2.90123, 3.57248, 4.00232") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.6563, 0.7464, 0.876, 0.9373, 1.2344, 1.999, 3.1719, 4.4226", \
                               "0.6562, 0.7464, 0.876, 0.9371, 1.2343, 1.9989, 3.1718, 4.4223", \
                               "0.6577, 0.7483, 0.8775, 0.9388, 1.2362, 2.0007, 3.1736, 4.4259", \
                               "0.6655, 0.7569, 0.8881, 0.9503, 1.2468, 2.0114, 3.184, 4.4265", \
                               "0.658, 0.7485, 0.8778, 0.9391, 1.2366, 2.0013, 3.1739, 4.4217") ;
                    }
                }
            }
        }
        bus(dout1){
            bus_type : data ;
            direction : output ;
            max_capacitance : 0.075 ;
            min_capacitance : 0.006 ;
            memory_read(){
                address : addr1 ;
            }
            pin(dout1[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.68171, 3.69303, 3.71076, 3.71691, 3.74327, 3.81396, 3.93356, 4.06862", \
                               "3.68207, 3.6936, 3.71159, 3.71739, 3.74383, 3.81465, 3.93416, 4.06925", \
                               "3.68822, 3.69802, 3.71355, 3.72056, 3.74862, 3.81896, 3.93839, 4.07348", \
                               "3.72563, 3.73503, 3.75062, 3.75852, 3.78536, 3.85567, 3.97524, 4.11023", \
                               "3.75867, 3.76815, 3.78326, 3.79039, 3.81873, 3.88902, 4.00826, 4.14355") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("1.0549, 1.0988, 1.1484, 1.2319, 1.2739, 1.3119, 1.4127, 1.5617", \
                               "1.0553, 1.0986, 1.1484, 1.2317, 1.2743, 1.3121, 1.4127, 1.5619", \
                               "1.0552, 1.0984, 1.1486, 1.2305, 1.2744, 1.3122, 1.4122, 1.5618", \
                               "1.0535, 1.0955, 1.1487, 1.2332, 1.2706, 1.308, 1.4108, 1.5586", \
                               "1.0499, 1.1005, 1.1441, 1.2346, 1.2723, 1.3086, 1.4122, 1.5598") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.13388, 3.19554, 3.28259, 3.32329, 3.51452, 4.01059, 4.76371, 5.52551", \
                               "3.13404, 3.19571, 3.28277, 3.32348, 3.5147, 4.01075, 4.76386, 5.52565", \
                               "3.13099, 3.19269, 3.27968, 3.32041, 3.51174, 4.00778, 4.76082, 5.52254", \
                               "3.17367, 3.23542, 3.3224, 3.36316, 3.55453, 4.05057, 4.80361, 5.56531", \
                               "3.25748, 3.31917, 3.40618, 3.4469, 3.63818, 4.13424, 4.8873, 5.64905") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("1.0177, 1.1047, 1.2307, 1.2899, 1.5766, 2.3319, 3.4926, 4.6793", \
                               "1.0176, 1.1044, 1.2306, 1.2901, 1.5766, 2.3319, 3.4928, 4.6791", \
                               "1.0167, 1.1036, 1.2303, 1.2897, 1.5761, 2.3316, 3.4922, 4.6786", \
                               "1.017, 1.1041, 1.23, 1.2897, 1.5763, 2.3314, 3.4923, 4.6786", \
                               "1.0169, 1.1039, 1.2307, 1.29, 1.5763, 2.3317, 3.4923, 4.6788") ;
                    }
                }
            }
        }
    }
}
