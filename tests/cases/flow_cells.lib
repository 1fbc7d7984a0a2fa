library ("excerpt") {
    cell ("sky130_fd_sc_hd__conb_1") {
        pg_pin ("VGND") {
        }
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
