* Behavioural stand-ins for the power-up deck. adamp_x4 draws 1 uS from VA to VSS across
* VA less the higher of A and A_N; ao21_x1 passes VP to Y scaled by a global level while B is high.
.global level

.subckt adamp_x4 A A_N Y Y_N VA VDD VSS
BVA VA VSS I = 1u * (V(VA) - max(V(A), V(A_N)))
.ends

.subckt ao21_x1 A1 A1_N A2 A2_N B B_N Y Y_N VA VDD VSS
BY Y VSS V = V(B) > V(VDD) / 2 ? V(VA) * V(level) : 0
BY_N Y_N VSS V = V(B) > V(VDD) / 2 ? 0 : V(VA) * V(level)
.ends
