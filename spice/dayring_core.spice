* Dayring core, the drawn block: ring and match

.include dayring_ring.spice
.include dayring_match.spice

.subckt dayring_core RFP RFN LOP_G LON_G RINGP RINGN TRIM2 TRIM1 TRIM0 VSS
XMATCH RFP RFN TRIM2 TRIM1 TRIM0 VSS dayring_match
XRING RFP RFN LOP_G LON_G RINGP RINGN VSS dayring_ring
.ends dayring_core
