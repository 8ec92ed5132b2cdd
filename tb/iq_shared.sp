* Dayring I/Q pair testbench, both RF ports on one shared node

.include spice/dayring_lobuf.spice
.include spice/dayring.spice
.include spice/dayring_iq.spice

.param flo=3.432e9 frf=3.564e9 prf=-30
.param erf={sqrt(8*100*1m*pwr(10, prf/10))}
.param elo=0.447

XDUT RFIP RFIN RFIP RFIN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 ENI ENQ VDD VSS dayring_iq
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF, one 100 ohm differential source into the node that both ports share
VRP SRP 0 sin(0 {erf/2} {frf})
VRN SRN 0 sin(0 {-erf/2} {frf})
RRP SRP RFIP 50
RRN SRN RFIN 50

* LO, four 50 ohm sources, the Q path 90 degrees ahead of the I path
VLIP SLIP 0 sin(0 {elo} {flo} 0 0 0)
VLIN SLIN 0 sin(0 {elo} {flo} 0 0 180)
VLQP SLQP 0 sin(0 {elo} {flo} 0 0 90)
VLQN SLQN 0 sin(0 {elo} {flo} 0 0 270)
RLIP SLIP LOIP 50
RLIN SLIN LOIN 50
RLQP SLQP LOQP 50
RLQN SLQN LOQN 50

* Both paths at code 3, the code that the trim procedure picks at typ
VTH SHI 0 {vdd}
VTL SLO 0 0
RTI2 SLO TRIMI2 1k
RTI1 SHI TRIMI1 1k
RTI0 SHI TRIMI0 1k
RTQ2 SLO TRIMQ2 1k
RTQ1 SHI TRIMQ1 1k
RTQ0 SHI TRIMQ0 1k
RENI SHI ENI 1k
RENQ SHI ENQ 1k

* IF loads
RLDI IFIP IFIN 100
CLDI IFIP IFIN 0.5p
RLDQ IFQP IFQN 100
CLDQ IFQP IFQN 0.5p

* The last 7.576 ns hold one IF period, 26 LO periods and 27 RF periods
.control
set num_threads=1
save v(srp) v(srn) v(rfip) v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 1p 17.2n 9.6n 1p
set wr_singlescale
set wr_vecnames
wrdata iq_shared.txt v(srp) v(srn) v(rfip) v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc

.end
