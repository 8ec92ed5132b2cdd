Dayring LO amplifier behind the polyphase filter, swing at the macro's LO pin

.include spice/dayring_ppf.spice
.include spice/dayring_loamp.spice
.include spice/dayring_lobias.spice
.include spice/dayring_lochain.spice
.include spice/dayring_core.spice
.include spice/dayring_lobuf.spice
.include spice/dayring.spice

.param flo=4.488e9

* Carries flo into the control block
VFLO FLO 0 {flo}

* Route from an amplifier to its macro's LO pin, from the drawn down-converter's own wiring
* (make iqrx-route-caps), as in spice/dayring_iqrx.spice
.param cw_amp_route=17.7f

* Supplies and enable
* Each amplifier has its own supply source, so that one amplifier's current can be read
VDD VDD 0 {vdd}
VDDIP VDDIP 0 {vdd}
VDDQP VDDQP 0 {vdd}
VDDIN VDDIN 0 {vdd}
VDDQN VDDQN 0 {vdd}
VEN EN 0 {vdd}

* LO, 0 dBm available from two 50 ohm sources in antiphase
VLOP LOPS 0 sin(0 0.447 {flo})
VLON LONS 0 sin(0 -0.447 {flo})
RLOP LOPS LOP 50
RLON LONS LON 50

* Polyphase filter and the four amplifiers
XPPF LOP LON LOIP LOQP LOIN LOQN 0 dayring_ppf
XAMPIP LOIP AIP EN VDDIP 0 dayring_loamp
XAMPQP LOQP AQP EN VDDQP 0 dayring_loamp
XAMPIN LOIN AIN EN VDDIN 0 dayring_loamp
XAMPQN LOQN AQN EN VDDQN 0 dayring_loamp
CRIP AIP 0 {cw_amp_route}
CRQP AQP 0 {cw_amp_route}
CRIN AIN 0 {cw_amp_route}
CRQN AQN 0 {cw_amp_route}

* One macro LO input a phase: input stage with FB joined to OUT, chain, one ring gate net
* and the route estimates, as in tb/lochain.sp. Only the I+ phase is measured.
XBIASIP AIP MIDIP MIDIP EN VDD 0 dayring_lobias
CMIDIP MIDIP 0 {cw_mid_route}
XCHAINIP MIDIP GATEIP EN VDD 0 dayring_lochain
XCOREIP 0 0 GATEIP 0 0 0 0 0 0 0 dayring_core
CROUTEIP GATEIP 0 {cw_lo_route + 2*cw_lo_pair}

XBIASQP AQP MIDQP MIDQP EN VDD 0 dayring_lobias
CMIDQP MIDQP 0 {cw_mid_route}
XCHAINQP MIDQP GATEQP EN VDD 0 dayring_lochain
XCOREQP 0 0 GATEQP 0 0 0 0 0 0 0 dayring_core
CROUTEQP GATEQP 0 {cw_lo_route + 2*cw_lo_pair}

XBIASIN AIN MIDIN MIDIN EN VDD 0 dayring_lobias
CMIDIN MIDIN 0 {cw_mid_route}
XCHAININ MIDIN GATEIN EN VDD 0 dayring_lochain
XCOREIN 0 0 GATEIN 0 0 0 0 0 0 0 dayring_core
CROUTEIN GATEIN 0 {cw_lo_route + 2*cw_lo_pair}

XBIASQN AQN MIDQN MIDQN EN VDD 0 dayring_lobias
CMIDQN MIDQN 0 {cw_mid_route}
XCHAINQN MIDQN GATEQN EN VDD 0 dayring_lochain
XCOREQN 0 0 GATEQN 0 0 0 0 0 0 0 dayring_core
CROUTEQN GATEQN 0 {cw_lo_route + 2*cw_lo_pair}

* Swing, gain, duty and current over 8 LO periods from 6.5 ns, once the biases have settled
.control
set num_threads=1
save v(loip) v(aip) v(gateip) v(vdd) v(flo) i(vddip)

* Long enough for the last falling edge of 8 periods at the lowest LO of band group 1
tran 1p 9.2n 6.2n

let tlo = 1/v(flo)[0]
let stop = 6.5n + 8*tlo

meas tran in_max max v(loip) from=6.5n to=$&stop > /dev/null
meas tran in_min min v(loip) from=6.5n to=$&stop > /dev/null
meas tran pin_max max v(aip) from=6.5n to=$&stop > /dev/null
meas tran pin_min min v(aip) from=6.5n to=$&stop > /dev/null
let loamp_in_peak_v = (in_max - in_min)/2
let lo_pin_peak_v = (pin_max - pin_min)/2
let gain = lo_pin_peak_v/loamp_in_peak_v
echo "loamp_in_peak_v = $&loamp_in_peak_v"
echo "lo_pin_peak_v = $&lo_pin_peak_v"
echo "gain = $&gain"

let vmid = 0.5*v(vdd)[0]
let highs = 0
foreach n 1 2 3 4 5 6 7 8
  meas tran up when v(gateip)=$&vmid rise=$n td=6.5n > /dev/null
  meas tran down when v(gateip)=$&vmid fall=1 td=$&up > /dev/null
  let highs = highs + down - up
end
let duty_pct = 100*highs/(8*tlo)
echo "duty_pct = $&duty_pct"

meas tran supply avg i(vddip) from=6.5n to=$&stop > /dev/null
let amp_supply_ma = -supply*1e3
echo "amp_supply_ma = $&amp_supply_ma"
.endc

.end
