* Dayring LO driver chain, three gated inverters

.subckt dayring_lochain IN OUT EN VDD VSS

* Enable inversion
XMENP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMENN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* Stage 1
XMH1 VH1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMP1 N1 IN VH1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN1 N1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMO1 N1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Stage 2
XMH2 VH2 ENB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMP2 N2 N1 VH2 VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6
XMO2 N2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Stage 3, ring gates
XMH3 VH3 ENB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=18
XMP3 OUT N2 VH3 VDD sg13_lv_pmos w=36u l=0.13u ng=18
XMN3 OUT N2 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=18
XMO3 OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends dayring_lochain
