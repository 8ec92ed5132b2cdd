* Dayring LO input stage, self-biased inverter

.subckt dayring_lobias LO OUT FB EN VDD VSS

* Enable inversion
* Loaded by the header and the pull-down only, about 45 fF
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* AC coupling
* 216 fF leaves about 0.8 V pp of the 0.89 V pp EMF at the gate
XCIN LO G cap_cmim w=12u l=12u

* Gated inverter
* With a header three times the pMOS the stage biases at 0.49 to 0.51 of VDD
XMHEAD VH ENB VDD VDD sg13_lv_pmos w=27u l=0.13u ng=7
* About 0.12 mA class A at typ, enough gm to square 0.4 V peak into the first chain stage
XMP OUT G VH VDD sg13_lv_pmos w=9u l=0.13u ng=4
XMN OUT G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* Holds OUT low while EN is low, leakage only
XMOFF OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Self-bias feedback
* About 18 kohm at typ. With Cin and the inverter's Miller capacitance, the loop
* gain of 17 crosses unity near 0.28 GHz, a decade below the LO.
XRF FB G VSS rppd w=0.5u l=36u

.ends dayring_lobias
