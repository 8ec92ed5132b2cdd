* Dayring RF port match, trimmed rppd shunt

.subckt dayring_match RFP RFN TRIM2 TRIM1 TRIM0 VSS

* Fixed part, four units a half
* The centre tap is the ring's only DC path to VSS
XRF1 RFP CT VSS rppd w=1u l=4u
XRF2 RFP CT VSS rppd w=1u l=4u
XRF3 RFP CT VSS rppd w=1u l=4u
XRF4 RFP CT VSS rppd w=1u l=4u
XRF5 CT RFN VSS rppd w=1u l=4u
XRF6 CT RFN VSS rppd w=1u l=4u
XRF7 CT RFN VSS rppd w=1u l=4u
XRF8 CT RFN VSS rppd w=1u l=4u
XRCT CT VSS VSS rppd w=4u l=0.5u

* Segment 0, one unit a half
* The switch sits at the differential midpoint, so its junctions see no RF
XR01 RFP S0P VSS rppd w=1u l=4u
XR02 S0N RFN VSS rppd w=1u l=4u
XMS0 S0P TRIM0 S0N VSS sg13_lv_nmos w=4u l=0.13u ng=2

* Segment 1, two units a half
XR11 RFP S1P VSS rppd w=1u l=4u
XR12 RFP S1P VSS rppd w=1u l=4u
XR13 S1N RFN VSS rppd w=1u l=4u
XR14 S1N RFN VSS rppd w=1u l=4u
XMS1 S1P TRIM1 S1N VSS sg13_lv_nmos w=8u l=0.13u ng=4

* Segment 2, four units a half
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
