* Dayring LO buffer, one phase

.subckt dayring_lobuf LO OUT EN VDD VSS
XBIAS LO MID MID EN VDD VSS dayring_lobias
XCHAIN MID OUT EN VDD VSS dayring_lochain
.ends dayring_lobuf
