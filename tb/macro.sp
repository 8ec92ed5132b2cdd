* Dayring macro testbench, conversion loss of the whole drawn macro at TRIM = 7

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

.param flo=3.432e9 frf=3.564e9 fedge=3.696e9 prf=-30
.param erf={sqrt(8*100*1m*pwr(10, prf/10))}
.param elo=0.447

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF, two tones from 100 ohm differential, as in the mixer testbench
VRP1 SRP XRP sin(0 {erf/2} {frf})
VRP2 XRP 0 sin(0 {erf/2} {fedge})
VRN1 SRN XRN sin(0 {-erf/2} {frf})
VRN2 XRN 0 sin(0 {-erf/2} {fedge})
RRP SRP RFP 50
RRN SRN RFN 50

* LO, two 50 ohm sources in antiphase
VLP SLP 0 sin(0 {elo} {flo})
VLN SLN 0 sin(0 {-elo} {flo})
RLP SLP LOP 50
RLN SLN LON 50

* Every trim bit set, the highest shunt conductance and so the highest loss of all codes
VTRIM STRIM 0 {vdd}
VEN SEN 0 {vdd}
RT2 STRIM TRIM2 1k
RT1 STRIM TRIM1 1k
RT0 STRIM TRIM0 1k
REN SEN EN 1k

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

* The last 15.152 ns hold 2 IF periods, 52 LO periods and whole periods of both tones
.control
set num_threads=1
save v(srp) v(srn) v(ifp) v(ifn)
tran 1p 25n 9.6n 1p
set wr_singlescale
set wr_vecnames
wrdata mixer.txt v(srp) v(srn) v(ifp) v(ifn)
.endc

.end
