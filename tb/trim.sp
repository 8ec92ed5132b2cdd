* Dayring trim testbench, @TITLE@
* The trim command (dayring/trimbench.py) fills in the fields between @ signs.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dayring_lobuf.spice
.include @ROOT@/spice/dayring.spice

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF from 100 ohm differential
@RF_SOURCES@
RRP SRP RFP 50
RRN SRN RFN 50

* LO, two 50 ohm sources in antiphase
VLP SLP 0 sin(0 @LO_EMF@ @F_LO@)
VLN SLN 0 sin(0 -@LO_EMF@ @F_LO@)
RLP SLP LOP 50
RLN SLN LON 50

* TRIM levels and EN through 1 kohm
VT2 ST2 0 pwl(@TRIM2@)
VT1 ST1 0 pwl(@TRIM1@)
VT0 ST0 0 pwl(@TRIM0@)
VEN SEN 0 @ENABLE@
RT2 ST2 TRIM2 1k
RT1 ST1 TRIM1 1k
RT0 ST0 TRIM0 1k
REN SEN EN 1k

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

* Circuit temperature, read back to check the header
BTEMP TPROBE 0 v=temper
RTEMP TPROBE 0 1meg

.control
set num_threads=1
save @SAVED@ v(tprobe) v(vdd)
tran 1p @STOP@ @START@ 1p
let deck_temp = mean(v(tprobe))
let deck_vdd = mean(v(vdd))
print deck_temp deck_vdd
set wr_singlescale
set wr_vecnames
wrdata @DATA@ @SAVED@
.endc

.end
