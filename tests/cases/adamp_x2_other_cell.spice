* An extracted netlist of another cell under adamp_x2's file name.
.subckt adamp_x4 A A_N Y Y_N VA VDD VSS
.ends
