* Dayring compression testbench, one tone stepped in power at TRIM = 0

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

.param flo=3.432e9 frf=3.564e9 elo=0.447

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* Available RF power in dBm, one plateau a step
* Each plateau is 1.5 ns of settling and one 7.5758 ns window, joined by 100 ps ramps
VPWR PDBM 0 pwl(0 -30 10.0758n -30 10.1758n -20 19.1516n -20 19.2516n -12 28.2274n -12
+ 28.3274n -8 37.3032n -8 37.4032n -5 46.3790n -5 46.4790n -3 55.4548n -3 55.5548n -1
+ 64.5306n -1 64.6306n 1 73.6064n 1 73.7064n 3 82.6822n 3 82.7822n 5 91.7580n 5
+ 91.8580n 7 100.8338n 7 100.9338n 9 109.9096n 9)
RPWR PDBM 0 1meg

* RF from 100 ohm differential, EMF from the power plateau
BRP SRP 0 v=sqrt(200m*pwr(10, v(pdbm)/10))*sin(2*pi*frf*time)
BRN SRN 0 v=-sqrt(200m*pwr(10, v(pdbm)/10))*sin(2*pi*frf*time)
RRP SRP RFP 50
RRN SRN RFN 50

* LO, two 50 ohm sources in antiphase
VLP SLP 0 sin(0 {elo} {flo})
VLN SLN 0 sin(0 {-elo} {flo})
RLP SLP LOP 50
RLN SLN LON 50

* TRIM = 0 is the worst code for compression
VT2 ST2 0 0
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

.control
save v(pdbm) v(srp) v(srn) v(ifp) v(ifn)
tran 1p 109.9096n 0 1p
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(pdbm) v(srp) v(srn) v(ifp) v(ifn)
.endc

.end
