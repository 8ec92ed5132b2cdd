* Dayring LO leakage testbench, LO only

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

.param flo=3.432e9 elo=0.447

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF source at rest, each 50 ohm half to ground
RRP RFP 0 50
RRN RFN 0 50

* LO, two 50 ohm sources in antiphase
VLP SLP 0 sin(0 {elo} {flo})
VLN SLN 0 sin(0 {-elo} {flo})
RLP SLP LOP 50
RLN SLN LON 50

* Static controls through 1 kohm, TRIM = 4
VT2 ST2 0 {vdd}
VT1 ST1 0 0
VT0 ST0 0 0
VEN SEN 0 {vdd}
RT2 ST2 TRIM2 1k
RT1 ST1 TRIM1 1k
RT0 ST0 TRIM0 1k
REN SEN EN 1k

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

* The last 17 LO periods (4.9534 ns) are read
.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 1p 8n 2.8n 1p
set wr_singlescale
set wr_vecnames
wrdata leakage.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc

.end
