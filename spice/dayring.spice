* Dayring macro, I-path down-conversion mixer

* Wire-load estimates for the routes outside the drawn core
* LO route from each chain output to the core edge, about 40 um of Metal3 at 2 um
.param cw_lo_route=6f
* RF route from each pin to the core edge, about 70 um of Metal5
.param cw_rf_route=7f
* Ring output from the core edge to the IF network, about 30 um of Metal4
.param cw_ring_route=4f

.subckt dayring RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS

* LO buffers, one per phase
XBUFP LOP LOP_G EN VDD VSS dayring_lobuf
XBUFN LON LON_G EN VDD VSS dayring_lobuf

* Core and IF network
XCORE RFP RFN LOP_G LON_G RINGP RINGN TRIM2 TRIM1 TRIM0 VSS dayring_core
XIF RINGP RINGN IFP IFN VSS dayring_ifnet

* Supply decoupling beside the IF network, two columns of two units, about 3.5 pF
* Top plates on VDD, bottom plates on VSS
XCDEC1 VDD VSS cap_cmim w=22u l=26u
XCDEC2 VDD VSS cap_cmim w=22u l=26u
XCDEC3 VDD VSS cap_cmim w=22u l=26u
XCDEC4 VDD VSS cap_cmim w=22u l=26u

* Routes outside the core, estimates
CWRFP RFP VSS {cw_rf_route}
CWRFN RFN VSS {cw_rf_route}
CWLOP LOP_G VSS {cw_lo_route}
CWLON LON_G VSS {cw_lo_route}
CWRGP RINGP VSS {cw_ring_route}
CWRGN RINGN VSS {cw_ring_route}

.ends dayring
