* Dayring LO buffer, one phase

* Route from the bias stage to the chain, from the macro's extracted top cell (make route-caps)
.param cw_mid_route=2.0f

.subckt dayring_lobuf LO OUT EN VDD VSS
XBIAS LO MID MID EN VDD VSS dayring_lobias
XCHAIN MID OUT EN VDD VSS dayring_lochain

* Top-level route, estimate
CWMID MID VSS {cw_mid_route}
.ends dayring_lobuf
