* Behavioural stand-ins for ao21_x1 and the amplifiers in the specification decks.
* Each output follows its power-clock scaled by a global level that the test sets per cycle.
.global drive bump level gate_bump

.subckt ao21_x1 A1 A1_N A2 A2_N B B_N Y Y_N VA VDD VSS
BY Y VSS V = V(VA) * ((V(A1) > V(VDD) / 2 && V(A2) > V(VDD) / 2) || V(B) > V(VDD) / 2 ? V(level) : V(gate_bump))
BY_N Y_N VSS V = V(VA) * ((V(A1) > V(VDD) / 2 && V(A2) > V(VDD) / 2) || V(B) > V(VDD) / 2 ? V(gate_bump) : V(level))
.ends

* The VA current is a conductance of 1 mS scaled by the input levels over VDD
.subckt adamp_x4 A A_N Y Y_N VA VDD VSS
BY Y VSS V = V(VA) * (V(A) > V(VDD) / 2 ? V(drive) : V(bump))
BY_N Y_N VSS V = V(VA) * (V(A_N) > V(VDD) / 2 ? V(drive) : V(bump))
BVA VA VSS I = 1m * V(VA) * (V(A) + V(A_N)) / V(VDD)
.ends

* adamp_x1 as adamp_x4, for its bounce deck
.subckt adamp_x1 A A_N Y Y_N VA VDD VSS
BY Y VSS V = V(VA) * (V(A) > V(VDD) / 2 ? V(drive) : V(bump))
BY_N Y_N VSS V = V(VA) * (V(A_N) > V(VDD) / 2 ? V(drive) : V(bump))
.ends

* adamp_x2 as adamp_x4, for its bounce deck
.subckt adamp_x2 A A_N Y Y_N VA VDD VSS
BY Y VSS V = V(VA) * (V(A) > V(VDD) / 2 ? V(drive) : V(bump))
BY_N Y_N VSS V = V(VA) * (V(A_N) > V(VDD) / 2 ? V(drive) : V(bump))
.ends

* adamp_x8 as adamp_x4, for its bounce deck
.subckt adamp_x8 A A_N Y Y_N VA VDD VSS
BY Y VSS V = V(VA) * (V(A) > V(VDD) / 2 ? V(drive) : V(bump))
BY_N Y_N VSS V = V(VA) * (V(A_N) > V(VDD) / 2 ? V(drive) : V(bump))
.ends
