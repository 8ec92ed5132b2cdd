* Dayring I/Q pair, two drawn macros sharing VDD, VSS and the substrate

* IF routes from each macro's IF pins in the gap between the macros to the pair's east edge,
* estimate from the drawn route length on Metal3
.param cw_if_route=4f

.subckt dayring_iq RFIP RFIN RFQP RFQN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 ENI ENQ VDD VSS

* I path, LO at 0 and 180 degrees
XI RFIP RFIN LOIP LOIN IFIP IFIN TRIMI2 TRIMI1 TRIMI0 ENI VDD VSS dayring

* Q path, LO at 90 and 270 degrees
XQ RFQP RFQN LOQP LOQN IFQP IFQN TRIMQ2 TRIMQ1 TRIMQ0 ENQ VDD VSS dayring

* Top-level routes, estimates
CWIFIP IFIP VSS {cw_if_route}
CWIFIN IFIN VSS {cw_if_route}
CWIFQP IFQP VSS {cw_if_route}
CWIFQN IFQN VSS {cw_if_route}

.ends dayring_iq
