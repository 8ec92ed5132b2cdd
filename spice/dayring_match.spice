* Dayring RF port match, trimmed rppd shunt

.subckt dayring_match RFP RFN TRIM2 TRIM1 TRIM0 VSS

* Fixed part, four units a half, about 550 ohm across
* With Zring near 140 ohm, code 4 puts the port at about 1.06/100 S at typ
* The centre tap at VSS is the ring's only DC path to ground
XRF1 RFP VSS VSS rppd w=1u l=4u
XRF2 RFP VSS VSS rppd w=1u l=4u
XRF3 RFP VSS VSS rppd w=1u l=4u
XRF4 RFP VSS VSS rppd w=1u l=4u
XRF5 VSS RFN VSS rppd w=1u l=4u
XRF6 VSS RFN VSS rppd w=1u l=4u
XRF7 VSS RFN VSS rppd w=1u l=4u
XRF8 VSS RFN VSS rppd w=1u l=4u

* Segment 0, one unit a half, about 2.4 kohm across
* Each unit is 1 um by 4 um (1.1 kohm), long enough that the heads stay a small share
* The switch sits at the differential midpoint, so its junctions see no RF
XR01 RFP S0P VSS rppd w=1u l=4u
XR02 S0N RFN VSS rppd w=1u l=4u
* r_on about 180 ohm, under a tenth of the segment, so a corner moves the step little
XMS0 S0P TRIM0 S0N VSS sg13_lv_nmos w=4u l=0.13u ng=2

* Segment 1, two units a half, switch scaled with it
XR11 RFP S1P VSS rppd w=1u l=4u
XR12 RFP S1P VSS rppd w=1u l=4u
XR13 S1N RFN VSS rppd w=1u l=4u
XR14 S1N RFN VSS rppd w=1u l=4u
XMS1 S1P TRIM1 S1N VSS sg13_lv_nmos w=8u l=0.13u ng=4

* Segment 2, four units a half, switch scaled with it
XR21 RFP S2P VSS rppd w=1u l=4u
XR22 RFP S2P VSS rppd w=1u l=4u
XR23 RFP S2P VSS rppd w=1u l=4u
XR24 RFP S2P VSS rppd w=1u l=4u
XR25 S2N RFN VSS rppd w=1u l=4u
XR26 S2N RFN VSS rppd w=1u l=4u
XR27 S2N RFN VSS rppd w=1u l=4u
XR28 S2N RFN VSS rppd w=1u l=4u
XMS2 S2P TRIM2 S2N VSS sg13_lv_nmos w=16u l=0.13u ng=8

.ends dayring_match
