# written for the tests: broken TOML
[cell.sky130_fd_sc_hd__dfrtp_4
kind = "flip_flop"
