library ("delay_transposed_ps_ff") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit(1.0000000000, "ff");
    lu_table_template ("del_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("test_buf") {
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_load_slew") {
                    index_1("1, 10, 100");
                    index_2("10, 100, 500");
                    values("209.1, 255.0, 459.0", \
                        "246.0, 300.0, 540.0", \
                        "615.0, 750.0, 1350.0");
                }
                cell_fall ("del_load_slew") {
                    index_1("1, 10, 100");
                    index_2("10, 100, 500");
                    values("304.55, 327.5, 429.5", \
                        "323.0, 350.0, 470.0", \
                        "507.5, 575.0, 875.0");
                }
            }
        }
    }
}
