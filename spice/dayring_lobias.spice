* Dayring LO input stage, self-biased inverter

.subckt dayring_lobias LO OUT FB EN VDD VSS

* Enable inversion
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* AC coupling
XCIN LO G cap_cmim w=12u l=12u

* Gated inverter
XMHEAD VH ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMP OUT G VH VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN OUT G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMOFF OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Self-bias feedback
XRF FB G VSS rppd w=0.5u l=36u

.ends dayring_lobias
