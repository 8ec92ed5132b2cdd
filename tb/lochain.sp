Dayring LO chain alone, duty and edges at the ring gates

.include spice/dayring_lobias.spice
.include spice/dayring_core.spice
.include spice/dayring_lobuf.spice
.include spice/dayring.spice

* Input drive from the input stage dayring_lobias (schematic) at the corner's own
* conditions, with FB joined to OUT and the 0 dBm LO through 50 ohm, as in dayring_lobuf.
* A linear ramp with the input stage's slow_hot edges at every corner put the input's
* 50 % point at VDD/2 whatever the corner, while the input stage self-biases at its own
* trip point, and at slow_cold that alone moved the duty by about 5 %.
.param flo=3.432e9

* Supplies and enable
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}

* LO, 0 dBm available from 50 ohm, and the input stage
VLO LOS 0 sin(0 0.447 {flo})
RLO LOS LO 50
XBIAS LO IN IN EN VDD VSS dayring_lobias
CMID IN VSS {cw_mid_route}

* Chain, and one gate net of the core with the route estimate, as in tb/loop.sp.
* VGATE only carries the gate current to a measure.
XDUT IN OUT EN VDD VSS dayring_lochain
VGATE OUT GATE 0
XCORE 0 0 GATE 0 0 0 0 0 0 0 dayring_core
* The other phase's gate route swings in antiphase, so its coupling counts twice
CROUTE GATE 0 {cw_lo_route + 2*cw_lo_pair}

* Duty, edges and currents of the 8 LO periods that start after 6.5 ns, once the input
* stage's bias has settled. The current
* figures size the rails and the OUT strap of the layout.
.control
set num_threads=1
save v(out) v(vdd) i(vdd) i(vss) i(vgate)
tran 0.5p 9.2n 6.2n

let tlo = 1/3.432e9
let vmid = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let highs = 0
let rises = 0
let falls = 0
foreach n 1 2 3 4 5 6 7 8
  meas tran up when v(out)=$&vmid rise=$n td=6.5n > /dev/null
  meas tran down when v(out)=$&vmid fall=1 td=$&up > /dev/null
  let before = up - tlo/2
  meas tran up_low when v(out)=$&vlow rise=last from=$&before to=$&up > /dev/null
  meas tran up_high when v(out)=$&vhigh rise=1 td=$&up > /dev/null
  meas tran down_high when v(out)=$&vhigh fall=last from=$&up to=$&down > /dev/null
  meas tran down_low when v(out)=$&vlow fall=1 td=$&down > /dev/null
  let highs = highs + down - up
  let rises = rises + up_high - up_low
  let falls = falls + down_low - down_high
end
let duty_pct = 100*highs/(8*tlo)
let rise_ps = rises/8*1e12
let fall_ps = falls/8*1e12
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

let stop = 6.5n + 8*tlo
let gate = abs(i(vgate))
meas tran supply avg i(vdd) from=6.5n to=$&stop > /dev/null
meas tran drawn min i(vdd) from=6.5n to=$&stop > /dev/null
meas tran returned max i(vss) from=6.5n to=$&stop > /dev/null
meas tran gate_peak max gate from=6.5n to=$&stop > /dev/null
let supply_ma = -supply*1e3
let supply_peak_ma = max(-drawn, returned)*1e3
let gate_peak_ma = gate_peak*1e3
echo "supply_ma = $&supply_ma"
echo "supply_peak_ma = $&supply_peak_ma"
echo "gate_peak_ma = $&gate_peak_ma"
.endc

.end
