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
        index_2("0.0017225, 0.0035, 0.00689, 0.012, 0.02756, 0.05, 0.075") ;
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
                        values("2.35042, 2.45784, 2.62903, 2.84473, 3.41654, 3.57232, 3.70203", \
                               "2.35018, 2.4576, 2.62879, 2.84449, 3.41641, 3.57222, 3.70193", \
                               "2.35697, 2.46435, 2.63547, 2.85118, 3.42067, 3.57803, 3.70763", \
                               "2.36465, 2.47223, 2.64344, 2.85915, 3.42912, 3.58992, 3.71964", \
                               "2.42584, 2.53325, 2.70441, 2.9201, 3.49318, 3.64601, 3.77598") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.608178, 0.743444, 0.981045, 1.27486, 1.32464, 1.42237, 1.56816", \
                               "0.60819, 0.743438, 0.981054, 1.27499, 1.32478, 1.4225, 1.5683", \
                               "0.607317, 0.745057, 0.981285, 1.27425, 1.32403, 1.42215, 1.56753", \
                               "0.608197, 0.743083, 0.9804, 1.27815, 1.32734, 1.42692, 1.57137", \
                               "0.608096, 0.743435, 0.98043, 1.27476, 1.32126, 1.42211, 1.56612") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk0" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.03021, 3.1398, 3.31463, 3.54069, 4.14217, 4.90309, 5.67622", \
                               "3.03108, 3.14067, 3.31548, 3.54153, 4.14306, 4.90401, 5.67717", \
                               "3.04433, 3.15392, 3.32863, 3.55467, 4.15618, 4.9171, 5.69026", \
                               "3.1134, 3.22273, 3.39556, 3.62217, 4.22568, 4.98848, 5.76335", \
                               "3.16627, 3.27587, 3.45066, 3.6767, 4.27816, 5.03904, 5.81215") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.694237, 0.831246, 1.07946, 1.4244, 2.3536, 3.54297, 4.7676", \
                               "0.694171, 0.831239, 1.07944, 1.42444, 2.35364, 3.5431, 4.76783", \
                               "0.694006, 0.830984, 1.07933, 1.42428, 2.35358, 3.54303, 4.76772", \
                               "0.692022, 0.828558, 1.07922, 1.4257, 2.35795, 3.55211, 4.78066", \
                               "0.694165, 0.831077, 1.07939, 1.42427, 2.35353, 3.54286, 4.76741") ;
                    }
                }
            }
        }
        bus(dout1){
            bus_type : data ;
            direction : output ;
            max_capacitance : 0.075 ;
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
                        values("3.14833, 3.25447, 3.42924, 3.67966, 3.78101, 3.8994, 4.03432", \
                               "3.14912, 3.25526, 3.43004, 3.68017, 3.7817, 3.9001, 4.03504", \
                               "3.15214, 3.25831, 3.43311, 3.68244, 3.78466, 3.90305, 4.03805", \
                               "3.18993, 3.29599, 3.47055, 3.72325, 3.82284, 3.94128, 4.07607", \
                               "3.22111, 3.32731, 3.5014, 3.75837, 3.8569, 3.97551, 4.11018") ;
                    }
                    rise_transition(CELL_TABLE){
                        values("0.810325, 0.802649, 0.799332, 0.794885, 0.83013, 0.924242, 1.00183", \
                               "0.810171, 0.802447, 0.798976, 0.794555, 0.829958, 0.924144, 1.00229", \
                               "0.807698, 0.803396, 0.798477, 0.794013, 0.829584, 0.92406, 1.00427", \
                               "0.810832, 0.804887, 0.80126, 0.797105, 0.830749, 0.924378, 1.00335", \
                               "0.81472, 0.807856, 0.805573, 0.801923, 0.834333, 0.927292, 1.01323") ;
                    }
                }
                timing(){
                    timing_sense : non_unate ;
                    related_pin : "clk1" ;
                    timing_type : rising_edge ;
                    cell_fall(CELL_TABLE){
                        values("3.02547, 3.13464, 3.31263, 3.54311, 4.14434, 4.89857, 5.66173", \
                               "3.02742, 3.13659, 3.3146, 3.54506, 4.14629, 4.90052, 5.66369", \
                               "3.0144, 3.12375, 3.30182, 3.53257, 4.13358, 4.88758, 5.65051", \
                               "3.03849, 3.14767, 3.32574, 3.55677, 4.15754, 4.9113, 5.67399", \
                               "3.14454, 3.25382, 3.43182, 3.66251, 4.26359, 5.01767, 5.78066") ;
                    }
                    fall_transition(CELL_TABLE){
                        values("0.703184, 0.841018, 1.08679, 1.42697, 2.34064, 3.50331, 4.69326", \
                               "0.703919, 0.840906, 1.08667, 1.42698, 2.34063, 3.50324, 4.69323", \
                               "0.707232, 0.839122, 1.08555, 1.42667, 2.33942, 3.50246, 4.69164", \
                               "0.704167, 0.841409, 1.08658, 1.4261, 2.33913, 3.50121, 4.68989", \
                               "0.706522, 0.83953, 1.086, 1.42691, 2.33977, 3.50289, 4.69229") ;
                    }
                }
            }
        }
    }
}
