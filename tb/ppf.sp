Dayring LO polyphase filter quadrature error, extracted filter loaded by the LO amplifiers

.include spice/dayring_loamp.spice

* Supplies and enable
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Differential LO, 0 dBm available: two 50 ohm sources in antiphase
VLOP SP 0 DC 0 AC 0.447 0
VLON SN 0 DC 0 AC 0.447 180
RLOP SP LOP 50
RLON SN LON 50

XDUT LOP LON LOIP LOQP LOIN LOQN 0 dayring_ppf

* One amplifier a phase, each driving one macro's LO pin
XAIP LOIP OIP EN VDD 0 dayring_loamp
XAQP LOQP OQP EN VDD 0 dayring_loamp
XAIN LOIN OIN EN VDD 0 dayring_loamp
XAQN LOQN OQN EN VDD 0 dayring_loamp
CIP OIP 0 200f
CQP OQP 0 200f
CIN OIN 0 200f
CQN OQN 0 200f

.control
set num_threads=1
save v(lop) v(lon) v(loip) v(loqp) v(loin) v(loqn)

op

* The LO of bands #1, #2 and #3
ac lin 3 3.432g 4.488g

* Differential error: phase of Q over I, less 90 degrees, in [-180, 180)
let deg = 180/pi
let quad = deg*ph(-j((v(loqp) - v(loqn))/(v(loip) - v(loin))))
let quad = quad - 360*(quad ge 180)

* Single-ended spacing from each output to the next one in the sequence
let step_iq = deg*ph(-j(v(loqp)/v(loip)))
let step_qi = deg*ph(-j(v(loin)/v(loqp)))
let step_in = deg*ph(-j(v(loqn)/v(loin)))
let step_qn = deg*ph(-j(v(loip)/v(loqn)))
let spacing = abs(step_iq)
let spacing = spacing + (abs(step_qi) - spacing)*(abs(step_qi) gt spacing)
let spacing = spacing + (abs(step_in) - spacing)*(abs(step_in) gt spacing)
let spacing = spacing + (abs(step_qn) - spacing)*(abs(step_qn) gt spacing)

let amp_ip = mag(v(loip))
let amp_qp = mag(v(loqp))
let amp_in = mag(v(loin))
let amp_qn = mag(v(loqn))

let quad_b1 = quad[0]
let amp_ip_b1 = amp_ip[0]
let amp_qp_b1 = amp_qp[0]
let amp_in_b1 = amp_in[0]
let amp_qn_b1 = amp_qn[0]
echo "quad_error_b1_deg = $&quad_b1"
echo "amp_ip_b1_v = $&amp_ip_b1"
echo "amp_qp_b1_v = $&amp_qp_b1"
echo "amp_in_b1_v = $&amp_in_b1"
echo "amp_qn_b1_v = $&amp_qn_b1"

let quad_b2 = quad[1]
let amp_ip_b2 = amp_ip[1]
let amp_qp_b2 = amp_qp[1]
let amp_in_b2 = amp_in[1]
let amp_qn_b2 = amp_qn[1]
echo "quad_error_b2_deg = $&quad_b2"
echo "amp_ip_b2_v = $&amp_ip_b2"
echo "amp_qp_b2_v = $&amp_qp_b2"
echo "amp_in_b2_v = $&amp_in_b2"
echo "amp_qn_b2_v = $&amp_qn_b2"

let quad_b3 = quad[2]
let amp_ip_b3 = amp_ip[2]
let amp_qp_b3 = amp_qp[2]
let amp_in_b3 = amp_in[2]
let amp_qn_b3 = amp_qn[2]
echo "quad_error_b3_deg = $&quad_b3"
echo "amp_ip_b3_v = $&amp_ip_b3"
echo "amp_qp_b3_v = $&amp_qp_b3"
echo "amp_in_b3_v = $&amp_in_b3"
echo "amp_qn_b3_v = $&amp_qn_b3"

let worst = vecmax(abs(quad))
let spacing_worst = vecmax(spacing)
echo "quad_error_worst_deg = $&worst"
echo "spacing_error_worst_deg = $&spacing_worst"
.endc

.end
