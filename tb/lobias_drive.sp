Dayring LO input stage driving the chain, edges and output resistance at its OUT

.include spice/dayring_lobias.spice
.include spice/dayring_core.spice
.include spice/dayring_lobuf.spice
.include spice/dayring.spice

.param iprobe=0

* Supplies and enable
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* LO, 0 dBm available from 50 ohm
VLO LOS 0 sin(0 0.447 3.432g)
RLO LOS LO 50

* Input stage with FB joined to OUT, as in dayring_lobuf
XBIAS LO MID MID EN VDD 0 dayring_lobias
CMID MID 0 {cw_mid_route}
IPROBE 0 MID {iprobe}

* Chain, and one gate net of the core with the route estimate
XCHAIN MID GATE EN VDD 0 dayring_lochain
XCORE 0 0 GATE 0 0 0 0 0 0 0 dayring_core
* The other phase's gate route swings in antiphase, so its coupling counts twice
CROUTE GATE 0 {cw_lo_route + 2*cw_lo_pair}

* Edges from the last 7 LO periods of 10 ns. The output resistance is the slope of the
* highest and lowest level of OUT against a steady current of +-20 uA fed into OUT.
.control
set num_threads=1
save v(mid) v(vdd)
let tlo = 1/3.432e9
let start = 10n - 8*tlo
tran 0.5p 10n 6n

let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let rises = 0
let falls = 0
foreach n 1 2 3 4 5 6 7
  meas tran rise trig v(mid) val=$&vlow rise=$n td=$&start targ v(mid) val=$&vhigh rise=$n td=$&start > /dev/null
  meas tran fall trig v(mid) val=$&vhigh fall=$n td=$&start targ v(mid) val=$&vlow fall=$n td=$&start > /dev/null
  let rises = rises + rise
  let falls = falls + fall
end
let rise_ps = rises/7*1e12
let fall_ps = falls/7*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
meas tran top max v(mid) from=$&start to=10n > /dev/null
meas tran bottom min v(mid) from=$&start to=10n > /dev/null
echo "top_v = $&top"
echo "bottom_v = $&bottom"

alterparam iprobe=20u
reset
tran 0.5p 10n 6n
meas tran top max v(mid) from=$&start to=10n > /dev/null
meas tran bottom min v(mid) from=$&start to=10n > /dev/null

alterparam iprobe=-20u
reset
tran 0.5p 10n 6n
meas tran top max v(mid) from=$&start to=10n > /dev/null
meas tran bottom min v(mid) from=$&start to=10n > /dev/null

* Each run keeps its measures in its own plot
let r_high = (tran2.top - tran3.top)/40u
let r_low = (tran2.bottom - tran3.bottom)/40u
echo "r_high_ohm = $&r_high"
echo "r_low_ohm = $&r_low"
.endc

.end
