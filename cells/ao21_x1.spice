* ao21_x1: dual-rail and-or, T-gates of one adamp_x1 path, series devices doubled
* Written by otadi.schematic from the circuit description in otadi/cells.
.subckt ao21_x1 A1 A1_N A2 A2_N B B_N Y Y_N VA VDD VSS
XMN_A1 NY A1 VA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP_A1 NY A1_N VA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMN_A2 Y A2 NY VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP_A2 Y A2_N NY VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMN_B Y B VA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMP_B Y B_N VA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XMN_A1N NYN A1_N VA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP_A1N NYN A1 VA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMN_A2N NYN A2_N VA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP_A2N NYN A2 VA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMN_BN Y_N B_N NYN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP_BN Y_N B NYN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMC_A1N Y A1_N CY VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMC_A2N Y A2_N CY VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMC_BN CY B_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMC_A1 Y_N A1 CYN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMC_A2 CYN A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMC_B Y_N B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
