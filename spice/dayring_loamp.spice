* Dayring LO amplifier, one phase between the polyphase filter and a macro's LO pin

.subckt dayring_loamp IN OUT EN VDD VSS

* A self-biased inverter sits at mid-supply, which at slow_cold (1.08 V, -40 C) leaves both
* devices under threshold with a gain under 1 at 4.488 GHz, whatever their size. Each
* stage here is therefore an nMOS with a pMOS load whose gate rests at VSS while enabled, so
* both conduct well above threshold at every corner, and the pMOS gate takes the LO through
* its own cmim as well.

* Enable inversion
* ENB only biases the pMOS gates through the rppd, so it carries no LO current
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stage 1, self-biased through RF1
* About 216 fF and 96 fF, so that G1 and GP1 keep about 0.8 of the swing at IN
XC1 IN G1 cap_cmim w=12u l=12u
XC1P IN GP1 cap_cmim w=8u l=8u
* About 0.6 mA at slow_cold, with the nMOS near 25 uA/um, well above threshold.
* N1 carries stage 2's gate with its Miller capacitance, so stage 1 is as wide as stage 2.
XMN1 N1 G1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMP1 N1 GP1 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3
* About 12 kohm. The loop crosses unity far below the LO, and N1 rests at the nMOS's own VGS.
XRF1 N1 G1 VSS rppd w=0.5u l=24u
* Turns the pMOS off with EN low
XRP1 ENB GP1 VSS rppd w=0.5u l=12u

* Stage 2, DC-coupled from N1
* Its nMOS sees stage 1's bias and its devices equal stage 1's, so OUT rests near N1 with no
* loop of its own. Sized for the macro's LO pin (about 24 fF with the route) and 0.44 V peak at
* slow_hot, the tighter corner here. A wider stage 2 loads N1 more than it gains.
XC2P N1 GP2 cap_cmim w=7u l=7u
XMN2 OUT N1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMP2 OUT GP2 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3
XRP2 ENB GP2 VSS rppd w=0.5u l=12u

* Holds OUT low while EN is low, leakage only
XMOFF OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends dayring_loamp
