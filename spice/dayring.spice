* Dayring macro, I-path down-conversion mixer

* Wire loads of the top-level routes between the drawn leaves, from the macro's own
* extracted wiring (make route-caps), with the coupling to other nets taken to ground
* RF route from each pin to the core
.param cw_rfp_route=7.1f cw_rfn_route=5.7f
* LO gate route from each chain to the core, and the two routes' coupling to each other
.param cw_lo_route=0.9f cw_lo_pair=1.0f
* Ring output from the core to the IF network
.param cw_ring_route=0.3f

.subckt dayring RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS

* LO buffers, one per phase
XBUFP LOP LOP_G EN VDD VSS dayring_lobuf
XBUFN LON LON_G EN VDD VSS dayring_lobuf

* Core and IF network
XCORE RFP RFN LOP_G LON_G RINGP RINGN TRIM2 TRIM1 TRIM0 VSS dayring_core
XIF RINGP RINGN IFP IFN VSS dayring_ifnet

* Supply decoupling beside the IF network, two columns of two units, about 4.8 pF
* Top plates on VDD, bottom plates on VSS
XCDEC1 VDD VSS cap_cmim w=30u l=26u
XCDEC2 VDD VSS cap_cmim w=30u l=26u
XCDEC3 VDD VSS cap_cmim w=30u l=26u
XCDEC4 VDD VSS cap_cmim w=30u l=26u

* Top-level routes, estimates
CWRFP RFP VSS {cw_rfp_route}
CWRFN RFN VSS {cw_rfn_route}
CWLOP LOP_G VSS {cw_lo_route}
CWLON LON_G VSS {cw_lo_route}
CWLOG LOP_G LON_G {cw_lo_pair}
CWRGP RINGP VSS {cw_ring_route}
CWRGN RINGN VSS {cw_ring_route}

.ends dayring
