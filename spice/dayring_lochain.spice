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
* Stages 1 to 3 are wide so that N1 and N2 swing closer to the rails at the higher LOs
* of band group 1, since a stage that falls short adds to the duty error at the ring
* gates. The ENB pMOS, 6.5 times the IN pMOS, sets the pull-up of N1.
XMH1 VH1 ENB VDD VDD sg13_lv_pmos w=52u l=0.13u ng=13
XMP1 N1 IN VH1 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMN1 N1 IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMO1 N1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Stages 2 and 3
* A pMOS 1.7 to 1.75 times the nMOS trips near half of VDD over the corners, next to
* stage 1, so the duty errors of successive stages cancel. Stages 3 to 5 were widened
* when the chain was drawn, because the layout's own wiring slowed the rise at the ring
* gates past 35 ps.
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=7
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMP3 N3 N2 VDD VDD sg13_lv_pmos w=34u l=0.13u ng=17
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10

* Stage 4
* pMOS 2.08 times the nMOS, which centres the duty against the skew of stage 5. It is
* no wider than stage 5 needs, because its gate loads stage 3.
XMP4 N4 N3 VDD VDD sg13_lv_pmos w=54u l=0.13u ng=27
XMN4 N4 N3 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=13

* Stage 5, ring gates
* Two switch gates and wire (about 107 fF at 1.2 V) and the chain's own drawn wiring in
* 35 ps at slow_hot. The pMOS is 2.12 times the nMOS because the rise is the slower edge.
XMP5 OUT N4 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=36
XMN5 OUT N4 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17
* Holds the ring gates low with EN low while VDD ramps up and the inner nodes are
* still undefined (0.12 V at most in a 20 ns ramp at slow_hot, 0.23 V without it)
XMO5 OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends dayring_lochain
