/* Written by poram from its own ngspice runs of the macro cut at ss_100C_1v60 */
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
        index_2("0.0017225, 0.0035, 0.00689, 0.012, 0.02756, 0.05, 0.1") ;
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
            max_capacitance : 0.1 ;
            min_capacitance : 0.0017225 ;
            memory_read(){
                address : addr0 ;
            }
            pin(dout0[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("2.35043, 2.45785, 2.62904, 2.84474, 3.41654, 3.57232, 3.83442", \
                               "2.35019, 2.45761, 2.6288, 2.8445, 3.41641, 3.57222, 3.83432", \
                               "2.35698, 2.46436, 2.63548, 2.85119, 3.42067, 3.57803, 3.8401", \
                               "2.36466, 2.47224, 2.64345, 2.85916, 3.42913, 3.58992, 3.85189", \
                               "2.42585, 2.53326, 2.70442, 2.9201, 3.49319, 3.64601, 3.90813") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.608173, 0.743437, 0.981041, 1.27485, 1.32463, 1.42236, 1.73251", \
                               "0.608185, 0.74343, 0.98105, 1.27498, 1.32477, 1.42249, 1.73265", \
                               "0.607314, 0.745051, 0.981281, 1.27424, 1.32402, 1.42214, 1.73147", \
                               "0.608191, 0.743079, 0.980395, 1.27814, 1.32733, 1.42691, 1.73592", \
                               "0.608092, 0.743428, 0.980426, 1.27475, 1.32125, 1.4221, 1.73166") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.0302, 3.13979, 3.31462, 3.54067, 4.14215, 4.90306, 6.40216", \
                               "3.03107, 3.14066, 3.31547, 3.54152, 4.14304, 4.90397, 6.40314", \
                               "3.04433, 3.15391, 3.32862, 3.55466, 4.15616, 4.91707, 6.41622", \
                               "3.11339, 3.22272, 3.39554, 3.62215, 4.22565, 4.98845, 6.49091", \
                               "3.16627, 3.27585, 3.45065, 3.67668, 4.27814, 5.039, 6.53808") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.694223, 0.831229, 1.07944, 1.42438, 2.35356, 3.54292, 5.92473", \
                               "0.694157, 0.831221, 1.07942, 1.42442, 2.3536, 3.54304, 5.92498", \
                               "0.693992, 0.830966, 1.07932, 1.42425, 2.35354, 3.54298, 5.92492", \
                               "0.692, 0.828541, 1.0792, 1.42568, 2.35791, 3.55205, 5.94054", \
                               "0.694151, 0.831059, 1.07937, 1.42425, 2.35349, 3.54281, 5.92456") ;
                    }
                }
            }
        }
        bus(dout1){
            bus_type : data ;
            direction : output ;
            max_capacitance : 0.1 ;
            min_capacitance : 0.0017225 ;
            memory_read(){
                address : addr1 ;
            }
            pin(dout1[7:0]){
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : falling_edge ;
                    cell_rise(CELL_TABLE){
                        values("3.14833, 3.25446, 3.42924, 3.67966, 3.78101, 3.8994, 4.17046", \
                               "3.14912, 3.25526, 3.43004, 3.68017, 3.7817, 3.9001, 4.17119", \
                               "3.15213, 3.25831, 3.43311, 3.68244, 3.78466, 3.90305, 4.17423", \
                               "3.18993, 3.29599, 3.47054, 3.72325, 3.82284, 3.94128, 4.21214", \
                               "3.22111, 3.32731, 3.5014, 3.75837, 3.8569, 3.97551, 4.24637") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.810326, 0.802651, 0.799334, 0.794886, 0.830132, 0.924243, 1.24073", \
                               "0.810172, 0.802449, 0.798978, 0.794557, 0.82996, 0.924145, 1.24062", \
                               "0.807699, 0.803397, 0.798479, 0.794015, 0.829586, 0.924061, 1.24002", \
                               "0.810834, 0.804888, 0.801262, 0.797107, 0.83075, 0.924379, 1.24159", \
                               "0.814722, 0.807858, 0.805574, 0.801925, 0.834335, 0.927293, 1.24202") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.02547, 3.13464, 3.31262, 3.5431, 4.14433, 4.89855, 6.37637", \
                               "3.02742, 3.13659, 3.31459, 3.54505, 4.14628, 4.9005, 6.37832", \
                               "3.01439, 3.12374, 3.30181, 3.53256, 4.13356, 4.88756, 6.36493", \
                               "3.03849, 3.14766, 3.32573, 3.55676, 4.15752, 4.91128, 6.38821", \
                               "3.14454, 3.25381, 3.43181, 3.6625, 4.26358, 5.01764, 6.49518") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.703164, 0.841003, 1.08678, 1.42695, 2.34062, 3.50327, 5.8164", \
                               "0.7039, 0.840892, 1.08666, 1.42696, 2.3406, 3.5032, 5.81639", \
                               "0.707215, 0.839109, 1.08553, 1.42665, 2.3394, 3.50242, 5.81443", \
                               "0.704153, 0.841394, 1.08657, 1.42608, 2.3391, 3.50118, 5.81225", \
                               "0.706507, 0.839514, 1.08598, 1.4269, 2.33974, 3.50285, 5.81517") ;
                    }
                }
            }
        }
    }
}
