.subckt behavioural inp out vdd vss
B1 out vss V = {v(inp) * 2}
.ends behavioural
