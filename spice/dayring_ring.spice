* Dayring ring core, four sg13_lv NMOS switches

.subckt dayring_ring RFP RFN LOP_G LON_G RINGP RINGN VSS

* LO phase P: straight through
* 28 um gives r_on near 25 ohm at typ and 36 ohm at slow_hot, gate 26 to 46 fF
XM1 RFP LOP_G RINGP VSS sg13_lv_nmos w=28u l=0.13u ng=14
XM3 RFN LOP_G RINGN VSS sg13_lv_nmos w=28u l=0.13u ng=14

* LO phase N: crossed
XM2 RFN LON_G RINGP VSS sg13_lv_nmos w=28u l=0.13u ng=14
XM4 RFP LON_G RINGN VSS sg13_lv_nmos w=28u l=0.13u ng=14

.ends dayring_ring
