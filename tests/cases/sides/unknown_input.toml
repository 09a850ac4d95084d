# written for the tests: a side input that is no port of the cell
[cell.sky130_fd_sc_hd__sdfxtp_1]
kind = "flip_flop"
deck = "decks/flip_flop.sp"
clock = "CLK"
clock_edge = "rise"
output = "Q"
load_pf = 0.0005
functions = { Q = "IQ" }
constrained = ["D", "SCD", "SCE"]
ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "(D&!SCE) | (SCD&SCE)" }
sides.D = [{ SCE = 0, SE = 1 }]
