"""The stated function of every logic cell of labs 2 to 13, written out independently of the cell
data (the truth tables in src/splab130/cells/library/ are checked against these). A cell with
several outputs returns them as a tuple, in the order of its data's outputs."""
FUNCTION = {
    "mux2_1": lambda A0, A1, S: A1 if S else A0,
    "mux2i_1": lambda A0, A1, S: 1 - (A1 if S else A0),
    "gdi_f1": lambda A, B: A & (1 - B),
    "gdi_f2": lambda A, B: (1 - A) | B,
    "gdi_and2_1": lambda A, B: A & B,
    "gdi_or2_1": lambda A, B: A | B,
    "gdi_mux2_1": lambda A0, A1, S: A1 if S else A0,
    "xor2_1": lambda A, B: A ^ B,
    "xnor2_1": lambda A, B: 1 - (A ^ B),
    "mux4_1": lambda A0, A1, A2, A3, S0, S1: (A3 if S0 else A2) if S1 else (A1 if S0 else A0),
    "xor3_1": lambda A, B, C: A ^ B ^ C,
    "fa_1": lambda A, B, CIN: ((A & B) | (CIN & (A ^ B)), A ^ B ^ CIN),
    "fa_cpl_1": lambda A, B, CIN: ((A & B) | (CIN & (A ^ B)), A ^ B ^ CIN),
    # lab 10's exercise: an inverter at the end of a long route
    "antinv_1": lambda A: 1 - A,
    # lab 11's switch: Z follows A while EN; open ("x", not judged) while not
    "hv_tg_1": lambda A, EN: A if EN else "x",
    # lab 13's drive set
    "inv_4": lambda A: 1 - A,
    "buf_1": lambda A: A,
    "buf_4": lambda A: A,
    "buf_8": lambda A: A,
    "clkbuf_4": lambda A: A,
    "nand2_1": lambda A, B: 1 - (A & B),
    "nor2_1": lambda A, B: 1 - (A | B),
    "a21oi_1": lambda A1, A2, B1: 1 - ((A1 & A2) | B1),
    "o21ai_1": lambda A1, A2, B1: 1 - ((A1 | A2) & B1),
}
