.subckt plain_capacitor inp out vdd vss
c1 out vss 10f
.ends plain_capacitor
