* Dayring IF network, series rppd then shunt cmim

.subckt dayring_ifnet RINGP RINGN IFP IFN VSS

* Series arms, about 30 ohm each
* They keep the sum and LO harmonics off a short, so Zring stays above 100 ohm
XRSP RINGP IFP VSS rppd w=6u l=0.45u
XRSN RINGN IFN VSS rppd w=6u l=0.45u

* Shunt capacitor, about 3 pF across
XCIF IFP IFN cap_cmim w=45u l=45u

* Weak pull-downs, about 10 kohm
* They hold the IF pins at 0 V while the ring is open
XRDP IFP VSS VSS rppd w=0.5u l=19u
XRDN IFN VSS VSS rppd w=0.5u l=19u

.ends dayring_ifnet
