library ("delay_ns_pf") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("slow_buf") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.609100, 0.646000, 1.015000", \
                        "0.655000, 0.700000, 1.150000", \
                        "0.859000, 0.940000, 1.750000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.609100, 0.646000, 1.015000", \
                        "0.655000, 0.700000, 1.150000", \
                        "0.859000, 0.940000, 1.750000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("test_buf") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.904550, 0.923000, 1.107500", \
                        "0.927500, 0.950000, 1.175000", \
                        "1.029500, 1.070000, 1.475000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.809100, 0.846000, 1.215000", \
                        "0.855000, 0.900000, 1.350000", \
                        "1.059000, 1.140000, 1.950000");
                }
                related_pin : "B";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.304550, 0.323000, 0.507500", \
                        "0.327500, 0.350000, 0.575000", \
                        "0.429500, 0.470000, 0.875000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.209100, 0.246000, 0.615000", \
                        "0.255000, 0.300000, 0.750000", \
                        "0.459000, 0.540000, 1.350000");
                }
                related_pin : "A";
            }
