* Dayring core testbench, conversion loss at TRIM = 4 with the ring gates driven as the LO chain drives them

.include spice/dayring_ifnet.spice

.param flo=3.432e9 frf=3.564e9 fedge=3.696e9 prf=-30
.param erf={sqrt(8*100*1m*pwr(10, prf/10))}

* Gate drive, taken from the LO chain at slow_hot (ss, 1.08 V, 85 C, passives wcs).
* In the startup testbench on the extracted core, with the 6 fF route estimate, the ring
* gates rise from 10 to 90 % in 33.8 ps and fall in 30.9 ps. The chain alone at the same
* corner with its input held static has 50.2 ohm at OUT when high and 34.6 ohm when low
* (slope of OUT against +-1 mA from an operating point), and the pulses are fed through
* the higher of the two. A linear ramp spends 80 % of its time between 10 and 90 %.
.param trise={33.8p/0.8} tfall={30.9p/0.8} rchain=50.2
.param tlo={1/flo}
.param thigh={tlo/2 - (trise + tfall)/2}

XDUT RFP RFN LOP_G LON_G RINGP RINGN TRIM2 TRIM1 TRIM0 VSS dayring_core
XIF RINGP RINGN IFP IFN VSS dayring_ifnet
VSS VSS 0 0

* RF, two tones from 100 ohm differential, as in the mixer testbench
VRP1 SRP XRP sin(0 {erf/2} {frf})
VRP2 XRP 0 sin(0 {erf/2} {fedge})
VRN1 SRN XRN sin(0 {-erf/2} {frf})
VRN2 XRN 0 sin(0 {-erf/2} {fedge})
RRP SRP RFP 50
RRN SRN RFN 50

* Ring gates in antiphase, 50 % duty at mid-swing
VGP SGP 0 pulse(0 {vdd} 0 {trise} {tfall} {thigh} {tlo})
VGN SGN 0 pulse(0 {vdd} {tlo/2} {trise} {tfall} {thigh} {tlo})
RGP SGP LOP_G {rchain}
RGN SGN LON_G {rchain}

* Static trim code through 1 kohm
VT2 ST2 0 {vdd}
RT2 ST2 TRIM2 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

* The last 15.152 ns hold 2 IF periods, 52 LO periods and whole periods of both tones.
* The mixer's post-processing reads the waves from mixer.txt.
.control
set num_threads=1
save v(srp) v(srn) v(ifp) v(ifn)
tran 1p 20.2n 4.8n 1p
set wr_singlescale
set wr_vecnames
wrdata mixer.txt v(srp) v(srn) v(ifp) v(ifn)
.endc

.end
