* Dayring band hop, LO from band #1 to band #3 and back with the RF tone 132 MHz above it

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

* Both hops land at LO phase hop_phase (degrees, 0 is a rising zero crossing of LOP's source).
* Band #1 runs for 35 LO periods plus the phase, so the gates settle from the start, band #3 for
* 80 periods, then band #1 for at least 62. Each dwell after a hop holds a re-settling as long
* as the guard interval (9.47 ns) and one IF period (7.576 ns) after it, because at slow_hot the
* duty takes several ns to come back after the hop into band #3.
.param hop_phase=0
.param flo1=3.432e9 flo3=4.488e9 fif=132e6 prf=-30
.param thop1={(35+hop_phase/360)/flo1}
.param thop2={thop1+80/flo3}
.param erf={sqrt(8*100*1m*pwr(10, prf/10))}
.param elo=0.447

* LO phase in cycles, the integral of the stepped frequency, so both hops are phase-continuous
.func locycles(t) {t < thop1 ? flo1*t : t < thop2 ? flo1*thop1 + flo3*(t-thop1)
+ : flo1*thop1 + flo3*(thop2-thop1) + flo1*(t-thop2)}

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF from 100 ohm differential, 132 MHz above the LO in each band, hopping with it
BRP SRP 0 V = {erf/2}*sin(2*pi*(locycles(time) + {fif}*time))
BRN SRN 0 V = {-erf/2}*sin(2*pi*(locycles(time) + {fif}*time))
RRP SRP RFP 50
RRN SRN RFN 50

* LO, two 50 ohm sources in antiphase
BLP SLP 0 V = {elo}*sin(2*pi*locycles(time))
BLN SLN 0 V = {-elo}*sin(2*pi*locycles(time))
RLP SLP LOP 50
RLN SLN LON 50

* TRIM = 4 and EN through 1 kohm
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

* The stop time covers the latest hops (hop_phase just under 360) and 62 LO periods of band #1
* after the second hop.
.control
set num_threads=1
save v(srp) v(srn) v(ifp) v(ifn) v(slp) v(vdd) v(xdut.lop_g) v(xdut.lon_g)
tran 1p 46.4n 0 1p
set wr_singlescale
set wr_vecnames
wrdata hop.txt v(srp) v(srn) v(ifp) v(ifn) v(slp) v(vdd) v(xdut.lop_g) v(xdut.lon_g)
.endc

.end
