* Dayring supply ripple, fed through 1 nH and 0.5 ohm, with and without the decoupling cmim

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

* The macro of spice/dayring.spice with its decoupling cmim left out, for the comparison only
.subckt dayring_bare RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS
XBUFP LOP LOP_G EN VDD VSS dayring_lobuf
XBUFN LON LON_G EN VDD VSS dayring_lobuf
XCORE RFP RFN LOP_G LON_G RINGP RINGN TRIM2 TRIM1 TRIM0 VSS dayring_core
XIF RINGP RINGN IFP IFN VSS dayring_ifnet
CWRFP RFP VSS {cw_rfp_route}
CWRFN RFN VSS {cw_rfn_route}
CWLOP LOP_G VSS {cw_lo_route}
CWLON LON_G VSS {cw_lo_route}
CWLOG LOP_G LON_G {cw_lo_pair}
CWRGP RINGP VSS {cw_ring_route}
CWRGN RINGN VSS {cw_ring_route}
.ends dayring_bare

.param elo=0.447 flo=3.432e9

* Bench supply, one feed of 1 nH and 0.5 ohm for each macro
VSUP SUP 0 {vdd}
RFD SUP FD 0.5
LFD FD VDDD 1n
RFB SUP FB 0.5
LFB FB VDDB 1n

XDEC RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDDD 0 dayring
XBARE BRFP BRFN BLOP BLON BIFP BIFN TRIM2 TRIM1 TRIM0 EN VDDB 0 dayring_bare

* LO from 50 ohm sources, one pair for each macro, RF ports terminated, IF loaded, TRIM = 4
VLP SLP 0 sin(0 {elo} {flo})
VLN SLN 0 sin(0 {-elo} {flo})
RLP SLP LOP 50
RLN SLN LON 50
RBLP SLP BLOP 50
RBLN SLN BLON 50
RRP RFP 0 50
RRN RFN 0 50
RBP BRFP 0 50
RBN BRFN 0 50
RLD IFP IFN 100
CLD IFP IFN 0.5p
RBL BIFP BIFN 100
CBL BIFP BIFN 0.5p
VT2 ST2 0 {vdd}
RT2 ST2 TRIM2 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
VEN SEN 0 {vdd}
REN SEN EN 1k

.control
set num_threads=1
save v(vddd) v(vddb)
tran 1p 30n 0 1p
* 34 LO periods after the bias has settled
meas tran decap_max max v(vddd) from=20n to=29.9n > /dev/null
meas tran decap_min min v(vddd) from=20n to=29.9n > /dev/null
meas tran bare_max max v(vddb) from=20n to=29.9n > /dev/null
meas tran bare_min min v(vddb) from=20n to=29.9n > /dev/null
let ripple_decap_mv = 1000*(decap_max - decap_min)
let ripple_bare_mv = 1000*(bare_max - bare_min)
echo "ripple_decap_mv = $&ripple_decap_mv"
echo "ripple_bare_mv = $&ripple_bare_mv"
.endc

.end
