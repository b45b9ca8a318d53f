/* Written by poram on 2026-12-22 from its own ngspice runs of the macro cut at ss_100C_1v60 (make characterise) */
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
        index_2("0.0105, 0.0115, 0.01275, 0.0145, 0.02, 0.02756, 0.05, 0.075") ;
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
            min_capacitance : 0.0105 ;
            memory_read(){
                address : addr0 ;
            }
            pin(dout0[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.43964, 3.45622, 3.46848, 3.48086, 3.51799, 3.55844, 3.67709, 3.81157", \
                               "3.43956, 3.45626, 3.46834, 3.48074, 3.51789, 3.55834, 3.67699, 3.81147", \
                               "3.44827, 3.46319, 3.47459, 3.48724, 3.52271, 3.56374, 3.68215, 3.81695", \
                               "3.46748, 3.47654, 3.48665, 3.50081, 3.53743, 3.57866, 3.69693, 3.83151", \
                               "3.51506, 3.53113, 3.54373, 3.55605, 3.59313, 3.63357, 3.75222, 3.88671") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("1.2709, 1.3, 1.3238, 1.3836, 1.4175, 1.4434, 1.5523, 1.7056", \
                               "1.271, 1.3001, 1.3238, 1.3836, 1.4174, 1.4434, 1.5524, 1.7055", \
                               "1.2699, 1.2994, 1.3239, 1.383, 1.4172, 1.4435, 1.5511, 1.7047", \
                               "1.2719, 1.3025, 1.3285, 1.384, 1.4179, 1.4447, 1.5505, 1.7055", \
                               "1.2774, 1.2986, 1.3287, 1.3837, 1.4161, 1.4445, 1.5524, 1.7062") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("2.17124, 2.20823, 2.25403, 2.31742, 2.51024, 2.76274, 3.43125, 3.8403", \
                               "2.1714, 2.2084, 2.2542, 2.31757, 2.51039, 2.76289, 3.43139, 3.84057", \
                               "2.18369, 2.2207, 2.26655, 2.33003, 2.52302, 2.77572, 3.44469, 3.85518", \
                               "2.21718, 2.25495, 2.30147, 2.36524, 2.55938, 2.81315, 3.48457, 3.9012", \
                               "2.30846, 2.34552, 2.3914, 2.4549, 2.64803, 2.90092, 3.57227, 4.00213") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.9717, 1.0387, 1.1206, 1.2341, 1.5685, 1.9989, 3.1718, 4.4225", \
                               "0.9717, 1.0387, 1.1206, 1.234, 1.5684, 1.9988, 3.1718, 4.4223", \
                               "0.9733, 1.0402, 1.1222, 1.236, 1.5702, 2.0007, 3.1735, 4.4258", \
                               "0.9838, 1.0502, 1.1329, 1.2465, 1.5812, 2.0113, 3.1841, 4.4266", \
                               "0.9737, 1.0408, 1.1228, 1.2364, 1.5708, 2.0012, 3.1738, 4.4216") ;
                    }
                }
            }
        }
        bus(dout1){
            bus_type : data ;
            direction : output ;
            max_capacitance : 0.075 ;
            min_capacitance : 0.0105 ;
            memory_read(){
                address : addr1 ;
            }
            pin(dout1[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.72, 3.72597, 3.73324, 3.74329, 3.77449, 3.81397, 3.93357, 4.06862", \
                               "3.72047, 3.72645, 3.73373, 3.74383, 3.77507, 3.81466, 3.93417, 4.06926", \
                               "3.72477, 3.73144, 3.73876, 3.7486, 3.77906, 3.81894, 3.93837, 4.07347", \
                               "3.76213, 3.76821, 3.77545, 3.78536, 3.81604, 3.85567, 3.97524, 4.11024", \
                               "3.79351, 3.80127, 3.80883, 3.81873, 3.84878, 3.88903, 4.00826, 4.14355") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("1.2443, 1.2591, 1.267, 1.2739, 1.2892, 1.3118, 1.4126, 1.5617", \
                               "1.2444, 1.259, 1.267, 1.2742, 1.2894, 1.3121, 1.4127, 1.5619", \
                               "1.2441, 1.2589, 1.2668, 1.2744, 1.289, 1.3122, 1.4122, 1.5618", \
                               "1.2435, 1.2575, 1.2662, 1.2706, 1.2859, 1.308, 1.4108, 1.5586", \
                               "1.2445, 1.258, 1.2668, 1.2723, 1.2868, 1.3086, 1.4121, 1.5598") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.34533, 3.38888, 3.44196, 3.51436, 3.7311, 4.01037, 4.76361, 5.52548", \
                               "3.34551, 3.38904, 3.44212, 3.51453, 3.73126, 4.01053, 4.76375, 5.52561", \
                               "3.34251, 3.38609, 3.43922, 3.51157, 3.72833, 4.00757, 4.76072, 5.52251", \
                               "3.38526, 3.42884, 3.48198, 3.55436, 3.77107, 4.05035, 4.80351, 5.56527", \
                               "3.46898, 3.51256, 3.56568, 3.63802, 3.85479, 4.13402, 4.8872, 5.64902") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("1.3231, 1.3877, 1.4672, 1.5764, 1.9057, 2.3319, 3.4927, 4.6794", \
                               "1.323, 1.3878, 1.4672, 1.5764, 1.9057, 2.3319, 3.4928, 4.6792", \
                               "1.3224, 1.3868, 1.4668, 1.5759, 1.9049, 2.3316, 3.4923, 4.6788", \
                               "1.3224, 1.3868, 1.4669, 1.5761, 1.9045, 2.3314, 3.4924, 4.6787", \
                               "1.3226, 1.387, 1.4666, 1.5761, 1.9052, 2.3316, 3.4924, 4.6789") ;
                    }
                }
            }
        }
    }
}
