Dayring LO buffer self-bias loop gain

.include spice/dayring_lobuf.spice
.include spice/dayring.spice

* Supplies and enable
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* LO source off, 50 ohm termination
RLO LO 0 50

* Input stage with the loop opened between OUT and FB
XBIAS LO OUT FB EN VDD 0 dayring_lobias
VINJ FB OUT DC 0 AC 1
IINJ 0 FB DC 0 AC 0

* Chain and ring gates
* The core itself loads the gate net, and the wire estimates are those of the mixer
XCHAIN OUT GATE EN VDD 0 dayring_lochain
XCORE 0 0 GATE 0 0 0 0 0 0 0 dayring_core
* The other phase's gate route swings in antiphase, so its coupling counts twice
CROUTE GATE 0 {cw_lo_route + 2*cw_lo_pair}
CMID OUT 0 {cw_mid_route}

.control
set num_threads=1

* Voltage injection, then current injection at the same point
ac dec 40 1meg 100g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1meg 100g

* The OUT side is only about three times lower in impedance than Rf near
* unity gain, so the voltage ratio alone reads the margin 10 degrees high.
* The two ratios combined give the loop gain without that error.
let voltage_ratio = -ac1.v(out)/ac1.v(fb)
let out_current = -ac2.i(vinj)
let current_ratio = -out_current/(out_current + 1)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when mag=0 > /dev/null
meas ac phu find phase when mag=0 > /dev/null
let phase_margin = 180 + phu
let unity = ugf/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_mhz = $&unity"
.endc

.end
