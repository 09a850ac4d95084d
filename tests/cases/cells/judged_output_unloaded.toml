# written for the tests: a falling-edge cell whose outputs leave out the judged output
[cell.sky130_fd_sc_hd__dfbbn_1]
kind = "flip_flop"
deck = "decks/flip_flop.sp"
clock = "CLK_N"
clock_edge = "fall"
output = "Q"
outputs = { Q_N = 0.0005 }
constrained = ["D"]
ff = { names = ["IQ", "IQ_N"], clocked_on = "!CLK_N", next_state = "D" }
functions = { Q = "IQ", Q_N = "IQ_N" }
