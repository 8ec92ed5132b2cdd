* Dayring LO driver chain, a gated NOR and four inverters

.subckt dayring_lochain IN OUT EN VDD VSS

* Only stage 1 is gated. With EN low it holds N1 low, and the inverters after it
* rest at the levels that they hold for IN high (N2 high, N3 low, N4 high, OUT low).
* Every stage stays powered, so none starts from a state that the chain would not hold.

* Enable inversion
* The nMOS is weak on purpose, so that ENB falls about 1 ns after EN rises and
* stage 1 opens only after dayring_lobias has pulled IN high. With a 1 um nMOS, ENB
* led IN by about 0.25 ns at slow_hot and N1 rose to 0.7 V.
XMENP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* Stage 1, NOR of IN and ENB
* The ENB pMOS is six times the IN pMOS and keeps 86 % of its pull-up current
XMH1 VH1 ENB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9
XMP1 N1 IN VH1 VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMN1 N1 IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMO1 N1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stages 2 and 3
* Stage 2 has a taper of 2, because FO3 edges at slow_hot are near 100 ps. A pMOS 1.67
* times the nMOS trips at 0.497 to 0.505 of VDD over the corners (DC sweep), next to the
* 0.502 to 0.513 of stage 1, so the duty errors of successive stages cancel. Stage 3 keeps
* about that ratio. Stages 3 to 5 were widened when the chain was drawn, because the
* layout's own wiring slowed the rise at the ring gates past 35 ps.
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMP3 N3 N2 VDD VDD sg13_lv_pmos w=26u l=0.13u ng=13
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* Stage 4
* pMOS 2.07 times the nMOS, which centres the duty against the skew of stage 5
XMP4 N4 N3 VDD VDD sg13_lv_pmos w=62u l=0.13u ng=31
XMN4 N4 N3 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15

* Stage 5, ring gates
* Two switch gates and wire (about 107 fF at 1.2 V) and the chain's own drawn wiring in
* 35 ps at slow_hot. The pMOS is 2.12 times the nMOS because the rise is the slower edge.
XMP5 OUT N4 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=36
XMN5 OUT N4 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17
* Holds the ring gates low with EN low while VDD ramps up and the inner nodes are
* still undefined (0.12 V at most in a 20 ns ramp at slow_hot, 0.23 V without it)
XMO5 OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends dayring_lochain
