# A direct search that the written table must meet: dfrtp_4 at ss_100C_1v60, pairing A hold
# (hold_rising fall_constraint) at (0.02809, 4.641) ns, with the data's previous (rising) edge before
# the falling CLK edge that follows the priming edge.
name = "dfrtp_4 ss_100C_1v60 pairing A hold in the closed phase at (0.02809, 4.641) ns"
cell = "sky130_fd_sc_hd__dfrtp_4"
corner = "ss_100C_1v60"
library = "lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib"
pin = "D"
pairing = "A"
timing_type = "hold_rising"
kind = "fall_constraint"
clock_transition = 0.02809
data_transition = 4.641
