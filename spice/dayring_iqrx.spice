* Dayring I/Q down-converter: polyphase filter, four LO amplifiers and the I/Q pair

* LO routes from each amplifier to its LO pin of the pair, all four drawn to one length, from the
* down-converter's own extracted wiring (make iqrx-route-caps, 17.6 to 17.8 fF), with the coupling
* to other nets taken to ground
.param cw_amp_route=17.7f

.subckt dayring_iqrx LOP LON RFIP RFIN RFQP RFQN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 EN VDD VSS

* Quadrature from the one differential LO, Q leading I by 90 degrees
XPPF LOP LON PPF_IP PPF_QP PPF_IN PPF_QN VSS dayring_ppf

* One amplifier a phase. Each inverts, and all four alike, so the sequence holds.
XAIP PPF_IP AMP_IP EN VDD VSS dayring_loamp
XAQP PPF_QP AMP_QP EN VDD VSS dayring_loamp
XAIN PPF_IN AMP_IN EN VDD VSS dayring_loamp
XAQN PPF_QN AMP_QN EN VDD VSS dayring_loamp

* The pair, with RF above the LO kept. Both macros share EN with the amplifiers.
XIQ RFIP RFIN RFQP RFQN AMP_IP AMP_IN AMP_QP AMP_QN IFIP IFIN IFQP IFQN
+ TRIMI2 TRIMI1 TRIMI0 TRIMQ2 TRIMQ1 TRIMQ0 EN EN VDD VSS dayring_iq

* Top-level routes, estimates
CWAIP AMP_IP VSS {cw_amp_route}
CWAQP AMP_QP VSS {cw_amp_route}
CWAIN AMP_IN VSS {cw_amp_route}
CWAQN AMP_QN VSS {cw_amp_route}

.ends dayring_iqrx
