* Dayring I/Q down-converter testbench, image rejection, loss and ring-gate duty from one LO

.include spice/dayring_lobuf.spice
.include spice/dayring.spice
.include spice/dayring_iq.spice
.include spice/dayring_ppf.spice
.include spice/dayring_loamp.spice
.include spice/dayring_iqrx.spice

* Band #1 unless a row sets flo. Every LO of band group 1 is a multiple of 132 MHz, so the
* last 7.576 ns hold whole periods of the LO, the RF and the IF in every band.
.param flo=3.432e9 prf=-30
.param frf={flo+132e6}
.param erf={sqrt(8*100*1m*pwr(10, prf/10))}
.param elo=0.447

XDUT LOP LON RFIP RFIN RFQP RFQN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 EN VDD VSS dayring_iqrx
VSS VSS 0 0
VDD VDD 0 {vdd}

* LO, 0 dBm available from two 50 ohm sources in antiphase, as for one macro
VLP SLP 0 sin(0 {elo} {flo})
VLN SLN 0 sin(0 {-elo} {flo})
RLP SLP LOP 50
RLN SLN LON 50

* RF, one generator into both ports in phase, each through its own 100 ohm differential source
VRP SRP 0 sin(0 {erf/2} {frf})
VRN SRN 0 sin(0 {-erf/2} {frf})
RRIP SRP RFIP 50
RRIN SRN RFIN 50
RRQP SRP RFQP 50
RRQN SRN RFQN 50

* Both paths at code 4, the band-group code that the trim picks at typ, and EN high
VTH SHI 0 {vdd}
VTL SLO 0 0
RTI2 SHI TRIMI2 1k
RTI1 SLO TRIMI1 1k
RTI0 SLO TRIMI0 1k
RTQ2 SHI TRIMQ2 1k
RTQ1 SLO TRIMQ1 1k
RTQ0 SLO TRIMQ0 1k
REN SHI EN 1k

* IF loads
RLDI IFIP IFIN 100
CLDI IFIP IFIN 0.5p
RLDQ IFQP IFQN 100
CLDQ IFQP IFQN 0.5p

* One IF period after 9.6 ns, once the buffers' bias has settled
.control
set num_threads=1
save v(slp) v(srp) v(srn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
+ v(xdut.ppf_ip) v(xdut.ppf_qp) v(xdut.ppf_in) v(xdut.ppf_qn)
+ v(xdut.amp_ip) v(xdut.amp_qp) v(xdut.amp_in) v(xdut.amp_qn)
+ v(xdut.xiq.xi.lop_g) v(xdut.xiq.xi.lon_g) v(xdut.xiq.xq.lop_g) v(xdut.xiq.xq.lon_g)
tran 1p 17.2n 9.6n 1p
set wr_singlescale
set wr_vecnames
wrdata iqrx.txt v(slp) v(srp) v(srn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
+ v(xdut.ppf_ip) v(xdut.ppf_qp) v(xdut.ppf_in) v(xdut.ppf_qn)
+ v(xdut.amp_ip) v(xdut.amp_qp) v(xdut.amp_in) v(xdut.amp_qn)
+ v(xdut.xiq.xi.lop_g) v(xdut.xiq.xi.lon_g) v(xdut.xiq.xq.lop_g) v(xdut.xiq.xq.lon_g)
.endc

.end
