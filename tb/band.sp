* Dayring band testbench, loss and ring-gate duty with the LO at a band centre

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

* Band #3 unless a row sets flo. Every LO of band group 1 is a multiple of 132 MHz, so the
* last 15.152 ns hold whole periods of the LO, the RF and the IF in every band.
.param flo=4.488e9 prf=-30
.param frf={flo+132e6}
.param erf={sqrt(8*100*1m*pwr(10, prf/10))}
.param elo=0.447

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF from 100 ohm differential, 132 MHz above the LO
VRP SRP 0 sin(0 {erf/2} {frf})
VRN SRN 0 sin(0 {-erf/2} {frf})
RRP SRP RFP 50
RRN SRN RFN 50

* LO, two 50 ohm sources in antiphase
VLP SLP 0 sin(0 {elo} {flo})
VLN SLN 0 sin(0 {-elo} {flo})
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

.control
set num_threads=1
save v(srp) v(srn) v(ifp) v(ifn) v(slp) v(vdd) v(xdut.lop_g) v(xdut.lon_g)
tran 1p 25n 9.6n 1p
set wr_singlescale
set wr_vecnames
wrdata band.txt v(srp) v(srn) v(ifp) v(ifn) v(slp) v(vdd) v(xdut.lop_g) v(xdut.lon_g)
.endc

.end
