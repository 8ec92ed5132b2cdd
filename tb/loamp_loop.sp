Dayring LO amplifier self-bias loop gain, schematic

.include spice/dayring_ppf.spice
.include spice/dayring_loamp.spice
.include spice/dayring_lobias.spice
.include spice/dayring_lochain.spice
.include spice/dayring_core.spice
.include spice/dayring_lobuf.spice
.include spice/dayring.spice

.param cw_amp_route=10f

* The loop closes inside the cell, so this copy of spice/dayring_loamp.spice brings the N1 end
* of RF1 out as FB and N1 itself as N1X. Any change to the cell must be made here as well.
.subckt loamp_open IN OUT FB N1X EN VDD VSS
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1 IN G1 cap_cmim w=12u l=12u
XC1P IN GP1 cap_cmim w=8u l=8u
XMN1 N1X G1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMP1 N1X GP1 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3
XRF1 FB G1 VSS rppd w=0.5u l=24u
XRP1 ENB GP1 VSS rppd w=0.5u l=12u
XC2P N1X GP2 cap_cmim w=7u l=7u
XMN2 OUT N1X VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMP2 OUT GP2 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3
XRP2 ENB GP2 VSS rppd w=0.5u l=12u
XMOFF OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends loamp_open

* Supplies and enable
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* LO sources off, 50 ohm terminations, and the filter with all four amplifiers
RLOP LOP 0 50
RLON LON 0 50
XPPF LOP LON LOIP LOQP LOIN LOQN 0 dayring_ppf

* I+ amplifier with its loop opened between N1 and FB
XAMPIP LOIP AIP FB N1 EN VDD 0 loamp_open
VINJ FB N1 DC 0 AC 1
IINJ 0 FB DC 0 AC 0
XAMPQP LOQP AQP EN VDD 0 dayring_loamp
XAMPIN LOIN AIN EN VDD 0 dayring_loamp
XAMPQN LOQN AQN EN VDD 0 dayring_loamp

* Macro LO input of the I+ phase, as in tb/loamp.sp. The others load only their own amplifiers.
CRIP AIP 0 {cw_amp_route}
XBIASIP AIP MIDIP MIDIP EN VDD 0 dayring_lobias
CMIDIP MIDIP 0 {cw_mid_route}
XCHAINIP MIDIP GATEIP EN VDD 0 dayring_lochain
XCOREIP 0 0 GATEIP 0 0 0 0 0 0 0 dayring_core
CROUTEIP GATEIP 0 {cw_lo_route + 2*cw_lo_pair}

.control
set num_threads=1

* Voltage injection, then current injection at the same point
ac dec 40 1meg 100g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1meg 100g

* Middlebrook's combination of the two ratios, as in tb/loop.sp
let voltage_ratio = -ac1.v(n1)/ac1.v(fb)
let out_current = -ac2.i(vinj)
let current_ratio = -out_current/(out_current + 1)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when mag=0 > /dev/null
meas ac phu find phase when mag=0 > /dev/null
meas ac low_db find mag at=1e6 > /dev/null
let phase_margin = 180 + phu
let unity = ugf/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_mhz = $&unity"
echo "loop_gain_db = $&low_db"
.endc

.end
