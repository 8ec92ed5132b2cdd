* Dayring LO polyphase filter, three RC stages

* Driven with I+ tied to Q+ and I- to Q-. In each stage an output takes R from its own input and
* C from the input one phase behind it, so Q leads I by 90 degrees (the upper sideband is kept).
* A stage is in exact quadrature only at its pole, so three poles (2.7, 3.9 and 5.5 GHz) are spread
* over the LO range of 3.43 to 4.49 GHz widened by the RC spread of the corners, where a nodal
* estimate of two stages leaves about 1.9 degrees. Every R and C is its own instance, so that
* each draws its own mismatch.

.subckt dayring_ppf LOP LON LOIP LOQP LOIN LOQN VSS

* Stage 1, pole near 2.7 GHz
* About 200 ohm at typ: 4 um wide for matching, low against the load, and the LO source still
* sees 55 to 67 ohm a side
XR1A LOP A1 VSS rppd w=4u l=2.8u
XR1B LOP B1 VSS rppd w=4u l=2.8u
XR1C LON C1 VSS rppd w=4u l=2.8u
XR1D LON D1 VSS rppd w=4u l=2.8u
* About 296 fF, the lowest pole
XC1A LON A1 cap_cmim w=14u l=14u
XC1B LOP B1 cap_cmim w=14u l=14u
XC1C LOP C1 cap_cmim w=14u l=14u
XC1D LON D1 cap_cmim w=14u l=14u

* Stage 2, pole near 3.9 GHz, mid-band
XR2A A1 A2 VSS rppd w=4u l=2.8u
XR2B B1 B2 VSS rppd w=4u l=2.8u
XR2C C1 C2 VSS rppd w=4u l=2.8u
XR2D D1 D2 VSS rppd w=4u l=2.8u
* About 204 fF
XC2A D1 A2 cap_cmim w=11.6u l=11.6u
XC2B A1 B2 cap_cmim w=11.6u l=11.6u
XC2C B1 C2 cap_cmim w=11.6u l=11.6u
XC2D C1 D2 cap_cmim w=11.6u l=11.6u

* Stage 3, pole near 5.5 GHz, the highest
XR3A A2 LOIP VSS rppd w=4u l=2.8u
XR3B B2 LOQP VSS rppd w=4u l=2.8u
XR3C C2 LOIN VSS rppd w=4u l=2.8u
XR3D D2 LOQN VSS rppd w=4u l=2.8u
* About 145 fF
XC3A D2 LOIP cap_cmim w=9.8u l=9.8u
XC3B A2 LOQP cap_cmim w=9.8u l=9.8u
XC3C B2 LOIN cap_cmim w=9.8u l=9.8u
XC3D C2 LOQN cap_cmim w=9.8u l=9.8u

.ends dayring_ppf
