* adamp_x4: adiabatic amplifier, T-gates 7.68 um / 9.92 um
* Written by otadi.schematic from the circuit description in otadi/cells.
.subckt adamp_x4 A A_N Y Y_N VA VDD VSS
XMN_Y Y A VA VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=8
XMP_Y Y A_N VA VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=8
XMN_YN Y_N A_N VA VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=8
XMP_YN Y_N A VA VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=8
XMC_Y Y A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMC_YN Y_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends
