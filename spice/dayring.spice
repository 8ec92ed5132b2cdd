* Dayring macro, I-path down-conversion mixer

.subckt dayring RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS

* LO buffers, one per phase
XBUFP LOP LOP_G EN VDD VSS dayring_lobuf
XBUFN LON LON_G EN VDD VSS dayring_lobuf

* Core and IF network
XCORE RFP RFN LOP_G LON_G RINGP RINGN TRIM2 TRIM1 TRIM0 VSS dayring_core
XIF RINGP RINGN IFP IFN VSS dayring_ifnet

* Wire loads, estimates until the core is extracted
* RF feed from the pins to the array and ring, about 100 um of Metal5 each
CWRFP RFP VSS 10f
CWRFN RFN VSS 10f
* LO gate nets, each reaching two switches across the quad
CWLOP LOP_G VSS 15f
CWLON LON_G VSS 15f
* Ring outputs to the IF network
CWRGP RINGP VSS 8f
CWRGN RINGN VSS 8f

.ends dayring
