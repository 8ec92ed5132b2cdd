* Dayring IF network, series rppd then shunt cmim

.subckt dayring_ifnet RINGP RINGN IFP IFN VSS

* Series arms, about 30 ohm each
* They keep the sum and LO harmonics off a short, so Zring stays above 100 ohm
XRSP RINGP IFP VSS rppd w=6.42u l=0.5u
XRSN RINGN IFN VSS rppd w=6.42u l=0.5u

* Shunt capacitor, about 3 pF across, as four equal units
* Two units have their top plate on IFP and two on IFN, as drawn
XCIF1 IFP IFN cap_cmim w=22.5u l=22.5u
XCIF2 IFP IFN cap_cmim w=22.5u l=22.5u
XCIF3 IFN IFP cap_cmim w=22.5u l=22.5u
XCIF4 IFN IFP cap_cmim w=22.5u l=22.5u

* Weak pull-downs, about 10 kohm
* They hold the IF pins at 0 V while the ring is open
XRDP IFP VSS VSS rppd w=0.5u l=19u
XRDN IFN VSS VSS rppd w=0.5u l=19u

.ends dayring_ifnet
