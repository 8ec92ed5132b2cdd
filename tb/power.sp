Dayring supply power with the LO running

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring

* Supplies and enable
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}
.csparam vsupply={vdd}

* RF source with its EMF off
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

.control
set num_threads=1
save i(vdd)
tran 1p 10n 0 1p
* 25 LO periods after the bias has settled
meas tran isupply avg i(vdd) from=2n to=9.2844n > /dev/null
let total = -isupply*vsupply*1e3
echo "total_mw = $&total"
.endc

.end
