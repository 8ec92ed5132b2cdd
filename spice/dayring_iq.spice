* Dayring I/Q pair, two drawn macros sharing VDD, VSS and the substrate

* IF routes from each macro's IF pins in the gap between the macros to the pair's east edge,
* from the pair's own extracted wiring (make iq-route-caps), with the coupling to other nets taken
* to ground. The P route runs across the whole gap and the N route only its east half.
.param cw_ifp_route=13.0f cw_ifn_route=8.4f

.subckt dayring_iq RFIP RFIN RFQP RFQN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 ENI ENQ VDD VSS

* I path, LO at 0 and 180 degrees
XI RFIP RFIN LOIP LOIN IFIP IFIN TRIMI2 TRIMI1 TRIMI0 ENI VDD VSS dayring

* Q path, LO at 90 and 270 degrees
XQ RFQP RFQN LOQP LOQN IFQP IFQN TRIMQ2 TRIMQ1 TRIMQ0 ENQ VDD VSS dayring

* Top-level routes, estimates
CWIFIP IFIP VSS {cw_ifp_route}
CWIFIN IFIN VSS {cw_ifn_route}
CWIFQP IFQP VSS {cw_ifp_route}
CWIFQN IFQN VSS {cw_ifn_route}

.ends dayring_iq
