* Dayring I/Q down-converter with EN low and the LO running

.include spice/dayring_lobuf.spice
.include spice/dayring.spice
.include spice/dayring_iq.spice
.include spice/dayring_ppf.spice
.include spice/dayring_loamp.spice
.include spice/dayring_iqrx.spice

.param flo=4.488e9 frf={flo+132e6}
.param erf={sqrt(8*100*1m*pwr(10, -30/10))}

XDUT LOP LON RFIP RFIN RFQP RFQN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 EN VDD VSS dayring_iqrx
VSS VSS 0 0
VDD VDD 0 {vdd}
.csparam vsupply={vdd}

* LO at 0 dBm and the RF generator at -30 dBm, both running
VLP SLP 0 sin(0 0.447 {flo})
VLN SLN 0 sin(0 -0.447 {flo})
RLP SLP LOP 50
RLN SLN LON 50
VRP SRP 0 sin(0 {erf/2} {frf})
VRN SRN 0 sin(0 {-erf/2} {frf})
RRIP SRP RFIP 50
RRIN SRN RFIN 50
RRQP SRP RFQP 50
RRQN SRN RFQN 50

* Code 4, EN held low through 1 kohm
VTH SHI 0 {vdd}
RTI2 SHI TRIMI2 1k
RTI1 0 TRIMI1 1k
RTI0 0 TRIMI0 1k
RTQ2 SHI TRIMQ2 1k
RTQ1 0 TRIMQ1 1k
RTQ0 0 TRIMQ0 1k
REN 0 EN 1k

* IF loads
RLDI IFIP IFIN 100
CLDI IFIP IFIN 0.5p
RLDQ IFQP IFQN 100
CLDQ IFQP IFQN 0.5p

* Ring gates, IF pins and supply current over the last 3 ns. Each value is the largest
* excursion from 0 V either way.
.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)
+ v(xdut.xiq.xi.lop_g) v(xdut.xiq.xi.lon_g) v(xdut.xiq.xq.lop_g) v(xdut.xiq.xq.lon_g)
tran 1p 5n 0 1p

let gate_mv = 0
foreach net xdut.xiq.xi.lop_g xdut.xiq.xi.lon_g xdut.xiq.xq.lop_g xdut.xiq.xq.lon_g
  meas tran high max v($net) from=2n to=5n > /dev/null
  meas tran low min v($net) from=2n to=5n > /dev/null
  if high*1e3 > gate_mv
    let gate_mv = high*1e3
  end
  if -low*1e3 > gate_mv
    let gate_mv = -low*1e3
  end
end
let if_mv = 0
foreach net ifip ifin ifqp ifqn
  meas tran high max v($net) from=2n to=5n > /dev/null
  meas tran low min v($net) from=2n to=5n > /dev/null
  if high*1e3 > if_mv
    let if_mv = high*1e3
  end
  if -low*1e3 > if_mv
    let if_mv = -low*1e3
  end
end
meas tran isupply avg i(vdd) from=2n to=5n > /dev/null
let supply_ua = -isupply*1e6
echo "gate_max_mv = $&gate_mv"
echo "if_max_mv = $&if_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
