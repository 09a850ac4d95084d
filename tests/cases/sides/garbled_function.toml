# written for the tests: a next state with an unclosed parenthesis
[cell.sky130_fd_sc_hd__edfxtp_1]
kind = "flip_flop"
deck = "decks/flip_flop.sp"
clock = "CLK"
clock_edge = "rise"
output = "Q"
load_pf = 0.0005
functions = { Q = "IQ" }
constrained = ["D", "DE"]
ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "(D&DE | (IQ&!DE)" }
sides.D = [{ DE = 1 }]

