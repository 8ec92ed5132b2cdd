Dayring LO buffer start-up from EN

* EN rises at ten and falls at tfall, each edge in 50 ps
.param ten=5n tfall=55n

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring

* Supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* RF port terminations
RRFP RFP 0 50
RRFN RFN 0 50

* IF load
RIF IFP IFN 100
CIF IFP IFN 0.5p

* Trim code 4
VTRIM2 TRIM2S 0 {vdd}
RTRIM2 TRIM2S TRIM2 1k
RTRIM1 TRIM1 0 1k
RTRIM0 TRIM0 0 1k

* LO, 0 dBm available from two 50 ohm sources in antiphase
VLOP LOPS 0 sin(0 0.447 3.432g 0 0 0)
VLON LONS 0 sin(0 0.447 3.432g 0 0 180)
RLOP LOPS LOP 50
RLON LONS LON 50

* Enable
VEN ENS 0 pulse(0 {vdd} {ten} 50p 50p {tfall-ten-50p} 1)
REN ENS EN 1k

.control
set num_threads=1
save v(xdut.lop_g) v(xdut.lon_g) v(en) i(vdd)
tran 1p 60n 0 1p
* 10 LO periods, ending before the EN edge
meas tran ioff avg i(vdd) from=2n to=4.9138n > /dev/null
let off_current = -ioff*1e6
echo "off_current_ua = $&off_current"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.lop_g) v(xdut.lon_g) v(en)
.endc

.end
