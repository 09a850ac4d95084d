# written for the tests: a load given as text
[cell.sky130_fd_sc_hd__dfrtp_4]
kind = "flip_flop"
deck = "decks/flip_flop.sp"
clock = "CLK"
clock_edge = "rise"
output = "Q"
load_pf = "half a femtofarad"
constrained = ["D"]
ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
