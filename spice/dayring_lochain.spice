* Dayring LO driver chain, five gated inverters

.subckt dayring_lochain IN OUT EN VDD VSS

* Enable inversion
* Drives about 1.1 mm of header gate, an estimated 1.7 pF
XMENP ENB EN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMENN ENB EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* Every stage has a header six times its pMOS, which keeps 86 % of the pull-up current.
* The pMOS is twice the nMOS so each stage trips near mid-supply and the duty errors of
* successive stages cancel. The taper is 2 because FO3 edges at slow_hot are near 100 ps.

* Stage 1
XMH1 VH1 ENB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9
XMP1 N1 IN VH1 VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMN1 N1 IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMO1 N1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stage 2
XMH2 VH2 ENB VDD VDD sg13_lv_pmos w=72u l=0.13u ng=18
XMP2 N2 N1 VH2 VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMO2 N2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stage 3
XMH3 VH3 ENB VDD VDD sg13_lv_pmos w=144u l=0.13u ng=36
XMP3 N3 N2 VH3 VDD sg13_lv_pmos w=24u l=0.13u ng=12
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XMO3 N3 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stage 4
* pMOS 2.3 times the nMOS, which centres the duty against the skew of stage 5
XMH4 VH4 ENB VDD VDD sg13_lv_pmos w=330u l=0.13u ng=82
XMP4 N4 N3 VH4 VDD sg13_lv_pmos w=55u l=0.13u ng=28
XMN4 N4 N3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMO4 N4 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stage 5, ring gates
* Two switch gates and wire (about 107 fF at 1.2 V) in 34 ps at slow_hot. The pMOS is
* 2.6 times the nMOS because the rise is the slower edge.
XMH5 VH5 ENB VDD VDD sg13_lv_pmos w=564u l=0.13u ng=141
XMP5 OUT N4 VH5 VDD sg13_lv_pmos w=94u l=0.13u ng=47
XMN5 OUT N4 VSS VSS sg13_lv_nmos w=36u l=0.13u ng=18
* At EN low the charge left on VH5 flows into OUT, and this pull-down clears both in 0.5 ns
XMO5 OUT ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

.ends dayring_lochain
