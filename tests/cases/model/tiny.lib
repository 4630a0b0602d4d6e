library ("tiny") {
    cell ("sky130_fd_sc_hd__buf_2") {
        leakage_power () {
            value :  2.0;
            when : "A";
        }
        leakage_power () {
            value : 6.0;
            when : "!A";
        }
        cell_leakage_power : 4.0;
    }
    cell ("sky130_fd_sc_hd__buf_4") {
        cell_leakage_power : 9.0;
    }
}
